import numpy as np
import pytest

from iwadcc.measure import MeasureError, crossings, duty, frequency, pulse_widths


def square(freq, high_share, span, step=0.5e-12, delay=0.0):
    time = np.arange(0.0, span, step)
    phase = ((time - delay) * freq) % 1.0
    return time, np.where(phase < high_share, 0.7, 0.0)


def ramp_clock(period, high, span, edge=10e-12, step=0.25e-12):
    time = np.arange(0.0, span, step)
    local = time % period
    rise = np.clip(local / edge, 0, 1)
    fall = np.clip((local - high) / edge, 0, 1)
    return time, 0.7 * (rise - fall)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_frequency_known_answer():
    time, value = ramp_clock(1 / 6.5e9, 0.5 / 6.5e9, 5e-9)
    assert frequency(time, value, 0.35) == pytest.approx(6.5e9, rel=1e-3)


def test_duty_known_and_edges_not_swapped():
    time, value = ramp_clock(200e-12, 60e-12, 4e-9)
    assert duty(time, value, 0.35) == pytest.approx(0.30, abs=2e-3)
    time, value = ramp_clock(200e-12, 140e-12, 4e-9)
    assert duty(time, value, 0.35) == pytest.approx(0.70, abs=2e-3)


def test_pulse_widths_order():
    time, value = ramp_clock(200e-12, 80e-12, 2e-9)
    highs, lows = pulse_widths(time, value, 0.35)
    assert np.all(np.abs(highs - 80e-12) < 1e-12)
    assert np.all(np.abs(lows - 120e-12) < 1e-12)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(MeasureError):
        frequency(np.linspace(0, 1, 10), np.zeros(10), 0.35)
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "sideways")
