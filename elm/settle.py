"""Settling time of a supply current after an event (power-up, enable).

The final value is the mean over a window at the end of the record; the
settling time is the last moment after the event when the current is more
than `tol` (5 %) away from it, and infinite when it is still away at the end
of the window (the circuit did not settle). A flat or missing waveform
cannot show settling and fails.
"""
import math

import numpy as np

from . import MeasurementError


def settle_time(t, i, t_event, t_final, tol=0.05):
    """Seconds from t_event until i stays within tol of its mean over t_final=(t0, t1)."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.size < 4 or t.size != i.size:
        raise MeasurementError("current waveform missing or mismatched")
    t0, t1 = t_final
    if not (t[0] <= t_event < t0 < t1 <= t[-1] * (1 + 1e-9)):
        raise MeasurementError("event and final window do not fit the record")
    window = (t >= t0) & (t <= t1)
    if window.sum() < 2:
        raise MeasurementError("no samples in the final window")
    final = float(np.mean(i[window]))
    span = (t >= t_event) & (t <= t1)
    seg = i[span]
    if np.ptp(seg) <= 1e-9 * max(abs(final), 1e-12):
        raise MeasurementError("current is flat: nothing settles")
    if final == 0.0:
        raise MeasurementError("final current is zero")
    outside = np.abs(seg - final) > tol * abs(final)
    if not outside.any():
        return 0.0, final
    last = np.nonzero(outside)[0][-1]
    times = t[span]
    if last + 1 >= times.size:
        return math.inf, final
    return float(times[last + 1] - t_event), final


def startup_figure(ramp, enable, i_dead, match=0.02):
    """settle_us for the start-up row from (settle_s, final_A) after ramp and after enable.

    Reads 1000 when either current did not settle within its record, when
    the settled current is under i_dead (a dead bias draws microamps, so
    i_dead is a small fraction of the live current), or when the two settled
    currents differ by more than `match` (a bias that did not start, or did
    not restart after enable).
    """
    (s_ramp, i_ramp), (s_en, i_en) = ramp, enable
    if i_dead <= 0:
        raise MeasurementError("dead-bias threshold must be positive")
    if math.isinf(s_ramp) or math.isinf(s_en):
        return 1000.0
    if min(abs(i_ramp), abs(i_en)) < i_dead:
        return 1000.0
    if abs(i_ramp - i_en) > match * max(abs(i_ramp), abs(i_en)):
        return 1000.0
    return max(s_ramp, s_en) * 1e6
