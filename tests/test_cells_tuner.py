import subprocess
import sys

import pytest

from iwadcc.corners import ROOT


def run_bench(*args):
    return subprocess.run(
        [sys.executable, "-m", *args, "--corner", "tt"], cwd=ROOT, capture_output=True, text=True, timeout=600
    )


@pytest.mark.parametrize("bench", [("benches.cells.dcc_tuner", "--quick"), ("benches.cells.outbuf",)])
def test_cell_bench_passes_at_tt(bench):
    result = run_bench(*bench)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == "check = 1"
