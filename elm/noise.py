"""Noise figure from ngspice .noise with a noiseless port resistor.

ngspice's inoise_spectrum is the input-referred noise voltage density
(V/sqrt(Hz)) at the source, of everything but the noiseless port. The
source's own noise, at T0 = 290 K, is 4 k T0 R_S, so

    F = 1 + inoise^2 / (4 k T0 R_S),     NF = 10 log10 F.

The source is held at 290 K whatever the circuit temperature: an instance
temperature on the port resistor does not do that in this ngspice.
"""
import math

import numpy as np

from . import MeasurementError
from .data import at_frequency, read_table

K_BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(inoise, r_s=50.0, t0=T0):
    """F from input-referred noise voltage density (V/sqrt(Hz))."""
    inoise = np.asarray(inoise, dtype=float)
    if np.any(inoise < 0) or not np.all(np.isfinite(inoise)):
        raise MeasurementError("input noise density must be finite and not negative")
    if r_s <= 0:
        raise MeasurementError("source resistance must be positive")
    return 1.0 + inoise ** 2 / (4.0 * K_BOLTZMANN * t0 * r_s)


def nf_db(inoise, r_s=50.0, t0=T0):
    """Noise figure in dB."""
    return 10.0 * np.log10(noise_factor(inoise, r_s, t0))


def noise_temperature(inoise, r_s=50.0, t0=T0):
    """Input noise temperature in K: T0 (F - 1)."""
    return t0 * (noise_factor(inoise, r_s, t0) - 1.0)


# ---- Shares of F - 1 by device and by block, from ngspice's noise listing ----
#
# A .noise run with a points-per-summary argument lists every noise source's
# output spectrum in its noise1 plot (V/sqrt(Hz) at the output): a device's
# total (onoise.m.PATH.MODEL for a MOS, onoise_r.PATH.R for a resistor's
# part) and its generators (the total's name with '.id', '_thermal', ...).
# The totals add in power to onoise_spectrum. The port is noiseless, so a
# source's part of F - 1 is F - 1 times its share of the output noise power:
#
#     (F - 1)_k = inoise^2 / (4 k T0 R_S) * onoise_k^2 / onoise^2.

# instance paths in the bench (benches/lib/amp.spice: xa the IP, xdut elm_lna,
# xopen elm_lna_open); an extracted core keeps its path, not its devices' names
IP_PATH = "xa.xdut.xopen."
BLOCKS = ("xcore", "xbalun", "xbias")
# devices of the core, by schematic instance path (design/transconductor.spice,
# design/buffer.spice): Mn, Mp, and the R_F array (its resistors and switches)
DEVICES = {
    "mn": ("xcore.xtc.xmn.",),
    "mp": ("xcore.xtc.xmp.",),
    "rf": ("xcore.xbuf.xrf", "xcore.xbuf.xs0.", "xcore.xbuf.xs1."),
}
SOURCE_PREFIXES = ("onoise.", "onoise_r.")
POWER_TOLERANCE = 0.02   # the listed totals must add to onoise_spectrum within 2 % in power


def read_noise_listing(path):
    """{name: column} of a `wrdata FILE all` of the noise1 plot.

    The first column is the sweep (frequency); `all` repeats it as a vector,
    which is dropped. Every row must have every column. A generator's column
    may hold nan (ngspice 45 writes -nan for the channel noise of a switch at
    V_DS = 0 at ff_cold, and leaves it out of the device's total): that is
    read as it is and judged in noise_shares, where every column that is used
    must be finite and not negative.
    """
    names, lines = read_table(path, "noise listing")
    if not names or names[0] != "frequency":
        raise MeasurementError(f"{path}: the first column is not frequency")
    if names.count("frequency") > 2:
        raise MeasurementError(f"{path}: frequency is listed more than twice")
    rows = []
    for k, ln in enumerate(lines):
        try:
            row = [float(x) for x in ln.split()]
        except ValueError as err:
            raise MeasurementError(f"unparsed line in {path}: {err}") from None
        if len(row) != len(names):
            raise MeasurementError(f"{path} row {k + 2}: {len(row)} numbers for {len(names)} columns")
        if any(math.isinf(x) for x in row):
            raise MeasurementError(f"{path} row {k + 2}: a value is infinite")
        rows.append(row)
    table = np.array(rows)
    out = {"frequency": table[:, 0]}
    for col, name in enumerate(names[1:], start=1):
        if name == "frequency":
            continue
        if name in out:
            raise MeasurementError(f"{path}: column {name!r} repeats")
        out[name] = table[:, col]
    return out


def source_totals(names):
    """The listed sources' totals: names that extend no other listed name.

    A generator's name is its device total's name plus '.x' (MOS) or '_x'
    (resistor), so a name that does is a generator, not a total.
    """
    sources = sorted(n for n in names if n.startswith(SOURCE_PREFIXES))
    found = set(sources)
    totals = []
    for n in sources:
        parent = False
        for cut in range(len(n) - 1, 0, -1):
            if n[cut] in "._" and n[:cut] in found:
                parent = True
                break
        if not parent:
            totals.append(n)
    return totals


def unlisted_generators(listing):
    """Generators whose column holds nan: ngspice left them out of their device's total."""
    totals = set(source_totals(listing))
    return sorted(n for n in listing if n.startswith(SOURCE_PREFIXES) and n not in totals
                  and not np.all(np.isfinite(np.asarray(listing[n], dtype=float))))


def _instance_path(name):
    """'onoise.m.xa.xdut.xopen.xcore.xtc.xmn.msky...' -> 'xa.xdut.xopen.xcore.xtc.xmn.msky...'."""
    for prefix in ("onoise.m.", "onoise_r.", "onoise."):
        if name.startswith(prefix):
            return name[len(prefix):]
    raise MeasurementError(f"not a noise source: {name}")


def block_of(name, ip=IP_PATH):
    """The block a listed source belongs to: core, balun, bias, top (the IP's own
    level under ip) or bench (outside the IP)."""
    path = _instance_path(name)
    if not path.startswith(ip):
        return "bench"
    block = path[len(ip):].split(".", 1)[0]
    return block[1:] if block in BLOCKS else "top"


def noise_shares(listing, f0=500e6, r_s=50.0, t0=T0):
    """Parts of F - 1 at f0 by block and by device.

    Returns (f_minus_1, blocks, devices): blocks maps core, balun, bias, top
    (elm_lna_open's own devices) and bench to their parts (they add to
    F - 1); devices maps mn, mp, rf, balun, rest, or is None when the core's
    devices are not listed by their schematic names (an extracted core).
    """
    for need in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if need not in listing:
            raise MeasurementError(f"noise listing: no column {need!r}")
    f = listing["frequency"]
    if f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasurementError("noise listing: the sweep is not increasing")

    totals = source_totals(listing)
    for name in ["inoise_spectrum", "onoise_spectrum"] + totals:
        col = np.asarray(listing[name], dtype=float)
        if not np.all(np.isfinite(col)) or np.any(col < 0):
            raise MeasurementError(f"noise listing: {name} is not finite or is negative")

    def power(name):
        return float(at_frequency(f, np.asarray(listing[name], dtype=float) ** 2, f0))

    if not totals:
        raise MeasurementError("noise listing: no noise source is listed (no points-per-summary?)")
    f_minus_1 = float(noise_factor(np.sqrt(power("inoise_spectrum")), r_s, t0)) - 1.0
    out_power = power("onoise_spectrum")
    if out_power <= 0:
        raise MeasurementError("noise listing: no output noise at f0")
    parts = {n: power(n) / out_power * f_minus_1 for n in totals}
    listed = sum(parts.values()) / f_minus_1 if f_minus_1 > 0 else 0.0
    if abs(listed - 1.0) > POWER_TOLERANCE:
        raise MeasurementError(
            f"noise listing: the sources add to {100 * listed:.1f} % of the output noise power")

    blocks = {"core": 0.0, "balun": 0.0, "bias": 0.0, "top": 0.0, "bench": 0.0}
    for n, v in parts.items():
        blocks[block_of(n)] += v

    found = {}
    for key, patterns in DEVICES.items():
        found[key] = [n for n in parts if any(IP_PATH + p in _instance_path(n) for p in patterns)]
    if all(found.values()):
        devices = {k: sum(parts[n] for n in found[k]) for k in found}
        devices["balun"] = blocks["balun"]
        devices["rest"] = f_minus_1 - sum(devices.values())
    elif any(found.values()):
        missing = [k for k, v in found.items() if not v]
        raise MeasurementError(f"noise listing: core devices partly listed, none for {missing}")
    else:
        devices = None
    return f_minus_1, blocks, devices
