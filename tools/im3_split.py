"""Third-order product of the core split by mechanism."""
import argparse
import concurrent.futures
import itertools
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from elm.iip3 import available_power_dbm  # noqa: E402
from tools.core_cells import GROUPS, fingers  # noqa: E402

# signoff sim CONFIG iip3 --corner C --samples 0 --out build/im3/signoff.C
SOURCE = "build/im3/signoff.{corner}/spec/iip3/{corner}"
OUT = ROOT / "build/im3"
F1, F2 = 500e6, 510e6
WINDOW = 200e-9
POINTS = 8192
NGSPICE_JOBS = 2

FB = "v(xa.xdut.xopen.fb)"
X = "v(xa.xdut.xopen.xcore.x)"
CORE = "xa.xdut.xopen.xcore."
OPEN = "xa.xdut.xopen."

# Terminal voltages a group's current depends on, as (name, plus net, minus net,
# half-range of the fit in V). The current is the one that flows from the first
# channel net to the second, through the device.
TERMINALS = {
    "Mn": [("gs", "xtc_gn", "vss", 0.03), ("ds", "x", "vss", 0.15)],
    "Mp": [("gs", "xtc_hs", "xtc_gp", 0.03), ("ds", "xtc_hs", "x", 0.15)],
    "Msf": [("gs", "xbuf_gsf", "fb", 0.03), ("ds", "vdd", "fb", 0.1), ("bs", "vss", "fb", 0.1)],
    "Msk": [("gs", "vbn", "vss", 0.02), ("ds", "fb", "vss", 0.1)],
    "S0": [("gs", "xbuf_g0", "fbk", 0.05), ("ds", "xbuf_n1", "fbk", 0.02), ("bs", "vss", "fbk", 0.05)],
}

# Net names in ngspice's initial solution (run.log) for the nets of elm_core
NODE = {
    "x": CORE + "x", "xtc_gn": CORE + "xtc_gn", "xtc_gp": CORE + "xtc_gp",
    "xtc_hs": CORE + "xtc_hs", "xbuf_gsf": CORE + "xbuf_gsf", "xbuf_n1": CORE + "xbuf_n1",
    "xbuf_g0": CORE + "xbuf_g0", "fb": OPEN + "fb", "vbn": OPEN + "vbn", "vbp": OPEN + "vbp",
    "fbk": "xa.rfin", "vdd": "xa.vdd", "vss": "xa.vss",
}


# Each run: the terms it removes (group, kind) and what it changes in the deck.
#   kind "gm": pure gate terms, "go": every term with the drain voltage (V_DS alone and
#   crossed with V_GS), "vds": pure drain terms, "bs": every term with the body voltage,
#   "all": every term of order 2 and 3
RUNS = {
    "base": {},
    "pair_gm": {"remove": [("Mn", "gm"), ("Mp", "gm")]},
    "pair_go": {"remove": [("Mn", "go"), ("Mp", "go")]},
    "pair_vds": {"remove": [("Mn", "vds"), ("Mp", "vds")]},
    "mn_all": {"remove": [("Mn", "all")]},
    "mp_go": {"remove": [("Mp", "go")]},
    "follower": {"remove": [("Msf", "all"), ("Msk", "all")]},
    "msf": {"remove": [("Msf", "all")]},
    "msk": {"remove": [("Msk", "all")]},
    "msf_gm": {"remove": [("Msf", "gm")]},
    "msf_bs": {"remove": [("Msf", "bs")]},
    "switch": {"remove": [("S0", "all")]},
    "fb_load": {"fb_load": True},
    "supply": {"supply": True},
    "bias_rf": {"bias_rf": True},
    # Mp's gate, so its V_SD, 50 mV higher (an ideal source in series with Rgp)
    "mp_vsd50": {"cell_edits": [
        (" xtc_ptap xtc_gp vss sky130_fd_pr__res_xhigh_po_0p35",
         " xtc_ptap_shift xtc_gp vss sky130_fd_pr__res_xhigh_po_0p35"),
        (".ends elm_core", "Vshift xtc_ptap_shift xtc_ptap 0.05\n.ends elm_core")]},
    "all": {"remove": [("Mn", "all"), ("Mp", "all"), ("Msf", "all"), ("Msk", "all"),
                       ("S0", "all")], "fb_load": True, "supply": True, "bias_rf": True},
}

MECHANISMS = [
    ("1. pair, gm curvature (Mn, Mp)", "pair_gm"),
    ("2. pair, output conductance over x's swing (Mn, Mp)", "pair_go"),
    ("2a. of which V_DS alone", "pair_vds"),
    ("2b. of which Mp's", "mp_go"),
    ("1+2 for Mn alone", "mn_all"),
    ("3. follower (Msf and its sink)", "follower"),
    ("3a. of which Msf", "msf"),
    ("3b. of which the sink Msk", "msk"),
    ("3c. Msf's V_GS curvature", "msf_gm"),
    ("3d. Msf's body effect (every V_BS term)", "msf_bs"),
    ("4. R_F switch S0 (code 01)", "switch"),
    ("5. fb's load (balun input)", "fb_load"),
    ("6. supply and ground wires", "supply"),
    ("7. RF on vbn and vbp", "bias_rf"),
    ("1-7 at once", "all"),
]
SUMMED = ["pair_gm", "pair_go", "follower", "switch", "fb_load", "supply", "bias_rf"]


def log(msg):
    print(msg, flush=True)


# Read the deck signoff wrote

def header_lines(run_sp):
    """The deck's model, corner and temperature lines, up to the cells."""
    lines = []
    for ln in run_sp.splitlines():
        if ln.startswith(".include cells.spice"):
            break
        lines.append(ln)
    return lines


def initial_solution(run_log):
    """{net: volts} from ngspice's initial transient solution."""
    text = run_log.read_text()
    start = text.index("Initial Transient Solution")
    op = {}
    for ln in text[start:].splitlines()[5:]:
        parts = ln.split()
        if len(parts) != 2:
            if op:
                break
            continue
        try:
            op[parts[0]] = float(parts[1])
        except ValueError:
            break
    return op


def core_fingers(cells, group):
    """Lines of elm_core's extracted netlist that are fingers of the group."""
    lines = cells.splitlines()
    return [lines[i] for i in fingers(lines, group)]


def finger_size(line):
    params = dict(p.split("=") for p in line.split()[6:])
    return params["w"], params["l"]


# Fit each group's current as a polynomial of its terminal voltages

def fit_group(folder, header, group, op, fingers):
    """Taylor coefficients {exponents: A / V^n} of the group's whole current at op."""
    cell, _, _, _ = GROUPS[group]
    terms = TERMINALS[group]
    w, l = finger_size(fingers[0])
    level = {n: op[NODE[p]] - op[NODE[m]] for n, p, m, _ in terms}
    axes = [np.linspace(-h, h, 9) for _, _, _, h in terms]
    # the source terminal is the bench ground; gate, drain and body are driven from it
    if cell.startswith("sky130_fd_pr__pfet"):
        # a PMOS is driven with its source on top: the sources set V_SG and V_SD
        drive = [f"Vg 0 g {level['gs']}", f"Vd 0 d {level['ds']}", "Vb b 0 0"]
    else:
        drive = [f"Vg g 0 {level['gs']}", f"Vd d 0 {level['ds']}",
                 f"Vb b 0 {level.get('bs', 0.0)}"]
    deck = header + drive + [
        f"Xdut d g 0 b {cell} w={w} l={l}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    outer = axes[2] if len(axes) > 2 else [0.0]
    for k, third in enumerate(outer):
        if len(axes) > 2:
            deck.append(f"alter vb dc = {level['bs'] + third:.6f}")
        gate, drain = axes[0] + level["gs"], axes[1] + level["ds"]
        deck.append(f"dc vd {drain[0]:.6f} {drain[-1] + 1e-7:.6f} {drain[1] - drain[0]:.6f} "
                    f"vg {gate[0]:.6f} {gate[-1] + 1e-7:.6f} {gate[1] - gate[0]:.6f}")
        deck.append(f"wrdata {group}_{k}.dat i(vd)")
    deck += [".endc", ".end"]
    path = folder / f"fit_{group}.sp"
    path.write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", path.name], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)

    rows, values = [], []
    for k, third in enumerate(outer):
        data = np.loadtxt(folder / f"{group}_{k}.dat", skiprows=1)
        current = -data[:, 1] * len(fingers)
        grid = list(itertools.product(axes[0], axes[1]))
        if len(current) != len(grid):
            raise RuntimeError(f"{group}: {len(current)} points for a {len(grid)}-point grid")
        for (dg, dd), i in zip(grid, current):
            rows.append((dg, dd, third)[:len(terms)])
            values.append(i)
    rows = np.array(rows)
    values = np.array(values)
    exps = [e for e in itertools.product(range(5), repeat=len(terms)) if sum(e) <= 4]
    scale = np.array([h for _, _, _, h in terms])
    basis = np.column_stack([np.prod((rows / scale) ** np.array(e), axis=1) for e in exps])
    coef, *_ = np.linalg.lstsq(basis, values, rcond=None)
    fitted = {e: c / np.prod(scale ** np.array(e)) for e, c in zip(exps, coef)}
    residual = np.abs(basis @ coef - values).max()
    return fitted, level, residual


def removed_terms(group, kind, coef):
    """The terms of order 2 and 3 that a run removes from a group."""
    picked = {}
    for e, c in coef.items():
        order = sum(e)
        if order not in (2, 3):
            continue
        drain = e[1] if len(e) > 1 else 0
        gate_only = drain == 0 and sum(e) == e[0]
        drain_only = e[0] == 0 and drain == order
        body = e[2] if len(e) > 2 else 0
        if (kind == "all" or (kind == "gm" and gate_only) or (kind == "go" and drain > 0)
                or (kind == "vds" and drain_only) or (kind == "bs" and body > 0)):
            picked[e] = c
    return picked


def compensator(name, group, level, terms):
    """A B-source across the group's channel that cancels the picked terms."""
    _, _, (drain, source), _ = GROUPS[group]
    # each voltage is clipped at 1.5 times its fit range, so far from the operating point the
    # source stays small and the DC solution cannot move to a second root
    variables = [f"min(max(v({p},{m})-({level[n]:.9g}),{-1.5 * h:.4g}),{1.5 * h:.4g})"
                 for n, p, m, h in TERMINALS[group]]
    parts = []
    for e, c in terms.items():
        factors = [v for v, k in zip(variables, e) for _ in range(k)]
        parts.append(f"({c:.9g})*" + "*".join(factors))
    expression = " + ".join(parts) if parts else "0"
    return f"B{name} {drain} {source} I = -({expression})"


# Write and run the scratch decks

# the bench's deck with this control block; reltol held at 1e-4, as when doc/core_im3.md was run
CONTROL = """.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) {fb} {x}
tran 10p 300n 0 10p
wrdata im3.dat v(src) {fb} {x}
.endc"""


def edited(text, old, new):
    """text with its first old replaced; a line that is not there is an error."""
    if old not in text:
        raise RuntimeError(f"not found in the deck: {old}")
    return text.replace(old, new, 1)


def write_run(folder, run_sp, cells, change, compensators, load, op):
    folder.mkdir(parents=True, exist_ok=True)
    deck = re.sub(r"\.control.*?\.endc", CONTROL.format(fb=FB, x=X), run_sp, flags=re.S)
    # start Newton from signoff's operating point: the compensators' cubes admit a second one
    nodes = ["x", "xtc_gn", "xtc_gp", "xtc_hs", "xbuf_gsf", "fb", "vbn", "vbp"]
    deck = edited(deck, ".control", ".nodeset " + " ".join(
        f"v({NODE[n]})={op[NODE[n]]:.6f}" for n in nodes) + "\n.control")
    if change.get("supply"):
        deck = edited(deck, "Lvdd vraw bd1 1n", "Lvdd vraw bd1 1p")
        deck = edited(deck, "Lvss bs1 gnd 0.5n", "Lvss bs1 gnd 0.5p")
        deck = edited(deck, "Rvdd bd1 bd2 0.314", "Rvdd bd1 bd2 1m")
        deck = edited(deck, "Rvss bs2 bs1 0.157", "Rvss bs2 bs1 1m")
    if change.get("fb_load"):
        # the balun driven from an ideal copy of fb; fb loaded by its input admittance instead
        resistance, capacitance = load
        deck = edited(
            deck, "xbalun fb outp outn vbp vbn vdd vss elm_balun",
            "xbalun fbcopy outp outn vbp vbn vdd vss elm_balun\n"
            "Ecopy fbcopy vss fb vss 1\n"
            f"Rload fb nload {resistance:.6g}\nCblock nload vss 1u\n"
            f"Cload fb vss {capacitance:.6g}")
    if change.get("bias_rf"):
        # ideal sources at the operating point's values: no DC current, no RF on the lines
        vbn = op[NODE["vbn"]] - op[NODE["vss"]]
        vbp = op[NODE["vdd"]] - op[NODE["vbp"]]
        deck = edited(deck, "Cw_vbn vbn vss 50f", f"Cw_vbn vbn vss 50f\nVhold_vbn vbn vss {vbn:.6f}\n"
                      f"Vhold_vbp vdd vbp {vbp:.6f}")
    text = cells
    for old, new in change.get("cell_edits", []):
        text = edited(text, old, new)
    if compensators:
        text = edited(text, ".ends elm_core", "\n".join(compensators) + "\n.ends elm_core")
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(text)


def ngspice(folder):
    with open(folder / "run.log", "w") as out:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out,
                            stderr=subprocess.STDOUT).returncode
    return folder, rc


# FFT phasors

def phasors(path):
    """Complex peak phasors of src and fb at F1, F2 and the two IM3 products."""
    data = np.loadtxt(path, skiprows=1)
    t = data[:, 0]
    freqs = [F1, F2, 2 * F1 - F2, 2 * F2 - F1]
    grid = t[-1] - WINDOW + np.arange(POINTS) * (WINDOW / POINTS)
    window = np.hanning(POINTS + 1)[:-1]
    out = {}
    for name, col in (("src", 1), ("fb", 2), ("x", 3)):
        samples = np.interp(grid, t, data[:, col])
        spec = np.fft.rfft((samples - samples.mean()) * window) * 2.0 / window.sum()
        out[name] = np.array([spec[int(round(f * WINDOW))] for f in freqs])
    return out


def referred(ph):
    """Pin-referred IM3 phasors (lower, upper), in volts of source EMF, and P_in."""
    gain = ph["fb"][:2] / ph["src"][:2]
    im3 = ph["fb"][2:] / gain
    p_in = available_power_dbm(abs(ph["src"][:2]).mean())
    return im3, p_in, abs(ph["src"][:2]).mean(), gain


def intercept(p_in, emf, im3):
    return p_in + 10 * math.log10(emf / abs(im3))


# Procedure

def split(corner, source, runs):
    folder = OUT / corner
    folder.mkdir(parents=True, exist_ok=True)
    run_sp = (source / "run.sp").read_text()
    cells = (source / "cells.spice").read_text()
    header = header_lines(run_sp)
    op = initial_solution(source / "run.log")
    log(f"== {corner}: deck {source.relative_to(ROOT)}, fb at {op[NODE['fb']]:.4f} V, "
        f"x at {op[NODE['x']]:.4f} V")

    # fit every group at the operating point
    coefs, levels = {}, {}
    for group in TERMINALS:
        fingers = core_fingers(cells, group)
        coef, level, residual = fit_group(folder, header, group, op, fingers)
        coefs[group], levels[group] = coef, level
        lin = [coef[e] for e in coef if sum(e) == 1]
        log(f"   {group}: {len(fingers)} fingers, I {coef[(0,) * len(level)] * 1e3:.3f} mA, "
            f"first-order {', '.join(f'{c * 1e3:.2f}' for c in lin)} mS, fit residual "
            f"{residual * 1e6:.2f} uA")

    # fb's load: the balun's input admittance at the tones, from an AC run
    load = None
    if any(RUNS[r].get("fb_load") for r in runs):
        load = balun_load(folder / "ac", run_sp, cells)
        log(f"   balun input: {load[0]:.1f} ohm || {load[1] * 1e12:.3f} pF at 505 MHz")

    jobs = []
    for name in runs:
        change = RUNS[name]
        comps = [compensator(f"lin_{g}_{i}", g, levels[g], removed_terms(g, kind, coefs[g]))
                 for i, (g, kind) in enumerate(change.get("remove", []))]
        write_run(folder / name, run_sp, cells, change, comps, load, op)
        jobs.append(folder / name)
    with concurrent.futures.ThreadPoolExecutor(NGSPICE_JOBS) as pool:
        for path, rc in pool.map(ngspice, jobs):
            log(f"   {corner} {path.name}: ngspice exit {rc}")
    return folder


def balun_load(folder, run_sp, cells):
    folder.mkdir(parents=True, exist_ok=True)
    deck = edited(run_sp, "xbalun fb outp outn vbp vbn vdd vss elm_balun",
                  "xbalun fbs outp outn vbp vbn vdd vss elm_balun\nVsense fb fbs 0")
    deck = edited(deck, "Vt1 src mid dc 0 sin", "Vt1 src mid dc 0 ac 1 sin")
    control = (".control\nset num_threads=1\nop\nac lin 7 490meg 520meg\n"
               "let y = i(v.xa.xdut.xopen.vsense)/v(xa.xdut.xopen.fb)\n"
               "print real(y) imag(y) > y.txt\n.endc")
    deck = re.sub(r"\.control.*?\.endc", control, deck, flags=re.S)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    ngspice(folder)
    rows = [ln.split() for ln in (folder / "y.txt").read_text().splitlines()
            if re.match(r"^\d+\s", ln)]
    f = np.array([float(r[1]) for r in rows])
    y = np.array([float(r[2]) + 1j * float(r[3]) for r in rows])
    k = int(np.argmin(abs(f - 505e6)))
    return 1.0 / y[k].real, y[k].imag / (2 * math.pi * f[k])


def scaled_fingers(cells, group, factor):
    """Every finger of the group at factor times its width (and junctions)."""
    for line in core_fingers(cells, group):
        parts = line.split()
        for k, part in enumerate(parts[6:], 6):
            key, value = part.split("=")
            if key in ("w", "ad", "as", "pd", "ps"):
                parts[k] = f"{key}={float(value) * factor:.6g}"
        cells = cells.replace(line, " ".join(parts), 1)
    return cells


def added_fingers(cells, group, count):
    """count more fingers of the group, copies of its first."""
    first = core_fingers(cells, group)[0]
    extra = [f"Xadd_{group}_{k} " + " ".join(first.split()[1:]) for k in range(count)]
    return cells.replace(".ends elm_core", "\n".join(extra) + "\n.ends elm_core")


def operating_point(folder, run_sp, cells, op):
    """{net: volts} at the nets of NODE, from an .op of the changed deck."""
    write_run(folder, run_sp, cells, {}, [], None, op)
    deck = (folder / "run.sp").read_text()
    names = sorted(set(NODE.values()))
    control = ".control\nset num_threads=1\nop\n" + "\n".join(
        f"print v({n})" for n in names) + "\n.endc"
    (folder / "run.sp").write_text(re.sub(r"\.control.*?\.endc", control, deck, flags=re.S))
    ngspice(folder)
    found = dict(re.findall(r"^v\((\S+)\) = (\S+)", (folder / "run.log").read_text(), re.M))
    return {n: float(found[n]) for n in names}


class Figures(dict):
    def __str__(self):
        return ", ".join(f"{k} {v:.4g}" for k, v in self.items())


def pair_figures(folder, header, cells, op):
    """Stack current, gm and gm/I_D of Mn and Mp at an operating point."""
    n, _, _ = fit_group(folder, header, "Mn", op, core_fingers(cells, "Mn"))
    p, _, _ = fit_group(folder, header, "Mp", op, core_fingers(cells, "Mp"))
    return Figures({
        "I_mA": float(n[(0, 0)]) * 1e3, "gm_n_mS": float(n[(1, 0)]) * 1e3,
        "gm_p_mS": float(p[(1, 0)]) * 1e3, "gm_over_I_n": float(n[(1, 0)] / n[(0, 0)]),
        "vgs_n": op[NODE["xtc_gn"]] - op[NODE["vss"]], "x": op[NODE["x"]],
        "hs": op[NODE["xtc_hs"]]})


def sensitivity(corner, source):
    """The core's figure against the pair's current at fixed gm_n and against its density."""
    folder = OUT / corner / "sensitivity"
    folder.mkdir(parents=True, exist_ok=True)
    run_sp = (source / "run.sp").read_text()
    cells = (source / "cells.spice").read_text()
    header = header_lines(run_sp)
    op = initial_solution(source / "run.log")
    base = pair_figures(folder, header, cells, op)
    log(f"== {corner} sensitivity, as drawn: {base}")

    # (a) a quarter more head fingers, Mn narrowed by secant search until gm_n is the same
    heads = len(core_fingers(cells, "Mh"))
    more = round(heads * 0.25)
    trial = added_fingers(cells, "Mh", more)
    widths, errors = [0.75, 0.65], []
    for k in range(6):
        if k >= len(widths):
            a, b = widths[-2], widths[-1]
            widths.append(b - errors[-1] * (b - a) / (errors[-1] - errors[-2]))
        changed = scaled_fingers(trial, "Mn", widths[k])
        point = operating_point(folder / "op", run_sp, changed, op)
        fig = pair_figures(folder, header, changed, point)
        errors.append(fig["gm_n_mS"] - base["gm_n_mS"])
        log(f"   Mh {heads + more} fingers, Mn width x{widths[k]:.4f}: {fig}")
        if abs(errors[-1]) < 0.002 * base["gm_n_mS"]:
            break
    current = {"cell_text": changed, "figures": fig,
               "what": f"Mh {heads + more} fingers (was {heads}), Mn width x{widths[k]:.3f}"}

    # (b) Mn and Mp at three quarters of their width, the same head
    narrow = scaled_fingers(scaled_fingers(cells, "Mn", 0.75), "Mp", 0.75)
    point = operating_point(folder / "op", run_sp, narrow, op)
    density = {"cell_text": narrow, "figures": pair_figures(folder, header, narrow, point),
               "what": "Mn and Mp width x0.75, the same head"}
    log(f"   Mn, Mp width x0.75: {density['figures']}")

    jobs = []
    for name, case in (("current_125", current), ("density_133", density)):
        write_run(OUT / corner / name, run_sp, case["cell_text"], {}, [], None, op)
        (OUT / corner / name / "case.txt").write_text(f"{case['what']}\n{case['figures']}\n")
        jobs.append(OUT / corner / name)
    with concurrent.futures.ThreadPoolExecutor(NGSPICE_JOBS) as pool:
        for path, rc in pool.map(ngspice, jobs):
            log(f"   {corner} {path.name}: ngspice exit {rc}")


def table(folder, runs):
    """Each run's figure at fb and the change of the pin-referred IM3 phasor it made."""
    n0, p_in, emf, g0 = referred(phasors(folder / "base" / "im3.dat"))
    worse = int(np.argmax(abs(n0)))
    log(f"\n{folder.name}: P_in {p_in:.2f} dBm a tone, |fb/src| {abs(g0[0]):.3f}; core at fb "
        f"{intercept(p_in, emf, n0[0]):.2f} dBm (490 MHz), {intercept(p_in, emf, n0[1]):.2f} dBm "
        f"(520 MHz); the {'upper' if worse else 'lower'} product is the larger")
    log(f"{'run':12s} {'IIP3 fb':>8s} {'IM3 dBc':>8s} {'phase':>7s} {'alone':>8s} {'share':>6s} "
        f"{'gain dB':>8s}")
    result = {}
    for name in runs:
        path = folder / name / "im3.dat"
        if not path.exists():
            log(f"{name:12s} no data")
            continue
        n, p, e, g = referred(phasors(path))
        delta = n0 - n
        alone = intercept(p, e, delta[worse]) if abs(delta[worse]) > 0 else math.inf
        share = (delta[worse] * np.conj(n0[worse])).real / abs(n0[worse]) ** 2
        result[name] = {"iip3": min(intercept(p, e, n[0]), intercept(p, e, n[1])),
                        "delta": delta[worse], "alone": alone, "share": share,
                        "gain_db": 20 * math.log10(abs(g[0] / g0[0]))}
        log(f"{name:12s} {result[name]['iip3']:8.2f} {20 * math.log10(abs(n[worse]) / e):8.2f} "
            f"{math.degrees(np.angle(n[worse])):7.1f} {alone:8.2f} {share:6.2f} "
            f"{result[name]['gain_db']:8.3f}")
    if all(r in result for r in SUMMED):
        total = sum(result[r]["delta"] for r in SUMMED)
        log(f"sum of the parts: {abs(total) / abs(n0[worse]):.2f} of the core's IM3, "
            f"{math.degrees(np.angle(total / n0[worse])):+.1f} deg from it; as an intercept "
            f"{intercept(p_in, emf, total):.2f} dBm against {intercept(p_in, emf, n0[worse]):.2f}")
    return result


def markdown(results):
    """The table by mechanism, one column pair a corner."""
    corners = list(results)
    head = "| mechanism | " + " | ".join(f"{c}: alone (dBm) | {c}: share" for c in corners) + " |"
    lines = [head, "|---" * (1 + 2 * len(corners)) + "|"]
    for label, run in MECHANISMS:
        cells = []
        for c in corners:
            r = results[c].get(run)
            cells += [f"{r['alone']:.1f}", f"{r['share']:+.2f}"] if r else ["", ""]
        lines.append(f"| {label.strip()} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--source", default=SOURCE,
                        help="the iip3 bench's deck folder, {corner} for the corner")
    parser.add_argument("--runs", nargs="*", default=list(RUNS))
    parser.add_argument("--table-only", action="store_true")
    parser.add_argument("--sensitivity", action="store_true",
                        help="the pair's current at fixed gm_n and its density, not the split")
    args = parser.parse_args(argv)
    results = {}
    for corner in args.corner:
        source = ROOT / args.source.format(corner=corner)
        if args.sensitivity:
            if not args.table_only:
                sensitivity(corner, source)
            table(OUT / corner, ["current_125", "density_133"])
            continue
        if not args.table_only:
            split(corner, source, args.runs)
        results[corner] = table(OUT / corner, args.runs)
    if results:
        log("\n" + markdown(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
