"""Closed loop on transistors: lock from preset codes and a reference phase error."""

# whole loop (make loop, 50 cycles): 34 to 46 minutes a corner on one core, not run since the bench release;
# two-run form with 10 lead, 10 judged and 20 step cycles: 19.0 to 20.2 minutes a corner (signoff sim, tt, ss
# and ff side by side), and 21.8 minutes at tt alone with the nine model starts of the step, which took 40 s;
# --replay judges a finished record's step again in about 40 s

import argparse
import json
import shutil
import sys
import time
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from benches.model import presets as fitted_presets
from iwadcc import corners, fit as blockfit, lock, loopdeck, modeldeck, progress, spice
from iwadcc.measure import MeasureError, even_frequency

T_REF = 4e-9
# the models' bridges resolve edges to one time step, the transistors need 50 steps a cycle
MODEL_STEP = 1e-12
MAX_STEP = blockfit.LARGEST_STEP
RETRY_STEP = 2.7e-12
LOOP_BLOCKS = {"refbuf", "bbpd", "divider", "dco"}

# transistor cycles of the two-run form, started in lock, and the cycles run ahead of them. The loop's
# detector turns 1.5 to 3 ps later than the offset of the detector's cell bench (2.28 against 0.82 ps at
# ss), so the run starts that far from its threshold, and at tt it had not crossed it after 31 cycles.
LOCKED_CYCLES = 10
LOCK_LEAD = 10
# then a phase step, followed through the transistor loop's overshoot, which at ss and ff lasts until about
# 19 cycles after the step; a 14-cycle window ended before or inside it (16.67% and 14.63% there, against
# 26.80% and 22.63% over 20 cycles)
STEP_CYCLES = 20

# open-loop segments read at least three periods of the slowest code
SEGMENT = 1.0e-9
COARSE_SEGMENT = 2.0e-9
SEGMENT_SETTLE = 0.2e-9
COARSE_SWEEP = (4, 12, 20, 28, 36, 44, 52, 60)

# the first pass ends this many reference periods past the release, after the divider's first edge, which
# comes about a whole reference period after it from the transistor counter and from the model alike
FIRST_PASS = 1.25
TIMEOUT = 4 * 3600
FRACTION_BITS = 15
# the filter's code counts quarter fine units
CODE_STEPS = 4

# cycles judged for lock at the end of the judged comparisons
LOCK_WINDOW = 10
PROGRESS_CYCLES = 5
# each form keeps its own run folder, so that neither removes the other's records
FOLDERS = {"whole": "loop", "two-run": "loop_two_run"}
RECORDS = {"whole": "loop", "two-run": "locked"}


def _segments(folder, setup, codes, tag, begin, segment=SEGMENT):
    """Oscillator frequency at each (coarse, fine) of CODES, held in turn from BEGIN in an
    open-loop run that starts as the loop does: bias from its operating point, reset and
    bypass timed as the logic times them, and the other blocks running."""
    schedule = [(0.0, *codes[0])] + [(begin + i * segment, *code) for i, code in enumerate(codes) if i]
    trial = replace(setup, open_loop=True, schedule=schedule, stop=begin + len(codes) * segment,
                    record=f"open_{tag}.txt")
    loopdeck.run(loopdeck.deck(trial), folder, timeout=TIMEOUT, log_name=f"open_{tag}", record=trial.record)
    data = spice.load_wrdata(folder / trial.record)
    edges = lock.rising_edges(data["time"], data[f"v({loopdeck.osc_probe(setup)})"], setup.corner["vdd"] / 2)
    found = {}
    for i, code in enumerate(codes):
        start = begin + i * segment
        inside = edges[(edges > start + SEGMENT_SETTLE) & (edges < start + segment)]
        try:
            found[code] = even_frequency(inside, least=4)
        except MeasureError as error:
            raise spice.SimulationError(f"oscillator at coarse {code[0]} fine {code[1]}: {error}") from error
    return found


def presets(folder, setup, target):
    """Band and fine preset nearest mid-scale for the target, and the fine step K_dco there.

    The inverse frequency is close to linear in the coarse code (capacitance), so a coarse
    sweep at mid fine code places the band, and the fine ends of it and its neighbours follow.
    The transient starts without an operating point, and the devices' internal nodes starting
    at zero kick vbp about 15 mV, which the filter holds for microseconds. The coarse sweep
    runs in that kicked state and only chooses the bands. The fine ends are read after the
    divider's release, past the bias bypass, in the state the loop starts from.
    """
    codes = [(c, 32) for c in COARSE_SWEEP]
    sweep = _segments(folder, setup, codes, "coarse", COARSE_SEGMENT, COARSE_SEGMENT)
    coarse = np.array(COARSE_SWEEP)
    inverse = np.array([1 / sweep[code] for code in codes])
    if np.any(np.diff(inverse) >= 0):
        raise spice.SimulationError(f"oscillator frequency does not rise with the coarse code: {sweep}")
    if not inverse[-1] <= 1 / target <= inverse[0]:
        raise spice.SimulationError(f"{target / 1e9:.3f} GHz lies outside the coarse range {sweep}")
    centre = int(np.clip(np.round(np.interp(-1 / target, -inverse, coarse)), 1, 62))

    bands = [centre - 1, centre, centre + 1]
    ends = _segments(folder, setup, [(c, f) for c in bands for f in (16, 48)], "fine",
                     setup.release() + 2 * setup.bridge_delay)
    band, fine, k_dco = choose_band(ends, bands, target)
    needed = 16 + (target - ends[(band, 16)]) / k_dco
    table = {f"{c},{f}": value for (c, f), value in {**sweep, **ends}.items()}
    return band, needed, k_dco, table


def choose_band(ends, bands, target):
    """The band whose fine code for TARGET lies nearest mid-scale, from the frequencies ENDS at
    fine codes 16 and 48 of each band, with that code and the band's fine step."""
    choices = []
    for band in bands:
        k_dco = (ends[(band, 48)] - ends[(band, 16)]) / 32
        if k_dco <= 0:
            raise spice.SimulationError(f"fine step is not positive in band {band}: {k_dco:g} Hz")
        fine = int(round(16 + (target - ends[(band, 16)]) / k_dco))
        # the logic steps the band when tracking would start within 8 units of an end
        if 8 <= fine <= 55:
            choices.append((abs(fine - 32), band, fine, k_dco))
    if not choices:
        raise spice.SimulationError(f"no band of {bands} holds {target / 1e9:.3f} GHz")
    _, band, fine, k_dco = min(choices)
    return band, fine, k_dco


def _crossing(data, node, level, after, what, edge="rise"):
    times = lock.crossings_after(data["time"], data[node], level, after, edge)
    if times.size == 0:
        raise lock.LockError(f"{what}: no edge after {after * 1e9:.3f} ns")
    return times


def first_pass(folder, setup):
    """Runs to just past the divider's release and returns where its edges fall.

    The bench releases the divider near the logic's own release. The second pass moves the
    whole reference and the release, and the oscillator edges before the release must recur."""
    run = replace(setup, release_time=setup.release() + 2 * setup.bridge_delay,
                  stop=setup.release() + FIRST_PASS * setup.t_ref, record="first.txt")
    loopdeck.run(loopdeck.deck(run), folder, timeout=TIMEOUT, log_name="first", record=run.record)
    data = spice.load_wrdata(folder / run.record)
    level = setup.corner["vdd"] / 2
    released = _crossing(data, "v(div_rst_n)", level, setup.release(), "divider release")[0]
    div_edges = _crossing(data, "v(div)", level, released, "divider")
    osc_edges = lock.rising_edges(data["time"], data[f"v({loopdeck.osc_probe(setup)})"], level)
    after = osc_edges[osc_edges > released]
    if len(after) < 11:
        raise lock.LockError(f"{len(after)} oscillator edges after the release")
    # the detector compares at refo, behind the reference buffer
    buffer_delay = _crossing(data, "v(refo)", level, setup.release() - setup.t_ref / 4, "refo")[0] - setup.release()
    found = {"release_time": run.release_time, "released": released, "div_edges": div_edges,
             "osc_period": 1 / even_frequency(after), "osc_before": osc_edges[osc_edges < released],
             "buffer_delay": buffer_delay}
    if "dco" in setup.transistor:
        found["vbp"] = float(np.interp(released, data["time"], data[f"v({loopdeck.bias_probe(setup)})"]))
    return found


# the second pass must repeat the first's oscillator up to the release
REPEAT_TOLERANCE = 1e-12
# and land its first comparison this close to the error asked
PLACE_TOLERANCE = 1e-12


def check_repeat(first_edges, second_edges, release):
    """Raises when the oscillator edges before RELEASE differ between the passes. The passes differ
    by a shift of the reference of at most an oscillator period and by the release, so they share
    the oscillator's start."""
    first_edges = np.asarray(first_edges, dtype=float)
    first_edges = first_edges[first_edges < release]
    second_edges = np.asarray(second_edges, dtype=float)[: len(first_edges)]
    if len(first_edges) < 10 or len(second_edges) != len(first_edges):
        raise spice.SimulationError(f"the passes hold {len(first_edges)} and {len(second_edges)} oscillator "
                                    f"edges before the release")
    worst = np.max(np.abs(second_edges - first_edges))
    if worst > REPEAT_TOLERANCE:
        raise spice.SimulationError(f"the second pass did not repeat the first: oscillator edges up to "
                                    f"{worst * 1e12:.2f} ps apart before the release")
    return worst


def fine_check(fine, measured, target, k_dco):
    """Fine units by which the first pass's reading of the ring at code FINE misses TARGET. The
    preset comes from the fit or the open-loop segments, and this is kept as a check of it."""
    if not (k_dco > 0 and measured > 0):
        raise lock.LockError("the fine step and the measured frequency must be positive")
    return (target - measured) / k_dco


def placement(setup, found, error_target):
    """Reference shift and bench release for a first comparison ERROR_TARGET off (divider minus
    reference at refo), from the first pass.

    The divider counts the divide-by-2's output, so moving the release by whole periods of it moves
    every divider edge by exactly that much. The reference then moves by less than an oscillator
    period to take up the rest, and stays regular from the start."""
    half = 2 * found["osc_period"]
    if not half > 0:
        raise lock.LockError("the oscillator period must be positive")
    compared = setup.edge(setup.first_compared()) + found["buffer_delay"]
    wanted = compared + error_target
    last = found["div_edges"][-1]
    candidates = np.concatenate([found["div_edges"],
                                 last + setup.n_div * found["osc_period"] * np.arange(1, 3)])
    edge = candidates[np.argmin(np.abs(candidates - wanted))]
    periods = int(np.round((wanted - edge) / half))
    shift = edge + periods * half - wanted
    release_time = found["release_time"] + periods * half
    if abs(release_time - setup.release()) > setup.t_ref / 2:
        raise lock.LockError(f"the release would move {periods} divide-by-2 periods, out of reach of the logic's")
    return shift, release_time, edge + periods * half


def read_trace(log):
    """The filter state printed by the traced logic at each clock edge, before the edge's update:
    an array of (edge, integrator, accumulator, code, LFSR, previous dither, early)."""
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("pi_state ")]
    try:
        table = np.array(rows, dtype=np.int64)
    except ValueError as error:
        raise lock.LockError(f"garbled filter trace: {error}") from error
    if table.ndim != 2 or table.shape[1] != 7 or len(table) < 3:
        raise lock.LockError(f"the filter trace holds {len(table)} rows")
    if np.any(np.diff(table[:, 0]) != 1):
        raise lock.LockError("the filter trace skips clock edges")
    return table


def align_trace(trace, held, first, count):
    """Trace rows for reference edges FIRST to FIRST+COUNT-1, each the state after that edge's
    update, found where the traced codes (quarter units) repeat the recorded codes HELD (fine
    units) in every one of them."""
    matches = []
    for offset in range(-3, 4):
        rows = np.arange(first, first + count) + 1 + offset
        if rows[0] < 0 or rows[-1] >= len(trace):
            continue
        if np.array_equal(trace[rows, 3], np.round(4 * held[first:first + count]).astype(np.int64)):
            matches.append(rows)
    if len(matches) != 1:
        raise lock.LockError(f"the filter trace matches the recorded codes at {len(matches)} alignments, not one")
    return trace[matches[0]]


def settled_code(held, errors, skip=()):
    """The fine code, with its fraction, at which the oscillator runs at N times the reference, and
    the phase that one fine unit moves the divider edge in a cycle (s). Each cycle's change of the
    phase error is fitted as linear in the code held through it (HELD[k] from comparison k to
    k + 1), leaving out the cycles SKIP, such as a phase step. The sigma-delta spreads the codes
    over two or three units, which is what places the fit."""
    held = np.asarray(held, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if held.size != errors.size - 1 or not np.all(np.isfinite(held)) or not np.all(np.isfinite(errors)):
        raise lock.LockError("settled code: the codes must fill the periods between the comparisons")
    keep = np.ones(held.size, dtype=bool)
    keep[list(skip)] = False
    if np.count_nonzero(keep) < 4 or np.ptp(held[keep]) == 0:
        raise lock.LockError("settled code: too few cycles, or a single code held throughout")
    basis = np.column_stack([np.ones(np.count_nonzero(keep)), held[keep]])
    (level, slope), _, _, _ = np.linalg.lstsq(basis, np.diff(errors)[keep], rcond=None)
    if not slope < 0:
        raise lock.LockError("settled code: a higher code does not bring the divider edge earlier")
    return float(-level / slope), float(-slope)


def judge(data, ref_edges, errors, counts, gains, k_dco, n_div, level, osc_edges, started_in_lock=False,
          judged=None):
    """Threshold, latency and limit-cycle bound measured over a run, and the lock judgement of its
    first JUDGED comparisons: the whole verdict, or for a run started in lock the count, bound and
    sign of the correction."""
    t = data["time"]
    judged = len(errors) if judged is None else judged
    held, delays = lock.code_steps(t, data["v(code)"], ref_edges, T_REF)
    threshold = lock.detector_threshold(t, data["v(early)"], level, ref_edges, errors, T_REF)
    control = lock.latency(t, data["v(early)"], level, ref_edges, errors, delays, T_REF, threshold)
    shifts = lock.oscillator_delays(osc_edges, ref_edges, held, T_REF)
    latency = lock.latency(t, data["v(early)"], level, ref_edges, errors, shifts, T_REF, threshold)
    kp, ki = gains.gear(gains.start_gear)
    bound = lock.limit_cycle_bound(kp, ki, k_dco, latency, T_REF, n_div / T_REF)
    if started_in_lock:
        calls = lock.decisions(t, data["v(early)"], level, ref_edges[:judged], T_REF)
        result = lock.held_in_lock(errors[:judged], counts[:judged - 1], n_div, bound, threshold, T_REF, calls,
                                   held[:judged], window=LOCK_WINDOW)
    else:
        result = lock.verdict(errors[:judged], counts[:judged - 1], n_div, bound, threshold, T_REF,
                              window=LOCK_WINDOW)
    measured = {"held": held, "threshold": threshold, "latency": latency, "control_latency": control,
                "bound": bound, "kp": kp, "ki": ki}
    return result, measured


def comparisons(data, run, cycles):
    """Reference edges up to the last of CYCLES comparisons from the first compared edge, the index
    of the first, the divider edges compared and the phase errors (s)."""
    level = run.corner["vdd"] / 2
    t = data["time"]
    ref_edges = lock.rising_edges(t, data["v(refo)"], level)
    div_edges = lock.rising_edges(t, data["v(div)"], level)
    first = int(np.searchsorted(ref_edges, run.anchor))
    if len(ref_edges) < first + cycles:
        raise lock.LockError(f"{len(ref_edges)} reference edges recorded, {first + cycles} needed")
    ref_edges = ref_edges[: first + cycles]
    div_edges = div_edges[(div_edges > ref_edges[first] - T_REF / 2) & (div_edges < ref_edges[-1] + T_REF / 2)]
    index, errors = lock.phase_errors(ref_edges, div_edges, T_REF)
    if index[0] != first or len(errors) != cycles:
        raise lock.LockError(f"expected {cycles} comparisons from edge {first}, found {len(errors)} from {index[0]}")
    return ref_edges, first, div_edges, errors


def output_frequency(div_edges, osc_edges, window=10):
    """Oscillator frequency over the last WINDOW whole divider periods."""
    div_edges = np.asarray(div_edges, dtype=float)
    if div_edges.size < window + 1:
        raise lock.LockError(f"{div_edges.size} divider edges, {window + 1} needed")
    span = div_edges[-window - 1:]
    counts = lock.oscillator_counts(span, osc_edges)
    return float(counts.sum() / (span[-1] - span[0]))


def analyse(folder, run, cycles, k_dco, transistor, started_in_lock=False, judged=None):
    """Figures of a run of CYCLES comparisons. Threshold and latency come from all of them, and the
    lock judgement and power from the first JUDGED (all unless given)."""
    vdd = run.corner["vdd"]
    n_div = run.n_div
    data = spice.load_wrdata(folder / run.record)
    t = data["time"]
    ref_edges, first, div_edges, errors = comparisons(data, run, cycles)
    osc_edges = lock.rising_edges(t, data[f"v({loopdeck.osc_probe(run)})"], vdd / 2)
    counts = lock.oscillator_counts(div_edges, osc_edges)
    judged = cycles if judged is None else judged

    result, measured = judge(data, ref_edges[first:], errors, counts, run.gains, k_dco, n_div, vdd / 2,
                             osc_edges, started_in_lock, judged)

    details = {
        "initial_error_ps": errors[0] * 1e12,
        "errors_ps": [round(e * 1e12, 3) for e in errors],
        "oscillator_counts": counts.tolist(),
        "fine_code": measured["held"].tolist(),
        "latency_cycles": measured["latency"],
        "control_latency_cycles": measured["control_latency"],
        "detector_threshold_ps": measured["threshold"] * 1e12,
        "kp_units": measured["kp"], "ki_units": measured["ki"],
        "k_dco_hz": k_dco,
        "bound_ps": measured["bound"] * 1e12,
        "output_hz": output_frequency(div_edges, osc_edges),
    }
    power = None
    if set(loopdeck.BLOCKS) <= transistor:
        last = first + judged - 1
        window = (t >= ref_edges[last - 10]) & (t <= ref_edges[last])
        if np.count_nonzero(window) < 10:
            raise lock.LockError("too few points to average the supply power")
        power = -np.trapezoid(data["i(vsupply)"][window], t[window]) / (t[window][-1] - t[window][0]) * vdd
        details["power_mw"] = power * 1e3
    return result, power, details


def stage(began, text):
    print(f"loop: {text} ({time.time() - began:.0f} s)", file=sys.stderr, flush=True)


class Progress:
    """A line every EVERY comparisons of a traced run, from the filter state that the logic prints
    into the run's log at each clock edge, with the simulated time ngspice last reported. The
    logic's first clock edge is the bench's wake-up edge, so trace edge e is reference edge e - 1."""

    def __init__(self, setup, cycles, began, every=PROGRESS_CYCLES, show=stage):
        self.first = setup.first_compared()
        self.cycles = cycles
        self.began = began
        self.every = every
        self.show = show
        self.simulated = None

    def __call__(self, line):
        words = line.split()
        if line.lstrip().startswith("Reference value") and words:
            try:
                self.simulated = float(words[-1])
            except ValueError:
                pass
            return
        if words[:1] != ["pi_state"] or len(words) != 8:
            return
        try:
            edge, integrator, _, code, _, _, early = (int(word) for word in words[1:])
        except ValueError:
            return
        cycle = edge - 1 - self.first
        if not 0 <= cycle < self.cycles or cycle % self.every:
            return
        at = "" if self.simulated is None else f" at {self.simulated * 1e9:.1f} ns"
        self.show(self.began, f"cycle {cycle} of {self.cycles}{at}: integrator {integrator / 2 ** FRACTION_BITS:.3f}, "
                              f"code {code / CODE_STEPS:.2f} fine units, early {early}")


def start_state(needed):
    """Integrator preset to NEEDED fine units with its fraction, for the logic's build."""
    if not 0 <= needed < 63:
        raise spice.SimulationError(f"the needed fine code {needed:.3f} lies outside the bank")
    return {"integ": int(round(needed * 2 ** FRACTION_BITS))}


def whole_loop(args, corner, folder, transistor, began):
    """The whole loop from preset codes, judged over ARGS.CYCLES comparisons."""
    timing = {}
    setup = loopdeck.LoopSetup(corner=corner, coarse=32, fine=32, transistor=transistor, bias_cycles=args.bias_cycles,
                               max_step=MAX_STEP if LOOP_BLOCKS <= transistor else MODEL_STEP)
    if set(loopdeck.BLOCKS) - transistor:
        setup.fit = modeldeck.Fit.load(blockfit.fit_path(corner["name"], setup.n_div), corner=corner["name"],
                                       n_div=setup.n_div)
    target = setup.n_div / T_REF
    if "dco" in transistor:
        setup.bias_voltage = loopdeck.bias_point(corner, folder)
        coarse, needed, k_dco, table = presets(folder, setup, target)
    else:
        coarse, _ = fitted_presets(setup.fit, target)
        needed = needed_code(setup.fit, coarse, target)
        k_dco = setup.fit.fine_step(coarse, needed)
        table = {}
    timing["presets_s"] = time.time() - began
    stage(began, f"presets: coarse {coarse}, fine {needed:.2f}, step {k_dco / 1e6:.2f} MHz")
    setup.coarse, setup.fine = coarse, int(round(needed))
    setup.start_state = start_state(needed)
    setup.gains = loopdeck.Gains.for_fine_step(k_dco, start_gear=args.gear).held()
    run, found, timing_runs = placed_run(folder, setup, target, k_dco, args.error_ps * 1e-12, args.cycles,
                                         RECORDS["whole"], began)
    timing.update(timing_runs)
    result, power, details = analyse(folder, run, args.cycles, k_dco, transistor)
    details.update(result)
    details.update(timing)
    held = np.array(details["fine_code"])
    errors = np.array(details["errors_ps"]) * 1e-12
    settled, _ = settled_code(held[:-1], errors)
    details.update({
        "form": "whole", "transistor": sorted(transistor), "coarse": run.coarse, "fine": run.fine,
        "needed_fine": needed, "settled_fine": settled, "preset_error_units": needed - settled,
        "oscillator_hz": table, "judged_cycles": [args.cycles - LOCK_WINDOW, args.cycles - 1],
        "figures": {"locked": "schematic" if LOOP_BLOCKS <= transistor else "model",
                    "settle_cycles": "schematic" if LOOP_BLOCKS <= transistor else "model",
                    "power_mw": "schematic"},
    })
    return result, power, details, run, found


def band_code(points, coarse, target):
    """Fine code, with its fraction, at which band COARSE runs at TARGET, with the period taken as
    linear in the fine code between the band's two measured ends, or None when the fit did not
    measure both. The band's own ends miss the target less than the law fitted over several bands
    (1.6 MHz at tt)."""
    ends = {fine: value for c, fine, supply, value in points if c == coarse and supply == 0.0 and fine in (0, 63)}
    if len(ends) != 2:
        return None
    low, high = 1 / ends[0], 1 / ends[63]
    if not high < low:
        raise spice.SimulationError(f"the fine bank of band {coarse} does not raise the frequency")
    return float(63 * (1 / target - low) / (high - low))


def needed_code(fit, coarse, target):
    """Fine code, with its fraction, at which the fitted oscillator of band COARSE runs at TARGET."""
    slope = fit.q0 + fit.q1 * coarse
    if slope >= 0:
        raise spice.SimulationError("the fitted fine bank does not raise the frequency")
    return float((1 / target - fit.p0 - fit.p1 * coarse - fit.p2 * coarse ** 2) / slope)


def placed_run(folder, setup, target, k_dco, error, cycles, record, began):
    """placed_passes, and again whole at a smaller largest step when ngspice stops with a time step
    too small. KLU at a 3 ps largest step stopped the whole loop at ff at 49.78 ns and the two-run
    form at ff at 136.55 ns, both about 16 ps after a reference rise, and the sparse solver now
    stops at the first reference edge."""
    try:
        return placed_passes(folder, setup, target, k_dco, error, cycles, record, began)
    except spice.SimulationError as failure:
        if "timestep too small" not in str(failure).lower() or setup.max_step <= RETRY_STEP:
            raise
        stage(began, f"{failure}; both passes again at a {RETRY_STEP * 1e12:g} ps largest step")
        setup.max_step = RETRY_STEP
        run, found, timing = placed_passes(folder, setup, target, k_dco, error, cycles, record, began)
        timing["retried_step_ps"] = RETRY_STEP * 1e12
        return run, found, timing


def placed_passes(folder, setup, target, k_dco, error, cycles, record, began):
    """The two passes: the first finds the oscillator and divider edges after the release, the
    second shifts the reference and the release so that the first comparison is off by ERROR and
    runs CYCLES comparisons on. Both use the traced logic, so the decks differ only in the shift
    and the release."""
    timing = {}
    mark = time.time()
    setup.trace = True
    setup.cosim = loopdeck.build_library(folder, setup.parameters())
    found = first_pass(folder, setup)
    found["fine_check_units"] = fine_check(setup.fine, 1 / found["osc_period"], target, k_dco)
    shift, release_time, div_edge = placement(setup, found, error)
    timing["first_pass_s"] = time.time() - mark
    stage(began, f"first pass: ring {1e-6 / found['osc_period']:.2f} MHz, {found['fine_check_units']:+.2f} fine units "
                 f"from the target at code {setup.fine}; reference moved {shift * 1e12:+.1f} ps, release "
                 f"{(release_time - found['release_time']) * 1e12:+.1f} ps")

    mark = time.time()
    run = replace(setup, t_first=setup.t_first + shift, release_time=release_time, record=f"{record}.txt")
    run.stop = run.anchor + (cycles + 1.5) * T_REF
    log_path = Path(folder) / f"{record}.log"
    log_path.unlink(missing_ok=True)
    stage(began, f"second pass running, log {log_path}")
    with progress.Follow(log_path, Progress(run, cycles, began)):
        log = loopdeck.run(loopdeck.deck(run), folder, timeout=TIMEOUT, log_name=record, record=run.record)
    timing["second_pass_s"] = time.time() - mark
    data = spice.load_wrdata(folder / run.record)
    level = run.corner["vdd"] / 2
    osc_edges = lock.rising_edges(data["time"], data[f"v({loopdeck.osc_probe(run)})"], level)
    found["repeat_ps"] = check_repeat(found["osc_before"], osc_edges, found["released"]) * 1e12
    if "dco" in run.transistor:
        second_vbp = float(np.interp(found["released"], data["time"], data[f"v({loopdeck.bias_probe(run)})"]))
        found["vbp_repeat_mv"] = (second_vbp - found["vbp"]) * 1e3
    _, _, _, errors = comparisons(data, run, 1)
    if abs(errors[0] - error) > PLACE_TOLERANCE:
        raise spice.SimulationError(f"the first comparison landed at {errors[0] * 1e12:.2f} ps, "
                                    f"{error * 1e12:.2f} ps was asked")
    found["aligned_div_edge"] = div_edge
    found["shift"] = shift
    found["trace"] = read_trace(log)
    stage(began, f"second pass: {cycles} comparisons, first at {errors[0] * 1e12:.2f} ps")
    return run, found, timing


def settling_model(corner, folder, fit, coarse, fine, gains, error, cycles, bias_cycles):
    """The settling run of the two-run form: the loop of fitted models from the presets and a
    phase error, judged as the whole loop is judged."""
    k_dco = fit.fine_step(coarse, fine)
    logic = folder / "logic.so"
    shutil.copy(loopdeck.COSIM, logic)
    setup = modeldeck.setup_for(corner, fit, coarse, fine, gains, cosim=logic, bias_cycles=bias_cycles,
                                probes=(*modeldeck.ModelSetup.probes, "osc"))
    errors, data, run = modeldeck.step_response(setup, error, cycles, folder)
    ref_edges, _ = modeldeck.phase_errors(data, run, run.anchor_edge)
    ref_edges = ref_edges[:cycles]
    div_edges = modeldeck.edges(data, run, "div")
    osc_edges = modeldeck.edges(data, run, "osc")
    div_edges = div_edges[(div_edges > ref_edges[0] - T_REF / 2) & (div_edges < ref_edges[-1] + T_REF / 2)]
    counts = lock.oscillator_counts(div_edges, osc_edges)
    result, measured = judge(data, ref_edges, errors, counts, gains, k_dco, run.n_div, corner["vdd"] / 2, osc_edges)
    result.update({"errors_ps": [round(e * 1e12, 3) for e in errors], "latency_cycles": measured["latency"],
                   "detector_threshold_ps": measured["threshold"] * 1e12, "bound_ps": measured["bound"] * 1e12,
                   "k_dco_hz": k_dco})
    return result


def threshold_before(data, run, judged):
    """Detector threshold (s) over the JUDGED comparisons before the step, and their errors (s)."""
    ref_edges, first, _, errors = comparisons(data, run, judged)
    level = run.corner["vdd"] / 2
    return lock.detector_threshold(data["time"], data["v(early)"], level, ref_edges[first:], errors, T_REF), errors


def state_parameters(row):
    """START_* values of the logic's build from one row of the filter trace."""
    _, integ, acc, code, lfsr, dither, _ = (int(value) for value in row)
    return {"integ": integ, "acc": acc, "code": code, "dither": dither, "lfsr": lfsr}


# the model's starts, spread over the uncertainty of the threshold measured before the step
START_SPREAD = np.linspace(-0.5e-12, 0.5e-12, 9)


def preset_code(fit, points, coarse, target):
    """Fine code, with its fraction, at which band COARSE runs at TARGET: from the band's measured
    ends where the fit measured both, else from the fitted law."""
    needed = band_code(points, coarse, target)
    return needed_code(fit, coarse, target) if needed is None else needed


def model_runs(corner, fit, run, state, start, step, cycles, needed, folder, spread=START_SPREAD):
    """The fitted model started from the transistor loop's filter state STATE (a trace row) at a phase
    error START (s, about the transistor detector's threshold) one comparison before the step, once
    for each start moved by SPREAD. Its oscillator runs at N times the reference at the code NEEDED.
    Returns the phase errors (s) about the model detector's offset, a row a start."""
    target = run.n_div / T_REF
    scaled = fit.scaled(fit.frequency(run.coarse, needed) / target)
    parameters = {"START_STATE": 1, **{f"START_{name.upper()}": value for name, value in state_parameters(state).items()}}
    cosim = loopdeck.build_library(folder, parameters)
    setup = modeldeck.setup_for(corner, scaled, run.coarse, int(state[3]) >> 2, run.gains, bias_cycles=run.bias_cycles,
                                step=(1, step), cosim=cosim)
    aligned = modeldeck.alignment(setup, folder)
    rows = [modeldeck.step_response(setup, start + moved + scaled.offset, cycles, folder, aligned)[0]
            for moved in spread]
    return np.array(rows) - scaled.offset


def step_agreement(transistor, rows, step):
    """agreement_pct of the transistor's errors TRANSISTOR (s, about its threshold, from the comparison
    before the step on) against the mean of the model's ROWS, and each row's own figure."""
    rows = np.atleast_2d(np.asarray(rows, dtype=float))
    transistor = np.asarray(transistor, dtype=float)
    if rows.shape[1] != transistor.size:
        raise lock.LockError(f"model runs of {rows.shape[1]} comparisons against {transistor.size} of the transistors")
    mean = rows.mean(axis=0)
    figure = modeldeck.agreement_pct(transistor[1:], mean[1:], initial=step)
    return figure, mean, [modeldeck.agreement_pct(transistor[1:], row[1:], initial=step) for row in rows]


def step_figures(corner, fit, needed, run, data, trace, judged, step_cycles, step, folder):
    """The model against the transistor run's step. The model starts from the filter state and the
    phase error of the comparison before the step, the error about the threshold measured over the
    JUDGED comparisons before it, and the transistor run after the step is read only to compare."""
    threshold, _ = threshold_before(data, run, judged)
    ref_edges, first, _, _ = comparisons(data, run, judged)
    held = np.full(len(ref_edges), np.nan)
    held[first - 1:], _ = lock.code_steps(data["time"], data["v(code)"], ref_edges[first - 1:], T_REF)
    states = align_trace(trace, held, first, judged)
    _, _, _, errors = comparisons(data, run, judged + step_cycles)
    about = errors - threshold
    began = time.time()
    rows = model_runs(corner, fit, run, states[judged - 1], about[judged - 1], step, step_cycles + 1, needed, folder)
    figure, mean, each = step_agreement(about[judged - 1:], rows, step)
    return {
        "agreement_pct": figure, "agreement_low_pct": min(each), "agreement_high_pct": max(each),
        "agreement_each_pct": each, "threshold_before_step_ps": threshold * 1e12, "fit_offset_ps": fit.offset * 1e12,
        "start_ps": about[judged - 1] * 1e12, "start_spread_ps": (START_SPREAD * 1e12).round(4).tolist(),
        "model_starts_ps": (rows[:, 0] * 1e12).round(4).tolist(), "model_oscillator_code": needed,
        "model_runs_s": time.time() - began, "after": judged, "step_ps": step * 1e12,
        "transistor_ps": [round(e * 1e12, 3) for e in about], "model_ps": [round(e * 1e12, 3) for e in mean],
        "model_runs_ps": (rows * 1e12).round(3).tolist(),
        "model_start": state_parameters(states[judged - 1]) | {"code": int(states[judged - 1][3])},
    }


def two_run(args, corner, folder, began):
    """Settling with the fitted models, then LOCKED_CYCLES on transistors started in lock, and a
    phase step from there that both the transistors and the fitted model follow."""
    timing = {}
    target = int(corner["params"]["n_div"]) / T_REF
    fit, misfit, points = blockfit.measure(corner, folder, log=lambda text: stage(began, text))
    fit.save(folder / "fit.json")
    coarse, _ = fitted_presets(fit, target)
    needed = preset_code(fit, points, coarse, target)
    fine = int(round(needed))
    k_dco = fit.fine_step(coarse, needed)
    gains = loopdeck.Gains.for_fine_step(k_dco, start_gear=args.gear).held()
    timing["fit_s"] = time.time() - began
    stage(began, f"fit: coarse {coarse}, needed fine {needed:.2f}, step {k_dco / 1e6:.2f} MHz")

    mark = time.time()
    settling = settling_model(corner, folder, fit, coarse, fine, gains, args.error_ps * 1e-12, args.cycles,
                              args.bias_cycles)
    timing["settling_s"] = time.time() - mark
    stage(began, f"settling run of the fitted models: locked {settling['locked']}, "
                 f"{settling['settle_cycles']} cycles")

    # The transistor run starts at the fitted codes, its integrator at the needed code with its
    # fraction, and its first comparison on the detector offset that the fit measured, which is
    # where the settled loop sits. One comparison more than the cycles judged, so that the last ten
    # divider periods are counted.
    judged = LOCK_LEAD + args.locked_cycles + 1
    step = args.error_ps * 1e-12
    transistor = frozenset(loopdeck.BLOCKS)
    setup = loopdeck.LoopSetup(corner=corner, coarse=coarse, fine=fine, transistor=transistor,
                               bias_cycles=args.bias_cycles, max_step=MAX_STEP, gains=gains, step=(judged, step),
                               start_state=start_state(needed))
    setup.bias_voltage = loopdeck.bias_point(corner, folder)
    cycles = judged + args.step_cycles
    run, found, timing_runs = placed_run(folder, setup, target, k_dco, fit.offset, cycles, RECORDS["two-run"], began)
    timing.update(timing_runs)
    in_lock, power, details = analyse(folder, run, cycles, k_dco, transistor, started_in_lock=True, judged=judged)

    mark = time.time()
    data = spice.load_wrdata(folder / run.record)
    step_result = step_figures(corner, fit, needed, run, data, found["trace"], judged, args.step_cycles, step, folder)
    agreement = step_result["agreement_pct"]
    timing["agreement_s"] = time.time() - mark
    stage(began, f"model from the transistor loop's state: {agreement:.1f}% of the step apart "
                 f"({step_result['agreement_low_pct']:.1f} to {step_result['agreement_high_pct']:.1f}% over the "
                 f"{len(START_SPREAD)} starts)")

    # the settled code is a printed figure of the run in lock only; the model never reads it
    held = np.array(details["fine_code"])
    errors = np.array(details["errors_ps"]) * 1e-12
    settled, unit = settled_code(held[:judged - 1], errors[:judged])

    locked = int(settling["locked"] and in_lock["locked"])
    result = {"locked": locked, "settle_cycles": settling["settle_cycles"], "agreement_pct": agreement}
    details.update(timing)
    details.update({
        "form": "two-run", "transistor": sorted(transistor), "coarse": run.coarse, "fine": run.fine,
        "needed_fine": needed, "settled_fine": settled, "preset_error_units": needed - settled,
        "unit_step_ps": unit * 1e12, "fit_unit_step_ps": lock.unit_step(k_dco, T_REF, target) * 1e12,
        "fit": vars(fit), "fit_misfit_hz": misfit, "settling": settling, "in_lock": in_lock,
        "judged_cycles": [judged - LOCK_WINDOW, judged - 1], "step_cycles": [judged, judged + args.step_cycles - 1],
        "locked": locked, "settle_cycles": settling["settle_cycles"],
        "figures": {"locked": "model (settling) and schematic (in lock)", "settle_cycles": "model",
                    "power_mw": "schematic", "agreement_pct": "schematic against model"},
        "step": step_result,
    })
    return result, power, details, run, found


def plot_marks(details):
    """The threshold, the lock bound either side of it (ps) and the windows drawn on a run's plot:
    the cycles judged for lock and, in the two-run form, the cycles followed after the step."""
    threshold, bound = details["detector_threshold_ps"], details["bound_ps"]
    if not (bound > 0 and np.isfinite(threshold)):
        raise lock.LockError("the plot needs a positive bound and a finite threshold")
    windows = {"judged for lock": details["judged_cycles"]}
    if "step_cycles" in details:
        windows["followed after the step"] = details["step_cycles"]
    for first, last in windows.values():
        if not 0 <= first <= last < len(details["errors_ps"]):
            raise lock.LockError(f"window {first} to {last} lies outside the run's {len(details['errors_ps'])} cycles")
    return threshold, (threshold - bound, threshold + bound), windows


def plot_run(path, details, title):
    """Phase error and fine code a cycle, with the threshold, the lock bound and the judged windows."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    threshold, bounds, windows = plot_marks(details)
    errors = np.array(details["errors_ps"])
    codes = np.array(details["fine_code"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for (label, (first, last)), shade in zip(windows.items(), ("0.88", "#d8e6f3")):
        for axis in (upper, lower):
            axis.axvspan(first - 0.5, last + 0.5, color=shade, lw=0, label=label if axis is upper else None)
    upper.plot(np.arange(errors.size), errors, "o-", ms=3, lw=1, label="divider minus reference")
    upper.axhline(threshold, color="0.4", lw=0.8, label="detector threshold")
    for level in bounds:
        upper.axhline(level, color="tab:red", lw=0.8, ls="--", label="lock bound" if level == bounds[0] else None)
    upper.set_ylabel("error (ps)")
    upper.set_title(title, fontsize=9)
    upper.legend(fontsize=6, loc="lower right")
    lower.step(np.arange(codes.size), codes, where="post", lw=1)
    lower.set_ylabel(f"fine code, band {details['coarse']}")
    lower.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def run_details(run, found, corner, folder, began):
    """What a summary records of the run itself: its conditions, the release and the first pass."""
    return {
        "corner": corner["name"], "n_div": run.n_div, "gains": vars(run.gains), "bias_cycles": run.bias_cycles,
        "bias_en": "held high by the bench (the logic holds it low for two reset cycles)" if run.bias_held
                   else "from the logic",
        "divider_release": "by the bench, placed from the first pass (the logic's own release is left open)",
        "release_ns": found["released"] * 1e9, "bench_release_ns": run.release_time * 1e9,
        "reference_shift_ps": found["shift"] * 1e12, "first_pass_period_ps": found["osc_period"] * 1e12,
        "fine_check_units": found["fine_check_units"], "repeat_ps": found["repeat_ps"],
        "vbp_release_mv": found.get("vbp", float("nan")) * 1e3, "vbp_repeat_mv": found.get("vbp_repeat_mv"),
        "vbp_operating_mv": run.bias_voltage.get("vbp", float("nan")) * 1e3,
        "aligned_div_edge_ns": found["aligned_div_edge"] * 1e9,
        "first_compared_ns": run.anchor * 1e9, "bench_s": time.time() - began,
        "devices": loopdeck.device_count(Path(folder) / run.record.replace(".txt", ".sp")),
        "log": str(Path(folder) / run.record.replace(".txt", ".log")),
    }


def summary_lines(result, power, details, run, args, summary, plot):
    """The closing lines on stderr: N, frequency, codes, verdict, settling, power and where the records are."""
    source = "schematic" if LOOP_BLOCKS <= run.transistor else "model"
    first, last = details["judged_cycles"]
    lines = [f"N {run.n_div}, output {details['output_hz'] / 1e9:.5f} GHz ({source}, last 10 divider periods)",
             f"coarse {run.coarse}, fine preset {run.fine} with the integrator at {details['needed_fine']:.3f}, "
             f"settled at {details['settled_fine']:.3f} ({details['preset_error_units']:+.2f} units)",
             f"latency {details['latency_cycles']:.2f} cycles at the oscillator "
             f"({details['control_latency_cycles']:.2f} at the control lines), threshold "
             f"{details['detector_threshold_ps']:.2f} ps, bound {details['bound_ps']:.2f} ps"]
    if args.form == "whole":
        label = details["figures"]["settle_cycles"]
        verdict = "locked" if result["locked"] else "not locked"
        lines.append(f"{verdict} ({label}) over cycles {first} to {last}, settled in {result['settle_cycles']} "
                     f"cycles, frequency error {result['frequency_error_hz'] / 1e6:.3f} MHz")
    else:
        settling, in_lock = details["settling"], details["in_lock"]
        lines.append(f"settling run (model): locked {settling['locked']}, settled in {settling['settle_cycles']} "
                     f"cycles, frequency error {settling['frequency_error_hz'] / 1e6:.3f} MHz")
        lines.append(f"{args.locked_cycles} cycles from lock (schematic, cycles {first} to {last}): locked "
                     f"{in_lock['locked']}, counted {in_lock['counted']}, correction "
                     f"{in_lock['correction_units']:+.2f} units, {in_lock['crossings']} crossings, frequency error "
                     f"{in_lock['frequency_error_hz'] / 1e6:.3f} MHz")
        lines += step_lines(details["step"], args.step_cycles)
        lines.append(f"verdict: {'locked' if result['locked'] else 'not locked'}")
    if power is not None:
        lines.append(f"power {power * 1e3:.3f} mW (schematic, corrector clock off)")
    if "dco" in run.transistor:
        lines.append(f"bias_en held high and a {run.bias_cycles}-cycle bypass (the product: bias_en from reset, "
                     f"25 cycles); vbp {details['vbp_release_mv']:.2f} mV at the release against "
                     f"{details['vbp_operating_mv']:.2f} mV at its operating point")
    lines.append("divider released by the bench at a time placed from the first pass, the logic's release left open")
    lines.append(f"summary {summary}, plot {plot}, log {details['log']}, {details['bench_s']:.0f} s")
    return lines


def step_lines(step, cycles):
    """The closing lines of the step: the figure, its spread over the model's starts and the thresholds."""
    spread = step["start_spread_ps"]
    return [f"{step['step_ps']:g} ps step: schematic and the mean of {len(spread)} model starts "
            f"{step['agreement_pct']:.1f}% of the step apart over {cycles} cycles; each start "
            f"{step['agreement_low_pct']:.1f} to {step['agreement_high_pct']:.1f}% "
            f"({', '.join(f'{value:.1f}' for value in step['agreement_each_pct'])})",
            f"model started {step['start_ps']:+.2f} ps from the threshold, moved {spread[0]:+g} to {spread[-1]:+g} ps; "
            f"threshold {step['threshold_before_step_ps']:.2f} ps over the {step['after']} comparisons before the "
            f"step (schematic), detector offset {step['fit_offset_ps']:.2f} ps (fit, the model's)",
            f"{len(spread)} model runs in {step['model_runs_s']:.0f} s"]


def step_prints(step):
    """The figures printed on stdout beside agreement_pct."""
    return [f"agreement_low_pct = {step['agreement_low_pct']:.4g}", f"agreement_high_pct = {step['agreement_high_pct']:.4g}",
            f"threshold_before_step_ps = {step['threshold_before_step_ps']:.4g}",
            f"fit_offset_ps = {step['fit_offset_ps']:.4g}"]


def replay(record, out=None):
    """The step of a finished two-run record in the folder RECORD judged again, at the record's own
    corner and N, its model runs in OUT (build/runs/loop_replay/CORNER_nN). RECORD is only read."""
    record = Path(record)
    try:
        summary = json.loads((record / "loop_summary.json").read_text())
        points = json.loads((record / "fit_points.json").read_text())
    except FileNotFoundError as error:
        raise spice.SimulationError(f"{error.filename} is missing") from error
    except ValueError as error:
        raise spice.SimulationError(f"a record in {record} is garbled: {error}") from error
    if summary.get("form") != "two-run":
        raise spice.SimulationError(f"{record} holds no two-run loop bench record")
    corner = corners.corner(summary["corner"], n_div=summary["n_div"])
    n_div = int(summary["n_div"])
    fit = modeldeck.Fit.load(record / "fit.json", corner=corner["name"], n_div=n_div)
    needed = preset_code(fit, points, summary["coarse"], n_div / T_REF)
    if abs(needed - summary["needed_fine"]) > 1e-9:
        raise spice.SimulationError(f"the record's preset {summary['needed_fine']:.4f} does not follow from its fit "
                                    f"({needed:.4f})")
    run = SimpleNamespace(corner=corner, n_div=n_div, coarse=summary["coarse"], anchor=summary["first_compared_ns"] * 1e-9,
                          gains=loopdeck.Gains(**summary["gains"]), bias_cycles=summary["bias_cycles"])
    data = spice.load_wrdata(record / f"{RECORDS['two-run']}.txt")
    log = record / f"{RECORDS['two-run']}.log"
    if not log.exists():
        raise spice.SimulationError(f"{log} is missing")
    first, last = summary["step_cycles"]
    out = Path(out) if out else spice.run_folder("loop_replay", f"{corner['name']}_n{n_div}")
    step = step_figures(corner, fit, needed, run, data, read_trace(log.read_text()), first, last - first + 1,
                        summary["step"]["step_ps"] * 1e-12, out)
    (out / "replay_summary.json").write_text(json.dumps({"record": str(record), "corner": corner["name"],
                                                         "n_div": n_div, "step": step}, indent=1))
    return step, last - first + 1, out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop", description=__doc__.splitlines()[0])
    corners.add_arguments(parser)
    parser.add_argument("--form", choices=("whole", "two-run"), default="whole",
                        help="whole transistor loop, or fitted settling plus ten transistor cycles in lock and a step")
    parser.add_argument("--models", default="",
                        help="blocks run as their fitted models (make fit first): " + ", ".join(loopdeck.BLOCKS))
    parser.add_argument("--cycles", type=int, default=50, help="comparisons judged after the first")
    parser.add_argument("--error-ps", type=float, default=-20.0,
                        help="divider minus reference at the first comparison, or the step of the two-run form")
    parser.add_argument("--gear", type=int, help="start gear (default: from the measured fine step)")
    parser.add_argument("--bias-cycles", type=int, default=4, help="bias bypass after reset, in reference cycles")
    parser.add_argument("--locked-cycles", type=int, default=LOCKED_CYCLES,
                        help="two-run form: transistor cycles judged in lock before the step")
    parser.add_argument("--step-cycles", type=int, default=STEP_CYCLES,
                        help="two-run form: cycles followed after the step")
    parser.add_argument("--folder", default=None,
                        help="run folder name under build/runs (default: loop, or loop_two_run for the two-run form)")
    parser.add_argument("--replay", default=None, metavar="FOLDER",
                        help="judge the step of a finished two-run record in FOLDER again, at its own corner and N, "
                             "without the transistors (model runs in build/runs/loop_replay)")
    args = corners.parse_args(parser, argv)
    if args.replay:
        corners.require_build(parser, [loopdeck.COSIM, loopdeck.DCO_OSDI], netlists=False)
        step, cycles, out = replay(args.replay)
        print(f"agreement_pct = {step['agreement_pct']:.4g}")
        for line in step_prints(step):
            print(line)
        for line in step_lines(step, cycles):
            print(f"loop: {line}", file=sys.stderr)
        print(f"loop: summary {out / 'replay_summary.json'}", file=sys.stderr)
        return 0

    corner = corners.resolve(args)
    models = {name for name in args.models.split(",") if name}
    unknown = models - set(loopdeck.BLOCKS)
    if unknown:
        parser.error(f"unknown block {', '.join(sorted(unknown))}: choose from {', '.join(loopdeck.BLOCKS)}")
    if models and args.form == "two-run":
        parser.error("the two-run form chooses its own models")
    if args.locked_cycles < LOCK_WINDOW or args.step_cycles < 4:
        parser.error(f"the lock judgement needs {LOCK_WINDOW} cycles and the agreement 4 after the step")
    if args.form == "whole" and args.cycles <= LOCK_WINDOW:
        parser.error(f"the lock judgement needs more than {LOCK_WINDOW} cycles")
    transistor = frozenset(set(loopdeck.BLOCKS) - models)
    # the two-run form runs the fitted models with the logic's library
    uses_models = args.form == "two-run" or "dco" not in transistor
    corners.require_build(parser, ([loopdeck.COSIM] if args.form == "two-run" else [])
                          + ([loopdeck.DCO_OSDI] if uses_models else []), netlists=bool(transistor))
    n_div = int(corner["params"]["n_div"])
    if models and not blockfit.fit_path(corner["name"], n_div).exists():
        parser.error(f"the models need a fit at {corner['name']}, N = {n_div}: run make fit "
                     f"CORNER={corner['name']} N={n_div}")

    folder = spice.run_folder(args.folder or FOLDERS[args.form], f"{corner['name']}_n{n_div}")
    summary, plot = folder / "loop_summary.json", folder / "loop_plot.png"
    loopdeck.remove_outputs(folder, [summary.name, plot.name])
    began = time.time()
    stage(began, f"{args.form} form at {corner['name']}, N = {n_div}, run folder {folder}; ngspice logs each run "
                 f"there as it goes, the loop itself to {folder / RECORDS[args.form]}.log")

    if args.form == "whole":
        result, power, details, run, found = whole_loop(args, corner, folder, transistor, began)
    else:
        result, power, details, run, found = two_run(args, corner, folder, began)
    details.update(run_details(run, found, corner, folder, began))
    summary.write_text(json.dumps(details, indent=1))
    try:
        plot_run(plot, details, f"{details['form']} form, {corner['name']}, N = {run.n_div}")
    except ImportError as error:
        raise spice.SimulationError(f"the run's plot needs matplotlib: {error}") from error

    print(f"locked = {result['locked']}")
    if result["locked"]:
        print(f"settle_cycles = {result['settle_cycles']}")
        if power is not None:
            print(f"power_mw = {power * 1e3:.4f}")
    if "agreement_pct" in result:
        print(f"agreement_pct = {result['agreement_pct']:.4g}")
        for line in step_prints(details["step"]):
            print(line)
    for line in summary_lines(result, power, details, run, args, summary, plot):
        print(f"loop: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(corners.run_main("loop", main, (spice.SimulationError, lock.LockError, corners.CornerError, MeasureError)))
