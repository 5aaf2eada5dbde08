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


def test_worst_place_puts_the_target_between_two_band_centres():
    placed, band = model.worst_place(FIT, 6.5e9)
    low, high = placed.frequency(band, 32), placed.frequency(band + 1, 32)
    assert low < 6.5e9 < high
    assert (low + high) / 2 == pytest.approx(6.5e9, rel=1e-9)


def test_presets_reach_the_target_within_half_a_unit():
    coarse, fine = model.presets(FIT, 6.5e9)
    assert abs(FIT.frequency(coarse, fine) - 6.5e9) <= 0.6 * FIT.fine_step(coarse, fine)
    assert 8 <= fine <= 55


def lock_record(rises, falls, stop=8e-6):
    t = np.linspace(0, stop, 80001)
    level = np.zeros_like(t)
    for rise in rises:
        level[t >= rise] = 0.7
    for fall in falls:
        level[t >= fall] = 0.0
        later = [r for r in rises if r > fall]
        if later:
            level[t >= later[0]] = 0.7
    return {"time": t, "v(lock)": level}


def test_lock_time_and_losses_in_the_held_window():
    enable = 0.1e-6
    data = lock_record([3.1e-6], [])
    locked, events = model.lock_events(data, SETUP, enable, 512)
    assert locked == pytest.approx(3.0e-6, abs=1e-9)
    assert events == 0
    data = lock_record([3.1e-6, 4.0e-6], [3.5e-6])
    assert model.lock_events(data, SETUP, enable, 512)[1] == 1
    # a loss after the held window is not counted
    data = lock_record([3.1e-6, 5.8e-6], [5.5e-6])
    assert model.lock_events(data, SETUP, enable, 512)[1] == 0


def test_no_lock_or_a_short_hold_fails():
    with pytest.raises(lock.LockError):
        model.lock_events(lock_record([], []), SETUP, 0.1e-6, 512)
    with pytest.raises(lock.LockError):
        model.lock_events(lock_record([7.5e-6], []), SETUP, 0.1e-6, 512)
