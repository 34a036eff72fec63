import numpy as np
import pytest

from elm import MeasurementError
from elm.settle import settle_time, startup_figure

T = np.linspace(0, 20e-6, 20001)


def exp_step(t0, tau, final, t=T):
    return np.where(t < t0, 0.0, final * (1 - np.exp(-(t - t0) / tau)))


def test_first_order_step_settles_in_three_tau():
    # within 5 % after ln(20) tau = 3.0 tau
    s, final = settle_time(T, exp_step(1e-6, 0.5e-6, 8e-3), 1e-6, (15e-6, 20e-6))
    assert s == pytest.approx(3.0 * 0.5e-6, rel=0.01)
    assert final == pytest.approx(8e-3, rel=1e-6)


def test_settle_counts_from_the_event_not_from_zero():
    s, _ = settle_time(T, exp_step(5e-6, 1e-6, 8e-3), 5e-6, (15e-6, 20e-6))
    assert s == pytest.approx(3.0e-6, rel=0.01)


def test_negative_current_settles_the_same():
    s, final = settle_time(T, -exp_step(1e-6, 0.5e-6, 8e-3), 1e-6, (15e-6, 20e-6))
    assert s == pytest.approx(1.5e-6, rel=0.01) and final < 0


def test_flat_or_missing_waveform_fails():
    with pytest.raises(MeasurementError):
        settle_time(T, np.full_like(T, 8e-3), 1e-6, (15e-6, 20e-6))
    with pytest.raises(MeasurementError):
        settle_time(T, np.zeros_like(T), 1e-6, (15e-6, 20e-6))
    with pytest.raises(MeasurementError):
        settle_time(np.array([]), np.array([]), 1e-6, (15e-6, 20e-6))
    with pytest.raises(MeasurementError):
        settle_time(T, exp_step(1e-6, 0.5e-6, 8e-3), 1e-6, (15e-6, 30e-6))


def test_not_settled_by_the_end_reads_infinite_and_1000():
    ramp = np.linspace(0, 1e-3, T.size)
    s, _ = settle_time(T, ramp, 1e-6, (19.99e-6, 20e-6), tol=1e-9)
    assert s == float("inf")
    assert startup_figure((s, 8e-3), (1e-6, 8e-3), 0.8e-3) == 1000.0
    assert startup_figure((1e-6, 8e-3), (s, 8e-3), 0.8e-3) == 1000.0


@pytest.mark.parametrize("order", [0, 1])
def test_startup_figure_takes_the_worse_and_flags_dead_bias(order):
    a, b = (1.0e-6, 8e-3), (2.5e-6, 8e-3)
    ramp, enable = (a, b) if order == 0 else (b, a)
    assert startup_figure(ramp, enable, 0.8e-3) == pytest.approx(2.5)
    # a bias that did not restart: settled under the dead threshold
    assert startup_figure(ramp, (0.0, 0.2e-3), 0.8e-3) == 1000.0
    # ramp and enable disagree by 3 %
    assert startup_figure((1e-6, 8e-3), (1e-6, 8.24e-3), 0.8e-3) == 1000.0
    assert startup_figure((1e-6, 8e-3), (1e-6, 8.1e-3), 0.8e-3) == pytest.approx(1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_live_low_current_is_not_dead(order):
    # design review R5: a live corner at 4.6 mA, under half of a 13.5 mA budget,
    # settles and reads its time; 0.17 mA (a dead bias at tt) reads 1000
    a, b = (2.0e-6, 4.6e-3), (3.0e-6, 4.6e-3)
    ramp, enable = (a, b) if order == 0 else (b, a)
    assert startup_figure(ramp, enable, 1.35e-3) == pytest.approx(3.0)
    dead = (4.9e-6, 0.17e-3)
    assert startup_figure(dead, dead, 1.35e-3) == 1000.0
    with pytest.raises(MeasurementError):
        startup_figure(ramp, enable, 0.0)
