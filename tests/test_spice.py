import numpy as np
import pytest

from iwadcc import spice


def test_printed_values_and_run(tmp_path):
    deck = "\n".join([
        "divider check",
        "v1 a 0 1.0",
        "r1 a b 3k",
        "r2 b 0 1k",
        ".control",
        "op",
        "let ratio = v(b) / v(a)",
        "echo \"ratio = $&ratio\"",
        ".endc",
        ".end",
    ])
    log = spice.run(deck, tmp_path)
    assert spice.printed(log)["ratio"] == pytest.approx(0.25)


def test_a_failed_measure_fails(tmp_path):
    deck = "\n".join([
        "failed measure",
        "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)",
        "r1 a 0 1k",
        ".tran 0.1n 20n",
        ".meas tran never when v(a)=2 rise=1",
        ".end",
    ])
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)


def test_kit_cells_are_renamed():
    text = spice.kit_subckts(["INVx1_ASAP7_75t_R"])
    devices = [line for line in text.splitlines() if line[:1] in "nNmM" and " nfin=" in line]
    assert len(devices) == 2
    assert all(line.startswith("N") and "W=" not in line for line in devices)
    assert ".subckt PM_INVx1_ASAP7_75t_R%A" in text


def test_wrdata_reading(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0.1\n1e-12 0.2\n")
    data = spice.load_wrdata(path)
    assert np.allclose(data["v(a)"], [0.1, 0.2])
    path.write_text("time v(a)\n0 0.1 7\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.load_wrdata(path)
    with pytest.raises(spice.SimulationError):
        spice.load_wrdata(tmp_path / "missing.txt")


def test_mismatch_reaches_every_transistor():
    text = "N1 d g s b nmos_lvt l=20n nfin=2\n\nC1 a b 1f\n.subckt x a\nNM0 a a 0 0 nmos_rvt l=2e-08 nfin=3 $x=0.07 $y=0.02\n.ends\n"
    out = spice.with_mismatch(text)
    assert out.count("delvtrand={agauss(0, vth_sigma, 1)}") == 2
    assert "nfin=3 delvtrand" in out and "$x" not in out
    assert "C1 a b 1f\n" in out


def test_mismatch_draws_differ(tmp_path):
    body = "\n".join(f"r{i} n{i} 0 {{1k + agauss(0, 100, 1)}}" for i in range(4))
    values = []
    for seed in (1, 2):
        deck = "\n".join([
            "draws", f".option seed={seed}", body,
            *(f"i{i} 0 n{i} 1m" for i in range(4)),
            ".control", "op", *(f"echo \"v{i} = $&v(n{i})\"" for i in range(4)), ".endc", ".end",
        ])
        log = spice.run(deck, tmp_path, log_name=f"seed{seed}")
        values.append([spice.printed(log)[f"v{i}"] for i in range(4)])
    assert len(set(values[0])) == 4
    assert values[0] != values[1]


def test_bench_kit_cells_are_added(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines = spice.cell_netlist_lines([], kit=["INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"])
    assert lines[-1] == f".include {netlist}"
    kit = lines[0].split()[1]
    text = open(kit).read()
    assert ".subckt BUFx2_ASAP7_75t_R" in text and ".subckt INVx1_ASAP7_75t_R " not in text


def test_a_long_run_is_logged_as_it_goes_and_a_time_out_fails(tmp_path):
    deck = "\n".join([
        "long run",
        "v1 a 0 pulse(0 1 0 10p 10p 100p 200p)",
        "r1 a b 1k",
        "c1 b 0 1f",
        ".tran 0.01p 1u",
        ".control",
        "run",
        ".endc",
        ".end",
    ])
    with pytest.raises(spice.SimulationError, match="timed out after 3 s"):
        spice.run(deck, tmp_path, timeout=3, log_name="long")
    assert "Reference value" in (tmp_path / "long.timeout.log").read_text()
    assert not (tmp_path / "long.log").exists()


def test_a_non_zero_exit_fails(tmp_path):
    deck = "\n".join(["exit code", "v1 a 0 1", "r1 a 0 1k", ".control", "op", "quit 3", ".endc", ".end"])
    with pytest.raises(spice.SimulationError, match="exit code 3"):
        spice.run(deck, tmp_path)


def test_the_log_ends_with_stderr(tmp_path):
    deck = "\n".join(["stderr", "v1 a 0 1", "r1 a 0 1k", ".control", "op", "echo \"x = 2\"", "nosuchcommand",
                      ".endc", ".end"])
    with pytest.raises(spice.SimulationError, match="no such command"):
        spice.run(deck, tmp_path, log_name="order")
    log = (tmp_path / "order.log").read_text()
    assert log.rstrip().splitlines()[-1].startswith("nosuchcommand")
    assert spice.printed(log)["x"] == 2


@pytest.mark.parametrize("value, count", [(None, 1), ("3", 3), ("0", None), ("all", None)])
def test_job_count(monkeypatch, value, count):
    if value is None:
        monkeypatch.delenv("IWADCC_JOBS", raising=False)
    else:
        monkeypatch.setenv("IWADCC_JOBS", value)
    if count is None:
        with pytest.raises(spice.SimulationError):
            spice.jobs()
    else:
        assert spice.jobs() == count
