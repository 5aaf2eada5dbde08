import subprocess
import sys

import pytest

from iwadcc.corners import ROOT


def run_bench(name, *arguments):
    result = subprocess.run(
        [sys.executable, "-m", f"benches.cells.{name}", "--corner", "tt", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=900,
    )
    lines = result.stdout.strip().splitlines()
    assert lines and lines[-1] == "check = 1", result.stdout + result.stderr
    return result


@pytest.mark.parametrize("bench", ["div2", "counter", "divider"])
def test_bench_passes_at_tt(bench):
    assert run_bench(bench).returncode == 0
