import math

import numpy as np

from .loopdeck import Gains

T_REF = 4e-9
KP_TO_KI = 128


class LoopError(ValueError):
    pass


def detector_gain(sigma):
    """Linearised bang-bang gain (decisions per second of error) for Gaussian input jitter SIGMA."""
    if not sigma > 0:
        raise LoopError("the detector's input jitter must be positive")
    return math.sqrt(2 / math.pi) / sigma


def unit_shift(k_dco, f_osc, t_ref=T_REF):
    """Divider edge moved in one reference period by one fine unit held for that period (s)."""
    if not (k_dco > 0 and f_osc > 0 and t_ref > 0):
        raise LoopError("the fine step, the oscillator frequency and the reference period must be positive")
    return k_dco * t_ref / f_osc


def _check(kp, ki, latency):
    if kp <= 0 or ki < 0:
        raise LoopError("kp must be positive and ki not negative")
    if not 0 <= latency <= 8:
        raise LoopError(f"latency {latency} is outside 0 to 8 cycles")


def open_loop(frequency, kp, ki, k_pd, shift, latency, t_ref=T_REF):
    """Loop gain at FREQUENCY (Hz). A code made on edge k acts from k + LATENCY cycles for one cycle,
    and the phase error of edge j + 1 takes what acted over cycle j."""
    _check(kp, ki, latency)
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * t_ref)
    whole = math.floor(latency)
    part = latency - whole
    delay = (1 - part) * z ** -whole + part * z ** -(whole + 1)
    controller = kp + ki / (1 - 1 / z)
    return k_pd * shift * controller * delay / (z - 1)


def closed_loop(frequency, *args, **kwargs):
    """Reference to divider phase."""
    gain = open_loop(frequency, *args, **kwargs)
    return gain / (1 + gain)


def bandwidth(kp, ki, k_pd, shift, latency, t_ref=T_REF, points=4000):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB) of the linear loop."""
    frequency = np.logspace(3, math.log10(0.5 / t_ref), points)
    response = np.abs(closed_loop(frequency, kp, ki, k_pd, shift, latency, t_ref))
    if not np.all(np.isfinite(response)):
        raise LoopError("the closed loop is not finite")
    peaking = 20 * math.log10(max(response.max(), 1.0))
    below = np.nonzero(response < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("the closed loop has no -3 dB point in the band")
    k = below[0]
    # interpolate in log frequency between the two grid points around the crossing
    level = 1 / math.sqrt(2)
    share = (response[k - 1] - level) / (response[k - 1] - response[k])
    corner = 10 ** (math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1])))
    if not stable(kp, ki, k_pd, shift, latency):
        raise LoopError("the linear loop is unstable")
    return corner, peaking


def stable(kp, ki, k_pd, shift, latency):
    """Roots of the closed loop's characteristic polynomial inside the unit circle."""
    _check(kp, ki, latency)
    whole = math.floor(latency)
    part = latency - whole
    a = k_pd * shift
    # (z - 1)(1 - z^-1) z^(whole+2) + a (kp (1 - z^-1) + ki) ((1 - part) z + part) z = 0, in powers of z
    order = whole + 3
    poly = np.zeros(order + 1)

    def add(power, value):
        poly[order - power] += value

    for power, value in ((whole + 3, 1), (whole + 2, -2), (whole + 1, 1)):
        add(power, value)
    for p_c, c in ((0, kp + ki), (-1, -kp)):
        for p_d, d in ((1, 1 - part), (0, part)):
            add(p_c + p_d + 1, a * c * d)
    poly = np.trim_zeros(poly, "f")
    if ki == 0:
        # without an integrator the factor (1 - z^-1) cancels, and so does its root at z = 1
        poly, _ = np.polydiv(poly, [1.0, -1.0])
    roots = np.roots(poly)
    return bool(np.all(np.abs(roots) < 1))


def time_domain(kp, ki, shift, latency, sigma, cycles, seed=1, modulation=None, dither=True, quantized=True):
    """Phase-domain loop with the bang-bang decision, the PI filter, the first-order sigma-delta with
    first-difference dither, and the latency. MODULATION is (frequency, amplitude) of a sinusoid on
    the reference phase. Returns the reference phase and the divider phase per cycle (s)."""
    _check(kp, ki, latency)
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, sigma, cycles) if sigma > 0 else np.zeros(cycles)
    reference = np.zeros(cycles)
    if modulation is not None:
        frequency, amplitude = modulation
        reference = amplitude * np.sin(2 * np.pi * frequency * T_REF * np.arange(cycles))
    draws = rng.random(cycles + 1) if dither else np.zeros(cycles + 1)
    whole = math.floor(latency)
    part = latency - whole
    codes = np.zeros(cycles + whole + 2)
    divider = np.zeros(cycles)
    integral, accumulator, previous = 0.0, 0.0, draws[0]
    for k in range(cycles):
        if k:
            acting = (1 - part) * codes[k] + part * codes[k - 1]
            divider[k] = divider[k - 1] - shift * acting
        error = divider[k] - reference[k] - noise[k]
        decision = 1.0 if error > 0 else -1.0
        integral += ki * decision
        value = integral + kp * decision
        if quantized:
            accumulator += value + draws[k + 1] - previous
            previous = draws[k + 1]
            code = math.floor(accumulator)
            accumulator -= code
        else:
            code = value
        codes[k + whole + 1] = code
    return reference, divider


def response_at(frequency, kp, ki, shift, latency, sigma, amplitude, cycles=20000, seed=1, **kwargs):
    """Gain of the time-domain loop from reference to divider phase at FREQUENCY, by lock-in."""
    reference, divider = time_domain(kp, ki, shift, latency, sigma, cycles, seed, (frequency, amplitude), **kwargs)
    settle = cycles // 5
    k = np.arange(settle, cycles)
    carrier = np.exp(-2j * np.pi * frequency * T_REF * k)
    divider = divider[settle:] - divider[settle:].mean()
    return abs(np.sum(divider * carrier) / np.sum(reference[settle:] * carrier))


def time_domain_gains(kp, ki, shift, latency, sigma, amplitude=None, cycles=20000, seed=1, **kwargs):
    """Lock-in gains of the time-domain loop on a grid from 0.3 to 40 MHz, with a modulation of
    AMPLITUDE (the detector's input jitter unless given)."""
    amplitude = sigma if amplitude is None else amplitude
    grid = np.logspace(math.log10(0.3e6), math.log10(40e6), 16)
    gains = np.array([response_at(f, kp, ki, shift, latency, sigma, amplitude, cycles, seed, **kwargs) for f in grid])
    return grid, gains


def time_domain_bandwidth(*args, **kwargs):
    """-3 dB frequency (Hz) of the time-domain loop."""
    return corner_of(*time_domain_gains(*args, **kwargs))


def corner_of(grid, gains):
    level = 1 / math.sqrt(2)
    below = np.nonzero(gains < level)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("the time-domain loop has no -3 dB point between 0.3 and 40 MHz")
    k = below[0]
    share = (gains[k - 1] - level) / (gains[k - 1] - gains[k])
    return float(10 ** (math.log10(grid[k - 1]) + share * (math.log10(grid[k]) - math.log10(grid[k - 1]))))


def tracking_gains(k_dco, f_osc, sigma, latency, target=8e6):
    """Tracking kp and ki registers for the measured fine step: kp puts the linear closed-loop
    bandwidth nearest TARGET (Hz) and ki is the register nearest kp/128."""
    k_pd = detector_gain(sigma)
    shift = unit_shift(k_dco, f_osc)
    best = None
    for shift_bits in range(4, 16):
        for mantissa in range(8, 16):
            kp_register = (mantissa << 4) | shift_bits
            kp = Gains.value(kp_register)
            ki_register = Gains.register(kp / KP_TO_KI)
            ki = Gains.value(ki_register)
            try:
                corner, peaking = bandwidth(kp, ki, k_pd, shift, latency)
            except LoopError:
                continue
            score = abs(math.log(corner / target))
            if best is None or score < best[0]:
                best = (score, kp_register, ki_register)
    if best is None:
        raise LoopError("no register pair gives a stable tracking gear")
    return best[1], best[2]


def loop_gains(k_dco, f_osc, sigma, latency, acquisition_kp=4.0, acquisition_ratio=4, start_gear=0, target=8e6):
    """Register set: the acquisition gear has kp of ACQUISITION_KP fine units and ki a quarter of
    it, and the ladder halves kp until the gear before tracking holds at least twice the tracking
    kp. The ladder quarters ki at every step, so a small acquisition ki leaves a frequency error
    that only the slow tracking ki removes, after a phase excursion of tens of picoseconds."""
    kp_acq = Gains.register(acquisition_kp)
    ki_acq = Gains.register(Gains.value(kp_acq) / acquisition_ratio)
    kp_trk, ki_trk = tracking_gains(k_dco, f_osc, sigma, latency, target)
    steps = round(math.log2(Gains.value(kp_acq) / Gains.value(kp_trk)))
    n_gears = min(max(steps, 2), 15)
    return Gains(kp_acq=kp_acq, ki_acq=ki_acq, kp_trk=kp_trk, ki_trk=ki_trk, start_gear=start_gear, n_gears=n_gears)
