import math

import numpy as np
import pytest

from iwadcc import jitter, linear, spice
from iwadcc.measure import MeasureError

PERIOD = 154e-12


def ring(times, delays, period=PERIOD, stop=None, step=0.25e-12):
    """A sine-like node whose phase jumps by each delay at each kick time."""
    stop = stop or times[-1] + 4 * period
    t = np.arange(0.0, stop, step)
    shift = np.zeros_like(t)
    for at, delay in zip(times, delays):
        shift[t > at] += delay
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * (t - shift) / period)


def test_edge_shifts_recover_known_delays_and_phases():
    times = jitter.kick_times(PERIOD, kicks=12)
    delays = 1e-13 * np.sin(2 * np.pi * np.arange(12) / 5)
    t, node = ring(times, delays)
    phases, shifts, period = jitter.edge_shifts(t, node, 0.35, times, PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert shifts == pytest.approx(delays, abs=3e-15)
    before = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    expected = ((times - before) / PERIOD) % 1.0
    assert np.allclose(phases, expected, atol=2e-3)
    # the delay's sign is kept: a late edge is a positive shift
    assert np.sign(shifts[1]) == np.sign(delays[1])


def alternating_ring(times, delays, difference, start, period=PERIOD, step=0.25e-12):
    """As ring, with alternate periods DIFFERENCE apart, as the divide-by-2 makes them, and the
    first rising edge at START."""
    stop = times[-1] + 4 * period
    count = int(stop / period) + 3
    edges = np.concatenate([[start - period], start + np.cumsum(period + difference / 2 * (-1.0) ** np.arange(count))])
    for at, delay in zip(times, delays):
        edges[edges > at] += delay
    t = np.arange(0.0, stop, step)
    index = np.searchsorted(edges, t, side="right") - 1
    phase = index + (t - edges[index]) / (edges[index + 1] - edges[index])
    return t, 0.35 + 0.35 * np.sin(2 * np.pi * phase)


# the first start leaves an odd count of settled periods ahead of the first kick, the second an even one
@pytest.mark.parametrize("start", [0.1 * PERIOD, 0.6 * PERIOD])
def test_edge_shifts_cancel_alternate_periods(start):
    times = jitter.kick_times(PERIOD, kicks=12)
    delays = 1e-13 * np.cos(2 * np.pi * np.arange(12) / 5)
    t, node = alternating_ring(times, delays, 0.8e-12, start)
    phases, shifts, period = jitter.edge_shifts(t, node, 0.35, times, PERIOD)
    assert period == pytest.approx(PERIOD, abs=2e-15)
    assert shifts == pytest.approx(delays, abs=5e-15)


def test_edge_shifts_need_settled_edges():
    times = jitter.kick_times(PERIOD, kicks=4)
    t, node = ring(times, np.zeros(4))
    with pytest.raises(MeasureError):
        jitter.edge_shifts(t[t > times[0] - PERIOD], node[t > times[0] - PERIOD], 0.35, times, PERIOD)


def test_sensitivity_wraps_around_the_cycle():
    phases = np.array([0.05, 0.3, 0.55, 0.8, 0.95, 0.15, 0.45, 0.7])
    shifts = np.sin(2 * np.pi * phases) * 1e-13
    grid, h = jitter.sensitivity(phases, shifts, charge=1e-15, points=8)
    assert h == pytest.approx(np.sin(2 * np.pi * grid) * 100, abs=25)
    with pytest.raises(MeasureError):
        jitter.sensitivity(phases[:2], shifts[:2], points=16)


def test_white_oscillator_noise_has_the_random_walk_slope():
    frequency = np.array([1e6, 2e6, 10e6])
    h = np.full(16, 50.0)
    noise_frequency = np.logspace(3, 10, 29)
    spectra = np.full((16, 29), 1e-22)
    psd = jitter.oscillator_psd(frequency, h, spectra, noise_frequency)
    assert psd[0] == pytest.approx(3 * 50.0 ** 2 * 1e-22 / (2 * math.pi * 1e6) ** 2)
    assert psd[0] / psd[1] == pytest.approx(4.0)
    # flicker raises the low end only, through the cycle's mean sensitivity
    flicker = spectra + 1e-16 / noise_frequency[None, :]
    louder = jitter.oscillator_psd(frequency, h, flicker, noise_frequency)
    assert louder[0] > psd[0] and louder[0] / psd[0] > louder[2] / psd[2]
    odd = jitter.oscillator_psd(frequency, np.tile([50.0, -50.0], 8), flicker, noise_frequency)
    assert odd[0] == pytest.approx(psd[0], rel=1e-6)


def test_integrated_flat_spectrum():
    frequency = np.logspace(5, 9, 4001)
    value = jitter.integrate(frequency, np.full_like(frequency, 1e-30))
    assert value == pytest.approx(math.sqrt(99e6 * 1e-30), rel=1e-3)


def test_loop_passes_the_reference_and_high_passes_the_oscillator():
    kp, ki, latency, sigma = 0.055, 0.00043, 1.01, 1e-12
    frequency = np.array([0.1e6, 100e6])
    oscillator = np.full(2, 1e-30)
    psd = jitter.loop_sources(frequency, kp, ki, 4.3e6, 6.5e9, sigma, latency, oscillator, 0.25)
    nyquist = 125e6
    assert psd["reference"][0] == pytest.approx(sigma ** 2 / nyquist, rel=0.05)
    assert psd["reference"][1] < 0.2 * psd["reference"][0]
    assert psd["oscillator"][0] < 0.01 * oscillator[0]
    shift = linear.unit_shift(4.3e6, 6.5e9)
    # a quarter-unit step: a sixteenth of the whole unit's power
    assert psd["sigma_delta"][1] == pytest.approx((shift / 4) ** 2 / 6 / nyquist, rel=0.5)
    whole = jitter.loop_sources(frequency, kp, ki, 4.3e6, 6.5e9, sigma, latency, oscillator, 1.0)
    assert whole["sigma_delta"] == pytest.approx(16 * psd["sigma_delta"], rel=1e-9)
    with pytest.raises(linear.LoopError):
        jitter.loop_sources(frequency, kp, ki, 4.3e6, 6.5e9, sigma, latency, oscillator, 0.0)
    assert psd["bang_bang"][0] == pytest.approx((1 - 2 / math.pi) / nyquist / linear.detector_gain(sigma) ** 2, rel=0.05)


def test_missing_noise_record_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        jitter.read_noise(tmp_path, 2)
