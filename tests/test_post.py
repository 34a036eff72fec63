"""Bench-level figures from synthetic data with known answers."""
import os

import numpy as np
import pytest

from elm import MeasurementError
from elm.data import read_wrdata
from elm.post import (FB_NET, RFIN_NET, X_NET, ac_figures, rfmap_figures, startup_figures, stability_figures,
                      tran_figures)

CASES = os.path.join(os.path.dirname(__file__), "cases")

STATED = {0: 2.0, 1: 1.0, 2: 2.0 / 3.0, 3: 0.5}

F = np.logspace(7, np.log10(3e9), 801)


def ac_data(gain_of_f, z_of_f, x_gain=15.0, fb_gain=0.7):
    v_src = np.ones_like(F, dtype=complex)
    v_pin = z_of_f / (z_of_f + 50.0)
    v_out = gain_of_f * v_pin
    v_x = x_gain * v_pin
    return {"frequency": F, "v(src)": v_src, "v(pin)": v_pin,
            "v(outp)": v_out / 2, "v(outn)": -v_out / 2,
            RFIN_NET: v_pin, X_NET: v_x, FB_NET: fb_gain * v_x}


@pytest.mark.parametrize("dip_low", [True, False])
def test_ac_picks_the_band_worst_in_both_orders(dip_low):
    # gain 10x (20 dB) with a dip to 8x (18.06 dB) at one band edge;
    # a deeper dip outside the band (3 GHz) must not count
    g = np.full_like(F, 10.0, dtype=complex)
    edge = (F >= 2e8) & (F <= 2.2e8) if dip_low else (F >= 0.95e9) & (F <= 1e9)
    g[edge] = 8.0
    g[F > 2e9] = 1.0
    z = np.full_like(F, 50.5, dtype=complex)
    z[(F > 0.5e9) & (F < 0.6e9)] = 25.0          # S11 -9.54 dB inside the S11 band
    z[F > 0.9e9] = 100.0                          # -9.54 dB at 1 GHz (band row only)
    fig = ac_figures(ac_data(g, z))
    assert fig["gain_min_db"] == pytest.approx(20 * np.log10(8.0), abs=1e-6)
    assert fig["gain_500_db"] == pytest.approx(20.0, abs=1e-6)
    assert fig["s11_max_db"] == pytest.approx(-9.542, abs=0.01)
    assert fig["s11_1g_db"] == pytest.approx(-9.542, abs=0.01)
    assert fig["s11_band_max_db"] == pytest.approx(-9.542, abs=0.01)


def test_ac_output_sign_and_missing_column():
    g = np.full_like(F, 10.0, dtype=complex)
    d = ac_data(g, np.full_like(F, 50.5, dtype=complex))
    d["v(outn)"] = d["v(outp)"]              # a balun with no differential signal
    with pytest.raises(MeasurementError):
        ac_figures(d)
    del d["v(outn)"]
    with pytest.raises(MeasurementError):
        ac_figures(d)


def test_ac_fall_and_stages_known():
    # tests/cases/ac_fall.dat: gain 20x at 0.2 GHz, 10x at 1 GHz (fall 6.02 dB); x over the
    # core's input 16x and 12x; fb over x 0.75 and 0.70
    fig = ac_figures(read_wrdata(os.path.join(CASES, "ac_fall.dat")))
    assert fig["gain_fall_db"] == pytest.approx(6.0206, abs=1e-3)
    assert fig["x_over_rfin_200m_db"] == pytest.approx(24.0824, abs=1e-3)
    assert fig["x_over_rfin_1g_db"] == pytest.approx(21.5836, abs=1e-3)
    assert fig["fb_over_x_200m_db"] == pytest.approx(-2.4988, abs=1e-3)
    assert fig["fb_over_x_1g_db"] == pytest.approx(-3.0980, abs=1e-3)


@pytest.mark.parametrize("low, high", [(20.0, 10.0), (10.0, 20.0)])
def test_ac_fall_sign_follows_the_band_edges(low, high):
    # gain low at 0.2 GHz and high at 1 GHz, linear in frequency between (so read exactly
    # between sweep points), in both orders: the fall is low less high
    g = (low + (high - low) * (F - 2e8) / 8e8).astype(complex)
    fig = ac_figures(ac_data(g, np.full_like(F, 50.5, dtype=complex)))
    assert fig["gain_fall_db"] == pytest.approx(20 * np.log10(low / high), abs=1e-6)


def test_ac_inner_nets_missing_or_garbled_fail(tmp_path):
    d = read_wrdata(os.path.join(CASES, "ac_fall.dat"))
    for net in (RFIN_NET, X_NET, FB_NET):
        short = {k: v for k, v in d.items() if k != net}
        with pytest.raises(MeasurementError):
            ac_figures(short)
    lines = open(os.path.join(CASES, "ac_fall.dat")).read().splitlines()
    garbled = tmp_path / "ac.dat"
    garbled.write_text("\n".join(lines[:3] + [lines[3].replace("e-01", "e-0x", 1)] + lines[4:]) + "\n")
    with pytest.raises(MeasurementError):
        ac_figures(read_wrdata(str(garbled)))


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ac_decks():
    """Every deck that a sign-off configuration posts with the ac measure."""
    import tomllib
    decks = []
    for name in sorted(os.listdir(os.path.join(ROOT, "signoff"))):
        if not name.endswith(".toml") or "limits" in name:
            continue
        with open(os.path.join(ROOT, "signoff", name), "rb") as fh:
            conf = tomllib.load(fh)
        decks += [b["deck"] for b in conf.get("bench", []) if b.get("post", "").endswith("post ac")]
    return decks


def test_every_ac_deck_writes_what_the_ac_measure_reads():
    decks = ac_decks()
    assert {"benches/ac.sp", "benches/core.sp"} <= set(decks)
    for deck in decks:
        lines = [ln for ln in open(os.path.join(ROOT, deck)) if ln.startswith("wrdata ac.dat")]
        assert len(lines) == 1, deck
        for net in ("v(src)", "v(pin)", "v(outp)", "v(outn)", RFIN_NET, X_NET, FB_NET):
            assert net in lines[0].split(), (deck, net)


def test_tran_gain_known():
    t = np.linspace(0, 100e-9, 40001)
    pin = 0.003 * np.sin(2 * np.pi * 500e6 * t)
    d = {"time": t, "v(pin)": pin, "v(outp)": 10 * pin / 2, "v(outn)": -10 * pin / 2}
    assert tran_figures(d)["gain_db"] == pytest.approx(20.0, abs=0.01)
    d["v(outn)"] = -d["v(outn)"]
    with pytest.raises(MeasurementError):
        tran_figures(d)                        # no differential output: zero amplitude


def startup_data(i_final_en, tau_en=0.5e-6):
    t = np.linspace(0, 20e-6, 20001)
    vsup = np.clip(t / 1e-6, 0, 1) * 1.8
    en = np.where((t > 10e-6) & (t < 12e-6), 0.0, vsup)
    i = 8e-3 * (1 - np.exp(-t / 0.3e-6))
    off = (t > 10e-6) & (t < 12e-6)
    i[off] = 1e-9
    after = t >= 12e-6
    i[after] = i_final_en * (1 - np.exp(-(t[after] - 12e-6) / tau_en))
    return {"time": t, "v(vsup)": vsup, "v(en)": en, "i_vdd": i}


def test_startup_known_answer_and_dead_restart():
    fig = startup_figures(startup_data(8e-3))
    assert fig["settle_us"] == pytest.approx(1.5, abs=0.02)     # 3 tau after en
    assert fig["power_mw"] == pytest.approx(8e-3 * 1.8 * 1e3, rel=1e-3)
    # the bias did not restart after en: settles near zero
    assert startup_figures(startup_data(0.5e-3))["settle_us"] == 1000.0


def stab_data(rfsel_ratio, peak=10.0):
    f = np.logspace(4, 10, 241)
    s = 2j * np.pi * f
    loop = peak * (s / 2e6) / (1 + s / 2e6) / (1 + s / 2e9) ** 2
    # synthesise Tian runs from a loop with ideal sides: T_v = T, T_i = T (no loading):
    # v_b = 1/(1+T), v_a = -T/(1+T); i_ab = -T/(1+T) * i_t ... with z_o -> 0 limit
    dv, di = {"frequency": f}, {"frequency": f}
    for c in ("open", "short", "l10n"):
        # Thevenin side a (z_o = 1 ohm), side b z_i = 1e6 ohm: T ~ g
        g = loop
        z_o, z_i = 1.0, 1e6
        v_b = 1.0 / (1.0 + g + z_o / z_i)
        dv[f"v(a_{c})"], dv[f"v(b_{c})"] = v_b - 1.0, v_b
        v = 1.0 / (1.0 / z_i + (1.0 + g) / z_o)
        di[f"i_ab_{c}"] = -(1.0 + g) * v / z_o
    dz = {"frequency": f, "v(z_code)": np.full(f.size, 550.0 * rfsel_ratio, dtype=complex),
          "v(z_01)": np.full(f.size, 550.0, dtype=complex)}
    return dv, di, dz


def test_stability_margin_and_code_map():
    dv, di, dz = stab_data(2.0)
    fig = stability_figures(dv, di)
    assert 30 < fig["loop_pm_deg"] < 120
    fig = rfmap_figures(dz, 0, STATED)
    assert fig["rf_ratio"] == pytest.approx(2.0)
    assert fig["rf_ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)
    # code 10 that equals code 00 (its switch never conducts): 200 % off its 2/3
    assert rfmap_figures(dz, 2, STATED)["rf_ratio_error_pct"] == pytest.approx(200.0)
    # 11 reading 0.55 against 0.5 is 10 % off; 0.45 is 10 % off the other way
    for got in (0.55, 0.45):
        _, _, dz3 = stab_data(got)
        assert rfmap_figures(dz3, 3, STATED)["rf_ratio_error_pct"] == pytest.approx(10.0)
    # a loop that never reaches unity with the pin open reads 0
    dv2, di2, _ = stab_data(1.0, peak=0.5)
    assert stability_figures(dv2, di2)["loop_pm_deg"] == 0.0


def test_rfmap_fails_on_an_unknown_code_or_a_missing_column():
    _, _, dz = stab_data(1.0)
    with pytest.raises(MeasurementError, match="not a code"):
        rfmap_figures(dz, 5, STATED)
    del dz["v(z_01)"]
    with pytest.raises(MeasurementError):
        rfmap_figures(dz, 1, STATED)
