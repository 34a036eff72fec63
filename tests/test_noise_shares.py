"""Parts of F - 1 by device and by block from the noise listing (elm/noise.py, elm/post.py).

tests/cases/noise_dev_*.dat are hand-made listings in the layout that
`wrdata FILE all` gives for the noise1 plot: F - 1 is 1.5 at 500 MHz, and
the sources' shares of the output noise power there are Mn 0.40, Mp 0.10,
R_F resistor 0.06 and switch 0.02, follower 0.05, balun 0.20, bias 0.05,
elm_lna_open's damping resistor 0.02, the bench's mixer 0.10. The rows at
400 and 600 MHz carry other values (F - 1 of 3 and 0.5, Mn and Mp swapped),
so reading the wrong row shows. At 1 GHz F - 1 is 2.0 and the shares are
Mn 0.25, Mp 0.05, R_F resistor 0.06 and switch 0.02, follower 0.07, balun
0.30, bias 0.10, damping resistor 0.02, mixer 0.13.
"""
import os

import pytest

from elm import MeasurementError
from elm.noise import noise_shares, read_noise_listing, source_totals
from elm.post import noise_share_figures

CASES = os.path.join(os.path.dirname(__file__), "cases")


def listing(name):
    return read_noise_listing(os.path.join(CASES, name))


# F - 1, its parts by device (rf: resistor and switch) and by block, at 500 MHz and 1 GHz
KNOWN = {
    500e6: (1.5, {"mn": 0.60, "mp": 0.15, "rf": 0.12, "balun": 0.30, "rest": 0.33},
            {"core": 0.945, "balun": 0.30, "bias": 0.075, "top": 0.03, "bench": 0.15}),
    1e9: (2.0, {"mn": 0.50, "mp": 0.10, "rf": 0.16, "balun": 0.60, "rest": 0.64},
          {"core": 0.90, "balun": 0.60, "bias": 0.20, "top": 0.04, "bench": 0.26}),
}


@pytest.mark.parametrize("f0", sorted(KNOWN))
def test_known_parts(f0):
    f1, blocks, devices = noise_shares(listing("noise_dev_ok.dat"), f0=f0)
    want_f1, want_devices, want_blocks = KNOWN[f0]
    assert f1 == pytest.approx(want_f1, rel=1e-6)
    assert devices == pytest.approx(want_devices, rel=1e-6)
    assert blocks == pytest.approx(want_blocks, rel=1e-6)
    assert sum(blocks.values()) == pytest.approx(f1, rel=1e-6)


def test_other_rows_are_not_500_mhz():
    # at 400 MHz F - 1 is 3 with Mn and Mp swapped: Mn's part there is 0.3
    f1, _, devices = noise_shares(listing("noise_dev_ok.dat"), f0=400e6)
    assert f1 == pytest.approx(3.0, rel=1e-6)
    assert devices["mn"] == pytest.approx(0.30, rel=1e-6)
    assert devices["mp"] == pytest.approx(1.20, rel=1e-6)
    # half-way between 500 and 600 MHz the powers interpolate: F - 1 = 1.0
    assert noise_shares(listing("noise_dev_ok.dat"), f0=550e6)[0] == pytest.approx(1.0, rel=1e-6)


def test_figures_at_500_mhz_and_1_ghz_are_not_swapped():
    fig, _ = noise_share_figures(listing("noise_dev_ok.dat"))
    assert (fig["f1_500"], fig["f1_1g"]) == (pytest.approx(1.5, rel=1e-6), pytest.approx(2.0, rel=1e-6))
    assert fig["f1_blk_balun"] == pytest.approx(0.30, rel=1e-6)
    assert fig["f1_1g_blk_balun"] == pytest.approx(0.60, rel=1e-6)
    assert fig["f1_blk_bias"] == pytest.approx(0.075, rel=1e-6)
    assert fig["f1_1g_blk_bias"] == pytest.approx(0.20, rel=1e-6)
    assert fig["f1_mn"] == pytest.approx(0.60, rel=1e-6)
    assert fig["f1_1g_mn"] == pytest.approx(0.50, rel=1e-6)


def test_listing_short_of_1_ghz_fails(tmp_path):
    lines = open(os.path.join(CASES, "noise_dev_ok.dat")).read().splitlines()
    short = tmp_path / "noise_dev.dat"
    short.write_text("\n".join(lines[:-1]) + "\n")        # the sweep stops at 600 MHz
    with pytest.raises(MeasurementError):
        noise_share_figures(read_noise_listing(str(short)))


def test_generators_are_not_counted_twice():
    names = ["onoise.m.a.mx", "onoise.m.a.mx.id", "onoise.m.a.mx.1overf",
             "onoise_r.b.rbody", "onoise_r.b.rbody_thermal", "onoise_spectrum", "inoise_spectrum"]
    assert source_totals(names) == ["onoise.m.a.mx", "onoise_r.b.rbody"]


def test_extracted_core_gives_blocks_and_says_so():
    fig, notes = noise_share_figures(listing("noise_dev_extracted.dat"))
    assert fig["f1_blk_core"] == pytest.approx(0.945, rel=1e-6)
    assert fig["f1_1g_blk_core"] == pytest.approx(0.90, rel=1e-6)
    assert "f1_mn" not in fig and "f1_mp" not in fig and "f1_1g_mn" not in fig
    assert len(notes) == 1 and "=" not in notes[0]


def test_schematic_figures_have_no_note():
    fig, notes = noise_share_figures(listing("noise_dev_ok.dat"))
    assert notes == []
    assert fig["f1_mn"] == pytest.approx(0.60, rel=1e-6)
    assert fig["f1_500"] == pytest.approx(1.5, rel=1e-6)


def test_a_missing_source_fails():
    # the mixer left out: the listed sources add to 90 % of the output power
    with pytest.raises(MeasurementError):
        noise_shares(listing("noise_dev_source_missing.dat"))


def test_garbled_or_missing_listing_fails(tmp_path):
    with pytest.raises(MeasurementError):
        listing("noise_dev_garbled.dat")
    with pytest.raises(MeasurementError):
        read_noise_listing(str(tmp_path / "none.dat"))
    lines = open(os.path.join(CASES, "noise_dev_ok.dat")).read().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:2] + [" ".join(lines[2].split()[:-1])] + lines[3:]) + "\n")
    with pytest.raises(MeasurementError):
        read_noise_listing(str(short))
    # a listing with no sources (the summary argument left off the .noise line)
    bare = tmp_path / "bare.dat"
    bare.write_text("\n".join(" ".join(ln.split()[:4]) for ln in lines) + "\n")
    with pytest.raises(MeasurementError):
        noise_shares(read_noise_listing(str(bare)))
    # no output noise column
    d = listing("noise_dev_ok.dat")
    del d["onoise_spectrum"]
    with pytest.raises(MeasurementError):
        noise_shares(d)


def test_core_devices_partly_listed_fails():
    d = listing("noise_dev_ok.dat")
    mp = [n for n in d if ".xcore.xtc.xmp." in n]
    for n in mp:
        d[n.replace(".xcore.xtc.xmp.", ".xcore.xm9.")] = d.pop(n)
    with pytest.raises(MeasurementError):
        noise_shares(d)


def test_nan_generator_is_said_and_nan_total_fails():
    # a switch's channel generator written as -nan (ngspice at V_DS = 0): the
    # figures stand, and a line without '=' names it
    fig, notes = noise_share_figures(listing("noise_dev_generator_nan.dat"))
    assert fig["f1_rf"] == pytest.approx(0.12, rel=1e-6)
    assert len(notes) == 1 and "xs0" in notes[0] and "=" not in notes[0]
    # the device's own total as -nan cannot give a part: fails
    with pytest.raises(MeasurementError):
        noise_shares(listing("noise_dev_total_nan.dat"))
