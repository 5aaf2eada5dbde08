import math

import numpy as np
from scipy import optimize, signal

from .loopdeck import SUB_WEIGHTS, Gains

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


def loop_polynomials(kp, ki, k_pd, shift, latency):
    """Open-loop numerator and denominator in powers of 1/z. A code made on edge k acts from
    k + LATENCY cycles for one cycle, and the phase error of edge j + 1 takes what acted over cycle j."""
    _check(kp, ki, latency)
    whole = math.floor(latency)
    part = latency - whole
    delay = np.concatenate([np.zeros(whole + 1), [1 - part, part]])
    if ki == 0:
        # a type-one loop: the integrator's pole and zero at z = 1 cancel
        return k_pd * shift * kp * delay, np.array([1.0, -1.0])
    return k_pd * shift * np.convolve([kp + ki, -kp], delay), np.array([1.0, -2.0, 1.0])


def _closed(numerator, denominator):
    size = max(numerator.size, denominator.size)
    return np.pad(numerator, (0, size - numerator.size)), (np.pad(denominator, (0, size - denominator.size))
                                                          + np.pad(numerator, (0, size - numerator.size)))


def open_loop(frequency, kp, ki, k_pd, shift, latency, t_ref=T_REF):
    """Loop gain at FREQUENCY (Hz)."""
    numerator, denominator = loop_polynomials(kp, ki, k_pd, shift, latency)
    _, gain = signal.freqz(numerator, denominator, worN=np.atleast_1d(frequency), fs=1 / t_ref)
    return gain


def closed_loop(frequency, kp, ki, k_pd, shift, latency, t_ref=T_REF):
    """Reference to divider phase."""
    numerator, denominator = _closed(*loop_polynomials(kp, ki, k_pd, shift, latency))
    _, response = signal.freqz(numerator, denominator, worN=np.atleast_1d(frequency), fs=1 / t_ref)
    return response


def bandwidth(kp, ki, k_pd, shift, latency, t_ref=T_REF, points=4000):
    """Closed-loop -3 dB frequency (Hz) and peaking (dB) of the linear loop."""
    if not stable(kp, ki, k_pd, shift, latency):
        raise LoopError("the linear loop is unstable")
    frequency = np.logspace(3, math.log10(0.5 / t_ref), points)
    response = np.abs(closed_loop(frequency, kp, ki, k_pd, shift, latency, t_ref))
    if not np.all(np.isfinite(response)):
        raise LoopError("the closed loop is not finite")
    peaking = 20 * math.log10(max(response.max(), 1.0))
    below = np.nonzero(response < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("the closed loop has no -3 dB point in the band")
    k = below[0]

    def excess(f):
        return abs(closed_loop(f, kp, ki, k_pd, shift, latency, t_ref)[0]) - 1 / math.sqrt(2)

    return optimize.brentq(excess, frequency[k - 1], frequency[k], xtol=1.0), peaking


def stable(kp, ki, k_pd, shift, latency):
    """Poles of the closed loop inside the unit circle."""
    _, denominator = _closed(*loop_polynomials(kp, ki, k_pd, shift, latency))
    return bool(np.all(np.abs(np.roots(np.trim_zeros(denominator, "b"))) < 1))


def sigma_delta_jitter(shift, step):
    """Rms divider phase of the sigma-delta's quantization and first-difference dither, a twelfth
    of a step squared each, for a fine unit that moves the divider edge SHIFT a cycle and a step of
    STEP fine units."""
    if not step > 0:
        raise LoopError("the sigma-delta's step must be positive")
    return shift * step * math.sqrt(2 / 12)


FRACTION_BITS = 15
STEP_BITS = 2
ACCUMULATOR_BITS = FRACTION_BITS - STEP_BITS
STEPS_PER_UNIT = 1 << STEP_BITS
INTEGRATOR_MAX = (1 << (6 + FRACTION_BITS)) - 1
CODE_MAX = (64 << STEP_BITS) - 1
LFSR_RESET = 0xACE1


def lfsr_next(state):
    """Eight steps of the dither LFSR (16 bits, taps 16, 14, 13 and 11), as the logic takes a cycle."""
    for _ in range(8):
        bit = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
        state = ((state << 1) & 0xFFFF) | bit
    return state


def register_q(register):
    """A {mantissa, shift} gain register in the filter's Q.15 units, truncated as the logic does."""
    return ((register >> 4) << FRACTION_BITS) >> (register & 0xF)


class PiFilter:
    """The logic's PI filter and dithered first-order sigma-delta, bit for bit, on an array of
    independent lanes that share the dither. The integrator is Q6.15 fine units; the code is in
    sigma-delta steps of a quarter unit (Q6.2): its whole units drive the thermometer bank and its
    two fraction bits the half and quarter cells."""

    def __init__(self, lanes, kp_register, ki_register, code=32, integrator=None):
        self.gains(kp_register, ki_register)
        start = code << FRACTION_BITS if integrator is None else integrator
        self.integrator = np.broadcast_to(np.asarray(start, dtype=np.int64), (lanes,)).copy()
        self.accumulator = np.zeros(lanes, dtype=np.int64)
        self.code = np.full(lanes, code << STEP_BITS, dtype=np.int64)
        self.lfsr = LFSR_RESET
        self.dither_previous = 0

    def gains(self, kp_register, ki_register):
        self.kp = register_q(kp_register)
        self.ki = register_q(ki_register)

    def load(self, preset):
        self.integrator[:] = preset << FRACTION_BITS
        self.accumulator[:] = 0
        self.code[:] = preset << STEP_BITS
        self.dither_previous = 0

    def step(self, early):
        """One run cycle: EARLY (bool array) lowers the code. Returns the new code in quarter units."""
        early = np.asarray(early, dtype=bool)
        dither = self.lfsr & 0xFF
        integrator = np.clip(self.integrator + np.where(early, -self.ki, self.ki), 0, INTEGRATOR_MAX)
        total = np.clip(integrator + np.where(early, -self.kp, self.kp), 0, INTEGRATOR_MAX)
        shift = ACCUMULATOR_BITS - 8
        accumulated = (self.accumulator + (total & ((1 << ACCUMULATOR_BITS) - 1))
                       + (dither << shift) - (self.dither_previous << shift))
        self.code = np.clip((total >> ACCUMULATOR_BITS) + (accumulated >> ACCUMULATOR_BITS), 0, CODE_MAX)
        self.accumulator = accumulated & ((1 << ACCUMULATOR_BITS) - 1)
        self.integrator = integrator
        self.dither_previous = dither
        self.lfsr = lfsr_next(self.lfsr)
        return self.code


def levels(code, weights=SUB_WEIGHTS):
    """Fine units that a code in quarter units applies: its whole units through the thermometer bank
    and its two fraction bits through the half and quarter cells, whose WEIGHTS are measured."""
    code = np.asarray(code)
    return (code >> STEP_BITS) + weights[0] * ((code >> 1) & 1) + weights[1] * (code & 1)


def sigma_delta_steps(weights=SUB_WEIGHTS):
    """Fine units between the levels of successive codes over one unit: codes 4k to 4k + 4 apply
    k, k + w_quarter, k + w_half, k + w_half + w_quarter and k + 1."""
    half, quarter = weights
    steps = np.array([quarter, half - quarter, quarter, 1 - half - quarter])
    if not np.all(steps > 0):
        raise LoopError(f"sub-unit weights {half:g} and {quarter:g} don't give rising levels")
    return steps


def needed_places(weights=SUB_WEIGHTS, fractions=None):
    """Needed levels at which the loop is judged, in sigma-delta steps above code 32: FRACTIONS of
    every step whose sizes, from it on round the unit, differ from an earlier step's. A level one
    step higher among the same sizes gives the same trajectory one code higher, so at the nominal
    weights the first step stands for all four."""
    fractions = FRACTIONS if fractions is None else fractions
    if not all(0 <= fraction < 1 for fraction in fractions):
        raise LoopError("a fraction of a sigma-delta step must lie in [0, 1)")
    steps = sigma_delta_steps(weights)
    seen, places = set(), []
    for index in range(STEPS_PER_UNIT):
        pattern = tuple(np.round(np.roll(steps, -index), 12))
        if pattern not in seen:
            seen.add(pattern)
            places += [index + fraction for fraction in fractions]
    return places


def time_domain(kp_register, ki_register, shift, latency, sigma, cycles, fraction=0.0, seed=1, modulation=None,
                weights=SUB_WEIGHTS):
    """Phase-domain loop around the bit-exact PI filter and sigma-delta, with the bang-bang decision
    and the latency. SHIFT is the divider edge moved by one fine unit held a cycle. The needed level
    lies FRACTION sigma-delta steps above code 32 (arrays give one lane each): 1.5 is midway between
    the levels of codes 32.25 and 32.5, which the cells' measured WEIGHTS set. MODULATION is
    (frequencies, amplitudes) of a sinusoid on the reference phase, one a lane. Returns the
    reference and divider phases (s), cycles by lanes."""
    _check(1.0, 0.0, latency)
    fraction = np.atleast_1d(np.asarray(fraction, dtype=float))
    if not (np.all(fraction >= 0) and np.all(fraction < STEPS_PER_UNIT)):
        raise LoopError(f"the needed fraction must lie in [0, {STEPS_PER_UNIT}) steps")
    steps = sigma_delta_steps(weights)
    lanes = fraction.size
    if modulation is not None:
        frequencies, amplitudes = (np.broadcast_to(np.asarray(v, dtype=float), (lanes,)) for v in modulation)
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, sigma, (cycles, lanes)) if sigma > 0 else np.zeros((cycles, lanes))
    k = np.arange(cycles)[:, None]
    reference = np.zeros((cycles, lanes))
    if modulation is not None:
        reference = amplitudes * np.sin(2 * np.pi * frequencies * T_REF * k)
    below = np.floor(fraction).astype(int)
    needed = 32 + np.concatenate([[0.0], np.cumsum(steps)])[below] + (fraction - below) * steps[below]
    whole = math.floor(latency)
    part = latency - whole
    start = np.round((32 + fraction / STEPS_PER_UNIT) * (1 << FRACTION_BITS)).astype(np.int64)
    pi = PiFilter(lanes, kp_register, ki_register, code=32, integrator=start)
    applied = np.tile(needed, (cycles + whole + 2, 1))
    divider = np.zeros((cycles, lanes))
    for j in range(cycles):
        if j:
            acting = (1 - part) * applied[j] + part * applied[j - 1]
            divider[j] = divider[j - 1] - shift * (acting - needed)
        early = divider[j] - reference[j] - noise[j] <= 0
        applied[j + whole + 1] = levels(pi.step(early), weights)
    return reference, divider


def response(frequencies, kp_register, ki_register, shift, latency, sigma, amplitude, fraction=0.0,
             cycles=20000, seed=1, weights=SUB_WEIGHTS):
    """Gains of the time-domain loop from reference to divider phase at FREQUENCIES, by lock-in,
    all lanes in one run."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    fraction = np.broadcast_to(np.asarray(fraction, dtype=float), frequencies.shape)
    reference, divider = time_domain(kp_register, ki_register, shift, latency, sigma, cycles, fraction, seed,
                                     (frequencies, amplitude), weights)
    settle = cycles // 5
    k = np.arange(settle, cycles)[:, None]
    carrier = np.exp(-2j * np.pi * frequencies * T_REF * k)
    divider = divider[settle:] - divider[settle:].mean(axis=0)
    return np.abs(np.sum(divider * carrier, axis=0) / np.sum(reference[settle:] * carrier, axis=0))


GRID = np.logspace(math.log10(0.3e6), math.log10(40e6), 16)
FRACTIONS = (0.0, 0.01, 0.02, 0.25, 0.5, 0.995)


def tracking_figures(kp_register, ki_register, shift, latency, sigma, amplitude=None, places=None,
                     cycles=20000, seed=1, weights=SUB_WEIGHTS):
    """Bandwidth (Hz) and peaking (dB) of the time-domain loop at each needed place (in sigma-delta
    steps above code 32, needed_places unless given), with a modulation of AMPLITUDE rms (sigma
    unless given)."""
    amplitude = sigma if amplitude is None else amplitude
    places = needed_places(weights) if places is None else places
    lanes = np.repeat(np.asarray(places, dtype=float), GRID.size)
    frequencies = np.tile(GRID, len(places))
    gains = response(frequencies, kp_register, ki_register, shift, latency, sigma, math.sqrt(2) * amplitude,
                     lanes, cycles, seed, weights).reshape(len(places), GRID.size)
    return [(corner_of(GRID, row), 20 * math.log10(max(row.max(), 1.0))) for row in gains]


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
