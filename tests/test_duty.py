import numpy as np
import pytest

from iwadcc.duty import (
    search_reach,
    Calibration,
    capped_pulse,
    code_steps,
    decode_trace,
    delays,
    is_monotonic,
    largest_step_near,
    pulse_width_difference,
    running_duty,
    scale_code,
    transition_times,
    tuner_setting,
)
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


def test_pulse_width_difference_sign_and_size():
    period = 160e-12
    time, value = trapezoid(period, 0.55 * period, 10e-12, 10e-12, 3e-9)
    assert pulse_width_difference(time, value, 0.35, period) == pytest.approx(0.10, abs=0.003)
    assert pulse_width_difference(time, 0.7 - value, 0.35, period) == pytest.approx(-0.10, abs=0.003)


def test_pulse_width_difference_needs_whole_pulses():
    period = 160e-12
    time, value = trapezoid(period, 0.5 * period, 10e-12, 10e-12, 0.3e-9)
    with pytest.raises(MeasureError):
        pulse_width_difference(time, value, 0.35, period)
    with pytest.raises(MeasureError):
        pulse_width_difference(time, np.full_like(time, 0.7), 0.35, period)


def steps(edges, values, span, step=10e-12):
    """A logic line: VALUES[k] from 50 ps after EDGES[k]."""
    time = np.arange(0.0, span, step)
    value = np.zeros_like(time)
    for edge, level in zip(edges, values):
        value[time >= edge + 50e-12] = 0.7 * level
    return time, value


def test_decode_trace_reads_codes_after_and_decisions_before_each_edge():
    edges = [1e-9, 5e-9]
    signals = {}
    for name in [f"r{i}" for i in range(5)] + [f"tn{i}" for i in range(6)] + [f"tp{i}" for i in range(6)]:
        signals[name] = np.zeros(1000)
    time, signals["tn3"] = steps(edges, [1, 0], 10e-9)
    _, signals["tp0"] = steps(edges, [0, 1], 10e-9)
    _, signals["r4"] = steps(edges, [1, 1], 10e-9)
    for name in ("rp", "rn", "swap", "cal_en", "done", "busy", "duty_low", "duty_high", "both_high"):
        signals[name] = np.zeros_like(time)
    # dec rises between the edges, so the first edge reads 0 and the second 1
    signals["dec"] = np.where(time > 3e-9, 0.7, 0.0)
    signals = {name: value if value.shape == time.shape else np.zeros_like(time) for name, value in signals.items()}
    trace = decode_trace(time, signals, edges, 0.35)
    assert [(state["tn"], state["tp"], state["r"]) for state in trace] == [(8, 0, 16), (0, 1, 16)]
    assert [state["dec"] for state in trace] == [0, 1]


def test_decode_trace_fails_on_a_missing_line_or_short_trace():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        decode_trace(time, {"dec": time}, [1e-9], 0.35)
    names = [f"r{i}" for i in range(5)] + [f"tn{i}" for i in range(6)] + [f"tp{i}" for i in range(6)]
    names += ["rp", "rn", "swap", "cal_en", "done", "busy", "duty_low", "duty_high", "dec", "both_high"]
    with pytest.raises(MeasureError):
        decode_trace(time, {name: np.zeros(100) for name in names}, [9.5e-9], 0.35)


def blank_trace(length):
    keys = ("r", "tn", "tp", "range", "rp", "rn", "swap", "cal_en", "done", "busy", "duty_low", "duty_high", "dec",
            "both_high")
    return [{key: 0 for key in keys} for _ in range(length)]


def calibration_trace(searches, final=0, before=(0, 0)):
    """Start on edge 2. Each search: whether it first sees the duty high (P side), its last trial on its side's
    scale and whether the last decision kept it; BEFORE holds each search's trial a stage earlier; FINAL is the
    applied code."""
    trace = blank_trace(28)
    for edge in range(2, 27):
        trace[edge]["cal_en"] = 1
    duty_start = 2 + 1 + 5 + 1
    for search, (high, trial, kept) in enumerate(searches):
        trace[duty_start + search]["swap"] = search
        trace[duty_start + search + 1]["dec"] = high ^ search
        state = trace[duty_start + 16 + search]
        state["swap"] = search
        state.update(tuner_setting(-trial if high else trial))
        trace[duty_start + 14 + search].update(tuner_setting(-before[search] if high else before[search]))
        trace[duty_start + 17 + search]["dec"] = (high if kept else 1 - high) ^ search
    trace[27]["done"] = 1
    trace[27].update(tuner_setting(final))
    return trace


def test_calibration_codes_in_both_swap_states():
    calibration = Calibration.from_trace(calibration_trace([(1, 21, True), (1, 25, False)], -22), 2)
    assert (calibration.code_a, calibration.code_b, calibration.final) == (-21, -24, -22)
    calibration = Calibration.from_trace(calibration_trace([(0, 9, False), (1, 3, True)], 3), 2)
    assert (calibration.code_a, calibration.code_b, calibration.final) == (8, -3, 3)


def test_calibration_codes_on_both_range_legs():
    calibration = Calibration.from_trace(calibration_trace([(0, 133, True), (1, 135, True)], -1), 2)
    assert (calibration.code_a, calibration.code_b, calibration.final) == (133, -135, -1)
    calibration = Calibration.from_trace(calibration_trace([(0, 65, False), (0, 129, True)], 97), 2)
    assert (calibration.code_a, calibration.code_b, calibration.final) == (64, 129, 97)


def test_calibration_holds_the_top_through_its_repeated_trials():
    # a search that holds the top tries it again at every later stage, so a last decision against it keeps it
    calibration = Calibration.from_trace(calibration_trace([(0, 135, False), (1, 135, False)], 0, (135, 135)), 2)
    assert (calibration.code_a, calibration.code_b) == (135, -135)
    # a search below the top tries the top once, at its last stage
    calibration = Calibration.from_trace(calibration_trace([(0, 135, False), (1, 135, True)], 0, (134, 134)), 2)
    assert (calibration.code_a, calibration.code_b) == (134, -135)


def test_calibration_fails_without_done_or_with_cal_en_left_high():
    searches = [(1, 21, True), (1, 25, False)]
    trace = calibration_trace(searches)
    trace[27]["done"] = 0
    with pytest.raises(MeasureError):
        Calibration.from_trace(trace, 2)
    trace = calibration_trace(searches)
    trace[27]["cal_en"] = 1
    with pytest.raises(MeasureError):
        Calibration.from_trace(trace, 2)
    with pytest.raises(MeasureError):
        Calibration.from_trace(blank_trace(10), 2)


def test_tuner_setting_round_trip_and_leg_b_lines():
    for code in range(-135, 136):
        assert scale_code(**tuner_setting(code)) == code
    assert tuner_setting(130) == {"tn": 2, "tp": 32, "rn": 1, "rp": 0}
    assert tuner_setting(-135) == {"tn": 32, "tp": 7, "rn": 0, "rp": 1}
    assert tuner_setting(-70) == {"tn": 0, "tp": 6, "rn": 0, "rp": 1}


def test_tuner_setting_refuses_codes_off_the_scale():
    with pytest.raises(MeasureError):
        tuner_setting(136)
    with pytest.raises(MeasureError):
        tuner_setting(-136)
    with pytest.raises(MeasureError):
        scale_code(8, 32, 1, 0)
    with pytest.raises(MeasureError):
        scale_code(1, 0, 1, 1)
    with pytest.raises(MeasureError):
        scale_code(3, 5, 1, 0)
    with pytest.raises(MeasureError):
        scale_code(3, 5, 0, 0)


def test_capped_pulse_keeps_its_shape_at_any_duty():
    period = 153.8e-12
    assert capped_pulse(0.5, period, 15e-12) == pytest.approx((15e-12, 0.5 * period - 15e-12))
    ramp, top = capped_pulse(0.08, period, 15e-12)
    assert ramp == pytest.approx(0.04 * period) and top == pytest.approx(0.04 * period)
    ramp, top = capped_pulse(0.95, period, 15e-12)
    assert ramp == pytest.approx(0.025 * period) and period - top - 2 * ramp == pytest.approx(0.025 * period)
    for duty in (0.0, 1.0, -0.1):
        with pytest.raises(MeasureError):
            capped_pulse(duty, period, 15e-12)


def test_running_duty_reads_a_clock_and_fails_on_a_stopped_one():
    period = 160e-12
    time, value = trapezoid(period, 0.3 * period, 10e-12, 20e-12, 2e-9)
    assert running_duty(time, value, 0.35) == pytest.approx(0.3 + 5e-12 / period, abs=0.003)
    assert running_duty(time, 0.7 - value, 0.35) == pytest.approx(0.7 - 5e-12 / period, abs=0.003)
    with pytest.raises(MeasureError):
        running_duty(time, np.full_like(time, 0.7), 0.35)
    with pytest.raises(MeasureError):
        running_duty(time[:300], value[:300], 0.35)


def test_search_reach_takes_the_largest_end_and_the_offset_of_each_pair():
    pairs = [(-20, -90, -55), (30, 10, 20), (100, 120, 110)]
    reach = search_reach(pairs)
    assert reach["search_code_max"] == 120 and reach["search_top_margin_codes"] == 15
    # half gaps of 35, 10 and -10 codes
    assert reach["offset_codes_rms"] == pytest.approx(np.sqrt((35 ** 2 + 10 ** 2 + 10 ** 2) / 3))
    assert reach["needed_codes"] == pytest.approx(110 + 3 * reach["offset_codes_rms"])
    assert reach["needed_top_margin_codes"] == pytest.approx(135 - reach["needed_codes"])
    assert search_reach(pairs[::-1]) == reach
    assert search_reach([(-120, -100, -110)])["search_code_max"] == 120


def test_search_reach_fails_on_no_pairs_or_codes_off_the_scale():
    for pairs in ([], [(1, 2)], [(140, 120, 130)], [("x", 1, 2)]):
        with pytest.raises(MeasureError):
            search_reach(pairs)
