import subprocess
import sys

import pytest

from iwadcc.corners import ROOT


@pytest.mark.parametrize("bench", ["dco_stage", "dco_coarse", "dco_fine", "bias"])
def test_cell_bench_passes_at_tt(bench):
    result = subprocess.run([sys.executable, "-m", f"benches.cells.{bench}", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == "check = 1"


def test_coarse_weights_reach_the_netlist():
    netlist = (ROOT / "build" / "netlist" / "dco_coarse.spice").read_text()
    assert ".param weight=1" in netlist
    assert "nfin={10*weight}" in netlist
    level = (ROOT / "spice" / "dco.sp").read_text()
    for bit in range(6):
        assert f"Xcoarse{bit} vdd vss c{bit} n0 n1 n2 dco_coarse weight={2 ** bit}" in level
