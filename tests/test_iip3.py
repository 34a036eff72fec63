import math

import numpy as np
import pytest

from elm import MeasurementError
from elm.iip3 import (available_power_dbm, emf_for_power, im3_frequencies, iip3_sides,
                      iip3_two_levels, tone_amplitudes)

WINDOW = 200e-9            # 5 MHz bins: 490, 500, 510, 520 MHz all on bins
R_S = 50.0


def cubic_record(a_pin, f1, f2, a1, a3, b3=None, n=40000, t_stop=300e-9):
    """Output of y = a1 x + a3 x^3 (+ an extra b3 on the upper product) for two tones."""
    t = np.linspace(0.0, t_stop, n)
    x = a_pin * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    y = a1 * x + a3 * x ** 3
    if b3 is not None:
        lo, hi = sorted((f1, f2))
        y = y + b3 * np.cos(2 * np.pi * (2 * hi - lo) * t)
    return t, y


def measure(a_pin, f1, f2, a1, a3, b3=None):
    t, y = cubic_record(a_pin, f1, f2, a1, a3, b3)
    lo, hi = sorted((f1, f2))
    im_lo, im_hi = im3_frequencies(f1, f2)
    amps = tone_amplitudes(t, y, [lo, hi, im_lo, im_hi], WINDOW)
    return dict(zip(["lo", "hi", "im_lo", "im_hi"], amps))


def theory_iip3_dbm(a1, a3):
    """Input amplitude at the intercept, sqrt(4/3 |a1/a3|), as power at the matched pin."""
    a_ip3 = math.sqrt(4.0 / 3.0 * abs(a1 / a3))
    return 10 * math.log10(a_ip3 ** 2 / (2 * R_S) / 1e-3)


def pin_power_dbm(a_pin):
    """Power per tone of a pin amplitude a_pin on a matched 50 ohm pin (= available power)."""
    return 10 * math.log10(a_pin ** 2 / (2 * R_S) / 1e-3)


@pytest.mark.parametrize("tones", [(500e6, 510e6), (510e6, 500e6)])
@pytest.mark.parametrize("a3", [-2.0, 2.0])
def test_cubic_gives_its_known_iip3_in_both_orders(tones, a3):
    a1 = 10.0
    f1, f2 = tones
    levels = []
    for a_pin in (0.002, 0.004):                      # two levels 6 dB apart
        levels.append((pin_power_dbm(a_pin), measure(a_pin, f1, f2, a1, a3)))
    iip3, slopes = iip3_two_levels(levels)
    assert iip3 == pytest.approx(theory_iip3_dbm(a1, a3), abs=0.05)
    for s in slopes.values():
        assert s == pytest.approx(3.0, abs=0.05)


def test_fundamental_amplitude_is_not_off_by_two():
    t, y = cubic_record(0.01, 500e6, 510e6, 3.0, 0.0)
    amps = tone_amplitudes(t, y, [500e6, 510e6], WINDOW)
    assert amps == pytest.approx([0.03, 0.03], rel=1e-3)


@pytest.mark.parametrize("worse_upper", [True, False])
def test_worse_side_is_picked_in_both_orders(worse_upper):
    # unequal sides: the worse (lower IIP3) side must be reported either way
    a = dict(lo=1.0, hi=1.0, im_lo=1e-3, im_hi=1e-2)
    if not worse_upper:
        a = dict(lo=1.0, hi=1.0, im_lo=1e-2, im_hi=1e-3)
    lower, upper = iip3_sides(-30.0, a["lo"], a["hi"], a["im_lo"], a["im_hi"])
    assert (lower, upper) == (pytest.approx(0.0 if worse_upper else -10.0),
                              pytest.approx(-10.0 if worse_upper else 0.0))
    levels = [(-30.0, a), (-24.0, {k: (v * 10 ** (18 / 20) if k.startswith("im") else v * 2)
                                    for k, v in a.items()})]
    iip3, _ = iip3_two_levels(levels)
    assert iip3 == pytest.approx(-10.0)
    iip3_rev, _ = iip3_two_levels(list(reversed(levels)))
    assert iip3_rev == pytest.approx(-10.0)


def test_slope_off_three_is_a_miss():
    # a fixed spur on the upper product does not grow 3 dB/dB: a miss, not a figure
    levels = []
    for a_pin in (0.002, 0.004):
        levels.append((pin_power_dbm(a_pin), measure(a_pin, 500e6, 510e6, 10.0, -2.0, b3=1e-3)))
    with pytest.raises(MeasurementError, match="slope"):
        iip3_two_levels(levels)


def test_off_bin_and_short_records_fail():
    t, y = cubic_record(0.01, 500e6, 510e6, 1.0, 0.0)
    with pytest.raises(MeasurementError):
        tone_amplitudes(t, y, [502e6], WINDOW)
    with pytest.raises(MeasurementError):
        tone_amplitudes(t[:10], y[:10], [500e6], WINDOW)
    with pytest.raises(MeasurementError):
        tone_amplitudes(t, y, [500e6], 1e-6)
    with pytest.raises(MeasurementError):
        iip3_sides(-30, 1.0, 1.0, 0.0, 1e-3)


def test_available_power():
    # 1 V peak EMF behind 50 ohm: 1/(8*50) W = 2.5 mW = 3.98 dBm
    assert available_power_dbm(1.0) == pytest.approx(3.979, abs=1e-3)
    assert emf_for_power(available_power_dbm(0.3)) == pytest.approx(0.3)
    assert available_power_dbm(2 * emf_for_power(-30)) == pytest.approx(-30 + 6.0206, abs=1e-3)


@pytest.mark.parametrize("step", [10e-12, 40e-12, 80e-12])
def test_known_iip3_at_the_bench_step(step):
    # records sampled as coarsely as the iip3 bench's transient (40 ps) and twice that, with
    # the products as far under the tones as in the bench (IIP3 -10 dBm, tones at -40 and
    # -34 dBm: about 60 and 48 dB under)
    a1 = 10.0
    a3 = -a1 * 4.0 / 3.0 / 0.1 ** 2           # intercept at 0.1 V on the pin: -10 dBm
    n = int(round(300e-9 / step)) + 1
    levels = []
    for p_dbm in (-40.0, -34.0):
        a_pin = math.sqrt(2 * R_S * 1e-3 * 10 ** (p_dbm / 10))
        t, y = cubic_record(a_pin, 500e6, 510e6, a1, a3, n=n)
        amps = tone_amplitudes(t, y, [500e6, 510e6, 490e6, 520e6], WINDOW)
        levels.append((p_dbm, dict(zip(["lo", "hi", "im_lo", "im_hi"], amps))))
    iip3, slopes = iip3_two_levels(levels)
    assert theory_iip3_dbm(a1, a3) == pytest.approx(-10.0, abs=1e-9)
    assert iip3 == pytest.approx(-10.0, abs=0.05)
    for s in slopes.values():
        assert s == pytest.approx(3.0, abs=0.05)


def test_neighbouring_bins_fail():
    # a 100 ns window puts 490, 500, 510 and 520 MHz on neighbouring bins, which the Hann
    # window mixes: a miss, not a figure, in either order; 200 ns gives them a bin between
    t, y = cubic_record(0.01, 500e6, 510e6, 3.0, -1.0)
    with pytest.raises(MeasurementError, match="neighbours"):
        tone_amplitudes(t, y, [490e6, 500e6, 510e6, 520e6], 100e-9)
    with pytest.raises(MeasurementError, match="neighbours"):
        tone_amplitudes(t, y, [510e6, 500e6], 100e-9)
    assert tone_amplitudes(t, y, [510e6, 500e6], WINDOW) == pytest.approx([0.03, 0.03], rel=1e-2)
