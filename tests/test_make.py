import ast
import os
import subprocess
import sys

import pytest

from iwadcc.corners import ROOT


@pytest.mark.parametrize("target, setting", [("loop", "CORNER=nokit"), ("dco", "CORNER=slowest"), ("loop", "N=25")])
def test_unknown_choice_stops_make(target, setting):
    result = subprocess.run(["make", "-s", target, setting], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "choose one of" in result.stderr


def test_unknown_seed_stops_make():
    result = subprocess.run(["make", "-s", "cells", "SEED=x"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "choose a positive integer" in result.stderr


def dry_run(*arguments):
    # a make above this test (make test JOBS=2) hands its settings down through MAKEFLAGS
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "JOBS")}
    result = subprocess.run(["make", "-n", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env=environment)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_one_job_setting_reaches_tests_benches_and_builds():
    assert "pytest -q -n 3 --maxschedchunk 1 tests" in dry_run("test", "JOBS=3")
    assert "IWADCC_JOBS=2 python3 -m benches.loop" in dry_run("loop", "JOBS=2")
    assert "vlnggen -sv -j 2 " in dry_run("-B", "build/cosim/iwadcc_cosim.so", "JOBS=2")
    assert "vlnggen -sv -j 1 " in dry_run("-B", "build/cosim/dcc_cosim.so")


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
