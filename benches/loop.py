"""Closed loop on transistors: lock from preset codes and a reference phase error.

The loop starts from preset codes in an intermediate gear. At the divider's first edge after
reset the reference is rebuilt so that the first comparison the logic uses is off by the set
error (the divider 20 ps early by default); the error is then measured, not assumed. The loop
runs 50 reference cycles from there.

Lock is judged from the waveforms. The phase error is the divider's rising edge against the
buffered reference's rising edge at the detector inputs. The loop is locked when, over the last
10 reference cycles, every error stays within the start gear's limit cycle

    e_lim = ((D + 1)*kp + (D + 1)^2*ki/2 + 1) * K_dco*T_ref/f_osc + 1 ps

and every divider period holds exactly N oscillator periods. kp and ki are the gear's gains in
fine units, K_dco the fine step measured on the oscillator with its loads, D the loop latency
measured in the run, f_osc = N/T_ref, and 1 ps the detector's offset budget. settle_cycles is
the first cycle from which every error stays within e_lim. power_mw is the average power of the
analog supply over the last 10 cycles, with the corrector clock off.
"""

import argparse
import json
import shutil
import subprocess
import sys
import time
from dataclasses import replace

import numpy as np

from iwadcc import corners, lock, loopdeck, spice

T_REF = 4e-9
# the models' bridges resolve edges to one time step, the transistors need 50 steps a cycle
MODEL_STEP = 1e-12
MAX_STEP = 3e-12
LOOP_BLOCKS = {"refbuf", "bbpd", "divider", "dco"}
OPEN_START = loopdeck.BIAS_START + 0.2e-9
OPEN_SEGMENT = 0.8e-9
OPEN_SETTLE = 0.1e-9


def _library(folder, path):
    """A private copy of the logic library, so a rebuild during the run can't touch it."""
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing: run make cosim")
    copy = folder / "logic.so"
    shutil.copy(path, copy)
    return copy


def _segments(folder, setup, codes, tag):
    """Oscillator frequency at each (coarse, fine) of CODES, held in turn in one open-loop run
    with the real loads and the other blocks running."""
    schedule = [(OPEN_START + i * OPEN_SEGMENT if i else 0.0, coarse, fine) for i, (coarse, fine) in enumerate(codes)]
    trial = replace(setup, open_loop=True, schedule=schedule, stop=OPEN_START + len(codes) * OPEN_SEGMENT,
                    record=f"open_{tag}.txt")
    loopdeck.run(loopdeck.deck(trial), folder, timeout=3600, log_name=f"open_{tag}")
    data = spice.load_wrdata(folder / trial.record)
    edges = lock.rising_edges(data["time"], data[f"v({loopdeck.osc_probe(setup)})"], setup.corner["vdd"] / 2)
    found = {}
    for i, code in enumerate(codes):
        start = OPEN_START + i * OPEN_SEGMENT + OPEN_SETTLE
        inside = edges[(edges > start) & (edges < start - OPEN_SETTLE + OPEN_SEGMENT)]
        if len(inside) < 2:
            raise spice.SimulationError(f"oscillator at coarse {code[0]} fine {code[1]}: {len(inside)} edges")
        found[code] = (len(inside) - 1) / (inside[-1] - inside[0])
    return found


def presets(folder, setup, target):
    """Band and fine preset nearest mid-scale for the target, and the fine step K_dco there.

    The inverse frequency is close to linear in the coarse code (capacitance), so a coarse
    sweep at mid fine code places the band, and the fine ends of it and its neighbours follow.
    """
    sweep = _segments(folder, setup, [(c, 32) for c in (16, 24, 32, 40, 48, 56, 63)], "coarse")
    codes = np.array([c for c, _ in sweep])
    inverse = np.array([1 / f for f in sweep.values()])
    if np.any(np.diff(inverse) >= 0):
        raise spice.SimulationError(f"oscillator frequency does not rise with the coarse code: {sweep}")
    if not inverse[-1] <= 1 / target <= inverse[0]:
        raise spice.SimulationError(f"{target / 1e9:.3f} GHz lies outside the coarse range {sweep}")
    centre = int(np.clip(np.round(np.interp(-1 / target, -inverse, codes)), 1, 62))
    bands = [centre - 1, centre, centre + 1]
    ends = _segments(folder, setup, [(c, f) for c in bands for f in (16, 48)], "fine")
    choices = []
    for band in bands:
        k_dco = (ends[(band, 48)] - ends[(band, 16)]) / 32
        if k_dco <= 0:
            raise spice.SimulationError(f"fine step is not positive in band {band}: {k_dco:g} Hz")
        fine = int(round(16 + (target - ends[(band, 16)]) / k_dco))
        if 4 <= fine <= 59:
            choices.append((abs(fine - 32), band, fine, k_dco))
    if not choices:
        raise spice.SimulationError(f"no band near code {centre} holds {target / 1e9:.3f} GHz")
    _, coarse, fine, k_dco = min(choices)
    table = {f"{c},{f}": value for (c, f), value in {**sweep, **ends}.items()}
    return coarse, fine, k_dco, table


def model_presets(model, target):
    """Presets and fine step of the oscillator model, from its own equation."""
    coarse = max([c for c in range(64) if model.frequency(c, 32) <= target], default=0)
    k_dco = model.frequency(coarse, 1) - model.frequency(coarse, 0)
    fine = int(round((target - model.frequency(coarse, 0)) / k_dco))
    if not 0 <= fine <= 63:
        raise spice.SimulationError(f"the model does not reach {target:g} Hz")
    return coarse, fine, k_dco, {f"{coarse},{fine}": model.frequency(coarse, fine)}


def closed_loop(folder, setup, error_target, cycles, div_period):
    """One run: the reference is rebuilt at the divider's first edge after its release, so that
    the first comparison the logic uses is off by ERROR_TARGET, and the loop runs CYCLES
    comparisons from there."""
    release_edge = setup.release_edge()
    stop = setup.t_first + (release_edge + cycles + 2.5) * T_REF
    run = replace(setup, align=True, error_target=error_target, div_period=div_period, stop=stop,
                  record="loop.txt")
    began = time.time()
    loopdeck.run(loopdeck.deck(run), folder, timeout=4 * 3600, log_name="loop")
    return run, {"release_edge": release_edge, "loop_run_s": time.time() - began}


def analyse(folder, run, start, k_dco, cycles):
    vdd = run.corner["vdd"]
    n_div = run.n_div
    data = spice.load_wrdata(folder / run.record)
    t = data["time"]
    ref_edges = lock.rising_edges(t, data["v(refo)"], vdd / 2)
    div_edges = lock.rising_edges(t, data["v(div)"], vdd / 2)
    osc_edges = lock.rising_edges(t, data[f"v({loopdeck.osc_probe(run)})"], vdd / 2)

    first = start["release_edge"] + 1
    if len(ref_edges) < first + cycles:
        raise lock.LockError(f"{len(ref_edges)} reference edges recorded, {first + cycles} needed")
    ref_edges = ref_edges[: first + cycles]
    div_edges = div_edges[div_edges > ref_edges[first] - T_REF / 2]
    div_edges = div_edges[div_edges < ref_edges[-1] + T_REF / 2]
    index, errors = lock.phase_errors(ref_edges, div_edges, T_REF)
    if index[0] != first or len(errors) != cycles:
        raise lock.LockError(f"expected {cycles} comparisons from edge {first}, found {len(errors)} from {index[0]}")
    counts = lock.oscillator_counts(div_edges, osc_edges)

    held, delays = lock.code_steps(t, data["v(code)"], ref_edges[first:], T_REF)
    threshold = lock.detector_threshold(t, data["v(early)"], vdd / 2, ref_edges[first:], errors, T_REF)
    latency = lock.latency(t, data["v(early)"], vdd / 2, ref_edges[first:], errors, delays, T_REF, threshold)
    kp, ki = run.gains.gear(run.gains.start_gear)
    f_osc = n_div / T_REF
    bound = lock.limit_cycle_bound(kp, ki, k_dco, latency, T_REF, f_osc)
    result = lock.verdict(errors, counts, n_div, bound)

    window = (t >= ref_edges[-11]) & (t <= ref_edges[-1])
    if np.count_nonzero(window) < 10:
        raise lock.LockError("too few points to average the supply power")
    power = -np.trapezoid(data["i(vsupply)"][window], t[window]) / (t[window][-1] - t[window][0]) * vdd

    details = {
        "initial_error_ps": errors[0] * 1e12,
        "errors_ps": [round(e * 1e12, 3) for e in errors],
        "oscillator_counts": counts.tolist(),
        "fine_code": held.tolist(),
        "latency_cycles": latency,
        "detector_threshold_ps": threshold * 1e12,
        "kp_units": kp, "ki_units": ki,
        "k_dco_hz": k_dco,
        "bound_ps": bound * 1e12,
    }
    return result, power, details


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    corners.add_arguments(parser)
    parser.add_argument("--models", default="", help="blocks run as models: " + ", ".join(loopdeck.BLOCKS))
    parser.add_argument("--cycles", type=int, default=50)
    parser.add_argument("--error-ps", type=float, default=-20.0, help="divider minus reference at the first comparison")
    parser.add_argument("--gear", type=int, default=2)
    parser.add_argument("--bias-cycles", type=int, default=0,
                        help="bias start-up bypass written to the logic; the bias voltage is preset, so none is needed")
    parser.add_argument("--library", default=str(loopdeck.COSIM))
    parser.add_argument("--folder", default="loop", help="run folder name under build/runs")
    parser.add_argument("--reanalyse", action="store_true", help="judge the last waveform in the run folder again")
    args = parser.parse_args(argv)

    corner = corners.resolve(args)
    models = {name for name in args.models.split(",") if name}
    unknown = models - set(loopdeck.BLOCKS)
    if unknown:
        parser.error(f"unknown block {', '.join(sorted(unknown))}: choose from {', '.join(loopdeck.BLOCKS)}")
    transistor = frozenset(set(loopdeck.BLOCKS) - models)
    folder = spice.run_folder(args.folder, corner["name"])
    began = time.time()

    if "dco" not in transistor:
        subprocess.run(["make", "-s", "model"], cwd=corners.ROOT, check=True)
    setup = loopdeck.LoopSetup(corner=corner, coarse=32, fine=32, transistor=transistor,
                               gains=loopdeck.Gains(start_gear=args.gear),
                               cosim=_library(folder, loopdeck.Path(args.library)),
                               bias_cycles=args.bias_cycles,
                               max_step=MAX_STEP if LOOP_BLOCKS <= transistor else MODEL_STEP)

    target = setup.n_div / T_REF
    state_path = folder / "loop_state.json"
    if args.reanalyse:
        # the waveform of an earlier run in this folder, judged again
        state = json.loads(state_path.read_text())
        coarse, fine, k_dco, table = state["coarse"], state["fine"], state["k_dco"], state["table"]
        setup.gains = loopdeck.Gains(**state["gains"])
        setup.coarse, setup.fine = coarse, fine
        run = replace(setup, record="loop.txt")
        start = {"release_edge": setup.release_edge()}
    else:
        if "dco" in transistor:
            setup.bias_voltage = loopdeck.bias_point(corner, folder)
            coarse, fine, k_dco, table = presets(folder, setup, target)
        else:
            coarse, fine, k_dco, table = model_presets(setup.dco, target)
        setup.coarse, setup.fine = coarse, fine
        setup.gains = loopdeck.Gains.for_fine_step(k_dco, start_gear=args.gear)
        state_path.write_text(json.dumps({"coarse": coarse, "fine": fine, "k_dco": k_dco, "table": table,
                                          "gains": vars(setup.gains), "presets_s": time.time() - began}))
        f_preset = table.get(f"{coarse},{fine}") or table[f"{coarse},16"] + k_dco * (fine - 16)
        run, start = closed_loop(folder, setup, args.error_ps * 1e-12, args.cycles, setup.n_div / f_preset)
    result, power, details = analyse(folder, run, start, k_dco, args.cycles)

    details.update(start)
    details.update({"corner": corner["name"], "n_div": setup.n_div, "transistor": sorted(transistor),
                    "coarse": coarse, "fine": fine, "oscillator_hz": table,
                    "gains": vars(setup.gains), "bench_s": time.time() - began,
                    "devices": loopdeck.device_count(folder / "loop.sp")})
    details.update(result)
    (folder / "loop_summary.json").write_text(json.dumps(details, indent=1))

    # settling and power in lock have no value in a run that did not lock
    print(f"locked = {result['locked']}")
    if result["locked"]:
        print(f"settle_cycles = {result['settle_cycles']}")
        print(f"power_mw = {power * 1e3:.4f}")
    else:
        print(f"loop: not locked; supply power over the last 10 cycles {power * 1e3:.3f} mW, see loop_summary.json",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lock.LockError, corners.CornerError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
