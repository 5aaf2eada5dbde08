import subprocess
import sys

import pytest

from iwadcc.corners import ROOT
from iwadcc.spice import printed


def run_bench(name, *arguments):
    result = subprocess.run(
        [sys.executable, "-m", f"benches.cells.{name}", "--corner", "tt", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=1800,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return printed(result.stdout)


def test_div2_toggles_from_every_start():
    figures = run_bench("div2")
    counts = [value for key, value in figures.items() if key.startswith("count_")]
    assert len(counts) == 12 and set(counts) == {2}
    assert figures["toggle_max_ghz"] >= 6.8


@pytest.mark.parametrize("n_div", [22, 24, 26])
def test_counter_counts_and_every_state_arrives(n_div):
    figures = run_bench("counter", "--ratios", str(n_div))
    assert figures[f"n{n_div}_count_min"] == figures[f"n{n_div}_count_max"] == n_div
    assert figures[f"n{n_div}_cycle_length"] == n_div // 2
    assert figures[f"n{n_div}_never_reach"] == 0
    assert figures[f"n{n_div}_table_misses"] == figures[f"n{n_div}_start_not_held"] == 0
    assert figures[f"n{n_div}_later_step_misses"] == 0
    assert figures[f"n{n_div}_reach_max_input_periods"] == 14


def test_divider_delay_and_power():
    figures = run_bench("divider", "--skip", "sweep")
    assert 0 < figures["delay_ps"] < 1e3 / figures["input_ghz"]
    assert figures["power_uw"] > 0 and figures["transistors"] > 100
