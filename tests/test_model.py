"""Known answers of the loop's equations (elm/model.py).

An ideal loop is set up by parameters: no pad, bond wire, Miller capacitance,
delay or poles; C_F a short; the follower a unit-gain ideal buffer. Then the
input resistance is R_F/(1 + A), the gain from the pin is A G_b, and with
every source but R_F silent F = 1 + R_S/R_F when A is large.
"""
import copy
import json
import math
import os

import pytest

from elm import MeasurementError
from elm import model

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ideal(a_loop=10.0, r_f=550.0, gm=0.05, r_l=1000.0, g_o=0.0):
    """A loop of gain a_loop: gm a_sf / (g_o + 1/R_L) with a_sf = 1, split 3:1 between Mn and Mp."""
    y_x = g_o + 1 / r_l
    gm_total = a_loop * y_x
    p = {
        "temp_k": model.T0, "r_s": 50.0, "l_bw": 0.0, "r_bw": 0.0, "c_pad": 0.0,
        "c_in": 0.0, "c_m": 0.0, "gm_n": 0.75 * gm_total, "gm_p": 0.25 * gm_total,
        "k_n": 1.0, "k_p": 1.0, "tau_gm": 0.0, "g_o": g_o, "r_l": r_l, "c_x": 0.0,
        "a_sf": 1.0, "f_sf": 1e15, "r_o": 1e-6, "l_o": 0.0, "c_f": 1e-3,
        "g_b": 3.0, "f_b": 1e15, "gamma": 1.0, "s_ix_bias": 0.0, "s_ef": 0.0,
        "s_ef_bias": 0.0, "s_ib": 0.0, "s_eb": 0.0,
        "codes": {c: {"r_f": r_f * k, "c_e": 0.0} for c, k in
                  zip(model.CODES, (2.0, 1.0, 2 / 3, 0.5))},
    }
    return model.check_params(p)


def db(x):
    return 20 * math.log10(abs(x))


def test_input_resistance_is_r_f_over_one_plus_a():
    # A = 10, R_F = 550: R_in = 50 ohm, matched
    p = ideal(a_loop=10.0, r_f=550.0)
    assert db(model.s11(p, 300e6)) < -60
    # A = 4: R_in = 110 ohm, S11 = (110 - 50)/(110 + 50) = 0.375
    p = ideal(a_loop=4.0, r_f=550.0)
    assert abs(model.s11(p, 300e6)) == pytest.approx(0.375, rel=1e-4)


def test_each_code_takes_its_own_r_f():
    p = ideal(a_loop=10.0, r_f=550.0)
    # code 00: 1100/11 = 100 ohm -> S11 = 1/3; code 11: 275/11 = 25 ohm -> S11 = -1/3
    assert model.s11(p, 300e6, "0").real == pytest.approx(1 / 3, rel=1e-4)
    assert model.s11(p, 300e6, "3").real == pytest.approx(-1 / 3, rel=1e-4)


def test_swapped_loop_sign_gives_another_s11_and_is_caught():
    p = ideal(a_loop=10.0, r_f=550.0)
    assert model.loop_gain(p, 300e6).real == pytest.approx(10.0, rel=1e-9)
    model.check_loop(p)
    swapped = copy.deepcopy(p)
    swapped["k_n"], swapped["k_p"] = -1.0, -1.0
    # R_in = 550/(1 - 10) = -61 ohm: S11 = (-61.1 - 50)/(-61.1 + 50) = 10
    assert abs(model.s11(swapped, 300e6)) == pytest.approx(10.0, rel=1e-3)
    assert db(model.s11(swapped, 300e6)) - db(model.s11(p, 300e6)) > 60
    with pytest.raises(model.ModelError):
        model.check_loop(swapped)


def test_gain_is_a_times_balun_gain():
    p = ideal(a_loop=10.0)
    assert abs(model.gain(p, 300e6)) == pytest.approx(30.0, rel=1e-6)
    p = ideal(a_loop=5.0)
    assert abs(model.gain(p, 300e6)) == pytest.approx(15.0, rel=1e-6)


@pytest.mark.parametrize("r_f", [500.0, 1000.0])
def test_r_f_alone_gives_one_plus_r_s_over_r_f(r_f):
    p = ideal(a_loop=1e5, r_f=r_f)
    f = model.noise_factor(p, 300e6, only={"r_f"})
    assert f == pytest.approx(1 + 50.0 / r_f, rel=1e-3)


def test_r_f_noise_follows_the_corner_temperature():
    p = ideal(a_loop=1e5, r_f=500.0)
    p["temp_k"] = 2 * model.T0
    assert model.noise_factor(p, 300e6, only={"r_f"}) - 1 == pytest.approx(0.2, rel=1e-3)


def test_drain_term_scales_as_one_over_gm_at_fixed_loop_gain():
    p = ideal(a_loop=10.0, r_l=1000.0, g_o=2e-3)
    base = model.noise_factor(p, 300e6, only={"drain"}) - 1
    # twice gm with twice the x load's conductance: the same loop gain
    q = ideal(a_loop=10.0, r_l=500.0, g_o=4e-3)
    assert q["gm_n"] == pytest.approx(2 * p["gm_n"])
    assert model.loop_gain(q, 300e6).real == pytest.approx(model.loop_gain(p, 300e6).real)
    doubled = model.noise_factor(q, 300e6, only={"drain"}) - 1
    assert doubled / base == pytest.approx(0.5, rel=1e-3)     # halved, not quartered
    # and it is gamma (1 + R_S/R_F)^2 / (gm R_S): i_x stands for a gate voltage
    # i_x/gm, which the source reaches through R_S against R_F
    gm = p["gm_n"] + p["gm_p"]
    assert base == pytest.approx((1 + 50 / 550) ** 2 / (gm * 50.0), rel=1e-3)


def test_noise_temperature_and_sensitivity():
    p = ideal(a_loop=1e5, r_f=500.0)          # F = 1.1 with the pair silent
    p["gamma"] = 0.0
    assert model.noise_temperature(p, 300e6) == pytest.approx(29.0, rel=1e-3)
    nf = 10 * math.log10(1.1)
    assert model.sensitivity_dbm(p, 300e6) == pytest.approx(-173.975 + nf + 60.0, abs=0.01)
    assert model.sensitivity_dbm(p, 300e6, bandwidth_hz=1e3) == pytest.approx(-173.975 + nf + 30.0,
                                                                              abs=0.01)


def test_go_share():
    p = ideal(r_l=1000.0, g_o=3e-3)
    assert model.go_share(p) == pytest.approx(0.75)
    p = ideal(r_l=1000.0, g_o=1e-3 / 3)
    assert model.go_share(p) == pytest.approx(0.25)


def test_figures_pick_the_worst_in_band():
    p = ideal(a_loop=10.0)
    p["c_pad"] = 1e-12                          # S11 rises with frequency
    fig = model.figures(p)
    assert fig["s11_max_db"] == pytest.approx(db(model.s11(p, 800e6)), abs=0.01)
    p["c_pad"] = 0.0
    p["c_in"] = 1e-12
    p["l_bw"] = 1e-9
    fig = model.figures(p)
    worst = max(db(model.s11(p, f)) for f in model.band(*model.S11_BAND))
    assert fig["s11_max_db"] == pytest.approx(worst)


def test_parameter_file_round_trip(tmp_path):
    p = ideal()
    path = tmp_path / "params.json"
    model.write_params(p, path)
    assert model.read_params(path) == p


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_params(tmp_path / "none.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(model.ModelError):
        model.read_params(os.path.join(CASES, "model_params_garbled.json"))


@pytest.mark.parametrize("change", [
    lambda p: p.pop("gm_n"),
    lambda p: p.update(gm_p=float("nan")),
    lambda p: p.update(r_l=-1000.0),
    lambda p: p.update(gamma="1.0"),
    lambda p: p["codes"].pop("2"),
    lambda p: p["codes"]["1"].update(r_f=0.0),
])
def test_a_missing_or_wrong_parameter_fails(tmp_path, change):
    p = ideal()
    change(p)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(p))
    with pytest.raises(model.ModelError):
        model.read_params(path)


def test_worst_corner_is_the_highest_nf_in_either_order():
    from tools.model_curves import worst_corner
    quiet, noisy = ideal(a_loop=10.0), ideal(a_loop=10.0)
    noisy["gamma"] = 2.0
    assert model.figures(noisy)["nf_max_db"] > model.figures(quiet)["nf_max_db"]
    assert worst_corner({"tt": quiet, "ss_hot": noisy}) == "ss_hot"
    assert worst_corner({"ss_hot": noisy, "tt": quiet}) == "ss_hot"
    assert worst_corner({"tt": noisy, "ss_hot": quiet}) == "tt"


def test_curves_fail_without_a_corner(tmp_path):
    from tools.model_curves import load
    model.write_params(ideal(), tmp_path / "params.json")
    (tmp_path / "tt").mkdir()
    model.write_params(ideal(), tmp_path / "tt" / "params.json")
    with pytest.raises(MeasurementError):
        load(str(tmp_path))


def test_reach_study_rematches_r_f_and_scales_the_pair():
    from tools.nf_reach import moved
    p = ideal(a_loop=10.0, r_f=550.0)
    p["c_in"] = 0.3e-12                 # 0.1 pF of it the wire, which the scale leaves
    assert moved(p, s=2.0)["c_in"] == pytest.approx(0.5e-12)
    p["c_in"] = 0.1e-12
    same = moved(p)
    assert same["codes"]["1"]["r_f"] == pytest.approx(550.0)
    # the pair twice as large: A 10 -> 20, R_F rematched to 550 * 21/11, R_in stays 50 ohm
    q = moved(p, s=2.0)
    assert q["gm_n"] == pytest.approx(2 * p["gm_n"])
    assert q["codes"]["1"]["r_f"] == pytest.approx(550.0 * 21 / 11, rel=1e-6)
    assert db(model.s11(q, 200e6)) < -40           # not rematched: 26 ohm, -9.6 dB
    # R_L twice: A doubles as well (g_o = 0 here); the balun's noise scaled alone
    assert abs(model.loop_gain(moved(p, r=2.0), 200e6)) == pytest.approx(20.0, rel=1e-6)
    p["s_eb"] = 4e-18
    assert moved(p, b=0.5)["s_eb"] == pytest.approx(2e-18)
