"""Behavioural loop at one corner: block measurements, fit, tracking gear and lock from presets."""

# run time under signoff: 256 s at tt, 309 s at ss, 252 s at ff (fit 75 to 150 s, phase step 15 s, lock and hold 80 to 100 s, jitter 65 s)
import argparse
import json
import math
import shutil
import sys
import time
from dataclasses import asdict

import numpy as np

from iwadcc import corners, fit as blockfit, jitter, linear, lock, modeldeck, spice
from iwadcc.measure import MeasureError, crossings

T_REF = modeldeck.T_REF
STEP_ERROR = -20e-12
STEP_CYCLES = 60
LOCK_CAP = 8e-6
HELD_CYCLES = 512


def fine_per_count(n_div, k_dco):
    """Register 14: fine units a count of the last 128-cycle search window, Q5.3."""
    units = n_div / T_REF / 128 / k_dco
    return int(min(max(round(8 * units), 1), 255))


def presets(fit, target):
    """Band whose middle code lies nearest the target, and the fine code that reaches it."""
    coarse = min(range(64), key=lambda c: abs(fit.frequency(c, 32) - target))
    fine = int(round(32 + (target - fit.frequency(coarse, 32)) / fit.fine_step(coarse)))
    return coarse, min(max(fine, 0), 63)


def worst_place(fit, target):
    """The fit with every period scaled so that the target lies midway between the middle codes of
    two adjacent bands, where the search's count is least sure of the band."""
    below = max((c for c in range(63) if fit.frequency(c, 32) <= target), default=0)
    middle = (fit.frequency(below, 32) + fit.frequency(below + 1, 32)) / 2
    return fit.scaled(middle / target), below


def measured_latency(data, run, errors, first):
    vdd = run.corner["vdd"]
    t = data["time"]
    ref_edges = modeldeck.edges(data, run, "refo")[first:first + len(errors)]
    _, delays = lock.code_steps(t, data["v(code)"], ref_edges, T_REF)
    threshold = lock.detector_threshold(t, data["v(early)"], vdd / 2, ref_edges, errors, T_REF)
    return lock.latency(t, data["v(early)"], vdd / 2, ref_edges, errors, delays, T_REF, threshold)


def lock_events(data, run, t_enable, hold_cycles):
    """Lock time after the enabling edge, and the losses of lock in HOLD_CYCLES after the lock."""
    vdd = run.corner["vdd"]
    rises = crossings(data["time"], data["v(lock)"], vdd / 2, "rise")
    if len(rises) == 0:
        raise lock.LockError(f"no lock within {(data['time'][-1] - t_enable) * 1e6:.2f} us of the enable")
    t_lock = float(rises[0])
    end = t_lock + hold_cycles * T_REF
    if data["time"][-1] < end:
        raise lock.LockError("the held run ended before its last cycle")
    falls = crossings(data["time"], data["v(lock)"], vdd / 2, "fall")
    return t_lock - t_enable, int(np.count_nonzero((falls > t_lock) & (falls <= end)))


def plots(folder, corner_name, target=corners.ROOT / "doc" / "plots"):
    """The datasheet's lock transient and jitter plots, from a finished run in FOLDER."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    summary = json.loads((folder / "model_summary.json").read_text())
    data = spice.load_wrdata(folder / "lock.txt")
    vdd = corners.corner(corner_name)["vdd"]
    t = data["time"]
    edges = lock.rising_edges(t, data["v(refo)"], vdd / 2)
    edges = edges[edges + T_REF / 2 < t[-1]]
    sample = edges + T_REF / 2
    figure, axes = plt.subplots(3, 1, figsize=(6, 4.2), sharex=True)
    axes[0].step(sample * 1e6, np.interp(sample, t, data["v(coarse)"]), where="post")
    axes[0].set_ylabel("coarse")
    axes[1].plot(sample * 1e6, np.interp(sample, t, data["v(code)"]), lw=0.6)
    axes[1].set_ylabel("fine")
    axes[2].plot(t * 1e6, data["v(lock)"] / vdd, lw=0.8)
    axes[2].set_ylabel("lock")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"model lock from presets at {corner_name}, {summary['figures'].get('lock_us', float('nan')):.2f} us")
    figure.tight_layout()
    figure.savefig(target / f"model_lock_{corner_name}.png", dpi=90)
    plt.close(figure)

    spectra = summary.get("jitter_psd")
    if spectra:
        figure, axis = plt.subplots(figsize=(6, 3.6))
        frequency = np.array(spectra["frequency"])
        for name, values in spectra.items():
            if name != "frequency":
                axis.loglog(frequency, np.sqrt(np.array(values)) * 1e15, label=name.replace("_", " "))
        axis.axvspan(1, 1e6, color="0.9")
        axis.axvspan(100e6, frequency[-1], color="0.9")
        axis.set_xlim(frequency[0], frequency[-1])
        axis.set_xlabel("offset frequency (Hz)")
        axis.set_ylabel("timing noise (fs/rtHz)")
        axis.set_title(f"output timing noise by source at {corner_name} (estimate)")
        axis.legend(fontsize=8)
        figure.tight_layout()
        figure.savefig(target / f"model_jitter_{corner_name}.png", dpi=90)
        plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    corners.add_arguments(parser)
    parser.add_argument("--fit", default=None, help="fit file of make fit, in place of the block measurements")
    parser.add_argument("--plots", action="store_true", help="draw the datasheet plots from the last run")
    args = corners.parse_args(parser, argv)
    if args.plots:
        corner = corners.resolve(args)
        plots(spice.run_folder("model", corner["name"]), corner["name"])
        return 0
    began = time.time()
    figures, misses = {}, []
    corner = corners.resolve(args)
    folder = spice.run_folder("model", corner["name"])
    logic = folder / "logic.so"
    # a private copy, so a rebuild of the logic during the run can't touch it
    if not modeldeck.loopdeck.COSIM.exists():
        raise spice.SimulationError(f"{modeldeck.loopdeck.COSIM} is missing: run make cosim")
    shutil.copy(modeldeck.loopdeck.COSIM, logic)
    n_div = int(corner["params"]["n_div"])
    sigma = float(corner["params"]["ref_jitter"])
    target = n_div / T_REF

    # block measurements and fit
    if args.fit:
        fit, misfit = modeldeck.Fit.load(args.fit), float("nan")
        if fit.corner != corner["name"]:
            raise spice.SimulationError(f"{args.fit} was fitted at {fit.corner}, not at {corner['name']}")
    else:
        fit, misfit, _ = blockfit.measure(corner, folder, log=lambda text: print(text, file=sys.stderr))
    fit.save(folder / "fit.json")
    coarse, fine = presets(fit, target)
    k_dco = fit.fine_step(coarse, fine)
    figures.update(fine_step_mhz=k_dco / 1e6, fit_misfit_mhz=misfit / 1e6, supply_mhz_per_mv=fit.ksupply / 1e9,
                   detector_offset_ps=fit.offset * 1e12, divider_delay_ps=fit.divider_delay * 1e12,
                   fit_s=time.time() - began)

    # latency from a phase step in the start gear, then the tracking gains
    gains = linear.loop_gains(k_dco, target, sigma, 1.0)
    setup = modeldeck.setup_for(corner, fit, coarse, fine, gains, fine_per_count=fine_per_count(n_div, k_dco),
                                cosim=logic)
    errors, data, run = modeldeck.step_response(setup, STEP_ERROR, STEP_CYCLES, folder)
    latency = measured_latency(data, run, errors, run.release_edge() + 1)
    gains = linear.loop_gains(k_dco, target, sigma, latency)
    kp, ki = gains.gear(gains.n_gears - 1)
    shift = linear.unit_shift(k_dco, target)
    bw, peaking = linear.bandwidth(kp, ki, linear.detector_gain(sigma), shift, latency)
    grid, response = linear.time_domain_gains(kp, ki, shift, latency, sigma)
    bw_time = linear.corner_of(grid, response)
    figures.update(latency_cycles=latency, kp_trk=gains.kp_trk, ki_trk=gains.ki_trk, kp_acq=gains.kp_acq,
                   ki_acq=gains.ki_acq, n_gears=gains.n_gears, kp_trk_units=kp, ki_trk_units=ki,
                   kp_trk_khz=kp * k_dco / 1e3, bw_mhz=bw / 1e6, peaking_db=peaking,
                   bw_time_domain_mhz=bw_time / 1e6,
                   peaking_time_domain_db=20 * math.log10(max(response.max(), 1.0)), step_run_s=time.time() - began)

    # lock from presets with the band search, the run stopped on lock and held for 512 cycles
    placed, band = worst_place(fit, target)
    hold = (HELD_CYCLES + 2) * T_REF
    start = modeldeck.setup_for(corner, placed, coarse, fine, gains, search=True, ref_jitter=sigma, seed=1,
                                fine_per_count=fine_per_count(n_div, placed.fine_step(band)),
                                stop=LOCK_CAP + hold, stop_on_lock=True, hold_after_lock=hold,
                                record="lock.txt", cosim=logic)
    t_enable = start.t_first + start.enable_edge() * T_REF
    try:
        data, seconds = modeldeck.simulate(start, folder, log_name="lock")
        lock_s, events = lock_events(data, start, t_enable, HELD_CYCLES)
        figures.update(lock_us=lock_s * 1e6, lol_events=events, lock_band=band, lock_run_s=seconds)
    except (lock.LockError, spice.SimulationError) as error:
        misses.append(f"lock: {error}")

    # jitter estimate at the tracking gear
    try:
        began_jitter = time.time()
        sources, frequency, psd = jitter.estimate(corner, folder, coarse, fine, 1 / fit.frequency(coarse, fine),
                                                  kp, ki, k_dco, target, sigma, latency)
        spectra = {"frequency": frequency.tolist(), **{name: value.tolist() for name, value in psd.items()}}
        for name, value in sources.items():
            figures[f"jitter_{name}_ps"] = value * 1e12
        figures["jitter_ps"] = math.sqrt(sum(value ** 2 for value in sources.values())) * 1e12
        figures["jitter_run_s"] = time.time() - began_jitter
    except (spice.SimulationError, MeasureError) as error:
        spectra = {}
        misses.append(f"jitter: {error}")

    (folder / "model_summary.json").write_text(json.dumps({"figures": figures, "fit": asdict(fit),
                                                           "gains": vars(gains), "coarse": coarse, "fine": fine,
                                                           "step_errors_ps": [e * 1e12 for e in errors],
                                                           "jitter_psd": spectra}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"bench_s = {time.time() - began:.0f}", file=sys.stderr)
    for miss in misses:
        print(f"model: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, lock.LockError, MeasureError, linear.LoopError, corners.CornerError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
