"""Transistor loop against the fitted model on the same phase step, and the datasheet's plot."""

# about 20 s: one model run after a finished make loop and make fit at the same corner.
# With --from-lock it runs its own transistor loop (about 25 minutes at tt).
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from iwadcc import corners, lock, loopdeck, modeldeck, spice
from iwadcc.corners import ROOT

RUNS = ROOT / "build" / "runs"
T_REF = modeldeck.T_REF

# the step from lock comes after the two-run form's cycles in lock, and is followed until the
# model has settled at every corner (4 to 8 cycles) with room for the 4-cycle average
STEP = -20e-12
STEP_AFTER = 11
STEP_CYCLES = 14


def about_thresholds(transistor, transistor_threshold, model, model_threshold):
    """agreement_pct of the two trajectories, each counted from its own detector threshold, so that
    the detectors' different offsets are not taken for a difference of the loops."""
    transistor = np.asarray(transistor, dtype=float) - transistor_threshold
    model = np.asarray(model, dtype=float) - model_threshold
    return modeldeck.agreement_pct(transistor, model)


def model_run(corner, fit, summary, folder):
    """The fitted model from the whole loop's presets and gains, its period scaled so that it runs
    at the frequency the first pass read, started at the same distance from its own threshold."""
    coarse, fine = summary["coarse"], summary["fine"]
    scaled = fit.scaled(fit.frequency(coarse, fine) / summary["preset_hz"])
    gains = loopdeck.Gains(**summary["gains"])
    setup = modeldeck.setup_for(corner, scaled, coarse, fine, gains, bias_cycles=summary["bias_cycles"])
    start = (summary["initial_error_ps"] - summary["detector_threshold_ps"]) * 1e-12 + scaled.offset
    cycles = len(summary["errors_ps"])
    errors, data, run = modeldeck.step_response(setup, start, cycles, folder)
    ref_edges, _ = modeldeck.phase_errors(data, run, run.anchor_edge)
    threshold = lock.detector_threshold(data["time"], data["v(early)"], corner["vdd"] / 2, ref_edges[:cycles], errors,
                                        T_REF)
    return errors, threshold


def from_lock(corner, fit, folder):
    """Both loops started in lock at the fit's presets and gains, then a STEP of the error after
    STEP_AFTER comparisons: the transistor loop first, then the fitted model run at the frequency
    that the transistor run's first pass read. Returns both error sequences from the step on,
    each about its own detector threshold measured over the whole run."""
    from benches import loop
    from benches.model import presets

    target = int(corner["params"]["n_div"]) / T_REF
    coarse, fine = presets(fit, target)
    k_dco = fit.fine_step(coarse, fine)
    gains = loopdeck.Gains.for_fine_step(k_dco).held()
    cycles = STEP_AFTER + STEP_CYCLES
    setup = loopdeck.LoopSetup(corner=corner, coarse=coarse, fine=fine, transistor=frozenset(loopdeck.BLOCKS),
                               max_step=loop.MAX_STEP, gains=gains, step=(STEP_AFTER, STEP))
    setup.bias_voltage = loopdeck.bias_point(corner, folder)
    run, found, _ = loop.placed_run(folder, setup, target, k_dco, fit.offset, cycles, "step")
    _, _, details = loop.analyse(folder, run, cycles, k_dco, setup.transistor)
    transistor = np.array(details["errors_ps"]) * 1e-12 - details["detector_threshold_ps"] * 1e-12

    scaled = fit.scaled(fit.frequency(run.coarse, run.fine) / (1 / found["osc_period"]))
    model_setup = modeldeck.setup_for(corner, scaled, run.coarse, run.fine, gains, bias_cycles=run.bias_cycles,
                                      step=(STEP_AFTER, STEP))
    errors, data, model = modeldeck.step_response(model_setup, transistor[0] + scaled.offset, cycles, folder)
    ref_edges, _ = modeldeck.phase_errors(data, model, model.anchor_edge)
    threshold = lock.detector_threshold(data["time"], data["v(early)"], corner["vdd"] / 2, ref_edges[:cycles],
                                        errors, T_REF)
    summary = {"transistor_ps": (transistor * 1e12).round(3).tolist(),
               "model_ps": ((errors - threshold) * 1e12).round(3).tolist(),
               "coarse": run.coarse, "fine": run.fine, "preset_hz": 1 / found["osc_period"]}
    (folder / "from_lock.json").write_text(json.dumps(summary, indent=1))
    return transistor[STEP_AFTER:], (errors - threshold)[STEP_AFTER:]


def plot(path, transistor, model, corner_name, n_div, agreement):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2))
    cycles = np.arange(len(transistor))
    axis.plot(cycles, transistor * 1e12, "o-", ms=3, lw=1, label="transistors (whole loop)")
    axis.plot(cycles, model * 1e12, "s--", ms=3, lw=1, label="fitted model")
    axis.axhline(0, color="0.6", lw=0.8)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("error from threshold (ps)")
    axis.set_title(f"lock from presets at {corner_name}, N = {n_div}: {agreement:.1f}% apart")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    corners.add_arguments(parser)
    parser.add_argument("--loop", default=None, help="run folder of make loop (default: build/runs/loop/CORNER_nN)")
    parser.add_argument("--plot", action="store_true", help="draw doc/plots/loop_lock_CORNER.png")
    parser.add_argument("--from-lock", action="store_true",
                        help=f"run both loops from lock with a {STEP * 1e12:g} ps step after {STEP_AFTER} comparisons")
    args = parser.parse_args(argv)
    corner = corners.resolve(args)
    n_div = int(corner["params"]["n_div"])
    if args.from_lock:
        fit = modeldeck.Fit.load(RUNS / "fit" / corner["name"] / "fit.json")
        if fit.corner != corner["name"]:
            raise spice.SimulationError(f"the fit was made at {fit.corner}, not at {corner['name']}")
        folder = spice.run_folder("loop_agreement", f"{corner['name']}_n{n_div}_from_lock")
        transistor, model = from_lock(corner, fit, folder)
        print(f"agreement_pct = {modeldeck.agreement_pct(transistor, model, initial=STEP):.4g}")
        return 0
    loop_folder = Path(args.loop) if args.loop else RUNS / "loop" / f"{corner['name']}_n{n_div}"
    summary_path = loop_folder / "loop_summary.json"
    if not summary_path.exists():
        raise spice.SimulationError(f"{summary_path} is missing: run make loop CORNER={corner['name']} N={n_div}")
    summary = json.loads(summary_path.read_text())
    if summary.get("form") != "whole" or summary["corner"] != corner["name"] or summary["n_div"] != n_div:
        raise spice.SimulationError(f"{summary_path} is not a whole-loop run at {corner['name']}, N = {n_div}")
    fit = modeldeck.Fit.load(RUNS / "fit" / corner["name"] / "fit.json")
    if fit.corner != corner["name"]:
        raise spice.SimulationError(f"the fit was made at {fit.corner}, not at {corner['name']}")

    folder = spice.run_folder("loop_agreement", f"{corner['name']}_n{n_div}")
    model, model_threshold = model_run(corner, fit, summary, folder)
    transistor = np.array(summary["errors_ps"]) * 1e-12
    transistor_threshold = summary["detector_threshold_ps"] * 1e-12
    agreement = about_thresholds(transistor, transistor_threshold, model, model_threshold)
    print(f"agreement_pct = {agreement:.4g}")
    print(f"model_threshold_ps = {model_threshold * 1e12:.4g}")
    if args.plot:
        plot(ROOT / "doc" / "plots" / f"loop_lock_{corner['name']}.png", transistor - transistor_threshold,
             model - model_threshold, corner["name"], n_div, agreement)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lock.LockError, corners.CornerError) as error:
        print(f"loop_agreement: {error}", file=sys.stderr)
        sys.exit(1)
