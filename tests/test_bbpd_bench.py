import numpy as np
import pytest

from benches.cells import bbpd
from iwadcc import corners, spice
from iwadcc.measure import MeasureError

CORNER = corners.corner("tt")
VDD = CORNER["vdd"]
PERIOD = bbpd.reference(CORNER)[0]


def edge(time, at, width=8e-12):
    return VDD * np.clip((time - at) / width + 0.5, 0, 1)


def waves(comparisons, calls=None):
    """refo rising 30 ps after each comparison, div SKEW ps from it, early set from the call."""
    time = np.arange(0, bbpd.read_time(CORNER, max(comparisons)) + 1e-12, 0.25e-12)
    refo = np.zeros_like(time)
    div = np.zeros_like(time)
    early = np.zeros_like(time)
    for index, skew in comparisons.items():
        at = bbpd.comparison_time(CORNER, index) + 30e-12
        window = (time > at - PERIOD / 4) & (time < at + PERIOD / 4)
        refo[window] = edge(time[window], at)
        div[window] = edge(time[window], at + skew * 1e-12)
        if calls and calls[index]:
            early[time > bbpd.comparison_time(CORNER, index) + PERIOD / 2] = VDD
        elif calls:
            early[time > bbpd.comparison_time(CORNER, index) + PERIOD / 2] = 0
    return {"time": time, "v(refo)": refo, "v(div)": div, "v(early)": early}


def test_threshold_is_midway_between_the_last_early_and_the_first_late_call():
    calls = [(-0.30, True), (0.25, False), (-0.05, True), (0.10, False)]
    assert bbpd.threshold(calls) == pytest.approx(0.025)
    assert bbpd.threshold(calls[::-1]) == pytest.approx(0.025)
    assert bbpd.threshold([(1.9, True), (2.0, False)]) == pytest.approx(1.95)


@pytest.mark.parametrize("calls", [[], [(0.1, True), (0.2, True)], [(0.1, False)], [(0.3, True), (0.2, False)],
                                   [(-0.2, True), (0.2, False)]])
def test_threshold_refuses_one_sided_crossed_or_wide_calls(calls):
    with pytest.raises(MeasureError):
        bbpd.threshold(calls)


def test_comparison_skews_reads_the_pin_skew_and_the_call_the_logic_reads():
    data = waves({1: -1.5, 2: 2.0}, calls={1: True, 2: False})
    found = bbpd.comparison_skews(CORNER, data, [1, 2])
    assert found[0][0] == pytest.approx(-1.5, abs=0.01) and found[0][1] is True
    assert found[1][0] == pytest.approx(2.0, abs=0.01) and found[1][1] is False


def test_comparison_skews_refuses_a_missing_edge_or_a_call_between_levels():
    data = waves({1: 0.5}, calls={1: True})
    data["v(div)"][:] = 0
    with pytest.raises(MeasureError):
        bbpd.comparison_skews(CORNER, data, [1])
    data = waves({1: 0.5}, calls={1: True})
    data["v(early)"][:] = VDD / 2
    with pytest.raises(MeasureError):
        bbpd.comparison_skews(CORNER, data, [1])


def test_thresholds_follow_each_previous_call_and_check_the_steered_skews():
    skews = {1: -0.4, 3: 0.05, 5: -0.1, 7: 0.4, 9: 0.55}
    calls = {1: True, 3: False, 5: True, 7: True, 9: False}
    data = waves(skews, calls)
    log = "\n".join(["test s1 early 1 -0.4", "test s1 early 3 0.05", "test s1 early 5 -0.1",
                     "test s1 late 7 0.4", "test s1 late 9 0.55", "test s2 late 3 9.0"])
    assert bbpd.thresholds(CORNER, log, data, "s1") == pytest.approx((-0.025, 0.475), abs=0.01)
    with pytest.raises(MeasureError, match="steered"):
        bbpd.thresholds(CORNER, log.replace("early 3 0.05", "early 3 0.25"), data, "s1")
    with pytest.raises(MeasureError, match="previous call late"):
        bbpd.thresholds(CORNER, "\n".join(log.splitlines()[:3]), data, "s1")


def test_the_pause_reports_of_a_stopped_run_are_not_faults(monkeypatch, tmp_path):
    def failing(deck, folder, timeout, log_name):
        raise spice.SimulationError("ngspice failed")

    monkeypatch.setattr(spice, "run", failing)
    log = tmp_path / "deck.log"
    log.write_text(f"doAnalyses: pause requested\ntran simulation interrupted\nsimulation interrupted\n{bbpd.DONE}\n")
    assert bbpd.DONE in bbpd.run("deck", tmp_path, 10, "deck")
    log.write_text(f"simulation interrupted\nError: no such vector v(early)\n{bbpd.DONE}\n")
    with pytest.raises(spice.SimulationError):
        bbpd.run("deck", tmp_path, 10, "deck")
    log.write_text("simulation interrupted\n")
    with pytest.raises(spice.SimulationError):
        bbpd.run("deck", tmp_path, 10, "deck")


def test_the_deck_drives_the_detector_from_the_loop_reference_and_the_divider_output():
    lines = bbpd.circuit_lines(CORNER, 3)
    text = "\n".join(lines)
    assert "xbuf vdd 0 ref refo refob refbuf" in text and "xdivout vdd 0 q3 div divb divout" in text
    assert "rsource ref_source ref {50*res_scale}" in text and "vref ref_source 0 pwl(" in text
    assert "nrefo_load_p refo_load refo vdd vdd pmos_lvt l=20n nfin=1" in text
    control = "\n".join(bbpd.search_lines(CORNER, "s1", "seed1.txt"))
    assert f"0 {2.9e-12:g}" in control and control.count("stop when time") > 2


def test_the_reference_has_the_loop_edges_on_its_periods():
    vdd = CORNER["vdd"]
    points = bbpd.reference_points(CORNER, 3)
    times = [t for t, _ in points]
    assert times == sorted(times)
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0.0 and w == vdd]
    falls = [t for (t, v), (_, w) in zip(points, points[1:]) if v == vdd and w == 0.0]
    assert len(rises) == len(falls) == 3 + 10
    assert abs(rises[1] + 12.5e-12 - bbpd.FIRST) < 1e-18
    assert abs(falls[1] - rises[1] - 2e-9) < 1e-18 and abs(rises[2] - rises[1] - 4e-9) < 1e-18
    assert points[points.index((rises[1], 0.0)) + 1][0] - rises[1] == pytest.approx(25e-12, abs=1e-18)
