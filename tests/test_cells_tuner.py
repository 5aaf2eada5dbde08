import subprocess
import sys

from iwadcc.corners import ROOT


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
