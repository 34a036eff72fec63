"""Figures of the benches, from the data files that each deck writes.

Run by signoff after each deck (`post` in signoff/elm.toml) as
`python3 -m elm.post BENCH`; reads $SIGNOFF_DIR (or the folder given with
--dir) and prints `name = number` lines. On any MeasurementError it prints
the reason on a line without '=' and exits 1, so no figure is printed from
data that cannot give it.
"""
import argparse
import math
import os
import sys

import numpy as np

from . import MeasurementError
from .data import at_frequency, column, in_band, read_wrdata
from .iip3 import (available_power_dbm, iip3_two_levels, iip3_two_levels_sides, im3_frequencies,
                   stage_iip3_sides_dbm, tone_amplitudes)
from .noise import nf_db, noise_shares, read_noise_listing, unlisted_generators
from .rf import db20, gain, s11
from .rf_codes import SOURCE as RF_CODES, read_rf_codes
from .settle import settle_time, startup_figure
from .stability import phase_margin, tian_loop_gain

BAND = (200e6, 1e9)          # the specification's band
S11_BAND = (200e6, 800e6)    # S11 row's band
F_200M = 200e6
F_500 = 500e6
F_1G = 1e9

# Start-up: a dead bias draws microamps (the planted start-up fault, `startup`
# bench: 0.17 mA at tt, 3.6 uA at ss_cold), a live IP milliamps at every
# corner. The figure reads 1000 when the settled current is under I_DEAD_A, a
# tenth of the architecture's supply-current budget at tt (13.5 mA): far over
# a dead bias and a small fraction of the least live current (ss_cold). A
# fixed half of the typical current sat only 4 % under the live ss_cold
# current of the first circuit (design review R5).
I_BUDGET_A = 13.5e-3
I_DEAD_A = 0.1 * I_BUDGET_A

# R_F codes (rfsel = 2*rf1 + rf0): the ratio of each code's R_F to code 01 is
# stated in design/rf_codes.toml. The rfmap bench reads the impedance into
# the open fbk node and prints how far each code is from it (the project's row
# rf_code_map holds it within 10 %).
def stated_rf_ratios(path=RF_CODES):
    """{rfsel: ratio} from the design's code map; all four codes or an error."""
    return {code: float(entry["ratio"]) for code, entry in read_rf_codes(path).items()}


def fmt(name, value):
    return f"{name} = {value:.4f}"


# The ac bench's inner nets: the core's input (the pin's net past the bond wire), x (the
# pair's drains, inside elm_core; the extracted core keeps the name) and fb.
RFIN_NET = "v(xa.rfin)"
X_NET = "v(xa.xdut.xopen.xcore.x)"
FB_NET = "v(xa.xdut.xopen.fb)"


def ac_figures(d):
    """The rows' figures, the gain's fall across the band (pin to differential output, gain
    at 0.2 GHz less gain at 1 GHz, dB: positive when the gain falls), and the core's stages
    at both band edges: x over its input (the pair and R_L) and fb over x (the follower)."""
    f = column(d, "frequency")
    s = s11(column(d, "v(pin)"), column(d, "v(src)"))
    g = gain(column(d, "v(outp)") - column(d, "v(outn)"), column(d, "v(pin)"))
    band = in_band(f, *BAND)
    s11_band = in_band(f, *S11_BAND)
    fig = {
        "gain_min_db": float(db20(g[band]).min()),
        "gain_500_db": float(db20(at_frequency(f, g, F_500))),
        "s11_max_db": float(db20(s[s11_band]).max()),
        "s11_1g_db": float(db20(at_frequency(f, s, F_1G))),
        "s11_band_max_db": float(db20(s[band]).max()),
        "gain_fall_db": float(db20(at_frequency(f, g, F_200M)) - db20(at_frequency(f, g, F_1G))),
    }
    x_over_rfin = gain(column(d, X_NET), column(d, RFIN_NET))
    fb_over_x = gain(column(d, FB_NET), column(d, X_NET))
    for label, f0 in (("200m", F_200M), ("1g", F_1G)):
        fig[f"x_over_rfin_{label}_db"] = float(db20(at_frequency(f, x_over_rfin, f0)))
        fig[f"fb_over_x_{label}_db"] = float(db20(at_frequency(f, fb_over_x, f0)))
    return fig


def noise_figures(d):
    f = column(d, "frequency")
    nf = nf_db(np.abs(column(d, "inoise_spectrum")))
    band = in_band(f, *BAND)
    return {"nf_max_db": float(nf[band].max()), "nf_500_db": float(at_frequency(f, nf, F_500))}


def noise_share_figures(listing):
    """Parts of F - 1 at 500 MHz and at 1 GHz (elm/noise.py): by block always, by device on
    a schematic. At 500 MHz they are f1_500, f1_blk_BLOCK and f1_DEVICE; at 1 GHz f1_1g,
    f1_1g_blk_BLOCK and f1_1g_DEVICE.

    Returns (figures, notes): lines without '=' saying what the listing leaves
    out: the per-device parts when the core's devices are not listed by their
    schematic names (an extracted core), and any generator ngspice wrote as nan.
    """
    fig = {}
    devices = None
    for prefix, total, f0 in (("f1_", "f1_500", F_500), ("f1_1g_", "f1_1g", F_1G)):
        f_minus_1, blocks, devices = noise_shares(listing, f0)
        fig[total] = f_minus_1
        fig.update({f"{prefix}blk_{k}": v for k, v in blocks.items()})
        if devices is not None:
            fig.update({f"{prefix}{k}": v for k, v in devices.items()})
    notes = [f"noise: ngspice gave nan for the generator {n}; its device's total "
             "(and the noise figure) leave it out" for n in unlisted_generators(listing)]
    if devices is None:
        notes.append("noise: per-device parts of F-1 (Mn, Mp, R_F) not found in the listing: "
                     "the core's devices are not under their schematic names; block parts only")
    return fig, notes


# The iip3 bench's nodes: the differential output (the row), the core's output fb
# (a net on elm_lna_open's level, kept by name after extraction) and each balun
# side's output (outp: the common-gate side, outn: the common-source side).
IIP3_NODES = {"out": None, "fb": FB_NET, "outp": "v(outp)", "outn": "v(outn)"}
# the bench's tones, and the FFT's window: the last 200 ns of each transient, whole periods
# of every tone and product, two 5 MHz bins between neighbours
IIP3_F1, IIP3_F2 = 500e6, 510e6
IIP3_WINDOW_S = 200e-9


def iip3_levels(runs, f1=IIP3_F1, f2=IIP3_F2, window_s=IIP3_WINDOW_S):
    """{node: [(p_in_dbm, amps), ...]} over the runs, one entry per level."""
    im_lo, im_hi = im3_frequencies(f1, f2)
    by_node = {node: [] for node in IIP3_NODES}
    for d in runs:
        t = column(d, "time")
        src = tone_amplitudes(t, column(d, "v(src)"), [f1, f2], window_s)
        if abs(db20(src[0] / src[1])) > 0.1:
            raise MeasurementError("the two tones are not at equal level")
        p_in = available_power_dbm(float(src.mean()))
        for node, net in IIP3_NODES.items():
            v = column(d, "v(outp)") - column(d, "v(outn)") if net is None else column(d, net)
            a = tone_amplitudes(t, v, [f1, f2, im_lo, im_hi], window_s)
            by_node[node].append((p_in, dict(zip(["lo", "hi", "im_lo", "im_hi"], a))))
    return by_node


def iip3_figures(runs, f1=IIP3_F1, f2=IIP3_F2, window_s=IIP3_WINDOW_S):
    """runs: two data sets with time, v(src), v(outp), v(outn) and fb.

    iip3_dbm (the row) is the differential output's figure; a miss there is a
    MeasurementError. The split, every figure referred to the pin's available
    power: iip3_core_dbm at fb (the core alone), iip3_outp_dbm and iip3_outn_dbm
    at each balun output (core and side together), and each side's own figure
    from its output and fb, 1/IIP3 adding in mW (elm.iip3.stage_iip3_dbm):
    iip3_cg_dbm (outp, the common-gate side) and iip3_cs_dbm (outn, the
    common-source side). A split figure that cannot be had (slope off 3 +- 0.3,
    a side undefined) is returned as its MeasurementError, printed as a miss.
    """
    levels = iip3_levels(runs, f1, f2, window_s)
    iip3, slopes = iip3_two_levels(levels["out"])
    fig = {"iip3_dbm": iip3, "im3_slope_lo": slopes["im_lo"], "im3_slope_hi": slopes["im_hi"]}
    sides = {}
    for node, name in (("fb", "iip3_core_dbm"), ("outp", "iip3_outp_dbm"),
                       ("outn", "iip3_outn_dbm")):
        try:
            sides[node], _ = iip3_two_levels_sides(levels[node])
            fig[name] = min(sides[node])
        except MeasurementError as err:
            fig[name] = MeasurementError(f"{node}: {err}")
    for node, name in (("outp", "iip3_cg_dbm"), ("outn", "iip3_cs_dbm")):
        if node in sides and "fb" in sides:
            try:
                fig[name] = stage_iip3_sides_dbm(sides[node], sides["fb"])
            except MeasurementError as err:
                fig[name] = err
        else:
            fig[name] = MeasurementError(f"no figure at {node if node not in sides else 'fb'}")
    return fig


def tran_figures(d, f0=500e6, window_s=20e-9):
    t = column(d, "time")
    pin = tone_amplitudes(t, column(d, "v(pin)"), [f0], window_s, points=512)[0]
    out = tone_amplitudes(t, column(d, "v(outp)") - column(d, "v(outn)"), [f0], window_s,
                          points=512)[0]
    if not pin > 0:
        raise MeasurementError("no tone at the pin")
    if not out > 0:
        raise MeasurementError("no tone at the differential output")
    return {"gain_db": 20 * math.log10(out / pin)}


def edges(t, v, level):
    """Times of rising and falling crossings of level."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    rise = [t[k + 1] for k in idx if above[k + 1]]
    fall = [t[k + 1] for k in idx if not above[k + 1]]
    return rise, fall


def startup_figures(d, hold_s=1.0e-6, guard_s=50e-9):
    """Supply ramp from 0 (v(vsup)), en low then high (v(en)); i(vdd) into the IP."""
    t = column(d, "time")
    vsup = column(d, "v(vsup)")
    en = column(d, "v(en)")
    i = column(d, "i_vdd")
    vdd = float(vsup[-1])
    if vdd <= 0.5:
        raise MeasurementError("supply never came up")
    rise, fall = edges(t, en, vdd / 2)
    if len(fall) != 1 or not rise or rise[-1] <= fall[0]:
        raise MeasurementError("expected en high, then one fall, then one rise")
    t_off, t_on = fall[0], rise[-1]
    # the record starts with the supply ramp (its first sample is the event);
    # the final window for the ramp ends guard_s before en falls
    ramp = settle_time(t, i, t[0], (t_off - guard_s - hold_s, t_off - guard_s))
    enable = settle_time(t, i, t_on, (t[-1] - hold_s, t[-1]))
    if enable[1] <= 0:
        raise MeasurementError("supply current is not flowing into the IP")
    return {"settle_us": startup_figure(ramp, enable, I_DEAD_A),
            "power_mw": enable[1] * vdd * 1e3,
            "idd_ma": enable[1] * 1e3,
            "settle_ramp_us": min(ramp[0] * 1e6, 1000.0),
            "settle_enable_us": min(enable[0] * 1e6, 1000.0)}


def loop_margins(dv, di, cases):
    """Phase margin per case from Tian's two runs; cases: name -> (a, b, probe current)."""
    f = column(dv, "frequency")
    if not np.allclose(f, column(di, "frequency")):
        raise MeasurementError("the two injection runs have different sweeps")
    out = {}
    for name, (a, b, probe) in cases.items():
        loop = tian_loop_gain(column(dv, a), column(dv, b), column(di, probe))
        pm, margins = phase_margin(f, loop)
        out[name] = (pm, margins, float(np.abs(loop).max()))
    return out


def stability_figures(dv, di):
    cases = {c: (f"v(a_{c})", f"v(b_{c})", f"i_ab_{c}") for c in ("open", "short", "l10n")}
    res = loop_margins(dv, di, cases)
    fig = {}
    for c, (pm, margins, peak) in res.items():
        fig[f"pm_{c}_deg"] = -1.0 if pm is None else pm
        fig[f"crossings_{c}"] = float(len(margins))
        fig[f"peak_{c}_db"] = 20 * math.log10(peak)
    if res["open"][0] is None:
        fig["loop_pm_deg"] = 0.0
    else:
        fig["loop_pm_deg"] = min(pm for pm, _, _ in res.values() if pm is not None)
    return fig


def rfmap_figures(dz, rfsel, stated):
    """The code map: impedance into the open fbk node, this code against code 01, at 100 MHz."""
    fz = column(dz, "frequency")
    ratio = abs(at_frequency(fz, column(dz, "v(z_code)"), 100e6)) / \
        abs(at_frequency(fz, column(dz, "v(z_01)"), 100e6))
    if rfsel not in stated:
        raise MeasurementError(f"rfsel {rfsel} is not a code")
    return {"rf_ratio": ratio, "rf_ratio_error_pct": 100 * abs(ratio / stated[rfsel] - 1)}


def bias_loop_figures(dv, di):
    res = loop_margins(dv, di, {"bias": ("v(a)", "v(b)", "i_ab")})
    pm, margins, peak = res["bias"]
    return {"pm_deg": 0.0 if pm is None else pm, "crossings": float(len(margins)),
            "peak_db": 20 * math.log10(peak)}


def run(bench, folder):
    p = lambda name: os.path.join(folder, name)
    if bench == "ac":
        return ac_figures(read_wrdata(p("ac.dat")))
    if bench == "noise":
        fig = noise_figures(read_wrdata(p("noise.dat")))
        shares, notes = noise_share_figures(read_noise_listing(p("noise_dev.dat")))
        fig.update(shares)
        for note in notes:
            print(note)
        return fig
    if bench == "iip3":
        return iip3_figures([read_wrdata(p("iip3_1.dat")), read_wrdata(p("iip3_2.dat"))])
    if bench == "tran":
        return tran_figures(read_wrdata(p("tran.dat")))
    if bench == "startup":
        return startup_figures(read_wrdata(p("startup.dat")))
    if bench == "stability":
        return stability_figures(read_wrdata(p("stab_v.dat")), read_wrdata(p("stab_i.dat")))
    if bench == "rfmap":
        rfsel = os.environ.get("SIGNOFF_RFSEL")
        if rfsel is None:
            raise MeasurementError("SIGNOFF_RFSEL is not set")
        return rfmap_figures(read_wrdata(p("stab_z.dat")), int(float(rfsel)), stated_rf_ratios())
    if bench == "bias_loop":
        return bias_loop_figures(read_wrdata(p("bias_v.dat")), read_wrdata(p("bias_i.dat")))
    raise MeasurementError(f"no bench {bench!r}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("bench")
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = ap.parse_args(argv)
    if not args.dir:
        print(f"{args.bench}: no run folder (SIGNOFF_DIR unset, no --dir)")
        return 1
    try:
        figures = run(args.bench, args.dir)
    except MeasurementError as err:
        print(f"{args.bench}: miss: {err}")
        return 1
    for name, value in figures.items():
        if isinstance(value, MeasurementError):
            # a figure that only shows a split (never one a row judges): a miss, no number
            print(f"{args.bench}: miss: {name}: {value}")
            continue
        if not math.isfinite(value):
            print(f"{args.bench}: miss: {name} is not finite")
            return 1
        print(fmt(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
