"""The finder of the extracted core's device groups (tools/core_cells.py), which the joint
study's decks (tools/joint_decks.py) and the IM3 split (tools/im3_split.py) both use.

tests/cases/core_fingers.spice: two Mn fingers (drain and source either way round), the
clamp on Mn's gate, an Mn-sized device of the other kit cell, one Mp finger, two Mh fingers
and a head-sized device on another drain, and an Mn-like device in another subcircuit.
"""
import os

import pytest

from tools import im3_split, joint_decks
from tools.core_cells import block, fingers

CASE = os.path.join(os.path.dirname(__file__), "cases", "core_fingers.spice")


def lines():
    with open(CASE) as f:
        return f.readlines()


def test_groups_found_in_elm_core_alone():
    cells = lines()
    names = {g: [cells[i].split()[0] for i in fingers(cells, g)] for g in ("Mn", "Mp", "Mh")}
    assert names == {"Mn": ["X0", "X1"], "Mp": ["X3"], "Mh": ["X4", "X5"]}
    start, end = block(cells, "elm_core")
    assert cells[start].startswith(".subckt elm_core") and cells[end].startswith(".ends")


def test_both_tools_take_the_same_fingers():
    cells = lines()
    assert im3_split.core_fingers("".join(cells), "Mn") == [cells[i].rstrip("\n")
                                                           for i in fingers(cells, "Mn")]
    # the joint study's pair change: Mh times 1.5, each Mn finger times 0.8
    changed = joint_decks.change_pair(lines(), 1.5, 0.8)
    assert [ln for ln in changed if " m=" in ln] == [
        cells[5].rstrip("\n") + " m=0.8\n", cells[6].rstrip("\n") + " m=0.8\n",
        cells[9].rstrip("\n") + " m=1.5\n", cells[10].rstrip("\n") + " m=1.5\n"]


def test_missing_group_or_block_fails():
    cells = [ln for ln in lines() if "xtc_gp" not in ln]
    with pytest.raises(ValueError, match="Mp"):
        fingers(cells, "Mp")
    with pytest.raises(ValueError, match="elm_core"):
        fingers([ln for ln in lines() if "elm_core" not in ln], "Mn")


def test_merged_fingers_refused():
    cells = [ln.rstrip("\n") + " mult=2 m=2\n" if ln.startswith("X0 ") else ln for ln in lines()]
    with pytest.raises(ValueError, match="merged"):
        fingers(cells, "Mn")
