"""x's capacitance by part, on the extracted core.

Reads a `model` bench run folder (`signoff sim signoff/elm.toml model --corner C
--out build/xload/C`): its header, extracted cells and top level. Every element
of elm_core with a terminal on x (and, behind the follower's coupler, on gsf)
is moved onto a node of its own group, joined to x by a 0 V source, and the
R_F loop is opened as in the model bench's block run (rfin at AC ground, 1 A
into x). A group's part of x's admittance is the current through its source
over v(x), so its capacitance is Im(i/v_x)/w, Miller and bootstrap effects
included; the parts add to x's whole admittance. Writes doc/x_load.md.

    python3 tools/x_load.py --corner ss_hot [--corner tt ...]
"""
import argparse
import datetime
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from elm import MeasurementError  # noqa: E402
from elm.data import at_frequency, column, read_wrdata  # noqa: E402
from elm.modelbench import AMP_PINS, _preamble, run_ngspice  # noqa: E402
from tools.core_cells import in_group  # noqa: E402

FREQS = (500e6, 1e9)

# groups of elm_core's extracted elements by the node probed, the device and its
# other terminals (design/transconductor.spice, design/buffer.spice); Mn and Mp as
# tools/core_cells.py finds their fingers
X_GROUPS = (
    ("mn", "Mn, drains", lambda e: in_group(e.nodes, e.model, "Mn")),
    ("mcl", "the clamp Mcl", lambda e: e.model.startswith("sky130_fd_pr__nfet_01v8_lvt") and "xtc_gn" in e.nodes),
    ("mp", "Mp, drains", lambda e: in_group(e.nodes, e.model, "Mp")),
    ("csf", "the follower's coupler Csf, and all behind it", lambda e: e.model.startswith("sky130_fd_pr__cap_mim") and "xbuf_gsf" in e.nodes),
    ("rl", "R_L and its return", lambda e: e.model.startswith("sky130_fd_pr__res_high_po")),
    ("rgn", "Mn's self-bias resistor Rgn", lambda e: e.model.startswith("sky130_fd_pr__res_xhigh_po")),
    ("wire", "extracted wiring", lambda e: e.kind == "c"),
)
GSF_GROUPS = (
    ("msf", "Msf, gate", lambda e: e.model.startswith("sky130_fd_pr__nfet_01v8_lvt")),
    ("rgs", "the gate bias resistor Rgs", lambda e: e.model.startswith("sky130_fd_pr__res_xhigh_po")),
    ("wire", "extracted wiring, with Csf's bottom plate", lambda e: e.kind == "c"),
)
PROBES = (("x", X_GROUPS), ("xbuf_gsf", GSF_GROUPS))


class Element:
    """One line of the extracted elm_core: X (kit device) or C (wiring)."""

    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        self.kind = words[0][0].lower()
        nodes = []
        model_name = ""
        for w in words[1:]:
            if "=" in w:
                continue
            elif self.kind == "x" and w.startswith("sky130_"):
                model_name = w
            else:
                nodes.append(w)
        if self.kind == "c":
            if len(nodes) != 3:
                raise MeasurementError(f"unparsed capacitor line: {line.strip()}")
            nodes = nodes[:2]
        elif self.kind != "x" or not model_name:
            raise MeasurementError(f"unparsed element line: {line.strip()}")
        self.nodes = nodes
        self.model = model_name
        self.words = words

    def renamed(self, node, new):
        return " ".join(new if (w == node and k > 0 and "=" not in w) else w
                        for k, w in enumerate(self.words))


def core_lines(cells):
    """The lines of the extracted elm_core subcircuit (continuations joined)."""
    out, inside = [], False
    for raw in cells.splitlines():
        s = raw.strip()
        if re.match(r"\.subckt\s+elm_core\s", s, re.I):
            inside = True
            out.append(s)
            continue
        if inside:
            if s.startswith("+") and out:
                out[-1] += " " + s[1:].strip()
                continue
            out.append(s)
            if re.match(r"\.ends", s, re.I):
                return out
    raise MeasurementError("no extracted elm_core in the cells")


def group_of(element, groups):
    for key, _, test in groups:
        if test(element):
            return key
    raise MeasurementError(f"{element.name} ({element.model or 'C'}) on a probed node fits no group")


def probed_core(cells):
    """elm_core with every element on a probed node moved onto its group's node.

    Returns (text, members, wiring): members maps (node, group) to its element
    count, wiring maps each net that x's extracted wiring reaches to its
    capacitance (F). An element on two probed nodes (Csf, x to gsf wiring) goes
    with the first.
    """
    lines = core_lines(cells)
    members = {}
    wiring = {}
    body = []
    for s in lines[1:-1]:
        if not s or s.startswith("*") or s[0].lower() not in "xc":
            body.append(s)
            continue
        e = Element(s)
        for node, groups in PROBES:
            if node in e.nodes:
                key = group_of(e, groups)
                members[(node, key)] = members.get((node, key), 0) + 1
                if node == "x" and e.kind == "c":
                    other = e.nodes[1] if e.nodes[0] == "x" else e.nodes[0]
                    wiring[other] = wiring.get(other, 0.0) + float(e.words[3])
                s = e.renamed(node, f"{node}__{key}")
                break
        body.append(s)
    sources = [f"Vp_{node}_{key} {node} {node}__{key} 0" for node, key in members]
    if not any(node == "x" for node, _ in members):
        raise MeasurementError("nothing of elm_core sits on x")
    return "\n".join([lines[0]] + body + sources + [lines[-1]]) + "\n", members, wiring


def deck(header, cells, top):
    return _preamble("x's load by part: the R_F loop open, rfin at AC ground, 1 A into x",
                     header, cells, top) + f"""
.param rfsel=1
{AMP_PINS}
Vin rfin 0 dc 0 ac 0
Ix 0 xdut.xcore.x dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 13 400meg 1.6g
wrdata xload.dat v(xdut.xcore.x) v(xdut.xcore.xbuf_gsf) {{probes}}
.endc
.end
"""


def parts(data, members, f):
    """{(node, group): (C at x in F, G at x in S)}, each referred to v(x)."""
    vx = at_frequency(column(data, "frequency"), column(data, "v(xdut.xcore.x)"), f)
    w = 2 * np.pi * f
    out = {}
    for node, key in members:
        i = at_frequency(column(data, "frequency"),
                         column(data, f"i(v.xdut.xcore.vp_{node}_{key})"), f)
        y = i / vx
        out[(node, key)] = (y.imag / w, y.real)
    return out


def run(folder):
    need = {n: os.path.join(folder, n) for n in ("header.spice", "cells.spice", "top.spice")}
    for path in need.values():
        if not os.path.isfile(path):
            raise MeasurementError(f"missing {path}: run the model bench into this folder first")
    with open(need["cells.spice"]) as f:
        cells = f.read()
    core, members, wiring = probed_core(cells)
    start = cells.lower().index(".subckt elm_core")
    end = cells.lower().index(".ends", start)
    end = cells.index("\n", end) + 1 if "\n" in cells[end:] else len(cells)
    probed = os.path.join(folder, "cells_xload.spice")
    with open(probed, "w") as f:
        f.write(cells[:start] + core + cells[end:])
    probes = " ".join(f"i(v.xdut.xcore.vp_{n}_{k})" for n, k in members)
    text = deck(need["header.spice"], probed, need["top.spice"]).replace("{probes}", probes)
    run_ngspice(folder, "xload", text, ["xload.dat"])
    data = read_wrdata(os.path.join(folder, "xload.dat"))
    return members, wiring, {f: parts(data, members, f) for f in FREQS}, data


def table(corner, members, wiring, result, data):
    labels = {(n, k): text for n, groups in PROBES for k, text, _ in groups}
    f_ref = FREQS[0]
    vx = at_frequency(column(data, "frequency"), column(data, "v(xdut.xcore.x)"), f_ref)
    vg = at_frequency(column(data, "frequency"), column(data, "v(xdut.xcore.xbuf_gsf)"), f_ref)
    rows = [f"### {corner}", "",
            "| node | part | elements | C at x, 500 MHz (fF) | C at x, 1 GHz (fF) | G at x, 500 MHz (mS) |",
            "|---|---|---|---|---|---|"]
    for key in members:
        c5, g5 = result[FREQS[0]][key]
        c1, _ = result[FREQS[1]][key]
        rows.append(f"| {key[0].replace('xbuf_', '')} | {labels[key]} | {members[key]} | "
                    f"{c5 * 1e15:.1f} | {c1 * 1e15:.1f} | {g5 * 1e3:.3f} |")
    total = {f: sum(v[0] for (n, _), v in result[f].items() if n == "x") for f in FREQS}
    g_total = sum(v[1] for (n, _), v in result[f_ref].items() if n == "x")
    rows += ["", f"Sum of x's parts: {total[FREQS[0]] * 1e15:.1f} fF at 500 MHz, "
             f"{total[FREQS[1]] * 1e15:.1f} fF at 1 GHz; conductance {g_total * 1e3:.3f} mS; "
             f"gsf follows x by {abs(vg / vx):.3f} at 500 MHz. The gsf rows are referred to "
             "gsf's own voltage and are the load behind Csf.", "",
             f"x's pole from these parts: {g_total / (2 * np.pi * total[FREQS[0]]) / 1e9:.2f} GHz "
             "(conductance over capacitance at 500 MHz).", "",
             "x's extracted wiring by the net it reaches (fF, as drawn; gsf follows x, "
             "so its part counts for little at x): " + ", ".join(
                 f"{n.replace('xtc_', '').replace('xbuf_', '')} {c * 1e15:.1f}"
                 for n, c in sorted(wiring.items(), key=lambda kv: -kv[1]) if c >= 1e-15) + ".", ""]
    return "\n".join(rows)


def run_line():
    """Which run wrote the tables: the date, the commit and whether the tree had changes."""
    git = ["git", "-C", ROOT]
    commit = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(git + ["status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True, check=True).stdout.strip()
    state = " with uncommitted changes" if dirty else ""
    return (f"Written by `make xload` (tools/x_load.py) on {datetime.date.today().isoformat()}, "
            f"commit {commit}{state}; core extracted, bias and balun schematic.")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", action="append", required=True)
    ap.add_argument("--root", default=os.path.join(ROOT, "build", "xload"))
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "x_load.md"))
    args = ap.parse_args(argv)
    sections = []
    for corner in args.corner:
        folder = os.path.join(args.root, corner, "spec", "model", corner)
        print(f"x_load: {corner}: {folder}", flush=True)
        try:
            members, wiring, result, data = run(folder)
        except MeasurementError as err:
            print(f"x_load: {corner}: {err}")
            return 1
        sections.append(table(corner, members, wiring, result, data))
        print(sections[-1], flush=True)
    with open(args.out) as f:
        doc = f.read()
    begin, end = "<!-- xload:begin -->", "<!-- xload:end -->"
    if begin not in doc or end not in doc:
        print(f"x_load: {args.out} has no {begin} ... {end} block")
        return 1
    head, rest = doc.split(begin, 1)
    _, tail = rest.split(end, 1)
    line = run_line()
    with open(args.out, "w") as f:
        f.write(head + begin + "\n" + line + "\n\n" + "\n".join(sections) + end + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
