import re
from dataclasses import dataclass, field
from pathlib import Path

from . import spice
from .corners import ROOT

BLOCKS = ("refbuf", "bbpd", "divider", "dco", "corrector")
CELLS = {
    "refbuf": ["refbuf"],
    "bbpd": ["bbpd"],
    "divider": ["div2", "counter"],
    "dco": ["dco_stage", "dco_coarse", "dco_fine", "bias"],
    "corrector": ["dcc_tuner", "outbuf", "dcc_pulsegen", "dcc_detector", "dcc_comparator"],
}
LEVELS = {"divider": "divider.sp", "dco": "dco.sp", "corrector": "corrector.sp"}

COSIM = ROOT / "build" / "cosim" / "iwadcc_cosim.so"
DCO_OSDI = ROOT / "build" / "model" / "dco.osdi"
TOP = ROOT / "spice" / "iwadcc.sp"

COARSE = [f"coarse{i}" for i in range(6)]
FINE = [f"fine{i}" for i in range(63)]
TN = [f"tn{i}" for i in range(6)]
TP = [f"tp{i}" for i in range(6)]
RES = [f"r{i}" for i in range(5)]

# block ports, shared by the transistor wrappers in the top netlist and the models here
PORTS = {
    "refbuf": ["vdd", "vss", "ref", "refo", "refob"],
    "bbpd": ["vdd", "vss", "refo", "div", "divb", "early"],
    "divider": ["vdd", "vss", "osc", "div_rst_n", "nsel1", "nsel0", "div", "divb"],
    "dco": ["vdd", "vss", "bias_en", "bias_fast", *COARSE, *FINE, "osc", "tap"],
    "corrector": ["vdd", "vss", "tap", "tuner_en", *TN, *TP, "cal_en", *RES, "swap",
                  "refo", "refob", "clk_out", "dec", "both_high"],
}
TOP_PORTS = ["vdd", "vss", "ref", "clk_out", "refo", "early", "div", "dec", "both_high",
             "bias_en", "bias_fast", *COARSE, *FINE, "div_rst_n", "nsel1", "nsel0",
             "tuner_en", *TN, *TP, "cal_en", *RES, "swap"]

# d_cosim port order: din[18] first, then dout[94] first
LOGIC_IN = ([f"reg_wdata{i}" for i in range(7, -1, -1)] + [f"reg_addr{i}" for i in range(3, -1, -1)]
            + ["reg_we", "both_high", "dec", "div", "early", "rst_n", "clk"])
LOGIC_OUT = (["lock", "cal_en", "swap"] + RES[::-1] + TP[::-1] + TN[::-1]
             + ["tuner_en", "bias_fast", "bias_en", "nsel1", "nsel0", "div_rst_n"] + COARSE[::-1] + FINE[::-1])
FROM_IP = ["both_high", "dec", "div", "early", "refo"]
BENCH_INPUTS = [name for name in LOGIC_IN if name.startswith("reg_")] + ["rst_n"]

NSEL = {22: 0, 24: 1, 26: 2}
BIAS_START = 1e-9


@dataclass
class Gains:
    """Register values: each gain is {mantissa[7:4], shift[3:0]} in fine-code units."""
    kp_acq: int = 0x31
    ki_acq: int = 0x33
    kp_trk: int = 0x36
    ki_trk: int = 0x3D
    start_gear: int = 2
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
    def for_fine_step(cls, k_dco, acquisition_hz=4.5e6, start_gear=2, n_gears=6):
        """Gains scaled by the fine step: the acquisition kp moves the oscillator by ACQUISITION_HZ,
        ki is a quarter of kp there, and the tracking gear sits five steps down the ladder."""
        kp = acquisition_hz / k_dco
        return cls(kp_acq=cls.register(kp), ki_acq=cls.register(kp / 4), kp_trk=cls.register(kp / 32),
                   ki_trk=cls.register(kp / 4 ** 6), start_gear=start_gear, n_gears=n_gears)

    def gear(self, g):
        """kp and ki of gear G in fine units, as the logic forms them."""
        last = max(self.n_gears - 1, 0)
        if g >= last:
            return self.value(self.kp_trk), self.value(self.ki_trk)
        kp_shift = min((self.kp_acq & 0xF) + g, 15)
        ki_shift = min((self.ki_acq & 0xF) + 2 * g, 15)
        return (self.kp_acq >> 4) * 2.0 ** -kp_shift, (self.ki_acq >> 4) * 2.0 ** -ki_shift


@dataclass
class DcoModel:
    """Behavioural oscillator: f = f0 + kc*c + kc2*c^2 + (kf + kfc*c)*fine."""
    f0: float = 5.2e9
    kc: float = 40e6
    kc2: float = 0.0
    kf: float = 3e6
    kfc: float = 0.0

    def frequency(self, coarse, fine):
        return self.f0 + self.kc * coarse + self.kc2 * coarse ** 2 + (self.kf + self.kfc * coarse) * fine


@dataclass
class LoopSetup:
    corner: dict
    coarse: int
    fine: int
    transistor: frozenset = frozenset()
    gains: Gains = field(default_factory=Gains)
    dco: DcoModel = field(default_factory=DcoModel)
    t_ref: float = 4e-9
    t_first: float = 1e-9
    ref_edge: float = 25e-12
    source_resistance: float = 50.0
    stop: float = 300e-9
    max_step: float = 1e-12
    bridge_delay: float = 15e-12
    cosim: Path = COSIM
    dco_osdi: Path = DCO_OSDI
    ic_lines: list = field(default_factory=list)
    bias_voltage: float | None = None
    record: str = "loop.txt"
    open_loop: bool = False
    schedule: list = field(default_factory=list)
    align: bool = False
    error_target: float = -20e-12
    div_period: float = 4e-9
    bias_cycles: int = 0

    @property
    def n_div(self):
        return int(self.corner["params"]["n_div"])

    def writes(self):
        """Register writes in order, as (address, data); the last one enables the loop."""
        nsel = NSEL[self.n_div] << 3
        return [
            (13, self.bias_cycles),
            (0, nsel | 0x20),
            (1, self.coarse),
            (2, self.fine),
            (3, (self.gains.n_gears << 4) | self.gains.start_gear),
            (4, self.gains.kp_acq),
            (5, self.gains.ki_acq),
            (6, self.gains.kp_trk),
            (7, self.gains.ki_trk),
            (0, nsel | 0x21),
        ]

    def reset_release(self):
        return self.t_first + 0.5 * self.t_ref

    def last_write_edge(self):
        """Reference edge index at which the logic takes the enabling write."""
        return 3 + len(self.writes()) - 1

    def release_edge(self):
        """Reference edge index on which the logic releases the divider: after the last write
        and after the bias start-up bypass."""
        return max(self.last_write_edge() + 1, 3 + 2 + self.bias_cycles)


def _check(setup):
    unknown = set(setup.transistor) - set(BLOCKS)
    if unknown:
        raise ValueError(f"unknown block {', '.join(sorted(unknown))}: choose from {', '.join(BLOCKS)}")
    if setup.n_div not in NSEL:
        raise ValueError(f"N {setup.n_div} is not one of {', '.join(map(str, NSEL))}")
    if not 0 <= setup.coarse < 64 or not 0 <= setup.fine < 64:
        raise ValueError("preset codes must lie in 0..63")
    if not -setup.t_ref / 2 < setup.error_target < setup.t_ref / 2:
        raise ValueError("the initial phase error must lie within half a reference period")


def reference_pwl(setup):
    """Reference edges, rising at T_FIRST + k*T_REF; the alignment rebuilds them from the start on."""
    vdd = setup.corner["vdd"]
    half = setup.t_ref / 2
    points = [(0.0, 0.0)]
    k = 0
    while True:
        rise = setup.t_first + k * setup.t_ref
        if rise > setup.stop + setup.t_ref:
            break
        for start, low, high in ((rise, 0.0, vdd), (rise + half, vdd, 0.0)):
            points.append((start - setup.ref_edge / 2, low))
            points.append((start + setup.ref_edge / 2, high))
        k += 1
    return points


STOPPED = re.compile(r"^\s*tran simulation interrupted\s*$", re.IGNORECASE)
SINGULAR = re.compile(r"^Warning: (singular matrix|(dynamic|true) gmin stepping failed)", re.IGNORECASE)
STEPPED = re.compile(r"^Note: (Source|Dynamic gmin|True gmin) stepping completed", re.IGNORECASE | re.MULTILINE)
DONE = "loop deck finished"


def run(deck_text, folder, timeout, log_name):
    """spice.run, except for two kinds of line that are not faults here: the stops that the
    alignment makes, and singular matrices met on the way to an operating point that stepping
    then found. The deck must reach its last line and no other fault may appear in the log."""
    try:
        return spice.run(deck_text, folder, timeout=timeout, log_name=log_name)
    except spice.SimulationError:
        path = Path(folder) / f"{log_name}.log"
        if not path.exists():
            raise
        log = path.read_text()
        stepped = STEPPED.search(log) is not None
        faults = [line for line in log.splitlines() if spice.LOG_FAULTS.search(line)
                  and not spice.LOG_BENIGN.search(line) and not STOPPED.search(line)
                  and not (stepped and SINGULAR.search(line))]
        if faults or DONE not in log:
            raise
        return log


def align_lines(setup):
    """Control lines that run to the divider's first edge after its release and then rebuild the
    reference from there on: its next rising edge comes ERROR_TARGET before the divider's second
    edge, and the reference keeps its level until then, so no short pulse reaches the logic."""
    vdd = setup.corner["vdd"]
    period, half, ramp = setup.t_ref, setup.t_ref / 2, setup.ref_edge / 2
    release = setup.t_first + setup.release_edge() * period
    margin = 30e-12
    base = [(t, v) for t, v in reference_pwl(setup) if t <= release + period / 4]
    falling = [(release + half - ramp, vdd), (release + half + ramp, 0.0)]
    count = int((setup.stop - release) / period) + 2
    offsets = []
    for j in range(count):
        offsets += [(j * period - ramp, 0.0), (j * period + ramp, vdd),
                    (j * period + half - ramp, vdd), (j * period + half + ramp, 0.0)]
    # the first edge of the rebuilt reference is the fall before its first rise
    high = [(-half - ramp, vdd), (-half + ramp, 0.0)] + offsets

    def listing(prefix, tail, first):
        fixed = " ".join(f"{t:.6g} {v:g}" for t, v in prefix)
        moved = " ".join(f"$&edge{first + i} {v:g}" for i, (_, v) in enumerate(tail))
        return f"alter @vref[pwl] = [ {fixed} {moved} ]"

    lines = [
        f"stop when time = {release + 0.1 * period:.6g}",
        f"tran {setup.max_step:.3g} {setup.stop:.6g} 0 {setup.max_step:.3g} uic",
        f"meas tran released when v(div_rst_n)={vdd / 2:g} rise=1",
        f"if released < {release:.6g} or released > {release + 0.1 * period:.6g}",
        "  echo error: the divider was not released on the expected reference edge",
        "  quit",
        "end",
        "let found = 0",
        f"let poll = {release + 0.1 * period:.6g}",
        "while found = 0",
        "  let above = vecmax(v(div) * (time gt released))",
        f"  if above > {vdd / 2:g}",
        "    let found = 1",
        "  else",
        "    let poll = poll + 50p",
        f"    if poll > {release + period - margin:.6g}",
        "      echo error: no divider edge within a reference period of the release",
        "      quit",
        "    end",
        "    delete all",
        "    stop when time = $&poll",
        "    resume",
        "  end",
        "end",
        f"meas tran divfirst when v(div)={vdd / 2:g} rise=1 td=$&released",
        # the error is taken at the detector, behind the reference buffer's delay
        f"meas tran buffered when v(refo)={vdd / 2:g} rise=1 td={release - period / 4:.6g}",
        f"let anchor = divfirst + {setup.div_period:.9g} - ({setup.error_target:.6g}) - (buffered - {release:.6g})",
        "let tnow = poll",
        # too near the reference's own fall: wait until it has passed
        f"if tnow > {release + half - margin:.6g} and tnow < {release + half + margin:.6g}",
        f"  let tnow = {release + half + margin:.6g}",
        "  delete all",
        "  stop when time = $&tnow",
        "  resume",
        "end",
    ]
    for i, (offset, _) in enumerate(high):
        lines.append(f"let edge{i} = anchor + ({offset:.9g})")
    lines += [
        f"if tnow < {release + half:.6g}",
        "  " + listing(base, high, 0),
        "else",
        "  " + listing(base + falling, offsets, 2),
        "end",
        "delete all",
        "resume",
    ]
    return lines


def bench_pwl(setup):
    """Reset and register-port stimulus: values change on the falling reference edges."""
    vdd = setup.corner["vdd"]
    ramp = 10e-12
    levels = {name: [(0.0, 0)] for name in BENCH_INPUTS}
    levels["rst_n"].append((setup.reset_release(), 1))
    # the reset synchroniser lets the logic take writes from edge 3 on
    for index, (address, data) in enumerate(setup.writes()):
        at = setup.t_first + (2 + index + 0.5) * setup.t_ref
        levels["reg_we"].append((at, 1))
        for bit in range(4):
            levels[f"reg_addr{bit}"].append((at, (address >> bit) & 1))
        for bit in range(8):
            levels[f"reg_wdata{bit}"].append((at, (data >> bit) & 1))
    done = setup.t_first + (2 + len(setup.writes()) + 0.5) * setup.t_ref
    levels["reg_we"].append((done, 0))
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


def _wrap(prefix, names, per_line=12):
    lines = []
    for start in range(0, len(names), per_line):
        lines.append(("+ " if start or not prefix else prefix + " ") + " ".join(names[start:start + per_line]))
    return lines


def behavioural_blocks(setup):
    """Models of the analog blocks, port for port with the transistor wrappers."""
    delay = f"{setup.bridge_delay * 1e12:g}p"
    model = setup.dco
    lines = [
        f".model adc_half adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={delay} fall_delay={delay}",
        f".model dac_rail dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10p t_fall=10p",
        f".model inv_fast d_inverter rise_delay={delay} fall_delay={delay}",
        f".model and_fast d_and rise_delay={delay} fall_delay={delay}",
        f".model dff_fast d_dff clk_delay={delay} set_delay={delay} reset_delay={delay} rise_delay={delay} fall_delay={delay}",
        f".model fdiv_n d_fdiv div_factor={setup.n_div} high_cycles={setup.n_div // 2} i_count=0"
        f" rise_delay={delay} fall_delay={delay}",
        "",
        f".subckt model_refbuf {' '.join(PORTS['refbuf'])}",
        "cin ref vss {2f*cap_scale}",
        "aref [ref] [ref_d] adc_half",
        "ainv ref_d refb_d inv_fast",
        "aout [ref_d refb_d] [refo refob] dac_rail",
        ".ends",
        "",
        f".subckt model_bbpd {' '.join(PORTS['bbpd'])}",
        "ain [refo div] [clk_d div_d] adc_half",
        "ainv clk_d clkb_d inv_fast",
        "asample div_d clk_d null null sample_d null dff_fast",
        "aretime sample_d clkb_d null null early_d null dff_fast",
        "aout [early_d] [early] dac_rail",
        ".ends",
        "",
        f".subckt model_divider {' '.join(PORTS['divider'])}",
        "ain [osc div_rst_n] [osc_d run_d] adc_half",
        "* the release is retimed to a falling edge, so the count starts on a whole period",
        "ainv osc_d oscb_d inv_fast",
        "aretime run_d oscb_d null null counting_d null dff_fast",
        "agate [osc_d counting_d] gated_d and_fast",
        "acount gated_d div_d fdiv_n",
        "ainvout div_d divb_d inv_fast",
        "aout [div_d divb_d] [div divb] dac_rail",
        ".ends",
        "",
        f".subckt model_corrector {' '.join(PORTS['corrector'])}",
        "ain [tap] [tap_d] adc_half",
        "aout [tap_d] [clk_out] dac_rail",
        "rdec dec vss 1k",
        "rboth both_high vss 1k",
        ".ends",
    ]
    # the oscillator model exists only where its library is loaded
    if "dco" not in setup.transistor:
        lines += [
            "",
            f".model dco_model dco f0={model.f0:.9g} kc={model.kc:.9g} kc2={model.kc2:.9g} kf={model.kf:.9g}"
            f" kfc={model.kfc:.9g} fcenter={setup.n_div / setup.t_ref:.9g}",
            f".subckt model_dco {' '.join(PORTS['dco'])}",
            *_wrap("ndco osc vdd vss", COARSE + FINE),
            "+ dco_model",
            "rtap osc tap 1",
            ".ends",
        ]
    return lines


def _instance(name, block, setup):
    kind = "iwadcc" if block in setup.transistor else "model"
    return _wrap(f"x{name}", PORTS[block]) + [f"+ {kind}_{block}"]


KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]

# dynamic nodes that float at the operating point start from a known state, and the ring
# starts from a state that can't hold (in volts, or in supplies when "vdd")
INITIAL = {
    "divider": {node: 0 for node in ["xdiv.xdiv2.toggle"] + [f"xdiv.xcounter.q{i}" for i in range(7)]},
    "dco": {"xdco.n0": 0, "xdco.n1": "vdd", "xdco.n2": 0},
}


def instance_path(setup, block):
    return f"xip.x{block}" if set(BLOCKS) <= set(setup.transistor) else f"x{block}"


def bias_point(corner, folder):
    """The bias output with the bias enabled and settled, from its own operating point."""
    lines = [f"bias point {corner['name']}", *spice.header_lines(corner)]
    lines += spice.cell_netlist_lines(CELLS["dco"])
    lines += [f"vsupply vdd 0 {corner['vdd']:g}", f"ven en 0 {corner['vdd']:g}", "vfast fast 0 0",
              "xbias vdd 0 en fast vbp bias", ".control", "op", "print v(vbp)", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", folder, timeout=300, log_name="bias_point")
    found = re.search(r"^v\(vbp\) = ([-+0-9.eE]+)", log, re.MULTILINE)
    if not found:
        raise spice.SimulationError("bias point: v(vbp) not printed")
    return float(found.group(1))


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
    if "dco" in setup.transistor and setup.bias_voltage is not None:
        nodes.append(f"v({instance_path(setup, 'dco')}.vbp)={setup.bias_voltage:.6g}")
    # uic would otherwise start the supply at zero and kick every node coupled to it
    if nodes:
        nodes.insert(0, f"v(vdd)={vdd:g}")
    return [".ic " + " ".join(nodes)] if nodes else []


def _logic_node(name):
    # the logic is clocked by the buffered reference
    return "refo_d" if name == "clk" else f"{name}_d"


def logic_lines(setup):
    delay = f"{setup.bridge_delay * 1e12:g}p"
    lines = [
        f".model adc_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={delay} fall_delay={delay}",
        ".model dac_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p",
        f".model logic d_cosim simulation=\"{setup.cosim}\" delay={delay}",
        *bench_pwl(setup),
        *_wrap("ain_bench [", BENCH_INPUTS), "+ ] [", *_wrap("+", [f"{n}_d" for n in BENCH_INPUTS]),
        "+ ] adc_logic",
        *_wrap("ain_ip [", FROM_IP), "+ ] [", *_wrap("+", [f"{n}_d" for n in FROM_IP]), "+ ] adc_logic",
        *_wrap("alogic [", [_logic_node(n) for n in LOGIC_IN]), "+ ] [",
        *_wrap("+", [f"{n}_q" for n in LOGIC_OUT]), "+ ] logic",
        *_wrap("aout [", [f"{n}_q" for n in LOGIC_OUT]), "+ ] [", *_wrap("+", LOGIC_OUT), "+ ] dac_logic",
    ]
    return lines


def static_lines(setup):
    """Open loop: every control line held, the codes at the presets and the corrector at its reset values."""
    vdd = setup.corner["vdd"]
    levels = {"bias_en": 1, "div_rst_n": 1, "tuner_en": 1, "cal_en": 0, "swap": 0,
              "nsel1": NSEL[setup.n_div] >> 1, "nsel0": NSEL[setup.n_div] & 1, "lock": 0}
    levels.update({name: (32 >> i) & 1 for i, name in enumerate(TN)})
    levels.update({name: (32 >> i) & 1 for i, name in enumerate(TP)})
    levels.update({name: (16 >> i) & 1 for i, name in enumerate(RES)})
    lines = [f"vs_{name} {name} 0 {value * vdd:g}" for name, value in levels.items()]
    # the bias filter settles through its start-up bypass, as the logic runs it
    lines.append(f"vs_bias_fast bias_fast 0 pwl(0 {vdd:g} {BIAS_START:g} {vdd:g} {BIAS_START + 10e-12:g} 0)")

    # the codes follow the schedule of (start time, coarse, fine), else stay at the presets
    schedule = setup.schedule or [(0.0, setup.coarse, setup.fine)]
    bits = {name: [(at, (coarse >> i) & 1) for at, coarse, _ in schedule] for i, name in enumerate(COARSE)}
    bits.update({name: [(at, int(fine > i)) for at, _, fine in schedule] for i, name in enumerate(FINE)})
    for name, steps in bits.items():
        points, state = [0.0, steps[0][1]], steps[0][1]
        for at, value in steps[1:]:
            if value != state:
                points += [at, state, at + 10e-12, value]
                state = value
        text = " ".join(f"{t:.6g} {v * vdd:g}" for t, v in zip(points[0::2], points[1::2]))
        lines.append(f"vs_{name} {name} 0 pwl({text})")
    return lines


def deck(setup):
    """The closed-loop deck text: each block a model or transistors, the logic co-simulated."""
    _check(setup)
    vdd = setup.corner["vdd"]
    blocks = sorted(setup.transistor)
    title = "iwadcc closed loop, transistor blocks: " + (", ".join(blocks) if blocks else "none")
    lines = [title, *spice.header_lines(setup.corner), *netlist_lines(setup), ""]
    lines += behavioural_blocks(setup) + [""]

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
        "bcode code 0 v = (" + " + ".join(f"v({n})" for n in FINE) + ") / " + f"{vdd:g}",
        "bcoarse coarse 0 v = (" + " + ".join(f"{1 << i}*v({n})" for i, n in enumerate(COARSE)) + ") / " + f"{vdd:g}",
        *initial_lines(setup),
        *setup.ic_lines,
        "* the dynamic nodes of the divider and the switched-off bank nodes float at the operating point",
        ".options klu rshunt=1e8",
        "",
        ".control",
        *([f"pre_osdi {setup.dco_osdi}"] if "dco" not in setup.transistor else []),
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap",
        "save " + " ".join(f"v({n})" for n in probes(setup)) + " i(vsupply)",
        *(align_lines(setup) if setup.align else
          [f"tran {setup.max_step:.3g} {setup.stop:.6g} 0 {setup.max_step:.3g} uic"]),
        f"wrdata {setup.record} " + " ".join(f"v({n})" for n in probes(setup)) + " i(vsupply)",
        f"echo {DONE}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def osc_probe(setup):
    return "xip.osc" if set(BLOCKS) <= set(setup.transistor) else "osc"


def probes(setup):
    """Recorded nodes: detector inputs, oscillator, early, codes and controls."""
    return ["ref", "refo", "div", osc_probe(setup), "early", "code", "coarse", "div_rst_n", "clk_out", "lock"]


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
