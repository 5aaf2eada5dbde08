import subprocess
import sys

import pytest

from benches.cells import dcc_tuner
from iwadcc.corners import ROOT
from iwadcc.measure import MeasureError


def run_bench(*args):
    return subprocess.run(
        [sys.executable, "-m", *args, "--corner", "tt"], cwd=ROOT, capture_output=True, text=True, timeout=600
    )


def test_tuner_quick_scale_at_tt():
    result = run_bench("benches.cells.dcc_tuner", "--quick", "--folder", "dcc_tuner_test")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line and not line.startswith("#"))}
    # no code of the scale parks clk_out with a 50% tap, and each side moves the duty one way
    assert figures["codes_stopped"] == 0
    assert figures["first_parked_tn"] == figures["first_parked_tp"] == -1
    assert figures["monotonic"] == 1
    assert figures["duty_tn_range2_end_pct"] > figures["duty_tn_range1_end_pct"] > figures["duty_mid_pct"]
    assert figures["duty_mid_pct"] > figures["duty_tp_range1_end_pct"] > figures["duty_tp_range2_end_pct"]
    assert 0 < figures["step_near50_pct"] <= 0.25
    # the full scale covers a 40% and a 60% tap with 3% of the period left for the detector's offset (3 sigma)
    assert figures["duty_mid_pct"] - figures["duty_tp_range2_end_pct"] >= figures["duty_in40_pct"] - 50 + 3
    assert figures["duty_tn_range2_end_pct"] - figures["duty_mid_pct"] >= 50 - figures["duty_in60_pct"] + 3


def test_outbuf_edges_into_its_load_at_tt():
    result = run_bench("benches.cells.outbuf")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    # edges under 20 ps into 20 fF keep the sampling instant sharp, and the two delays within 1 ps
    assert 0 < figures["edge_rise_ps"] < 20 and 0 < figures["edge_fall_ps"] < 20
    assert abs(figures["delay_skew_ps"]) < 1.0


def reach_case(tap, zero, top_n, top_p, **codes):
    """Reach results of one tap: each setting's clk_out duty, or 'high' or 'low' where it parks."""
    def result(value):
        if isinstance(value, str):
            level = float(value == "high")
            return {"stopped": True, "tap_stopped": False, "tap_duty": tap, "duty": level, "duty_clk_out": level}
        return {"stopped": False, "tap_stopped": False, "tap_duty": tap, "duty": value, "duty_clk_out": value}
    return {"zero": result(zero), "top_n": result(top_n), "top_p": result(top_p),
            **{name: result(value) for name, value in codes.items()}}


def reach_table(cases):
    runs, results = [], []
    for high, settings in cases.items():
        for name, result in settings.items():
            runs.append({"high": high, "setting": name})
            results.append(result)
    return runs, results, tuple(cases)


def test_reach_counts_a_running_tap_parked_at_code_0_as_beyond_the_reach():
    stopped = reach_case(float("nan"), "low", "high", "low")
    stopped["zero"]["tap_stopped"] = True
    cases = {
        0.05: stopped,
        0.06: reach_case(0.02, "high", "high", "low", n4="high", p4=0.36),
        0.10: reach_case(0.07, 0.43, "high", "low"),
        0.50: reach_case(0.50, 0.50, 0.60, 0.40),
        0.88: reach_case(0.93, 0.40, 0.45, 0.30),
        0.92: reach_case(0.98, "low", "high", "low", n4="high", p4="low"),
    }
    figures = dcc_tuner.reach_figures(*reach_table(cases))
    assert figures["tap_running_low_pct"] == pytest.approx(2.0) and figures["tap_running_high_pct"] == pytest.approx(98.0)
    assert figures["reach_low_tap_pct"] == pytest.approx(7.0) and figures["reach_high_tap_pct"] == pytest.approx(50.0)
    # two taps parked at code 0 and one whose correcting side's full scale stays short of 50%
    assert figures["running_taps_beyond_reach"] == 3 and figures["running_taps_parked_at_zero"] == 2
    assert figures["beyond_low_tap_pct"] == pytest.approx(2.0) and figures["beyond_high_tap_pct"] == pytest.approx(93.0)
    assert figures["parked_taps_restarted"] == 1
    assert figures["taps_in_reach_parked_at_a_top"] == 1
    with pytest.raises(MeasureError):
        dcc_tuner.reach_figures(*reach_table({0.05: stopped}))


def test_reach_runs_take_the_side_codes_on_either_side():
    runs = dcc_tuner.reach_runs(6.5e9, (0.1, 0.9), 135, (4, 64))
    assert [run["setting"] for run in runs[:7]] == ["zero", "top_n", "top_p", "n4", "p4", "n64", "p64"]
    assert len(runs) == 14 and {run["high"] for run in runs} == {0.1, 0.9}
    assert (runs[3]["tn"], runs[3]["tp"], runs[4]["tn"], runs[4]["tp"]) == (4, 0, 0, 4)
    assert (runs[5]["rn"], runs[5]["tn"], runs[6]["rp"], runs[6]["tp"]) == (1, 0, 1, 0)
