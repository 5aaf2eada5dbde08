# signoff sim with two calibrations at a time and the three corners side by side (6 ngspice processes on 8
# cores): 23.1 minutes at tt, 22.6 at ss and 21.9 at ff (about 45 core-minutes each) for 8 calibrations, the 2
# stopped taps and the 2 running taps beyond the reach; a calibration (25 reference cycles) took 300 to 342 s, and
# a case that finds no clock ends on its first read in 22 to 39 s. In the whole CI run, with up to 11 processes
# on 8 cores, a calibration took 7.6 to 11.5 minutes before the running taps beyond the reach were added.
import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from iwadcc import corners, spice
from iwadcc.corners import ROOT
from iwadcc.duty import (Calibration, capped_pulse, decode_trace, pulse_width_difference, running_duty,
                         search_reach)
from iwadcc.measure import MeasureError, crossings
from iwadcc.pulses import control_margins

CELLS = ["dcc_tuner", "outbuf", "dcc_pulsegen", "dcc_detector", "dcc_comparator"]
KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
LIBRARY = ROOT / "build" / "cosim" / "dcc_cosim.so"

REF_PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 15e-12
BRIDGE = 10e-12
LOGIC = 15e-12
GATE = 5e-12
# one case both ways (tt, seed 1, 40% input): 4 ps with the looser tolerances read 0.465% of the period and
# a 2 ps step throughout 0.502%, both at tp 20; a 5 ps or larger step ended in "timestep too small" near a
# comparator decision, and with the gated clock path 4 ps did so on clk_out edges (ff, seeds 1 and 3 at 40%),
# where 3 ps ran through at about the same run time a simulated ns
MAX_STEP = 3e-12
# the pacer's corners are breakpoints, and ngspice starts each gap at a tenth of it and at most doubles, so
# corners 2 ps apart keep the steps in the read window under 0.8 ps and corners 5 ps apart keep the steps
# over each decision near 2 ps; one case both ways (seed 1, 40% input), 2 ps and 5 ps corners over the
# decisions: the same codes and pulse width, 0.464% of the period at tt and 0.397% at ff, in 61 400 points
# at ff against 82 900; with no pacer the codes moved by one in one search at ff and ss
READ_STEP = 2e-12
DECISION_STEP = 5e-12
DECISION = (2.3e-9, 2.8e-9)
# the control lines change 40 to 80 ps after each reference edge, where a 4 ps step ended in "timestep too small"
# (ff, seed 1, 40% input, 77.06 ns) and corners 5 ps apart over this window ran through
CONTROL = (-0.02e-9, 0.25e-9)
TOLERANCES = ".options reltol=3e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13"
# start is sampled on edge 2; done rises on the 25th edge after it
START_EDGE = 2
DONE_EDGE = START_EDGE + 25
# the averaged codes settle at ac within about 1 ns, and then five clock periods are read
SETTLE = 1.2e-9
READ_PERIODS = 5
# an out-of-range case reads only its flags, sampled 1 ns after the done edge as every control is; a stopped
# tap also reads clk_out once the parked tuner has moved the coupling node (about 130 ps a time constant)
DONE_WAIT = 1.1e-9
STOPPED_WAIT = 2.0e-9
# a calibration that finds no clock ends on its first read, so an out-of-range case first runs to there,
# and again to the full length if done has not risen
FIRST_READ_EDGE = START_EDGE + 2
DUTIES = (0.40, 0.60)
STOPPED = (0.0, 1.0)
# running taps farthest from 50% at code 0, one a side, as source duties (--running, make dcc-extremes). The
# coupling node restores the duty, so at code 0 clk_out stays within 40.3 to 59.8% (tt), 46.2 to 54.7% (ss) and
# 31.9 to 68.4% (ff) for every tap that it passes (dcc_tuner --reach, sources 4 to 96%). These cases must
# calibrate without a flag like the 40% and 60% ones.
EXTREMES = {"tt": (0.20, 0.80), "ss": (0.30, 0.70), "ff": (0.15, 0.85)}
# running taps just beyond the reach, one a side, as source duties. Such a tap is a runt that crosses vdd/2 without
# reaching the far rail (-0.04 to 0.41 V at tt), clk_out parks at code 0, and the calibration finds no clock and
# raises both flags. With seed 1 that held for taps of 1.44 to 3.27% and 96.91 to 98.73% (tt), 3.18 to 5.17% and
# 94.75 to 95.48% (ss), and 1.15% and 99.17 to 99.66% (ff), the cases below in the middle; the nearest taps that
# calibrated, 95.79% (tt), 2.29% and 99.02% (ff), ended unflagged at +3.98, -0.22 and +4.89% of the period
# (corrector bench, seed 1). Without mismatch no running tap parks clk_out at ff (dcc_tuner --reach), so the band
# depends on the draw.
OUTSIDE = {"tt": (0.076, 0.92), "ss": (0.10, 0.886), "ff": (0.05, 0.949)}
# a case reads clk_out after done when it calibrates to the end on a running tap
READ_KINDS = ("trim", "extreme")
# these end on their first read when the calibration finds no clock, and run on to the end otherwise
EARLY_KINDS = ("stopped", "outside")
# a parked clk_out must sit within this share of vdd of a rail
RAIL = 0.1
# the deterministic offset case shifts the threshold of every instance of the comparator's even input device
# (the side's offset); with the input device a single instance, 20 mV at 50%
# input (tt, schematic, make dcc-offset, 562 s, with the earlier 127-code searches and one range leg): searches at
# -17 and +20, final tn 2, 0.663% of the period; not run since on the present cells
OFFSET_DEVICE = "Nie"

# din[6] first, dout[24] first, as vlnggen orders them
LOGIC_IN = ["tick", "both_high", "dec", "vss", "start", "rst_n", "clk"]
TN = [f"tn{bit}" for bit in range(5, -1, -1)]
TP = [f"tp{bit}" for bit in range(5, -1, -1)]
RES = [f"r{bit}" for bit in range(4, -1, -1)]
CONTROLS = ["rp", "rn", "swap", "cal_en", *TP, *TN, *RES]
STATUS = ["duty_high", "duty_low", "done", "busy"]
LOGIC_OUT = ["duty_high", "duty_low", "done", "busy", "cal_en", "swap", "rp", "rn", *TP, *TN, *RES]


def edge_time(edge, phase):
    return FIRST_EDGE + phase + edge * REF_PERIOD


def tap_source(vdd, duty, period):
    if duty <= 0 or duty >= 1:
        return f"vtap tap_src 0 {vdd if duty >= 1 else 0:g}"
    ramp, top = capped_pulse(duty, period, EDGE)
    return f"vtap tap_src 0 pulse(0 {vdd:g} 0 {ramp:g} {ramp:g} {top:g} {period:g})"


def sources(corner, duty, phase):
    vdd = corner["vdd"]
    period = 1 / (corner["params"]["n_div"] * 250e6)
    release = edge_time(0, phase) + REF_PERIOD / 2
    start_up, start_down = edge_time(START_EDGE - 1, phase) + REF_PERIOD / 2, edge_time(START_EDGE, phase) + REF_PERIOD / 2
    first = edge_time(0, phase)
    return [
        "* the supply ramps from zero, so the operating point has no latch or bias loop to solve",
        "vsup vdd 0 pwl(0 0 50p {vdd})",
        "vgnd vss 0 0",
        tap_source(vdd, duty, period),
        "rtap tap_src tap_r 100",
        "xtap1 vss vdd tap_r tap_b INVx1_ASAP7_75t_R",
        "xtap2 vss vdd tap_b tap INVx2_ASAP7_75t_R",
        f"vref ref_src 0 pulse(0 {vdd:g} {first - EDGE / 2:g} {EDGE:g} {EDGE:g} {REF_PERIOD / 2 - EDGE:g} {REF_PERIOD:g})",
        "rref ref_src refo 200",
        "ven en 0 {vdd}",
        f"vrst rst_src 0 pwl(0 0 {release:g} 0 {release + EDGE:g} {vdd:g})",
        f"vstart start_src 0 pwl(0 0 {start_up:g} 0 {start_up + EDGE:g} {vdd:g} {start_down:g} {vdd:g} {start_down + EDGE:g} 0)",
        "rrst rst_src rst_n 500",
        "rstart start_src start 500",
    ]


def logic_lines():
    inputs = " ".join(f"{name}_d" if name != "vss" else "low_d" for name in LOGIC_IN)
    analog_in = " ".join("refo" if name == "clk" else name for name in LOGIC_IN)
    lines = [
        f".model adc_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE:g} fall_delay={BRIDGE:g}",
        f".model dac_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={BRIDGE:g} t_fall={BRIDGE:g}",
        f".model inv_d d_inverter rise_delay={GATE:g} fall_delay={GATE:g}",
        f".model cal d_cosim simulation=\"{LIBRARY}\" delay={LOGIC:g}",
        f"abridge_in [{analog_in}] [{inputs}] adc_in",
        f"acal [{inputs}] [{' '.join(name + '_q' for name in LOGIC_OUT)}] cal",
        f"astatus [{' '.join(name + '_q' for name in STATUS)}] [{' '.join(STATUS)}] dac_out",
    ]
    # each control line leaves the logic inverted and is restored by a drawn inverter
    for name in CONTROLS:
        lines += [f"ainv_{name} {name}_q {name}_n inv_d", f"adac_{name} [{name}_n] [{name}_a] dac_out",
                  f"xdrv_{name} vdd vss {name}_a {name} drive"]
    return lines


def shifted(netlist_text, device, shift):
    """The netlist with no mismatch and a threshold shift of SHIFT volts on the instances of DEVICE alone (DEVICE,
    or DEVICE1, DEVICE2 and so on where it is drawn as parallel instances)."""
    pattern = re.compile(rf"^({re.escape(device)}\d*\s.*?)(\s*\$.*)?$", re.M)
    if not pattern.findall(netlist_text):
        raise spice.SimulationError(f"no device {device} in the comparator netlist")
    return pattern.sub(lambda match: f"{match.group(1)} delvtrand={shift:g}", netlist_text)


def circuit(corner, duty, phase, seed, offset=None):
    drive = [
        ".subckt drive vdd vss a y",
        "Np y a vdd vdd pmos_lvt l=20n nfin=2",
        "Nn y a vss vss nmos_lvt l=20n nfin=2",
        "Cw y vss {wire_cap}",
        ".ends drive",
    ]
    if offset is None:
        lines = [f"dcc calibration, input duty {duty:.0%}, mismatch seed {seed}", f".option seed={seed}"]
    else:
        lines = [f"dcc calibration, input duty {duty:.0%}, no mismatch, {offset * 1e3:g} mV on the comparator's {OFFSET_DEVICE}"]
    lines += spice.header_lines(corner)
    for line in spice.cell_netlist_lines(CELLS, kit=KIT):
        path = Path(line.split(None, 1)[1].strip().strip('"'))
        netlist_text = path.read_text()
        if offset is None:
            lines.append(spice.with_mismatch(netlist_text))
        elif "dcc_comparator" in path.name:
            lines.append(shifted(netlist_text, OFFSET_DEVICE, offset))
        else:
            lines.append(netlist_text)
    lines.append(spice.with_mismatch("\n".join(drive)) if offset is None else "\n".join(drive))
    lines += sources(corner, duty, phase)
    lines += [
        "xtuner vdd vss tap en " + " ".join(TN) + " " + " ".join(TP) + " rp rn tuned dcc_tuner",
        "xbuf vdd vss tuned clk_out outbuf",
        "* sampling switch of the track-and-hold",
        "cload clk_out vss {20f*cap_scale}",
        "xpg vdd vss clk_out refo cal_en swap decided even odd strobe clear dcc_pulsegen",
        "xdet vdd vss even odd vss " + " ".join(RES) + " strobe clear ve vo both_high dcc_detector",
        "xcmp vdd vss ve vo cal_en strobe dec tick decided dcc_comparator",
    ]
    lines += logic_lines()
    return lines


def pacer(windows):
    """A source on its own resistor with corners SPACING apart over each (start, stop, spacing) window."""
    corners = np.concatenate([np.arange(start, stop + spacing / 2, spacing) for start, stop, spacing in windows])
    points = [f"{time:.6e} {1e-3 * (index % 2):g}" for index, time in enumerate(corners)]
    lines = ["* its corners are breakpoints, which hold the time step down in these windows alone"]
    lines.append("vpace pace 0 pwl(0 0")
    lines += [f"+ {' '.join(points[index:index + 8])}" for index in range(0, len(points), 8)]
    lines += ["+ )", "rpace pace 0 1k"]
    return lines


def reads_clk_out(kind, last_edge):
    """A case reads clk_out after done when it runs to the end on a running tap."""
    return kind in READ_KINDS or (kind == "outside" and last_edge == DONE_EDGE)


def deck(corner, duty, phase, seed, max_step=MAX_STEP, kind="trim", last_edge=DONE_EDGE, offset=None):
    period = 1 / (corner["params"]["n_div"] * 250e6)
    done = edge_time(DONE_EDGE, phase)
    read = reads_clk_out(kind, last_edge)
    wait = STOPPED_WAIT if kind in EARLY_KINDS else DONE_WAIT
    stop = done + SETTLE + (READ_PERIODS + 0.5) * period if read else edge_time(last_edge, phase) + wait
    probes = ["v(refo)", "v(tap)", "v(clk_out)", "v(ve)", "v(vo)", "v(xcmp.ck)", "v(dec)", "v(both_high)", "v(tick)"]
    probes += [f"v({name})" for name in CONTROLS + STATUS]
    lines = circuit(corner, duty, phase, seed, offset)
    if max_step > READ_STEP:
        # the comparator regenerates 2.4 to 2.6 ns after each edge, where a larger step ended in "timestep too small"
        windows = [(edge_time(edge, phase) + start, edge_time(edge, phase) + stop, DECISION_STEP)
                   for edge in range(START_EDGE, DONE_EDGE if read else last_edge) for start, stop in (CONTROL, DECISION)]
        if read:
            windows.append((done + SETTLE - 2 * period, stop, READ_STEP))
        lines += pacer(windows)
    lines += [
        "* the operating point fails at -40 C on stack nodes left floating between off devices",
        ".options method=trap rshunt=1e9",
        TOLERANCES,
        f".tran 1p {stop:g} 0 {max_step:g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata trace.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_case(corner, duty, seed, phase, folder, max_step=MAX_STEP, kind="trim", offset=None):
    spice.ready_folder(folder)
    began = time.time()
    for last_edge in ([FIRST_READ_EDGE, DONE_EDGE] if kind in EARLY_KINDS else [DONE_EDGE]):
        for stale in ("trace.txt", "dcc.log"):
            (folder / stale).unlink(missing_ok=True)
        spice.run(deck(corner, duty, phase, seed, max_step, kind, last_edge, offset), folder, timeout=3600,
                  log_name="dcc")
        wave = spice.load_wrdata(folder / "trace.txt")
        level = corner["vdd"] / 2
        if kind not in EARLY_KINDS or len(crossings(wave["time"], wave["v(done)"], level, "rise")):
            break
    return analyse(corner, wave, phase, kind, duty), time.time() - began


def analyse(corner, wave, phase, kind="trim", duty=0.5):
    vdd = corner["vdd"]
    level = vdd / 2
    period = 1 / (corner["params"]["n_div"] * 250e6)
    time_axis = wave["time"]
    edges = [edge_time(edge, phase) for edge in range(DONE_EDGE + 1)]

    # a case that asks for a running duty fails on a stopped tap
    if kind != "stopped":
        running = time_axis >= edges[START_EDGE]
        tap_duty = running_duty(time_axis[running], wave["v(tap)"][running], level)

    # a calibration that found no clock ends early with its flags
    done_at = crossings(time_axis, wave["v(done)"], level, "rise")
    if len(done_at) != 1 or not edges[START_EDGE] < done_at[0] < edges[DONE_EDGE] + 1e-9:
        raise MeasureError(f"done rose at {done_at}, expected once by {edges[DONE_EDGE]:.3e} s")
    last = max(index for index, edge in enumerate(edges) if edge < done_at[0])
    trace = decode_trace(time_axis, {name: wave[f"v({name})"] for name in CONTROLS + STATUS + ["dec", "both_high"]},
                         edges[:last + 1], level)
    result = {"calibration": None, "cycles": last - START_EDGE, "duty_low": bool(trace[-1]["duty_low"]),
              "duty_high": bool(trace[-1]["duty_high"]), "pw_diff": np.nan, "setup": np.nan, "hold": np.nan,
              "tap_duty": np.nan, "clk_out_level": np.nan, "clk_out_duty": np.nan}
    if last == DONE_EDGE:
        result["calibration"] = Calibration.from_trace(trace, START_EDGE)
    if kind != "stopped":
        result["tap_duty"] = tap_duty

    # an early end parks the tuner, and clk_out is read once the coupling node has moved
    if kind == "stopped" or (kind == "outside" and last < DONE_EDGE):
        settled = time_axis >= time_axis[-1] - 0.3e-9
        result["clk_out_level"] = float(np.mean(wave["v(clk_out)"][settled])) / vdd
        parked = time_axis >= done_at[0] + STOPPED_WAIT / 2
        try:
            result["clk_out_duty"] = running_duty(time_axis[parked], wave["v(clk_out)"][parked], level)
        except MeasureError:
            pass
    if not reads_clk_out(kind, last):
        return result
    keep = time_axis >= edges[DONE_EDGE] + SETTLE
    result["pw_diff"] = pulse_width_difference(time_axis[keep], wave["v(clk_out)"][keep], level, period)
    if result["calibration"] is None:
        return result

    # every control steady around each comparator edge
    # cal_en rising fires the comparator once on reset caps; that edge decides nothing and is left out
    decisions = crossings(time_axis, wave["v(xcmp.ck)"], level, "rise")
    enabled = crossings(time_axis, wave["v(cal_en)"], level, "rise")
    decisions = np.array([edge for edge in decisions if edges[START_EDGE] < edge < edges[DONE_EDGE]
                          and not np.any((edge >= enabled) & (edge < enabled + 0.2e-9))])
    setups, holds = [], []
    for name in CONTROLS:
        changes = crossings(time_axis, wave[f"v({name})"], level, "both")
        setup, hold = control_margins(changes, decisions, time_axis[0])
        setups.append(setup)
        if np.isfinite(hold):
            holds.append(hold)
    result["setup"] = min(setups)
    result["hold"] = min(holds) if holds else np.nan
    return result


def report(tag, result, seconds):
    calibration = result["calibration"]
    if calibration is None:
        print(f"# {tag} ended after {result['cycles']} reference cycles with no clock to read, run {seconds:.0f} s")
    else:
        for step, (code, high) in enumerate(calibration.sar_log, start=1):
            print(f"# {tag} sar step {step}: r {code}, both_high {high}")
        print(f"# {tag} search codes {calibration.code_a} and {calibration.code_b}, applied {calibration.final}, "
              f"run {seconds:.0f} s")
        print(f"{tag}_code_a = {calibration.code_a}")
        print(f"{tag}_code_b = {calibration.code_b}")
        print(f"{tag}_r = {calibration.r}")
    print(f"{tag}_cycles = {result['cycles']}")
    print(f"{tag}_duty_low = {int(result['duty_low'])}")
    print(f"{tag}_duty_high = {int(result['duty_high'])}")
    if np.isfinite(result["tap_duty"]):
        print(f"{tag}_tap_duty_pct = {100 * result['tap_duty']:.2f}")
    if np.isfinite(result["clk_out_level"]):
        print(f"{tag}_clk_out_of_vdd = {result['clk_out_level']:.3f}")
    if np.isfinite(result["clk_out_duty"]):
        print(f"{tag}_clk_out_duty_pct = {100 * result['clk_out_duty']:.2f}")
    # an out-of-range case is read for its flags alone
    if np.isfinite(result["pw_diff"]):
        print(f"{tag}_pw_diff_signed_pct = {100 * result['pw_diff']:.3f}")
    if np.isfinite(result["setup"]):
        print(f"{tag}_control_setup_ns = {1e9 * result['setup']:.3f}")
        print(f"{tag}_control_hold_ns = {1e9 * result['hold']:.3f}")


def stopped_flagged(result):
    """A stopped tap: both flags, and clk_out held at a rail."""
    level = result["clk_out_level"]
    return bool(result["duty_low"] and result["duty_high"] and np.isfinite(level)
                and (level <= RAIL or level >= 1 - RAIL))


def outside_flagged(result, duty):
    """A running tap beyond the reach: the flag of its own side, alone or with the other one when no clock was found."""
    return bool(result["duty_low"] if duty < 0.5 else result["duty_high"])


def ensure_library():
    fault = corners.missing_build([LIBRARY], netlists=False)
    if fault:
        raise spice.SimulationError(fault)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.dcc", description=__doc__)
    corners.add_arguments(parser)
    parser.add_argument("--seed", default=None, help="one mismatch seed; default: seeds 1 to dcc_seeds")
    parser.add_argument("--seeds", type=int, default=None, help="mismatch seeds 1 to SEEDS in place of dcc_seeds")
    parser.add_argument("--duty", type=float, nargs="*", default=None)
    parser.add_argument("--beyond", action="store_true",
                        help="also run the inputs beyond the range: the stopped taps and the running taps beyond the reach")
    parser.add_argument("--running", action="store_true",
                        help="also run the running taps farthest from 50%%, one a side")
    parser.add_argument("--offset-mv", type=float, default=None,
                        help="no mismatch, this threshold shift on one comparator input device instead")
    parser.add_argument("--phases", type=int, default=1, help="reference phases over one clock period")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="largest time step in ps")
    parser.add_argument("--folder", default="dcc", help="run folder under build/runs outside signoff")
    corners.add_jobs(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    try:
        ensure_library()
    except spice.SimulationError as error:
        parser.error(error)
    corner = corners.resolve(args)
    under_signoff = corners.from_env() is not None
    offset = None if args.offset_mv is None else args.offset_mv * 1e-3
    if args.seed and args.seeds:
        parser.error("give --seed or --seeds, not both")
    if args.seeds is not None and args.seeds < 1:
        parser.error(f"--seeds {args.seeds}: give at least one seed")
    count = args.seeds or int(corner["params"]["dcc_seeds"])
    seeds = [corners.seed(args.seed)] if args.seed else list(range(1, count + 1))
    if offset is not None:
        seeds = seeds[:1]
    duties = tuple(args.duty) if args.duty is not None else DUTIES if offset is None else (0.5,)
    period = 1 / (corner["params"]["n_div"] * 250e6)
    phases = [index * period / args.phases for index in range(args.phases)]
    beyond = args.beyond or under_signoff

    cases = [(duty, seed, phase, "trim") for seed in seeds for duty in duties for phase in phases]
    if args.running:
        cases += [(duty, seeds[0], phases[0], "extreme") for duty in EXTREMES[corner["name"]]]
    if beyond:
        cases += [(duty, seeds[0], phases[0], "stopped") for duty in STOPPED]
        cases += [(duty, seeds[0], phases[0], "outside") for duty in OUTSIDE[corner["name"]]]
    base = spice.run_folder(args.folder, corner["name"])
    prefix = "" if offset is None else f"offset{args.offset_mv:g}mv_"
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {
                case: pool.submit(run_case, corner, case[0], case[1], case[2],
                                  base / f"{prefix}{case[3]}_d{round(100 * case[0])}_s{case[1]}_p{index}",
                                  args.max_step * 1e-12, kind=case[3], offset=offset)
                for index, case in enumerate(cases)
            }
            results = {case: future.result() for case, future in futures.items()}
    except (spice.SimulationError, MeasureError, subprocess.SubprocessError) as error:
        return corners.failed("dcc", error)

    false_flags = 0
    for case in cases:
        duty, seed, phase, kind = case
        result, seconds = results[case]
        if kind == "trim":
            tag = prefix + f"d{round(100 * duty)}_s{seed}"
        elif kind == "outside":
            tag = prefix + f"outside_{'low' if duty < 0.5 else 'high'}"
        else:
            tag = prefix + f"{kind}_d{round(100 * duty)}"
        tag += f"_p{round(phase * 1e12)}ps" if args.phases > 1 else ""
        report(tag, result, seconds)
        if kind == "trim":
            print(f"pw_diff_pct = {100 * abs(result['pw_diff']):.3f}")
            false_flags += int(result["duty_low"] or result["duty_high"])
    if duties:
        print(f"flag_in_range = {false_flags}")
        trims = [results[case][0] for case in cases if case[3] == "trim"]
        calibrations = [result["calibration"] for result in trims if result["calibration"] is not None]
        try:
            reach = search_reach([(cal.code_a, cal.code_b, cal.final) for cal in calibrations])
        except MeasureError as error:
            return corners.failed("dcc", error)
        for key, value in reach.items():
            print(f"{key} = {value:.1f}" if isinstance(value, float) else f"{key} = {value}")
        signed = [100 * result["pw_diff"] for result in trims]
        if not np.all(np.isfinite(signed)):
            return corners.failed("dcc", "a calibration in range left no pulse-width difference to read")
        print(f"pw_diff_signed_mean_pct = {np.mean(signed):.3f}")
        print(f"pw_diff_positive_cases = {sum(value > 0 for value in signed)}")
        print(f"trim_cases = {len(signed)}")
    if args.running:
        extremes = [results[case][0] for case in cases if case[3] == "extreme"]
        print(f"extreme_flags = {sum(int(result['duty_low'] or result['duty_high']) for result in extremes)}")
        print(f"extreme_pw_diff_pct = {max(100 * abs(result['pw_diff']) for result in extremes):.3f}")
    if beyond:
        stopped = all(stopped_flagged(results[case][0]) for case in cases if case[3] == "stopped")
        outside = all(outside_flagged(results[case][0], case[0]) for case in cases if case[3] == "outside")
        print(f"flag_beyond_range = {int(stopped and outside)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
