import re
import subprocess

import numpy as np
import pytest

from iwadcc import corners, loopdeck, spice
from iwadcc.measure import crossings

CORNER = corners.corner("tt")


def setup(**changes):
    values = {"corner": CORNER, "coarse": 30, "fine": 33, "stop": 60e-9}
    values.update(changes)
    return loopdeck.LoopSetup(**values)


def test_gear_ladder_halves_kp_and_quarters_ki():
    gains = loopdeck.Gains(kp_acq=0x31, ki_acq=0x33, kp_trk=0x36, ki_trk=0x3D, n_gears=6)
    assert gains.gear(0) == (1.5, 0.375)
    assert gains.gear(2) == (0.375, 0.375 / 16)
    assert gains.gear(5) == (3 / 64, 3 / 2 ** 13)
    assert gains.gear(9) == gains.gear(5)


def test_gains_scale_with_the_fine_step():
    scaled, reset = loopdeck.Gains.for_fine_step(3e6), loopdeck.Gains()
    for name in ("kp_acq", "ki_acq", "kp_trk", "ki_trk"):
        assert loopdeck.Gains.value(getattr(scaled, name)) == loopdeck.Gains.value(getattr(reset, name))
    doubled = loopdeck.Gains.for_fine_step(6e6)
    assert doubled.gear(2)[0] == pytest.approx(loopdeck.Gains().gear(2)[0] / 2)
    kp, ki = loopdeck.Gains.for_fine_step(4.4e6).gear(5)
    assert 70 <= kp / ki <= 180
    assert kp * 4.4e6 == pytest.approx(4.5e6 / 32, rel=0.1)
    with pytest.raises(ValueError):
        loopdeck.Gains.register(0)


def test_every_digital_delay_is_set_in_picoseconds():
    text = loopdeck.deck(setup())
    models = [line for line in text.splitlines() if line.startswith(".model")]
    digital = [m for m in models if re.search(r"adc_bridge|dac_bridge|d_inverter|d_and|d_dff|d_fdiv|d_cosim", m)]
    assert len(digital) >= 8
    for line in digital:
        delays = re.findall(r"(?:delay|t_rise|t_fall)=(\S+)", line)
        assert delays, line
        for value in delays:
            assert value.endswith("p") and 10 <= float(value[:-1]) <= 20, line


def test_logic_ports_in_the_wrappers_order():
    text = loopdeck.deck(setup())
    joined = re.sub(r"\n\+", " ", text)
    line = next(l for l in joined.splitlines() if l.startswith("alogic"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", line)
    inputs, outputs = inputs.split(), outputs.split()
    assert len(inputs) == 19 and len(outputs) == 95
    assert inputs[0] == "reg_wdata7_d" and inputs[-3:] == ["early_d", "rst_n_d", "refo_d"]
    assert outputs[0] == "lock_q" and outputs[-1] == "fine0_q"
    assert outputs[94 - 69] == "div_rst_n_q" and outputs[94 - 63] == "coarse0_q"


def sampled_writes(item):
    """Register writes as the logic takes them on the rising reference edges."""
    text = re.sub(r"\n\+", " ", loopdeck.deck(item))
    sources = {}
    for line in text.splitlines():
        found = re.match(r"vb_(\w+) \w+ 0 pwl\((.*)\)", line)
        if found:
            values = [float(v) for v in found.group(2).split()]
            sources[found.group(1)] = (np.array(values[0::2]), np.array(values[1::2]))
    vdd = item.corner["vdd"]
    writes = []
    for k in range(1, 20):
        edge = item.t_first + k * item.t_ref
        level = {name: np.interp(edge, *wave) > vdd / 2 for name, wave in sources.items()}
        if level["reg_we"] and level["rst_n"]:
            address = sum(level[f"reg_addr{b}"] << b for b in range(4))
            data = sum(level[f"reg_wdata{b}"] << b for b in range(8))
            writes.append((k, address, data))
    return writes


def test_register_writes_reach_the_logic_once_a_cycle():
    item = setup(gains=loopdeck.Gains(start_gear=3, kp_acq=0x42))
    writes = sampled_writes(item)
    assert [(a, d) for _, a, d in writes] == item.writes()
    assert [k for k, _, _ in writes] == list(range(3, 3 + len(writes)))
    assert writes[-1][1:] == (0, 0x31)
    assert (3, 0x63) in [(a, d) for _, a, d in writes]
    assert (4, 0x42) in [(a, d) for _, a, d in writes]


def test_n_select_follows_the_corner():
    item = setup(corner=corners.corner("ff"))
    assert item.writes()[-1] == (0, 0x21)
    writes = loopdeck.LoopSetup(corner=corners.corner("tt", n_div=24), coarse=1, fine=1).writes()
    assert writes[0] == (13, 0)
    assert writes[1] == (0, 0x28)


def test_reference_edges_and_the_error_limit():
    points = np.array(loopdeck.reference_pwl(setup()))
    rises = crossings(points[:, 0], points[:, 1], CORNER["vdd"] / 2, "rise")
    assert np.allclose(rises, 1e-9 + 4e-9 * np.arange(len(rises)), atol=1e-16)
    assert len(rises) >= 15
    with pytest.raises(ValueError):
        loopdeck.deck(setup(error_target=2.5e-9))


def test_blocks_are_chosen_by_name(monkeypatch):
    monkeypatch.setattr(spice, "cell_netlist_lines", lambda cells, kit=(): [])
    text = re.sub(r"\n\+", " ", loopdeck.deck(setup(transistor=frozenset({"divider"}))))
    instances = {l.split()[0]: l.split()[-1] for l in text.splitlines() if re.match(r"x(refbuf|bbpd|divider|dco|corrector) ", l)}
    assert instances == {"xrefbuf": "model_refbuf", "xbbpd": "model_bbpd", "xdivider": "iwadcc_divider",
                         "xdco": "model_dco", "xcorrector": "model_corrector"}
    every = re.sub(r"\n\+", " ", loopdeck.deck(setup(transistor=frozenset(loopdeck.BLOCKS))))
    assert any(l.startswith("xip ") and l.endswith(" iwadcc") for l in every.splitlines())
    assert "pre_osdi" not in every and "dco_model" not in every
    with pytest.raises(ValueError):
        loopdeck.deck(setup(transistor=frozenset({"pll"})))


def test_device_count_through_the_hierarchy(tmp_path):
    (tmp_path / "cells.sp").write_text(
        ".subckt pair a b\nN1 a b 0 0 nmos_lvt nfin=2\nN2 a b 1 1 pmos_lvt nfin=2\n.ends\n"
        ".subckt quad a b\nx1 a b pair\nx2 a\n+ b pair\nr1 a b 1k\n.ends\n"
        ".subckt pair a b\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {tmp_path / 'cells.sp'}\n\nxa 1 2 quad\nxb 1 2 pair\nN9 1 2 0 0 nmos_rvt\n.end\n")
    assert loopdeck.device_count(deck) == 7


def test_oscillator_model_frequency(tmp_path):
    """The model's frequency from its fit, in an open-loop deck."""
    if not loopdeck.DCO_OSDI.exists():
        subprocess.run(["make", "-s", "osdi"], cwd=corners.ROOT, check=True)
    model = loopdeck.DcoModel()
    found = {}
    for fine in (16, 48):
        item = setup(open_loop=True, stop=3e-9, fine=fine, record=f"open{fine}.txt")
        spice.run(loopdeck.deck(item), tmp_path, timeout=300, log_name=f"open{fine}")
        data = spice.load_wrdata(tmp_path / item.record)
        rises = crossings(data["time"], data["v(osc)"], CORNER["vdd"] / 2, "rise")[2:]
        found[fine] = (len(rises) - 1) / (rises[-1] - rises[0])
        assert found[fine] == pytest.approx(model.frequency(30, fine), rel=2e-4)
    assert (found[48] - found[16]) / 32 == pytest.approx(model.kf, rel=0.02)


def test_schedule_steps_the_codes(tmp_path):
    item = setup(open_loop=True, schedule=[(0.0, 30, 33), (2e-9, 31, 10)])
    text = loopdeck.deck(item)
    line = next(l for l in text.splitlines() if l.startswith("vs_coarse0 "))
    assert line == "vs_coarse0 coarse0 0 pwl(0 0 2e-09 0 2.01e-09 0.7)"
    line = next(l for l in text.splitlines() if l.startswith("vs_fine20 "))
    assert line == "vs_fine20 fine20 0 pwl(0 0.7 2e-09 0.7 2.01e-09 0)"
    assert "alogic" not in text


def test_alignment_rebuilds_the_reference_in_both_cases():
    item = setup(align=True, stop=200e-9)
    lines = loopdeck.align_lines(item)
    edges = {l.split()[1] for l in lines if l.startswith("let edge")}
    lists = [l.strip() for l in lines if l.strip().startswith("alter @vref[pwl]")]
    assert len(lists) == 2
    release = item.t_first + item.release_edge() * item.t_ref
    for text in lists:
        values = text.split("= [")[1].split("]")[0].split()
        assert len(values) % 2 == 0
        times = values[0::2]
        fixed = [float(t) for t in times if not t.startswith("$&")]
        moved = [t[2:] for t in times if t.startswith("$&")]
        assert max(fixed) < release + item.t_ref / 2 + item.ref_edge
        assert set(moved) <= edges and moved == sorted(moved, key=lambda n: int(n[4:]))
    # the level held from the stop: high after the release edge, low once its fall has passed
    assert lists[0].count("$&") == lists[1].count("$&") + 2


def test_stops_are_not_faults_but_errors_are(tmp_path):
    stopped = "\n".join([
        "stop and resume", "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)", "r1 a 0 1k", ".control",
        "stop when time = 5n", "tran 0.1n 20n", "resume", f"echo {loopdeck.DONE}", ".endc", ".end", ""])
    with pytest.raises(spice.SimulationError):
        spice.run(stopped, tmp_path, log_name="plain")
    assert loopdeck.DONE in loopdeck.run(stopped, tmp_path, timeout=60, log_name="stopped")
    unfinished = stopped.replace(f"echo {loopdeck.DONE}", "echo early end")
    with pytest.raises(spice.SimulationError):
        loopdeck.run(unfinished, tmp_path, timeout=60, log_name="unfinished")
    broken = stopped.replace("r1 a 0 1k", "r1 a 0 1k\nx1 a b nothing")
    with pytest.raises(spice.SimulationError):
        loopdeck.run(broken, tmp_path, timeout=60, log_name="broken")
