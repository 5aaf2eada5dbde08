"""Behavioural loop at one corner: block measurements, fit, tracking gear and lock from presets."""

# run time under signoff: see the model bench's comment in signoff/iwadcc.toml
import argparse
import json
import math
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict

import numpy as np

from iwadcc import corners, fit as blockfit, jitter, linear, lock, modeldeck, spice
from iwadcc.measure import MeasureError, crossings

T_REF = modeldeck.T_REF
STEP_ERROR = -20e-12
STEP_CYCLES = 60
LOCK_CAP = 8e-6
HELD_CYCLES = 2000
RESET_HOLD_CYCLES = 16
SWEEP_N = (22, 24, 26)
SWEEP_SHARES = (0.0, 0.25, 0.5, 0.75)
# where between the middle codes of two adjacent bands the target locks slowest, from make
# model-sweep on the present fit at each corner's own N (model/README.md, Lock time over the ladder):
# 3.47 us at tt and 3.52 us at ss with N = 26, 3.14 us at ff with N = 22
SLOWEST_SHARE = {"tt": 0.5, "ss": 0.5, "ff": 0.25}


def fine_per_count(n_div, k_dco):
    """Register 14: fine units a count of the last 128-cycle search window, Q5.3."""
    units = n_div / T_REF / 128 / k_dco
    return int(min(max(round(8 * units), 1), 255))


def presets(fit, target):
    """Band whose middle code lies nearest the target, and the fine code that reaches it."""
    coarse = min(range(64), key=lambda c: abs(fit.frequency(c, 32) - target))
    fine = int(round(32 + (target - fit.frequency(coarse, 32)) / fit.fine_step(coarse)))
    return coarse, min(max(fine, 0), 63)


def placed_at(fit, target, share=0.5):
    """The fit with every period scaled so that the target lies SHARE of the way from the middle
    code of one band to that of the next (0.5 is midway, where the search's count is least sure
    of the band), and the lower band."""
    below = max((c for c in range(63) if fit.frequency(c, 32) <= target), default=0)
    place = fit.frequency(below, 32) + share * (fit.frequency(below + 1, 32) - fit.frequency(below, 32))
    return fit.scaled(place / target), below


def worst_tracking(figures):
    """Lowest and highest bandwidth and highest peaking of (bandwidth, peaking) pairs."""
    if not figures or not all(math.isfinite(b) and math.isfinite(p) for b, p in figures):
        raise linear.LoopError("no finite tracking figures to pick the worst of")
    bandwidths = [b for b, _ in figures]
    return min(bandwidths), max(bandwidths), max(p for _, p in figures)


def measured_latency(data, run, errors, first):
    vdd = run.corner["vdd"]
    t = data["time"]
    ref_edges = modeldeck.edges(data, run, "refo")[first:first + len(errors)]
    _, delays = lock.code_steps(t, data["v(code)"], ref_edges, T_REF)
    threshold = lock.detector_threshold(t, data["v(early)"], vdd / 2, ref_edges, errors, T_REF)
    return lock.latency(t, data["v(early)"], vdd / 2, ref_edges, errors, delays, T_REF, threshold)


def lock_events(data, run, t_enable, hold_cycles):
    """Lock time after the enabling edge, the losses of lock in HOLD_CYCLES after the lock, the
    band held at the lock, the band the search ended on and the band steps taken after it."""
    vdd = run.corner["vdd"]
    t = data["time"]
    rises = crossings(t, data["v(lock)"], vdd / 2, "rise")
    if len(rises) == 0:
        raise lock.LockError(f"no lock within {(t[-1] - t_enable) * 1e6:.2f} us of the enable")
    t_lock = float(rises[0])
    end = t_lock + hold_cycles * T_REF
    if t[-1] < end:
        raise lock.LockError(f"the held run ended {(end - t[-1]) / T_REF:.0f} cycles before its last")
    falls = crossings(t, data["v(lock)"], vdd / 2, "fall")
    events = int(np.count_nonzero((falls > t_lock) & (falls <= end)))
    band = int(round(float(np.interp(t_lock, t, data["v(coarse)"]))))
    # the divider is released once when the search starts, once after it and once after every band step
    releases = crossings(t, data["v(div_rst_n)"], vdd / 2, "rise")
    releases = releases[(releases > t_enable) & (releases < t_lock)]
    if releases.size < 2:
        raise lock.LockError("the lock run shows no release after the search")
    searched = int(round(float(np.interp(releases[1] + T_REF / 2, t, data["v(coarse)"]))))
    return t_lock - t_enable, events, band, searched, int(releases.size - 2)


def lock_run(corner, fit, target, coarse, fine, gains, share, folder, logic, hold_cycles, name="lock", seed=1,
             reset_registers=False):
    """Lock from presets with the band search, the target placed at SHARE between two bands, stopped
    on lock and held HOLD_CYCLES more. With RESET_REGISTERS no register but the control register is
    written, so the presets, gains and register 14 keep their reset values. Returns the lock figures
    and the run time (s)."""
    sigma = float(corner["params"]["ref_jitter"])
    n_div = int(corner["params"]["n_div"])
    placed, band = placed_at(fit, target, share)
    hold = (hold_cycles + 2) * T_REF
    start = modeldeck.setup_for(corner, placed, coarse, fine, gains, search=True, ref_jitter=sigma, seed=seed,
                                fine_per_count=fine_per_count(n_div, placed.fine_step(band)),
                                stop=LOCK_CAP + hold, stop_on_lock=True, hold_after_lock=hold,
                                record=f"{name}.txt", cosim=logic, reset_registers=reset_registers)
    t_enable = start.t_first + start.enable_edge() * T_REF
    data, seconds = modeldeck.simulate(start, folder, log_name=name)
    lock_s, events, locked, searched, steps = lock_events(data, start, t_enable, hold_cycles)
    return {"lock_us": lock_s * 1e6, "lol_events": events, "lock_band": locked, "search_band": searched,
            "band_steps": steps, "target_band": band, "share": share}, seconds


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


def measured_fit(corner, folder, given=None):
    """The fit at CORNER: read from GIVEN, refused at another corner or N, or measured afresh."""
    n_div = int(corner["params"]["n_div"])
    if given:
        return modeldeck.Fit.load(given, corner=corner["name"], n_div=n_div), float("nan")
    (folder / "fit.json").unlink(missing_ok=True)
    fit, misfit, _ = blockfit.measure(corner, folder, log=lambda text: print(text, file=sys.stderr))
    return fit, misfit


def tracking(fit, corner, coarse, fine, folder, logic):
    """Latency from a phase step in the start gear, the register gains, and the tracking figures of
    the phase-domain loop at each needed fraction with the linear estimate beside them."""
    n_div = int(corner["params"]["n_div"])
    sigma = float(corner["params"]["ref_jitter"])
    target = n_div / T_REF
    k_dco = fit.fine_step(coarse, fine)
    gains = linear.loop_gains(k_dco, target, sigma, 1.0)
    setup = modeldeck.setup_for(corner, fit, coarse, fine, gains, fine_per_count=fine_per_count(n_div, k_dco),
                                cosim=logic)
    errors, data, run = modeldeck.step_response(setup, STEP_ERROR, STEP_CYCLES, folder)
    latency = measured_latency(data, run, errors, run.release_edge() + 1)
    gains = linear.loop_gains(k_dco, target, sigma, latency)
    kp, ki = gains.gear(gains.n_gears - 1)
    shift = linear.unit_shift(k_dco, target)
    linear_bw, linear_peaking = linear.bandwidth(kp, ki, linear.detector_gain(sigma), shift, latency)
    weights = (fit.w_half, fit.w_quarter)
    places = linear.needed_places(weights)
    spread = linear.tracking_figures(gains.kp_trk, gains.ki_trk, shift, latency, sigma, places=places, weights=weights)
    figures = {"latency_cycles": latency, "kp_trk": gains.kp_trk, "ki_trk": gains.ki_trk, "kp_acq": gains.kp_acq,
               "ki_acq": gains.ki_acq, "n_gears": gains.n_gears, "kp_trk_units": kp, "ki_trk_units": ki,
               "kp_trk_khz": kp * k_dco / 1e3}
    low, high, peaking = worst_tracking(spread)
    figures["bw_mhz"] = [low / 1e6, high / 1e6]
    figures["peaking_db"] = peaking
    for place, (bandwidth, peak) in zip(places, spread):
        figures[f"bw_{place_name(place)}_mhz"] = bandwidth / 1e6
        figures[f"peaking_{place_name(place)}_db"] = peak
    figures.update(bw_linear_estimate_mhz=linear_bw / 1e6, peaking_linear_estimate_db=linear_peaking)
    return gains, latency, kp, ki, errors, figures


def place_name(place):
    """step_1_fraction_0p995 for 1.995 steps above code 32."""
    index = int(place)
    return f"step_{index}_fraction_{round(place - index, 6):g}".replace(".", "p")


def print_figures(figures):
    for name, value in figures.items():
        for item in value if isinstance(value, list) else [value]:
            print(f"{name} = {item:.5g}" if isinstance(item, float) else f"{name} = {item}")


def private_logic(folder):
    # a private copy, so a rebuild of the logic during the run can't touch it
    if not modeldeck.loopdeck.COSIM.exists():
        raise spice.SimulationError(f"{modeldeck.loopdeck.COSIM} is missing: run make cosim")
    logic = folder / "logic.so"
    shutil.copy(modeldeck.loopdeck.COSIM, logic)
    return logic


def bench(corner, given=None, jobs=1):
    began = time.time()
    figures, misses = {}, []
    folder = spice.run_folder("model", corner["name"])
    logic = private_logic(folder)
    n_div = int(corner["params"]["n_div"])
    sigma = float(corner["params"]["ref_jitter"])
    target = n_div / T_REF

    # block measurements and fit
    fit, misfit = measured_fit(corner, folder, given)
    fit.save(folder / "fit.json")
    coarse, fine = presets(fit, target)
    k_dco = fit.fine_step(coarse, fine)
    step = max(linear.sigma_delta_steps((fit.w_half, fit.w_quarter)))
    figures.update(fine_step_mhz=k_dco / 1e6, fit_misfit_mhz=misfit / 1e6, supply_mhz_per_mv=fit.ksupply / 1e9,
                   detector_offset_ps=fit.offset * 1e12, divider_delay_ps=fit.divider_delay * 1e12,
                   w_half=fit.w_half, w_quarter=fit.w_quarter, sigma_delta_step_units=step, fit_s=time.time() - began)

    # latency and tracking figures
    gains, latency, kp, ki, errors, found = tracking(fit, corner, coarse, fine, folder, logic)
    figures.update(found, step_run_s=time.time() - began)

    # lock from presets held for the row's 2000 cycles, beside the jitter estimate when two jobs are allowed
    def held():
        return lock_run(corner, fit, target, coarse, fine, gains, SLOWEST_SHARE.get(corner["name"], 0.5), folder,
                        logic, HELD_CYCLES)

    def noise():
        began_jitter = time.time()
        result = jitter.estimate(corner, folder, coarse, fine, 1 / fit.frequency(coarse, fine), kp, ki, k_dco, target,
                                 sigma, latency, step)
        return result, time.time() - began_jitter

    # lock from reset as an integrator first meets the loop: the same target, no register written but the
    # control register, and held only long enough to read the lock
    def from_reset():
        return lock_run(corner, fit, target, 32, 32, gains, SLOWEST_SHARE.get(corner["name"], 0.5), folder, logic,
                        RESET_HOLD_CYCLES, name="reset_lock", reset_registers=True)

    with ThreadPoolExecutor(max_workers=min(2, jobs)) as pool:
        lock_job, noise_job, reset_job = pool.submit(held), pool.submit(noise), pool.submit(from_reset)
        try:
            found, seconds = lock_job.result()
            figures.update(found, lock_run_s=seconds)
        except (lock.LockError, spice.SimulationError) as error:
            misses.append(f"lock: {error}")
        spectra = {}
        try:
            (sources, frequency, psd), seconds = noise_job.result()
            spectra = {"frequency": frequency.tolist(), **{name: value.tolist() for name, value in psd.items()}}
            for name, value in sources.items():
                figures[f"jitter_{name}_ps"] = value * 1e12
            figures["jitter_ps"] = math.sqrt(sum(value ** 2 for value in sources.values())) * 1e12
            figures["jitter_run_s"] = seconds
        except (spice.SimulationError, MeasureError) as error:
            misses.append(f"jitter: {error}")
        # a run that does not lock leaves its row without a figure, which fails it; the other rows stand
        try:
            found, seconds = reset_job.result()
            figures.update({f"reset_{key}": value for key, value in found.items() if key != "lol_events"},
                           reset_lock_run_s=seconds)
        except lock.LockError as error:
            print(f"reset_lock: {error}", file=sys.stderr)
        except spice.SimulationError as error:
            misses.append(f"reset_lock: {error}")

    (folder / "model_summary.json").write_text(json.dumps({"figures": figures, "fit": asdict(fit),
                                                           "gains": vars(gains), "coarse": coarse, "fine": fine,
                                                           "step_errors_ps": [e * 1e12 for e in errors],
                                                           "jitter_psd": spectra}, indent=1))
    print_figures(figures)
    print(f"bench_s = {time.time() - began:.0f}", file=sys.stderr)
    for miss in misses:
        corners.failed("model", miss)
    return 1 if misses else 0


def sweep_tracking(fit, corner, latency=1.009):
    """Lowest and highest bandwidth and highest peaking over the needed places at the tracking
    gains for FIT at CORNER's N, with the latency measured at every corner."""
    target = int(corner["params"]["n_div"]) / T_REF
    sigma = float(corner["params"]["ref_jitter"])
    coarse, fine = presets(fit, target)
    k_dco = fit.fine_step(coarse, fine)
    gains = linear.loop_gains(k_dco, target, sigma, latency)
    spread = linear.tracking_figures(gains.kp_trk, gains.ki_trk, linear.unit_shift(k_dco, target), latency, sigma,
                                     weights=(fit.w_half, fit.w_quarter))
    return worst_tracking(spread)


def sweep(corner_name, n_values=SWEEP_N, shares=SWEEP_SHARES, jobs=1, reset_registers=False):
    """Lock time at each N with the target at each share between two bands, on fits made at that N,
    with the registers written from the fit or, with RESET_REGISTERS, at their reset values. JOBS
    ngspice processes run at a time. Writes model_sweep.json and prints one line a run."""
    began = time.time()
    sweep_name = "model_sweep_reset" if reset_registers else "model_sweep"
    top = spice.run_folder(sweep_name, corner_name)
    logic = private_logic(top)
    corners_at = {n: corners.corner(corner_name, n_div=n) for n in n_values}

    def fitted(n):
        folder = spice.run_folder(f"{sweep_name}/{corner_name}", f"n{n}")
        fit, _ = measured_fit(corners_at[n], folder)
        fit.save(folder / "fit.json")
        return n, fit, folder

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        fits = {n: (fit, folder) for n, fit, folder in pool.map(fitted, n_values)}
    for n in n_values:
        low, high, peaking = sweep_tracking(fits[n][0], corners_at[n])
        print(f"N = {n}: bw_mhz {low / 1e6:.2f} to {high / 1e6:.2f}, peaking_db {peaking:.2f}")

    def one(item):
        n, share = item
        corner = corners_at[n]
        fit, folder = fits[n]
        target = n / T_REF
        coarse, fine = presets(fit, target)
        k_dco = fit.fine_step(coarse, fine)
        gains = linear.loop_gains(k_dco, target, float(corner["params"]["ref_jitter"]), 1.009)
        name = f"lock_{round(100 * share)}"
        try:
            found, seconds = lock_run(corner, fit, target, coarse, fine, gains, share, folder, logic, 16, name=name,
                                      reset_registers=reset_registers)
            return {"n_div": n, **found, "run_s": seconds}
        except (lock.LockError, spice.SimulationError) as error:
            return {"n_div": n, "share": share, "error": str(error)}

    items = [(n, share) for n in n_values for share in shares]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, items))
    (top / "model_sweep.json").write_text(json.dumps(results, indent=1))
    for result in results:
        if "error" in result:
            print(f"N = {result['n_div']} share {result['share']:.2f}: {result['error']}")
        else:
            print(f"N = {result['n_div']} share {result['share']:.2f}: lock_us = {result['lock_us']:.3f}, "
                  f"target band {result['target_band']}, search band {result['search_band']}, "
                  f"lock band {result['lock_band']}, band steps {result['band_steps']}")
    for n in n_values:
        done = [r for r in results if r["n_div"] == n and "error" not in r]
        if done:
            slowest = max(done, key=lambda r: r["lock_us"])
            print(f"slowest at N = {n}: lock_us = {slowest['lock_us']:.3f} at share {slowest['share']:.2f}")
    print(f"sweep_s = {time.time() - began:.0f}", file=sys.stderr)
    return 1 if any("error" in r for r in results) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.model", description=__doc__)
    corners.add_arguments(parser)
    corners.add_jobs(parser)
    parser.add_argument("--fit", nargs="?", const="", default=None,
                        help="fit file in place of the block measurements; with no file, that of make fit at the "
                             "corner and N")
    parser.add_argument("--plots", action="store_true", help="draw the datasheet plots from the last run")
    parser.add_argument("--sweep", action="store_true", help="lock time over N and the target's place in its band")
    parser.add_argument("--reset-registers", action="store_true",
                        help="with --sweep, write only the control register, so every other keeps its reset value")
    args = corners.parse_args(parser, argv)
    corner = corners.resolve(args)
    if args.plots:
        plots(spice.run_folder("model", corner["name"]), corner["name"])
        return 0
    corners.require_build(parser, [modeldeck.loopdeck.COSIM, modeldeck.loopdeck.DCO_OSDI])
    if args.sweep:
        return sweep(corner["name"], jobs=args.jobs, reset_registers=args.reset_registers)
    given = args.fit
    if given == "":
        n_div = int(corner["params"]["n_div"])
        given = blockfit.fit_path(corner["name"], n_div)
        if not given.exists():
            parser.error(f"no fit at {corner['name']}, N = {n_div}: run make fit CORNER={corner['name']} N={n_div}")
    return bench(corner, given, jobs=args.jobs)


if __name__ == "__main__":
    sys.exit(corners.run_main("model", main, (spice.SimulationError, lock.LockError, MeasureError, linear.LoopError,
                                              corners.CornerError)))
