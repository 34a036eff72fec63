import os

import pytest

from elm import MeasurementError
from tools.x_load import probed_core

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_groups_and_wiring():
    text, members, wiring = probed_core(read("xload_cells_ok.spice"))
    assert members[("x", "mn")] == 2
    assert members[("x", "mcl")] == 1
    assert members[("x", "mp")] == 1
    assert members[("x", "csf")] == 1
    assert members[("x", "rl")] == 1
    assert members[("x", "wire")] == 3
    assert members[("xbuf_gsf", "msf")] == 1
    assert members[("xbuf_gsf", "rgs")] == 1
    assert members[("xbuf_gsf", "wire")] == 1
    assert wiring["vss"] == pytest.approx(1.0e-13)
    assert wiring["xbuf_gsf"] == pytest.approx(1.1e-13)
    # the source-side Mn finger moves its source, not its drain
    assert "X0 vss xtc_gn x__mn vss" in text
    assert "Vp_x_mn x x__mn 0" in text
    # the x to gsf wiring goes with x, the first probed node
    assert "Cw2 x__wire xbuf_gsf 1.1e-13" in text
    assert "Cw5 fb vdd 1e-15" in text


def test_garbled_fails():
    with pytest.raises(MeasurementError):
        probed_core(read("xload_cells_garbled.spice"))


def test_unknown_device_on_x_fails():
    cells = read("xload_cells_ok.spice").replace(
        ".ends", "X9 x vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    with pytest.raises(MeasurementError):
        probed_core(cells)


def test_no_core_fails():
    with pytest.raises(MeasurementError):
        probed_core("* nothing\n.subckt elm_bias a b\n.ends\n")
