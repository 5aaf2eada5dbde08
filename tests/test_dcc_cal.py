import re
import shutil
import subprocess

import pytest

from iwadcc.corners import ROOT

BENCH = "tests/cases/dcc_cal/tb_dcc_cal.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def test_calibration_against_behavioural_detector(tmp_path):
    compiled = tmp_path / "tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled), "-s", "tb_dcc_cal",
         "rtl/dcc_cal.sv", BENCH],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", str(compiled)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    out = run.stdout + run.stderr
    found = re.search(r"RESULT failures=(\d+) checks=(\d+)", out)
    assert run.returncode == 0 and found, out
    assert int(found.group(1)) == 0 and int(found.group(2)) >= 70, out


def test_lint_and_synthesis_are_clean():
    lint = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "rtl/dcc_cal.sv"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert lint.returncode == 0, lint.stdout + lint.stderr
    synth = subprocess.run([tool("yosys"), "-q", "-p", "read_slang rtl/dcc_cal.sv; synth -top dcc_cal"],
                           cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert synth.returncode == 0 and "warning" not in synth.stdout.lower(), synth.stdout + synth.stderr
