import numpy as np
import pytest

from iwadcc import lock

T_REF = 4e-9
N = 26


def settling(sign=1, settle=12, cycles=50, ripple=2e-12):
    """A pull-in from 20 ps that enters a +-ripple limit cycle at cycle SETTLE."""
    errors = np.empty(cycles)
    errors[:settle] = np.linspace(20e-12, 6e-12, settle)
    errors[settle:] = ripple * np.where(np.arange(cycles - settle) % 4 < 2, 1, -1)
    return sign * errors


def test_phase_errors_pair_edges_and_keep_the_sign():
    refs = 1e-9 + T_REF * np.arange(12)
    offsets = np.array([-20, -15, -9, -4, 0, 3, 5, 4, 2, 0, -1, 1]) * 1e-12
    index, errors = lock.phase_errors(refs, refs[1:] + offsets[1:], T_REF)
    assert list(index) == list(range(1, 12))
    assert np.allclose(errors, offsets[1:], atol=1e-18)
    _, swapped = lock.phase_errors(refs, refs[1:] - offsets[1:], T_REF)
    assert np.allclose(swapped, -offsets[1:], atol=1e-18)


def test_phase_errors_refuse_garbled_edges():
    refs = T_REF * np.arange(10)
    with pytest.raises(lock.LockError):
        lock.phase_errors(refs, refs[::-1], T_REF)
    with pytest.raises(lock.LockError):
        lock.phase_errors(refs, [], T_REF)
    with pytest.raises(lock.LockError):
        lock.phase_errors(refs, np.array([1e-9, np.nan, 9e-9]), T_REF)
    # two divider edges against one reference edge is a cycle slip
    with pytest.raises(lock.LockError):
        lock.phase_errors(refs, [4e-9, 5.9e-9, 8e-9], T_REF)


def test_oscillator_counts_find_a_slipped_period():
    osc = np.arange(0, 12 * N + 2) * T_REF / N
    div = osc[::N][:11]
    assert list(lock.oscillator_counts(div, osc)) == [N] * 10
    late = div.copy()
    late[6:] += T_REF / N
    counts = lock.oscillator_counts(late, osc)
    assert list(counts) == [N] * 5 + [N + 1] + [N] * 4
    with pytest.raises(lock.LockError):
        lock.oscillator_counts(div, osc[: 5 * N])
    with pytest.raises(lock.LockError):
        lock.oscillator_counts(div[:1], osc)


def test_limit_cycle_bound_formula():
    # gear 2 of the reset gains: kp 3/8, ki 3/128 units; 3 MHz a unit at 6.5 GHz
    bound = lock.limit_cycle_bound(0.375, 0.0234375, 3e6, 1.0, T_REF, 6.5e9)
    step = 3e6 * T_REF / 6.5e9
    assert bound == pytest.approx((2 * 0.375 + 4 * 0.0234375 / 2 + 0.5) * step + 1e-12, rel=1e-9)
    assert bound == pytest.approx(3.3943e-12, rel=1e-4)
    assert lock.limit_cycle_bound(0.375, 0.0234375, 3e6, 2.0, T_REF, 6.5e9) > bound
    with pytest.raises(lock.LockError):
        lock.limit_cycle_bound(0.375, 0.0234375, -3e6, 1.0, T_REF, 6.5e9)


def drifting(cycles=50):
    """An uncorrected loop: from -20 ps, 0.44 ps later every cycle (0.72 MHz slow at 6.5 GHz)."""
    return (-20 + 0.44 * np.arange(cycles)) * 1e-12


def limit_cycle(cycles=50, offset=2.5e-12, amplitude=3.3e-12):
    """A healthy loop: pull-in from -20 ps, then +-3.3 ps every two cycles about a 2.5 ps threshold."""
    errors = np.empty(cycles)
    errors[:10] = np.linspace(-20e-12, offset - amplitude, 10)
    errors[10:] = offset + amplitude * np.where(np.arange(cycles - 10) % 4 < 2, 1, -1)
    return errors


def test_a_drifting_loop_is_not_locked():
    errors = drifting()
    result = lock.verdict(errors, np.full(49, N), N, 4.3e-12, 0.0, T_REF)
    assert result["locked"] == 0
    assert result["frequency_error_hz"] == pytest.approx(-0.715e6, rel=0.01)
    assert result["crossings"] < 2
    # about the 2.5 ps threshold it never crosses at all
    assert lock.verdict(errors, np.full(49, N), N, 4.3e-12, 2.5e-12, T_REF)["locked"] == 0


def test_a_limit_cycle_about_an_offset_threshold_is_locked():
    errors = limit_cycle()
    result = lock.verdict(errors, np.full(49, N), N, 3.6e-12, 2.5e-12, T_REF)
    assert result["locked"] == 1
    assert result["settle_cycles"] == 9
    assert result["crossings"] >= 4
    assert abs(result["frequency_error_hz"]) < 0.1e6
    # judged about zero, the same loop sits outside its limit cycle
    assert lock.verdict(errors, np.full(49, N), N, 3.6e-12, 0.0, T_REF)["locked"] == 0


def test_frequency_bound_is_half_the_band_in_a_window():
    assert lock.frequency_bound(4e-12, 10, T_REF, 6.5e9) == pytest.approx(0.65e6)
    assert lock.frequency_bound(8e-12, 10, T_REF, 6.5e9) == pytest.approx(1.3e6)
    assert lock.frequency_bound(4e-12, 20, T_REF, 5.5e9) == pytest.approx(0.275e6)


def test_frequency_error_sign_and_scale():
    fast = -0.2e-12 * np.arange(10)
    assert lock.frequency_error(fast, T_REF, 6.5e9) == pytest.approx(0.325e6)
    assert lock.frequency_error(-fast, T_REF, 6.5e9) == pytest.approx(-0.325e6)
    assert lock.frequency_error(-fast, T_REF, 5.5e9) == pytest.approx(-0.275e6)
    with pytest.raises(lock.LockError):
        lock.frequency_error([1e-12], T_REF, 6.5e9)


def test_a_slow_drift_inside_the_band_is_not_locked():
    # crosses the threshold twice but drifts 0.5 ps a cycle
    errors = np.concatenate([np.full(40, -1e-12), (-2.25 + 0.5 * np.arange(10)) * 1e-12])
    errors[-4] = -0.3e-12
    result = lock.verdict(errors, np.full(49, N), N, 3.0e-12, 0.0, T_REF)
    assert result["inside"] and result["crossings"] >= 2
    assert result["locked"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_cycle_of_a_known_sequence(sign):
    errors = settling(sign)
    assert lock.settle_cycle(errors, 3e-12) == 12
    assert lock.settle_cycle(errors + 1e-12, 3e-12, threshold=1e-12) == 12
    counts = np.full(49, N)
    result = lock.verdict(errors, counts, N, 3e-12, 0.0, T_REF)
    assert result["locked"] == 1 and result["settle_cycles"] == 12


def test_settle_cycle_takes_the_last_excursion_in_either_order():
    errors = settling()
    errors[20] = 5e-12
    assert lock.settle_cycle(errors, 3e-12) == 21
    errors[30] = -5e-12
    assert lock.settle_cycle(errors, 3e-12) == 31
    errors[20], errors[30] = -5e-12, 5e-12
    assert lock.settle_cycle(errors, 3e-12) == 31


def test_a_loop_that_never_settles_is_not_locked():
    cycles = np.arange(50)
    errors = 10e-12 * np.sin(2 * np.pi * cycles / 9)
    result = lock.verdict(errors, np.full(49, N), N, 3e-12, 0.0, T_REF)
    assert result["locked"] == 0 and result["settle_cycles"] is None


def test_a_period_of_n_plus_one_is_not_locked():
    counts = np.full(49, N)
    counts[44] = N + 1
    result = lock.verdict(settling(), counts, N, 3e-12, 0.0, T_REF)
    assert result["locked"] == 0
    assert result["settle_cycles"] == 12


def test_garbled_sequences_fail():
    with pytest.raises(lock.LockError):
        lock.settle_cycle([], 3e-12)
    with pytest.raises(lock.LockError):
        lock.settle_cycle([1e-12, np.nan, 0.0], 3e-12)
    with pytest.raises(lock.LockError):
        lock.verdict(settling()[:5], np.full(4, N), N, 3e-12, 0.0, T_REF)
    with pytest.raises(lock.LockError):
        lock.verdict(settling(), np.full(49, N), N, 3e-12, np.nan, T_REF)


def code_wave(held, refs, delay):
    """Piecewise-constant code stepping DELAY after each reference edge."""
    time = [refs[0] - T_REF / 2]
    code = [held[0]]
    for edge, value in zip(refs, held):
        time += [edge + delay - 1e-12, edge + delay + 1e-12]
        code += [code[-1], value]
    time.append(refs[-1] + T_REF)
    code.append(held[-1])
    return np.array(time), np.array(code)


def test_code_steps_time_each_change():
    refs = 1e-9 + T_REF * np.arange(10)
    held = np.array([32, 32, 33, 33, 32, 31, 31, 32, 33, 33], dtype=float)
    time, code = code_wave(held, refs, 40e-12)
    found, delays = lock.code_steps(time, code, refs, T_REF)
    assert np.allclose(found, held)
    changed = np.nonzero(np.diff(held))[0] + 1
    assert np.allclose(delays[changed], 40e-12, atol=1e-15)
    assert np.all(np.isnan(np.delete(delays, changed)))
    with pytest.raises(lock.LockError):
        lock.code_steps(time[:5], code[:5], refs, T_REF)


def detector_wave(refs, errors, answer):
    """Detector output: high when the divider was early, settled ANSWER after each edge."""
    time, level = [refs[0] - T_REF / 2], [0.7 * (errors[0] < 0)]
    for edge, error in zip(refs, errors):
        time += [edge + answer - 1e-12, edge + answer + 1e-12]
        level += [level[-1], 0.7 * (error < 0)]
    time.append(refs[-1] + 2 * T_REF)
    level.append(level[-1])
    return np.array(time), np.array(level)


ERRORS = np.array([-9, -5, -3, 3, 4, 3, 1, -3, -4, -1, 3, 4, 1, -3]) * 1e-12


def test_latency_counts_from_the_reversal_to_the_code_step():
    refs = 1e-9 + T_REF * np.arange(len(ERRORS))
    time, early = detector_wave(refs, ERRORS, T_REF / 2 + 30e-12)
    delays = np.full(len(refs), np.nan)
    delays[2::2] = 45e-12
    found = lock.latency(time, early, 0.35, refs, ERRORS, delays, T_REF)
    assert found == pytest.approx(1 + 45e-12 / T_REF)
    # a detector that answers a whole cycle later adds a cycle
    time, early = detector_wave(refs, ERRORS, 1.5 * T_REF + 30e-12)
    assert lock.latency(time, early, 0.35, refs, ERRORS, delays, T_REF) == pytest.approx(2 + 45e-12 / T_REF)


def test_latency_refuses_a_detector_of_the_wrong_sign():
    refs = 1e-9 + T_REF * np.arange(len(ERRORS))
    time, early = detector_wave(refs, -ERRORS, T_REF / 2 + 30e-12)
    delays = np.full(len(refs), 45e-12)
    with pytest.raises(lock.LockError):
        lock.latency(time, early, 0.35, refs, ERRORS, delays, T_REF)


def test_latency_from_a_detector_with_an_offset():
    refs = 1e-9 + T_REF * np.arange(len(ERRORS))
    errors = ERRORS + 0.8e-12
    # the detector turns at +0.8 ps: +0.5 ps is still early
    time, early = detector_wave(refs, ERRORS, T_REF / 2 + 30e-12)
    delays = np.full(len(refs), 45e-12)
    threshold = lock.detector_threshold(time, early, 0.35, refs, errors, T_REF)
    assert 0.8e-12 - 1.1e-12 < threshold < 0.8e-12 + 1.1e-12
    assert lock.latency(time, early, 0.35, refs, errors, delays, T_REF, threshold) == pytest.approx(1 + 45e-12 / T_REF)
    with pytest.raises(lock.LockError):
        lock.latency(time, early, 0.35, refs, errors + 2.5e-12, delays, T_REF)


def test_detector_threshold_refuses_a_wrong_sign_or_a_stuck_detector():
    refs = 1e-9 + T_REF * np.arange(len(ERRORS))
    time, early = detector_wave(refs, -ERRORS, T_REF / 2 + 30e-12)
    with pytest.raises(lock.LockError):
        lock.detector_threshold(time, early, 0.35, refs, ERRORS, T_REF)
    time, early = detector_wave(refs, np.abs(ERRORS), T_REF / 2 + 30e-12)
    with pytest.raises(lock.LockError):
        lock.detector_threshold(time, early, 0.35, refs, ERRORS, T_REF)


def test_latency_needs_a_reversal_and_a_timed_step():
    refs = 1e-9 + T_REF * np.arange(len(ERRORS))
    time, early = detector_wave(refs, ERRORS, T_REF / 2 + 30e-12)
    with pytest.raises(lock.LockError):
        lock.latency(time, early, 0.35, refs, np.abs(ERRORS), np.full(len(refs), 45e-12), T_REF)
    with pytest.raises(lock.LockError):
        lock.latency(time, early, 0.35, refs, ERRORS, np.full(len(refs), np.nan), T_REF)
    with pytest.raises(lock.LockError):
        lock.latency(time, early, 0.35, refs[:5], ERRORS, np.full(len(refs), 45e-12), T_REF)


def test_correction_follows_the_calls_with_a_one_cycle_lag():
    calls = np.array([True, True, False, False, True, False, True, True, False, False, False])
    follows = np.concatenate([[26.0], np.where(calls[:-1], 25.5, 26.5)])
    assert lock.correction(calls, follows) == pytest.approx(1.0)
    assert lock.correction(calls, 52.0 - follows) == pytest.approx(-1.0)
    # the same codes a cycle early carry no correction at all
    early = np.concatenate([np.where(calls[1:], 25.5, 26.5), [26.0]])
    assert abs(lock.correction(calls, early)) < 0.5


def test_correction_refuses_one_sided_or_garbled_input():
    with pytest.raises(lock.LockError):
        lock.correction(np.ones(6, dtype=bool), np.arange(6.0))
    with pytest.raises(lock.LockError):
        lock.correction(np.array([True, False, True]), np.array([1.0, np.nan, 2.0]))
    with pytest.raises(lock.LockError):
        lock.correction(np.array([True, False, True]), np.array([1.0, 2.0]))
    with pytest.raises(lock.LockError):
        lock.correction(np.array([1, 0, 1]), np.array([1.0, 2.0, 3.0]))


def test_held_in_lock_needs_count_bound_and_the_right_correction():
    errors = 2.5e-12 + 3e-12 * np.array([0.2, 1.0, 0.4, -0.6, -1.0, -0.2, 0.8, 0.6, -0.4, -0.8, 0.1])
    calls = errors < 2.5e-12
    held = np.concatenate([[26.0], np.where(calls[:-1], 25.5, 26.5)])
    counts = np.full(10, 26)
    args = (26, 6e-12, 2.5e-12, T_REF)
    assert lock.held_in_lock(errors, counts, *args, calls, held)["locked"] == 1
    assert lock.held_in_lock(errors, counts, *args, calls, 52.0 - held)["locked"] == 0
    slipped = counts.copy()
    slipped[4] = 27
    assert lock.held_in_lock(errors, slipped, *args, calls, held)["locked"] == 0
    outside = errors.copy()
    outside[-1] = 9.0e-12
    assert lock.held_in_lock(outside, counts, *args, calls, held)["locked"] == 0
    with pytest.raises(lock.LockError):
        lock.held_in_lock(errors[:5], counts, *args, calls[:5], held[:5])


def oscillator_train(switches, codes, t_ref=4e-9, base=153.85e-12, unit=0.088e-12, alternate=0.3e-12, span=40e-9):
    """Rising edges of a ring whose period falls by UNIT a code, with code CODES[k] from SWITCHES[k] on
    and alternate periods ALTERNATE apart, integrated finely so that a switch falls inside a period."""
    step = 0.01e-12
    time = np.arange(0.0, span, step)
    code = np.full(time.size, float(codes[0]))
    for at, value in zip(switches[1:], codes[1:]):
        code[time >= at] = value
    period = base - unit * code
    phase = np.cumsum(step / period)
    edges = time[np.nonzero(np.diff(np.floor(phase)) > 0)[0] + 1]
    # alternate periods: every other edge moves by half the difference
    edges[1::2] += alternate / 2
    return edges


def test_oscillator_delays_find_the_period_step():
    t_ref = 4e-9
    ref_edges = 1e-9 + t_ref * np.arange(8)
    codes = [30, 31, 31, 29, 30, 32, 32, 31]
    switches = ref_edges + 60e-12
    edges = oscillator_train(switches, codes)
    delays = lock.oscillator_delays(edges, ref_edges, np.array(codes, dtype=float), t_ref)
    assert np.isnan(delays[0]) and np.isnan(delays[2]) and np.isnan(delays[6])
    stepped = delays[[1, 3, 4, 5, 7]]
    assert np.all(np.abs(stepped - 60e-12) < 15e-12)
    # a later switch reads later, in both directions of the code
    late_edges = oscillator_train(ref_edges + 140e-12, codes)
    late = lock.oscillator_delays(late_edges, ref_edges, np.array(codes, dtype=float), t_ref)
    assert np.all(np.abs(late[[1, 3, 4, 5, 7]] - 140e-12) < 15e-12)


def test_oscillator_delays_need_the_sign_the_code_asks():
    t_ref = 4e-9
    ref_edges = 1e-9 + t_ref * np.arange(4)
    codes = np.array([30.0, 32.0, 30.0, 32.0])
    edges = oscillator_train(ref_edges + 60e-12, codes)
    # the recorded codes read the other way round: the oscillator never moved as they ask
    delays = lock.oscillator_delays(edges, ref_edges, 62 - codes, t_ref)
    assert np.all(np.isnan(delays))


def test_oscillator_delays_refuse_garbled_input():
    ref_edges = 1e-9 + 4e-9 * np.arange(4)
    edges = oscillator_train(ref_edges + 60e-12, [30, 31, 30, 31])
    with pytest.raises(lock.LockError):
        lock.oscillator_delays(edges, ref_edges, np.array([30.0, 31.0, 30.0]), 4e-9)
    with pytest.raises(lock.LockError):
        lock.oscillator_delays(edges[::-1], ref_edges, np.array([30.0, 31.0, 30.0, 31.0]), 4e-9)
    with pytest.raises(lock.LockError):
        lock.oscillator_delays(edges, ref_edges, np.array([30.0, np.nan, 30.0, 31.0]), 4e-9)
