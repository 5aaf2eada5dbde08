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


def test_bbpd_decides_both_ways_with_a_small_offset_at_tt():
    figures = run_bench("bbpd")
    for skew in (5, 1):
        assert figures[f"div_early{skew}_early"] == 1 and figures[f"div_late{skew}_early"] == 0
    assert abs(figures["offset_ps"]) < 1
    assert "check" not in figures
