"""The `model` bench: the model's parameters from block simulations, and its agreement.

Run by signoff once a corner (signoff/elm.blocks.toml, bench `model`), in the
project's root, with SIGNOFF_DIR, SIGNOFF_HEADER (the corner's models,
temperature and vdd) and SIGNOFF_NETLIST (elm_core, extracted once drawn,
elm_bias and elm_balun). It writes its own decks into SIGNOFF_DIR, runs each
in ngspice (one thread), and fails (exit 1) when a run or a measurement does.

Block simulations (all small-signal, the amplifier biased as it runs: the
three leaves, the supply bond wires and the stand-in mixer):
  blocks_ac.sp  the R_F loop opened at fbk, rfin held by a source:
      1 rfin driven            v(x), v(fb), v(gn), v(gp), the input current, v_od
      2 1 A into x             Y_x (rfin at AC ground)
      3 1 A into gn, 4 into gp gm_n, gm_p
      5 1 A into fb            Z_o, the follower's output impedance
      6-9 1 A into fbk         Z_F of each code (fbk's impedance less Z_o)
      and, on a second, unpowered elm_core, R_B (8 RU, rba to rbb): R_L = 1 RU
  blocks_noise.sp  the same circuit, rfin at AC ground: .noise at x, at fb and
      at the output, every source listed; the parts of each block.
  amp.sp  the whole amplifier closed, in the noise bench's surroundings
      (benches/lib/amp.spice): .noise and .ac, the transistors' NF, S11, gain.
The nets used are the core's ports and its named nets x (the core level) and
the transconductor's gn and gp (xtc_gn, xtc_gp in the extracted netlist): no
device inside elm_core is probed.

Figures (code 01, the default): nf_500_error_db = |NF_model - NF_transistors| at
500 MHz (row model_nf), and the model's own nf_500_db, nf_max_db, gain_min_db,
s11_max_db and go_share_pct (the pair's g_o share of the x load).
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import MeasurementError
from . import model
from .data import at_frequency, column, read_wrdata
from .noise import (POWER_TOLERANCE, block_of, noise_factor, read_noise_listing,
                    source_totals)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_LO = 200e6        # where the conductances and low-band gains are read
F_REF = 500e6       # where the capacitances, delays and noise densities are read
R_B_UNITS = 8       # R_B: eight RU in parallel (design/core.spice)
R_L_UNITS = 1       # R_L: one RU (design/transconductor.spice)
SWEEP = "dec 10 100meg 2g"
NGSPICE_TIMEOUT_S = 900


# ---- SPICE values and the port -------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """'200f' -> 2e-13, '1n' -> 1e-9, '0.314' -> 0.314, '2meg' -> 2e6."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def port_values(path=os.path.join(ROOT, "benches", "lib", "port.spice")):
    """R_S, the bond wire (L, R) and the pad C of the bench's port, as the benches use them."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing port file: {path}")
    want = {"rs": "r_s", "lbw": "l_bw", "rbw": "r_bw", "cpad": "c_pad"}
    found = {}
    inside = False
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "bench_port":
                inside = True
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if inside and words[0].lower() in want:
                if len(words) < 4:
                    raise MeasurementError(f"{path}: unparsed element line: {line.strip()}")
                found[want[words[0].lower()]] = spice_number(words[3])
    missing = sorted(set(want.values()) - set(found))
    if missing:
        raise MeasurementError(f"{path}: bench_port lacks {', '.join(missing)}")
    return found


# ---- the decks -------------------------------------------------------------

def core_view(netlist_path):
    """'extracted' or 'schematic', from the elm_core that signoff supplies."""
    if not os.path.isfile(netlist_path):
        raise MeasurementError(f"missing netlist: {netlist_path}")
    with open(netlist_path) as f:
        text = f.read()
    if not re.search(r"^\.subckt\s+elm_core\s", text, re.M | re.I):
        raise MeasurementError(f"{netlist_path}: no elm_core")
    if re.search(r"^\*\s*elm_core, extracted", text, re.M):
        return "extracted"
    if re.search(r"^\.subckt\s+elm_tc\s", text, re.M | re.I):
        return "schematic"
    raise MeasurementError(f"{netlist_path}: elm_core is neither the extracted nor the schematic one")


def net_names(view):
    """The nets the bench reads, as ngspice names them under xdut (elm_lna_open)."""
    tc = "xdut.xcore.xtc_" if view == "extracted" else "xdut.xcore.xtc."
    return {"x": "xdut.xcore.x", "gn": tc + "gn", "gp": tc + "gp", "fb": "xdut.fb"}


def top_netlist(run_dir):
    """design/lna.spice without its .include lines (signoff supplies the leaves)."""
    src = os.path.join(ROOT, "design", "lna.spice")
    with open(src) as f:
        lines = [ln for ln in f if not ln.lstrip().lower().startswith(".include")]
    path = os.path.join(run_dir, "top.spice")
    with open(path, "w") as f:
        f.write("* design/lna.spice without its .include lines (written by elm/modelbench.py)\n")
        f.writelines(lines)
    return path


def _preamble(title, header, netlist, top):
    lib = os.path.join(ROOT, "benches", "lib")
    return f"""* {title} (written by elm/modelbench.py)
.include {header}
.include {netlist}
.include {top}
.include {lib}/supply.spice
.include {lib}/mixer.spice
"""


AMP_PINS = """Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
xs vraw 0 vdd vss bench_supply
xdut rfin fbk lp lp outp outn rf0 rf1 en vdd vss elm_lna_open
xm outp outn 0 bench_mixer
"""


def blocks_ac_deck(header, netlist, top, nets):
    x, gn, gp, fb = nets["x"], nets["gn"], nets["gp"], nets["fb"]
    runs = [
        ("a_in", "ac_in.dat", f"v({x}) v({fb}) v({gn}) v({gp}) iin v(outp) v(outn) v(rba_r)"),
        ("a_x", "ac_x.dat", f"v({x}) v({fb})"),
        ("a_gn", "ac_gn.dat", f"v({x}) v({gn})"),
        ("a_gp", "ac_gp.dat", f"v({x}) v({gp})"),
        ("a_fb", "ac_fb.dat", f"v({fb})"),
    ]
    body = []
    prev = None
    for param, out, vecs in runs:
        if prev:
            body += [f"alterparam {prev}=0", f"alterparam {param}=1", "reset"]
        body += [f"ac {SWEEP}", "let iin = -i(vin)" if param == "a_in" else "", f"wrdata {out} {vecs}"]
        prev = param
    body += [f"alterparam {prev}=0", "alterparam a_fbk=1"]
    for code in model.CODES:
        body += [f"alterparam rfsel={code}", "reset", f"ac {SWEEP}", f"wrdata ac_fbk{code}.dat v(fbk)"]
    control = "\n".join(b for b in body if b)
    return _preamble("model bench: the R_F loop opened at fbk, small-signal", header, netlist, top) + f"""
.param rfsel=1 a_in=1 a_x=0 a_gn=0 a_gp=0 a_fb=0 a_fbk=0
{AMP_PINS}
* rfin held at 0 V by a source: driven (a_in) or at AC ground; fbk left open
Vin rfin 0 dc 0 ac {{a_in}}
Ix 0 {x} dc 0 ac {{a_x}}
Ign 0 {gn} dc 0 ac {{a_gn}}
Igp 0 {gp} dc 0 ac {{a_gp}}
Ifb 0 {fb} dc 0 ac {{a_fb}}
Ifbk 0 fbk dc 0 ac {{a_fbk}}
* R_B (rba to rbb) on a second elm_core, unpowered: 1 A into rba, rbb grounded
xr 0 0 0 0 0 0 0 rba_r 0 0 0 elm_core
Irb 0 rba_r dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def blocks_noise_deck(header, netlist, top, nets):
    x, fb = nets["x"], nets["fb"]
    return _preamble("model bench: noise of the opened loop, rfin at AC ground", header, netlist, top) + f"""
.param rfsel=1
{AMP_PINS}
Vin rfin 0 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v({x}) vin {SWEEP} 1
setplot noise1
wrdata noise_x.dat all
noise v({fb}) vin {SWEEP} 1
setplot noise3
wrdata noise_fb.dat all
noise v(outp,outn) vin {SWEEP} 1
setplot noise5
wrdata noise_out.dat all
.endc
.end
"""


def amp_deck(header, netlist, top):
    lib = os.path.join(ROOT, "benches", "lib")
    return f"""* model bench: the whole amplifier, closed, in the noise bench's surroundings (written by elm/modelbench.py)
.include {header}
.include {netlist}
.include {top}
.include {lib}/amp.spice
Vsup vraw 0 {{vdd}}
Ven en 0 {{vdd}}
* R_F code 01: rf0 high, rf1 low
Vrf0 rf0 0 {{vdd}}
Vrf1 rf1 0 0
Vsrc src 0 dc 0 ac 1
xa src pin vraw en rf0 rf1 outp outn bench_amp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsrc {SWEEP}
setplot noise1
wrdata amp_noise.dat inoise_spectrum
ac {SWEEP}
wrdata amp_ac.dat v(src) v(pin) v(outp) v(outn)
.endc
.end
"""


ERROR_LINE = re.compile(r"^\s*(error|.*\berror:)", re.I)


def run_ngspice(run_dir, name, text, outputs):
    """Write and run one deck; fail on a non-zero exit, an error line or a missing output."""
    deck = os.path.join(run_dir, name + ".sp")
    log = os.path.join(run_dir, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    for out in outputs:
        path = os.path.join(run_dir, out)
        if os.path.exists(path):
            os.remove(path)
    with open(log, "w") as f:
        try:
            rc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=f,
                                stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT_S).returncode
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    with open(log) as f:
        errors = [ln.strip() for ln in f if ERROR_LINE.match(ln)]
    if rc != 0 or errors:
        raise MeasurementError(f"{name}: ngspice exit {rc}; {errors[:3]} (see {log})")
    for out in outputs:
        if not os.path.isfile(os.path.join(run_dir, out)):
            raise MeasurementError(f"{name}: ngspice wrote no {out}")


# ---- parameters from the block runs ----------------------------------------

def block_powers(listing, f0, ip="xdut."):
    """Output noise power density (V^2/Hz) at f0 by block: core, bias, balun, top, bench."""
    f = listing["frequency"]
    totals = source_totals(listing)
    if not totals:
        raise MeasurementError("noise listing: no source is listed")
    out = {"core": 0.0, "bias": 0.0, "balun": 0.0, "top": 0.0, "bench": 0.0}
    for n in totals:
        col = np.asarray(listing[n], dtype=float)
        if not np.all(np.isfinite(col)) or np.any(col < 0):
            raise MeasurementError(f"noise listing: {n} is not finite or is negative")
        out[block_of(n, ip)] += float(at_frequency(f, col ** 2, f0))
    total = float(at_frequency(f, np.asarray(column(listing, "onoise_spectrum"), dtype=float) ** 2, f0))
    if total <= 0 or abs(sum(out.values()) / total - 1) > POWER_TOLERANCE:
        raise MeasurementError("noise listing: the listed sources do not add to the output noise")
    return out


def _at(data, name, f0, path):
    return complex(at_frequency(data["frequency"], column(data, name, path), f0))


def array_impedance(r_f, c_e, c_f, z_o, f):
    """Z into fbk, rfin at AC ground: C_e to ground at fbk, R_F to n, C_e at n, C_F and Z_o to ground."""
    s = 2j * math.pi * np.asarray(f)
    z_n = 1 / (s * c_e + 1 / (z_o + 1 / (s * c_f)))
    return 1 / (s * c_e + 1 / (r_f + z_n))


def fit(residual, x0, iterations=40):
    """Least squares by Gauss-Newton on the logs of positive unknowns (numeric Jacobian)."""
    x0 = np.asarray(x0, dtype=float)
    if not np.all(np.isfinite(x0)) or np.any(x0 <= 0):
        raise MeasurementError(f"the R_F array's fit has no positive start: {x0}")
    u = np.log(x0)
    with np.errstate(all="ignore"):
        for _ in range(iterations):
            r = residual(np.exp(u))
            jac = np.empty((r.size, u.size))
            for k in range(u.size):
                du = np.zeros_like(u)
                du[k] = 1e-6
                jac[:, k] = (residual(np.exp(u + du)) - r) / 1e-6
            if not (np.all(np.isfinite(r)) and np.all(np.isfinite(jac))):
                raise MeasurementError("the R_F array's fit left finite values")
            step = np.linalg.lstsq(jac, -r, rcond=None)[0]
            u = u + np.clip(step, -1.0, 1.0)
            if np.max(np.abs(step)) < 1e-9:
                break
        x = np.exp(u)
        worst = np.max(np.abs(residual(x)))
    if not worst <= 0.02:
        raise MeasurementError("the R_F array's model does not fit its impedance (within 2 %)")
    return x


def fit_arrays(z_fbk, z_o, freq):
    """C_F from code 01 at the sweep's first point and F_REF; R_F and C_e of each code at F_REF.

    z_fbk: {code: Z into fbk over freq}; z_o: the follower's output impedance over freq."""
    pts = [freq[0], F_REF]
    zo = np.array([complex(at_frequency(freq, z_o, f0)) for f0 in pts])

    def at(code):
        return np.array([complex(at_frequency(freq, z_fbk[code], f0)) for f0 in pts])

    z1 = at(model.DEFAULT_CODE)
    w0 = 2 * math.pi * pts[0]
    r0 = (z1[0] - zo[0]).real
    c_f0 = -1 / (w0 * min(-1e-3, (z1[0] - zo[0]).imag))

    def res3(x):
        z = array_impedance(x[0], x[1], x[2], zo, pts)
        d = z / z1 - 1
        return np.concatenate([d.real, d.imag])

    _, _, c_f = fit(res3, [r0, 50e-15, c_f0])
    codes = {}
    for code in model.CODES:
        zc = at(code)
        zo_r = zo[1:]

        def res2(x):
            d = array_impedance(x[0], x[1], c_f, zo_r, [F_REF]) / zc[1:] - 1
            return np.concatenate([d.real, d.imag])

        r_f, c_e = fit(res2, [(zc[0] - zo[0]).real, 50e-15])
        codes[code] = {"r_f": float(r_f), "c_e": float(c_e)}
    return float(c_f), codes


def extract(run_dir, nets, temp_c, port):
    """The model's parameters (elm/model.py) from the block runs in run_dir."""
    p = lambda name: os.path.join(run_dir, name)
    x, gn, gp, fb = (f"v({nets[k]})" for k in ("x", "gn", "gp", "fb"))
    a = read_wrdata(p("ac_in.dat"))
    bx = read_wrdata(p("ac_x.dat"))
    bn = read_wrdata(p("ac_gn.dat"))
    bp = read_wrdata(p("ac_gp.dat"))
    bf = read_wrdata(p("ac_fb.dat"))
    w_ref = 2 * math.pi * F_REF
    g = _at
    par = {"temp_k": temp_c + 273.15}
    par.update(port)
    # R_L from R_B (the same unit), at the lowest point of the sweep
    z_rb = complex(column(a, "v(rba_r)", "ac_in.dat")[0])
    r_u = R_B_UNITS * z_rb.real
    par["r_l"] = r_u / R_L_UNITS
    # the opened loop at F_REF
    h_x = g(a, x, F_REF, "ac_in.dat")                     # v(x)/v(rfin)
    y_in = g(a, "iin", F_REF, "ac_in.dat")                # rfin's admittance into the core
    y_xm = 1 / g(bx, x, F_REF, "ac_x.dat")                # x's admittance, rfin at AC ground
    q = y_in / (1j * w_ref)                               # = C_in + C_M (1 - H_x)
    if h_x.imag == 0:
        raise MeasurementError("v(x)/v(rfin) has no phase: C_M cannot be read")
    par["c_m"] = max(0.0, -q.imag / h_x.imag)
    par["c_in"] = q.real - par["c_m"] * (1 - h_x.real)
    gm = -h_x * y_xm + 1j * w_ref * par["c_m"]          # the pair's transconductance from rfin
    par["tau_gm"] = max(0.0, -math.atan2(gm.imag, gm.real) / w_ref)
    y_x = y_xm - 1j * w_ref * par["c_m"]
    par["g_o"] = y_x.real - 1 / par["r_l"]
    par["c_x"] = max(0.0, y_x.imag / w_ref)
    par["k_n"] = g(a, gn, F_REF, "ac_in.dat").real
    par["k_p"] = g(a, gp, F_REF, "ac_in.dat").real
    par["gm_n"] = (-y_xm * g(bn, x, F_REF, "ac_gn.dat") / g(bn, gn, F_REF, "ac_gn.dat")).real
    par["gm_p"] = (-y_xm * g(bp, x, F_REF, "ac_gp.dat") / g(bp, gp, F_REF, "ac_gp.dat")).real
    # the follower: Thevenin gain (fbk open) and pole; output impedance
    a_lo = g(a, fb, F_LO, "ac_in.dat") / g(a, x, F_LO, "ac_in.dat")
    a_ref = g(a, fb, F_REF, "ac_in.dat") / g(a, x, F_REF, "ac_in.dat")
    par["a_sf"] = abs(a_lo)
    par["f_sf"] = F_REF / max(1e-6, math.tan(-math.atan2(a_ref.imag, a_ref.real)))
    z_o = g(bf, fb, F_REF, "ac_fb.dat")
    par["r_o"] = z_o.real
    par["l_o"] = max(0.0, z_o.imag / w_ref)
    # the balun with the mixer load: gain from fb and its pole
    od = lambda f0: g(a, "v(outp)", f0, "ac_in.dat") - g(a, "v(outn)", f0, "ac_in.dat")
    gb_lo = od(F_LO) / g(a, fb, F_LO, "ac_in.dat")
    gb_ref = od(F_REF) / g(a, fb, F_REF, "ac_in.dat")
    par["g_b"] = abs(gb_lo)
    par["f_b"] = F_REF / max(1e-6, math.tan(-math.atan2(gb_ref.imag, gb_ref.real)))
    # the R_F array of each code from the impedance into fbk (rfin at AC ground)
    z_o_f = column(bf, fb, "ac_fb.dat")
    z_fbk = {}
    for code in model.CODES:
        d = read_wrdata(p(f"ac_fbk{code}.dat"))
        z_fbk[code] = column(d, "v(fbk)", f"ac_fbk{code}.dat")
    par["c_f"], par["codes"] = fit_arrays(z_fbk, z_o_f, bf["frequency"])
    # noise at F_REF, by block, rfin at AC ground
    kT = model.K_BOLTZMANN * par["temp_k"]
    px = block_powers(read_noise_listing(p("noise_x.dat")), F_REF)
    pb = block_powers(read_noise_listing(p("noise_fb.dat")), F_REF)
    po = block_powers(read_noise_listing(p("noise_out.dat")), F_REF)
    yx2 = abs(y_xm) ** 2
    a2 = abs(a_ref) ** 2
    s_ix_core = px["core"] * yx2
    par["gamma"] = max(0.0, (s_ix_core - 4 * kT / par["r_l"]) / (4 * kT * (par["gm_n"] + par["gm_p"])))
    par["s_ix_bias"] = (px["bias"] + px["top"]) * yx2
    par["s_ef"] = max(0.0, pb["core"] - a2 * px["core"])
    par["s_ef_bias"] = max(0.0, pb["bias"] + pb["top"] - a2 * (px["bias"] + px["top"]))
    par["s_ib"] = (pb["balun"] + pb["bench"]) / abs(z_o) ** 2
    gb2 = abs(gb_ref) ** 2
    par["s_eb"] = max(0.0, (po["balun"] + po["bench"]) / gb2 - par["s_ib"] * abs(z_o) ** 2)
    return model.check_params(par)


# ---- the transistors' figures -----------------------------------------------

def transistor_figures(run_dir):
    """NF at 500 MHz and the band curves of the closed amplifier (amp.sp)."""
    n = read_wrdata(os.path.join(run_dir, "amp_noise.dat"))
    inoise = at_frequency(n["frequency"], column(n, "inoise_spectrum", "amp_noise.dat"), F_REF)
    ac = read_wrdata(os.path.join(run_dir, "amp_ac.dat"))
    v_src = column(ac, "v(src)", "amp_ac.dat")
    v_pin = column(ac, "v(pin)", "amp_ac.dat")
    v_od = column(ac, "v(outp)", "amp_ac.dat") - column(ac, "v(outn)", "amp_ac.dat")
    f = ac["frequency"]
    fn = n["frequency"]
    nf = 10 * np.log10(noise_factor(column(n, "inoise_spectrum", "amp_noise.dat")))
    return {"nf_500_db": float(10 * math.log10(noise_factor(inoise))),
            "curves": {"f": f, "s11_db": 20 * np.log10(np.abs(2 * v_pin / v_src - 1)),
                       "gain_db": 20 * np.log10(np.abs(v_od / v_pin)), "f_nf": fn, "nf_db": nf}}


def comparison(par, tr):
    """Lines of the model against the transistors over the band (for model.log)."""
    c = tr["curves"]
    lines = ["f_MHz  NF_model NF_tr  S11_model S11_tr  gain_model gain_tr (code 01, dB)"]
    for k, f in enumerate(c["f"]):
        if f < 199e6 or f > 1.01e9:
            continue
        nf_tr = float(np.interp(f, c["f_nf"], c["nf_db"]))
        lines.append(f"{f / 1e6:6.0f} {model.nf_db(par, f):7.2f} {nf_tr:6.2f} "
                     f"{20 * math.log10(abs(model.s11(par, f))):9.2f} {c['s11_db'][k]:7.2f} "
                     f"{20 * math.log10(abs(model.gain(par, f))):9.2f} {c['gain_db'][k]:7.2f}")
    return lines


def run(run_dir, header, netlist, temp_c):
    view = core_view(netlist)
    nets = net_names(view)
    top = top_netlist(run_dir)
    port = port_values()
    run_ngspice(run_dir, "blocks_ac", blocks_ac_deck(header, netlist, top, nets),
                ["ac_in.dat", "ac_x.dat", "ac_gn.dat", "ac_gp.dat", "ac_fb.dat"]
                + [f"ac_fbk{c}.dat" for c in model.CODES])
    run_ngspice(run_dir, "blocks_noise", blocks_noise_deck(header, netlist, top, nets),
                ["noise_x.dat", "noise_fb.dat", "noise_out.dat"])
    run_ngspice(run_dir, "amp", amp_deck(header, netlist, top), ["amp_noise.dat", "amp_ac.dat"])
    par = extract(run_dir, nets, temp_c, port)
    model.check_loop(par)
    par["view"] = view
    model.write_params(par, os.path.join(run_dir, "params.json"))
    tr = transistor_figures(run_dir)
    fig = model.figures(par)
    fig["nf_500_transistors_db"] = tr["nf_500_db"]
    fig["nf_500_error_db"] = abs(fig["nf_500_db"] - tr["nf_500_db"])
    with open(os.path.join(run_dir, "model.log"), "w") as f:
        f.write(f"core view: {view}\n")
        terms = model.noise_terms(par, F_REF)
        f.write("parts of F - 1 at 500 MHz (model): "
                + ", ".join(f"{k} {v:.4f}" for k, v in terms.items()) + "\n")
        f.write("\n".join(comparison(par, tr)) + "\n")
    return view, fig


def main():
    env = {k: os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                         "SIGNOFF_TEMP")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        print(f"model: miss: {', '.join(missing)} not set")
        return 1
    try:
        view, fig = run(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                        float(env["SIGNOFF_TEMP"]))
    except MeasurementError as err:
        print(f"model: miss: {err}")
        return 1
    for name, value in fig.items():
        if not math.isfinite(value):
            print(f"model: miss: {name} is not finite")
            return 1
    print(f"model: the figures below are the Python model's (elm/model.py), its parameters from "
          f"block simulations of this corner with the core {view}; nf_500_transistors_db is the "
          f"whole amplifier's .noise")
    for name, value in fig.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
