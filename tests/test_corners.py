import argparse
import subprocess
import sys

import pytest

from iwadcc import corners


def test_corners_follow_the_limits():
    table = corners.load_corners()
    assert set(table) == {"tt", "ss", "ff"}
    assert table["ss"]["vdd"] == pytest.approx(0.665)
    assert table["ss"]["temp"] == -40
    assert table["ff"]["params"]["n_div"] == 22


def test_choice_of_n_and_condition():
    chosen = corners.corner("ss", n_div=24, vdd=0.735, temp=125)
    assert chosen["params"]["n_div"] == 24
    assert chosen["vdd"] == pytest.approx(0.735)
    assert chosen["temp"] == 125


@pytest.mark.parametrize("name, n_div", [("nokit", None), ("xx", 26), ("tt", 25), ("tt", "abc")])
def test_unknown_choice_names_the_choices(name, n_div, capsys):
    assert corners.main([name, "" if n_div is None else str(n_div)]) == 2
    message = capsys.readouterr().err
    assert "choose one of" in message


@pytest.mark.parametrize("value", ["0", "-3", "seven", "2.5"])
def test_unknown_seed_names_the_choices(value, capsys):
    assert corners.main(["tt", "", value]) == 2
    assert "choose a positive integer" in capsys.readouterr().err


def test_seed_accepts_a_positive_integer():
    assert corners.main(["ff", "", "7"]) == 0
    assert corners.seed("12") == 12


def test_environment_wins_over_defaults(monkeypatch):
    environ = {
        "SIGNOFF_CORNER": "ff", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "-40", "SIGNOFF_PROCESS": "ff",
        "SIGNOFF_RES_SCALE": "0.85", "SIGNOFF_CAP_SCALE": "0.9", "SIGNOFF_WIRE_CAP": "3e-16",
        "SIGNOFF_N_DIV": "22", "SIGNOFF_VTH_SIGMA": "0.01", "SIGNOFF_BBPD_SEEDS": "20",
        "SIGNOFF_DCC_SEEDS": "4", "SIGNOFF_REF_JITTER": "1e-12",
    }
    chosen = corners.from_env(environ)
    assert chosen["vdd"] == pytest.approx(0.665)
    assert chosen["params"]["wire_cap"] == pytest.approx(3e-16)
    del environ["SIGNOFF_WIRE_CAP"]
    with pytest.raises(corners.CornerError):
        corners.from_env(environ)


BENCHES = sorted(
    ".".join(path.relative_to(corners.ROOT).with_suffix("").parts)
    for folder in ("benches", "benches/cells") for path in (corners.ROOT / folder).glob("[a-z]*.py")
)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("arguments", [["--seed", "abc"], ["--corner", "nokit"], ["--n", "25"]])
def test_a_bad_choice_stops_every_bench_with_one_line(bench, arguments):
    result = subprocess.run([sys.executable, "-m", bench, *arguments], cwd=corners.ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr + result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "error: " in lines[0], result.stderr


@pytest.mark.parametrize("arguments, choice", [
    (["--corner", "nokit"], ["nokit"]), (["--n", "x"], ["tt", "x"]), (["--seed", "0"], ["tt", "", "0"]),
])
def test_a_bench_and_make_give_one_message(arguments, choice, capsys):
    result = subprocess.run([sys.executable, "-m", "benches.dcc", *arguments], cwd=corners.ROOT,
                            capture_output=True, text=True, timeout=120)
    assert corners.main(choice) == 2
    assert result.stderr == capsys.readouterr().err



def test_a_bad_choice_is_still_a_corner_error():
    parser = argparse.ArgumentParser()
    corners.add_arguments(parser)
    with pytest.raises(corners.CornerError) as raised:
        corners.parse_args(parser, ["--corner", "nokit"])
    assert isinstance(raised.value, SystemExit)
    assert raised.value.code == "error: unknown corner 'nokit': choose one of tt, ss, ff"
