"""The resistive-feedback loop of ELM Broadband as equations: gain, S11, noise.

Small-signal, at one frequency w = 2 pi f, for one R_F code. Three nodes:
i (rfin, the chip side of the bond wire), x (the transconductor's output) and
b (fb, the follower's output). The 50 ohm port drives i through the bond
wire; the pad sits at i.

    source    v_s (EMF) -- R_S -- pin -- L_bw, R_bw -- i         Z_s = R_S + R_bw + jwL_bw
    pad, C_in Y_i = jw (C_pad + C_in) from i to ground (C_in: the core's input,
              couplers in series with the gates, and the wire on rfin)
    C_M       gate-drain (Miller) capacitance from i to x, through the couplers
    gm(s)     (k_n gm_n + k_p gm_p) exp(-s tau): the pair's transconductance seen
              from i (k: each gate's signal per volt at i, its coupler's divider;
              a gate left without its coupler reads x through its gate-drain
              capacitance, and its k is negative), with the excess delay tau
    Y_x       g_o + 1/R_L + jw C_x: the pair's output conductance, the load
              resistor and the capacitance at x
    follower  a(s) v_x behind Z_o = R_o + jwL_o, a(s) = a_sf / (1 + s/w_sf),
              with the balun's input already on it
    R_F array R_F (the code's resistors and its own switches) from i to the array's
              node n, its body capacitance C_e to ground at each end (i and n), and
              the coupler C_F from n to b
    balun     v_od = G_b(s) (v_b + e_b), G_b(s) = G_b0 / (1 + s/w_b)

Kirchhoff's current law, currents leaving each node on the left, the noise
generators on the right:

    i: (v_i - v_s - e_bw)/Z_s + (Y_i + jwC_e) v_i + jwC_M (v_i - v_x) + (v_i - v_n - e_F)/R_F = 0
    x: gm v_i + Y_x v_x + jwC_M (v_x - v_i)                                        = i_x
    n: (v_n - v_i + e_F)/R_F + jwC_e v_n + jwC_F (v_n - v_b)                       = 0
    b: (v_b - a v_x - e_f)/Z_o + jwC_F (v_b - v_n)                                 = i_b

so that without noise the open loop from i to b is -A(s), with
A(s) = gm(s) a(s) / Y_x (Z_o, C_M and the array's capacitances aside), and
R_in ~ R_F/(1 + A).

Noise generators (one-sided densities; T the corner's temperature, the source
at T0 = 290 K):
    e_bw   4kT R_bw                      bond-wire resistance, in series with the source
    i_x    4kT gamma (gm_n + gm_p)       the pair's drain noise
           + 4kT / R_L                   the load resistor
           + S_ix_bias                   the bias and supply, through the head device
    e_F    4kT R_F                       the R_F array and its switches
    e_f    S_ef                          the follower (its device, sink and gate bias)
           + S_ef_bias                   the bias at fb, beyond what reaches x
    i_b    S_ib                          the balun's input current noise into fb
    e_b    S_eb                          the balun and the mixer load, referred to fb

F = 1 + sum_k S_k |H_k|^2 / (4 k T0 R_S |H_s|^2), with H the transfer of each
generator (and of v_s) to v_od; the terms are independent. Noise temperature
T_e = T0 (F - 1); sensitivity = -174 dBm/Hz + NF + 10 log10(B).

The parameters are read from a JSON file that the `model` bench writes from
block simulations at the same corner (elm/modelbench.py); read_params checks
that each is present, finite and of the right sign.
"""
import json
import math
import os

import numpy as np

from . import MeasurementError

K_BOLTZMANN = 1.380649e-23
T0 = 290.0
CODES = ("0", "1", "2", "3")
DEFAULT_CODE = "1"

# every parameter: (key, what it is, sign: +1 positive, 0 not negative, None either sign)
SCALARS = (
    ("temp_k", "the corner's temperature (K)", +1),
    ("r_s", "source resistance (ohm)", +1),
    ("l_bw", "bond-wire inductance (H)", 0),
    ("r_bw", "bond-wire resistance (ohm)", 0),
    ("c_pad", "pad capacitance (F)", 0),
    ("c_in", "core input capacitance (F)", 0),
    ("c_m", "Miller capacitance i-x (F)", 0),
    ("gm_n", "Mn transconductance (S)", +1),
    ("gm_p", "Mp transconductance (S)", +1),
    ("k_n", "Mn gate signal per volt at rfin (coupler divider)", None),
    ("k_p", "Mp gate signal per volt at rfin (coupler divider)", None),
    ("tau_gm", "transconductor excess delay (s)", 0),
    ("g_o", "pair output conductance (S)", 0),
    ("r_l", "load resistor R_L (ohm)", +1),
    ("c_x", "capacitance at x (F)", 0),
    ("a_sf", "follower gain", +1),
    ("f_sf", "follower pole (Hz)", +1),
    ("r_o", "follower output resistance (ohm)", +1),
    ("l_o", "follower output inductance (H)", 0),
    ("c_f", "R_F coupler C_F (F)", +1),
    ("g_b", "balun gain fb to differential output", +1),
    ("f_b", "balun pole (Hz)", +1),
    ("gamma", "pair drain-noise factor", 0),
    ("s_ix_bias", "bias and supply noise current at x (A^2/Hz)", 0),
    ("s_ef", "follower noise at fb (V^2/Hz)", 0),
    ("s_ef_bias", "bias noise at fb (V^2/Hz)", 0),
    ("s_ib", "balun input current noise (A^2/Hz)", 0),
    ("s_eb", "balun and mixer noise referred to fb (V^2/Hz)", 0),
)
CODE_KEYS = (("r_f", "R_F of the code (ohm)", +1), ("c_e", "R_F array body capacitance at each end (F)", 0))


class ModelError(MeasurementError):
    """A parameter file that is missing, garbled or out of range."""


def check_params(p):
    """Every scalar present, finite and of its sign; every code's R_F likewise."""
    if not isinstance(p, dict):
        raise ModelError("parameters: not a table of names and values")
    for key, what, sign in SCALARS:
        _check_value(p, key, what, sign, "parameters")
    codes = p.get("codes")
    if not isinstance(codes, dict) or sorted(codes) != list(CODES):
        raise ModelError(f"parameters: 'codes' must hold the codes {', '.join(CODES)}")
    for code in CODES:
        for key, what, sign in CODE_KEYS:
            _check_value(codes[code], key, what, sign, f"code {code}")
    return p


def _check_value(table, key, what, sign, where):
    if key not in table:
        raise ModelError(f"{where}: no {key} ({what})")
    v = table[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ModelError(f"{where}: {key} is not a finite number: {v!r}")
    if sign is not None and ((sign > 0 and v <= 0) or (sign == 0 and v < 0)):
        raise ModelError(f"{where}: {key} = {v:g} is out of range ({what})")


def read_params(path):
    """The parameters of one corner from the model bench's JSON file."""
    if not os.path.isfile(path):
        raise ModelError(f"missing parameter file: {path}")
    try:
        with open(path) as f:
            p = json.load(f)
    except (json.JSONDecodeError, UnicodeDecodeError) as err:
        raise ModelError(f"garbled parameter file {path}: {err}") from None
    return check_params(p)


def write_params(p, path):
    check_params(p)
    with open(path, "w") as f:
        json.dump(p, f, indent=1, sort_keys=True)
        f.write("\n")


# ---- the equations ---------------------------------------------------------

def elements(p, f, code=DEFAULT_CODE):
    """The network's complex element values at frequency f (Hz) for one code."""
    w = 2 * math.pi * f
    s = 1j * w
    c = p["codes"][code]
    return {
        "w": w,
        "Z_s": p["r_s"] + p["r_bw"] + s * p["l_bw"],
        "Y_i": s * (p["c_pad"] + p["c_in"]),
        "Y_m": s * p["c_m"],
        "gm": (p["k_n"] * p["gm_n"] + p["k_p"] * p["gm_p"]) * np.exp(-s * p["tau_gm"]),
        "Y_x": p["g_o"] + 1.0 / p["r_l"] + s * p["c_x"],
        "a": p["a_sf"] / (1 + s / (2 * math.pi * p["f_sf"])),
        "Z_o": p["r_o"] + s * p["l_o"],
        "R_F": c["r_f"],
        "Y_e": s * c["c_e"],
        "Y_F": s * p["c_f"],
        "G_b": p["g_b"] / (1 + s / (2 * math.pi * p["f_b"])),
    }


def loop_gain(p, f, code=DEFAULT_CODE):
    """A(s) = gm(s) a(s) / Y_x: positive and real at low frequency for negative feedback."""
    e = elements(p, f, code)
    return e["gm"] * e["a"] / e["Y_x"]


def check_loop(p, f=200e6, code=DEFAULT_CODE):
    """The loop must be negative feedback: Re A > 0 at the band's low edge."""
    a = loop_gain(p, f, code)
    if not a.real > 0:
        raise ModelError(f"the loop gain at {f / 1e6:g} MHz is {a:.3g}: not negative feedback")
    return a


def solve(p, f, code=DEFAULT_CODE, v_s=0.0, e_bw=0.0, e_F=0.0, i_x=0.0, e_f=0.0, i_b=0.0, e_b=0.0):
    """Node voltages (v_i, v_x, v_n, v_b), the pin voltage and v_od for the given generators."""
    e = elements(p, f, code)
    Z_s, Y_i, Y_m, gm, Y_x = e["Z_s"], e["Y_i"], e["Y_m"], e["gm"], e["Y_x"]
    a, Z_o, G_F, Y_e, Y_F = e["a"], e["Z_o"], 1.0 / e["R_F"], e["Y_e"], e["Y_F"]
    # rows: KCL at i, x, n, b; columns: v_i, v_x, v_n, v_b
    M = np.array([
        [1 / Z_s + Y_i + Y_e + Y_m + G_F, -Y_m, -G_F, 0.0],
        [gm - Y_m, Y_x + Y_m, 0.0, 0.0],
        [-G_F, 0.0, G_F + Y_e + Y_F, -Y_F],
        [0.0, -a / Z_o, -Y_F, 1 / Z_o + Y_F],
    ], dtype=complex)
    rhs = np.array([
        (v_s + e_bw) / Z_s + e_F * G_F,
        i_x,
        -e_F * G_F,
        e_f / Z_o + i_b,
    ], dtype=complex)
    v_i, v_x, v_n, v_b = np.linalg.solve(M, rhs)
    i_s = (v_s + e_bw - v_i) / Z_s
    v_pin = v_s - p["r_s"] * i_s
    v_od = e["G_b"] * (v_b + e_b)
    return {"v_i": v_i, "v_x": v_x, "v_n": v_n, "v_b": v_b, "v_pin": v_pin, "v_od": v_od}


def s11(p, f, code=DEFAULT_CODE):
    """Complex S11 = 2 v_pin / v_s - 1 (the benches' definition)."""
    return 2 * solve(p, f, code, v_s=1.0)["v_pin"] - 1.0


def gain(p, f, code=DEFAULT_CODE):
    """Complex voltage gain from the pin to the differential output."""
    r = solve(p, f, code, v_s=1.0)
    return r["v_od"] / r["v_pin"]


def noise_densities(p, f, code=DEFAULT_CODE):
    """One-sided density of each generator at f: {name: (keyword of solve, density)}."""
    kT = K_BOLTZMANN * p["temp_k"]
    return {
        "bond_wire": ("e_bw", 4 * kT * p["r_bw"]),
        "drain": ("i_x", 4 * kT * p["gamma"] * (p["gm_n"] + p["gm_p"])),
        "r_l": ("i_x", 4 * kT / p["r_l"]),
        "bias_x": ("i_x", p["s_ix_bias"]),
        "r_f": ("e_F", 4 * kT * p["codes"][code]["r_f"]),
        "follower": ("e_f", p["s_ef"]),
        "bias_fb": ("e_f", p["s_ef_bias"]),
        "balun_i": ("i_b", p["s_ib"]),
        "balun_e": ("e_b", p["s_eb"]),
    }


def noise_terms(p, f, code=DEFAULT_CODE, only=None):
    """Each generator's part of F - 1 at f (all of them, or those named in `only`)."""
    h_s = solve(p, f, code, v_s=1.0)["v_od"]
    ref = 4 * K_BOLTZMANN * T0 * p["r_s"] * abs(h_s) ** 2
    terms = {}
    for name, (kw, density) in noise_densities(p, f, code).items():
        if only is not None and name not in only:
            continue
        h = solve(p, f, code, **{kw: 1.0})["v_od"]
        terms[name] = density * abs(h) ** 2 / ref
    return terms


def noise_factor(p, f, code=DEFAULT_CODE, only=None):
    return 1.0 + sum(noise_terms(p, f, code, only).values())


def nf_db(p, f, code=DEFAULT_CODE, only=None):
    return 10 * math.log10(noise_factor(p, f, code, only))


def noise_temperature(p, f, code=DEFAULT_CODE):
    """Input noise temperature T0 (F - 1), K."""
    return T0 * (noise_factor(p, f, code) - 1.0)


def sensitivity_dbm(p, f, code=DEFAULT_CODE, bandwidth_hz=1e6):
    """-174 dBm/Hz (k T0) + NF + 10 log10 B: the noise floor at the input in B."""
    kt0_dbm = 10 * math.log10(K_BOLTZMANN * T0 * 1e3)
    return kt0_dbm + nf_db(p, f, code) + 10 * math.log10(bandwidth_hz)


def go_share(p):
    """The pair's g_o as a share of the x load's conductance, g_o / (g_o + 1/R_L)."""
    return p["g_o"] / (p["g_o"] + 1.0 / p["r_l"])


# ---- figures over the band -------------------------------------------------

BAND = (200e6, 1e9)
S11_BAND = (200e6, 800e6)


def band(lo, hi, points_per_decade=50):
    n = max(2, int(round(math.log10(hi / lo) * points_per_decade)) + 1)
    return np.logspace(math.log10(lo), math.log10(hi), n)


def figures(p, code=DEFAULT_CODE):
    """The model's figures at one code: nf_max_db and gain_min_db over 0.2-1 GHz,
    s11_max_db over 0.2-0.8 GHz, nf_500_db, and the g_o share in %."""
    fb = band(*BAND)
    fs = band(*S11_BAND)
    return {
        "nf_500_db": nf_db(p, 500e6, code),
        "nf_max_db": max(nf_db(p, f, code) for f in fb),
        "gain_min_db": min(20 * math.log10(abs(gain(p, f, code))) for f in fb),
        "s11_max_db": max(20 * math.log10(abs(s11(p, f, code))) for f in fs),
        "go_share_pct": 100 * go_share(p),
    }
