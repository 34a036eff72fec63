"""Known answers of the joint study's balun edit (tools/joint_decks.py) on the balun as drawn
in design/balun.spice."""
import os
import re

import pytest

from tools import joint_decks

BALUN = os.path.join(os.path.dirname(os.path.dirname(__file__)), "design", "balun.spice")


def balun():
    with open(BALUN) as f:
        return f.readlines()


def m_of(lines, name):
    line = next(ln for ln in lines if ln.split() and ln.split()[0] == name)
    found = re.search(r"\bm=([0-9.eE+-]+)", line.split(";")[0])
    return float(found.group(1)) if found else 1.0


def test_balun_k_and_d():
    before = balun()
    after = joint_decks.change_balun(balun(), 1.5, 1.3)
    # current times K at the same densities
    assert m_of(after, "XMsk") == pytest.approx(1.5 * m_of(before, "XMsk"))
    assert m_of(after, "XMcs") == pytest.approx(1.5 * m_of(before, "XMcs"))
    assert m_of(after, "XRLp") == pytest.approx(1.5 * m_of(before, "XRLp"))
    # degeneration R times D/K: RU/6 becomes RU/(6 x 1.5/1.3)
    assert m_of(after, "XReg") == pytest.approx(6 * 1.5 / 1.3, rel=1e-5)
    assert m_of(after, "XRes") == pytest.approx(9 * 1.5 / 1.3, rel=1e-5)
    # each bypass times K/D (22x22 um, no m, becomes m = 1.1538): its zero R C stays
    for r, c in (("XReg", "XCeg"), ("XRes", "XCes")):
        assert m_of(after, c) == pytest.approx(1.5 / 1.3, rel=1e-5)
        assert m_of(after, c) / m_of(after, r) == pytest.approx(m_of(before, c) / m_of(before, r),
                                                                 rel=1e-5)
    # the CS's replica: its two RU (18 NU over RU/9) times D
    assert m_of(after, "XRrc0") == pytest.approx(1 / 1.3, rel=1e-5)
    assert m_of(after, "XRrch") == pytest.approx(1 / 1.3, rel=1e-5)
    # the CG's replica: 20 NU over RU/6 drop 3.33 I_u RU, 0.3 of that more is 1 RU more
    assert m_of(after, "XRrg6") == pytest.approx(0.5, rel=1e-5)
    # what the edit leaves alone, and a comment kept after the new m
    assert m_of(after, "XRrg5") == 1.0 and m_of(after, "XCg") == m_of(before, "XCg")
    ces = next(ln for ln in after if ln.startswith("XCes"))
    assert re.match(r"XCes scs ret \S+ w=22 l=22 m=1\.15385 ; ", ces)


def test_balun_unchanged_at_one():
    after = joint_decks.change_balun(balun(), 1.0, 1.0)
    for name in ("XMsk", "XReg", "XCeg", "XCes", "XRrc0", "XRrg6"):
        assert m_of(after, name) == pytest.approx(m_of(balun(), name))


def test_balun_edit_fails_where_the_netlist_moved():
    lines = [ln for ln in balun() if not ln.startswith("XCeg")]
    with pytest.raises(SystemExit, match="XCeg"):
        joint_decks.change_balun(lines, 1.5, 1.0)
    # the CS's replica no longer two RU of its source drop
    lines = [re.sub(r"m=9\b", "m=6", ln) if ln.startswith("XRes") else ln for ln in balun()]
    with pytest.raises(SystemExit, match="replica"):
        joint_decks.change_balun(lines, 1.5, 1.0)


def test_bypass_alone():
    before = balun()
    after = joint_decks.change_bypass(balun(), 0.5)
    assert m_of(after, "XCeg") == pytest.approx(0.5) and m_of(after, "XCes") == pytest.approx(0.5)
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert [b.split()[0] for _, b in changed] == ["XCes", "XCeg"]
    with pytest.raises(SystemExit, match="XCes"):
        joint_decks.change_bypass([ln for ln in balun() if not ln.startswith("XCes")], 0.5)


def test_extracted_balun_refused():
    joint_decks.require_balun_schematic(balun())
    extracted = [".subckt elm_balun in outp outn vbp vbn vdd vss\n",
                 "X0 outp a0 scg vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35\n",
                 "C0 in vss 12f\n", ".ends\n"]
    with pytest.raises(SystemExit, match="schematic only"):
        joint_decks.require_balun_schematic(extracted)
