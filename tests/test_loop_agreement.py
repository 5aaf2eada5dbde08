import json
from types import SimpleNamespace

import numpy as np
import pytest

from benches.loop_agreement import about_thresholds
from benches import loop
from iwadcc import corners, lock, loopdeck, modeldeck, spice


def test_thresholds_are_taken_out_before_comparing():
    path = -20e-12 * np.exp(-np.arange(20) / 5.0)
    assert about_thresholds(path + 2e-12, 2e-12, path - 1e-12, -1e-12) == pytest.approx(0.0, abs=1e-9)
    # 2 ps apart, as a share of the transistor run's first error: 18 ps, then 20 ps
    assert about_thresholds(path + 2e-12, 0.0, path, 0.0) == pytest.approx(100 / 9)
    assert about_thresholds(path, 0.0, path + 2e-12, 0.0) == pytest.approx(10.0)


def test_agreement_refuses_garbled_input():
    path = -20e-12 * np.exp(-np.arange(20) / 5.0)
    with pytest.raises(lock.LockError):
        about_thresholds(path, 0.0, path[:-3], 0.0)
    with pytest.raises(lock.LockError):
        about_thresholds(np.where(np.arange(20) == 4, np.nan, path), 0.0, path, 0.0)


def edge_wave(times, high=0.7, width=1e-9):
    """Square pulses of WIDTH rising at TIMES, with 2 ps edges."""
    time, level = [0.0], [0.0]
    for edge in times:
        time += [edge - 1e-12, edge + 1e-12, edge + width - 1e-12, edge + width + 1e-12]
        level += [0.0, high, high, 0.0]
    return np.array(time), np.array(level)


def recorded_run(errors, turns, t_ref=4e-9):
    """A record of comparisons with errors ERRORS, the detector calling early below TURNS (one a
    comparison), two reference edges ahead of the first compared one."""
    refs = 2e-9 + t_ref * np.arange(len(errors) + 3)
    divs = refs[2:2 + len(errors)] + errors
    grid = np.arange(0, refs[-1] + t_ref, 0.5e-12)
    ref_t, ref_v = edge_wave(refs)
    div_t, div_v = edge_wave(divs)
    # the detector answers half a period after each comparison
    early = np.zeros_like(grid)
    for edge, error, turn in zip(refs[2:], errors, turns):
        early[grid >= edge + t_ref / 2] = 0.7 * (error < turn)
    data = {"time": grid, "v(refo)": np.interp(grid, ref_t, ref_v), "v(div)": np.interp(grid, div_t, div_v),
            "v(early)": early}
    return data, SimpleNamespace(corner={"vdd": 0.7}, anchor=refs[2])


def test_the_threshold_is_read_from_the_comparisons_before_the_step():
    from benches.loop import threshold_before

    before = np.array([-9, -5, -3, 3, 4, 3, 1, -3, -4, -1, 3, 4, 1, -3]) * 1e-12 + 0.8e-12
    after = np.array([-20, -18, -15, -11, -7, -3, 1, 4, 3]) * 1e-12
    errors = np.concatenate([before, after])
    # the detector turns at +0.8 ps before the step and at +2.5 ps after it, where only the
    # comparisons before it may be read
    turns = np.where(np.arange(errors.size) < before.size, 0.8e-12, 2.5e-12)
    data, run = recorded_run(errors, turns)
    threshold, found = threshold_before(data, run, before.size)
    assert np.allclose(found, before, atol=1e-15)
    # the threshold lies midway between the nearest errors called either way, -0.2 and +1.8 ps
    assert threshold == pytest.approx(0.8e-12, abs=1e-15)
    # read over the step as well, the +1 ps called early after it moves the threshold to +1.4 ps
    everything, _ = threshold_before(data, run, errors.size)
    assert everything == pytest.approx(1.4e-12, abs=1e-15)
    with pytest.raises(lock.LockError):
        threshold_before(data, run, errors.size + 3)


def step_path(start=-1e-12, step=-20e-12, cycles=21):
    """Errors from the comparison before a step: START, then the step decaying."""
    return np.concatenate([[start], start + step * np.exp(-np.arange(cycles - 1) / 5.0)])


def test_the_figure_is_the_mean_of_the_model_starts():
    from benches.loop import step_agreement

    transistor = step_path()
    # two starts 2 ps either side average to the transistor's path, and each is 10% of the step away
    figure, mean, each = step_agreement(transistor, [transistor + 2e-12, transistor - 2e-12], -20e-12)
    assert figure == pytest.approx(0.0, abs=1e-9) and np.allclose(mean, transistor)
    assert each == pytest.approx([10.0, 10.0])
    figure, _, each = step_agreement(transistor, [transistor + 4e-12, transistor + 2e-12, transistor], -20e-12)
    assert figure == pytest.approx(10.0) and each == pytest.approx([20.0, 10.0, 0.0])
    # only the comparisons after the start count
    moved = transistor.copy()
    moved[0] += 30e-12
    assert step_agreement(transistor, [moved], -20e-12)[0] == pytest.approx(0.0, abs=1e-9)


def test_the_figure_refuses_garbled_runs():
    from benches.loop import step_agreement

    transistor = step_path()
    with pytest.raises(lock.LockError):
        step_agreement(transistor, [transistor[:-1]], -20e-12)
    with pytest.raises(lock.LockError):
        step_agreement(transistor, [np.where(np.arange(21) == 6, np.nan, transistor)], -20e-12)
    with pytest.raises(lock.LockError):
        step_agreement(transistor, [transistor], 0.0)


def test_the_model_oscillator_comes_from_the_band_ends():
    from benches.loop import preset_code

    fit = modeldeck.Fit(p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17)
    # the band's measured ends run 0.2% slower than the fitted law
    points = [(44, f, 0.0, fit.frequency(44, f) * 0.998) for f in (0, 63)]
    target = fit.frequency(44, 30.0)
    code = preset_code(fit, points, 44, target)
    assert fit.frequency(44, code) * 0.998 == pytest.approx(target, rel=1e-4)
    assert code > 30.5
    assert preset_code(fit, points, 40, target) == pytest.approx(loop.needed_code(fit, 40, target))


RECORD = {"form": "two-run", "corner": "tt", "n_div": 26, "coarse": 44, "needed_fine": 30.0,
          "first_compared_ns": 50.5, "gains": {}, "bias_cycles": 4, "step_cycles": [21, 40],
          "step": {"step_ps": -20.0}}


def write_record(folder, summary=RECORD, points=None, fit=None):
    if fit is None:
        fit = modeldeck.Fit(corner="tt", n_div=26, p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17)
        # band 44 runs at 6.5 GHz at fine code 30
        fit = fit.scaled(fit.frequency(44, 30.0) / 6.5e9)
    points = points if points is not None else [(44, f, 0.0, fit.frequency(44, f)) for f in (0, 63)]
    folder.mkdir(exist_ok=True)
    (folder / "loop_summary.json").write_text(json.dumps(summary))
    (folder / "fit_points.json").write_text(json.dumps(points))
    fit.save(folder / "fit.json")
    return fit


def test_a_replay_refuses_a_missing_or_garbled_record(tmp_path):
    fit = write_record(tmp_path / "good")
    # the record's preset follows from its fit, but the waveform and the trace are missing
    with pytest.raises(spice.SimulationError, match="locked.txt"):
        loop.replay(tmp_path / "good", tmp_path / "out")
    (tmp_path / "good" / "locked.txt").write_text("time v(refo)\n0 0\n1e-9 0.7\n")
    with pytest.raises(spice.SimulationError, match="locked.log"):
        loop.replay(tmp_path / "good", tmp_path / "out")

    cases = {
        "whole": {**RECORD, "form": "whole"},
        "moved": {**RECORD, "needed_fine": 31.0},
        "other": {**RECORD, "n_div": 24},
    }
    for name, summary in cases.items():
        write_record(tmp_path / name, summary)
        with pytest.raises(spice.SimulationError):
            loop.replay(tmp_path / name, tmp_path / "out")
    write_record(tmp_path / "garbled")
    (tmp_path / "garbled" / "fit_points.json").write_text("[[44, 0, 0.0,")
    with pytest.raises(spice.SimulationError, match="garbled"):
        loop.replay(tmp_path / "garbled", tmp_path / "out")
    (tmp_path / "bare").mkdir()
    with pytest.raises(spice.SimulationError, match="missing"):
        loop.replay(tmp_path / "bare", tmp_path / "out")
    assert loop.preset_code(fit, json.loads((tmp_path / "good" / "fit_points.json").read_text()), 44,
                            6.5e9) == pytest.approx(30.0)


def test_the_model_starts_from_the_transistor_state_about_its_offset(tmp_path):
    """Three model starts from a filter state: each first comparison lands where it was asked about
    the fit's offset, and the step follows one comparison later."""
    if not loopdeck.COSIM.exists() or not loopdeck.DCO_OSDI.exists():
        pytest.fail("the logic library or the oscillator model is not built: run make build")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    fit = modeldeck.Fit(p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17, offset=0.7e-12,
                        divider_delay=50e-12)
    coarse, needed = 44, 27.3
    gains = loopdeck.Gains.for_fine_step(fit.fine_step(coarse, needed)).held()
    run = SimpleNamespace(n_div=26, coarse=coarse, gains=gains, bias_cycles=2)
    # edge, integrator, accumulator, code, LFSR, last dither, call
    state = np.array([30, int(needed * 2 ** 15), 0, int(needed * 4), 0xACE1, 0, 0])
    spread = np.array([-0.5e-12, 0.0, 0.5e-12])
    corner = corners.corner("tt")
    rows = loop.model_runs(corner, fit, run, state, -1e-12, -20e-12, 6, needed, tmp_path, spread=spread)
    assert rows.shape == (3, 6)
    assert np.allclose(rows[:, 0], -1e-12 + spread, atol=0.06e-12)
    assert np.allclose(rows[:, 1] - rows[:, 0], -20e-12, atol=2e-12)


def test_the_whole_loop_model_reads_no_settled_code(tmp_path):
    """The whole loop's model from a summary that holds no settled code: it starts as far from the
    fit's offset as the transistor loop from its threshold."""
    if not loopdeck.COSIM.exists() or not loopdeck.DCO_OSDI.exists():
        pytest.fail("the logic library or the oscillator model is not built: run make build")
    from benches.loop_agreement import model_run

    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    fit = modeldeck.Fit(p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17, offset=-0.6e-12,
                        divider_delay=50e-12)
    gains = loopdeck.Gains.for_fine_step(fit.fine_step(44, 27.3), start_gear=1)
    summary = {"coarse": 44, "fine": 27, "needed_fine": 27.3, "n_div": 26, "gains": vars(gains), "bias_cycles": 2,
               "initial_error_ps": -20.0, "detector_threshold_ps": 1.5, "errors_ps": [0.0] * 8}
    errors, offset = model_run(corners.corner("tt"), fit, summary, tmp_path)
    assert offset == -0.6e-12 and errors.size == 8
    assert errors[0] - offset == pytest.approx(-21.5e-12, abs=0.06e-12)
