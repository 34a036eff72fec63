"""Parallel fingers merged"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from elm import MeasurementError  # noqa: E402
from elm.modelbench import spice_number  # noqa: E402

# the kit's MOS cells that the leaves use; every other element passes unchanged
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
       "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
JUNCTION = ("ad", "as", "pd", "ps")


def parse_mos(line):
    """(name, (d, g, s, b), cell, {param: value}) of an extracted MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "xX" or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        key, eq, value = word.partition("=")
        if not eq:
            raise MeasurementError(f"unparsed word {word!r} in: {line.strip()}")
        params[key.lower()] = spice_number(value)
    missing = [k for k in ("w", "l") + JUNCTION if k not in params]
    if missing or set(params) - {"w", "l"} - set(JUNCTION):
        raise MeasurementError(f"MOS line without {missing} or with other parameters: {line.strip()}")
    return words[0], tuple(words[1:5]), words[5], params


def oriented(nodes, params):
    """Drain and source in name order, their junctions swapped with them: the device is
    symmetric, so fingers drawn either way round fall into one group."""
    d, g, s, b = nodes
    if d <= s:
        return nodes, params
    p = dict(params, ad=params["as"], pd=params["ps"])
    p["as"], p["ps"] = params["ad"], params["pd"]
    return (s, g, d, b), p


def merged_line(name, nodes, cell, fingers):
    """One instance of n equal fingers: m multiplies the device and mult scales its
    mismatch as n fingers' average. Areas are the mean; a perimeter keeps the sum of what
    each finger has beyond its gate edge (the models' permod 1)."""
    n = len(fingers)
    w, l = fingers[0]["w"], fingers[0]["l"]
    area = {k: sum(f[k] for f in fingers) / n for k in ("ad", "as")}
    edge = {k: w + sum(max(0.0, f[k] - w) for f in fingers) / n for k in ("pd", "ps")}
    return (f"{name} {' '.join(nodes)} {cell} ad={area['ad']:.6g} pd={edge['pd']:.6g} "
            f"as={area['as']:.6g} ps={edge['ps']:.6g} w={w:.6g} l={l:.6g} mult={n} m={n}\n")


def merge(lines):
    """The netlist with every subcircuit's parallel MOS fingers (same cell, nodes, w and l)
    as one instance, at the place of its first finger."""
    out, groups = [], {}
    for line in lines:
        if line.lower().startswith(".ends"):
            out = [merged_line(*g[1:]) if isinstance(g, list) else g for g in out]
            groups = {}
            out.append(line)
            continue
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, nodes, cell, params = mos
        nodes, params = oriented(nodes, params)
        key = (cell, nodes, params["w"], params["l"])
        if key not in groups:
            groups[key] = ["group", name, nodes, cell, []]
            out.append(groups[key])
        groups[key][4].append(params)
    if groups:
        raise MeasurementError("MOS lines after the last .ends")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("source", help="an extracted netlist (signoff extract)")
    ap.add_argument("dest")
    args = ap.parse_args(argv)
    try:
        with open(args.source) as f:
            lines = f.readlines()
        out = merge(lines)
    except (OSError, MeasurementError) as err:
        print(f"merge_fingers: {err}", file=sys.stderr)
        return 1
    def count(text):
        return sum(1 for ln in text if len(ln.split()) > 5 and ln.split()[5] in MOS)
    before, after = count(lines), count(out)
    os.makedirs(os.path.dirname(args.dest) or ".", exist_ok=True)
    with open(args.dest, "w") as f:
        f.write(f"* extracted by Magic ({args.source}), parallel fingers merged by "
                f"tools/merge_fingers.py\n")
        f.writelines(out)
    print(f"merge_fingers: {args.dest}: {before} MOS fingers as {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
