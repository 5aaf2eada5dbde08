import numpy as np
import pytest

from iwadcc.measure import MeasureError
from iwadcc.pulses import control_margins, following, preceding, pulses_in, window_counts, windows


def train(starts, width, span=10.0, step=0.01):
    time = np.arange(0.0, span, step)
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = 1.0
    return time, value


def test_following_and_preceding_known_delays():
    assert following([1.0, 5.0], [2.5, 7.0]) == pytest.approx([1.5, 2.0])
    assert preceding([2.5, 7.0], [1.0, 5.0]) == pytest.approx([1.5, 2.0])
    assert np.isnan(following([8.0], [2.5])[0])
    assert np.isnan(preceding([0.5], [1.0])[0])


def test_windows_pair_each_open_with_its_close():
    assert windows([1.0, 5.0], [3.0, 4.0, 7.0]) == [(1.0, 3.0), (5.0, 7.0)]
    with pytest.raises(MeasureError):
        windows([5.0], [3.0])


def test_whole_and_cut_pulses():
    time, value = train([1.0, 3.0, 5.0], 1.0)
    whole, cut = pulses_in(time, value, 0.5, 0.5, 5.5)
    assert len(whole) == 2 and cut == 1
    assert whole[0][1] - whole[0][0] == pytest.approx(1.0, abs=0.02)


def test_window_counts_catch_a_missing_odd_pulse_and_width_sign():
    time, even = train([1.0, 3.0, 5.0], 1.2)
    _, odd = train([2.0, 4.0], 0.8)
    row = window_counts(time, even, odd, 0.5, [(0.5, 6.5)])[0]
    assert (row["even"], row["odd"]) == (3, 2)
    assert row["even_width"] - row["odd_width"] == pytest.approx(0.4, abs=0.03)
    assert row["first_even"] == pytest.approx(1.0, abs=0.01)
    assert row["last_odd"] == pytest.approx(4.8, abs=0.01)


def test_control_margins_pick_the_worst_in_either_order():
    setup, hold = control_margins([1.0, 6.0], [4.0, 9.0], start=0.0)
    assert (setup, hold) == pytest.approx((3.0, 2.0))
    setup, hold = control_margins([2.5, 8.0], [4.0, 9.0], start=0.0)
    assert (setup, hold) == pytest.approx((1.0, 4.0))


def test_control_margins_without_a_decision_fail():
    with pytest.raises(MeasureError):
        control_margins([1.0], [], start=0.0)
    with pytest.raises(MeasureError):
        control_margins([2.0, 1.0], [3.0], start=0.0)
