"""Wiring capacitance per net pair in an extracted netlist."""
import argparse
import collections
import math
import sys

# the input side's nets, as the extracted core names them
INPUT_PAIRS = (("vss", "xtc_gn"), ("vss", "xtc_gp"), ("in", "vss"), ("x", "xtc_gn"), ("x", "xtc_gp"))


class WiringError(Exception):
    pass


def parse_value(text):
    """A SPICE number, plain or with an f, p, n or u suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    t = text.lower()
    try:
        if t and t[-1] in scale:
            v = float(t[:-1]) * scale[t[-1]]
        else:
            v = float(t)
    except ValueError:
        raise WiringError(f"unparsed capacitance {text!r}")
    if not math.isfinite(v) or v < 0:
        raise WiringError(f"capacitance {text!r} is not a finite positive value")
    return v


def wiring(path):
    """{(net, net): farads} summed over the netlist's C elements, the pair sorted."""
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        raise WiringError(f"cannot read {path}: {e}")
    totals = collections.defaultdict(float)
    subckt = False
    for line in lines:
        if line.lower().startswith(".subckt"):
            subckt = True
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WiringError(f"short capacitor line: {line!r}")
        a, b = sorted(fields[1:3])
        totals[(a, b)] += parse_value(fields[3])
    if not subckt:
        raise WiringError(f"{path}: no subcircuit")
    if not totals:
        raise WiringError(f"{path}: no wiring capacitance")
    return dict(totals)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netlist", nargs="?", default="build/extracted/elm_core.spice")
    args = ap.parse_args(argv)
    try:
        w = wiring(args.netlist)
    except WiringError as e:
        print(f"wiring: {e}", file=sys.stderr)
        return 1
    for a, b in INPUT_PAIRS:
        key = tuple(sorted((a, b)))
        print(f"{key[0]}-{key[1]} = {w.get(key, 0.0) * 1e15:.1f} fF")
    print(f"total = {sum(w.values()) * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
