import argparse
import re
import sys
import time as clock_time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import dcc
from benches.cells import dcc_pulsegen as bench
from benches.cells import bbpd
from iwadcc import corners, spice
from iwadcc.measure import MeasureError, crossings

STEP = 2e-3
COMMON = 0.55
EDGES = (1.0e-9, 2.5e-9, 4.0e-9, 5.5e-9)
SIGNS = (1, -1, -1, 1)
SMALL = 0.1e-3
SMALL_SIGNS = (1, -1, 1)

# offset search: one deck a sample, the one without mismatch and seeds 1 to 8, 110 s for all nine at 4 jobs (ff)
OFFSET_SEEDS = 8
# caps' common mode after the resistance SAR, as a share of vdd (dcc_detector cell bench, middle of its 45% and
# 55% windows at its SAR codes)
OFFSET_COMMON = {"tt": 0.543, "ss": 0.560, "ff": 0.521}
# each cap is held through this much, about 0.26 ns with its 250 fF, so it floats over a decision and has
# settled to 2e-4 of a new split by the next one
OFFSET_HOLD = 1e3
OFFSET_FIRST = 0.5e-9
OFFSET_PERIOD = 2.5e-9
OFFSET_WIDTH = 0.35e-9
OFFSET_EDGE = 15e-12
SPLIT_AHEAD = 30e-12
DECISION_READ = 0.3e-9
# the search starts at +-RANGE and closes once its bracket is narrower than RESOLUTION
OFFSET_RANGE = 64e-3
OFFSET_RESOLUTION = 50e-6
OFFSET_TESTS = 24
# a forced previous decision is made this far outside the bracket
PREPARE_MARGIN = 20e-3
# 1 ps steps over the supply ramp, each decision and each strobe fall, MAX_STEP while the caps settle; 10 ps
# steps ended in "timestep too small" across the strobe's fall (tt) and in the ramp (ss, seed 2)
OFFSET_RAMP = 0.1e-9
OFFSET_FINE = ((-40e-12, 200e-12), (OFFSET_WIDTH - 20e-12, OFFSET_WIDTH + 100e-12))
OFFSET_STEP = 1e-12
OFFSET_MAX_STEP = 10e-12
OFFSET_DONE = "comparator offset deck finished"
OFFSET_ROW = re.compile(r"^(test|prepare) (\d+) (\S+) (\S+)$", re.M)
OFFSET_PROBES = ["ve", "vo", "dec", "strobe", "xcmp.ck", "decided"]


def stimulus():
    """ve and vo step to +-STEP/2 about COMMON*vdd ahead of each strobe edge, through the caps' own 250 fF."""
    points_e, points_o = [], []
    for edge, sign in zip(EDGES, SIGNS):
        start = edge - 0.6e-9
        for time in (start, start + 20e-12):
            settled = time > start
            points_e.append((time, sign * STEP / 2 if settled else 0.0))
            points_o.append((time, -sign * STEP / 2 if settled else 0.0))

    def source(points):
        body = " ".join(f"{t * 1e12:.1f}p {{{COMMON}*vdd+{v:g}}}" for t, v in [(0.0, 0.0)] + points)
        return f"pwl({body})"

    strobe = " ".join(
        f"{(edge + shift) * 1e12:.1f}p {{{level}*vdd}}"
        for edge in EDGES
        for shift, level in ((-10e-12, 0), (0, 1), (0.6e-9, 1), (0.61e-9, 0))
    )
    return [
        "vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        f"vve ve_src 0 {source(points_e)}",
        "rve ve_src ve 1k",
        "cve ve vss {250f*cap_scale}",
        f"vvo vo_src 0 {source(points_o)}",
        "rvo vo_src vo 1k",
        "cvo vo vss {250f*cap_scale}",
        "ven cal_en 0 {vdd}",
        f"vst st_src 0 pwl(0 0 {strobe})",
        "rst st_src strobe 500",
        "xcmp vdd vss ve vo cal_en strobe dec tick decided dcc_comparator",
        "xld vss vdd dec dec_load INVx1_ASAP7_75t_R",
        "xlt vss vdd tick tick_load INVx1_ASAP7_75t_R",
        "xls vss vdd strobe strobe_load INVx1_ASAP7_75t_R",
    ]


def clear_stimulus(frequency):
    """Pulse generator, detector and comparator as in the corrector, with every resistor finger off and the caps
    held at COMMON*vdd +-SMALL/2 through 4 kOhm (about 1 ns with the caps), so the clear runs against them."""
    def held(factor):
        points, last = [f"0 {{{COMMON}*vdd}}"], 0.0
        for cycle, sign in enumerate(SMALL_SIGNS):
            change = cycle * bench.REF_PERIOD + 0.5e-9
            points += [f"{change * 1e12:.0f}p {{{COMMON}*vdd+{last:g}}}",
                       f"{(change + 20e-12) * 1e12:.0f}p {{{COMMON}*vdd+{factor * sign * SMALL / 2:g}}}"]
            last = factor * sign * SMALL / 2
        return f"pwl({' '.join(points)})"

    return bench.stimulus(frequency, len(SMALL_SIGNS), 1, code=(0, 0, 0, 0, 0)) + bench.instances() + [
        f"vpe pe_src 0 {held(1)}",
        "rpe pe_src ve 4k",
        f"vpo po_src 0 {held(-1)}",
        "rpo po_src vo 4k",
    ]


def small_decisions(corner, folder):
    """Each window's sign, decision, time from the comparator clock to decided, and from decided to the clear."""
    frequency = corner["params"]["n_div"] * 250e6
    text = bench.deck(corner, f"dcc_comparator, +-{SMALL * 1e3:g} mV with the clear running", clear_stimulus(frequency),
                      len(SMALL_SIGNS) * bench.REF_PERIOD + 0.5e-9,
                      ["v(dec)", "v(xcmp.ck)", "v(decided)", "v(clear)", "v(ve)", "v(vo)"], "small.txt", folder)
    spice.run(text, folder, timeout=600, log_name="small")
    wave = spice.load_wrdata(folder / "small.txt")
    time = wave["time"]
    level = corner["vdd"] / 2
    # the comparator also fires as cal_en rises, on reset caps, before the first window
    clocks = [clock for clock in crossings(time, wave["v(xcmp.ck)"], level, "rise") if clock > 1e-9]
    if len(clocks) != len(SMALL_SIGNS):
        raise MeasureError(f"{len(clocks)} comparator clock edges, {len(SMALL_SIGNS)} expected")
    decided = crossings(time, wave["v(decided)"], level, "rise")
    clears = crossings(time, wave["v(clear)"], level, "rise")
    rows = []
    for clock, sign in zip(clocks, SMALL_SIGNS):
        before = np.searchsorted(time, clock - 2e-12)
        split = wave["v(ve)"][before] - wave["v(vo)"][before]
        done = decided[(decided > clock) & (decided < clock + 1e-9)]
        clear = clears[(clears > clock) & (clears < clock + 1e-9)]
        if not len(done) or not len(clear):
            raise MeasureError(f"no decision or no clear within 1 ns of the clock at {clock:.3e} s")
        settled = wave["v(dec)"][np.searchsorted(time, clock + 0.9e-9)] > level
        rows.append({"split": split, "right": settled == (sign > 0), "decision": done[0] - clock,
                     "clear_after": clear[0] - done[0]})
    return rows


def strobe_stage():
    """The pulse generator's strobe output as a subcircuit: its 1-fin inverter and pass gate (held on here)
    ahead of the 2-fin output inverter, and the delay line that the strobe drives toward the clear gate."""
    return [
        ".subckt strobe_stage vdd vss a y",
        "Nsfp b a vdd vdd pmos_lvt l=20n nfin=1",
        "Nsfn b a vss vss nmos_lvt l=20n nfin=1",
        "Ntgn c vdd b vss nmos_lvt l=20n nfin=1",
        "Ntgp c vss b vdd pmos_lvt l=20n nfin=1",
        "Nsdp y c vdd vdd pmos_lvt l=20n nfin=2",
        "Nsdn y c vss vss nmos_lvt l=20n nfin=2",
        "Rdl y y_d {20k*res_scale}",
        "Cdl y_d vss {12f*cap_scale}",
        "Cwb b vss {wire_cap}",
        "Cwc c vss {wire_cap}",
        "Cwy y vss {wire_cap}",
        "Cwd y_d vss {wire_cap}",
        ".ends strobe_stage",
        "* the clear gate's inputs, which decided drives in the pulse generator",
        ".subckt clear_gate_load vdd vss a",
        "Np y a vdd vdd pmos_lvt l=20n nfin=1",
        "Nn y a vss vss nmos_lvt l=20n nfin=2",
        "Cwy y vss {wire_cap}",
        ".ends clear_gate_load",
    ]


def window_time(index):
    """Strobe rise of window INDEX; window 0 makes the first decision, on +RANGE."""
    return OFFSET_FIRST + index * OFFSET_PERIOD


def offset_circuit(corner, seed=None, shift=None):
    """Comparator with the detector as its input network (every finger off, no pulses, clear low), the caps held
    about the common mode by v(split) through OFFSET_HOLD, and the strobe from a copy of the pulse generator's
    output stage. SEED draws mismatch on every transistor, SHIFT (device, volts) moves one comparator device."""
    vdd = corner["vdd"]
    # the common mode follows the supply's ramp, so the operating point needs no gmin stepping
    share = OFFSET_COMMON[corner["process"]]
    if seed is None:
        lines = ["dcc_comparator offset, no mismatch" + (f", {shift[1] * 1e3:g} mV on {shift[0]}" if shift else "")]
    else:
        # ngspice takes the first seed option it reads, so this one goes ahead of the corner header
        lines = [f"dcc_comparator offset, mismatch seed {seed}", f".option seed={seed}"]
    lines += spice.header_lines(corner)
    for line in spice.cell_netlist_lines(["dcc_comparator", "dcc_detector"], kit=["INVx1_ASAP7_75t_R"]):
        netlist = Path(line.split(None, 1)[1].strip().strip('"')).read_text()
        if seed is not None:
            netlist = spice.with_mismatch(netlist)
        elif shift and "dcc_comparator" in line:
            netlist = dcc.shifted(netlist, *shift)
        lines.append(netlist)
    # the bench's stand-ins draw no mismatch, so the cells' draws do not depend on them
    lines += strobe_stage()
    edge = OFFSET_EDGE * 1e12
    high = (OFFSET_WIDTH - OFFSET_EDGE) * 1e12
    lines += [
        "* the supply ramps from zero, so the latches need no operating point",
        f"vsup vdd 0 pwl(0 0 50p {vdd:g})",
        "vgnd vss 0 0",
        "xcmp vdd vss ve vo cal_en strobe dec tick decided dcc_comparator",
        "xst vdd vss st_a strobe strobe_stage",
        "vsplit split 0 dc 0",
        f"bve ve_src 0 v = {share:g} * v(vdd) + 0.5 * v(split)",
        f"bvo vo_src 0 v = {share:g} * v(vdd) - 0.5 * v(split)",
        f"rve ve_src ve {OFFSET_HOLD:g}",
        f"rvo vo_src vo {OFFSET_HOLD:g}",
        f"vst st_src 0 pulse(0 {vdd:g} {OFFSET_FIRST * 1e12:.1f}p {edge:.1f}p {edge:.1f}p {high:.1f}p "
        f"{OFFSET_PERIOD * 1e12:.1f}p)",
        "rst st_src st_a 500",
        "ven en_src 0 {vdd}",
        "ren en_src cal_en 500",
        "vclear clear_src 0 0",
        "rclear clear_src clear 500",
        "vpulse pulse_src 0 0",
        "reven pulse_src even 500",
        "rodd pulse_src odd 500",
        *[f"rr{bit} pulse_src r{bit} 500" for bit in range(5)],
        "xdet vdd vss even odd vss r4 r3 r2 r1 r0 strobe clear ve vo both_high dcc_detector",
        "xld vss vdd dec dec_load INVx1_ASAP7_75t_R",
        "xlb vss vdd both_high both_load INVx1_ASAP7_75t_R",
        "xlt vss vdd tick tick_load INVx1_ASAP7_75t_R",
        "xlc vdd vss decided clear_gate_load",
    ]
    windows = 1 + OFFSET_TESTS * 2
    lines += dcc.pacer([(0.0, OFFSET_RAMP, OFFSET_STEP)] + [
        (window_time(index) + start, window_time(index) + stop, OFFSET_STEP)
        for index in range(windows) for start, stop in OFFSET_FINE])
    lines += ["* the operating point fails at -40 C on stack nodes left floating between off devices",
              ".options method=trap rshunt=1e9"]
    return lines, window_time(windows)


def _pause(at):
    return [f"let pause = {at}", 'set pause = "$&pause"', "stop when time = $pause", "resume"]


def _window(kind, target, vdd):
    """One decision on v(split) = TARGET (a control expression): the split is set at the last read, read
    SPLIT_AHEAD before the strobe and the decision DECISION_READ after it."""
    return [
        f"let target = {target}",
        'set target = "$&target"',
        "alter vsplit dc = $target",
        "let k = k + 1",
        *_pause(f"{OFFSET_FIRST:g} + k * {OFFSET_PERIOD:g} - {SPLIT_AHEAD:g}"),
        "let split = v(ve)[length(time) - 1] - v(vo)[length(time) - 1]",
        *_pause(f"{OFFSET_FIRST:g} + k * {OFFSET_PERIOD:g} + {DECISION_READ:g}"),
        "let level = v(dec)[length(time) - 1]",
        "let called = 0",
        f"if level > {vdd / 2:g}",
        "let called = 1",
        "end",
        f'echo "{kind} $&k $&split $&called"',
    ]


def search_lines(corner, stop, previous="free"):
    """Bisection of v(split) from +-OFFSET_RANGE until the splits decided low and high lie within
    OFFSET_RESOLUTION. A bracket end counts as seen once a measured decision has moved it, and a bracket that
    closes with one end unseen is widened by 2 OFFSET_RANGE on that side. PREVIOUS high or low makes a decision
    of that sign ahead of every test, PREPARE_MARGIN outside the bracket; free leaves the last test's."""
    vdd = corner["vdd"]
    lines = [
        ".control",
        "save " + " ".join(f"v({probe})" for probe in OFFSET_PROBES),
        f"alter vsplit dc = {OFFSET_RANGE:g}",
        "let k = 0",
        f"stop when time = {OFFSET_FIRST + DECISION_READ:g}",
        f"tran 1p {stop:g} 0 {OFFSET_MAX_STEP:g}",
        f"let low = {-OFFSET_RANGE:g}",
        f"let high = {OFFSET_RANGE:g}",
        "let seen_low = 0",
        "let seen_high = 0",
        "let tests = 0",
        "let open = 1",
        "while open > 0",
    ]
    if previous == "high":
        lines += _window("prepare", f"high + {PREPARE_MARGIN:g}", vdd)
    elif previous == "low":
        lines += _window("prepare", f"low - {PREPARE_MARGIN:g}", vdd)
    lines += _window("test", "(low + high) / 2", vdd)
    lines += [
        "let tests = tests + 1",
        "if called > 0",
        "if split < high",
        "let high = split",
        "let seen_high = 1",
        "end",
        "else",
        "if split > low",
        "let low = split",
        "let seen_low = 1",
        "end",
        "end",
        f"if high - low < {OFFSET_RESOLUTION:g}",
        "if seen_low * seen_high > 0",
        "let open = 0",
        "else",
        "if seen_low > 0",
        f"let high = high + {2 * OFFSET_RANGE:g}",
        "else",
        f"let low = low - {2 * OFFSET_RANGE:g}",
        "end",
        "end",
        "end",
        f"if tests > {OFFSET_TESTS - 1}",
        "let open = 0",
        "end",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata offset.txt " + " ".join(f"v({probe})" for probe in OFFSET_PROBES),
        f"echo {OFFSET_DONE}",
        ".endc",
        ".end",
    ]
    return lines


def offset_deck(corner, seed=None, previous="free", shift=None):
    lines, stop = offset_circuit(corner, seed, shift)
    return "\n".join(lines + search_lines(corner, stop, previous)) + "\n"


def offset_rows(log):
    """The (kind, window, split, called) rows that the search echoed, in window order."""
    if OFFSET_DONE not in log:
        raise MeasureError("the offset search did not finish")
    try:
        rows = [(kind, int(window), float(split), float(called)) for kind, window, split, called
                in OFFSET_ROW.findall(log)]
    except ValueError as error:
        raise MeasureError(f"a garbled echo of the offset search: {error}") from error
    if not rows:
        raise MeasureError("the offset search echoed no decision")
    if [window for _, window, _, _ in rows] != list(range(1, len(rows) + 1)):
        raise MeasureError("the offset search skipped or repeated a window")
    if any(called not in (0.0, 1.0) or not np.isfinite(split) for _, _, split, called in rows):
        raise MeasureError("a decision was echoed as neither 0 nor 1, or a split as no number")
    return [(kind, window, split, int(called)) for kind, window, split, called in rows]


def offset_calls(rows, wave, vdd, previous="free"):
    """The (split, decided high) of every test, each checked on the waveform: one comparator clock
    in its window, the split at SPLIT_AHEAD before the strobe as echoed, dec at a logic level and as
    echoed, and every forced previous decision of the sign asked for."""
    time = wave["time"]
    clocks = crossings(time, wave["v(xcmp.ck)"], vdd / 2, "rise")
    split_wave = wave["v(ve)"] - wave["v(vo)"]
    calls = []
    for kind, window, split, called in rows:
        start = window_time(window)
        if start + DECISION_READ > time[-1] + 1e-13:
            raise MeasureError(f"window {window}: the waveform ends before its decision")
        inside = clocks[(clocks > start - SPLIT_AHEAD) & (clocks < start + DECISION_READ)]
        if len(inside) != 1:
            raise MeasureError(f"window {window}: {len(inside)} comparator clocks")
        measured = float(np.interp(start - SPLIT_AHEAD, time, split_wave))
        if abs(measured - split) > 1e-6:
            raise MeasureError(f"window {window}: split echoed {split * 1e3:.4f} mV, measured {measured * 1e3:.4f} mV")
        level = float(np.interp(start + DECISION_READ, time, wave["v(dec)"]))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"window {window}: dec at {level * 1e3:.0f} mV is no logic level")
        if (level > vdd / 2) != bool(called):
            raise MeasureError(f"window {window}: dec echoed {called} and read {int(level > vdd / 2)}")
        if kind == "prepare":
            if called != int(previous == "high"):
                raise MeasureError(f"window {window}: the forced previous decision came out {called}")
        else:
            calls.append((split, bool(called)))
    if not calls:
        raise MeasureError("no test window")
    return calls


def flip_point(calls, widest=2 * OFFSET_RESOLUTION):
    """ve - vo midway between the highest split decided low and the lowest decided high, from CALLS
    [(split, decided high), ...]."""
    low = [split for split, high in calls if not high]
    high = [split for split, high in calls if high]
    if not low or not high:
        raise MeasureError("the search never saw both decisions")
    if max(low) >= min(high):
        raise MeasureError(f"{min(high) * 1e3:.4f} mV was decided high below {max(low) * 1e3:.4f} mV decided low")
    if min(high) - max(low) > widest:
        raise MeasureError(f"the search ended {(min(high) - max(low)) * 1e3:.4f} mV wide")
    return (max(low) + min(high)) / 2


def offset_sample(corner, folder, seed=None, previous="free", shift=None):
    """Input-referred offset of one sample in volts, its test count and the run time."""
    began = clock_time.time()
    spice.ready_folder(folder)
    (folder / "offset.txt").unlink(missing_ok=True)
    log = bbpd.run(offset_deck(corner, seed, previous, shift), folder, timeout=1800, log_name="offset",
                   done=OFFSET_DONE)
    rows = offset_rows(log)
    calls = offset_calls(rows, spice.load_wrdata(folder / "offset.txt"), corner["vdd"], previous)
    return {"offset": flip_point(calls), "tests": len(calls), "seconds": clock_time.time() - began}


def offset_figures(offsets):
    """Mean, rms and largest magnitude of the seeds' offsets."""
    values = np.asarray(offsets, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite offset to summarise")
    return {"mean": float(values.mean()), "rms": float(np.sqrt(np.mean(values ** 2))),
            "largest": float(np.max(np.abs(values)))}


def run_offsets(corner, folder, seeds, previous, jobs, shift=None):
    samples = [None] + list(range(1, seeds + 1)) if shift is None else [None]
    names = {seed: "systematic" if seed is None else f"seed{seed}" for seed in samples}
    if shift is not None:
        names[None] = f"shift_{shift[0].lower()}"
    if previous != "free":
        names = {seed: f"{name}_after_{previous}" for seed, name in names.items()}

    def one(seed):
        return seed, offset_sample(corner, folder / names[seed], seed, previous, shift)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, samples)), names


def main_offset(corner, args):
    folder = spice.run_folder("dcc_comparator_offset", corner["name"])
    began = clock_time.time()
    shift = None
    if args.shift:
        device, _, volts = args.shift.partition("=")
        shift = (device, float(volts) * 1e-3)
    results, names = run_offsets(corner, folder, args.seeds, args.previous, args.jobs, shift)
    print(f"# common mode {OFFSET_COMMON[corner['process']]:g} of vdd, previous decision {args.previous}")
    for seed, result in results.items():
        print(f"# {names[seed]}: {result['tests']} tests, {result['seconds']:.0f} s")
        print(f"offset_{names[seed]}_mv = {1e3 * result['offset']:.3f}")
    seeded = [result["offset"] for seed, result in results.items() if seed is not None]
    if seeded:
        figures = offset_figures(seeded)
        print(f"offset_mean_mv = {1e3 * figures['mean']:.3f}")
        print(f"offset_rms_mv = {1e3 * figures['rms']:.3f}")
        print(f"offset_largest_mv = {1e3 * figures['largest']:.3f}")
    print(f"dcc_comparator offset: {len(results)} samples in {clock_time.time() - began:.0f} s", file=sys.stderr)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.dcc_comparator", description=__doc__)
    corners.add_arguments(parser)
    corners.add_jobs(parser)
    parser.add_argument("--case", choices=("timing", "offset"), default="timing",
                        help="decision timing (default), or the input-referred offset by bisection")
    parser.add_argument("--seeds", type=int, default=OFFSET_SEEDS, help="mismatch seeds 1 to SEEDS after the "
                        "sample without mismatch (offset case)")
    parser.add_argument("--previous", choices=("free", "high", "low"), default="free",
                        help="a forced previous decision ahead of every test (offset case)")
    parser.add_argument("--shift", default=None, metavar="DEVICE=MV",
                        help="no mismatch, a threshold shift on one comparator device (offset case)")
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    if args.case == "offset":
        try:
            return main_offset(corner, args)
        except (spice.SimulationError, MeasureError, ValueError) as error:
            return corners.failed("cells.dcc_comparator", error)
    folder = spice.run_folder("dcc_comparator", corner["name"])
    try:
        text = bench.deck(
            corner,
            "dcc_comparator, +-2 mV decisions",
            stimulus(),
            EDGES[-1] + 0.5e-9,
            ["v(dec)", "v(strobe)", "v(xcmp.ck)", "v(xcmp.oe)", "v(xcmp.oo)", "v(tick)"],
            "comparator.txt",
            folder,
            cells=["dcc_comparator"],
        )
        spice.run(text, folder, timeout=300, log_name="comparator")
        wave = spice.load_wrdata(folder / "comparator.txt")
        time = wave["time"]
        level = corner["vdd"] / 2
        clocks = crossings(time, wave["v(xcmp.ck)"], level, "rise")
        if len(clocks) != len(EDGES):
            raise MeasureError(f"{len(clocks)} comparator clock edges, {len(EDGES)} expected")
        right = 0
        slowest = 0.0
        for clock, sign in zip(clocks, SIGNS):
            window = (time > clock) & (time < clock + 0.4e-9)
            loser = wave["v(xcmp.oe)"] if sign > 0 else wave["v(xcmp.oo)"]
            fall = crossings(time[window], loser[window], level, "fall")
            slowest = max(slowest, fall[0] - clock if len(fall) else np.inf)
            settled = wave["v(dec)"][np.searchsorted(time, clock + 0.3e-9)] > level
            right += int(settled == (sign > 0))
        print(f"decisions = {len(SIGNS)}")
        print(f"right_decisions = {right}")
        print(f"decision_time_2mv_ps = {1e12 * slowest:.1f}")
        print(f"tick_flips = {len(crossings(time, wave['v(tick)'], level, 'both'))}")

        rows = small_decisions(corner, folder)
        for row in rows:
            print(f"# {1e3 * row['split']:+.3f} mV at the clock: right {int(row['right'])}, decided after "
                  f"{1e12 * row['decision']:.1f} ps, clear {1e12 * row['clear_after']:.1f} ps later")
        print(f"right_decisions_0p1mv = {sum(row['right'] for row in rows)}")
        print(f"decisions_0p1mv = {len(rows)}")
        print(f"decision_time_0p1mv_ps = {1e12 * max(row['decision'] for row in rows):.1f}")
        print(f"clear_after_decision_min_ps = {1e12 * min(row['clear_after'] for row in rows):.1f}")
        print(f"split_0p1mv_min_uv = {1e6 * min(abs(row['split']) for row in rows):.1f}")
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.dcc_comparator", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
