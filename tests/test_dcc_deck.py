import re

import numpy as np
import pytest

from benches import dcc
from iwadcc import corners, spice
from iwadcc.measure import MeasureError


@pytest.fixture(scope="module")
def deck_text():
    return dcc.deck(corners.corner("ff"), 0.4, 0.0, 7)


def test_every_transistor_carries_a_mismatch_draw(deck_text):
    devices = [line for line in deck_text.splitlines() if line[:1] and line[:1] in "nN"]
    assert len(devices) > 150
    assert all("delvtrand={agauss(0, vth_sigma, 1)}" in line for line in devices)
    assert deck_text.splitlines()[1] == ".option seed=7"


def test_every_control_line_comes_through_a_drawn_inverter(deck_text):
    drivers = re.findall(r"^xdrv_(\w+) vdd vss (\w+)_a (\w+) drive$", deck_text, re.M)
    assert sorted(name for name, _, _ in drivers) == sorted(dcc.CONTROLS)
    assert all(name == source == line for name, source, line in drivers)
    tuner = re.search(r"^xtuner (.*) dcc_tuner$", deck_text, re.M).group(1).split()
    detector = re.search(r"^xdet (.*) dcc_detector$", deck_text, re.M).group(1).split()
    pulses = re.search(r"^xpg (.*) dcc_pulsegen$", deck_text, re.M).group(1).split()
    for line in dcc.CONTROLS:
        assert line in tuner + detector + pulses


def test_every_bridge_and_gate_delay_is_explicit(deck_text):
    models = re.findall(r"^\.model (\w+) (\w+) (.*)$", deck_text, re.M)
    kinds = {kind: rest for _, kind, rest in models}
    assert set(kinds) == {"adc_bridge", "dac_bridge", "d_inverter", "d_cosim"}
    assert "rise_delay=1e-11" in kinds["adc_bridge"] and "fall_delay=1e-11" in kinds["adc_bridge"]
    assert "t_rise=1e-11" in kinds["dac_bridge"] and "t_fall=1e-11" in kinds["dac_bridge"]
    assert "rise_delay=5e-12" in kinds["d_inverter"] and "fall_delay=5e-12" in kinds["d_inverter"]
    assert "delay=1.5e-11" in kinds["d_cosim"]


def test_the_clock_runs_at_the_corner_frequency_and_duty():
    text = dcc.deck(corners.corner("ss"), 0.6, 0.0, 1)
    period = 1 / 6.5e9
    source = re.search(r"^vtap tap_src 0 pulse\(0 \S+ 0 (\S+) (\S+) (\S+) (\S+)\)$", text, re.M)
    edge, _, high, repeat = (float(value) for value in source.groups())
    assert repeat == pytest.approx(period, rel=1e-4)
    assert (high + edge) / repeat == pytest.approx(0.6, rel=1e-3)


def test_an_unknown_corner_or_seed_fails():
    with pytest.raises(corners.CornerError):
        dcc.main(["--corner", "nokit"])
    with pytest.raises(corners.CornerError):
        dcc.main(["--corner", "tt", "--seed", "0"])


def pacer_corners(text):
    block = re.search(r"^vpace pace 0 pwl\((.*?)\n\+ \)$", text, re.M | re.S)
    assert block, "no pacer source"
    values = block.group(1).replace("\n+", " ").split()
    return [float(value) for value in values[::2]]


def test_a_larger_step_is_held_down_over_the_read_window_and_each_decision():
    corner = corners.corner("tt")
    text = dcc.deck(corner, 0.4, 0.0, 1, max_step=4e-12)
    times = np.array(pacer_corners(text)[1:])
    period = 1 / 6.5e9
    done = dcc.edge_time(dcc.DONE_EDGE, 0.0)
    stop = float(re.search(r"^\.tran 1p (\S+) 0 (\S+)$", text, re.M).group(1))
    window = times[times >= done + dcc.SETTLE - 2 * period - 1e-15]
    assert window[0] <= done + dcc.SETTLE - period and window[-1] >= stop
    assert np.diff(window).max() == pytest.approx(dcc.READ_STEP, rel=1e-3)
    for edge in range(dcc.START_EDGE, dcc.DONE_EDGE):
        decision = dcc.edge_time(edge, 0.0) + 2.5e-9
        near = times[np.abs(times - decision) < 0.25e-9]
        assert near.size >= 90 and np.diff(near).max() == pytest.approx(dcc.DECISION_STEP, rel=1e-3)
        controls = times[(times >= dcc.edge_time(edge, 0.0)) & (times <= dcc.edge_time(edge, 0.0) + 0.2e-9)]
        assert controls.size >= 40 and np.diff(controls).max() == pytest.approx(dcc.DECISION_STEP, rel=1e-3)
    assert "vpace" not in dcc.deck(corner, 0.4, 0.0, 1, max_step=dcc.READ_STEP)


def test_an_unread_case_stops_soon_after_done():
    corner = corners.corner("ss")
    done = dcc.edge_time(dcc.DONE_EDGE, 0.0)
    read = float(re.search(r"^\.tran 1p (\S+) ", dcc.deck(corner, 0.4, 0.0, 1), re.M).group(1))
    unread_text = dcc.deck(corner, 0.0, 0.0, 1, kind="stopped")
    unread = float(re.search(r"^\.tran 1p (\S+) ", unread_text, re.M).group(1))
    assert unread == pytest.approx(done + dcc.STOPPED_WAIT)
    assert read > unread
    assert max(pacer_corners(unread_text)) < done


def test_an_unread_case_first_stops_after_the_first_read():
    corner = corners.corner("tt")
    first = dcc.edge_time(dcc.FIRST_READ_EDGE, 0.0)
    text = dcc.deck(corner, 1.0, 0.0, 1, kind="stopped", last_edge=dcc.FIRST_READ_EDGE)
    stop = float(re.search(r"^\.tran 1p (\S+) ", text, re.M).group(1))
    assert stop == pytest.approx(first + dcc.STOPPED_WAIT)
    assert dcc.FIRST_READ_EDGE == dcc.START_EDGE + 2
    assert max(pacer_corners(text)) < first
    assert re.search(r"^xcmp .* dec tick decided dcc_comparator$", text, re.M)
    assert dcc.LOGIC_IN[0] == "tick"


def test_a_stopped_tap_is_a_steady_source_at_either_rail():
    corner = corners.corner("ff")
    assert re.search(r"^vtap tap_src 0 0$", dcc.deck(corner, 0.0, 0.0, 1, kind="stopped"), re.M)
    assert re.search(r"^vtap tap_src 0 0.735$", dcc.deck(corner, 1.0, 0.0, 1, kind="stopped"), re.M)
    assert dcc.STOPPED == (0.0, 1.0)


def test_a_short_pulse_keeps_its_edges_inside_it():
    text = dcc.deck(corners.corner("ss"), 0.08, 0.0, 1)
    source = re.search(r"^vtap tap_src 0 pulse\(0 \S+ 0 (\S+) (\S+) (\S+) (\S+)\)$", text, re.M)
    rise, fall, top, period = (float(value) for value in source.groups())
    assert rise == fall == pytest.approx(0.04 * period) and top == pytest.approx(0.04 * period)
    assert top + rise == pytest.approx(0.08 * period)


def test_a_stopped_tap_fails_a_case_that_asks_for_a_running_duty():
    corner = corners.corner("tt")
    time = np.linspace(0, dcc.edge_time(dcc.DONE_EDGE, 0.0) + 2e-9, 20000)
    wave = {"time": time, "v(tap)": np.full_like(time, 0.7), "v(done)": np.zeros_like(time)}
    for kind in ("trim", "extreme", "outside"):
        with pytest.raises(MeasureError, match="clock stopped"):
            dcc.analyse(corner, wave, 0.0, kind, 0.4)
    # a running tap passes on to the calibration's own checks
    period = 1 / 6.5e9
    wave["v(tap)"] = 0.7 * ((time % period) < 0.4 * period)
    with pytest.raises(MeasureError, match="done rose"):
        dcc.analyse(corner, wave, 0.0, "trim", 0.4)


def test_the_offset_case_shifts_one_comparator_input_device_and_draws_no_mismatch():
    text = dcc.deck(corners.corner("tt"), 0.5, 0.0, 1, offset=0.02)
    assert "agauss" not in text
    shifted = [line for line in text.splitlines() if "delvtrand" in line]
    # every instance of the even side's input device, and nothing else
    assert shifted and all(re.match(rf"{dcc.OFFSET_DEVICE}\d* ", line) for line in shifted)
    assert all(line.endswith(" delvtrand=0.02") for line in shifted)
    assert all(" xe ve tail " in line for line in shifted)
    netlist = "Nie1 xe ve tail vss nmos_lvt l=20n nfin=2\nNie2 xe ve tail vss nmos_lvt l=20n nfin=2\nNio1 xo vo tail vss nmos_lvt l=20n nfin=2\n"
    assert dcc.shifted(netlist, "Nie", 0.02).count("delvtrand=0.02") == 2
    assert "Nio1 xo vo tail vss nmos_lvt l=20n nfin=2\n" in dcc.shifted(netlist, "Nie", 0.02)
    with pytest.raises(spice.SimulationError):
        dcc.shifted("Nio xo vo tail vss nmos_lvt l=20n nfin=4\n", dcc.OFFSET_DEVICE, 0.02)


def ended(duty_low, duty_high, calibrated=True, clk_out_level=np.nan):
    return {"calibration": object() if calibrated else None, "duty_low": duty_low, "duty_high": duty_high,
            "clk_out_level": clk_out_level}


def test_a_stopped_case_passes_on_both_flags_with_clk_out_at_a_rail():
    assert dcc.stopped_flagged(ended(True, True, clk_out_level=0.97))
    assert dcc.stopped_flagged(ended(True, True, clk_out_level=0.02))
    assert not dcc.stopped_flagged(ended(True, True, clk_out_level=0.5))
    assert not dcc.stopped_flagged(ended(True, True, clk_out_level=np.nan))
    assert not dcc.stopped_flagged(ended(True, False, clk_out_level=0.97))
    assert not dcc.stopped_flagged(ended(False, True, clk_out_level=0.97))


def test_every_corner_has_a_running_case_on_each_side():
    for name in corners.load_corners():
        low, high = dcc.EXTREMES[name]
        assert 0 < low < 0.5 < high < 1


def test_a_running_extreme_case_reads_clk_out_after_done_as_a_trim_does():
    corner = corners.corner("tt")
    trim = float(re.search(r"^\.tran 1p (\S+) ", dcc.deck(corner, 0.4, 0.0, 1), re.M).group(1))
    extreme = float(re.search(r"^\.tran 1p (\S+) ", dcc.deck(corner, dcc.EXTREMES["tt"][0], 0.0, 1, kind="extreme"),
                              re.M).group(1))
    assert extreme == pytest.approx(trim)
    assert extreme > dcc.edge_time(dcc.DONE_EDGE, 0.0) + dcc.SETTLE


def fake_bench(monkeypatch, flags, widths=None):
    """dcc.main with each case's result made up: FLAGS maps a case kind and duty to its (duty_low, duty_high),
    WIDTHS to its signed pulse width difference."""
    def run_case(corner, duty, seed, phase, folder, max_step, kind="trim", offset=None):
        low, high = flags.get((kind, duty), (False, False))
        result = ended(low, high, calibrated=kind not in dcc.EARLY_KINDS,
                       clk_out_level=1.0 if kind in dcc.EARLY_KINDS else np.nan)
        result.update(cycles=25, tap_duty=duty if kind != "stopped" else np.nan, clk_out_duty=np.nan,
                      pw_diff=(widths or {}).get((kind, duty), np.nan), setup=np.nan, hold=np.nan)
        result["calibration"] = None
        if kind == "extreme":
            result["calibration"] = dcc.Calibration([], 9, 0, 0, 0, low, high)
        return result, 1.0

    monkeypatch.setattr(dcc, "run_case", run_case)
    monkeypatch.setattr(dcc, "ensure_library", lambda: None)


def figures_of(text):
    return {name: value for name, value in (line.split(" = ") for line in text.splitlines()
                                            if " = " in line and not line.startswith("#"))}


def beyond_cases(corner="tt"):
    low, high = dcc.OUTSIDE[corner]
    return {("stopped", 0.0): (True, True), ("stopped", 1.0): (True, True),
            ("outside", low): (True, True), ("outside", high): (True, True)}


def test_the_out_of_range_figure_needs_both_stopped_taps(monkeypatch, capsys):
    beyond = beyond_cases()
    arguments = ["--corner", "tt", "--seed", "1", "--duty", "--beyond", "--folder", "dcc_test"]
    fake_bench(monkeypatch, beyond)
    assert dcc.main(arguments) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["flag_beyond_range"] == "1"
    assert figures["outside_low_duty_low"] == figures["outside_high_duty_high"] == "1"
    for case in beyond:
        fake_bench(monkeypatch, {**beyond, case: (True, False) if case[0] == "stopped" else (False, False)})
        assert dcc.main(arguments) == 0
        assert figures_of(capsys.readouterr().out)["flag_beyond_range"] == "0"


def test_a_running_tap_beyond_the_reach_needs_the_flag_of_its_own_side(monkeypatch, capsys):
    low, high = dcc.OUTSIDE["ss"]
    arguments = ["--corner", "ss", "--seed", "1", "--duty", "--beyond", "--folder", "dcc_test"]
    for flags, expected in ((((True, False), (False, True)), "1"), (((False, True), (True, False)), "0"),
                            (((True, True), (False, False)), "0"), (((False, False), (True, True)), "0")):
        fake_bench(monkeypatch, {**beyond_cases("ss"), ("outside", low): flags[0], ("outside", high): flags[1]})
        assert dcc.main(arguments) == 0
        assert figures_of(capsys.readouterr().out)["flag_beyond_range"] == expected
    assert dcc.outside_flagged(ended(True, True), 0.05) and dcc.outside_flagged(ended(True, True), 0.95)
    assert not dcc.outside_flagged(ended(False, True), 0.05) and not dcc.outside_flagged(ended(True, False), 0.95)


def test_every_corner_has_a_running_tap_beyond_the_reach_on_each_side():
    for name in corners.load_corners():
        low, high = dcc.OUTSIDE[name]
        extreme_low, extreme_high = dcc.EXTREMES[name]
        assert 0 < low < extreme_low < 0.5 < extreme_high < high < 1


def test_a_running_tap_beyond_the_reach_stops_after_the_first_read_and_reads_clk_out_if_it_calibrates():
    corner = corners.corner("ff")
    duty = dcc.OUTSIDE["ff"][1]

    def stop_of(text):
        return float(re.search(r"^\.tran 1p (\S+) ", text, re.M).group(1))

    first = stop_of(dcc.deck(corner, duty, 0.0, 1, kind="outside", last_edge=dcc.FIRST_READ_EDGE))
    whole = stop_of(dcc.deck(corner, duty, 0.0, 1, kind="outside"))
    trim = stop_of(dcc.deck(corner, 0.4, 0.0, 1))
    assert first == pytest.approx(dcc.edge_time(dcc.FIRST_READ_EDGE, 0.0) + dcc.STOPPED_WAIT)
    assert whole == pytest.approx(trim)
    assert re.search(r"^vtap tap_src 0 pulse\(", dcc.deck(corner, duty, 0.0, 1, kind="outside"), re.M)


def test_the_running_extremes_count_their_flags_and_take_the_worst_width(monkeypatch, capsys):
    low, high = dcc.EXTREMES["tt"]
    arguments = ["--corner", "tt", "--seed", "1", "--duty", "--beyond", "--running", "--folder", "dcc_test"]
    stopped = beyond_cases()
    for widths in ({("extreme", low): -0.004, ("extreme", high): 0.002},
                   {("extreme", low): 0.002, ("extreme", high): -0.004}):
        fake_bench(monkeypatch, stopped, widths)
        assert dcc.main(arguments) == 0
        figures = figures_of(capsys.readouterr().out)
        assert (figures["extreme_flags"], figures["extreme_pw_diff_pct"]) == ("0", "0.400")
    fake_bench(monkeypatch, {**stopped, ("extreme", high): (True, False)}, {("extreme", low): 0.001,
                                                                          ("extreme", high): 0.001})
    assert dcc.main(arguments) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["extreme_flags"] == "1" and figures["flag_beyond_range"] == "1"


def test_the_running_cases_run_only_on_request(monkeypatch, capsys):
    fake_bench(monkeypatch, beyond_cases())
    assert dcc.main(["--corner", "tt", "--seed", "1", "--duty", "--beyond", "--folder", "dcc_test"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert "extreme_flags" not in figures and figures["flag_beyond_range"] == "1"
    assert not any(name.startswith("extreme_") for name in figures)
