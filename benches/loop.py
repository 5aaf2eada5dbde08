"""Closed loop on transistors: lock from preset codes and a reference phase error."""

# whole loop (make loop, 50 cycles): 34 to 46 minutes a corner on one core; two-run form with 20 cycles
# after the step from lock: 27 to 38 minutes a corner (signoff sim, tt, ss, ff, machine shared)

import argparse
import json
import shutil
import subprocess
import sys
import time
from dataclasses import replace

import numpy as np

from benches.model import presets as fitted_presets
from iwadcc import corners, fit as blockfit, lock, loopdeck, modeldeck, spice

T_REF = 4e-9
# the models' bridges resolve edges to one time step, the transistors need 50 steps a cycle
MODEL_STEP = 1e-12
MAX_STEP = 3e-12
LOOP_BLOCKS = {"refbuf", "bbpd", "divider", "dco"}

# transistor cycles of the two-run form, started in lock
LOCKED_CYCLES = 10
# then a phase step, followed through the transistor loop's overshoot, which at ss and ff lasts until about
# 19 cycles after the step; a 14-cycle window ended before or inside it (16.67% and 14.63% there, against
# 26.80% and 22.63% over 20 cycles)
STEP_CYCLES = 20

# open-loop segments read at least three periods of the slowest code
SEGMENT = 1.0e-9
COARSE_SEGMENT = 2.0e-9
SEGMENT_SETTLE = 0.2e-9
COARSE_SWEEP = (4, 12, 20, 28, 36, 44, 52, 60)

# the first pass ends this far past the release, after the divider's first edge
FIRST_PASS = 0.75
TIMEOUT = 4 * 3600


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
        if len(inside) < 4:
            raise spice.SimulationError(f"oscillator at coarse {code[0]} fine {code[1]}: {len(inside)} edges")
        found[code] = (len(inside) - 1) / (inside[-1] - inside[0])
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
    table = {f"{c},{f}": value for (c, f), value in {**sweep, **ends}.items()}
    return band, fine, k_dco, table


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
    """Runs to just past the divider's release and returns where its edges will fall.

    Both passes are the same deck up to the first moved reference edge, so the divider edges
    seen here recur in the second pass."""
    run = replace(setup, stop=setup.release() + FIRST_PASS * setup.t_ref, record="first.txt")
    loopdeck.run(loopdeck.deck(run), folder, timeout=TIMEOUT, log_name="first", record=run.record)
    data = spice.load_wrdata(folder / run.record)
    level = setup.corner["vdd"] / 2
    released = _crossing(data, "v(div_rst_n)", level, setup.release(), "divider release")[0]
    if released > setup.release() + 0.25 * setup.t_ref:
        raise lock.LockError(f"the divider was released at {released * 1e9:.3f} ns, not on edge {setup.release_edge()}")
    div_edges = _crossing(data, "v(div)", level, released, "divider")
    osc_edges = _crossing(data, f"v({loopdeck.osc_probe(setup)})", level, released, "oscillator")
    if len(osc_edges) < 11:
        raise lock.LockError(f"{len(osc_edges)} oscillator edges after the release")
    period = (osc_edges[-1] - osc_edges[0]) / (len(osc_edges) - 1)
    # the detector compares at refo, behind the reference buffer
    buffer_delay = _crossing(data, "v(refo)", level, setup.release() - setup.t_ref / 4, "refo")[0] - setup.release()
    return {"released": released, "div_edges": div_edges, "osc_period": period, "buffer_delay": buffer_delay}


# the second pass must repeat the first up to the moved edge
REPEAT_TOLERANCE = 2e-12


def check_repeat(first_edges, second_edges, anchor):
    """Raises when the divider edges before ANCHOR differ between the passes. The uic start
    resolves an inconsistent initial state in its first steps, and at ss one run was seen
    to start 33 ps of ring phase and 10 mV of vbp away from the other."""
    first_edges = np.asarray(first_edges, dtype=float)
    second_edges = np.asarray(second_edges, dtype=float)
    second_edges = second_edges[second_edges < anchor][: len(first_edges)]
    if len(second_edges) != len(first_edges) or np.any(np.abs(second_edges - first_edges) > REPEAT_TOLERANCE):
        raise spice.SimulationError(
            f"the second pass did not repeat the first: divider edges {np.round(first_edges * 1e9, 4)} ns, "
            f"then {np.round(second_edges * 1e9, 4)} ns")


def corrected_fine(fine, measured, target, k_dco):
    """The fine preset that the first pass's own reading of the ring calls for. The open-loop
    segments read each code within a nanosecond of switching it, while the loop holds its codes
    from reset, and at ff the two readings were seen 2 units apart."""
    units = (target - measured) / k_dco
    if abs(units) <= 0.5:
        return fine
    return int(np.clip(fine + round(units), 8, 55))


def place_reference(setup, found, error_target):
    """The first rising reference edge after the release, placed so that the detector sees the
    divider ERROR_TARGET off (divider minus reference) at the first comparison the logic uses."""
    low, high = setup.anchor_window()
    last = found["div_edges"][-1]
    predicted = [last + j * setup.n_div * found["osc_period"] for j in range(1, 3)]
    for edge in [*found["div_edges"], *predicted]:
        anchor = edge - error_target - found["buffer_delay"]
        if low <= anchor < high:
            return anchor, edge
    raise lock.LockError("no divider edge falls where the first comparison can be placed")


def judge(data, ref_edges, errors, counts, gains, k_dco, n_div, level, started_in_lock=False):
    """Threshold, latency and limit-cycle bound measured in a run, and its lock judgement: the
    whole verdict, or for a run started in lock the count, bound and sign of the correction."""
    t = data["time"]
    held, delays = lock.code_steps(t, data["v(code)"], ref_edges, T_REF)
    threshold = lock.detector_threshold(t, data["v(early)"], level, ref_edges, errors, T_REF)
    latency = lock.latency(t, data["v(early)"], level, ref_edges, errors, delays, T_REF, threshold)
    kp, ki = gains.gear(gains.start_gear)
    bound = lock.limit_cycle_bound(kp, ki, k_dco, latency, T_REF, n_div / T_REF)
    if started_in_lock:
        calls = lock.decisions(t, data["v(early)"], level, ref_edges, T_REF)
        result = lock.held_in_lock(errors, counts, n_div, bound, threshold, T_REF, calls, held)
    else:
        result = lock.verdict(errors, counts, n_div, bound, threshold, T_REF)
    measured = {"held": held, "threshold": threshold, "latency": latency, "bound": bound, "kp": kp, "ki": ki}
    return result, measured


def comparisons(data, run, cycles):
    """Reference edges up to the last of CYCLES comparisons from the anchor, the index of the first,
    the divider edges compared and the phase errors (s)."""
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


def analyse(folder, run, cycles, k_dco, transistor, started_in_lock=False):
    vdd = run.corner["vdd"]
    n_div = run.n_div
    data = spice.load_wrdata(folder / run.record)
    t = data["time"]
    ref_edges, first, div_edges, errors = comparisons(data, run, cycles)
    osc_edges = lock.rising_edges(t, data[f"v({loopdeck.osc_probe(run)})"], vdd / 2)
    counts = lock.oscillator_counts(div_edges, osc_edges)

    result, measured = judge(data, ref_edges[first:], errors, counts, run.gains, k_dco, n_div, vdd / 2,
                             started_in_lock)

    details = {
        "initial_error_ps": errors[0] * 1e12,
        "errors_ps": [round(e * 1e12, 3) for e in errors],
        "oscillator_counts": counts.tolist(),
        "fine_code": measured["held"].tolist(),
        "latency_cycles": measured["latency"],
        "detector_threshold_ps": measured["threshold"] * 1e12,
        "kp_units": measured["kp"], "ki_units": measured["ki"],
        "k_dco_hz": k_dco,
        "bound_ps": measured["bound"] * 1e12,
    }
    power = None
    if set(loopdeck.BLOCKS) <= transistor:
        window = (t >= ref_edges[-11]) & (t <= ref_edges[-1])
        if np.count_nonzero(window) < 10:
            raise lock.LockError("too few points to average the supply power")
        power = -np.trapezoid(data["i(vsupply)"][window], t[window]) / (t[window][-1] - t[window][0]) * vdd
        details["power_mw"] = power * 1e3
    return result, power, details


def whole_loop(args, corner, folder, transistor):
    """The whole loop from preset codes, judged over ARGS.CYCLES comparisons."""
    began = time.time()
    timing = {}
    if "dco" not in transistor:
        subprocess.run(["make", "-s", "osdi"], cwd=corners.ROOT, check=True)
    setup = loopdeck.LoopSetup(corner=corner, coarse=32, fine=32, transistor=transistor, bias_cycles=args.bias_cycles,
                               max_step=MAX_STEP if LOOP_BLOCKS <= transistor else MODEL_STEP)
    if set(loopdeck.BLOCKS) - transistor:
        setup.fit = modeldeck.Fit.load(blockfit.fit_path(corner["name"]))
        if setup.fit.corner != corner["name"]:
            raise spice.SimulationError(f"the fit was made at {setup.fit.corner}, not at {corner['name']}")
    target = setup.n_div / T_REF
    if "dco" in transistor:
        setup.bias_voltage = loopdeck.bias_point(corner, folder)
        coarse, fine, k_dco, table = presets(folder, setup, target)
    else:
        coarse, fine = fitted_presets(setup.fit, target)
        k_dco = setup.fit.fine_step(coarse, fine)
        table = {f"{coarse},{fine}": setup.fit.frequency(coarse, fine)}
    timing["presets_s"] = time.time() - began
    setup.coarse, setup.fine = coarse, fine
    predicted = table.get(f"{coarse},{fine}") or table[f"{coarse},16"] + k_dco * (fine - 16)
    setup.gains = loopdeck.Gains.for_fine_step(k_dco, start_gear=args.gear).held()
    run, found, timing_runs = placed_run(folder, setup, target, k_dco, args.error_ps * 1e-12, args.cycles, "loop")
    timing.update(timing_runs)
    result, power, details = analyse(folder, run, args.cycles, k_dco, transistor)
    details.update(result)
    details.update(timing)
    details.update({
        "form": "whole", "transistor": sorted(transistor), "coarse": run.coarse, "fine": run.fine,
        "oscillator_hz": table, "preset_predicted_hz": predicted,
    })
    return result, power, details, run, found


def placed_run(folder, setup, target, k_dco, error, cycles, record):
    """placed_passes with the KLU solver, and again whole with the sparse solver when ngspice stops
    with a time step too small. KLU stopped one whole-loop run at ff at 49.78 ns, where the
    sparse solver, or KLU at a 2.9 ps maximum step, ran through."""
    try:
        return placed_passes(folder, setup, target, k_dco, error, cycles, record)
    except spice.SimulationError as failure:
        if "timestep too small" not in str(failure).lower() or setup.solver != "klu":
            raise
        print(f"loop: {failure}; both passes again with the sparse solver", file=sys.stderr)
        setup.solver = "sparse"
        run, found, timing = placed_passes(folder, setup, target, k_dco, error, cycles, record)
        timing["solver"] = "sparse after a KLU stop"
        return run, found, timing


def placed_passes(folder, setup, target, k_dco, error, cycles, record):
    """The two passes: the first finds the divider edges after the release (and corrects the fine
    preset once from its own reading of the ring), the second moves the reference so that the
    first comparison is off by ERROR and runs CYCLES comparisons on."""
    timing = {}
    mark = time.time()
    setup.cosim = loopdeck.build_library(folder, setup.parameters())
    found = first_pass(folder, setup)
    corrected = corrected_fine(setup.fine, 1 / found["osc_period"], target, k_dco)
    if corrected != setup.fine:
        setup.fine = corrected
        setup.cosim = loopdeck.build_library(folder, setup.parameters())
        found = first_pass(folder, setup)
    anchor, div_edge = place_reference(setup, found, error)
    timing["first_pass_s"] = time.time() - mark

    mark = time.time()
    run = replace(setup, anchor=anchor, stop=anchor + (cycles + 1.5) * T_REF, record=f"{record}.txt")
    loopdeck.run(loopdeck.deck(run), folder, timeout=TIMEOUT, log_name=record, record=run.record)
    timing["second_pass_s"] = time.time() - mark
    data = spice.load_wrdata(folder / run.record)
    check_repeat(found["div_edges"], _crossing(data, "v(div)", run.corner["vdd"] / 2, found["released"], "divider"),
                 anchor)
    found["aligned_div_edge"] = div_edge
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
    div_edges = div_edges[(div_edges > ref_edges[0] - T_REF / 2) & (div_edges < ref_edges[-1] + T_REF / 2)]
    counts = lock.oscillator_counts(div_edges, modeldeck.edges(data, run, "osc"))
    result, measured = judge(data, ref_edges, errors, counts, gains, k_dco, run.n_div, corner["vdd"] / 2)
    result.update({"errors_ps": [round(e * 1e12, 3) for e in errors], "latency_cycles": measured["latency"],
                   "detector_threshold_ps": measured["threshold"] * 1e12, "bound_ps": measured["bound"] * 1e12,
                   "k_dco_hz": k_dco})
    return result


def step_errors(folder, run, cycles):
    """Phase errors (s) of CYCLES comparisons from the anchor, about the detector threshold
    measured over them."""
    data = spice.load_wrdata(folder / run.record)
    ref_edges, first, _, errors = comparisons(data, run, cycles)
    level = run.corner["vdd"] / 2
    threshold = lock.detector_threshold(data["time"], data["v(early)"], level, ref_edges[first:], errors, T_REF)
    return errors - threshold


def model_step(corner, fit, run, found, start, cycles, folder):
    """The fitted model from the transistor run's codes, gains and phase step, run at the frequency
    that the first pass read and started at START from its own threshold: its phase errors (s)
    about that threshold."""
    scaled = fit.scaled(fit.frequency(run.coarse, run.fine) * found["osc_period"])
    setup = modeldeck.setup_for(corner, scaled, run.coarse, run.fine, run.gains, bias_cycles=run.bias_cycles,
                                step=run.step)
    errors, data, model = modeldeck.step_response(setup, start + scaled.offset, cycles, folder)
    ref_edges, _ = modeldeck.phase_errors(data, model, model.anchor_edge)
    threshold = lock.detector_threshold(data["time"], data["v(early)"], corner["vdd"] / 2, ref_edges[:cycles], errors,
                                        T_REF)
    return errors - threshold


def two_run(args, corner, folder):
    """Settling with the fitted models, then LOCKED_CYCLES on transistors started in lock, and a
    phase step from there that both the transistors and the fitted model follow."""
    began = time.time()
    timing = {}
    target = int(corner["params"]["n_div"]) / T_REF
    fit, misfit, _ = blockfit.measure(corner, folder, log=lambda text: print(text, file=sys.stderr))
    fit.save(folder / "fit.json")
    coarse, fine = fitted_presets(fit, target)
    k_dco = fit.fine_step(coarse, fine)
    gains = loopdeck.Gains.for_fine_step(k_dco, start_gear=args.gear).held()
    timing["fit_s"] = time.time() - began

    mark = time.time()
    settling = settling_model(corner, folder, fit, coarse, fine, gains, args.error_ps * 1e-12, args.cycles,
                              args.bias_cycles)
    timing["settling_s"] = time.time() - mark

    # the transistor run starts at the codes the fit gives and with the first comparison on the
    # detector offset that the fit measured, which is where the settled loop sits; one comparison
    # more than the cycles judged, so that the last ten divider periods are counted
    judged = LOCKED_CYCLES + 1
    step = args.error_ps * 1e-12
    transistor = frozenset(loopdeck.BLOCKS)
    setup = loopdeck.LoopSetup(corner=corner, coarse=coarse, fine=fine, transistor=transistor,
                               bias_cycles=args.bias_cycles, max_step=MAX_STEP, gains=gains, step=(judged, step))
    setup.bias_voltage = loopdeck.bias_point(corner, folder)
    run, found, timing_runs = placed_run(folder, setup, target, k_dco, fit.offset, judged + STEP_CYCLES, "locked")
    timing.update(timing_runs)
    in_lock, power, details = analyse(folder, run, judged, k_dco, transistor, started_in_lock=True)

    mark = time.time()
    transistor_errors = step_errors(folder, run, judged + STEP_CYCLES)
    model_errors = model_step(corner, fit, run, found, transistor_errors[0], judged + STEP_CYCLES, folder)
    agreement = modeldeck.agreement_pct(transistor_errors[judged:], model_errors[judged:], initial=step)
    timing["agreement_s"] = time.time() - mark

    locked = int(settling["locked"] and in_lock["locked"])
    result = {"locked": locked, "settle_cycles": settling["settle_cycles"], "agreement_pct": agreement}
    details.update(timing)
    details.update({
        "form": "two-run", "transistor": sorted(transistor), "coarse": run.coarse, "fine": run.fine,
        "fit": vars(fit), "fit_misfit_hz": misfit, "settling": settling, "in_lock": in_lock,
        "locked": locked, "settle_cycles": settling["settle_cycles"],
        "step": {"after": judged, "step_ps": step * 1e12, "agreement_pct": agreement,
                 "transistor_ps": [round(e * 1e12, 3) for e in transistor_errors],
                 "model_ps": [round(e * 1e12, 3) for e in model_errors]},
    })
    return result, power, details, run, found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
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
    parser.add_argument("--folder", default="loop", help="run folder name under build/runs")
    args = corners.parse_args(parser, argv)

    corner = corners.resolve(args)
    models = {name for name in args.models.split(",") if name}
    unknown = models - set(loopdeck.BLOCKS)
    if unknown:
        parser.error(f"unknown block {', '.join(sorted(unknown))}: choose from {', '.join(loopdeck.BLOCKS)}")
    if models and args.form == "two-run":
        parser.error("the two-run form chooses its own models")
    transistor = frozenset(set(loopdeck.BLOCKS) - models)
    folder = spice.run_folder(args.folder, f"{corner['name']}_n{corner['params']['n_div']:g}")
    loopdeck.remove_outputs(folder, ["loop_summary.json"])
    began = time.time()

    if args.form == "whole":
        result, power, details, run, found = whole_loop(args, corner, folder, transistor)
    else:
        result, power, details, run, found = two_run(args, corner, folder)
    details.update({
        "corner": corner["name"], "n_div": run.n_div, "gains": vars(run.gains), "bias_cycles": run.bias_cycles,
        "release_ns": found["released"] * 1e9, "first_pass_period_ps": found["osc_period"] * 1e12,
        "preset_hz": 1 / found["osc_period"], "aligned_div_edge_ns": found["aligned_div_edge"] * 1e9,
        "anchor_ns": run.anchor * 1e9, "bench_s": time.time() - began,
        "devices": loopdeck.device_count(folder / run.record.replace(".txt", ".sp")),
    })
    (folder / "loop_summary.json").write_text(json.dumps(details, indent=1))

    print(f"locked = {result['locked']}")
    if result["locked"]:
        print(f"settle_cycles = {result['settle_cycles']}")
        if power is not None:
            print(f"power_mw = {power * 1e3:.4f}")
    if "agreement_pct" in result:
        print(f"agreement_pct = {result['agreement_pct']:.4g}")
    if args.form == "whole":
        print(f"loop: initial error {details['initial_error_ps']:.2f} ps, latency {details['latency_cycles']:.2f} "
              f"cycles, threshold {details['detector_threshold_ps']:.2f} ps, bound {details['bound_ps']:.2f} ps, "
              f"frequency error {result['frequency_error_hz'] / 1e6:.3f} MHz, {details['bench_s']:.0f} s",
              file=sys.stderr)
    else:
        settling, in_lock = details["settling"], details["in_lock"]
        print(f"loop, settling run (fitted models): locked {settling['locked']}, settled in "
              f"{settling['settle_cycles']} cycles, bound {settling['bound_ps']:.2f} ps, frequency error "
              f"{settling['frequency_error_hz'] / 1e6:.3f} MHz", file=sys.stderr)
        print(f"loop, {LOCKED_CYCLES} cycles on transistors from lock: locked {in_lock['locked']}, counted "
              f"{in_lock['counted']}, correction {in_lock['correction_units']:+.2f} fine units, "
              f"{in_lock['crossings']} threshold crossings, first error "
              f"{details['initial_error_ps']:.2f} ps, bound {details['bound_ps']:.2f} ps, frequency error "
              f"{in_lock['frequency_error_hz'] / 1e6:.3f} MHz; then a {details['step']['step_ps']:g} ps step, "
              f"{details['step']['agreement_pct']:.1f}% from the fitted model, {details['bench_s']:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lock.LockError, corners.CornerError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
