"""The iip3 bench's split: the core's figure at fb and each balun side's own
figure, pin-referred, from synthetic cascades of known answer."""
import math
import os

import numpy as np
import pytest

from elm import MeasurementError
from elm.iip3 import emf_for_power, stage_iip3_dbm, stage_iip3_sides_dbm
from elm.post import FB_NET, iip3_figures, main

R_S = 50.0
F1, F2 = 500e6, 510e6


def theory_dbm(a1, a3, gain_before=1.0):
    """Pin-referred IIP3 of y = a1 z + a3 z^3 whose input z is gain_before x the pin."""
    a_ip3 = math.sqrt(4.0 / 3.0 * abs(a1 / a3)) / gain_before
    return 10 * math.log10(a_ip3 ** 2 / (2 * R_S) / 1e-3)


def cascade_run(p_dbm, core, cg, cs, n=40000, t_stop=300e-9, drop=None):
    """One level: fb = core(pin), outp = cg(fb), outn = -cs(fb); each (k1, k3) a cubic.

    The pin carries half the source EMF (a matched port), so the available power
    per tone is p_dbm."""
    t = np.linspace(0.0, t_stop, n)
    emf = emf_for_power(p_dbm)
    src = emf * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t))
    pin = src / 2
    cubic = lambda k, z: k[0] * z + k[1] * z ** 3
    fb = cubic(core, pin)
    d = {"time": t, "v(src)": src, FB_NET: 0.7 + fb,
         "v(outp)": 1.6 + cubic(cg, fb), "v(outn)": 1.6 - cubic(cs, fb)}
    if drop:
        del d[drop]
    return d


def runs(core, cg, cs, **kw):
    return [cascade_run(-40.0, core, cg, cs, **kw), cascade_run(-34.0, core, cg, cs, **kw)]


CORE = (9.0, -40.0)      # fb = 9 x pin, compressive
CG = (1.3, -0.5)         # common-gate side from fb, compressive
CS = (1.2, -0.2)         # common-source side from fb, compressive, more linear


def test_core_and_sides_read_their_known_answers():
    fig = iip3_figures(runs(CORE, CG, CS))
    assert fig["iip3_core_dbm"] == pytest.approx(theory_dbm(*CORE), abs=0.1)
    # each side's own figure is its cubic's, referred through the core's gain of 9
    assert fig["iip3_cg_dbm"] == pytest.approx(theory_dbm(*CG, gain_before=9.0), abs=0.1)
    assert fig["iip3_cs_dbm"] == pytest.approx(theory_dbm(*CS, gain_before=9.0), abs=0.1)
    # the sides differ by 10 log10(0.5/1.3 * 1.2/0.2) = 3.68 dB: not swapped
    assert fig["iip3_cs_dbm"] - fig["iip3_cg_dbm"] == pytest.approx(3.68, abs=0.1)
    # and a side's output reads lower than the core and the side alone
    assert fig["iip3_outp_dbm"] < min(fig["iip3_core_dbm"], fig["iip3_cg_dbm"])


@pytest.mark.parametrize("cg_worse", [True, False])
def test_sides_are_not_confused_in_both_orders(cg_worse):
    weak, strong = (1.3, -0.8), (1.3, -0.1)
    cg, cs = (weak, strong) if cg_worse else (strong, weak)
    fig = iip3_figures(runs(CORE, cg, cs))
    worse = theory_dbm(*weak, gain_before=9.0)
    better = theory_dbm(*strong, gain_before=9.0)
    assert fig["iip3_cg_dbm"] == pytest.approx(worse if cg_worse else better, abs=0.1)
    assert fig["iip3_cs_dbm"] == pytest.approx(better if cg_worse else worse, abs=0.1)


def test_stage_formula_known_answer_and_factor_of_two():
    # two equal stages: the whole is 3.01 dB under each; a stage of 2x the
    # input's intercept (+3.01 dB) leaves the whole 1.76 dB under the input
    assert stage_iip3_dbm(-10.0 - 10 * math.log10(2), -10.0) == pytest.approx(-10.0, abs=1e-9)
    assert stage_iip3_dbm(-10.0 - 10 * math.log10(1.5), -10.0) == pytest.approx(
        -10.0 + 10 * math.log10(2), abs=1e-9)


def test_stage_undefined_is_a_miss_not_a_number():
    # output as linear as its input or more (swapped arguments, or cancellation)
    with pytest.raises(MeasurementError, match="undefined"):
        stage_iip3_dbm(-10.0, -13.0)
    with pytest.raises(MeasurementError, match="undefined"):
        stage_iip3_dbm(-10.0, -10.0)
    with pytest.raises(MeasurementError):
        stage_iip3_dbm(float("nan"), -10.0)


@pytest.mark.parametrize("order", [0, 1])
def test_stage_sides_pick_the_worse_in_both_orders(order):
    out = [-20.0, -14.0]
    inp = [-10.0, -10.0]
    if order:
        out.reverse()
    worse = stage_iip3_dbm(-20.0, -10.0)
    assert stage_iip3_sides_dbm(out, inp) == pytest.approx(worse)
    assert worse < stage_iip3_dbm(-14.0, -10.0)
    with pytest.raises(MeasurementError):
        stage_iip3_sides_dbm([-20.0], [-10.0])


def test_cancelling_side_prints_a_miss_and_keeps_the_row(tmp_path, capsys):
    # the CG side's cubic opposes the core's: outp is more linear than fb, so
    # the CG side's own figure is undefined; the row's figure still prints
    expansive = (1.3, +0.05)      # b3 a1^3 = +36 against b1 a3 = -52: outp more linear
    for k, d in enumerate(runs(CORE, expansive, CS), start=1):
        names = ["time", "v(src)", "v(outp)", "v(outn)", FB_NET]
        with open(os.path.join(tmp_path, f"iip3_{k}.dat"), "w") as f:
            f.write(" ".join(names) + "\n")
            for row in zip(*(d[n] for n in names)):
                f.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    assert main(["iip3", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "iip3_dbm = " in out
    assert "iip3_cs_dbm = " in out
    assert "iip3_cg_dbm = " not in out
    assert "miss: iip3_cg_dbm" in out


def test_missing_fb_fails_the_bench():
    with pytest.raises(MeasurementError, match="fb"):
        iip3_figures(runs(CORE, CG, CS, drop=FB_NET))


def test_missing_run_file_fails(tmp_path, capsys):
    assert main(["iip3", "--dir", str(tmp_path)]) == 1
    assert "miss" in capsys.readouterr().out
