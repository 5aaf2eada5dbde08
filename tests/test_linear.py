import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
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


def test_sigma_delta_jitter_of_a_quarter_step():
    # quantization and dither, a twelfth of a step squared each: 4 ps a unit gives 0.408 ps at a quarter
    assert linear.sigma_delta_jitter(4e-12, 0.25) == pytest.approx(0.4082e-12, rel=1e-3)
    assert linear.sigma_delta_jitter(4e-12, 1.0) == pytest.approx(4 * linear.sigma_delta_jitter(4e-12, 0.25))
    with pytest.raises(linear.LoopError):
        linear.sigma_delta_jitter(4e-12, 0.0)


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


def tracking_registers(k_dco, sigma=SIGMA):
    return linear.tracking_gains(k_dco, F_OSC, sigma, LATENCY)


def linear_with_sigma_delta(kp, ki, shift):
    """The linear loop with the detector gain set by everything at the detector's input: the
    reference, the sigma-delta's quarter step, and the part of the 1 ps rms modulation that the loop
    misses at its own corner, found by iteration."""
    inner = math.hypot(SIGMA, linear.sigma_delta_jitter(shift, 0.25))
    total = inner
    for _ in range(30):
        k_pd = linear.detector_gain(total)
        corner, _ = linear.bandwidth(kp, ki, k_pd, shift, LATENCY)
        missed = abs(1 - linear.closed_loop(corner, kp, ki, k_pd, shift, LATENCY)[0])
        total = math.hypot(inner, SIGMA * missed)
    return corner


@pytest.mark.parametrize("k_dco", [3.6e6, LARGEST_STEP])
def test_linear_against_time_domain_off_an_integer_code(k_dco):
    kp_register, ki_register = tracking_registers(k_dco)
    kp, ki, shift = tracking(k_dco)
    expected = linear_with_sigma_delta(kp, ki, shift)
    for bandwidth, peaking in linear.tracking_figures(kp_register, ki_register, shift, LATENCY, SIGMA,
                                                       places=(0.02, 0.25, 0.5)):
        assert 0.75 < bandwidth / expected < 1.15
        assert peaking < 1.5


def test_linear_against_time_domain_with_ki_at_its_least_step():
    kp_register, _ = tracking_registers(LARGEST_STEP)
    kp, _, shift = tracking(LARGEST_STEP)
    ki = Gains.value(0x1F)
    assert ki == 2.0 ** -15
    expected = linear_with_sigma_delta(kp, ki, shift)
    for bandwidth, _ in linear.tracking_figures(kp_register, 0x1F, shift, LATENCY, SIGMA, places=(0.02, 0.25, 0.5)):
        assert 0.75 < bandwidth / expected < 1.15


def test_time_domain_sign_and_scale():
    kp_register, ki_register = tracking_registers(4.5e6)
    shift = linear.unit_shift(4.5e6, F_OSC)
    gains = linear.response([0.3e6, 40e6], kp_register, ki_register, shift, LATENCY, SIGMA, 1.4e-12, 0.25)
    assert 0.8 < gains[0] < 1.3
    assert gains[1] < 0.3
    # a detector of the wrong sign runs away: the divider phase walks off by many units
    _, divider = linear.time_domain(kp_register, ki_register, -shift, LATENCY, SIGMA, 2000, 0.25)
    assert abs(divider[-1, 0]) > 100 * shift


def test_integer_code_peaks_more_than_a_fraction_at_the_largest_step():
    """At a needed level on a code the divider phase sits on a grid of one sigma-delta step, which
    reference jitter well under the step can't dither: the loop peaks there. A quarter step at the
    largest fine step moves the edge 0.97 ps, so the grid shows with a quarter of the row's jitter and
    the gains tuned for it, the same loop as a whole-unit step under 1 ps."""
    sigma = SIGMA / 4
    kp_register, ki_register = tracking_registers(LARGEST_STEP, sigma)
    shift = linear.unit_shift(LARGEST_STEP, F_OSC)
    (_, integer), (_, fraction) = linear.tracking_figures(kp_register, ki_register, shift, LATENCY, sigma,
                                                          places=(0.0, 0.25))
    assert integer > fraction + 1.0


def test_a_quarter_step_keeps_the_integer_code_flat_under_the_rows_jitter():
    kp_register, ki_register = tracking_registers(LARGEST_STEP)
    shift = linear.unit_shift(LARGEST_STEP, F_OSC)
    figures = linear.tracking_figures(kp_register, ki_register, shift, LATENCY, SIGMA)
    assert len(figures) == len(linear.FRACTIONS)
    for bandwidth, peaking in figures:
        assert 4e6 < bandwidth < 8e6
        assert peaking < 1.0


def test_fraction_outside_a_unit_is_refused():
    with pytest.raises(linear.LoopError):
        linear.time_domain(0xD8, 0xDF, 3e-12, LATENCY, SIGMA, 100, 4.0)
    with pytest.raises(linear.LoopError):
        linear.time_domain(0xD8, 0xDF, 3e-12, LATENCY, SIGMA, 100, -0.1)
    with pytest.raises(linear.LoopError):
        linear.needed_places(fractions=(0.5, 1.0))


def test_levels_and_steps_follow_the_measured_weights():
    assert linear.levels(np.array([128, 129, 130, 131, 132]), (0.45, 0.2)).tolist() == pytest.approx(
        [32, 32.2, 32.45, 32.65, 33])
    assert linear.sigma_delta_steps((0.45, 0.2)) == pytest.approx([0.2, 0.25, 0.2, 0.35])
    assert linear.sigma_delta_steps() == pytest.approx([0.25] * 4)
    with pytest.raises(linear.LoopError):
        linear.sigma_delta_steps((0.2, 0.25))
    with pytest.raises(linear.LoopError):
        linear.sigma_delta_steps((0.8, 0.25))


def test_needed_places_cover_every_distinct_step():
    assert linear.needed_places() == list(linear.FRACTIONS)
    # a pattern that repeats every two steps needs two of them, and an uneven one all four
    assert linear.needed_places((0.5, 0.2), (0.0, 0.5)) == [0.0, 0.5, 1.0, 1.5]
    assert linear.needed_places((0.45, 0.2), (0.5,)) == [0.5, 1.5, 2.5, 3.5]


def test_needed_level_lies_in_its_own_step():
    """With no modulation, jitter or gain the divider phase stays put only if the code the
    filter starts from applies the needed level; a level placed in the wrong step walks off."""
    weights = (0.45, 0.2)
    shift = linear.unit_shift(4.5e6, F_OSC)
    _, divider = linear.time_domain(0x1F, 0x0F, shift, LATENCY, 0.0, 400, [0.0, 1.5, 3.5], weights=weights)
    # the filter holds the level of code 32 and dithers about the middle of the other two steps
    assert np.all(np.abs(divider[-1]) < 2 * shift)


# the sub-unit cells 30% off their weights, both the same way, at the fine step of the hot ss crossing
# (model bench, ss/0.665 V/125 C, N = 26: 6.605 MHz)
HOT_STEP = 6.605e6


def off_weights(scale):
    kp_register, ki_register = linear.tracking_gains(HOT_STEP, F_OSC, SIGMA, 1.009)
    weights = (0.5 * scale, 0.25 * scale)
    return linear.tracking_figures(kp_register, ki_register, linear.unit_shift(HOT_STEP, F_OSC), 1.009, SIGMA,
                                   weights=weights)


def test_cells_thirty_percent_light_keep_the_tracking_rows():
    figures = off_weights(0.7)
    assert len(figures) == 4 * len(linear.FRACTIONS)
    assert 3e6 < min(b for b, _ in figures) and max(b for b, _ in figures) < 8e6
    assert max(p for _, p in figures) < 0.9


@pytest.mark.xfail(strict=True, reason="cells 30% heavy leave a step of 0.025 units below each whole unit: "
                                       "lowest bandwidth 1.84 MHz, peaking 1.76 dB")
def test_cells_thirty_percent_heavy_keep_the_tracking_rows():
    figures = off_weights(1.3)
    assert 2e6 <= min(b for b, _ in figures) and max(b for b, _ in figures) <= 12e6
    assert max(p for _, p in figures) <= 2.0


def test_loop_gains_ladder_reaches_the_tracking_gear():
    gains = linear.loop_gains(4.5e6, F_OSC, SIGMA, LATENCY)
    kp_acq = Gains.value(gains.kp_acq)
    kp_trk = Gains.value(gains.kp_trk)
    assert kp_acq == 4.0 and Gains.value(gains.ki_acq) == 1.0
    last_ladder_kp, _ = gains.gear(gains.n_gears - 2)
    assert 1.4 * kp_trk <= last_ladder_kp <= 6 * kp_trk


def test_filter_mirrors_the_logic_bit_for_bit(tmp_path):
    """The Python filter against the logic's pi_filter in Icarus, on seeded decisions, loads and
    idle cycles, with gains that reach both rails and an odd mantissa at shift 15."""
    root = Path(__file__).resolve().parent.parent
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    compiled = tmp_path / "tb_pi_trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled), "-s", "tb_pi_trace",
                    str(root / "rtl" / "pi_filter.sv"), str(root / "tests" / "rtl" / "tb_pi_trace.sv")],
                   check=True, capture_output=True, timeout=60)
    output = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True,
                            timeout=60).stdout
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("trace ")]
    assert len(rows) == 2400
    mirror = linear.PiFilter(1, 0, 0)
    codes, rails = [], set()
    for load, run, early, preset, kp, ki, code, integrator in rows:
        mirror.gains(int(kp, 16), int(ki, 16))
        if load == "1":
            mirror.load(int(preset))
        elif run == "1":
            mirror.step(np.array([early == "1"]))
        assert (int(mirror.code[0]), int(mirror.integrator[0])) == (int(code), int(integrator))
        codes.append(int(code))
        rails.add(int(integrator))
    assert 0 in codes and linear.CODE_MAX in codes
    assert 0 in rails and linear.INTEGRATOR_MAX in rails
