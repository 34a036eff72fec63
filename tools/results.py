"""Write the README's generated tables from the last whole sign-off run.

Reads the run through tools/run_record.py (every row's figure at every corner,
code and sample, the goals' figures and the verdict, the model bench) and the
headroom bench's logs (the DC point at each corner), and replaces the text
between the README's 'results', 'dc' and 'model' markers. Run after
`signoff run signoff/elm.toml`:  python3 tools/results.py
"""
import datetime
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tools.run_record import (CORNERS, RUN, RunError, bench_lines, bound, corner_table,  # noqa: E402
                              goal_records, limits, places_word, read_model, read_report,
                              read_values, run_view, verdicts, worst)

DC_NODES = [("v_rfin", "rfin (in, fbk)"), ("v_x", "x"), ("v_gn", "gn (Mn gate)"),
            ("v_gp", "gp (Mp gate)"), ("v_ptap", "ptap (Mp's gate tap)"), ("v_pr", "pr (Mpr source, under the tap's drop)"),
            ("v_hs", "hs (Mh drain)"), ("v_gsf", "gsf (follower gate)"),
            ("v_fb", "fb"), ("v_vbn", "vbn"), ("v_vbp", "vbp"), ("v_outp", "outp"),
            ("v_outn", "outn"), ("vdd_ip", "IP supply (vdd - vss)"), ("idd_ma", "supply current (mA)"),
            ("head_margin_mv", "head margin, Mh V_SD - V_DSAT (mV)"),
            ("mp_margin_mv", "Mp margin, V_SD - V_DSAT (mV)"),
            ("stack_spare_mv", "stack spare, vdd - (x + V_DSAT(Mp) + 0.1 + V_DSAT(Mh) + 0.05 V) (mV)")]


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
            cells = bench_lines(spec["figure"]) if "." in spec["figure"] else {}
            view_here = row_view if cells else ""
            out.append(f"| {name} | {bound(spec)} | " + " | ".join(cells.get(c, "") for c in CORNERS)
                       + f" | {word} | {view_here} |")
            continue
        cells = []
        for c in CORNERS:
            vals = [r["value"] for r in got if r["corner"] == c]
            if not vals:
                cells.append("")
                continue
            w = worst(spec, vals)
            w = vals[0] if w is None else w
            note = ""
            if len(vals) > 1:
                note = f" ({len(vals)} {places_word(spec)})"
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
    out += goal_lines(report, specs, view)
    return "\n".join(out)


def goal_lines(report, specs, view, wanted=None):
    """Each goal: what it reads, where its rows ran, its bound, the run's figure and word."""
    try:
        records = goal_records(report, specs, corner_table(), wanted)
    except RunError as err:
        raise SystemExit(str(err))
    out = []
    for r in records:
        g = r["goal"]
        out += ["", f"Goal {g['figure']} (`{g.get('value', '')}`, {bound(g)}), over {r['where']}: "
                    f"{r['figure']:.3g}, {r['word']}; {view}."]
    return out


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
    """The `model` bench's figures (command.log) and parameters (params.json) at each corner;
    anything missing fails."""
    try:
        got = read_model(run)
    except RunError as err:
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


LEAVES = ("elm_core", "elm_bias", "elm_balun")


def areas_table(signoff_dir=os.path.join(ROOT, "build", "signoff"),
                layout_dir=os.path.join(ROOT, "build", "layout")):
    """Each leaf's drawn size (its layout log) and area (its configuration's run), and the sum."""
    out = ["| leaf | size (um) | area (um2) |", "|---|---|---|"]
    total = 0.0
    for leaf in LEAVES:
        figures = read_report(os.path.join(signoff_dir, leaf)).get("figures", {})
        if f"{leaf}.area_um2" not in figures:
            raise RunError(f"the run of {leaf} has no {leaf}.area_um2")
        area = float(figures[f"{leaf}.area_um2"])
        log = os.path.join(layout_dir, f"{leaf.split('_')[1]}.log")
        sizes = re.findall(rf"^{leaf}: (\S+) x (\S+) um$", open(log).read(), re.M) \
            if os.path.isfile(log) else []
        if len(sizes) != 1:
            raise RunError(f"{log} does not give {leaf}'s size once")
        out.append(f"| {leaf} | {sizes[0][0]} x {sizes[0][1]} | {area:,.0f} |")
        total += area
    out.append(f"| sum | | {total:,.0f} |")
    return "\n".join(out)


def replace(text, marker, body):
    """The text with what stands between the marker's begin and end lines replaced; the
    markers must stand there once each."""
    begin, end = f"<!-- {marker}:begin -->", f"<!-- {marker}:end -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if text.count(begin) != 1 or text.count(end) != 1 or not pattern.search(text):
        raise SystemExit(f"README has not the {marker} markers once each")
    return pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)


def main():
    values = os.path.join(RUN, "spec", "values.csv")
    try:
        rows = read_values(values)
        report = read_report(RUN)
    except RunError as err:
        raise SystemExit(f"results: {err}")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(values)).strftime("%Y-%m-%d")
    head = (f"Generated by tools/results.py from the run `signoff run signoff/elm.toml` of "
            f"{stamp} (verdict {report.get('verdict')}); the view column says which leaves each row "
            f"simulated extracted (Magic, capacitance only) and which as schematics. "
            f"A cell with several codes, mismatch samples or supply and temperature points shows "
            f"the one nearest its bound; "
            f"the signoff column is the run's own verdict on the row.\n\n")
    readme = os.path.join(ROOT, "README.md")
    text = open(readme).read()
    text = replace(text, "results", head + results_table(rows, limits(), report))
    try:
        areas = areas_table()
    except RunError as err:
        raise SystemExit(f"results: {err}")
    text = replace(text, "areas", "Generated by tools/results.py from the same run's leaf "
                   "configurations (`signoff run signoff/elm_LEAF.toml`) and `make layout`'s logs.\n\n"
                   + areas)
    text = replace(text, "dc", "Generated by tools/results.py from the `headroom` bench run at each "
                   "corner by `make dc` (signoff sim on the leaves as signoff/elm.blocks.toml configures "
                   "them: {view}; .op, volts unless marked).\n\n".format(view=run_view(report))
                   + dc_table())
    text = replace(text, "model", "Generated by tools/results.py from the `model` bench of the same run "
                   f"(command.log and params.json at each corner; model figures, block simulations with "
                   f"{run_view(report)}).\n\n"
                   + model_table())
    open(readme, "w").write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
