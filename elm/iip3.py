"""Two-tone third-order intercept from the FFT of a transient.

Tones f1 < f2 at equal available power P_in (dBm per tone) give third-order
products at 2 f1 - f2 and 2 f2 - f1. Output powers are compared at the same
node, so for each side

    IIP3 = P_in + (P_fund,out - P_IM3,out) / 2          (dB, dBm)

with the fundamental on that side (f1 with 2 f1 - f2, f2 with 2 f2 - f1).
The figure is the worse (lower) side. A true third-order product grows
3 dB per dB of input; between two levels its slope must lie within 3 +- 0.3,
or the figure is a miss, not a number.

The same formula at an inner node (the fundamental and IM3 there, against the
available power at the pin) gives that node's pin-referred intercept. A stage
that takes the signal from node IN to node OUT then has its own figure from

    1/IIP3_stage = 1/IIP3_OUT - 1/IIP3_IN              (mW, pin-referred)

which assumes the stage's IM3 and its input's IM3 arrive in phase (they add as
amplitudes: 1/IIP3 adds in mW). Where the output is as linear as its input or
more (1/IIP3_OUT <= 1/IIP3_IN: the two partly cancel), the stage's own figure
is undefined and is a miss, never a number.
"""
import math

import numpy as np

from . import MeasurementError

SLOPE_NOMINAL = 3.0
SLOPE_TOLERANCE = 0.3


def tone_amplitudes(t, v, freqs, window_s, points=8192):
    """Peak amplitudes of v at freqs, from a Hann-windowed FFT of the last window_s.

    Every frequency must sit on a bin of the window (coherent sampling);
    the record is linearly resampled onto a uniform grid first. The periodic
    Hann window passes a bin-centred tone into its two neighbouring bins and no
    other, so no two of freqs may sit one bin apart (two tones 10 MHz apart
    need a window of 200 ns, not 100).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 16 or t.size != v.size:
        raise MeasurementError("transient record too short or mismatched")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not increasing")
    t_stop = t[-1]
    t_start = t_stop - window_s
    if t_start < t[0]:
        raise MeasurementError("record shorter than the FFT window")
    grid = t_start + np.arange(points) * (window_s / points)
    samples = np.interp(grid, t, v)
    step = np.diff(t[(t >= t_start)]).max()
    if step > window_s / points * 4:
        raise MeasurementError(
            f"simulator step {step:.3g} s too coarse for {points} points in {window_s:g} s")

    bins = []
    for f in freqs:
        k = f * window_s
        if abs(k - round(k)) > 1e-6 or round(k) < 2 or round(k) >= points // 2:
            raise MeasurementError(f"{f:g} Hz is not on a bin of a {window_s:g} s window")
        bins.append(int(round(k)))
    for k in bins:
        if k + 1 in bins:
            raise MeasurementError(f"bins {k} and {k + 1} of a {window_s:g} s window are "
                                   "neighbours: the Hann window passes each into the other")

    w = np.hanning(points + 1)[:-1]          # periodic Hann: no leakage for bin-centred tones
    spec = np.fft.rfft((samples - samples.mean()) * w)
    scale = 2.0 / w.sum()
    return np.array([abs(spec[k]) * scale for k in bins])


def im3_frequencies(f1, f2):
    """(lower, upper) third-order products for two tones, in either order."""
    lo, hi = sorted((f1, f2))
    return 2 * lo - hi, 2 * hi - lo


def iip3_sides(p_in_dbm, a_lo, a_hi, a_im_lo, a_im_hi):
    """IIP3 (dBm) of the lower and upper side from output amplitudes."""
    for a in (a_lo, a_hi, a_im_lo, a_im_hi):
        if not a > 0:
            raise MeasurementError("a tone amplitude is zero or missing")
    lower = p_in_dbm + (20 * math.log10(a_lo) - 20 * math.log10(a_im_lo)) / 2
    upper = p_in_dbm + (20 * math.log10(a_hi) - 20 * math.log10(a_im_hi)) / 2
    return lower, upper


def iip3_two_levels(levels):
    """IIP3 from two levels: a list of two (p_in_dbm, amps) where amps maps
    'lo', 'hi', 'im_lo', 'im_hi' to output amplitudes.

    Returns (iip3_dbm, slopes). The figure is the lower side at the lower
    level; a slope outside 3 +- 0.3 on either side raises MeasurementError
    (a miss, never a figure).
    """
    (lower, upper), slopes = iip3_two_levels_sides(levels)
    return min(lower, upper), slopes


def iip3_two_levels_sides(levels):
    """As iip3_two_levels, but returns ((lower_dbm, upper_dbm), slopes): the
    intercept of each IM3 side at the lower level, after the same slope check."""
    if len(levels) != 2:
        raise MeasurementError("two input levels are needed")
    (p1, a1), (p2, a2) = sorted(levels, key=lambda x: x[0])
    if p2 - p1 < 1.0:
        raise MeasurementError("the two levels must differ by at least 1 dB")
    slopes = {}
    for side in ("im_lo", "im_hi"):
        if not (a1[side] > 0 and a2[side] > 0):
            raise MeasurementError("an IM3 amplitude is zero or missing")
        slopes[side] = (20 * math.log10(a2[side]) - 20 * math.log10(a1[side])) / (p2 - p1)
    bad = {s: v for s, v in slopes.items() if abs(v - SLOPE_NOMINAL) > SLOPE_TOLERANCE}
    if bad:
        raise MeasurementError(
            "IM3 slope outside 3 +- 0.3: "
            + ", ".join(f"{s} {v:.2f} dB/dB" for s, v in sorted(bad.items())))
    lower, upper = iip3_sides(p1, a1["lo"], a1["hi"], a1["im_lo"], a1["im_hi"])
    return (lower, upper), slopes


def stage_iip3_dbm(out_dbm, in_dbm):
    """A stage's own intercept (dBm) from the intercepts at its output and its
    input, both referred to the same input: 1/IIP3_stage = 1/IIP3_out - 1/IIP3_in
    in mW. Undefined (MeasurementError) when the output is as linear as its
    input or more, or a value is not finite."""
    for v in (out_dbm, in_dbm):
        if not math.isfinite(v):
            raise MeasurementError("an intercept is not finite")
    inv = 10 ** (-out_dbm / 10) - 10 ** (-in_dbm / 10)
    if not inv > 0:
        raise MeasurementError(
            f"stage undefined: output {out_dbm:.2f} dBm is not below its input's {in_dbm:.2f} dBm")
    return -10 * math.log10(inv)


def stage_iip3_sides_dbm(out_sides, in_sides):
    """A stage's own intercept, worse IM3 side: each side (lower, upper) is
    derived from the same side at output and input; either undefined is a miss."""
    if len(out_sides) != 2 or len(in_sides) != 2:
        raise MeasurementError("two IM3 sides are needed at each node")
    return min(stage_iip3_dbm(o, i) for o, i in zip(out_sides, in_sides))


def available_power_dbm(v_emf_peak, r_s=50.0):
    """Available power (dBm) of a sine of peak EMF v_emf_peak behind r_s."""
    if v_emf_peak <= 0:
        raise MeasurementError("source amplitude must be positive")
    return 10 * math.log10(v_emf_peak ** 2 / (8 * r_s) / 1e-3)


def emf_for_power(p_dbm, r_s=50.0):
    """Peak EMF that makes p_dbm available from r_s."""
    return math.sqrt(8 * r_s * 1e-3 * 10 ** (p_dbm / 10))
