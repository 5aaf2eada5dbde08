import ast
import os
import subprocess
import sys

import pytest

from iwadcc.corners import ROOT


@pytest.mark.parametrize("target, setting, reason", [
    ("loop", "CORNER=nokit", "unknown corner 'nokit': choose one of tt, ss, ff"),
    ("dco", "CORNER=slowest", "unknown corner 'slowest': choose one of tt, ss, ff"),
    ("loop", "N=25", "unknown N '25': choose one of 22, 24, 26"),
    ("cells", "SEED=x", "unknown seed 'x': choose a positive integer (1, 2, 3, ...)"),
    ("model", "JOBS=0", "unknown job count '0': choose a positive integer"),
])
def test_a_bad_setting_stops_make_in_one_line(target, setting, reason):
    result = subprocess.run(["make", "-s", target, setting], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env=clean_environment())
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and f"*** {target} failed: {reason}" in lines[0], result.stderr
    assert result.stdout == ""


def clean_environment():
    # a make above this test (make test JOBS=2) hands its settings down through MAKEFLAGS
    return {key: value for key, value in os.environ.items()
            if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "JOBS", "CORNER", "N", "SEED")}


def dry_run(*arguments):
    result = subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env=clean_environment())
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_one_job_setting_reaches_tests_benches_and_builds():
    assert "pytest -q -n 3 --maxschedchunk 1 tests" in dry_run("test", "JOBS=3")
    assert "IWADCC_JOBS=2 python3 -m benches.loop" in dry_run("loop", "JOBS=2")
    assert "vlnggen -sv -j 2 " in dry_run("-B", "build/cosim/iwadcc_cosim.so", "JOBS=2")
    assert "vlnggen -sv -j 1 " in dry_run("-B", "build/cosim/dcc_cosim.so")


BENCH_TARGETS = {"loop": "benches.loop", "dco": "benches.dco", "cells": "benches.cells.$bench", "fit": "iwadcc.fit",
                 "model": "benches.model", "model-sweep": "benches.model", "model-sweep-reset": "benches.model",
                 "dcc": "benches.dcc",
                 "dcc-seeds": "benches.dcc", "dcc-extremes": "benches.dcc", "dcc-phase": "benches.dcc", "dcc-offset": "benches.dcc",
                 "logic": "benches.logic"}


@pytest.mark.parametrize("target", sorted(BENCH_TARGETS))
@pytest.mark.parametrize("jobs", ["1", "3"])
def test_every_bench_target_runs_at_the_job_count_given(target, jobs):
    # "make -n cells" lists the loop over the cell benches, so its one command is looked for in that text
    commands = [line for line in dry_run(target, f"JOBS={jobs}").splitlines() if BENCH_TARGETS[target] in line]
    assert commands, f"make {target} runs no bench"
    for command in commands:
        assert f"IWADCC_JOBS={jobs} python3 -m {BENCH_TARGETS[target]}" in command
        assert "--jobs" not in command


def test_make_model_reads_the_fit_of_its_own_corner_and_n():
    command = dry_run("model", "CORNER=ss", "N=24").splitlines()[-1]
    assert command.endswith("-m benches.model --corner ss --n 24 --fit")
    assert "fit.json" not in command
    assert dry_run("fit", "CORNER=ss", "N=24").splitlines()[-1].endswith("-m iwadcc.fit --corner ss --n 24")


def test_packages_come_from_requirements():
    command = dry_run("-W", "requirements.txt", "packages")
    assert "python3 -m pip install " in command and " -r requirements.txt" in command


def test_requirements_cover_every_import():
    listed = {line.strip().lower() for line in (ROOT / "requirements.txt").read_text().splitlines() if line.strip()}
    local = {"iwadcc", "benches", "tests"} | {path.stem for path in (ROOT / "tests").glob("*.py")}
    imported = set()
    for folder in ("iwadcc", "benches", "tests"):
        for path in (ROOT / folder).rglob("*.py"):
            for node in ast.walk(ast.parse(path.read_text())):
                if isinstance(node, ast.Import):
                    imported.update(alias.name.split(".")[0] for alias in node.names)
                elif isinstance(node, ast.ImportFrom) and node.level == 0:
                    imported.add(node.module.split(".")[0])
    assert imported - set(sys.stdlib_module_names) - local <= listed
    assert "pytest-xdist" in listed
