import numpy as np

from .measure import MeasureError, crossings


class LockError(ValueError):
    pass


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise LockError(f"{what}: no edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise LockError(f"{what}: edge times are not finite and increasing")
    return edges


def rising_edges(time, value, level):
    try:
        return crossings(time, value, level, "rise")
    except MeasureError as error:
        raise LockError(str(error)) from error


def phase_errors(ref_edges, div_edges, t_ref):
    """Each divider edge against the nearest reference edge: (reference edge index, t_div - t_ref)."""
    ref_edges = _edges(ref_edges, "reference")
    div_edges = _edges(div_edges, "divider")
    nearest = np.clip(np.searchsorted(ref_edges, div_edges), 1, len(ref_edges) - 1)
    nearest -= (div_edges - ref_edges[nearest - 1]) < (ref_edges[nearest] - div_edges)
    if len(ref_edges) == 1:
        nearest[:] = 0
    errors = div_edges - ref_edges[nearest]
    if np.any(np.abs(errors) > t_ref / 2):
        raise LockError("a divider edge lies more than half a reference period from every reference edge")
    if np.any(np.diff(nearest) != 1):
        raise LockError("divider edges do not pair one to one with consecutive reference edges")
    return nearest, errors


def oscillator_counts(div_edges, osc_edges):
    """Oscillator rising edges in each divider period [div_k, div_k+1)."""
    div_edges = _edges(div_edges, "divider")
    osc_edges = _edges(osc_edges, "oscillator")
    if len(div_edges) < 2:
        raise LockError("divider: one edge gives no period")
    if osc_edges[0] > div_edges[0] or osc_edges[-1] < div_edges[-1]:
        raise LockError("oscillator record does not cover the divider periods")
    index = np.searchsorted(osc_edges, div_edges)
    return np.diff(index)


def unit_step(k_dco, t_ref, f_osc):
    """Phase moved at the divider in one reference period by one fine unit (s)."""
    if not (k_dco > 0 and t_ref > 0 and f_osc > 0):
        raise LockError("K_dco, the reference period and the oscillator frequency must be positive")
    return k_dco * t_ref / f_osc


def limit_cycle_bound(kp, ki, k_dco, latency, t_ref, f_osc, allowance=1e-12, step=0.25):
    """Largest distance of the gear's limit cycle from the detector threshold.

    A decision acts after the latency D, so a run of D + 1 equal decisions moves the phase by
    (D + 1)*kp units of proportional step and (D + 1)^2*ki/2 of integral ramp, and the
    dithered first-order sigma-delta adds up to two of its steps s (a quarter unit) for one cycle:

        e_lim = ((D + 1)*kp + (D + 1)^2*ki/2 + 2*s) * K_dco*T_ref/f_osc + allowance

    The allowance covers the spread of the threshold measured in the run.
    """
    if kp < 0 or ki < 0 or latency < 0:
        raise LockError("gains and latency must not be negative")
    runs = latency + 1
    return (runs * kp + runs ** 2 * ki / 2 + 2 * step) * unit_step(k_dco, t_ref, f_osc) + allowance


def _sequence(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise LockError("phase errors must be a finite, non-empty sequence")
    return errors


def settle_cycle(errors, bound, threshold=0.0):
    """First cycle from which every error stays within the bound about the threshold, or None."""
    errors = _sequence(errors) - threshold
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if outside.size == 0:
        return 0
    first = int(outside[-1]) + 1
    return first if first < errors.size else None


def frequency_error(errors, t_ref, f_osc):
    """Mean frequency error of the oscillator over ERRORS (Hz, positive when fast), from the
    least-squares slope of the divider's phase error: a fast oscillator brings the divider
    edge earlier every cycle."""
    errors = _sequence(errors)
    if errors.size < 2:
        raise LockError("a frequency error needs two cycles or more")
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    return -slope / t_ref * f_osc


def threshold_crossings(errors, threshold):
    """Times the error changes side of the detector threshold."""
    side = _sequence(errors) > threshold
    return int(np.count_nonzero(side[1:] != side[:-1]))


def frequency_bound(bound, window, t_ref, f_osc):
    """The mean frequency error at which the phase would cross half the limit cycle's band,
    BOUND, within one window. The sigma-delta's dither alone moves a 10-cycle estimate by
    about a tenth of the band a cycle, so a tighter bound would fail healthy loops."""
    return bound / (window * t_ref) * f_osc


def _last_window(errors, counts, n_div, bound, threshold, t_ref, window):
    """What both judgements share over the last WINDOW cycles: the errors, whether every one lies
    within BOUND about THRESHOLD, the mean frequency error and whether it is under
    frequency_bound, and whether every divider period holds N_DIV oscillator periods."""
    errors = _sequence(errors)
    counts = np.asarray(counts)
    if errors.size < window or counts.size < window:
        raise LockError(f"lock needs {window} cycles of errors and periods")
    if not (bound > 0 and np.isfinite(threshold)):
        raise LockError("the bound must be positive and the threshold finite")
    last = errors[-window:]
    f_osc = n_div / t_ref
    drift = frequency_error(last, t_ref, f_osc)
    return {"last": last, "inside": bool(np.all(np.abs(last - threshold) <= bound)), "frequency_error_hz": drift,
            "steady": abs(drift) < frequency_bound(bound, window, t_ref, f_osc),
            "counted": bool(np.all(counts[-window:] == n_div))}


def verdict(errors, counts, n_div, bound, threshold, t_ref, window=10):
    """Lock over the last WINDOW cycles: every error within the limit cycle BOUND about the
    detector's THRESHOLD, a mean frequency error under frequency_bound, at least two crossings
    of the threshold, and N oscillator periods in every divider period."""
    found = _last_window(errors, counts, n_div, bound, threshold, t_ref, window)
    crossed = threshold_crossings(found["last"], threshold)
    locked = found["inside"] and found["steady"] and crossed >= 2 and found["counted"]
    return {"locked": int(locked), "settle_cycles": settle_cycle(errors, bound, threshold), "inside": found["inside"],
            "frequency_error_hz": found["frequency_error_hz"], "crossings": crossed, "counted": found["counted"]}


def code_steps(time, code, ref_edges, t_ref):
    """Code held in each reference cycle and the delay of each change after its edge.

    The code is read half a period after every edge; a change is timed where it crosses
    halfway between the old and the new value.
    """
    time = np.asarray(time, dtype=float)
    code = np.asarray(code, dtype=float)
    ref_edges = _edges(ref_edges, "reference")
    if time.shape != code.shape or time.size < 2 or not np.all(np.isfinite(code)):
        raise LockError("code waveform is garbled")
    if ref_edges[-1] + t_ref / 2 > time[-1] or ref_edges[0] - t_ref / 2 < time[0]:
        raise LockError("code record does not cover the reference edges")
    held = np.interp(ref_edges + t_ref / 2, time, code)
    delays = np.full(len(ref_edges), np.nan)
    for j in range(1, len(ref_edges)):
        if abs(held[j] - held[j - 1]) < 0.5:
            continue
        start, stop = np.searchsorted(time, [ref_edges[j] - t_ref / 2, ref_edges[j] + t_ref / 2])
        segment_t, segment = time[start:stop], code[start:stop]
        edge = "rise" if held[j] > held[j - 1] else "fall"
        found = crossings(segment_t, segment, (held[j] + held[j - 1]) / 2, edge)
        if len(found):
            delays[j] = found[0] - ref_edges[j]
    return held, delays


def _period_step(periods, change):
    """Split index and step size of the best fit of PERIODS by a level, an alternating term and one
    step of the sign that a code CHANGE asks (a higher code shortens the period), or None."""
    count = len(periods)
    alternate = (-1.0) ** np.arange(count)
    best = None
    for split in range(2, count - 1):
        basis = np.column_stack([np.ones(count), alternate, np.arange(count) >= split])
        solution, _, _, _ = np.linalg.lstsq(basis, periods, rcond=None)
        residual = float(np.sum((basis @ solution - periods) ** 2))
        if np.sign(solution[2]) == -np.sign(change) and (best is None or residual < best[0]):
            best = (residual, split, solution)
    return None if best is None else best[1:]


def oscillator_delays(osc_edges, ref_edges, held, t_ref):
    """Delay after each reference edge at which the oscillator's period steps with the code held from
    that edge (s, NaN where the code held or no step of the right sign was found).

    The periods from 0.45 of a reference period before the edge to 0.95 after it are fitted with a
    level, an alternating term (the divide-by-2 loads alternate periods unevenly) and one step. The
    period that holds the switch is part old and part new, and its share of the step places the
    switch inside it.
    """
    osc_edges = _edges(osc_edges, "oscillator")
    ref_edges = _edges(ref_edges, "reference")
    held = np.asarray(held, dtype=float)
    if held.shape != ref_edges.shape or not np.all(np.isfinite(held)):
        raise LockError("oscillator delays: codes must match the reference edges")
    periods, starts = np.diff(osc_edges), osc_edges[:-1]
    delays = np.full(len(ref_edges), np.nan)
    for j in range(1, len(ref_edges)):
        change = held[j] - held[j - 1]
        if abs(change) < 0.5:
            continue
        window = (starts >= ref_edges[j] - 0.45 * t_ref) & (starts + periods <= ref_edges[j] + 0.95 * t_ref)
        inside = np.nonzero(window)[0]
        if inside.size < 8:
            continue
        found = _period_step(periods[inside], change)
        if found is None:
            continue
        split, (level, alternate, step) = found
        local = periods[inside]
        old = level + alternate * (-1.0) ** np.arange(local.size)
        share = np.clip((local - old) / step, 0.0, 1.0)
        switch = starts[inside[split]] - share[split - 1] * local[split - 1] + (1 - share[split]) * local[split]
        delays[j] = switch - ref_edges[j]
    return delays


def decisions(time, early, level, ref_edges, t_ref):
    """The detector's call for each reference edge, read three quarters of a period after it:
    True where it called the divider early."""
    ref_edges = _edges(ref_edges, "reference")
    time = np.asarray(time, dtype=float)
    if ref_edges[-1] + 0.75 * t_ref > time[-1]:
        raise LockError("detector calls: the record ends before the last decision")
    return np.interp(ref_edges + 0.75 * t_ref, time, np.asarray(early, dtype=float)) > level


def detector_threshold(time, early, level, ref_edges, errors, t_ref):
    """Phase error at which the detector turns, from its decisions in the run.

    The threshold lies midway between the latest error called early and the earliest called late.
    """
    ref_edges = _edges(ref_edges, "reference")
    errors = np.asarray(errors, dtype=float)
    if errors.shape != ref_edges.shape or not np.all(np.isfinite(errors)):
        raise LockError("detector threshold: errors must match the reference edges")
    calls = decisions(time, early, level, ref_edges, t_ref)
    if calls.all() or not calls.any():
        raise LockError("detector threshold: the detector never changed its decision")
    if errors[calls].mean() >= errors[~calls].mean():
        raise LockError("detector calls late divider edges early: wrong sign")
    return (errors[calls].max() + errors[~calls].min()) / 2


def correction(calls, held):
    """Mean fine code held in the cycle after a late call less that after an early call, in fine
    units. A late divider must raise the code, so a healthy loop gives a positive figure of
    about twice kp; the dithered sigma-delta spreads single codes by about a unit."""
    calls = np.asarray(calls)
    held = np.asarray(held, dtype=float)
    if calls.ndim != 1 or calls.dtype != bool or held.shape != calls.shape or calls.size < 3:
        raise LockError("correction: calls and held codes must be matching sequences of three or more")
    if not np.all(np.isfinite(held)):
        raise LockError("correction: a held code is not finite")
    after_early, after_late = held[1:][calls[:-1]], held[1:][~calls[:-1]]
    if after_early.size == 0 or after_late.size == 0:
        raise LockError("correction: the detector made only one call")
    return float(after_late.mean() - after_early.mean())


def held_in_lock(errors, counts, n_div, bound, threshold, t_ref, calls, held, window=10):
    """The transistor half of the two-run form, started in lock, over its last WINDOW cycles: every
    error within BOUND about THRESHOLD, a mean frequency error under frequency_bound, N oscillator
    periods in every divider period, and a correction of the right sign (correction above zero)."""
    found = _last_window(errors, counts, n_div, bound, threshold, t_ref, window)
    corrected = correction(calls, held)
    locked = found["inside"] and found["steady"] and found["counted"] and corrected > 0
    return {"locked": int(locked), "inside": found["inside"], "frequency_error_hz": found["frequency_error_hz"],
            "counted": found["counted"], "correction_units": corrected,
            "crossings": threshold_crossings(found["last"], threshold)}


def latency(time, early, level, ref_edges, errors, code_delays, t_ref, threshold=0.0, resolution=0.25e-12):
    """Loop latency D in reference cycles, from each reversal of the phase error.

    A reversal at reference edge k must turn the detector's output (high when the divider is
    early), which the logic takes at the first reference edge after it; the code then steps
    after that edge by the median delay of the code steps. D runs from edge k to that step.
    ERRORS and CODE_DELAYS are indexed like REF_EDGES. Errors count from the detector's
    THRESHOLD, and only reversals between errors further than RESOLUTION from it count.
    """
    ref_edges = _edges(ref_edges, "reference")
    errors = np.asarray(errors, dtype=float) - threshold
    code_delays = np.asarray(code_delays, dtype=float)
    if not (errors.shape == ref_edges.shape == code_delays.shape) or not np.all(np.isfinite(errors)):
        raise LockError("latency: errors and code delays must match the reference edges")
    timed = code_delays[np.isfinite(code_delays)]
    if timed.size == 0:
        raise LockError("latency: no code step was timed")
    delay = float(np.median(timed))
    rises = rising_edges(time, early, level)
    try:
        falls = crossings(time, early, level, "fall")
    except MeasureError as error:
        raise LockError(str(error)) from error

    found = []
    for k in range(1, len(errors)):
        if min(abs(errors[k]), abs(errors[k - 1])) <= resolution or np.sign(errors[k]) == np.sign(errors[k - 1]):
            continue
        answers = rises if errors[k] < 0 else falls
        wrong = falls if errors[k] < 0 else rises
        after = answers[answers > ref_edges[k]]
        if after.size == 0 or after[0] > ref_edges[k] + 2 * t_ref:
            raise LockError(f"detector did not answer the reversal at edge {k}")
        if np.any((wrong > ref_edges[k]) & (wrong < after[0])):
            raise LockError(f"detector answered the reversal at edge {k} the wrong way")
        taken = ref_edges[ref_edges > after[0]]
        if taken.size == 0:
            break
        found.append((taken[0] - ref_edges[k] + delay) / t_ref)
    if not found:
        raise LockError("latency: the phase error never reversed")
    return float(np.median(found))


def crossings_after(time, value, level, after, edge="rise"):
    """Crossings of LEVEL after the time AFTER."""
    try:
        found = crossings(time, value, level, edge)
    except MeasureError as error:
        raise LockError(str(error)) from error
    return found[found > after]


def turn(errors, calls):
    """Phase error at which a detector turns, midway between the latest error called early (CALLS
    true) and the earliest called late, refused unless every early call lies below every late one."""
    errors = _sequence(errors)
    calls = np.asarray(calls)
    if calls.dtype != bool or calls.shape != errors.shape:
        raise LockError("detector turn: the calls must be booleans matching the errors")
    if calls.all() or not calls.any():
        raise LockError("detector turn: the detector never changed its call")
    latest, earliest = errors[calls].max(), errors[~calls].min()
    if latest >= earliest:
        raise LockError(f"detector turn: an error of {latest * 1e12:.3f} ps was called early and one of "
                        f"{earliest * 1e12:.3f} ps late")
    return float((latest + earliest) / 2)
