import re
import shutil
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import dco, spice
from .corners import ROOT

BLOCKS = ("refbuf", "bbpd", "divider", "dco", "corrector")
CELLS = {
    "refbuf": ["refbuf"],
    "bbpd": ["bbpd"],
    "divider": ["div2", "counter", "divout"],
    "dco": ["dco_stage", "dco_coarse", "dco_fine", "dco_half", "dco_quarter", "bias"],
    "corrector": ["dcc_tuner", "outbuf", "dcc_pulsegen", "dcc_detector", "dcc_comparator"],
}
LEVELS = {"divider": "divider.sp", "dco": "dco.sp", "corrector": "corrector.sp"}

COSIM = ROOT / "build" / "cosim" / "iwadcc_cosim.so"
DCO_OSDI = ROOT / "build" / "model" / "dco.osdi"
BLOCK_FILES = {block: ROOT / "model" / f"{block}.sp" for block in BLOCKS}
TOP = ROOT / "spice" / "iwadcc.sp"
RTL = ROOT / "rtl"

COARSE = [f"coarse{i}" for i in range(6)]
FINE = [f"fine{i}" for i in range(63)]
# the sigma-delta's two fraction bits, a half and a quarter unit
SUB = ["fine_half", "fine_quarter"]
SUB_WEIGHTS = (0.5, 0.25)
TN = [f"tn{i}" for i in range(6)]
TP = [f"tp{i}" for i in range(6)]
RES = [f"r{i}" for i in range(5)]

# block ports, shared by the transistor wrappers in the top netlist and the models here
PORTS = {
    "refbuf": ["vdd", "vss", "ref", "refo", "refob"],
    "bbpd": ["vdd", "vss", "refo", "div", "divb", "early"],
    "divider": ["vdd", "vss", "osc", "div_rst_n", "nsel1", "nsel0", "div", "divb"],
    "dco": ["vdd", "vss", "bias_en", "bias_fast", *COARSE, *FINE, *SUB, "osc", "tap"],
    "corrector": ["vdd", "vss", "tap", "tuner_en", *TN, *TP, "cal_en", *RES, "swap", "rp", "rn",
                  "refo", "refob", "clk_out", "dec", "both_high", "tick"],
}
TOP_PORTS = ["vdd", "vss", "ref", "clk_out", "refo", "early", "div", "dec", "both_high", "tick",
             "bias_en", "bias_fast", *COARSE, *FINE, *SUB, "div_rst_n", "nsel1", "nsel0",
             "tuner_en", *TN, *TP, "cal_en", *RES, "swap", "rp", "rn"]

# d_cosim port order: din[19] first, then dout[98] first
LOGIC_IN = (["tick"] + [f"reg_wdata{i}" for i in range(7, -1, -1)] + [f"reg_addr{i}" for i in range(3, -1, -1)]
            + ["reg_we", "both_high", "dec", "div", "early", "rst_n", "clk"])
LOGIC_OUT = (SUB + ["rp", "rn", "lock", "cal_en", "swap"] + RES[::-1] + TP[::-1] + TN[::-1]
             + ["tuner_en", "bias_fast", "bias_en", "nsel1", "nsel0", "div_rst_n"] + COARSE[::-1] + FINE[::-1])
FROM_IP = ["tick", "both_high", "dec", "div", "early", "refo"]
BENCH_INPUTS = [name for name in LOGIC_IN if name.startswith("reg_")] + ["rst_n"]

NSEL = {22: 0, 24: 1, 26: 2}


def fine_bits(fine):
    """Line levels (0 or 1) of the fine thermometer and the two sub-unit cells for a fine code
    in quarter units (32.75 is 32 units, the half and the quarter)."""
    whole, half, quarter = dco.fine_lines(fine)
    bits = {name: int(whole > i) for i, name in enumerate(FINE)}
    bits.update({"fine_half": half, "fine_quarter": quarter})
    return bits


def code_probe(vdd):
    """A behavioural source whose voltage is the logic's fine code in quarter units."""
    lines = " + ".join(f"v({n})" for n in FINE)
    return f"bcode code 0 v = ({lines} + 0.5*v(fine_half) + 0.25*v(fine_quarter)) / {vdd:g}"
DIVIDER_HOLD = 4


# The transistor run is judged over 10 cycles and is too short for the ladder's later gears, so
# it holds its start gear. That gear's integral limit cycle (kp/ki of 8) takes 12 to 16 cycles
# with the sigma-delta, so the run holds it with half the integral gain, which brings the cycle
# inside the judged window.
HELD_KI_SHIFT = 1


@dataclass
class Gains:
    """Register values: each gain is {mantissa[7:4], shift[3:0]} in fine-code units."""
    kp_acq: int = 0x31
    ki_acq: int = 0x33
    kp_trk: int = 0x36
    ki_trk: int = 0x3D
    start_gear: int = 1
    n_gears: int = 6

    @staticmethod
    def value(register):
        return (register >> 4) * 2.0 ** -(register & 0xF)

    @staticmethod
    def register(target):
        """The {mantissa, shift} byte nearest TARGET fine units."""
        if target <= 0:
            raise ValueError("a gain must be positive")
        best = min(((m, shift) for m in range(1, 16) for shift in range(16)),
                   key=lambda item: (abs(item[0] * 2.0 ** -item[1] / target - 1), -item[0]))
        return (best[0] << 4) | best[1]

    @classmethod
    def for_fine_step(cls, k_dco, acquisition_hz=4.5e6, start_gear=None, n_gears=6):
        """Gains scaled by the fine step: the acquisition kp moves the oscillator by ACQUISITION_HZ,
        ki is a quarter of kp there, and the tracking gear sits five steps down the ladder."""
        kp = acquisition_hz / k_dco
        gains = cls(kp_acq=cls.register(kp), ki_acq=cls.register(kp / 4), kp_trk=cls.register(kp / 32),
                    ki_trk=cls.register(kp / 4 ** 6), n_gears=n_gears)
        gains.start_gear = start_gear_for(gains, k_dco) if start_gear is None else start_gear
        return gains

    def held(self, ki_shift_extra=HELD_KI_SHIFT):
        """The start gear as the last gear of a shorter ladder, with its integral gain shifted down
        by KI_SHIFT_EXTRA: the tracking registers take these gains, so the logic stays there."""
        g = self.start_gear
        kp_shift, ki_shift = self.shifts(g)
        ki_shift += ki_shift_extra
        if kp_shift > 15 or ki_shift > 15:
            raise ValueError(f"gear {g} can't be held: its shift passes 15")
        return replace(self, kp_trk=(self.kp_acq & 0xF0) | kp_shift, ki_trk=(self.ki_acq & 0xF0) | ki_shift,
                       n_gears=g + 1)

    def shifts(self, g):
        """Shifts of kp and ki in ladder gear G: kp halves and ki quarters a gear."""
        return (self.kp_acq & 0xF) + g, (self.ki_acq & 0xF) + 2 * g

    def gear(self, g):
        """kp and ki of gear G in fine units, as the logic forms them."""
        last = max(self.n_gears - 1, 0)
        kp_shift, ki_shift = self.shifts(g)
        # a gear whose shift would pass 15 is never used: the logic goes to tracking instead
        if g >= last or kp_shift > 15 or ki_shift > 15:
            return self.value(self.kp_trk), self.value(self.ki_trk)
        return (self.kp_acq >> 4) * 2.0 ** -kp_shift, (self.ki_acq >> 4) * 2.0 ** -ki_shift


# A 20 ps start error with up to 2 MHz of preset error settles inside 30 cycles from a 2.25 MHz
# proportional step. A smaller step lets the integrator carry the preset error past the threshold.
START_STEP_HZ = 2.5e6


def start_gear_for(gains, k_dco, step_hz=START_STEP_HZ):
    """The first gear whose proportional step moves the oscillator by at most STEP_HZ."""
    if not k_dco > 0:
        raise ValueError("the fine step must be positive")
    for g in range(max(gains.n_gears, 1)):
        if gains.gear(g)[0] * k_dco <= step_hz:
            return g
    raise ValueError(f"no gear moves the oscillator by {step_hz / 1e6:.2f} MHz or less")


@dataclass
class LoopSetup:
    corner: dict
    coarse: int
    fine: int
    transistor: frozenset = frozenset()
    gains: Gains = field(default_factory=Gains)
    # fitted block parameters (an iwadcc.modeldeck.Fit) for the blocks run as models
    fit: object = None
    t_ref: float = 4e-9
    t_first: float = 0.5e-9
    ref_edge: float = 25e-12
    source_resistance: float = 50.0
    stop: float = 300e-9
    max_step: float = 1e-12
    solver: str = "klu"
    bridge_delay: float = 15e-12
    cosim: Path = COSIM
    dco_osdi: Path = DCO_OSDI
    ic_lines: list = field(default_factory=list)
    bias_voltage: dict = field(default_factory=dict)
    record: str = "loop.txt"
    open_loop: bool = False
    schedule: list = field(default_factory=list)
    bias_cycles: int = 4
    # (comparisons after the first, error step in s): every later reference edge moves so that
    # the divider-minus-reference error steps by that much
    step: tuple | None = None
    bias_held: bool = True
    # the divider's release driven by the bench at this time, in place of the logic's own
    release_time: float | None = None
    # the filter's start state (pi_filter START_*), as register-width integers
    start_state: dict = field(default_factory=dict)
    trace: bool = False

    @property
    def n_div(self):
        return int(self.corner["params"]["n_div"])

    def parameters(self):
        """Register reset values of the logic's build: enabled, searching skipped, presets and gains."""
        return {
            "RESET_CTRL": 0x21 | NSEL[self.n_div] << 3,
            "RESET_COARSE": self.coarse,
            "RESET_FINE": self.fine,
            "RESET_GEARS": (self.gains.n_gears << 4) | self.gains.start_gear,
            "RESET_KP_ACQ": self.gains.kp_acq,
            "RESET_KI_ACQ": self.gains.ki_acq,
            "RESET_KP_TRK": self.gains.kp_trk,
            "RESET_KI_TRK": self.gains.ki_trk,
            "RESET_BIAS_CYCLES": self.bias_cycles,
            **({"START_STATE": 1, **{f"START_{name.upper()}": value for name, value in self.start_state.items()}}
               if self.start_state else {}),
            **({"TRACE": 1} if self.trace else {}),
        }

    def edge(self, k):
        return self.t_first + k * self.t_ref

    def release_edge(self):
        """Reference edge on which the logic releases the divider. The reset synchroniser lets
        the logic run from edge 2, and the divider is then held for the bias bypass, and for at
        least the logic's own hold of DIVIDER_HOLD cycles."""
        return 2 + max(self.bias_cycles, DIVIDER_HOLD)

    def release(self):
        return self.edge(self.release_edge())

    def first_compared(self):
        """Index of the first reference edge whose comparison the logic uses. The decision on the
        release edge itself is dropped."""
        return self.release_edge() + 1

    @property
    def anchor(self):
        """Source time of the first compared reference edge."""
        return self.edge(self.first_compared())


def _check(setup):
    unknown = set(setup.transistor) - set(BLOCKS)
    if unknown:
        raise ValueError(f"unknown block {', '.join(sorted(unknown))}: choose from {', '.join(BLOCKS)}")
    if setup.n_div not in NSEL:
        raise ValueError(f"N {setup.n_div} is not one of {', '.join(map(str, NSEL))}")
    if not 0 <= setup.coarse < 64 or not 0 <= setup.fine < 64:
        raise ValueError("preset codes must lie in 0..63")
    if not 0 <= setup.bias_cycles < 256:
        raise ValueError("the bias bypass must lie in 0..255 cycles")
    if setup.t_first < RESET_RELEASE + 50e-12:
        raise ValueError("the first reference edge must come after the reset pulse")
    if setup.release_time is not None and abs(setup.release_time - setup.release()) > setup.t_ref / 2:
        raise ValueError(f"the divider's release at {setup.release_time:.4g} s lies more than half a period "
                         f"from the logic's release edge at {setup.release():.4g} s")
    if setup.step is not None and setup.step[0] < 1:
        raise ValueError("a phase step needs at least one comparison before it")
    if setup.trace and setup.open_loop:
        raise ValueError("an open-loop run has no logic to trace")


def reference_pwl(setup):
    """Reference edges, rising at T_FIRST + k*T_REF from the start, so that the AC-coupled reference
    buffer never sees a stretched phase. A step moves every rising edge from STEP's comparison on."""
    vdd = setup.corner["vdd"]
    half = setup.t_ref / 2
    rises = [setup.edge(k) for k in range(int((setup.stop + setup.t_ref) / setup.t_ref) + 2)]
    if setup.step is not None:
        after, error = setup.step
        moved = setup.first_compared() + after
        rises = rises[:moved] + [rise - error for rise in rises[moved:]]
    points = [(0.0, 0.0)]
    for rise in rises:
        if rise > setup.stop + setup.t_ref:
            break
        for start, low, high in ((rise, 0.0, vdd), (rise + half, vdd, 0.0)):
            points.append((start - setup.ref_edge / 2, low))
            points.append((start + setup.ref_edge / 2, high))
    return points


def remove_outputs(folder, names):
    """Old logs and records must never be read as the result of a new run."""
    for name in names:
        path = Path(folder) / name
        if path.exists():
            path.unlink()


def run(deck_text, folder, timeout, log_name, record=None):
    """spice.run on a clean folder: the log and the record of an earlier run are removed first,
    and the deck must reach its last line."""
    remove_outputs(folder, [f"{log_name}.log"] + ([record] if record else []))
    log = spice.run(deck_text, folder, timeout=timeout, log_name=log_name)
    if DONE not in log:
        raise spice.SimulationError(f"{log_name}: the deck did not reach its last line")
    if record and not (Path(folder) / record).exists():
        raise spice.SimulationError(f"{log_name}: {record} was not written")
    return log


DONE = "loop deck finished"


def library_name(parameters):
    return "logic_" + "_".join(f"{value}" for _, value in sorted(parameters.items())) + ".so"


def build_library(folder, parameters, timeout=900):
    """The logic's d_cosim library with these register reset values, built in FOLDER."""
    folder = Path(folder)
    work = folder / "logic_build"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    (work / "iwadcc_cosim.v").symlink_to(RTL / "cosim" / "iwadcc_cosim.sv")
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    command = ["ngspice", "--", "vlnggen", "-sv", "-j", str(spice.jobs()), "--top-module", "iwadcc_cosim",
               *[f"-G{name}={value}" for name, value in sorted(parameters.items())],
               "iwadcc_cosim.v", *sources]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise spice.SimulationError(f"vlnggen timed out after {timeout} s") from error
    (work / "vlnggen.log").write_text(result.stdout + result.stderr)
    built = work / "iwadcc_cosim.so"
    # ngspice exits 0 when vlnggen fails, and the deck's node order rests on the port order
    if not built.exists():
        raise spice.SimulationError(f"vlnggen did not build the logic library, see {work / 'vlnggen.log'}")
    for header, expected in (("outputs.h", ["dout3,3,0", "dout2,30,0", "dout1,31,0", "dout0,31,0"]),
                             ("inputs.h", ["din,19,0"])):
        text = (work / "iwadcc_cosim_obj_dir" / header).read_text().replace(" ", "")
        found = re.findall(r"VL_DATA\(\d*,(\w+,\d+,\d+)\)", text)
        if found != expected:
            raise spice.SimulationError(f"unexpected port order in {header}: {found}")
    target = folder / library_name(parameters)
    shutil.move(built, target)
    return target


# reset released at a fixed time, so that a run whose reference is shifted starts the same
RESET_RELEASE = 0.25e-9


def bench_pwl(setup):
    """rst_n pulses low before the first reference edge; the register port stays idle."""
    vdd = setup.corner["vdd"]
    release = RESET_RELEASE
    lines = [f"vb_rst_n rst_n 0 pwl(0 0 {release:.6g} 0 {release + 10e-12:.6g} {vdd:g})"]
    lines += [f"vb_{name} {name} 0 0" for name in BENCH_INPUTS if name != "rst_n"]
    return lines


def _wrap(prefix, names, per_line=12):
    lines = []
    for start in range(0, len(names), per_line):
        lines.append(("+ " if start or not prefix else prefix + " ") + " ".join(names[start:start + per_line]))
    return lines


def model_parameters(block, fit, n_div, t_ref):
    """Instance parameters of a block's model in model/, from the fitted FIT."""
    if block == "bbpd":
        return f"offset={fit.offset:.6g}"
    if block == "divider":
        if not 0 <= fit.divider_lead < n_div:
            raise ValueError(f"a divider lead of {fit.divider_lead} edges lies outside 0 to {n_div - 1}")
        return f"delay={fit.divider_delay:.6g} lead={int(fit.divider_lead)}"
    if block == "dco":
        return (f"p0={fit.p0:.9g} p1={fit.p1:.9g} p2={fit.p2:.9g} q0={fit.q0:.9g} q1={fit.q1:.9g}"
                f" w_half={fit.w_half:.6g} w_quarter={fit.w_quarter:.6g}"
                f" ksupply={fit.ksupply:.9g} vnominal={fit.vnominal:.6g} fcenter={n_div / t_ref:.9g}")
    return ""


def model_lines(setup):
    """The models in model/ of the blocks not run on transistors."""
    models = [block for block in BLOCKS if block not in setup.transistor]
    if models and setup.fit is None:
        raise ValueError(f"the models of {', '.join(models)} need a fit")
    return [f".include {BLOCK_FILES[block]}" for block in models]


def model_instance(block, fit, n_div, t_ref):
    """Instance lines of a block's model in model/, with the fitted parameters."""
    parameters = model_parameters(block, fit, n_div, t_ref)
    return _wrap(f"x{block}", PORTS[block]) + [f"+ model_{block} {parameters}".rstrip()]


def _instance(name, block, setup):
    if block in setup.transistor:
        return _wrap(f"x{name}", PORTS[block]) + [f"+ iwadcc_{block}"]
    return model_instance(block, setup.fit, setup.n_div, setup.t_ref)


KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]

# dynamic nodes that float at the operating point start from a known state, and the ring
# starts from a state that can't hold (in volts, or in supplies when "vdd")
INITIAL = {
    "divider": {node: 0 for node in ["xdiv.xdiv2.toggle", "xdiv.q3"]
                + [f"xdiv.xcounter.q{i}" for i in range(7) if i != 3]},
    "dco": {"xdco.n0": 0, "xdco.n1": "vdd", "xdco.n2": 0},
}


def instance_path(setup, block):
    return f"xip.x{block}" if set(BLOCKS) <= set(setup.transistor) else f"x{block}"


BIAS_NODES = ["vbp", "diode", "tail", "en_n", "en_buf", "fast_n", "fast_buf", "fast_late", "diode_fast", "tail_fast"]


def bias_point(corner, folder):
    """Node voltages of the bias, enabled and settled, from its own operating point."""
    lines = [f"bias point {corner['name']}", *spice.header_lines(corner)]
    lines += spice.cell_netlist_lines(CELLS["dco"], kit=KIT)
    lines += [f"vsupply vdd 0 {corner['vdd']:g}", f"ven en 0 {corner['vdd']:g}", "vfast fast 0 0",
              "xbias vdd 0 en fast vbp bias", ".control", "op",
              "print " + " ".join(f"v({n})" if n == "vbp" else f"v(xbias.{n})" for n in BIAS_NODES),
              ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, timeout=300, log_name="bias_point")
    found = {}
    for node in BIAS_NODES:
        name = "v(vbp)" if node == "vbp" else f"v(xbias.{node})"
        match = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise spice.SimulationError(f"bias point: {name} not printed")
        found[node] = float(match.group(1))
    return found


def netlist_lines(setup):
    """Models, cell netlists and the top netlist that the chosen blocks need."""
    if not setup.transistor:
        return []
    cells = [cell for block in BLOCKS if block in setup.transistor for cell in CELLS[block]]
    lines = spice.cell_netlist_lines(cells, kit=KIT)
    for block in BLOCKS:
        if block in setup.transistor and block in LEVELS:
            lines.append(f".include {spice.SPICE_DIR / LEVELS[block]}")
    lines.append(f".include {TOP}")
    return lines


def initial_lines(setup):
    vdd = setup.corner["vdd"]
    nodes = [f"v({instance_path(setup, block)}.{node})={vdd if value == 'vdd' else value:g}"
             for block in BLOCKS if block in setup.transistor for node, value in INITIAL.get(block, {}).items()]
    # the bias starts from its own operating point, because its filter takes microseconds to settle
    if "dco" in setup.transistor and setup.bias_voltage:
        path = instance_path(setup, "dco")
        nodes += [f"v({path}.{'vbp' if node == 'vbp' else 'xbias.' + node})={value:.6g}"
                  for node, value in setup.bias_voltage.items()]
    # uic would otherwise start the supply at zero and kick every node coupled to it
    if nodes:
        nodes.insert(0, f"v(vdd)={vdd:g}")
    return [".ic " + " ".join(nodes)] if nodes else []


def _logic_node(name):
    # the logic is clocked by the buffered reference, with one early edge from the bench
    return "clk_d" if name == "clk" else f"{name}_d"


# The logic's registers take their reset values on a clock edge, and until then the codes sit at 0.
# One clock edge from the bench at a fixed time inside the reset sets them, so that the ring runs at
# its presets from then on, whatever the reference's phase.
WAKE = 0.1e-9


def logic_lines(setup):
    vdd = setup.corner["vdd"]
    delay = f"{setup.bridge_delay * 1e12:g}p"
    benched = {name for name, bench in (("bias_en", setup.bias_held), ("div_rst_n", setup.release_time is not None))
               if bench}
    outputs = [f"{name}_logic" if name in benched else name for name in LOGIC_OUT]
    lines = [
        f".model adc_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={delay} fall_delay={delay}",
        ".model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p",
        f".model logic d_cosim simulation=\"{setup.cosim}\" delay={delay}",
        *bench_pwl(setup),
        *_wrap("ain_bench [", BENCH_INPUTS), "+ ] [", *_wrap("+", [f"{n}_d" for n in BENCH_INPUTS]),
        "+ ] adc_logic",
        *_wrap("ain_ip [", FROM_IP), "+ ] [", *_wrap("+", [f"{n}_d" for n in FROM_IP]), "+ ] adc_logic",
        f"vb_wake wake 0 pwl(0 0 {WAKE:.6g} 0 {WAKE + 10e-12:.6g} {vdd:g} {WAKE + 50e-12:.6g} {vdd:g} "
        f"{WAKE + 60e-12:.6g} 0)",
        "ain_wake [wake] [wake_d] adc_logic",
        ".model clock_or d_or rise_delay=1p fall_delay=1p",
        "aclock [refo_d wake_d] clk_d clock_or",
        *_wrap("alogic [", [_logic_node(n) for n in LOGIC_IN]), "+ ] [",
        *_wrap("+", [f"{n}_q" for n in LOGIC_OUT]), "+ ] logic",
        *_wrap("aout [", [f"{n}_q" for n in LOGIC_OUT]), "+ ] [", *_wrap("+", outputs), "+ ] dac_logic",
    ]
    # The logic drives bias_en low only while it is held in reset. The run stands for a chip whose
    # bias has long settled, so the line is held high: with the logic's own bias_en and a 4-cycle
    # bypass vbp ends 0.73 mV higher at the release (95.22 against 94.49 mV, loop deck at ss), where
    # the product's 25-cycle bypass would take it back.
    if setup.bias_held:
        lines.append(f"vs_bias_en bias_en 0 {setup.corner['vdd']:g}")
    # The bench releases the divider at a time placed from the first pass, close to the logic's own
    # release, so that the first comparison lands where it is asked with the reference left regular.
    # The edge has the bridge's 10 ps ramp.
    if setup.release_time is not None:
        lines.append(_stepped("div_rst_n", [(0.0, 0), (setup.release_time, 1)], setup.corner["vdd"]))
    return lines


def _stepped(name, steps, vdd, ramp=10e-12):
    """A source that starts at the first level of STEPS [(time, 0 or 1), ...] and steps to the others."""
    points, state = [(0.0, steps[0][1])], steps[0][1]
    for at, value in steps[1:]:
        if value != state:
            points += [(at, state), (at + ramp, value)]
            state = value
    if len(points) == 1:
        return f"vs_{name} {name} 0 {state * vdd:g}"
    return f"vs_{name} {name} 0 pwl(" + " ".join(f"{t:.6g} {v * vdd:g}" for t, v in points) + ")"


def static_lines(setup):
    """Open loop: the control lines step as the logic steps them from reset, and the codes follow
    the schedule of (start time, coarse, fine), else stay at the presets."""
    vdd = setup.corner["vdd"]
    lag = 2 * setup.bridge_delay
    reset = setup.edge(0) + lag
    running = setup.edge(2) + lag
    bypassed = setup.edge(2 + setup.bias_cycles) + lag
    released = setup.edge(setup.release_edge()) + lag
    nsel = NSEL[setup.n_div]
    steps = {
        "bias_en": [(0.0, 1)] if setup.bias_held else [(0.0, 0), (running, 1)],
        "bias_fast": [(0.0, 0)] + ([(running, 1), (bypassed, 0)] if setup.bias_cycles else []),
        "div_rst_n": [(0.0, 0), (released, 1)],
        "tuner_en": [(0.0, 0), (running, 1)],
        "cal_en": [(0.0, 0)],
        "swap": [(0.0, 0)],
        "lock": [(0.0, 0)],
        "nsel1": [(0.0, 0), (reset, nsel >> 1)],
        "nsel0": [(0.0, 0), (reset, nsel & 1)],
    }
    for names, value in ((TN, 32), (TP, 32), (RES, 16)):
        steps.update({name: [(0.0, 0), (reset, (value >> i) & 1)] for i, name in enumerate(names)})
    schedule = setup.schedule or [(0.0, setup.coarse, setup.fine)]
    schedule = [(max(at, reset), coarse, fine) for at, coarse, fine in schedule]
    steps.update({name: [(0.0, 0)] + [(at, (coarse >> i) & 1) for at, coarse, _ in schedule]
                  for i, name in enumerate(COARSE)})
    levels = [(at, fine_bits(fine)) for at, _, fine in schedule]
    steps.update({name: [(0.0, 0)] + [(at, bits[name]) for at, bits in levels] for name in FINE + SUB})
    return [_stepped(name, value, vdd) for name, value in steps.items()]


def deck(setup):
    """The closed-loop deck text: each block a model or transistors, the logic co-simulated."""
    _check(setup)
    vdd = setup.corner["vdd"]
    blocks = sorted(setup.transistor)
    title = "iwadcc closed loop, transistor blocks: " + (", ".join(blocks) if blocks else "none")
    lines = [title, *spice.header_lines(setup.corner), *netlist_lines(setup), ""]
    lines += model_lines(setup) + [""]

    lines += [
        "* the transient starts without an operating point (uic): nodes start at zero or at their .ic",
        f"vsupply vdd 0 {vdd:g}",
        "vground vss 0 0",
        "* reference with real edges through its source resistance",
        "vref ref_source 0 pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in reference_pwl(setup)) + ")",
        f"rsource ref_source ref {{{setup.source_resistance:g}*res_scale}}",
        "* sampling switch of the track-and-hold",
        "cload clk_out 0 {20f*cap_scale}",
        "",
    ]
    if set(BLOCKS) <= set(setup.transistor):
        lines += _wrap("xip", TOP_PORTS) + ["+ iwadcc"]
    else:
        for block in BLOCKS:
            lines += _instance(block, block, setup)
    lines += ["", *(static_lines(setup) if setup.open_loop else logic_lines(setup)), ""]

    lines += [
        "* probes outside the loop",
        code_probe(vdd),
        "bcoarse coarse 0 v = (" + " + ".join(f"{1 << i}*v({n})" for i, n in enumerate(COARSE)) + ") / " + f"{vdd:g}",
        *initial_lines(setup),
        *setup.ic_lines,
        *([".options klu"] if setup.solver == "klu" else []),
        "",
        ".control",
        *([f"pre_osdi {setup.dco_osdi}"] if "dco" not in setup.transistor else []),
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "save " + " ".join(f"v({n})" for n in probes(setup)) + " i(vsupply)",
        f"tran {setup.max_step:.3g} {setup.stop:.6g} 0 {setup.max_step:.3g} uic",
        f"wrdata {setup.record} " + " ".join(f"v({n})" for n in probes(setup)) + " i(vsupply)",
        f"echo {DONE}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def osc_probe(setup):
    return "xip.osc" if set(BLOCKS) <= set(setup.transistor) else "osc"


def bias_probe(setup):
    return f"{instance_path(setup, 'dco')}.vbp"


def probes(setup):
    """Recorded nodes: detector inputs, oscillator, early, codes, controls and the bias."""
    nodes = ["ref", "refo", "div", osc_probe(setup), "early", "code", "coarse", "div_rst_n", "clk_out", "lock"]
    return nodes + ([bias_probe(setup)] if "dco" in setup.transistor else [])


def _read_deck(path, seen):
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            target = Path(line.split(None, 1)[1].strip().strip("\"'"))
            if target not in seen:
                seen.add(target)
                lines += _read_deck(target, seen)
        else:
            lines.append(line)
    return lines


def device_count(deck_path):
    """Transistors in the elaborated deck, counted through every subcircuit instance."""
    lines = _read_deck(Path(deck_path), set())
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    # ngspice keeps the first definition of a subcircuit, so later ones are skipped
    bodies, current, skipping = {"": []}, "", False
    for line in joined:
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            current = lower.split()[1]
            skipping = current in bodies
            if not skipping:
                bodies[current] = []
        elif lower.startswith(".ends"):
            current, skipping = "", False
        elif lower and lower[0] in "nmx" and not skipping:
            bodies[current].append(lower)
    memo = {}

    def count(name):
        if name not in memo:
            total = 0
            for line in bodies.get(name, []):
                tokens = [t for t in line.split() if "=" not in t]
                if line[0] == "x":
                    total += count(tokens[-1])
                elif "nmos" in tokens[-1] or "pmos" in tokens[-1]:
                    total += 1
            memo[name] = total
        return memo[name]

    return count("")
