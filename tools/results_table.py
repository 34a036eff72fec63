"""The table of `make run`: each bench's rows as `signoff sim` printed them.

Each log is one bench's output (build/run/BENCH.log, the bench named by the
file), closed by the line `signoff sim exit N` that the Makefile adds. A
bench ran when it printed its figures, and a row that missed is shown with
signoff's own words. A bench gave no result when its log is missing, it
printed SIGNOFF ERROR, it printed no figure, it left a row not measured, its
log stops before the exit line, or signoff exited non-zero with no row
missed. Exits 1 when any bench gave no result, after printing every bench.

    python3 tools/results_table.py build/run/ac.log build/run/noise.log ...
"""
import math
import os
import re
import sys

EXIT = re.compile(r"^signoff sim exit (\d+)$")
ROW = re.compile(r"^row (\S+), (.*)$")
ITEM = re.compile(r"^(\w+)=(\S+)$")


def figures(line, bench):
    """The number of figures on the bench's line 'BENCH CORNER: a=1, b=2', or None when the
    line is not the bench's. A line that holds an error in place of figures has none."""
    head, sep, rest = line.partition(": ")
    if not sep or head.split()[:1] != [bench]:
        return None
    count = 0
    for item in rest.split(", "):
        m = ITEM.match(item.strip())
        if not m:
            return 0
        try:
            value = float(m.group(2))
        except ValueError:
            return 0
        if not math.isfinite(value):
            return 0
        count += 1
    return count


def bench_result(bench, text):
    """What one bench's log says: {bench, rows [(name, verdict)], figures, exit, problem};
    problem is None when the bench ran, else why it gave no result."""
    rows, shown, exit_status, errors = [], 0, None, []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("SIGNOFF ERROR"):
            errors.append(line)
            continue
        m = EXIT.match(line)
        if m:
            exit_status = int(m.group(1))
            continue
        m = ROW.match(line)
        if m:
            rows.append((m.group(1), m.group(2)))
            continue
        n = figures(line, bench)
        if n is not None:
            shown += n
            if n == 0:
                errors.append(line.partition(": ")[2])

    problem = None
    unmeasured = [name for name, verdict in rows if verdict.startswith("not measured")]
    if errors and (shown == 0 or any(e.startswith("SIGNOFF ERROR") for e in errors)):
        problem = errors[0]
    elif shown == 0:
        problem = "no figure printed"
    elif unmeasured:
        problem = f"row {', '.join(unmeasured)} not measured"
    elif exit_status is None:
        problem = "the log stops before signoff sim's exit status"
    elif exit_status != 0 and not any(verdict.startswith("missed") for _, verdict in rows):
        problem = f"signoff sim exit {exit_status} with no row missed"
    return {"bench": bench, "rows": rows, "figures": shown, "exit": exit_status,
            "problem": problem}


def read_log(path):
    bench = os.path.basename(path).rsplit(".", 1)[0]
    if not os.path.isfile(path):
        return {"bench": bench, "rows": [], "figures": 0, "exit": None, "problem": f"no log {path}"}
    with open(path, errors="replace") as f:
        return bench_result(bench, f.read())


def table(results):
    """The lines of the table: a line for each row, and one for a bench with no row or no result."""
    width = max([len(r["bench"]) for r in results] + [5])
    lines = []
    for r in results:
        if r["problem"]:
            lines.append(f"{r['bench']:<{width}}  no result: {r['problem']}")
            continue
        if not r["rows"]:
            lines.append(f"{r['bench']:<{width}}  ran, no row at this corner ({r['figures']} figures)")
        for name, verdict in r["rows"]:
            lines.append(f"{r['bench']:<{width}}  row {name}, {verdict}")
    return lines


def main(paths):
    if not paths:
        print("results_table: no log given")
        return 1
    results = [read_log(p) for p in paths]
    for line in table(results):
        print(line)
    failed = [r["bench"] for r in results if r["problem"]]
    missed = sum(verdict.startswith("missed") for r in results for _, verdict in r["rows"])
    print(f"make run: {len(results)} benches, {len(results) - len(failed)} ran "
          f"({missed} rows missed), {len(failed)} gave no result"
          + (f": {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
