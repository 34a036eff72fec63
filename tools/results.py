"""Write the README's generated tables from the last whole sign-off run.

Reads build/signoff/elm/spec/values.csv (every row's figure at every corner,
code and sample), build/signoff/elm/report.json (the goals' figures and the
verdict) and the headroom bench's logs (the DC point at each corner), and
replaces the text between the README's 'results' and 'dc' markers. Run after
`signoff run signoff/elm.toml`:  python3 tools/results.py
"""
import csv
import datetime
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "elm")
LOCK = os.path.join(ROOT, "signoff", "elm.limits.toml")
DC_NODES = [("v_rfin", "rfin (in, fbk)"), ("v_x", "x"), ("v_gn", "gn (Mn gate)"),
            ("v_gp", "gp (Mp gate)"), ("v_ptap", "ptap (Mp's gate tap)"), ("v_pr", "pr (Mpr source, under the tap's drop)"),
            ("v_hs", "hs (Mh drain)"), ("v_gsf", "gsf (follower gate)"),
            ("v_fb", "fb"), ("v_vbn", "vbn"), ("v_vbp", "vbp"), ("v_outp", "outp"),
            ("v_outn", "outn"), ("vdd_ip", "IP supply (vdd - vss)"), ("idd_ma", "supply current (mA)"),
            ("head_margin_mv", "head margin, Mh V_SD - V_DSAT (mV)"),
            ("mp_margin_mv", "Mp margin, V_SD - V_DSAT (mV)"),
            ("stack_spare_mv", "stack spare, vdd - (x + V_DSAT(Mp) + 0.1 + V_DSAT(Mh) + 0.05 V) (mV)")]


def corners():
    """The corner names, in the locked limits file's order."""
    with open(LOCK, "rb") as f:
        return [c["name"] for c in tomllib.load(f)["corner"]]


CORNERS = corners()


def limits():
    """The locked rows, then the project's own rows of signoff/elm.toml."""
    specs = {}
    for path in (LOCK, os.path.join(ROOT, "signoff", "elm.toml")):
        with open(path, "rb") as f:
            specs.update({s["name"]: s for s in tomllib.load(f).get("spec", [])})
    return specs


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def worst(spec, values):
    """The value to show for several (codes, samples): the one nearest its bound."""
    if "min" in spec and "max" not in spec:
        return min(values)
    if "max" in spec and "min" not in spec:
        return max(values)
    return None


def run_view(report):
    """What the whole-amplifier benches simulated: the blocks that have a layout in
    signoff/elm.blocks.toml extracted, the others as schematics (signoff's own note
    names those). values.csv labels every row 'schematic' even with a drawn block
    in the deck (doc/failures.md), so the view is taken from here."""
    with open(os.path.join(ROOT, "signoff", "elm.blocks.toml"), "rb") as f:
        drawn = [c["name"] for c in tomllib.load(f).get("cell", []) if c.get("layout")]
    notes = report.get("checks", {}).get("spec", {}).get("notes", [])
    schematic = [n.split(":", 1)[0] for n in notes if "with no layout extracted" in n]
    if not drawn:
        return "schematic"
    return f"{', '.join(drawn)} extracted" + (f"; {schematic[0]} schematic" if schematic else "")


def verdicts(report):
    """signoff's own word on each row: the spec items, and the stretch rows' notes."""
    spec = report.get("checks", {}).get("spec", {})
    out = {}
    for item in spec.get("items", []):
        word = {"pass": "met", "fail": "missed", "error": "no figure"}.get(item["status"],
                                                                           item["status"])
        if "pending" in item:
            word += " (signoff/pending)"
        out[item["name"]] = (word, item.get("text", ""))
    for note in spec.get("notes", []):
        m = re.match(r"stretch row (\S+), (\w+)[^:]*: (.*)$", note)
        if m:
            out[m.group(1)] = (f"stretch, {m.group(2)}", m.group(3))
    return out


def from_logs(spec):
    """A row with no value in values.csv: its bench's own lines at each corner."""
    bench, name = spec["figure"].split(".", 1)
    cells = {}
    for c in CORNERS:
        folder = os.path.join(RUN, "spec", bench, c)
        for log in ("post.log", "run.log"):
            path = os.path.join(folder, log)
            if not os.path.isfile(path):
                continue
            for line in open(path):
                line = line.strip()
                m = re.match(rf"^{re.escape(name)} = (\S+)$", line)
                if m:
                    cells[c] = f"{float(m.group(1)):.4g}"
                elif "miss:" in line:
                    cells[c] = "miss: " + line.split("miss:", 1)[1].strip()
    return cells


def results_table(rows, specs, report):
    by_row = {}
    for r in rows:
        by_row.setdefault(r["row"], []).append(r)
    said = verdicts(report)
    view = run_view(report)
    out = ["| row | limit | " + " | ".join(CORNERS) + " | signoff | view |",
           "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for name, spec in specs.items():
        got = by_row.get(name, [])
        word = said.get(name, ("not judged", ""))[0]
        row_view = model_view(view) if spec["figure"].startswith("model.") else view
        if not got:
            cells = from_logs(spec) if "." in spec["figure"] else {}
            view_here = row_view if cells else ""
            out.append(f"| {name} | {bound(spec)} | " + " | ".join(cells.get(c, "") for c in CORNERS)
                       + f" | {word} | {view_here} |")
            continue
        cells = []
        for c in CORNERS:
            vals = [float(r["value"]) for r in got if r["where"].split()[0] == c]
            if not vals:
                cells.append("")
                continue
            w = worst(spec, vals)
            w = vals[0] if w is None else w
            note = ""
            if len(vals) > 1:
                note = f" ({len(vals)} {'samples' if 'sample' in got[0]['where'] else 'codes'})"
            cells.append(f"{w:.4g}{note}")
        out.append(f"| {name} | {bound(spec)} | " + " | ".join(cells)
                   + f" | {word} | {row_view} |")
    faults = report.get("checks", {}).get("faults", {}).get("items", [])
    if faults:
        out.append("")
        out.append("Planted faults (patches on a copy of the project, tests/cases/*.patch):")
        out.append("")
        for item in faults:
            out.append(f"- {item['name']}: {item['status']}, {item.get('text', '')}")
    spread = report.get("figures", {}).get("gain_500_spread_db")
    if spread is not None:
        out.append("")
        out.append(f"Goal gain_500_spread_db (gain at 500 MHz, highest less lowest over the "
                   f"corners, at most 3 dB): {spread:.3g} dB, {view}.")
    return "\n".join(out)


def model_view(view):
    """Rows of the `model` bench: the Python model, its parameters from block runs in that view."""
    return f"model (elm/model.py; block simulations with {view})"


MODEL_FIGURES = [("nf_500_error_db", "NF error at 500 MHz, model less transistors (dB; row model_nf)"),
                 ("nf_500_db", "model NF at 500 MHz (dB; row model_nf_500)"),
                 ("nf_500_transistors_db", "transistors' NF at 500 MHz (dB; the whole amplifier's .noise)"),
                 ("nf_max_db", "model NF, 0.2-1 GHz, highest (dB)"),
                 ("s11_max_db", "model S11, 0.2-0.8 GHz, highest (dB)"),
                 ("gain_min_db", "model gain, 0.2-1 GHz, lowest (dB)"),
                 ("go_share_pct", "g_o share of the x load, g_o/(g_o + 1/R_L) (%)")]
MODEL_PARAMS = [("gm_n", 1e3, "gm_n (mS)"), ("gm_p", 1e3, "gm_p (mS)"), ("g_o", 1e3, "g_o (mS)"),
                ("r_l", 1, "R_L (ohm)"), ("c_in", 1e12, "C_in (pF)"), ("c_m", 1e12, "C_M (pF)"),
                ("a_sf", 1, "a_sf"), ("gamma", 1, "gamma (pair and load, effective)")]


def model_table(run=RUN):
    """The `model` bench's figures (command.log) and parameters (params.json) at each corner,
    read by the datasheet's reader (tools/datasheet.py), which fails on anything missing."""
    if ROOT not in sys.path:
        sys.path.insert(0, ROOT)
    from tools.datasheet import DatasheetError, read_model
    try:
        got = read_model(run)
    except DatasheetError as err:
        raise SystemExit(f"model bench: {err}")
    if got is None:
        raise SystemExit("the whole run has no model bench")
    figs = {c: got[c]["figures"] for c in CORNERS}
    pars = {c: got[c]["params"] for c in CORNERS}
    out = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for key, label in MODEL_FIGURES:
        out.append(f"| {label} | " + " | ".join(f"{figs[c][key]:.3g}" for c in CORNERS) + " |")
    for key, scale, label in MODEL_PARAMS:
        out.append(f"| {label} | " + " | ".join(f"{pars[c][key] * scale:.3g}" for c in CORNERS) + " |")
    out.append("| gm_n R_L (the product the bias holds) | "
               + " | ".join(f"{pars[c]['gm_n'] * pars[c]['r_l']:.1f}" for c in CORNERS) + " |")
    return "\n".join(out)


def dc_table():
    """From build/dc/CORNER.log (make dc), else the whole run's headroom logs."""
    vals = {}
    for c in CORNERS:
        log = os.path.join(ROOT, "build", "dc", f"{c}.log")
        if not os.path.isfile(log):
            log = os.path.join(RUN, "spec", "headroom", c, "run.log")
        if not os.path.isfile(log):
            continue
        for line in open(log):
            m = re.match(r"^(\w+) = (\S+)$", line.strip())
            if m:
                vals[(m.group(1), c)] = float(m.group(2))
    if not vals:
        raise SystemExit("no headroom logs: run `signoff run signoff/elm.toml` first")
    out = ["| node | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for key, label in DC_NODES:
        cells = [f"{vals[(key, c)]:.3f}" if (key, c) in vals else "" for c in CORNERS]
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def replace(text, marker, body):
    begin, end = f"<!-- {marker}:begin -->", f"<!-- {marker}:end -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise SystemExit(f"README has no {marker} markers")
    return pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)


def main():
    values = os.path.join(RUN, "spec", "values.csv")
    if not os.path.isfile(values):
        raise SystemExit("no build/signoff/elm/spec/values.csv: run `signoff run signoff/elm.toml`")
    rows = list(csv.DictReader(open(values)))
    report = json.load(open(os.path.join(RUN, "report.json")))
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(values)).strftime("%Y-%m-%d")
    head = (f"Generated by tools/results.py from the run `signoff run signoff/elm.toml` of "
            f"{stamp} (verdict {report.get('verdict')}); the view column says whether each row ran on "
            f"the schematic or on the extracted core (the drawn elm_core, extracted, with the "
            f"other blocks as schematics). "
            f"A cell with several codes or mismatch samples shows the one nearest its bound; "
            f"the signoff column is the run's own verdict on the row.\n\n")
    readme = os.path.join(ROOT, "README.md")
    text = open(readme).read()
    text = replace(text, "results", head + results_table(rows, limits(), report))
    text = replace(text, "dc", "Generated by tools/results.py from the `headroom` bench run at each "
                   "corner by `make dc` (signoff sim on the drawn core, extracted, with the bias and the balun as "
                   "schematics; .op, volts unless marked).\n\n"
                   + dc_table())
    text = replace(text, "model", "Generated by tools/results.py from the `model` bench of the same run "
                   f"(command.log and params.json at each corner; model figures, the core extracted).\n\n"
                   + model_table())
    open(readme, "w").write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
