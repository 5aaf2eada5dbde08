import math
from pathlib import Path

import numpy as np

from . import fit, linear, spice
from .measure import MeasureError, crossings

KICKS = 20
KICK_CHARGE = 2e-15
KICK_WIDTH = 2e-12
SETTLE_PERIODS = 8
GOLDEN = (math.sqrt(5) - 1) / 2
PHASES = 16
BAND = (1e6, 100e6)


def kick_times(period, kicks=KICKS):
    """Kick centres, each 3.618 periods after the last, so their phases spread over the cycle."""
    start = 40e-12 + SETTLE_PERIODS * period
    return start + (3 + GOLDEN) * period * np.arange(kicks)


def kick_source(times, charge=KICK_CHARGE, width=KICK_WIDTH):
    """Triangular current pulses out of ring node n0, each carrying CHARGE."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for centre in times:
        points += [(centre - width / 2, 0.0), (centre, peak), (centre + width / 2, 0.0)]
    return "iisf xdco.n0 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def isf_deck(corner, folder, coarse, fine, period, vbp):
    times = kick_times(period)
    stop = times[-1] + 3 * period
    lines = [f"oscillator impulse sensitivity, {corner['name']}, coarse {coarse} fine {fine}"]
    lines += spice.header_lines(corner)
    lines.append(".options method=trap klu rshunt=1e8")
    lines += fit.oscillator_netlist() + fit.oscillator_lines(vbp, int(corner["params"]["n_div"]))
    lines.append(kick_source(times))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", *fit.code_lines(coarse, fine)]
    lines += [f"tran 0.5p {stop:.6g} 0 1p uic", "wrdata isf.txt v(xdco.n0) v(xdco.n2)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", times


def edge_shifts(time, node, level, times, period_guess):
    """Phase of each kick in the cycle of n0 (0 at its rising crossing) and the delay it added to
    the edges after it (s). The period is read from the settled edges ahead of the first kick."""
    rises = crossings(time, node, level, "rise")
    before = rises[(rises > times[0] - (SETTLE_PERIODS - 3) * period_guess) & (rises < times[0] - period_guess / 4)]
    if before.size < 3:
        raise MeasureError(f"{before.size} settled edges ahead of the first kick, 3 needed")

    # an even count of periods, since the divide-by-2 makes alternate periods differ
    pairs = (before.size - 1) // 2
    period = float((before[-1] - before[-1 - 2 * pairs]) / (2 * pairs))
    phases, shifts = [], []
    for k, centre in enumerate(times):
        previous = rises[rises < centre]
        following = rises[rises > centre + period]
        if previous.size == 0 or following.size == 0:
            raise MeasureError(f"kick {k}: no edge around it")
        last = previous[-1]
        phases.append(((centre - last) / period) % 1.0)
        after = following[0]
        cycles = round((after - last) / period)
        if cycles % 2:
            raise MeasureError(f"kick {k}: an odd count of {cycles} periods to the next edge")
        # the kicks before this one moved LAST already, so only the latest delay counts
        shifts.append(after - last - cycles * period)
    return np.array(phases), np.array(shifts), period


def sensitivity(phases, shifts, charge=KICK_CHARGE, points=PHASES):
    """Edge delay per unit charge (s/C) at POINTS phases, interpolated around the cycle."""
    if len(phases) < points // 2:
        raise MeasureError("too few kicks to cover the cycle")
    order = np.argsort(phases)
    x = np.concatenate([phases[order] - 1, phases[order], phases[order] + 1])
    y = np.tile(shifts[order] / charge, 3)
    grid = (np.arange(points) + 0.5) / points
    return grid, np.interp(grid, x, y)


def bias_samples(time, n_in, n_out, level, start, period, grid):
    """Stage input (n2) and output (n0) at each phase of GRID in one settled cycle after START."""
    rises = crossings(time, n_out, level, "rise")
    rises = rises[rises > start]
    if rises.size < 2:
        raise MeasureError("no settled cycle to take bias points from")
    at = rises[0] + grid * period
    return np.interp(at, time, n_in), np.interp(at, time, n_out)


def noise_deck(corner, folder, vbp, inputs, outputs):
    """One stage held at each (input, output) bias point, its output current read through a
    noiseless 1 ohm probe into a fixed source."""
    lines = [f"oscillator stage noise at the cycle's bias points, {corner['name']}"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["dco_stage"], kit=fit.KIT)
    lines += [
        "vsupply vdd 0 {vdd}",
        f"vbias vbp 0 {vbp:.6g}",
        f"vin in 0 dc {inputs[0]:.6g} ac 1",
        f"vhold hold 0 {outputs[0]:.6g}",
        "rprobe out hold 1 noisy=0",
        "xstage vdd 0 vbp in out dco_stage",
        ".control", "set wr_singlescale", "set wr_vecnames",
    ]
    for index, (v_in, v_out) in enumerate(zip(inputs, outputs)):
        lines += [f"alter vin dc={v_in:.6g}", f"alter vhold dc={v_out:.6g}",
                  "noise v(out,hold) vin dec 4 1k 10g", "setplot noise1",
                  f"wrdata noise{index}.txt onoise_spectrum", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(folder, count):
    """Current PSD (A^2/Hz) of each bias point on the common frequency grid."""
    spectra, frequency = [], None
    for index in range(count):
        data = spice.load_wrdata(Path(folder) / f"noise{index}.txt")
        names = [name for name in data if name != "frequency"]
        if "frequency" not in data or not names:
            raise MeasureError(f"noise{index}.txt holds no spectrum")
        frequency = data["frequency"]
        spectra.append(data[names[0]] ** 2)
    return frequency, np.array(spectra)


def oscillator_psd(frequency, grid_h, spectra, noise_frequency, nodes=3):
    """One-sided PSD (s^2/Hz) of the free-running oscillator's timing at FREQUENCY, from the
    sensitivity H (s/C) at the bias points and their current PSDs. The white level is read at
    the top of the noise sweep; the rest below it is flicker, which acts through the cycle's
    mean sensitivity. Every ring node adds the same share."""
    h = np.asarray(grid_h, dtype=float)
    white = spectra[:, -1]
    rate_white = np.mean(h ** 2 * white)
    flicker = np.clip(spectra - white[:, None], 0, None)
    # flicker at 1 Hz, from the lowest decade of the sweep
    at_one = np.median(flicker[:, :4] * noise_frequency[None, :4], axis=1)
    mean_h = np.mean(h * np.sqrt(at_one))
    rate = rate_white + mean_h ** 2 / np.asarray(frequency, dtype=float)
    return nodes * rate / (2 * np.pi * np.asarray(frequency, dtype=float)) ** 2


def integrate(frequency, psd, band=BAND):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.sqrt(np.trapezoid(psd[inside], frequency[inside])))


def loop_sources(frequency, kp, ki, k_dco, f_osc, sigma, latency, oscillator, step, t_ref=linear.T_REF):
    """Timing PSD (s^2/Hz, one-sided) at the output of each source through its transfer function,
    with a sigma-delta STEP of that many fine units."""
    shift = linear.unit_shift(k_dco, f_osc, t_ref)
    k_pd = linear.detector_gain(sigma)
    closed = linear.closed_loop(frequency, kp, ki, k_pd, shift, latency, t_ref)
    low, high = np.abs(closed) ** 2, np.abs(1 - closed) ** 2
    nyquist = 0.5 / t_ref
    return {
        "oscillator": oscillator * high,
        "reference": sigma ** 2 / nyquist * low,
        # the decision's error against its linear part, (1 - 2/pi) of a unit, referred to the detector input
        "bang_bang": (1 - 2 / math.pi) / nyquist / k_pd ** 2 * low,
        # quantization and first-difference dither, each a twelfth of a step, integrated by the oscillator
        "sigma_delta": linear.sigma_delta_jitter(shift, step) ** 2 / nyquist * high,
    }


def estimate(corner, folder, coarse, fine, period, kp, ki, k_dco, f_osc, sigma, latency, step):
    """Integrated jitter (s rms, 1 to 100 MHz) of each source at the tracking gear, with the frequency
    grid and each source's timing PSD at the output. The oscillator's
    impulse sensitivity from one kicked transient of the transistor ring at these codes, its
    stage noise from .noise at the cycle's bias points, and the loop's own sources with a
    sigma-delta STEP of that many fine units."""
    folder = Path(folder)
    vbp = fit.bias_voltage(corner, folder)
    text, times = isf_deck(corner, folder, coarse, fine, period, vbp)
    (folder / "isf.txt").unlink(missing_ok=True)
    spice.run(text, folder, timeout=900, log_name="isf")
    data = spice.load_wrdata(folder / "isf.txt")
    level = corner["vdd"] / 2
    phases, shifts, measured = edge_shifts(data["time"], data["v(xdco.n0)"], level, times, period)
    grid, h = sensitivity(phases, shifts)
    inputs, outputs = bias_samples(data["time"], data["v(xdco.n2)"], data["v(xdco.n0)"], level,
                                   times[0] - 4 * measured, measured, grid)
    for index in range(len(inputs)):
        (folder / f"noise{index}.txt").unlink(missing_ok=True)
    spice.run(noise_deck(corner, folder, vbp, inputs, outputs), folder, timeout=600, log_name="noise")
    noise_frequency, spectra = read_noise(folder, len(inputs))
    frequency = np.logspace(math.log10(BAND[0]) - 0.5, math.log10(BAND[1]) + 0.1, 600)
    oscillator = oscillator_psd(frequency, h, spectra, noise_frequency)
    psd = loop_sources(frequency, kp, ki, k_dco, f_osc, sigma, latency, oscillator, step)
    return {name: integrate(frequency, value) for name, value in psd.items()}, frequency, psd
