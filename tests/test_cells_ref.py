import subprocess
import sys

from iwadcc.corners import ROOT
from iwadcc.spice import printed

VDD = 0.7


def run_bench(name):
    result = subprocess.run(
        [sys.executable, "-m", f"benches.cells.{name}", "--corner", "tt"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return printed(result.stdout)


def test_refbuf_edges_swing_and_skew_at_tt():
    figures = run_bench("refbuf")
    edges = [figures[f"{name}_{edge}_ps"] for name in ("refo", "refob") for edge in ("rise", "fall")]
    assert max(edges) < 15
    assert min(figures["refo_swing_v"], figures["refob_swing_v"]) > 0.95 * VDD
    assert 45 < figures["refo_duty_pct"] < 55
    assert abs(figures["refo_freq_mhz"] - 250) < 1
    assert max(abs(figures["skew_rise_ps"]), abs(figures["skew_fall_ps"])) < 3
    assert "check" not in figures


def test_bbpd_holds_its_call_with_a_small_offset_at_tt():
    figures = run_bench("bbpd")
    assert abs(figures["threshold_early_ps"]) < 1 and abs(figures["threshold_late_ps"]) < 1
    assert abs(figures["previous_call_shift_ps"]) < 0.2
    for previous in ("early", "late"):
        for side, called_early in (("before", 1), ("after", 0)):
            name = f"{previous}_{side}"
            assert 0.05 < abs(figures[f"{name}_from_threshold_ps"]) < 0.2
            assert figures[f"{name}_latch_early"] == figures[f"{name}_flop_early"] == called_early
            assert 0 < figures[f"{name}_resolve_ps"] < 100
    assert figures["calls_agree"] == 1
    assert "check" not in figures
