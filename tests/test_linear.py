import math

import pytest

from iwadcc import linear
from iwadcc.loopdeck import Gains

F_OSC = 6.5e9
SIGMA = 1e-12
LATENCY = 1.01
# the largest fine step measured near 6.4 GHz
LARGEST_STEP = 6.3e6


def tracking(k_dco):
    kp_register, ki_register = linear.tracking_gains(k_dco, F_OSC, SIGMA, LATENCY)
    return Gains.value(kp_register), Gains.value(ki_register), linear.unit_shift(k_dco, F_OSC)


def test_detector_gain_is_sqrt_two_over_pi_per_sigma():
    assert linear.detector_gain(1e-12) == pytest.approx(0.7979e12, rel=1e-3)
    assert linear.detector_gain(2e-12) == pytest.approx(linear.detector_gain(1e-12) / 2)
    with pytest.raises(linear.LoopError):
        linear.detector_gain(0)


def test_unit_shift():
    assert linear.unit_shift(4e6, 6.4e9, 4e-9) == pytest.approx(2.5e-15 * 1000)
    with pytest.raises(linear.LoopError):
        linear.unit_shift(-1, 6.4e9)


def test_type_one_loop_has_the_textbook_bandwidth():
    # no integrator, no latency beyond the one-cycle update: |H| = 1/sqrt(2) near a*f_ref/(2*pi) for small a
    k_pd, shift = linear.detector_gain(SIGMA), 1e-15
    a = k_pd * shift * 0.05
    corner, peaking = linear.bandwidth(0.05, 0.0, k_pd, shift, 0.0)
    assert corner == pytest.approx(a / (2 * math.pi * 4e-9), rel=0.05)
    assert peaking < 0.05


def test_bandwidth_follows_the_detector_gain_and_the_latency_raises_peaking():
    kp, ki, shift = tracking(4.5e6)
    k_pd = linear.detector_gain(SIGMA)
    base, base_peak = linear.bandwidth(kp, ki, k_pd, shift, LATENCY)
    half, _ = linear.bandwidth(kp, ki, k_pd / 2, shift, LATENCY)
    assert 0.35 < half / base < 0.65
    _, late_peak = linear.bandwidth(kp, ki, k_pd, shift, 3.0)
    assert late_peak > base_peak


def test_unstable_loop_is_refused():
    k_pd = linear.detector_gain(SIGMA)
    assert linear.stable(60, 1, k_pd, 1e-14, 2.0)
    assert not linear.stable(600, 1, k_pd, 1e-14, 2.0)
    with pytest.raises(linear.LoopError):
        linear.bandwidth(600, 1, k_pd, 1e-14, 2.0)


def test_tracking_gains_meet_the_row_at_every_measured_step():
    for k_dco in (3.6e6, 4.5e6, LARGEST_STEP):
        kp, ki, shift = tracking(k_dco)
        corner, peaking = linear.bandwidth(kp, ki, linear.detector_gain(SIGMA), shift, LATENCY)
        assert 4e6 < corner < 10e6
        assert peaking < 1.0
        assert 70 <= kp / ki <= 180


def test_linear_against_time_domain_at_the_largest_step():
    kp, ki, shift = tracking(LARGEST_STEP)
    linear_bw, _ = linear.bandwidth(kp, ki, linear.detector_gain(SIGMA), shift, LATENCY)
    dithered = linear.time_domain_bandwidth(kp, ki, shift, LATENCY, SIGMA)
    assert 2e6 * 1.2 < dithered < 12e6 / 1.2
    assert dithered == pytest.approx(linear_bw, rel=0.3)


def test_linear_against_time_domain_with_ki_at_its_least_step():
    kp, _, shift = tracking(LARGEST_STEP)
    ki = Gains.value(0x1F)
    assert ki == 2.0 ** -15
    linear_bw, _ = linear.bandwidth(kp, ki, linear.detector_gain(SIGMA), shift, LATENCY)
    dithered = linear.time_domain_bandwidth(kp, ki, shift, LATENCY, SIGMA)
    assert dithered == pytest.approx(linear_bw, rel=0.3)


def test_time_domain_sign_and_scale():
    kp, ki, shift = tracking(4.5e6)
    slow = linear.response_at(0.3e6, kp, ki, shift, LATENCY, SIGMA, SIGMA)
    fast = linear.response_at(40e6, kp, ki, shift, LATENCY, SIGMA, SIGMA)
    # the sigma-delta's steps make the small-signal response peak well below the corner
    assert 0.8 < slow < 1.5
    assert fast < 0.3
    plain = linear.response_at(0.3e6, kp, ki, shift, LATENCY, SIGMA, SIGMA, quantized=False, dither=False)
    assert plain == pytest.approx(1.0, abs=0.1)
    # a detector of the wrong sign runs away instead of tracking
    with pytest.raises(linear.LoopError):
        linear.time_domain(-kp, ki, shift, LATENCY, SIGMA, 100)


def test_loop_gains_ladder_reaches_the_tracking_gear():
    gains = linear.loop_gains(4.5e6, F_OSC, SIGMA, LATENCY)
    kp_acq = Gains.value(gains.kp_acq)
    kp_trk = Gains.value(gains.kp_trk)
    assert kp_acq == 4.0 and Gains.value(gains.ki_acq) == 1.0
    last_ladder_kp, _ = gains.gear(gains.n_gears - 2)
    assert 1.4 * kp_trk <= last_ladder_kp <= 6 * kp_trk
