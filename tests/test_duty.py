import numpy as np
import pytest

from iwadcc.duty import code_steps, delays, is_monotonic, largest_step_near, transition_times
from iwadcc.measure import MeasureError


def trapezoid(period, high, rise, fall, span, delay=0.0, step=0.1e-12):
    time = np.arange(0.0, span, step)
    local = (time - delay) % period
    up = np.clip(local / rise, 0, 1)
    down = np.clip((local - high) / fall, 0, 1)
    return time, 0.7 * (up - down)


def test_transition_times_known_and_not_swapped():
    time, value = trapezoid(200e-12, 100e-12, 20e-12, 40e-12, 2e-9)
    rise = transition_times(time, value, 0.07, 0.63, "rise")
    fall = transition_times(time, value, 0.07, 0.63, "fall")
    assert np.median(rise) == pytest.approx(16e-12, rel=0.02)
    assert np.median(fall) == pytest.approx(32e-12, rel=0.02)


def test_transition_times_rejects_bad_levels_and_flat_input():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        transition_times(time, np.zeros(100), 0.63, 0.07)
    with pytest.raises(MeasureError):
        transition_times(time, np.zeros(100), 0.07, 0.63)


def test_delays_known_in_both_orders():
    time, source = trapezoid(200e-12, 100e-12, 10e-12, 10e-12, 2e-9)
    _, target = trapezoid(200e-12, 100e-12, 10e-12, 10e-12, 2e-9, delay=15e-12)
    assert np.median(delays(time, source, target, 0.35)) == pytest.approx(15e-12, abs=0.2e-12)
    assert np.median(delays(time, target, source, 0.35)) == pytest.approx(185e-12, abs=0.2e-12)
    rise_to_fall = delays(time, source, target, 0.35, "rise", "fall")
    assert np.median(rise_to_fall) == pytest.approx(115e-12, abs=0.2e-12)


def test_largest_step_picks_the_step_near_center():
    duties = [0.30, 0.40, 0.490, 0.497, 0.501, 0.503, 0.509, 0.60]
    assert largest_step_near(duties, window=0.005) == pytest.approx(0.007)
    assert largest_step_near(duties[::-1], window=0.005) == pytest.approx(0.007)
    assert largest_step_near(duties, window=0.2) == pytest.approx(0.1)


def test_steps_fail_on_garbled_input():
    with pytest.raises(MeasureError):
        code_steps([0.5])
    with pytest.raises(MeasureError):
        code_steps([0.5, float("nan")])
    with pytest.raises(MeasureError):
        largest_step_near([0.2, 0.3], window=0.05)


def test_monotonic():
    assert is_monotonic([0.3, 0.4, 0.4, 0.5])
    assert is_monotonic([0.5, 0.4, 0.3])
    assert not is_monotonic([0.3, 0.5, 0.4])
