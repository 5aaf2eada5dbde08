import subprocess

import pytest


@pytest.mark.parametrize("target, setting", [("loop", "CORNER=nokit"), ("dco", "CORNER=slowest"), ("loop", "N=25")])
def test_unknown_choice_stops_make(target, setting):
    result = subprocess.run(["make", "-s", target, setting], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "choose one of" in result.stderr


def test_unknown_seed_stops_make():
    result = subprocess.run(["make", "-s", "cells", "SEED=x"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "choose a positive integer" in result.stderr
