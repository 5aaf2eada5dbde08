import subprocess
import sys

import pytest

from iwadcc import spice
from iwadcc.corners import ROOT


def run_bench(bench):
    result = subprocess.run([sys.executable, "-m", f"benches.cells.{bench}", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = spice.printed(result.stdout)
    assert figures, result.stdout
    return figures


def test_stage_ring_at_tt():
    figures = run_bench("dco_stage")
    assert figures["header_drop_mean_mv"] < 50
    assert 5 < figures["ring_freq_ghz"] < 40


def test_coarse_curve_at_tt():
    figures = run_bench("dco_coarse")
    assert figures["step_min_mhz"] > 0
    # the step across the top bit against the local step shows the binary weights are in place
    assert 0.5 < figures["step_msb_mhz"] / figures["step_local_mhz"] < 2


def test_fine_curve_at_tt():
    figures = run_bench("dco_fine")
    assert figures["fine_step_min_mhz"] > 0
    assert figures["fine_step_max_mhz"] < 2 * figures["fine_step_min_mhz"]


def test_sub_cells_at_tt():
    figures = run_bench("dco_sub")
    assert figures["w_half"] == pytest.approx(0.5, abs=0.025)
    assert figures["w_quarter"] == pytest.approx(0.25, abs=0.0125)
    assert figures["resolution_units"] < 0.01
    assert figures["sub_step_min_mhz"] > 0
    assert figures["sub_step_max_mhz"] < 1.5 * figures["sub_step_min_mhz"]
    # the unit that the weights are counted in is an ordinary one of the band
    assert figures["unit_step_mhz"] == pytest.approx(figures["fine_step_mhz"], rel=0.15)


def test_bias_at_tt():
    figures = run_bench("bias")
    assert figures["vbp_off_mv"] > figures["vbp_mv"] + 500
    assert figures["leakage_drop_mv"] < 1
    assert figures["filter_corner_khz"] < 200
    assert figures["bypass_settle_mhz"] < 1
    assert figures["kick_bypass_settle_mhz"] < 1
    assert figures["kick_mhz"] > 10 * figures["kick_bypass_settle_mhz"]


def test_coarse_weights_reach_the_netlist():
    netlist = (ROOT / "build" / "netlist" / "dco_coarse.spice").read_text()
    assert ".param weight=1" in netlist
    assert "nfin={10*weight}" in netlist
    level = (ROOT / "spice" / "dco.sp").read_text()
    for bit in range(6):
        assert f"Xcoarse{bit} vdd vss c{bit} n0 n1 n2 dco_coarse weight={2 ** bit}" in level


@pytest.mark.parametrize("cell", ["dco_coarse", "dco_fine", "dco_half", "dco_quarter"])
def test_bank_units_carry_no_kit_cell(cell):
    netlist = (ROOT / "build" / "netlist" / f"{cell}.spice").read_text()
    assert "ASAP7" not in netlist
