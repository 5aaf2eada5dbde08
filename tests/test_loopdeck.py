import os
import re
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from benches import loop
from iwadcc import corners, loopdeck, modeldeck, spice
from iwadcc.measure import crossings

CORNER = corners.corner("tt")


def setup(**changes):
    values = {"corner": CORNER, "coarse": 30, "fine": 33, "stop": 60e-9, "fit": modeldeck.Fit()}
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


def test_start_gear_follows_the_fine_step():
    for step in (2.25e6, 3.0e6, 4.4e6, 6.3e6):
        assert loopdeck.Gains.for_fine_step(step).start_gear == 1
    strong = loopdeck.Gains(kp_acq=0x40, ki_acq=0x12)
    assert loopdeck.start_gear_for(strong, 3e6) == 3
    assert loopdeck.start_gear_for(strong, 6e6) == 4
    assert loopdeck.Gains.for_fine_step(4.3e6, start_gear=3).start_gear == 3
    with pytest.raises(ValueError):
        loopdeck.start_gear_for(strong, 0.0)
    with pytest.raises(ValueError):
        loopdeck.start_gear_for(strong, 1e9)


def test_every_logic_delay_is_set_in_picoseconds():
    text = loopdeck.deck(setup())
    models = [line for line in text.splitlines() if line.startswith(".model")]
    digital = [m for m in models if re.search(r"adc_bridge|dac_bridge|d_cosim", m)]
    assert len(digital) >= 3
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
    assert len(inputs) == 20 and len(outputs) == 99
    assert inputs[:2] == ["tick_d", "reg_wdata7_d"] and inputs[-3:] == ["early_d", "rst_n_d", "clk_d"]
    assert outputs[:5] == ["fine_half_q", "fine_quarter_q", "rp_q", "rn_q", "lock_q"] and outputs[-1] == "fine0_q"
    assert outputs[98 - 69] == "div_rst_n_q" and outputs[98 - 63] == "coarse0_q"


def test_reset_values_carry_the_presets():
    gains = loopdeck.Gains(kp_acq=0x42, ki_acq=0x44, kp_trk=0x37, ki_trk=0x3E, start_gear=1, n_gears=6)
    values = setup(gains=gains, bias_cycles=3).parameters()
    assert values == {"RESET_CTRL": 0x31, "RESET_COARSE": 30, "RESET_FINE": 33, "RESET_GEARS": 0x61,
                      "RESET_KP_ACQ": 0x42, "RESET_KI_ACQ": 0x44, "RESET_KP_TRK": 0x37, "RESET_KI_TRK": 0x3E,
                      "RESET_BIAS_CYCLES": 3}
    assert setup(corner=corners.corner("ff")).parameters()["RESET_CTRL"] == 0x21
    assert setup(corner=corners.corner("tt", n_div=24)).parameters()["RESET_CTRL"] == 0x29


def test_reset_pulse_and_an_idle_register_port():
    lines = loopdeck.bench_pwl(setup())
    assert lines[0] == "vb_rst_n rst_n 0 pwl(0 0 2.5e-10 0 2.6e-10 0.7)"
    assert all(line.endswith(" 0 0") for line in lines[1:])
    assert len(lines) == len(loopdeck.BENCH_INPUTS)


def rises(item):
    points = np.array(loopdeck.reference_pwl(item))
    return crossings(points[:, 0], points[:, 1], CORNER["vdd"] / 2, "rise")


def test_reference_edges_and_the_error_limit():
    found = rises(setup())
    assert np.allclose(found, 0.5e-9 + 4e-9 * np.arange(len(found)), atol=1e-16)
    assert len(found) >= 15
    with pytest.raises(ValueError):
        loopdeck.deck(setup(t_first=0.1e-9))


def test_the_reference_stays_regular_and_the_bench_releases_the_divider():
    item = setup(bias_cycles=2)
    assert item.release_edge() == 6 and item.first_compared() == 7
    assert setup(bias_cycles=7).release_edge() == 9
    assert item.release() == pytest.approx(24.5e-9) and item.anchor == pytest.approx(28.5e-9)
    shifted = replace(item, t_first=0.5e-9 - 120e-12, release_time=24.3e-9)
    found = rises(shifted)
    assert np.allclose(found, 0.38e-9 + 4e-9 * np.arange(len(found)), atol=1e-16)
    text = re.sub(r"\n\+", " ", loopdeck.deck(shifted))
    line = next(l for l in text.splitlines() if l.startswith("aout [ fine_half_q"))
    assert " div_rst_n_logic " in line and " div_rst_n " not in line
    assert "vs_div_rst_n div_rst_n 0 pwl(0 0 2.43e-08 0 2.431e-08 0.7)" in text.splitlines()
    assert "vs_div_rst_n" not in loopdeck.deck(item)
    for wrong in (item.release() - 2.01e-9, item.release() + 2.01e-9):
        with pytest.raises(ValueError):
            loopdeck.deck(replace(item, release_time=wrong))


def test_the_filter_start_state_and_trace_reach_the_build():
    values = setup(start_state={"integ": 1_000_000, "acc": 5}, trace=True).parameters()
    assert values["START_STATE"] == 1 and values["START_INTEG"] == 1_000_000 and values["START_ACC"] == 5
    assert values["TRACE"] == 1
    assert "START_STATE" not in setup().parameters() and "TRACE" not in setup().parameters()
    with pytest.raises(ValueError):
        loopdeck.deck(setup(open_loop=True, trace=True))


def test_a_phase_step_moves_the_reference_edges_after_it():
    item = setup(bias_cycles=2, stop=120e-9)
    plain = rises(item)
    later = rises(replace(item, step=(3, -20e-12)))
    earlier = rises(replace(item, step=(5, 7e-12)))
    # edge 7 is compared first, so the step lands on edge 10 (or 12): the error, divider minus reference, steps
    assert np.allclose(later[:10], plain[:10], atol=1e-16) and np.allclose(later[10:] - plain[10:], 20e-12)
    assert np.allclose(earlier[:12], plain[:12], atol=1e-16) and np.allclose(earlier[12:] - plain[12:], -7e-12)
    with pytest.raises(ValueError):
        loopdeck.deck(replace(item, step=(0, -20e-12)))


def test_open_loop_controls_step_as_the_logic_steps_them():
    item = setup(open_loop=True, bias_cycles=3, bias_held=False)
    lines = {l.split()[0]: l for l in loopdeck.static_lines(item)}
    lag = 30e-12
    assert lines["vs_bias_en"] == f"vs_bias_en bias_en 0 pwl(0 0 {8.5e-9 + lag:.6g} 0 {8.5e-9 + lag + 10e-12:.6g} 0.7)"
    bypassed = 0.5e-9 + 5 * 4e-9 + lag
    assert lines["vs_bias_fast"] == (f"vs_bias_fast bias_fast 0 pwl(0 0 {8.5e-9 + lag:.6g} 0 {8.5e-9 + lag + 10e-12:.6g} "
                                     f"0.7 {bypassed:.6g} 0.7 {bypassed + 10e-12:.6g} 0)")
    release = 0.5e-9 + 6 * 4e-9 + lag
    assert lines["vs_div_rst_n"] == f"vs_div_rst_n div_rst_n 0 pwl(0 0 {release:.6g} 0 {release + 10e-12:.6g} 0.7)"
    assert lines["vs_cal_en"] == "vs_cal_en cal_en 0 0"
    # N = 26 selects 2 from the reset edge on
    assert lines["vs_nsel1"].endswith("0.7)") and lines["vs_nsel0"] == "vs_nsel0 nsel0 0 0"
    none = {l.split()[0]: l for l in loopdeck.static_lines(setup(open_loop=True, bias_cycles=0))}
    assert none["vs_bias_fast"] == "vs_bias_fast bias_fast 0 0"
    assert none["vs_bias_en"] == "vs_bias_en bias_en 0 0.7"


def test_the_bias_stays_enabled_through_reset():
    text = re.sub(r"\n\+", " ", loopdeck.deck(setup()))
    line = next(l for l in text.splitlines() if l.startswith("aout [ fine_half_q"))
    assert " bias_en_logic " in line and " bias_en " not in line
    assert "vs_bias_en bias_en 0 0.7" in text.splitlines()
    text = re.sub(r"\n\+", " ", loopdeck.deck(setup(bias_held=False)))
    line = next(l for l in text.splitlines() if l.startswith("aout [ fine_half_q"))
    assert " bias_en " in line and "vs_bias_en" not in text


def test_blocks_are_chosen_by_name(monkeypatch):
    monkeypatch.setattr(spice, "cell_netlist_lines", lambda cells, kit=(): [])
    fit = modeldeck.Fit(offset=2.5e-12, divider_delay=40e-12)
    text = re.sub(r"\n\+", " ", loopdeck.deck(setup(transistor=frozenset({"divider"}), fit=fit)))
    instances = {l.split()[0]: l.split()[l.split().index(next(w for w in l.split() if w.startswith(("model_", "iwadcc_"))))]
                 for l in text.splitlines() if re.match(r"x(refbuf|bbpd|divider|dco|corrector) ", l)}
    assert instances == {"xrefbuf": "model_refbuf", "xbbpd": "model_bbpd", "xdivider": "iwadcc_divider",
                         "xdco": "model_dco", "xcorrector": "model_corrector"}
    assert "model_bbpd offset=2.5e-12" in text and f".include {loopdeck.BLOCK_FILES['dco']}" in text
    assert f".include {loopdeck.BLOCK_FILES['divider']}" not in text
    with pytest.raises(ValueError):
        loopdeck.deck(setup(transistor=frozenset({"divider"}), fit=None))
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
    """The model in model/ runs at its fit's frequency in an open-loop deck."""
    if not loopdeck.DCO_OSDI.exists():
        subprocess.run(["make", "-s", "osdi"], cwd=corners.ROOT, check=True)
    fit = modeldeck.Fit(p0=180e-12, p1=-0.9e-12, q0=-0.1e-12, w_half=0.45, w_quarter=0.2)
    found = {}
    for fine in (16, 48, 16.5, 16.25):
        item = setup(open_loop=True, stop=3e-9, fine=fine, record=f"open{fine}.txt", fit=fit)
        spice.run(loopdeck.deck(item), tmp_path, timeout=300, log_name=f"open{fine}")
        data = spice.load_wrdata(tmp_path / item.record)
        edges = crossings(data["time"], data["v(osc)"], CORNER["vdd"] / 2, "rise")
        edges = edges[edges > 1e-9]
        found[fine] = (len(edges) - 1) / (edges[-1] - edges[0])
        assert found[fine] == pytest.approx(fit.frequency(30, fine), rel=2e-4)
    assert (found[48] - found[16]) / 32 == pytest.approx(fit.fine_step(30), rel=0.02)
    # each sub-unit line moves the oscillator by its own weight
    for fine, weight in ((16.5, 0.45), (16.25, 0.2)):
        moved = (found[fine] - found[16]) / (fit.frequency(30, 16 + weight) - fit.frequency(30, 16))
        assert moved == pytest.approx(1, abs=0.01)


def test_schedule_steps_the_codes():
    item = setup(open_loop=True, schedule=[(0.0, 30, 33), (2e-9, 31, 10)])
    text = loopdeck.deck(item)
    line = next(l for l in text.splitlines() if l.startswith("vs_coarse0 "))
    assert line == "vs_coarse0 coarse0 0 pwl(0 0 2e-09 0 2.01e-09 0.7)"
    line = next(l for l in text.splitlines() if l.startswith("vs_fine20 "))
    assert line == "vs_fine20 fine20 0 pwl(0 0 5.3e-10 0 5.4e-10 0.7 2e-09 0.7 2.01e-09 0)"
    assert "alogic" not in text


def fake_ngspice(tmp_path, monkeypatch, body):
    """An ngspice on the PATH that runs BODY in place of a simulation."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def stale(tmp_path):
    (tmp_path / "loop.log").write_text(f"old run\n{loopdeck.DONE}\n")
    (tmp_path / "loop.txt").write_text("time v(div)\n0 0\n")


def test_a_timed_out_run_raises_and_leaves_no_old_record(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "sleep 5")
    stale(tmp_path)
    with pytest.raises(spice.SimulationError, match="timed out"):
        loopdeck.run("deck\n", tmp_path, timeout=1, log_name="loop", record="loop.txt")
    assert not (tmp_path / "loop.log").exists() and not (tmp_path / "loop.txt").exists()


def test_a_failed_run_raises_and_leaves_no_old_record(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, f"echo {loopdeck.DONE}; exit 3")
    stale(tmp_path)
    with pytest.raises(spice.SimulationError, match="exit code 3"):
        loopdeck.run("deck\n", tmp_path, timeout=30, log_name="loop", record="loop.txt")
    assert not (tmp_path / "loop.txt").exists()


def test_a_run_must_reach_the_last_line_and_write_its_record(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo stopped early")
    stale(tmp_path)
    with pytest.raises(spice.SimulationError, match="last line"):
        loopdeck.run("deck\n", tmp_path, timeout=30, log_name="loop", record="loop.txt")
    fake_ngspice(tmp_path, monkeypatch, f"echo {loopdeck.DONE}")
    with pytest.raises(spice.SimulationError, match="not written"):
        loopdeck.run("deck\n", tmp_path, timeout=30, log_name="loop", record="loop.txt")
    fake_ngspice(tmp_path, monkeypatch, f"echo {loopdeck.DONE}; echo 'time v(div)' > loop.txt")
    assert loopdeck.DONE in loopdeck.run("deck\n", tmp_path, timeout=30, log_name="loop", record="loop.txt")


NAMES = ["div_rst_n", "bias_en", "bias_fast", "nsel1", "nsel0", "fine39", "fine40", "coarse0", "coarse1", "coarse2"]


def test_the_logic_library_starts_from_its_presets(tmp_path):
    """A library built with reset values holds them after reset, with no register write."""
    values = setup(coarse=5, fine=40, bias_cycles=0).parameters()
    library = loopdeck.build_library(tmp_path, values)
    vdd = CORNER["vdd"]
    outputs = [f"{name}_q" for name in loopdeck.LOGIC_OUT]
    deck = "\n".join([
        "logic presets",
        f"vclk clk 0 pulse(0 {vdd} 1n 10p 10p 1.99n 4n)",
        f"vrst rst 0 pwl(0 0 0.5n 0 0.51n {vdd})",
        ".model adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=15p fall_delay=15p",
        ".model dac dac_bridge out_low=0 out_high=0.7 t_rise=10p t_fall=10p",
        f".model logic d_cosim simulation=\"{library}\" delay=15p",
        "aclk [clk rst 0] [clk_d rst_d low] adc",
        "alogic [" + " ".join(["low"] * 18 + ["rst_d", "clk_d"]) + "] [" + " ".join(outputs) + "] logic",
        "aout [" + " ".join(outputs) + "] [" + " ".join(loopdeck.LOGIC_OUT) + "] dac",
        ".control", "tran 10p 28n",
        *[f"meas tran level_{name} find v({name}) at=23n" for name in NAMES],
        "meas tran held find v(div_rst_n) at=25n",
        "meas tran freed find v(div_rst_n) at=25.1n",
        f"echo {loopdeck.DONE}", ".endc", ".end", ""])
    log = loopdeck.run(deck, tmp_path, timeout=120, log_name="presets")
    values = spice.printed(log)
    assert {name for name in NAMES if values[f"level_{name}"] > vdd / 2} == {"bias_en", "nsel1", "fine39", "coarse0", "coarse2"}
    # the divider is held for four cycles after the logic leaves reset on edge 2
    release = loopdeck.LoopSetup(corner=CORNER, coarse=5, fine=40, t_first=1e-9, bias_cycles=0).release()
    assert release == pytest.approx(25e-9)
    assert values["held"] < vdd / 2 < values["freed"]


def test_the_band_nearest_mid_scale_is_chosen():
    # bands 100 MHz apart, 4 MHz a fine unit, band 41 puts the target at fine 35
    ends = {(c, f): 2.0e9 + 100e6 * c + 4e6 * (f - 16) for c in (40, 41, 42) for f in (16, 48)}
    target = ends[(41, 16)] + 4e6 * 19
    assert loop.choose_band(ends, [40, 41, 42], target) == (41, 35, pytest.approx(4e6))
    assert loop.choose_band(ends, [42, 41, 40], target) == (41, 35, pytest.approx(4e6))
    # band 40 would need fine 60, and within 8 units of an end the logic would step the band
    assert loop.choose_band(ends, [40, 42], target) == (42, 10, pytest.approx(4e6))
    for bands, shift in (([40], 0.0), ([42], -3 * 4e6)):
        with pytest.raises(spice.SimulationError):
            loop.choose_band(ends, bands, target + shift)
    ends[(41, 48)] = ends[(41, 16)]
    with pytest.raises(spice.SimulationError):
        loop.choose_band(ends, [41], target)


def test_the_placement_lands_the_set_error_on_a_divider_edge():
    item = setup(bias_cycles=4)
    period = 4e-9 / 26 * (1 + 1e-4)
    released = item.release() + 30e-12
    # the first divider edge 150 ps after the first compared edge's refo, which is 40 ps behind its source
    first_div = item.anchor + 40e-12 + 150e-12
    found = {"div_edges": np.array([first_div - 26 * period]), "osc_period": period, "buffer_delay": 40e-12,
             "release_time": released}
    for error in (-20e-12, 0.0, 3e-12, 20e-12):
        shift, release_time, edge = loop.placement(item, found, error)
        # the release moves by whole divide-by-2 periods and the reference by less than an oscillator period
        moves = (release_time - released) / (2 * period)
        assert moves == pytest.approx(round(moves), abs=1e-9)
        assert edge - (release_time - released) == pytest.approx(first_div)
        assert abs(shift) <= period + 1e-15
        assert edge - (item.anchor + shift + 40e-12) == pytest.approx(error, abs=1e-15)
    found["osc_period"] = 0.0
    with pytest.raises(loop.lock.LockError):
        loop.placement(item, found, -20e-12)


def test_the_bias_starts_from_its_operating_point(monkeypatch):
    monkeypatch.setattr(spice, "cell_netlist_lines", lambda cells, kit=(): [])
    item = setup(transistor=frozenset(loopdeck.BLOCKS), bias_voltage={"vbp": 0.1086, "diode": 0.1083})
    text = loopdeck.deck(item)
    line = next(l for l in text.splitlines() if l.startswith(".ic "))
    assert line.startswith(".ic v(vdd)=0.7 ")
    assert "v(xip.xdco.vbp)=0.1086" in line and "v(xip.xdco.xbias.diode)=0.1083" in line
    assert "xip.xdco.vbp" in loopdeck.probes(item)
    assert "vbp" not in next(l for l in loopdeck.deck(setup()).splitlines() if l.startswith("save "))


def test_a_second_pass_that_left_the_first_is_refused():
    first = 1e-9 + np.arange(40) * 154e-12
    assert loop.check_repeat(first, np.concatenate([first + 0.3e-12, [7.3e-9]]), 6.2e-9) == pytest.approx(0.3e-12)
    for second in (first + 1.5e-12, first[:20], first[1:]):
        with pytest.raises(spice.SimulationError):
            loop.check_repeat(first, second, 6.2e-9)
    with pytest.raises(spice.SimulationError):
        loop.check_repeat(first[:5], first, 6.2e-9)


def test_the_first_pass_checks_the_fine_preset():
    assert loop.fine_check(42, 5.4990e9, 5.5e9, 2.24e6) == pytest.approx(0.446, abs=1e-3)
    assert loop.fine_check(42, 5.5045e9, 5.5e9, 2.24e6) == pytest.approx(-2.009, abs=1e-3)
    with pytest.raises(loop.lock.LockError):
        loop.fine_check(42, 5.5e9, 5.5e9, 0.0)


def test_the_needed_code_reaches_the_target():
    fit = modeldeck.Fit(p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17)
    needed = loop.needed_code(fit, 40, 6.5e9)
    assert fit.frequency(40, needed) == pytest.approx(6.5e9, rel=1e-12)
    assert loop.needed_code(fit, 40, fit.frequency(40, 17.25)) == pytest.approx(17.25)
    assert loop.start_state(17.25) == {"integ": 17 * 2 ** 15 + 2 ** 13}
    with pytest.raises(spice.SimulationError):
        loop.start_state(63.5)
    with pytest.raises(spice.SimulationError):
        loop.needed_code(modeldeck.Fit(q0=1e-15), 40, 6.5e9)


def test_the_settled_code_is_fitted_from_the_codes_and_the_phase():
    unit = 3.6e-12
    rng = np.random.default_rng(3)
    held = 30 + rng.integers(-1, 2, 30).astype(float)
    # each cycle the divider edge moves by a unit a code above 30.2, earlier for a faster ring
    steps = -unit * (held - 30.2) + rng.normal(0, 0.1e-12, 30)
    steps[12] -= 20e-12
    errors = np.concatenate([[1e-12], 1e-12 + np.cumsum(steps)])
    code, found = loop.settled_code(held, errors, skip=[12])
    assert code == pytest.approx(30.2, abs=0.02) and found == pytest.approx(unit, rel=0.03)
    # the step left in pulls the fit away, and a code read the wrong way round is refused
    assert abs(loop.settled_code(held, errors)[0] - 30.2) > 0.1
    with pytest.raises(loop.lock.LockError):
        loop.settled_code(60 - held, errors, skip=[12])
    with pytest.raises(loop.lock.LockError):
        loop.settled_code(held[:-1], errors)
    with pytest.raises(loop.lock.LockError):
        loop.settled_code(np.full(30, 30.0), errors)


TRACE_LOG = """ngspice banner
pi_state 0 1048576 0 128 44257 0 0
pi_state 1 1048576 0 128 44257 0 1
pi_state 2 1050000 100 133 1234 17 1
pi_state 3 1049000 200 124 4321 12 0
pi_state 4 1049500 300 128 999 3 1
"""


def test_the_filter_trace_is_read_and_aligned_on_the_codes():
    trace = loop.read_trace(TRACE_LOG)
    assert trace.shape == (5, 7) and trace[2, 1] == 1050000 and trace[4, 4] == 999
    # codes held after reference edges 0 to 3 in fine units, as the record gives them, traced in quarter
    # units: the state after edge k is traced at k + 1
    held = np.array([32.0, 33.25, 31.0, 32.0])
    rows = loop.align_trace(trace, held, 1, 3)
    assert rows[:, 0].tolist() == [2, 3, 4]
    assert loop.state_parameters(rows[0]) == {"integ": 1050000, "acc": 100, "code": 133, "dither": 17, "lfsr": 1234}
    with pytest.raises(loop.lock.LockError):
        loop.align_trace(trace, np.array([32.0, 30.0, 30.0, 30.0]), 1, 3)
    with pytest.raises(loop.lock.LockError):
        loop.align_trace(trace, np.array([32.0, 33.0, 31.0, 32.0]), 1, 3)
    for garbled in ("pi_state 0 1 2 3\npi_state 1 1 2 3\npi_state 2 1 2 3\n", "no trace\n",
                    TRACE_LOG.replace("pi_state 3 ", "pi_state 7 "), TRACE_LOG.replace("44257", "x")):
        with pytest.raises(loop.lock.LockError):
            loop.read_trace(garbled)


def test_output_frequency_over_whole_divider_periods():
    osc = 1e-9 + np.arange(400) / 6.5e9
    div = osc[5::26][:12]
    assert loop.output_frequency(div, osc) == pytest.approx(6.5e9, rel=1e-12)
    with pytest.raises(loop.lock.LockError):
        loop.output_frequency(div[:5], osc)


def test_gear_past_the_last_shift_takes_the_tracking_gains():
    gains = loopdeck.Gains(kp_acq=0x3E, ki_acq=0x3B, kp_trk=0x15, ki_trk=0x1C, n_gears=6)
    assert gains.gear(1) == (3 / 2 ** 15, 3 / 2 ** 13)
    assert gains.gear(2) == (1 / 2 ** 5, 1 / 2 ** 12)
    assert gains.gear(3) == gains.gear(5)


def test_held_gear_is_the_last_of_a_shorter_ladder():
    gains = loopdeck.Gains.for_fine_step(4.4e6)
    kp, ki = gains.gear(gains.start_gear)
    held = gains.held()
    assert held.n_gears == gains.start_gear + 1
    for g in range(held.start_gear, held.start_gear + 3):
        assert held.gear(g) == (kp, ki / 2)
    assert gains.held(0).gear(held.start_gear) == (kp, ki)
    assert held.gear(0) == gains.gear(0)
    with pytest.raises(ValueError):
        loopdeck.Gains(kp_acq=0x1F, ki_acq=0x1E, start_gear=1).held()


def test_solver_choice_reaches_the_deck():
    assert ".options klu" in loopdeck.deck(setup()).splitlines()
    assert ".options klu" not in loopdeck.deck(setup(solver="sparse")).splitlines()


def test_the_band_code_comes_from_the_band_ends():
    fit = modeldeck.Fit(p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17)
    points = [(c, f, 0.0, fit.frequency(c, f)) for c in (40, 44) for f in (0, 63)] + [(44, 32, 0.02, 7e9)]
    target = fit.frequency(44, 27.5)
    assert loop.band_code(points, 44, target) == pytest.approx(27.5, abs=1e-9)
    assert loop.band_code(points, 40, fit.frequency(40, 10.0)) == pytest.approx(10.0, abs=1e-9)
    assert loop.band_code(points, 48, target) is None
    swapped = [(c, 63 - f, s, v) for c, f, s, v in points]
    with pytest.raises(spice.SimulationError):
        loop.band_code(swapped, 44, target)


def test_a_model_loop_started_from_a_traced_state_repeats_its_codes(tmp_path):
    """The model loop traced from its presets, then started again from its filter state and phase
    error at one comparison: the codes and errors that follow must repeat."""
    if not loopdeck.DCO_OSDI.exists():
        pytest.fail("the oscillator model is not built: run make build")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    fit = modeldeck.Fit(p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17, offset=0.5e-12,
                        divider_delay=50e-12)
    coarse, fine = 44, 27
    gains = loopdeck.Gains.for_fine_step(fit.fine_step(coarse, fine)).held()
    traced = loopdeck.build_library(tmp_path, {"TRACE": 1})
    first_run = modeldeck.setup_for(CORNER, fit, coarse, fine, gains, cosim=traced, bias_cycles=2)
    errors, data, run = modeldeck.step_response(first_run, -12e-12, 24, tmp_path)
    refs = modeldeck.edges(data, run, "refo")
    first = run.anchor_edge
    held = np.full(len(refs), np.nan)
    window = refs[first - 1:first + 24]
    held[first - 1:first + 24], _ = loop.lock.code_steps(data["time"], data["v(code)"], window, 4e-9)
    states = loop.align_trace(loop.read_trace((tmp_path / "step.log").read_text()), held, first, 24)

    start = 9
    state = loop.state_parameters(states[start])
    parameters = {"START_STATE": 1, **{f"START_{name.upper()}": value for name, value in state.items()}}
    resumed = replace(first_run, fine=int(states[start][3]) >> 2, cosim=loopdeck.build_library(tmp_path, parameters))
    again, data, run = modeldeck.step_response(resumed, errors[start], 12, tmp_path)
    refs = modeldeck.edges(data, run, "refo")
    window = refs[run.anchor_edge:run.anchor_edge + 11]
    codes, _ = loop.lock.code_steps(data["time"], data["v(code)"], window, 4e-9)
    assert codes.tolist() == held[first + start:first + start + 11].tolist()
    assert np.max(np.abs(again - errors[start:start + 12])) < 0.5e-12


def test_the_divider_model_takes_the_fitted_lead():
    fit = modeldeck.Fit(divider_delay=54e-12, divider_lead=15)
    assert loopdeck.model_parameters("divider", fit, 22, 4e-9) == "delay=5.4e-11 lead=15"
    assert loopdeck.model_parameters("divider", modeldeck.Fit(), 26, 4e-9).endswith(" lead=0")
    for lead in (22, -1):
        with pytest.raises(ValueError):
            loopdeck.model_parameters("divider", modeldeck.Fit(divider_lead=lead), 22, 4e-9)
