"""The model bench's own code (elm/modelbench.py): numbers, the port, the view,
the noise by block, the R_F array's fit and the error check of an ngspice log."""
import math
import os

import numpy as np
import pytest

from elm import MeasurementError
from elm import modelbench as mb
from elm.noise import read_noise_listing

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("text, value", [
    ("200f", 2e-13), ("1n", 1e-9), ("0.314", 0.314), ("2meg", 2e6), ("2m", 2e-3),
    ("50", 50.0), ("1.5k", 1500.0), ("3e-12", 3e-12), ("10pF", 1e-11), ("-4u", -4e-6)])
def test_spice_numbers(text, value):
    assert mb.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "1..2n", "2x00f"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(MeasurementError):
        mb.spice_number(text)


def test_port_values_are_the_benches():
    assert mb.port_values() == pytest.approx({"r_s": 50.0, "l_bw": 1e-9, "r_bw": 0.314,
                                              "c_pad": 2e-13})


@pytest.mark.parametrize("name", ["model_port_garbled.spice", "model_port_no_pad.spice",
                                  "no_such_port.spice"])
def test_broken_port_file_fails(name):
    with pytest.raises(MeasurementError):
        mb.port_values(os.path.join(CASES, name))


def test_core_view_and_net_names():
    assert mb.core_view(os.path.join(CASES, "model_cells_extracted.spice")) == "extracted"
    assert mb.core_view(os.path.join(CASES, "model_cells_schematic.spice")) == "schematic"
    assert mb.net_names("extracted")["gn"] == "xdut.xcore.xtc_gn"
    assert mb.net_names("schematic")["gn"] == "xdut.xcore.xtc.gn"
    assert mb.net_names("extracted")["x"] == mb.net_names("schematic")["x"] == "xdut.xcore.x"
    with pytest.raises(MeasurementError):
        mb.core_view(os.path.join(CASES, "model_cells_no_core.spice"))
    with pytest.raises(MeasurementError):
        mb.core_view(os.path.join(CASES, "no_such_cells.spice"))


def test_block_powers_of_a_known_listing():
    # tests/cases/noise_dev_ok.dat: 4e-16 V^2/Hz at 500 MHz, shares core 0.63
    # (Mn .40, Mp .10, R_F .08, follower .05), balun .20, bias .05, top .02, bench .10
    listing = read_noise_listing(os.path.join(CASES, "noise_dev_ok.dat"))
    p = mb.block_powers(listing, 500e6, ip="xa.xdut.xopen.")
    want = {"core": 0.63, "balun": 0.20, "bias": 0.05, "top": 0.02, "bench": 0.10}
    for k, share in want.items():
        assert p[k] == pytest.approx(share * 4e-16, rel=1e-6), k
    # at 400 MHz Mn and Mp trade places (0.10 and 0.40 of another total): the core is unchanged
    # in share but the row differs; 550 MHz is half-way in power
    assert sum(mb.block_powers(listing, 550e6, ip="xa.xdut.xopen.").values()) == \
        pytest.approx(0.5 * (4e-16 + float(listing["onoise_spectrum"][2] ** 2)), rel=1e-6)


def test_block_powers_fail_when_sources_are_missing():
    listing = read_noise_listing(os.path.join(CASES, "noise_dev_source_missing.dat"))
    with pytest.raises(MeasurementError):
        mb.block_powers(listing, 500e6, ip="xa.xdut.xopen.")


def test_array_fit_recovers_known_values():
    freq = np.logspace(8, math.log10(2e9), 14)
    z_o = 22.0 + 2j * math.pi * freq * 4e-9
    truth = {"0": (1100.0, 80e-15), "1": (555.0, 120e-15), "2": (370.0, 150e-15),
             "3": (280.0, 190e-15)}
    c_f = 17e-12
    z = {c: mb.array_impedance(r, ce, c_f, z_o, freq) for c, (r, ce) in truth.items()}
    got_c_f, codes = mb.fit_arrays(z, z_o, freq)
    assert got_c_f == pytest.approx(c_f, rel=1e-3)
    for c, (r, ce) in truth.items():
        assert codes[c]["r_f"] == pytest.approx(r, rel=1e-3)
        assert codes[c]["c_e"] == pytest.approx(ce, rel=1e-2)


def test_array_that_does_not_fit_fails():
    freq = np.logspace(8, math.log10(2e9), 14)
    z_o = 22.0 + 0 * freq
    z = {c: 1j * (c == "1") + 0 * freq + 1e-3 for c in "0123"}    # no resistor at all
    with pytest.raises(MeasurementError):
        mb.fit_arrays(z, z_o, freq)


@pytest.mark.parametrize("line, bad", [
    ("Error: no such vector v(xdut.x)", True),
    ("  Error on line 12 : bad node", True),
    ("run simulation(s) aborted; error: singular matrix", True),
    ("Note: Starting dynamic gmin stepping", False),
    ("Warning: a resistor value is zero", False),
    ("No. of Data Rows : 14", False),
])
def test_error_lines(line, bad):
    assert bool(mb.ERROR_LINE.match(line)) is bad


def test_extract_fails_without_its_runs(tmp_path):
    with pytest.raises(MeasurementError):
        mb.extract(str(tmp_path), mb.net_names("extracted"), 27.0, mb.port_values())
