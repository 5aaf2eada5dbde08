import subprocess
import sys

import pytest

from iwadcc.corners import ROOT


@pytest.mark.parametrize("cell", ["refbuf", "bbpd"])
def test_cell_bench_passes_at_tt(cell):
    result = subprocess.run(
        [sys.executable, "-m", f"benches.cells.{cell}", "--corner", "tt"],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=300,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().endswith("check = 1")
