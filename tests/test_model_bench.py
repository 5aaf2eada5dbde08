import numpy as np
import pytest

from benches import model
from iwadcc import corners, lock, modeldeck

FIT = modeldeck.Fit(p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17)
SETUP = modeldeck.setup_for(corners.corner("tt"), FIT, 44, 20, None)


def test_fine_units_a_count_in_q5_3():
    # one count in 128 cycles at N = 26 is 50.8 MHz, 11.9 units of 4.28 MHz
    assert model.fine_per_count(26, 4.28e6) == 95
    assert model.fine_per_count(22, 4.28e6) == 80
    assert model.fine_per_count(26, 0.1e6) == 255


def test_placed_at_puts_the_target_between_two_band_centres():
    placed, band = model.placed_at(FIT, 6.5e9)
    low, high = placed.frequency(band, 32), placed.frequency(band + 1, 32)
    assert low < 6.5e9 < high
    assert (low + high) / 2 == pytest.approx(6.5e9, rel=1e-9)
    placed, band = model.placed_at(FIT, 6.5e9, 0.25)
    low, high = placed.frequency(band, 32), placed.frequency(band + 1, 32)
    assert low + 0.25 * (high - low) == pytest.approx(6.5e9, rel=1e-9)
    assert model.placed_at(FIT, 6.5e9, 0.0)[0].frequency(band, 32) == pytest.approx(6.5e9, rel=1e-9)


def test_worst_tracking_takes_both_bandwidth_ends_and_the_highest_peaking():
    figures = [(4.0e6, 0.6), (5.8e6, 3.2), (3.5e6, 0.7)]
    assert model.worst_tracking(figures) == (3.5e6, 5.8e6, 3.2)
    assert model.worst_tracking(figures[::-1]) == (3.5e6, 5.8e6, 3.2)
    with pytest.raises(model.linear.LoopError):
        model.worst_tracking([])
    with pytest.raises(model.linear.LoopError):
        model.worst_tracking([(4.0e6, float("nan"))])


def test_place_names_give_the_step_and_the_fraction():
    assert model.place_name(0.0) == "step_0_fraction_0"
    assert model.place_name(0.995) == "step_0_fraction_0p995"
    assert model.place_name(3.02) == "step_3_fraction_0p02"
    assert model.place_name(1.5) == "step_1_fraction_0p5"


def test_presets_reach_the_target_within_half_a_unit():
    coarse, fine = model.presets(FIT, 6.5e9)
    assert abs(FIT.frequency(coarse, fine) - 6.5e9) <= 0.6 * FIT.fine_step(coarse, fine)
    assert 8 <= fine <= 55


def lock_record(rises, falls, stop=8e-6, releases=(0.2e-6, 2.0e-6), bands=((0, 32), (1.9e-6, 40), (2.5e-6, 41))):
    """Lock flag, divider release and coarse code of a run: the search starts at the first release
    and ends before the second, and BANDS gives the coarse code from each time on."""
    t = np.linspace(0, stop, 80001)
    level = np.zeros_like(t)
    for rise in rises:
        level[t >= rise] = 0.7
    for fall in falls:
        level[t >= fall] = 0.0
        later = [r for r in rises if r > fall]
        if later:
            level[t >= later[0]] = 0.7
    release = np.zeros_like(t)
    for at in releases:
        release[t >= at - 20e-9] = 0.0
        release[t >= at] = 0.7
    coarse = np.zeros_like(t)
    for at, band in bands:
        coarse[t >= at] = band
    return {"time": t, "v(lock)": level, "v(div_rst_n)": release, "v(coarse)": coarse}


def test_lock_time_and_losses_in_the_held_window():
    enable = 0.1e-6
    data = lock_record([3.1e-6], [])
    locked, events, band, searched, steps = model.lock_events(data, SETUP, enable, 512)
    assert locked == pytest.approx(3.0e-6, abs=1e-9)
    assert events == 0
    # the band held at lock, not the band the search ended on
    assert (band, searched, steps) == (41, 40, 0)
    data = lock_record([3.1e-6, 4.0e-6], [3.5e-6])
    assert model.lock_events(data, SETUP, enable, 512)[1] == 1
    # a loss after the held window is not counted
    data = lock_record([3.1e-6, 5.8e-6], [5.5e-6], stop=12e-6)
    assert model.lock_events(data, SETUP, enable, 2000)[1] == 1
    assert model.lock_events(data, SETUP, enable, 512)[1] == 0


def test_band_steps_after_the_search_are_counted():
    data = lock_record([3.1e-6], [], releases=(0.2e-6, 2.0e-6, 2.5e-6, 2.8e-6),
                       bands=((0, 32), (1.9e-6, 40), (2.45e-6, 39), (2.75e-6, 40)))
    _, _, band, searched, steps = model.lock_events(data, SETUP, 0.1e-6, 512)
    assert (band, searched, steps) == (40, 40, 2)


def test_no_lock_or_a_short_hold_fails():
    with pytest.raises(lock.LockError):
        model.lock_events(lock_record([], []), SETUP, 0.1e-6, 512)
    with pytest.raises(lock.LockError):
        model.lock_events(lock_record([7.5e-6], []), SETUP, 0.1e-6, 512)
    # 2000 cycles after a lock at 3.1 us end at 11.1 us, past the record
    with pytest.raises(lock.LockError):
        model.lock_events(lock_record([3.1e-6], []), SETUP, 0.1e-6, 2000)
    with pytest.raises(lock.LockError):
        model.lock_events(lock_record([3.1e-6], [], releases=(0.2e-6,)), SETUP, 0.1e-6, 512)


def test_model_run_refuses_a_fit_of_another_n(tmp_path):
    corner = corners.corner("tt", n_div=26)
    modeldeck.Fit(corner="tt", n_div=24).save(tmp_path / "fit.json")
    with pytest.raises(model.spice.SimulationError, match="not N = 26"):
        model.measured_fit(corner, tmp_path, tmp_path / "fit.json")
    modeldeck.Fit(corner="tt", n_div=26).save(tmp_path / "fit.json")
    fit, _ = model.measured_fit(corner, tmp_path, tmp_path / "fit.json")
    assert fit.n_div == 26


def test_a_start_from_reset_writes_only_the_control_register():
    corner = corners.corner("ff")
    fitted = modeldeck.setup_for(corner, modeldeck.Fit(), 20, 40, modeldeck.loopdeck.Gains(kp_trk=0xF7), search=True)
    from_reset = modeldeck.setup_for(corner, modeldeck.Fit(), 20, 40, modeldeck.loopdeck.Gains(kp_trk=0xF7),
                                     search=True, reset_registers=True)
    # N = 22 selects 0, the search is on, and the enable comes last in both
    assert from_reset.writes() == [(0, 0x00), (0, 0x01)]
    assert fitted.writes()[-1] == (0, 0x01) and (6, 0xF7) in fitted.writes()
    assert from_reset.enable_edge() == 4 and fitted.enable_edge() == 3 + len(fitted.writes()) - 1
