"""Reader of a whole sign-off run.

`signoff run signoff/elm.toml` leaves in build/signoff/elm/:

  report.json           the verdict, each row's item, the notes and the hashes of the inputs
  spec/values.csv       every row's figure at every corner, R_F code and sample
  spec/BENCH/CORNER/    each bench's deck, run.log and post.log
  spec/model/CORNER/    the model bench's figures (command.log) and parameters (params.json)

Read by the README's tables (tools/results.py) and the datasheet (tools/datasheet.py).
Anything missing or garbled raises RunError; a blank is never read as a figure.
"""
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)
from elm import model  # noqa: E402

RUN = os.path.join(ROOT, "build", "signoff", "elm")
LOCK = os.path.join(ROOT, "signoff", "elm.limits.toml")
COMMAND = "signoff run signoff/elm.toml"

# the model bench's figures that every corner must print (elm/modelbench.py)
MODEL_KEYS = ("nf_500_db", "nf_500_transistors_db", "nf_500_error_db", "nf_max_db", "gain_min_db",
              "s11_max_db", "go_share_pct")


class RunError(Exception):
    """Raised when an input is missing or garbled, or a figure that should be there is not."""


# ---- the rows and corners ---------------------------------------------------

def corner_table():
    """The locked corners as signoff reads them: name, process, vdd, temp, res, cap."""
    with open(LOCK, "rb") as f:
        return tomllib.load(f)["corner"]


def corners():
    """The corner names, in the locked limits file's order."""
    return [c["name"] for c in corner_table()]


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


# ---- report.json ------------------------------------------------------------

def read_report(run=RUN):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise RunError(f"no {path}: run `{COMMAND}` first")
    try:
        with open(path) as f:
            return json.load(f)
    except json.JSONDecodeError as err:
        raise RunError(f"{path}: {err}") from None


def run_stamp(run=RUN):
    """The run's start (the marker file signoff writes first) and end (report.json), UTC."""
    report = os.path.join(run, "report.json")
    if not os.path.isfile(report):
        raise RunError(f"no {report}: run `{COMMAND}` first")
    marker = os.path.join(run, ".signoff")
    end = os.path.getmtime(report)
    start = os.path.getmtime(marker) if os.path.isfile(marker) else end
    return start, end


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


# ---- spec/values.csv --------------------------------------------------------

WHERE = re.compile(r"^(?P<corner>\w+)(?: rfsel=(?P<code>\d+)| sample (?P<sample>\d+)"
                   r"|(?P<point>(?: (?:temp|vdd)=-?\d+(?:\.\d+)?)+))?$")


def parse_where(where, corners=CORNERS):
    """'tt' -> ('tt', None, None); 'ss_cold rfsel=3' -> ('ss_cold', 3, None);
    'tt sample 28' -> ('tt', None, 28); 'ff_hot temp=85 vdd=1.7' (a row's own supply and
    temperature) -> ('ff_hot', None, None). Anything else fails."""
    m = WHERE.match(where.strip())
    if not m or m.group("corner") not in corners:
        raise RunError(f"values: unknown place {where!r}")
    code = m.group("code")
    sample = m.group("sample")
    return m.group("corner"), int(code) if code else None, int(sample) if sample else None


def place_words(where, table):
    """A place as a reader wants it: 'ff_cold temp=85 vdd=1.7', which runs the corner's process
    and passives at its own supply and temperature, reads 'ff, 1.7 V, 85 C'; any other place as
    given."""
    m = WHERE.match(where.strip())
    if not m or not m.group("point"):
        return where
    process = {c["name"]: c["process"] for c in table}.get(m.group("corner"))
    if process is None:
        raise RunError(f"values: unknown corner in {where!r}")
    kv = dict(p.split("=") for p in m.group("point").split())
    parts = [process] + [f"{float(kv[k]):g} {unit}" for k, unit in (("vdd", "V"), ("temp", "C")) if k in kv]
    return ", ".join(parts)


def places_word(spec):
    """What a row's several values at one corner are: its samples, its R_F codes, or its
    supply and temperature points."""
    if "samples" in spec:
        return "samples"
    at = set(spec.get("at", {}))
    if at and at <= {"temp", "vdd"}:
        return "supply and temperature points"
    return "codes"


# ---- the goals ----------------------------------------------------------------

def goals():
    """The [[goal]] entries of the locked limits and the project's configuration."""
    out = []
    for path in (LOCK, os.path.join(ROOT, "signoff", "elm.toml")):
        with open(path, "rb") as f:
            out += tomllib.load(f).get("goal", [])
    return out


def goal_records(report, specs, table, wanted=None):
    """Each goal with the run's figure and word on it and where its rows ran:
    [{goal, figure, word, where}]; a goal the run gives no figure or verdict for fails."""
    wanted = goals() if wanted is None else wanted
    items = {it["name"]: it for it in report.get("checks", {}).get("goals", {}).get("items", [])}
    figs = report.get("figures", {})
    out = []
    for g in wanted:
        name = g["figure"]
        if name not in items or name not in figs:
            raise RunError(f"goal {name}: the run gives no figure or no verdict")
        word = {"pass": "met", "fail": "missed"}.get(items[name]["status"], items[name]["status"])
        if "pending" in items[name]:
            word += " (signoff/pending)"
        out.append({"goal": g, "figure": figs[name], "word": word,
                    "where": goal_corners(g, specs, table)})
    return out


def goal_corners(goal, specs, table):
    """Where a goal's rows run, in words: the corners' names, or, for rows with their own
    supply and temperature, the processes at every crossing of them. The rows that a goal
    reads must all cover the same."""
    names = re.findall(r"\bspec\.(\w+)", goal.get("value", ""))
    if not names:
        raise RunError(f"goal {goal.get('figure')}: its value reads no row")
    words = set()
    for name in names:
        if name not in specs:
            raise RunError(f"goal {goal.get('figure')}: no row {name}")
        spec = specs[name]
        where = spec.get("corners", [c["name"] for c in table])
        at = spec.get("at", {})
        if not set(at) & {"vdd", "temp"}:
            words.add(", ".join(where))
            continue
        procs = []
        for c in table:
            if c["name"] in where and c["process"] not in procs:
                procs.append(c["process"])
        ends = [" and ".join(f"{v:g}" for v in at[k]) + unit
                for k, unit in (("vdd", " V"), ("temp", " C")) if k in at]
        listed = ", ".join(procs[:-1]) + " and " + procs[-1] if len(procs) > 1 else procs[0]
        words.add(f"{listed}, each at {' and at '.join(ends)} (passives as at the locked corners)")
    if len(words) != 1:
        raise RunError(f"goal {goal.get('figure')}: its rows run at different places: {sorted(words)}")
    return words.pop()


def read_values(path, corners=CORNERS):
    """values.csv as a list of {row, corner, code, sample, value, unit}; every line must parse."""
    if not os.path.isfile(path):
        raise RunError(f"no values file {path}: run `{COMMAND}` first")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        need = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise RunError(f"{path}: header {reader.fieldnames} lacks {sorted(need)}")
        out = []
        for number, rec in enumerate(reader, 2):
            if None in rec or any(rec[k] is None for k in need):
                raise RunError(f"{path} line {number}: wrong number of fields")
            try:
                value = float(rec["value"])
            except ValueError:
                raise RunError(f"{path} line {number}: value {rec['value']!r} is not a number")
            if not math.isfinite(value):
                raise RunError(f"{path} line {number}: value {rec['value']!r} is not finite")
            corner, code, sample = parse_where(rec["where"], corners)
            out.append({"row": rec["row"], "corner": corner, "code": code, "sample": sample,
                        "where": rec["where"].strip(), "value": value, "unit": rec["unit"]})
    if not out:
        raise RunError(f"{path} holds no values")
    return out


# ---- each bench's own lines ---------------------------------------------------

def bench_lines(figure, run=RUN, corners=CORNERS):
    """BENCH.NAME's value at each corner from the bench's own logs (post.log, run.log):
    {corner: text}, the number as printed, or 'miss: ...' where the bench printed a miss."""
    bench, name = figure.split(".", 1)
    cells = {}
    for c in corners:
        folder = os.path.join(run, "spec", bench, c)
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


# ---- the model bench ------------------------------------------------------------

def read_model(run=RUN, corners=CORNERS):
    """The model bench's figures and parameters at each corner, or None if the run has no
    model bench. A corner missing, a figure missing or a line that does not parse fails."""
    base = os.path.join(run, "spec", "model")
    if not os.path.isdir(base):
        return None
    out = {}
    for c in corners:
        log = os.path.join(base, c, "command.log")
        par = os.path.join(base, c, "params.json")
        for p in (log, par):
            if not os.path.isfile(p):
                raise RunError(f"model bench: no {os.path.relpath(p, ROOT)}")
        figs = {}
        for line in open(log):
            m = re.match(r"^(\w+) = (\S+)\s*$", line)
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise RunError(f"{log}: {line.strip()!r} does not parse")
            elif "miss:" in line:
                raise RunError(f"{log}: {line.strip()}")
        missing = [k for k in MODEL_KEYS if k not in figs]
        if missing:
            raise RunError(f"{log}: no {', '.join(missing)}")
        try:
            params = model.read_params(par)
        except model.ModelError as err:
            raise RunError(str(err))
        out[c] = {"figures": figs, "params": params}
    return out
