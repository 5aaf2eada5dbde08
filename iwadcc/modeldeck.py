import json
import re
import time
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from . import lock, loopdeck, spice
from .corners import ROOT

T_REF = 4e-9
# the oscillator model bounds its own steps at its thresholds, so this only caps quiet stretches
MAX_STEP = 50e-12


@dataclass
class Fit:
    """Block parameters fitted at one corner: the oscillator's period p0 + p1*c + p2*c^2 +
    (q0 + q1*c)*fine (s) and supply slope (Hz/V), the detector offset and the divider delay (s),
    and the divider's lead: the oscillator edges by which its first edge after a release comes ahead
    of a whole divider period. w_half and w_quarter are the measured weights of the two sub-unit
    cells in fine units."""
    corner: str = "tt"
    n_div: int | None = None
    p0: float = 340e-12
    p1: float = -4.2e-12
    p2: float = 0.0
    q0: float = -0.1e-12
    q1: float = 0.0
    ksupply: float = 0.0
    vnominal: float = 0.7
    offset: float = 0.0
    divider_delay: float = 50e-12
    divider_lead: int = 0
    w_half: float = 0.5
    w_quarter: float = 0.25

    def scaled(self, factor):
        """The same oscillator with every period multiplied by FACTOR."""
        return replace(self, p0=self.p0 * factor, p1=self.p1 * factor, p2=self.p2 * factor,
                       q0=self.q0 * factor, q1=self.q1 * factor)

    def frequency(self, coarse, fine):
        return 1 / (self.p0 + self.p1 * coarse + self.p2 * coarse ** 2 + (self.q0 + self.q1 * coarse) * fine)

    def fine_step(self, coarse, fine=32):
        """Frequency moved by one fine unit (Hz)."""
        return -self.frequency(coarse, fine) ** 2 * (self.q0 + self.q1 * coarse)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path, corner=None, n_div=None):
        """The fit in PATH, refused when it was made at another CORNER or N than those given."""
        path = Path(path)
        if not path.exists():
            raise spice.SimulationError(f"{path} is missing: run make fit")
        try:
            fit = cls(**json.loads(path.read_text()))
        except (ValueError, TypeError) as error:
            raise spice.SimulationError(f"{path} is garbled: {error}") from error
        if corner is not None and fit.corner != corner:
            raise spice.SimulationError(f"{path} was fitted at {fit.corner}, not at {corner}")
        if n_div is not None and fit.n_div != n_div:
            made = "no recorded N" if fit.n_div is None else f"N = {fit.n_div}"
            raise spice.SimulationError(f"{path} was fitted with {made}, not N = {n_div}: run make fit again")
        return fit


@dataclass
class ModelSetup:
    """A loop of models with the logic co-simulated, started through the register port."""
    corner: dict
    fit: Fit
    coarse: int
    fine: int
    gains: loopdeck.Gains = field(default_factory=loopdeck.Gains)
    search: bool = False
    stop: float = 2e-6
    t_ref: float = T_REF
    t_first: float = 1e-9
    ref_edge: float = 1e-12
    ref_jitter: float = 0.0
    seed: int = 1
    anchor: float | None = None
    anchor_edge: int | None = None
    # (comparisons after the anchor, error step in s), as in the transistor loop's setup
    step: tuple | None = None
    bias_cycles: int = 25
    max_step: float = MAX_STEP
    bridge_delay: float = 15e-12
    source_resistance: float = 50.0
    cosim: Path = loopdeck.COSIM
    dco_osdi: Path = loopdeck.DCO_OSDI
    record: str = "model.txt"
    fine_per_count: int = 0x50
    stop_on_lock: bool = False
    reset_registers: bool = False
    hold_after_lock: float = 0.0
    probes: tuple = ("refo", "div", "early", "code", "coarse", "lock", "div_rst_n")

    @property
    def n_div(self):
        return int(self.corner["params"]["n_div"])

    def writes(self):
        """Register writes as (address, data); the last one enables the loop. With RESET_REGISTERS
        only register 0 is written (N select, search and enable), and every other register keeps
        its reset value."""
        control = loopdeck.NSEL[self.n_div] << 3 | (0 if self.search else 0x20)
        if self.reset_registers:
            return [(0, control), (0, control | 1)]
        # the bypass restarts on its write, so it is written last and runs whole after the enable
        return [
            (0, control),
            (1, self.coarse),
            (2, self.fine),
            (3, (self.gains.n_gears << 4) | self.gains.start_gear),
            (4, self.gains.kp_acq),
            (5, self.gains.ki_acq),
            (6, self.gains.kp_trk),
            (7, self.gains.ki_trk),
            (14, self.fine_per_count),
            (13, self.bias_cycles),
            (0, control | 1),
        ]

    def write_time(self, index):
        # the reset synchroniser lets the logic take writes from the third rising edge on
        return self.t_first + (2 + index + 0.5) * self.t_ref

    def enable_edge(self):
        """Reference edge index on which the logic takes the enabling write."""
        return 3 + len(self.writes()) - 1

    def release_edge(self):
        """Earliest reference edge on which the divider can be released: after the enabling write
        and after the bias bypass, which the write to register 13 restarts."""
        return max(self.enable_edge() + 1, self.enable_edge() + 1 + self.bias_cycles)


def setup_for(corner, fit, coarse, fine, gains, **changes):
    return ModelSetup(corner=corner, fit=fit, coarse=coarse, fine=fine, gains=gains, **changes)


def reference_edges(setup):
    """Rising and falling reference edge times. A seeded draw of REF_JITTER moves each edge, and an
    ANCHOR moves every edge after the release edge by the same amount."""
    count = int((setup.stop + setup.t_ref) / setup.t_ref) + 2
    rises = setup.t_first + setup.t_ref * np.arange(count)
    if setup.anchor is not None:
        kept = setup.release_edge() + 1 if setup.anchor_edge is None else setup.anchor_edge
        rises[kept:] = setup.anchor + setup.t_ref * np.arange(count - kept)
        if setup.step is not None:
            rises[kept + setup.step[0]:] -= setup.step[1]
    if setup.ref_jitter > 0:
        rises = rises + np.random.default_rng(setup.seed).normal(0.0, setup.ref_jitter, count)
    return rises, rises + setup.t_ref / 2


# The buffer's bridge reads the reference a time point after its crossing, and every PWL corner is
# one, so each rising edge carries corners this far apart over its first 0.3 ps past the middle,
# where the 50 ohm source and 2 fF input cross half supply.
EDGE_MARKS = 0.02e-12


def rising_points(rise, vdd, ramp):
    marks = rise + EDGE_MARKS * np.arange(1, 16)
    return [(rise - ramp, 0.0), *((t, vdd * (t - rise + ramp) / (2 * ramp)) for t in marks if t < rise + ramp),
            (rise + ramp, vdd)]


def reference_pwl(setup):
    vdd = setup.corner["vdd"]
    rises, falls = reference_edges(setup)
    ramp = setup.ref_edge / 2
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [*rising_points(rise, vdd, ramp), (fall - ramp, vdd), (fall + ramp, 0.0)]
    return points


def register_lines(setup):
    """Reset and register-port sources: values change on the falling reference edges."""
    vdd = setup.corner["vdd"]
    ramp = 10e-12
    levels = {name: [(0.0, 0)] for name in loopdeck.BENCH_INPUTS}
    levels["rst_n"].append((setup.t_first + 0.5 * setup.t_ref, 1))
    for index, (address, data) in enumerate(setup.writes()):
        at = setup.write_time(index)
        levels["reg_we"].append((at, 1))
        for bit in range(4):
            levels[f"reg_addr{bit}"].append((at, (address >> bit) & 1))
        for bit in range(8):
            levels[f"reg_wdata{bit}"].append((at, (data >> bit) & 1))
    levels["reg_we"].append((setup.write_time(len(setup.writes())), 0))
    lines = []
    for name, steps in levels.items():
        points, state = ["0", "0"], 0
        for at, value in steps[1:]:
            if value == state:
                continue
            points += [f"{at:.6g}", f"{state * vdd:g}", f"{at + ramp:.6g}", f"{value * vdd:g}"]
            state = value
        lines.append(f"vb_{name} {name} 0 pwl({' '.join(points)})")
    return lines


def logic_lines(setup):
    delay = f"{setup.bridge_delay * 1e12:g}p"
    wrap = loopdeck._wrap
    inputs = ["refo_d" if name == "clk" else f"{name}_d" for name in loopdeck.LOGIC_IN]
    return [
        f".model adc_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={delay} fall_delay={delay}",
        ".model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p",
        f".model logic d_cosim simulation=\"{setup.cosim}\" delay={delay}",
        *register_lines(setup),
        *wrap("ain_bench [", loopdeck.BENCH_INPUTS), "+ ] [",
        *wrap("+", [f"{n}_d" for n in loopdeck.BENCH_INPUTS]), "+ ] adc_logic",
        *wrap("ain_ip [", loopdeck.FROM_IP), "+ ] [", *wrap("+", [f"{n}_d" for n in loopdeck.FROM_IP]),
        "+ ] adc_logic",
        *wrap("alogic [", inputs), "+ ] [", *wrap("+", [f"{n}_q" for n in loopdeck.LOGIC_OUT]), "+ ] logic",
        *wrap("aout [", [f"{n}_q" for n in loopdeck.LOGIC_OUT]), "+ ] [", *wrap("+", loopdeck.LOGIC_OUT),
        "+ ] dac_logic",
    ]


def instance_lines(setup):
    lines = []
    for block in loopdeck.BLOCKS:
        lines += loopdeck.model_instance(block, setup.fit, setup.n_div, setup.t_ref)
    return lines


def deck(setup):
    fit = setup.fit
    vdd = setup.corner["vdd"]
    lines = [f"iwadcc behavioural loop, {setup.corner['name']}", *spice.header_lines(setup.corner)]
    lines += [f".include {loopdeck.BLOCK_FILES[block]}" for block in loopdeck.BLOCKS]
    lines += [
        f"vsupply vdd 0 {vdd:g}",
        "vground vss 0 0",
        "vref ref_source 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in reference_pwl(setup)) + ")",
        f"rsource ref_source ref {{{setup.source_resistance:g}*res_scale}}",
        "cload clk_out 0 {20f*cap_scale}",
        *instance_lines(setup),
        *logic_lines(setup),
        loopdeck.code_probe(vdd),
        "bcoarse coarse 0 v = (" + " + ".join(f"{1 << i}*v({n})" for i, n in enumerate(loopdeck.COARSE))
        + ") / " + f"{vdd:g}",
        ".control",
        f"pre_osdi {setup.dco_osdi}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "save " + " ".join(f"v({n})" for n in setup.probes),
    ]
    if setup.stop_on_lock:
        lines.append(f"stop when v(lock) > {vdd / 2:g}")
    lines.append(f"tran {setup.max_step:.3g} {setup.stop:.6g} 0 {setup.max_step:.3g} uic")
    if setup.stop_on_lock and setup.hold_after_lock > 0:
        # the run stopped on lock goes on for the hold, unless it ran out first
        lines += [
            "let last = time[length(time) - 1]",
            f"if last < {setup.stop - setup.hold_after_lock:.6g}",
            f"  let finish = last + {setup.hold_after_lock:.6g}",
            "  delete all",
            "  stop when time = $&finish",
            "  resume",
            "end",
        ]
    lines += [
        f"wrdata {setup.record} " + " ".join(f"v({n})" for n in setup.probes),
        f"echo {loopdeck.DONE}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(setup, folder, log_name="model", timeout=1800):
    """Runs one model deck; returns the recorded columns and the run time in seconds."""
    folder = Path(folder)
    began = time.time()
    for name in (f"{log_name}.log", setup.record):
        (folder / name).unlink(missing_ok=True)
    try:
        log = spice.run(deck(setup), folder, timeout=timeout, log_name=log_name)
    except spice.SimulationError:
        # a stop on lock is the one fault line allowed
        path = folder / f"{log_name}.log"
        if not setup.stop_on_lock or not path.exists():
            raise
        log = path.read_text()
        faults = [line for line in log.splitlines() if spice.LOG_FAULTS.search(line)
                  and not spice.LOG_BENIGN.search(line) and not INTERRUPTED.match(line)]
        if faults:
            raise
    if loopdeck.DONE not in log:
        raise spice.SimulationError(f"{log_name}: the deck did not reach its last line")
    return spice.load_wrdata(folder / setup.record), time.time() - began


INTERRUPTED = re.compile(r"^\s*(tran )?simulation interrupted\s*$", re.IGNORECASE)


def edges(data, setup, name):
    return lock.rising_edges(data["time"], data[f"v({name})"], setup.corner["vdd"] / 2)


def phase_errors(data, setup, first):
    """Divider-minus-reference error at the detector inputs for every reference edge from index
    FIRST to the end of the record, as (reference edge times, errors)."""
    ref_edges = edges(data, setup, "refo")
    div_edges = edges(data, setup, "div")
    ref_edges = ref_edges[first:]
    if ref_edges.size and ref_edges[-1] + setup.t_ref / 2 > data["time"][-1]:
        ref_edges = ref_edges[:-1]
    if ref_edges.size < 2:
        raise lock.LockError(f"{ref_edges.size} reference edges recorded from edge {first}")
    div_edges = div_edges[(div_edges > ref_edges[0] - setup.t_ref / 2) & (div_edges < ref_edges[-1] + setup.t_ref / 2)]
    index, errors = lock.phase_errors(ref_edges, div_edges, setup.t_ref)
    return ref_edges[index], errors


# the first comparison lands this close to the error asked, within three runs
PLACE_TOLERANCE = 0.05e-12
PLACE_TRIES = 3


def alignment(setup, folder):
    """A run a few periods past the divider's release: the reference edge of the release, the
    buffer's delay seen there, the release time and the divider's edges."""
    first = replace(setup, anchor=None, stop=setup.t_first + (setup.release_edge() + 12) * setup.t_ref,
                    record="align.txt")
    data, _ = simulate(first, folder, log_name="align")
    released = lock.rising_edges(data["time"], data["v(div_rst_n)"], setup.corner["vdd"] / 2)
    ref_edges = edges(data, first, "refo")
    if released.size == 0:
        raise lock.LockError("the divider was never released")
    # the logic may hold the divider for a few cycles more than the register sequence asks
    release = int(np.searchsorted(ref_edges, released[0])) - 1
    if release < 0 or ref_edges.size <= release + 2:
        raise lock.LockError("the divider's release is not followed by reference edges")
    return {"release": release, "buffer_delay": ref_edges[release] - (setup.t_first + release * setup.t_ref),
            "released": released[0], "div_edges": edges(data, first, "div")}


def step_response(setup, error, cycles, folder, aligned=None):
    """Per-cycle phase errors of the model loop from SETUP's presets and start gear, with the
    reference placed so that the first comparison after the divider's release is off by ERROR (s).

    The alignment run (ALIGNED, or run here) goes a few periods past the release. Every reference
    edge after the release edge then moves together so that the next one lands ERROR after a divider
    edge of that run, less the reference buffer's delay seen there; the codes hold until that
    comparison, so the divider edges up to it are the same in both runs.
    """
    aligned = aligned or alignment(setup, folder)
    release = aligned["release"]
    earliest = setup.t_first + (release + 0.75) * setup.t_ref
    div_edges = aligned["div_edges"]
    candidates = div_edges[(div_edges > aligned["released"])
                           & (div_edges - error - aligned["buffer_delay"] >= earliest)]
    if candidates.size == 0:
        raise lock.LockError("no divider edge after the release to place the reference on")
    anchor = candidates[0] - error - aligned["buffer_delay"]

    # the buffer's delay moves with the edge's place in the oscillator's step, so reruns trim it
    for _ in range(PLACE_TRIES):
        run = replace(setup, anchor=anchor, anchor_edge=release + 1, stop=anchor + (cycles + 1.5) * setup.t_ref)
        data, _ = simulate(run, folder, log_name="step")
        _, errors = phase_errors(data, run, release + 1)
        if abs(errors[0] - error) < PLACE_TOLERANCE:
            break
        anchor += errors[0] - error
    if errors.size < cycles:
        raise lock.LockError(f"{errors.size} comparisons recorded, {cycles} needed")
    return errors[:cycles], data, run


def model_errors(corner, fit, coarse, fine, gains, error, cycles, folder, cosim=loopdeck.COSIM, bias_cycles=4):
    """Per-cycle phase errors (s) of the fitted model loop from preset codes, GAINS' start gear and an
    initial phase error ERROR, for CYCLES comparisons: the model half of the loop bench's agreement."""
    setup = setup_for(corner, fit, coarse, fine, gains, cosim=Path(cosim), bias_cycles=bias_cycles)
    errors, _, _ = step_response(setup, error, cycles, folder)
    return errors


def moving_average(values, width=4):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < width or not np.all(np.isfinite(values)):
        raise lock.LockError(f"a {width}-cycle average needs {width} finite values or more")
    return np.convolve(values, np.ones(width) / width, mode="valid")


def agreement_pct(transistor, model, initial=None):
    """Largest difference of two phase-error trajectories after a 4-cycle moving average, in
    percent of the initial error (the first transistor error unless INITIAL is given)."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.size < 4 or transistor.size != model.size:
        raise lock.LockError(f"trajectories of {transistor.size} and {model.size} cycles can't be compared")
    initial = transistor[0] if initial is None else initial
    if not np.isfinite(initial) or initial == 0:
        raise lock.LockError("the initial error must be finite and non-zero")
    difference = moving_average(transistor) - moving_average(model)
    return float(100 * np.max(np.abs(difference)) / abs(initial))


# the divider's release in the detector deck, before the first reference edge; div may rise while the
# divider parks in reset, so only its edges after the release are read
DETECTOR_RELEASE = 1e-9


def detector_deck(corner, fit, n_div, spacing, shift, cycles, record="detector.txt", max_step=MAX_STEP):
    """The model detector behind the model reference buffer and divider, the divider counting an
    oscillator held at one code whose N periods last SPACING longer than the reference period, so
    that the divider-minus-reference error rises by SPACING a cycle. SHIFT moves the reference."""
    vdd = corner["vdd"]
    period = (T_REF + spacing) / n_div
    oscillator = replace(fit, p0=period, p1=0.0, p2=0.0, q0=0.0, q1=0.0, ksupply=0.0)
    release = DETECTOR_RELEASE
    rises = 2e-9 + shift + T_REF * np.arange(cycles + 3)
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [*rising_points(rise, vdd, 0.5e-12), (rise + T_REF / 2 - 0.5e-12, vdd),
                   (rise + T_REF / 2 + 0.5e-12, 0.0)]
    select = loopdeck.NSEL[n_div]
    held = {"vdd", "vss", "osc", "tap"}
    lines = [f"iwadcc model detector across its threshold, {corner['name']}", *spice.header_lines(corner)]
    lines += [f".include {loopdeck.BLOCK_FILES[block]}" for block in ("refbuf", "bbpd", "divider", "dco")]
    lines += [
        f"vsupply vdd 0 {vdd:g}",
        "vground vss 0 0",
        "vref ref_source 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")",
        "rsource ref_source ref {50*res_scale}",
        f"vrelease div_rst_n 0 pwl(0 0 {release:g} 0 {release + 10e-12:g} {vdd:g})",
        f"vnsel1 nsel1 0 {vdd * (select >> 1):g}",
        f"vnsel0 nsel0 0 {vdd * (select & 1):g}",
        *loopdeck.model_instance("refbuf", fit, n_div, T_REF),
        *loopdeck.model_instance("bbpd", fit, n_div, T_REF),
        *loopdeck.model_instance("divider", fit, n_div, T_REF),
        *loopdeck._wrap("xdco", [name if name in held else "vss" for name in loopdeck.PORTS["dco"]]),
        f"+ model_dco {loopdeck.model_parameters('dco', oscillator, n_div, T_REF)}",
        ".control",
        f"pre_osdi {loopdeck.DCO_OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        f"tran {max_step:.3g} {rises[-1] + T_REF / 2:.6g} 0 {max_step:.3g} uic",
        f"wrdata {record} v(refo) v(div) v(early)",
        f"echo {loopdeck.DONE}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def detector_calls(corner, fit, folder, start=-1.5e-12, spacing=0.05e-12, cycles=61):
    """Phase errors (s) and calls (True where early) of the model detector over CYCLES comparisons,
    the first START from the fit's offset and each later one SPACING further. A first run finds the
    divider's edges and a second moves the reference onto them."""
    n_div = int(corner["params"]["n_div"])
    level = corner["vdd"] / 2
    shift = 0.0
    for name in ("detector_align", "detector"):
        log = spice.run(detector_deck(corner, fit, n_div, spacing, shift, cycles, record=f"{name}.txt"), folder,
                        timeout=600, log_name=name)
        if loopdeck.DONE not in log:
            raise spice.SimulationError(f"{name}: the deck did not reach its last line")
        data = spice.load_wrdata(Path(folder) / f"{name}.txt")
        ref_edges = lock.rising_edges(data["time"], data["v(refo)"], level)
        div_edges = lock.rising_edges(data["time"], data["v(div)"], level)
        ref_edges = ref_edges[ref_edges + 0.75 * T_REF < data["time"][-1]]
        div_edges = div_edges[(div_edges > max(ref_edges[0] - T_REF / 2, DETECTOR_RELEASE))
                              & (div_edges < ref_edges[-1] + T_REF / 2)]
        index, errors = lock.phase_errors(ref_edges, div_edges, T_REF)
        shift += errors[0] - (fit.offset + start)
    if errors.size < cycles:
        raise lock.LockError(f"{errors.size} comparisons recorded, {cycles} needed")
    calls = lock.decisions(data["time"], data["v(early)"], level, ref_edges[index], T_REF)
    return errors[:cycles], calls[:cycles]
