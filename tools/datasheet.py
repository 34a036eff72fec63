"""Write doc/datasheet.md from its template and the last whole sign-off run.

The hand-written parts (what the IP is, its pins, how to read the figures)
are tools/datasheet_template.md; every figure comes from the run of
`signoff run signoff/elm.toml` in build/signoff/elm/, read through tools/run_record.py:

  spec/values.csv       every row's figure at every corner, R_F code and sample
  report.json           signoff's verdict on each row, its notes and the hashes
                        of the inputs it ran on (which name the commit)
  spec/startup/C/       supply current and power at each corner (post.log)
  spec/model/C/         the model bench: its own figures (command.log) and the
                        parameters it took from block simulations (params.json)

from `make codes` (build/codes/: the ac and noise benches at every R_F code
and corner through `signoff sim`, with the hashes of the sources they ran
on, which must be the whole run's), and from the drawn core's run `signoff run signoff/elm_core.toml`
(build/signoff/elm_core/report.json: area, DRC, LVS) when it is there. The
rows are those of signoff/elm.limits.toml and signoff/elm.toml; rows and
parts still open are read from signoff/pending. The pins are read from
design/lna.spice, the R_F code map from design/rf_codes.toml, the port from
benches/lib/port.spice and the corners from the locked limits file.

Nothing here judges a figure again: met or missed is signoff's word on the
row. A figure that should be there and is not (a corner, a code, a sample,
a model figure), a file that is missing or a line that does not parse stops
the generator with an error; a blank cell is never shown as met.

    python3 tools/datasheet.py          (or `make datasheet` after a whole run)
"""
import datetime
import fnmatch
import hashlib
import math
import os
import re
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from elm import MeasurementError, model  # noqa: E402
from elm.rf_codes import SOURCE as RF_CODES, read_rf_codes  # noqa: E402
from tools.run_record import (COMMAND, CORNERS, RUN, RunError, bound, corner_table,  # noqa: E402
                              goal_records, goals, limits, place_words, places_word,
                              read_model, read_report, read_values, run_stamp, run_view,
                              verdicts, worst)

CORE_RUN = os.path.join(ROOT, "build", "signoff", "elm_core")
TEMPLATE = os.path.join(ROOT, "tools", "datasheet_template.md")
OUT = os.path.join(ROOT, "doc", "datasheet.md")
PENDING = os.path.join(ROOT, "signoff", "pending")
CODES_DIR = os.path.join(ROOT, "build", "codes")
CONFIG_NAME = "elm"

# The model bench's own figures (elm/modelbench.py prints them as "name = value").
MODEL_FIGURES = [("nf_500_db", "NF at 500 MHz, model", "dB"),
                 ("nf_500_transistors_db", "NF at 500 MHz, transistors (.noise)", "dB"),
                 ("nf_500_error_db", "model less transistors, magnitude (row model_nf)", "dB"),
                 ("nf_max_db", "NF, highest over 0.2-1 GHz", "dB"),
                 ("gain_min_db", "gain, lowest over 0.2-1 GHz", "dB"),
                 ("s11_max_db", "S11, highest over 0.2-0.8 GHz", "dB"),
                 ("go_share_pct", "g_o share of the x load", "%")]
# Parameters of the model taken from the block simulations (params.json), with their scale.
MODEL_PARAMS = [("gm_n", "gm_n", 1e3, "mS"), ("gm_p", "gm_p", 1e3, "mS"),
                ("g_o", "g_o", 1e3, "mS"), ("r_l", "R_L", 1.0, "ohm"),
                ("a_sf", "a_sf (follower gain)", 1.0, ""), ("c_in", "C_in", 1e12, "pF"),
                ("gamma", "gamma (drain noise)", 1.0, "")]
PLOTS = [("doc/curves.png", "Gain, S11 and NF against frequency at the five corners",
          "the extracted leaves, `ac` and `noise` benches of the whole run at the last "
          "`make results`, drawn by tools/plots.py"),
         ("doc/model_noise.png", "The model's noise temperature and sensitivity per R_F code",
          "model (elm/model.py), parameters from the `model` bench's block simulations"),
         ("doc/core_layout.png", "The drawn core (elm_core)",
          "layout/core.tcl as drawn by `make layout`, pictured by `make pictures`"),
         ("doc/bias_layout.png", "The drawn bias (elm_bias)",
          "layout/bias.tcl as drawn by `make layout`, pictured by `make pictures`"),
         ("doc/balun_layout.png", "The drawn balun (elm_balun)",
          "layout/balun.tcl as drawn by `make layout`, pictured by `make pictures`")]


class DatasheetError(RunError):
    """Raised when an input is missing or garbled, or a figure that should be there is not."""


# ---- signoff/pending ------------------------------------------------------

def parse_pending(text):
    """The pending file's items: a key, white space, its reason; one a line.

    A key with a colon (NAME:CHECK[:ITEM]) is a row of a configuration; a key
    without one is the project's own: a part not built, or (its reason
    opening with 'tool:') a note on the sign-off command."""
    items = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise DatasheetError(f"pending line {number} has a key and no reason: {line!r}")
        key, reason = parts[0], parts[1].strip()
        if ":" in key:
            fields = key.split(":")
            if len(fields) not in (2, 3) or not all(fields):
                raise DatasheetError(f"pending line {number}: key {key!r} is not NAME:CHECK[:ITEM]")
            items.append({"key": key, "reason": reason, "kind": "row", "config": fields[0],
                          "check": fields[1], "item": fields[2] if len(fields) == 3 else None})
        else:
            kind = "tool" if reason.startswith("tool:") else "part"
            items.append({"key": key, "reason": reason, "kind": kind})
    return items


def pending_rows(items, specs, config=CONFIG_NAME):
    """{row name: reason} for the pending items that name spec rows of this configuration."""
    out = {}
    for it in items:
        if it["kind"] != "row" or not fnmatch.fnmatchcase(config, it["config"]):
            continue
        if it["check"] != "spec":
            continue
        names = [n for n in specs if it["item"] is None or fnmatch.fnmatchcase(n, it["item"])]
        if not names:
            raise DatasheetError(f"pending key {it['key']} names no row of {config}")
        for n in names:
            out[n] = it["reason"]
    return out


def best_figure(reason):
    """The 'Best figure(s) ...' sentence of a pending reason, or None."""
    m = re.search(r"(Best figures? .*?)(?:\.\s+[A-Z]|\.?$)", reason)
    return m.group(1) if m else None


# ---- each row's figure -----------------------------------------------------

def expected_places(spec, corners=CORNERS):
    """The corners a row runs at, and at each how many values: its codes, or its samples."""
    where = spec.get("corners", corners)
    if "samples" in spec:
        # the mismatch samples run at the first (typical) corner alone
        return {corners[0]: int(spec["samples"])}
    n = 1
    for values in spec.get("at", {}).values():
        n *= len(values)
    return {c: n for c in where}


def summarise(spec, values, corners=CORNERS):
    """One row's figure: typ (tt), least and greatest with where, worst with where, and
    for mismatch samples their mean and standard deviation. Every corner, code and sample
    the row runs at must be there."""
    name = spec["name"]
    want = expected_places(spec, corners)
    got = {}
    for v in values:
        got.setdefault(v["corner"], []).append(v)
    for c, n in want.items():
        have = len(got.get(c, []))
        if have != n:
            raise DatasheetError(f"row {name}: {have} values at {c}, {n} expected")
    extra = sorted(set(got) - set(want))
    if extra:
        raise DatasheetError(f"row {name}: values at {', '.join(extra)}, where it does not run")
    allv = [v for c in want for v in got[c]]
    lo = min(allv, key=lambda v: v["value"])
    hi = max(allv, key=lambda v: v["value"])
    # worst: the side of the row's one bound (tools/results.py's worst picks the same value)
    w = worst(spec, [v["value"] for v in allv])
    side = None if w is None else ("least" if "min" in spec else "greatest")
    out = {"name": name, "n": len(allv), "least": lo, "greatest": hi,
           "worst": None if side is None else (lo if side == "least" else hi), "side": side,
           "corners": list(want), "samples": "samples" in spec,
           "codes": max(want.values()) if "samples" not in spec else 1}
    typ = corners[0]
    if "samples" in spec:
        vals = [v["value"] for v in allv]
        out["mean"] = statistics.fmean(vals)
        out["sigma"] = statistics.stdev(vals) if len(vals) > 1 else 0.0
        out["typ"] = None
    elif typ in want:
        tv = [v["value"] for v in got[typ]]
        t = worst(spec, tv)
        out["typ"] = tv[0] if t is None else t
    else:
        out["typ"] = None
    return out


# ---- every R_F code (make codes) --------------------------------------------

CODE_FIGURES = {"ac": ["gain_min_db", "gain_500_db", "s11_max_db", "s11_1g_db"],
                "noise": ["nf_max_db", "nf_500_db"]}
CODES = (0, 1, 2, 3)


def read_codes(folder, report, corners=CORNERS):
    """The ac and noise figures at every code and corner from `make codes`
    (BENCH.CORNER.CODE.log), after checking that they ran on the sources the whole run
    hashed (sources.sha256 against report.json's inputs). Anything missing fails."""
    sums = os.path.join(folder, "sources.sha256")
    if not os.path.isfile(sums):
        raise DatasheetError(f"no {os.path.relpath(sums, ROOT)}: run `make codes`")
    ran = {}
    for line in open(sums):
        parts = line.split()
        if len(parts) != 2 or not re.fullmatch(r"[0-9a-f]{64}", parts[0]):
            raise DatasheetError(f"{sums}: unparsed line {line.strip()!r}")
        ran[os.path.normpath(parts[1])] = parts[0]
    inputs = {os.path.normpath(k): v for k, v in report.get("inputs", {}).items()}
    common = sorted(set(ran) & set(inputs))
    if not common:
        raise DatasheetError(f"{sums} shares no file with the whole run's inputs")
    differ = [p for p in common if ran[p] != inputs[p]]
    if differ:
        raise DatasheetError("`make codes` ran on other sources than the whole run: "
                             + ", ".join(differ))
    out = {}
    for bench, names in CODE_FIGURES.items():
        for c in corners:
            for code in CODES:
                log = os.path.join(folder, f"{bench}.{c}.{code}.log")
                if not os.path.isfile(log):
                    raise DatasheetError(f"no {os.path.relpath(log, ROOT)}: run `make codes`")
                got = {}
                for line in open(log):
                    m = re.match(r"^(\w+) = (\S+)\s*$", line)
                    if m and m.group(1) in names:
                        try:
                            got[m.group(1)] = float(m.group(2))
                        except ValueError:
                            raise DatasheetError(f"{log}: {line.strip()!r} does not parse")
                        if not math.isfinite(got[m.group(1)]):
                            raise DatasheetError(f"{log}: {line.strip()!r} is not finite")
                lost = [n for n in names if n not in got]
                if lost:
                    raise DatasheetError(f"{log}: no {', '.join(lost)}")
                for n, v in got.items():
                    out[(n, c, code)] = v
    return out, os.path.getmtime(sums), len(common)


# ---- which run, which commit ----------------------------------------------

def _sha256_at(commit, paths):
    """{path: sha256 of its content at commit} for the paths git holds there."""
    req = "".join(f"{commit}:{p}\n" for p in paths).encode()
    res = subprocess.run(["git", "-C", ROOT, "cat-file", "--batch"], input=req,
                         capture_output=True, check=True)
    data, out, pos = res.stdout, {}, 0
    for p in paths:
        end = data.index(b"\n", pos)
        head = data[pos:end].decode()
        pos = end + 1
        if head.endswith(" missing"):
            continue
        size = int(head.split()[2])
        out[p] = hashlib.sha256(data[pos:pos + size]).hexdigest()
        pos += size + 1
    return out


def run_commit(report, started):
    """The newest commit made before the run started whose files have the hashes the run
    recorded for its inputs (report.json 'inputs'; built files such as the GDS are not in
    git and are left out). None if no commit matches."""
    inputs = {os.path.normpath(k): v for k, v in report.get("inputs", {}).items()}
    if not inputs:
        raise DatasheetError("report.json lists no inputs: the run's commit cannot be named")
    paths = sorted(p for p in inputs if not p.startswith("build/"))
    log = subprocess.run(["git", "-C", ROOT, "log", "--format=%H %ct", "HEAD"],
                         capture_output=True, text=True, check=True).stdout.split("\n")
    for line in log:
        if not line.strip():
            continue
        commit, when = line.split()
        if int(when) > started:
            continue
        have = _sha256_at(commit, paths)
        if all(have.get(p) == inputs[p] for p in paths):
            return commit, paths
    return None, paths


def utc(t, fmt="%Y-%m-%d %H:%M"):
    return datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime(fmt)


# ---- the design's own files -----------------------------------------------

def subckt_ports(path, name):
    """The ports of one .subckt in a SPICE file."""
    for line in open(path):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise DatasheetError(f"{path}: no .subckt {name}")


def code_map(path=RF_CODES):
    """The R_F code map of design/rf_codes.toml: {code: (rf1rf0, branches, ohm, resistor
    ratio, note)}, and the stated impedance ratios {code: ratio}."""
    try:
        codes = read_rf_codes(path)
    except MeasurementError as err:
        raise DatasheetError(str(err)) from None
    rows = {k: (e["pins"], e["branches"], e["rf_ohm"], e["resistor_ratio"], e["note"])
            for k, e in codes.items()}
    return rows, {k: e["ratio"] for k, e in codes.items()}


def template_pins(text):
    """The pin names of the template's pin table (rows opening with | `name` |)."""
    return re.findall(r"^\| `(\w+)` \|", text, re.M)


def port_line():
    from elm.modelbench import port_values
    p = port_values(os.path.join(ROOT, "benches", "lib", "port.spice"))
    return (f"{p['r_s']:g} ohm (noiseless; the noise figure holds the source at 290 K), "
            f"bond wire {p['l_bw'] * 1e9:g} nH with {p['r_bw']:g} ohm in series, "
            f"pad {p['c_pad'] * 1e15:g} fF to vss at the chip side")


# ---- tables -----------------------------------------------------------------

def fmt(x):
    return f"{x:.4g}"


def esc(text):
    """Text for a table cell: a '|' would end the cell."""
    return str(text).replace("|", "\\|")


def view_of(spec, view_run):
    """The view of a row: 'model' for the model bench's figures, else the run's view (as
    tools/results.py gives it) marked 'extracted' when a drawn block ran extracted."""
    if spec["figure"].split(".", 1)[0] == "model":
        return "model"
    return "extracted" if "extracted" in view_run else "schematic"


def figures_table(specs, values, said, pend, view_run, corners=CORNERS):
    by_row = {}
    for v in values:
        by_row.setdefault(v["row"], []).append(v)
    unknown = sorted(set(by_row) - set(specs))
    if unknown:
        raise DatasheetError(f"values for rows that no configuration holds: {', '.join(unknown)}")
    table = corner_table()
    head = ("| row | what | limit | typ (tt) | min | max | view | mismatch (tt) | verdict |\n"
            "|---|---|---|---|---|---|---|---|---|")
    lines = [head]
    for name, spec in specs.items():
        if name not in said:
            raise DatasheetError(f"row {name}: the run gives no verdict on it")
        word = said[name][0]
        got = by_row.get(name, [])
        stretch = " (stretch)" if spec.get("stretch") else ""
        what = esc(spec.get("about", "") + stretch)
        if not got:
            if name not in pend or "missed" not in word:
                raise DatasheetError(f"row {name}: no figure in the run, and it is not a pending miss")
            best = best_figure(pend[name])
            cell = "no figure in this run"
            lines.append(f"| {name} | {what} | {bound(spec)} | {cell} | {cell} | {cell} | "
                         f"{view_of(spec, view_run)} | - | missed (pending): "
                         f"{esc(best or pend[name])} |")
            continue
        s = summarise(spec, got, corners)
        note = f" (worst of {s['codes']} {places_word(spec)})" if s["codes"] > 1 else ""
        if s["samples"]:
            typ = f"{fmt(s['mean'])} (mean)"
            mm = (f"{s['n']} samples: mean {fmt(s['mean'])}, 1 sigma {fmt(s['sigma'])}, "
                  f"{fmt(s['least']['value'])} to {fmt(s['greatest']['value'])}")
        else:
            typ = (fmt(s["typ"]) + note) if s["typ"] is not None else f"- ({', '.join(s['corners'])} only)"
            mm = "-"
        lo = f"{fmt(s['least']['value'])} ({place_words(s['least']['where'], table)})"
        hi = f"{fmt(s['greatest']['value'])} ({place_words(s['greatest']['where'], table)})"
        # the worst of the two, nearest the limit, in bold
        if s["side"] == "least":
            lo = f"**{lo}**"
        elif s["side"] == "greatest":
            hi = f"**{hi}**"
        verdict = word
        if name in pend:
            best = best_figure(pend[name])
            verdict = esc(f"{word}: {best}" if best else word)
        lines.append(f"| {name} | {what} | {bound(spec)} | {typ} | {lo} | {hi} | "
                     f"{view_of(spec, view_run)} | {mm} | {verdict} |")
    return "\n".join(lines)


def supply_table(run, corners=CORNERS):
    """Supply current and power, settled, at each corner (the startup bench's post.log)."""
    vals = {}
    for c in corners:
        log = os.path.join(run, "spec", "startup", c, "post.log")
        if not os.path.isfile(log):
            raise DatasheetError(f"no {os.path.relpath(log, ROOT)}")
        for line in open(log):
            m = re.match(r"^(idd_ma|power_mw) = (\S+)$", line.strip())
            if m:
                vals[(m.group(1), c)] = float(m.group(2))
    for key in ("idd_ma", "power_mw"):
        lost = [c for c in corners if (key, c) not in vals]
        if lost:
            raise DatasheetError(f"startup bench: no {key} at {', '.join(lost)}")
    out = ["| | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    out.append("| supply current (mA) | " + " | ".join(fmt(vals[('idd_ma', c)]) for c in corners) + " |")
    out.append("| supply power (mW) | " + " | ".join(fmt(vals[('power_mw', c)]) for c in corners) + " |")
    return "\n".join(out)


def corners_table():
    cs = corner_table()
    out = ["| corner | process | supply (V) | temperature (C) | resistors, capacitors |",
           "|---|---|---|---|---|"]
    for c in cs:
        rc = f"{c.get('res', 'typical')}, {c.get('cap', 'typical')}"
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {rc} |")
    return "\n".join(out)


def code_table(rows, stated, values, corners=CORNERS):
    """The code map, and the run's rf_code_map figure (off the stated ratio) at each code."""
    err = {}
    for v in values:
        if v["row"] == "rf_code_map" and v["code"] is not None:
            err.setdefault(v["code"], []).append(v["value"])
    out = ["| rf1 rf0 | R_F | resistors (ohm, nominal) | ratio to 01 | impedance into fbk, "
           "ratio to 01 (stated) | off the stated ratio, worst over the corners (%) |",
           "|---|---|---|---|---|---|"]
    for code in sorted(rows):
        bits, what, ohm, ratio, note = rows[code]
        e = err.get(code)
        if not e or len(e) != len(corners):
            raise DatasheetError(f"rf_code_map: {len(e or [])} figures at code {bits}, "
                                 f"{len(corners)} expected")
        label = esc(f"{what}" + (f"; {note}" if note else ""))
        out.append(f"| {bits[0]} {bits[1]} | {label} | {ohm} | {ratio:g} | {stated[code]:g} | "
                   f"{fmt(max(e))} |")
    return "\n".join(out)


def code_model_table(runs, corners=CORNERS, f0=500e6):
    """Per R_F code, the model's figures at tt (noise temperature and sensitivity at f0) and
    its worst band figures over the corners, from each corner's parameters."""
    typ = corners[0]
    out = ["| rf1 rf0 | R_F, model (ohm, tt) | NF at 500 MHz (dB, tt) | noise temperature at "
           "500 MHz (K, tt) | sensitivity at 500 MHz in 1 MHz (dBm, tt) | NF, highest over "
           "0.2-1 GHz and the corners (dB) | gain, lowest (dB) | S11, highest over 0.2-0.8 GHz (dB) |",
           "|---|---|---|---|---|---|---|---|"]
    for code in model.CODES:
        p = runs[typ]["params"]
        figs = {c: model.figures(runs[c]["params"], code) for c in corners}
        bits = format(int(code), "02b")
        out.append(f"| {bits[0]} {bits[1]} | {p['codes'][code]['r_f']:.0f} | "
                   f"{fmt(model.nf_db(p, f0, code))} | {model.noise_temperature(p, f0, code):.0f} | "
                   f"{model.sensitivity_dbm(p, f0, code):.1f} | "
                   f"{fmt(max(figs[c]['nf_max_db'] for c in corners))} | "
                   f"{fmt(min(figs[c]['gain_min_db'] for c in corners))} | "
                   f"{fmt(max(figs[c]['s11_max_db'] for c in corners))} |")
    return "\n".join(out)


# the whole run's rows that are the same figure at code 01 as `make codes` gives
SAME_AT_01 = {"gain": "gain_min_db", "s11": "s11_max_db", "s11_1g": "s11_1g_db",
              "nf": "nf_max_db", "gain_500_low": "gain_500_db"}


def codes_agree(figs, values, tol_db=2e-3):
    """`make codes` at code 01 must give the whole run's figures (the same circuit, deck and
    corner): a difference means the per-code table is of another circuit, and fails."""
    off = []
    n = 0
    for v in values:
        key = SAME_AT_01.get(v["row"])
        if key is None or v["code"] is not None or v["sample"] is not None:
            continue
        n += 1
        mine = figs.get((key, v["corner"], 1))
        if mine is None or abs(mine - v["value"]) > tol_db:
            off.append(f"{v['row']} at {v['corner']}: {v['value']:g} in the run, {mine} at code 01")
    if not n:
        raise DatasheetError("the whole run has none of the rows that `make codes` repeats at 01")
    if off:
        raise DatasheetError("`make codes` at code 01 differs from the whole run: " + "; ".join(off))
    return n


CODE_COLUMNS = [("gain_min_db", "gain, lowest over 0.2-1 GHz (dB)", min),
                ("gain_500_db", "gain at 500 MHz (dB)", None),
                ("s11_max_db", "S11, highest over 0.2-0.8 GHz (dB)", max),
                ("s11_1g_db", "S11 at 1 GHz (dB)", max),
                ("nf_max_db", "NF, highest over 0.2-1 GHz (dB)", max),
                ("nf_500_db", "NF at 500 MHz (dB)", max)]


def codes_table(figs, corners=CORNERS):
    """Per code: each figure at tt, and its worst over the corners (with where)."""
    out = ["| rf1 rf0 | " + " | ".join(label for _, label, _ in CODE_COLUMNS) + " |",
           "|---|" + "---|" * len(CODE_COLUMNS)]
    for code in CODES:
        cells = []
        for key, _, pick in CODE_COLUMNS:
            typ = figs[(key, corners[0], code)]
            if pick is None:
                lo = min(corners, key=lambda c: figs[(key, c, code)])
                hi = max(corners, key=lambda c: figs[(key, c, code)])
                cells.append(f"{fmt(typ)} ({fmt(figs[(key, lo, code)])} {lo} to "
                             f"{fmt(figs[(key, hi, code)])} {hi})")
            else:
                w = pick(corners, key=lambda c: figs[(key, c, code)])
                cells.append(f"{fmt(typ)} (worst {fmt(figs[(key, w, code)])} {w})")
        bits = format(code, "02b")
        out.append(f"| {bits[0]} {bits[1]} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def model_table(runs, corners=CORNERS):
    if runs is None:
        return ("This run has no `model` bench: its row model_nf stands in signoff/pending "
                "(below), and the model's own figures are not in this datasheet yet.")
    views = {runs[c]["params"].get("view", "?") for c in corners}
    out = [f"Marked model: the Python model (elm/model.py), its parameters from block "
           f"simulations of each corner with the core {', '.join(sorted(views))} "
           f"(elm/modelbench.py); R_F code 01.", "",
           "| figure | unit | " + " | ".join(corners) + " |",
           "|---|---|" + "---|" * len(corners)]
    for key, label, unit in MODEL_FIGURES:
        out.append(f"| {label} | {unit} | "
                   + " | ".join(fmt(runs[c]["figures"][key]) for c in corners) + " |")
    out += ["", "Its parameters from the block simulations:", "",
            "| parameter | unit | " + " | ".join(corners) + " |",
            "|---|---|" + "---|" * len(corners)]
    for key, label, scale, unit in MODEL_PARAMS:
        out.append(f"| {label} | {unit} | "
                   + " | ".join(fmt(runs[c]["params"][key] * scale) for c in corners) + " |")
    out += ["", "Per R_F code (the model with each code's own R_F, from the same parameters):", "",
            code_model_table(runs, corners)]
    return "\n".join(out)


def pending_section(items):
    rows = [it for it in items if it["kind"] == "row"]
    parts = [it for it in items if it["kind"] == "part"]
    tools = [it for it in items if it["kind"] == "tool"]
    out = ["Rows still missed (each shown as missed in the table above):", ""]
    out += [f"- `{it['key']}`: {it['reason']}" for it in rows] or ["- none"]
    out += ["", "Parts not built, and other open items:", ""]
    out += [f"- `{it['key']}`: {it['reason']}" for it in parts] or ["- none"]
    out += ["", "Notes on the sign-off command (what stands in for it):", ""]
    out += [f"- `{it['key']}`: {it['reason']}" for it in tools] or ["- none"]
    return "\n".join(out)


def goals_section(report, view_run, specs, wanted=None, table=None):
    """Each goal's figure, where its rows ran, its bound and the run's word on it; a goal
    without them fails."""
    if not (goals() if wanted is None else wanted):
        return "The configuration sets no goal."
    try:
        records = goal_records(report, specs, corner_table() if table is None else table, wanted)
    except RunError as err:
        raise DatasheetError(str(err))
    view = "extracted" if "extracted" in view_run else "schematic"
    out = ["| goal | from | over | limit | figure | view | verdict |",
           "|---|---|---|---|---|---|---|"]
    for r in records:
        g = r["goal"]
        out.append(f"| {g['figure']} | `{esc(g.get('value', ''))}` | {esc(r['where'])} | {bound(g)} | "
                   f"{fmt(r['figure'])} | {view} | {r['word']} |")
    return "\n".join(out)


def faults_section(report):
    items = report.get("checks", {}).get("faults", {}).get("items", [])
    if not items:
        return "The run judged no planted fault."
    return "\n".join(f"- {it['name']}: {it['status']}, {it.get('text', '')}" for it in items)


GDS = "build/layout/elm_core.gds"


def core_section(run_report, core_run=CORE_RUN):
    """Area and checks of the drawn core: from its own run if there (which must have run on
    the GDS the whole run simulated), else the README."""
    report = os.path.join(core_run, "report.json")
    if os.path.isfile(report):
        r = read_report(core_run)
        area = r.get("figures", {}).get("elm_core.area_um2")
        if area is None:
            raise DatasheetError(f"{report}: no elm_core.area_um2")
        mine = {os.path.normpath(k): v for k, v in r.get("inputs", {}).items()}.get(GDS)
        theirs = {os.path.normpath(k): v for k, v in run_report.get("inputs", {}).items()}.get(GDS)
        if mine is None or mine != theirs:
            raise DatasheetError(f"the drawn core's run ({report}) and the whole run did not "
                                 f"take the same {GDS}")
        start, end = run_stamp(core_run)
        commit, _ = run_commit(r, start)
        if commit is None:
            raise DatasheetError(f"no commit has the files the run {report} hashed")
        checks = r.get("checks", {})
        said = []
        for key in ("drc", "lvs", "pex", "spec", "faults"):
            for it in checks.get(key, {}).get("items", []):
                said.append(f"{key} {it['name']}: {it['status']} ({it.get('text', '')})")
        return (f"Area of the drawn core: {area:,.0f} um2, reported only (from the run "
                f"`signoff run signoff/elm_core.toml` of {utc(start)} UTC, verdict "
                f"{r.get('verdict')}, commit {commit[:7]}, on the GDS the figures above "
                f"simulated). That run's checks:\n\n" + "\n".join(f"- {s}" for s in said))
    text = open(os.path.join(ROOT, "README.md")).read()
    m = re.search(r"^\| elm_core \| [^|]+\| ([\d,]+) \|$", text, re.M)
    if not m:
        raise DatasheetError("no run of signoff/elm_core.toml and no area in the README")
    return (f"Area of the drawn core: {m.group(1)} um2, reported only (taken from the README: "
            f"no run of `signoff run signoff/elm_core.toml` is in build/).")


def plots_section():
    out, missing = [], []
    for path, what, how in PLOTS:
        if os.path.isfile(os.path.join(ROOT, path)):
            rel = os.path.relpath(os.path.join(ROOT, path), os.path.dirname(OUT))
            out.append(f"![{what}]({rel})\n\n{what}: {how}.\n")
        else:
            missing.append(path)
            out.append(f"{what}: `{path}` is not made yet ({how}).\n")
    return "\n".join(out), missing


# ---- the page -----------------------------------------------------------------

def render(template, fields):
    """Fill {{name}} in the template; a name without a field, or a field unused, fails."""
    names = set(re.findall(r"\{\{(\w+)\}\}", template))
    lost = names - set(fields)
    unused = set(fields) - names
    if lost or unused:
        raise DatasheetError(f"template fields missing {sorted(lost)}, unused {sorted(unused)}")
    return re.sub(r"\{\{(\w+)\}\}", lambda m: fields[m.group(1)], template)


def build(run=RUN, template_path=TEMPLATE, pending_path=PENDING, codes_dir=CODES_DIR,
          core_run=CORE_RUN):
    if not os.path.isfile(template_path):
        raise DatasheetError(f"no template {template_path}")
    template = open(template_path).read()
    start, end = run_stamp(run)
    report = read_report(run)
    values = read_values(os.path.join(run, "spec", "values.csv"))
    specs = limits()
    if not os.path.isfile(pending_path):
        raise DatasheetError(f"no {pending_path}")
    items = parse_pending(open(pending_path).read())
    pend = pending_rows(items, specs)
    said = verdicts(report)
    view_run = run_view(report)
    # the drawn blocks must have run extracted: the run's own netlist says so
    if "extracted" in view_run:
        for cell in view_run.split(" extracted")[0].split(", "):
            net = os.path.join(run, "netlists", f"{cell}.spice")
            if not os.path.isfile(net) or "extracted" not in open(net).readline():
                raise DatasheetError(f"{cell} is drawn, but the run's netlist {net} is not "
                                     "an extracted one")
    commit, hashed = run_commit(report, start)
    if commit is None:
        raise DatasheetError("no commit made before the run has the files the run hashed "
                             "(report.json inputs): commit the sources, then run again")
    pins = subckt_ports(os.path.join(ROOT, "design", "lna.spice"), "elm_lna")
    if sorted(template_pins(template)) != sorted(pins):
        raise DatasheetError(f"the template's pin table {template_pins(template)} is not "
                             f"elm_lna's pins {pins} (design/lna.spice)")
    rows, stated = code_map()
    model_runs = read_model(run)
    code_figs, codes_time, codes_files = read_codes(codes_dir, report)
    codes_agree(code_figs, values)
    plots, missing_plots = plots_section()
    short = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", commit],
                           capture_output=True, text=True, check=True).stdout.strip()
    run_name = (f"`{COMMAND}` of {utc(start)} UTC (verdict {report.get('verdict')}), "
                f"commit {short}")
    header = (f"<!-- Generated by `make datasheet` (python3 tools/datasheet.py, from "
              f"tools/datasheet_template.md) from the run {run_name}. Do not edit by hand: "
              f"edit the template or the design, and run it again. -->\n\n"
              f"*Generated by `make datasheet` (tools/datasheet.py and its template "
              f"tools/datasheet_template.md) from the whole sign-off run {run_name}. "
              f"The commit is the newest one made before the run whose files have the hashes "
              f"the run recorded for its inputs ({len(hashed)} files of design/, benches/ and "
              f"the planted faults' patches; the drawn leaves' GDS are built, not committed).*")
    fields = {
        "header": header,
        "run": run_name,
        "view_run": view_run,
        "port": port_line(),
        "corners": corners_table(),
        "supply": supply_table(run),
        "code_map": code_table(rows, stated, values),
        "codes": codes_table(code_figs),
        "codes_run": (f"`make codes` of {utc(codes_time)} UTC (`signoff sim signoff/elm.toml "
                      f"BENCH --corner C --samples 0 --at rfsel=N`, the ac and noise benches at "
                      f"every code and corner; the {codes_files} source files it hashed, the "
                      f"drawn leaves' GDS among them, are those of the whole run)"),
        "figures": figures_table(specs, values, said, pend, view_run),
        "model": model_table(model_runs),
        "pending": pending_section(items),
        "faults": faults_section(report),
        "goals": goals_section(report, view_run, specs),
        "core": core_section(report, core_run),
        "plots": plots,
        "missing_plots": ("every plot above is made" if not missing_plots else
                          "not made yet: " + ", ".join(f"`{p}`" for p in missing_plots)),
    }
    return render(template, fields), missing_plots


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", default=RUN, help="the whole run's folder (build/signoff/elm)")
    ap.add_argument("--codes", default=CODES_DIR, help="`make codes`'s folder (build/codes)")
    ap.add_argument("--out", default=OUT)
    args = ap.parse_args(argv)
    try:
        text, missing = build(args.run, codes_dir=args.codes)
    except (RunError, subprocess.CalledProcessError, FileNotFoundError) as err:
        print(f"datasheet: {err}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(text)
    for p in missing:
        print(f"datasheet: note: {p} is not made yet; the datasheet says so", file=sys.stderr)
    print(f"datasheet: wrote {os.path.relpath(args.out, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
