"""Whole transistor loop against the fitted model on the same -20 ps start, and the datasheet's plots."""

# about 20 s: one model run after a finished make loop and make fit at the same corner
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from benches import loop
from iwadcc import corners, fit as blockfit, lock, loopdeck, modeldeck, spice
from iwadcc.corners import ROOT

RUNS = ROOT / "build" / "runs"
T_REF = modeldeck.T_REF


def about_thresholds(transistor, transistor_threshold, model, model_threshold):
    """agreement_pct of the two trajectories, each counted from its own detector threshold, so that
    the detectors' different offsets are not taken for a difference of the loops."""
    transistor = np.asarray(transistor, dtype=float) - transistor_threshold
    model = np.asarray(model, dtype=float) - model_threshold
    return modeldeck.agreement_pct(transistor, model)


def model_run(corner, fit, summary, folder):
    """The fitted model from the whole loop's presets, integrator and gains, its period scaled so that
    it runs at N times the reference at the preset code, which the transistor ring's band ends placed
    before the loop ran. It starts as far from its detector's offset as the transistor loop from its
    threshold. Returns its errors (s) and that offset, where the model's detector turns."""
    coarse, fine = summary["coarse"], summary["fine"]
    scaled = fit.scaled(fit.frequency(coarse, summary["needed_fine"]) * T_REF / summary["n_div"])
    gains = loopdeck.Gains(**summary["gains"])
    start = loop.start_state(summary["needed_fine"])
    cosim = loopdeck.build_library(folder, {"START_STATE": 1, "START_INTEG": start["integ"]})
    setup = modeldeck.setup_for(corner, scaled, coarse, fine, gains, bias_cycles=summary["bias_cycles"], cosim=cosim)
    start = (summary["initial_error_ps"] - summary["detector_threshold_ps"]) * 1e-12 + scaled.offset
    errors, _, _ = modeldeck.step_response(setup, start, len(summary["errors_ps"]), folder)
    return errors, scaled.offset


def plot(path, transistor, model, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2))
    cycles = np.arange(len(transistor))
    axis.plot(cycles, transistor * 1e12, "o-", ms=3, lw=1, label="transistors")
    axis.plot(cycles, model * 1e12, "s--", ms=3, lw=1, label="fitted model")
    axis.axhline(0, color="0.6", lw=0.8)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("error from threshold (ps)")
    axis.set_title(title)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_step(path, corner, n_div):
    """doc/plots/loop_step_CORNER.png from a two-run loop bench summary."""
    if not path.exists():
        raise spice.SimulationError(f"{path} is missing")
    summary = json.loads(path.read_text())
    if summary.get("form") != "two-run" or summary["corner"] != corner["name"] or summary["n_div"] != n_div:
        raise spice.SimulationError(f"{path} is not a two-run loop bench at {corner['name']}, N = {n_div}")
    step = summary["step"]
    # from the comparison before the step, where the model starts
    transistor = np.array(step["transistor_ps"][step["after"] - 1:]) * 1e-12
    model = np.array(step["model_ps"]) * 1e-12
    plot(ROOT / "doc" / "plots" / f"loop_step_{corner['name']}.png", transistor, model,
         f"{step['step_ps']:g} ps step from lock at {corner['name']}, N = {n_div}: {step['agreement_pct']:.1f}% apart")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop_agreement", description=__doc__)
    corners.add_arguments(parser)
    parser.add_argument("--loop", default=None, help="run folder of make loop (default: build/runs/loop/CORNER_nN)")
    parser.add_argument("--plot", action="store_true", help="draw doc/plots/loop_lock_CORNER.png")
    parser.add_argument("--step", default=None,
                        help="loop_summary.json of a two-run loop bench run: plot its step from lock instead")
    args = corners.parse_args(parser, argv)
    corner = corners.resolve(args)
    n_div = int(corner["params"]["n_div"])
    if args.step:
        return plot_step(Path(args.step), corner, n_div)
    corners.require_build(parser, [loopdeck.DCO_OSDI], netlists=False)
    loop_folder = Path(args.loop) if args.loop else RUNS / loop.FOLDERS["whole"] / f"{corner['name']}_n{n_div}"
    summary_path = loop_folder / "loop_summary.json"
    if not summary_path.exists():
        raise spice.SimulationError(f"{summary_path} is missing: run make loop CORNER={corner['name']} N={n_div}")
    summary = json.loads(summary_path.read_text())
    if summary.get("form") != "whole" or summary["corner"] != corner["name"] or summary["n_div"] != n_div:
        raise spice.SimulationError(f"{summary_path} is not a whole-loop run at {corner['name']}, N = {n_div}")
    fit = modeldeck.Fit.load(blockfit.fit_path(corner["name"], n_div), corner=corner["name"], n_div=n_div)

    folder = spice.run_folder("loop_agreement", f"{corner['name']}_n{n_div}")
    model, model_offset = model_run(corner, fit, summary, folder)
    transistor = np.array(summary["errors_ps"]) * 1e-12
    transistor_threshold = summary["detector_threshold_ps"] * 1e-12
    agreement = about_thresholds(transistor, transistor_threshold, model, model_offset)
    print(f"agreement_pct = {agreement:.4g}")
    print(f"model_offset_ps = {model_offset * 1e12:.4g}")
    if args.plot:
        plot(ROOT / "doc" / "plots" / f"loop_lock_{corner['name']}.png", transistor - transistor_threshold,
             model - model_offset, f"lock from presets at {corner['name']}, N = {n_div}: {agreement:.1f}% apart")
    return 0


if __name__ == "__main__":
    sys.exit(corners.run_main("loop_agreement", main, (spice.SimulationError, lock.LockError, corners.CornerError)))
