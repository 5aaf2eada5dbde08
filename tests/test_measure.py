import numpy as np
import pytest

from iwadcc.measure import MeasureError, crossings, duty, even_frequency, frequency, pulse_widths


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


def alternating(first, second, count, start=1e-9):
    periods = np.resize([first, second], count)
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_even_frequency_on_alternating_periods():
    # the divide-by-2 loads alternate periods: 166.23 and 167.20 ps (ff)
    mean = (166.23e-12 + 167.20e-12) / 2
    for first, second in ((166.23e-12, 167.20e-12), (167.20e-12, 166.23e-12)):
        for count in (2, 3, 16, 17):
            edges = alternating(first, second, count)
            assert even_frequency(edges) == pytest.approx(1 / mean, rel=1e-12)
        # an odd count of three periods is off by about 1 MHz a ps of difference, which the reader avoids
        odd = 3 / (alternating(first, second, 3)[-1] - 1e-9)
        assert abs(odd - 1 / mean) > 5e6


def test_even_frequency_known_answer_and_count():
    edges = 2e-9 + np.arange(9) / 6.5e9
    assert even_frequency(edges) == pytest.approx(6.5e9, rel=1e-12)
    assert even_frequency(edges[::2]) == pytest.approx(3.25e9, rel=1e-12)
    assert even_frequency(edges, least=8) == pytest.approx(6.5e9)
    with pytest.raises(MeasureError):
        even_frequency(edges, least=10)


def test_even_frequency_refuses_garbled_edges():
    with pytest.raises(MeasureError):
        even_frequency([1e-9, 2e-9])
    with pytest.raises(MeasureError):
        even_frequency([1e-9, 2e-9, float("nan"), 4e-9])
    with pytest.raises(MeasureError):
        even_frequency([1e-9, 3e-9, 2e-9, 4e-9])
    with pytest.raises(MeasureError):
        even_frequency([])
