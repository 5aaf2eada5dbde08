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
