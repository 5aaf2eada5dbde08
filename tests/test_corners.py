import argparse
import os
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
    assert corners.main(["loop", name, "" if n_div is None else str(n_div)]) == 1
    message = capsys.readouterr().err
    assert message.startswith("loop failed: unknown ") and "choose one of" in message


@pytest.mark.parametrize("value", ["0", "-3", "seven", "2.5"])
def test_unknown_seed_names_the_choices(value, capsys):
    assert corners.main(["dcc", "tt", "", value]) == 1
    assert capsys.readouterr().err == f"dcc failed: unknown seed '{value}': choose a positive integer (1, 2, 3, ...)\n"


@pytest.mark.parametrize("value", ["0", "-1", "two", "1.5", ""])
def test_a_job_count_is_a_positive_integer(value, capsys):
    if value:
        assert corners.main(["test", "tt", "", "", value]) == 1
        assert capsys.readouterr().err == f"test failed: unknown job count '{value}': choose a positive integer\n"
    with pytest.raises(corners.CornerError):
        corners.jobs(value or "x")
    assert corners.jobs("3") == 3


def test_seed_and_jobs_accept_positive_integers():
    assert corners.main(["dcc", "ff", "", "7", "2"]) == 0
    assert corners.seed("12") == 12


def test_the_job_count_comes_from_the_environment_unless_given(monkeypatch):
    monkeypatch.delenv("IWADCC_JOBS", raising=False)
    assert corners.jobs() == 1
    monkeypatch.setenv("IWADCC_JOBS", "4")
    assert corners.jobs() == 4 and corners.jobs("2") == 2
    parser = argparse.ArgumentParser(prog="python3 -m benches.dcc")
    corners.add_jobs(parser)
    assert corners.parse_args(parser, []).jobs == 4
    assert corners.parse_args(parser, ["--jobs", "1"]).jobs == 1
    monkeypatch.setenv("IWADCC_JOBS", "many")
    with pytest.raises(corners.ChoiceError, match="dcc failed: unknown job count 'many'"):
        corners.parse_args(argparse.ArgumentParser(prog="python3 -m benches.dcc"), [])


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
    assert result.returncode == 1
    assert len(lines) == 1 and lines[0].startswith(f"{bench.removeprefix('benches.')} failed: "), result.stderr


@pytest.mark.parametrize("arguments, choice", [
    (["--corner", "nokit"], ["nokit"]), (["--n", "x"], ["tt", "x"]), (["--seed", "0"], ["tt", "", "0"]),
])
def test_a_bench_and_make_give_one_message(arguments, choice, capsys):
    result = subprocess.run([sys.executable, "-m", "benches.dcc", *arguments], cwd=corners.ROOT,
                            capture_output=True, text=True, timeout=120)
    assert corners.main(["dcc", *choice]) == 1
    assert result.stderr == capsys.readouterr().err



def test_a_bad_choice_is_still_a_corner_error():
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.bbpd")
    corners.add_arguments(parser)
    with pytest.raises(corners.CornerError) as raised:
        corners.parse_args(parser, ["--corner", "nokit"])
    assert isinstance(raised.value, SystemExit)
    assert raised.value.code == "cells.bbpd failed: unknown corner 'nokit': choose one of tt, ss, ff"


def test_a_failure_is_one_line_and_exit_code_one(capsys):
    assert corners.failed("loop", "ngspice failed on loop.sp:\n  timestep too small\n") == 1
    assert capsys.readouterr().err == "loop failed: ngspice failed on loop.sp:; timestep too small\n"

    def broken():
        raise ValueError("no edges")

    assert corners.run_main("dco", broken, (ValueError,)) == 1
    assert capsys.readouterr().err == "dco failed: no edges\n"
    with pytest.raises(KeyError):
        corners.run_main("dco", lambda: {}["x"], (ValueError,))

    def refused():
        raise corners.ChoiceError("dco failed: unknown corner 'x'")

    # a choice error has its line already, and is not printed twice
    with pytest.raises(corners.ChoiceError):
        corners.run_main("dco", refused, (corners.CornerError,))
    assert capsys.readouterr().err == ""


def test_names_come_from_the_module():
    names = {prog: corners.bench_name(argparse.ArgumentParser(prog=prog)) for prog in
             ("python3 -m benches.loop", "python3 -m benches.cells.div2", "python3 -m iwadcc.fit")}
    assert list(names.values()) == ["loop", "cells.div2", "fit"]


def test_a_missing_or_stale_build_output_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    logic = corners.BUILD / "cosim" / "iwadcc_cosim.so"
    for name in ("rtl/cosim/iwadcc_cosim.sv", "rtl/seq.sv", "cells/bias.sch", "cells/div2.sch"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    assert corners.missing_build([logic], root=tmp_path) == \
        "build/cosim/iwadcc_cosim.so is missing (and 2 more): run make build"
    for name in ("build/cosim/iwadcc_cosim.so", "build/netlist/bias.spice", "build/netlist/div2.spice"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("")
    assert corners.missing_build([logic], root=tmp_path) is None
    # a source edited after the build
    later = (tmp_path / "build/cosim/iwadcc_cosim.so").stat().st_mtime + 10
    os.utime(tmp_path / "rtl/seq.sv", (later, later))
    assert corners.missing_build([logic], root=tmp_path) == \
        "build/cosim/iwadcc_cosim.so is older than rtl/seq.sv: run make build"
    assert corners.missing_build([], root=tmp_path) is None
    (tmp_path / "build/netlist/div2.spice").unlink()
    assert corners.missing_build([], root=tmp_path) == "build/netlist/div2.spice is missing: run make build"
    # signoff brings its own netlist
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert corners.missing_build([], root=tmp_path) is None
