import subprocess
import sys

import numpy as np
import pytest

from benches.cells.counter import start_nodes, state_node
from benches.cells.divider import rise_spans
from iwadcc.corners import ROOT
from iwadcc.measure import MeasureError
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
    # from reset, div first rises a whole counter cycle after the release
    assert figures[f"n{n_div}_first_div_after_release_half_cycles"] == n_div // 2


def test_divider_delay_power_and_output_skew():
    figures = run_bench("divider", "--skip", "sweep")
    assert 0 < figures["delay_ps"] < 1e3 / figures["input_ghz"]
    assert figures["power_uw"] > 0 and figures["transistors"] > 100
    assert abs(figures["div_divb_skew_ps"]) < 1 and abs(figures["div_divb_skew_fall_ps"]) < 1.5
    assert 2 < figures["q3_rise_30_70_ps"] < 20
    # the first div edge after a release comes a divider period after it, within two input periods
    assert abs(figures["first_edge_ns"] - figures["divider_period_ns"]) < 2 / figures["input_ghz"]
    assert 0 <= figures["lead_edges"] <= 2


def test_q3_rises_are_timed_from_their_own_low_crossing():
    time = np.arange(0, 100e-12, 0.1e-12)
    # a 10 ps rise at 20 ps, a sag below the high level and a recovery, a fall and a 4 ps rise at 70 ps
    wave = np.interp(time, [0, 15e-12, 25e-12, 40e-12, 45e-12, 50e-12, 55e-12, 60e-12, 68e-12, 72e-12, 100e-12],
                     [0, 0, 0.7, 0.7, 0.45, 0.7, 0.7, 0, 0, 0.7, 0.7])
    spans = rise_spans(time, wave, 0.3 * 0.7, 0.7 * 0.7)
    assert spans * 1e12 == pytest.approx([4.0, 1.6], abs=0.05)
    with pytest.raises(MeasureError):
        rise_spans(time, np.zeros_like(time), 0.21, 0.49)


def test_q3_is_named_in_the_divider_and_the_other_flops_in_the_counter():
    assert state_node("xdivider", "q3") == "xdivider.q3"
    assert state_node("xd5", "q2") == "xd5.xcounter.q2"


def test_a_start_holds_the_output_stage_at_the_level_of_q3():
    for state, q3 in ((0b0001000, 1), (0b0000111, 0)):
        nodes = dict(start_nodes(state, 26, 0.7, "_5"))
        assert nodes["xd5.q3"] == pytest.approx(0.7 * q3)
        assert nodes["xd5.xdivout.a"] == nodes["xd5.xdivout.f"] == pytest.approx(0.7 * (1 - q3))
        assert nodes["xd5.xdivout.e"] == nodes["div_5"] == pytest.approx(0.7 * q3)
        assert nodes["divb_5"] == pytest.approx(0.7 * (1 - q3))
