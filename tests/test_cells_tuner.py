import subprocess
import sys

from iwadcc.corners import ROOT


def run_bench(*args):
    return subprocess.run(
        [sys.executable, "-m", *args, "--corner", "tt"], cwd=ROOT, capture_output=True, text=True, timeout=600
    )


def test_tuner_quick_moves_the_duty_each_way_over_three_ranges_at_tt():
    result = run_bench("benches.cells.dcc_tuner", "--quick", "--folder", "dcc_tuner_test")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line and not line.startswith("#"))}
    # a parked output counts as 0 or 100%, so the two sides stay monotonic up to their tops
    assert figures["monotonic"] == 1
    assert figures["duty_tn_range2_end_pct"] >= figures["duty_tn_range1_end_pct"] > figures["duty_mid_pct"]
    assert figures["duty_mid_pct"] > figures["duty_tp_range1_end_pct"] >= figures["duty_tp_range2_end_pct"]
    # only the top codes of range 2 may park clk_out
    assert figures["codes_stopped"] <= 4


def test_outbuf_edges_into_its_load_at_tt():
    result = run_bench("benches.cells.outbuf")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    # edges under 20 ps into 20 fF keep the sampling instant sharp, and the two delays within 1 ps
    assert 0 < figures["edge_rise_ps"] < 20 and 0 < figures["edge_fall_ps"] < 20
    assert abs(figures["delay_skew_ps"]) < 1.0
