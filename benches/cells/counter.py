# with --jobs 2 about 8 minutes at tt, 9.5 at ss and 5 at ff: each N takes 15 to 30 s from reset and
# 1.3 to 3.3 minutes for its 128 starts
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
import time as clock_time

import numpy as np

from iwadcc import corners, spice
from iwadcc.divider import (SELECT, STATE_BITS, STATE_COUNT, clock_pwl, count_after, counter_next, edges_between,
                            pwl_text, run_label, start_summary)
from iwadcc.measure import MeasureError, crossings

FREQUENCY = 6.8e9
RESET_CYCLES = 16
PERIODS = 4
WATCHED = ["d0"] + [f"q{i}" for i in range(7)]
KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
CELLS = ["div2", "counter", "divout"]

# all-state starts: input clock cycles, and the state read this long before a counter clock edge
START_EDGES = 4
READ_AHEAD = 10e-12

# the operating point that holds the start states grows faster than the deck, so starts run in small groups.
# A group that finds no operating point or first time step with one set of solver options is run again
# with the next: at tt one group at N = 26 needed the shunts, and at ss another failed with them
GROUP = 8
SOLVER_OPTIONS = ["klu rshunt=1e10", "klu", "klu rshunt=1e8"]


def state_node(prefix, name):
    """A counter node inside the divider instance PREFIX. q3 is the counter's output port, so it is
    named in the divider."""
    return f"{prefix}.{name}" if name == "q3" else f"{prefix}.xcounter.{name}"


def common_lines(corner, title):
    lines = [title, *spice.header_lines(corner)]
    lines += spice.cell_netlist_lines(CELLS, kit=KIT)
    lines += [f".include {spice.SPICE_DIR / 'divider.sp'}", "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    return lines


def static_lines(name, level):
    return [f"v{name} {name}_source 0 {level:g}", f"r{name} {name}_source {name} 100"]


def driver_lines(suffix):
    return [
        f"rsource{suffix} source drive{suffix} 100",
        f"xdrive1{suffix} vss vdd drive{suffix} clkb{suffix} INVx1_ASAP7_75t_R",
        f"xdrive2{suffix} vss vdd clkb{suffix} clk{suffix} INVx2_ASAP7_75t_R",
        f"cdrive{suffix} drive{suffix} vss {{wire_cap}}",
        f"cclkb{suffix} clkb{suffix} vss {{wire_cap}}",
    ]


def count_record(n_div):
    return f"counter_n{n_div}.dat"


def count_deck(corner, n_div):
    vdd = corner["vdd"]
    # the first div edge comes a whole divider period after the release, and PERIODS whole periods follow it
    cycles = RESET_CYCLES + 12 + (PERIODS + 1) * n_div
    points, end = clock_pwl([(FREQUENCY, cycles)], vdd, 12e-12, start=50e-12)
    release = 50e-12 + (RESET_CYCLES + 0.25) / FREQUENCY
    nsel1, nsel0 = SELECT[n_div]
    lines = common_lines(corner, f"counter cell bench, N = {n_div} from reset")
    lines += [f"vsource source 0 pwl({pwl_text(points)})", *driver_lines("")]
    lines += [f"vreset reset 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd:g})", "rreset reset rst_n 100"]
    lines += static_lines("nsel1", nsel1 * vdd) + static_lines("nsel0", nsel0 * vdd)
    lines += [
        "xdivider vdd vss clk nsel1 nsel0 rst_n div divb divider",
        "xload1 vss vdd div load1 INVx2_ASAP7_75t_R",
        "xload2 vss vdd divb load2 INVx2_ASAP7_75t_R",
        ".options method=trap",
        f".tran 1p {end:.4e} 0 3p uic",
    ]
    # the dynamic nodes leave no operating point at some corners, so the run starts from an arbitrary
    # state that reset clears
    state = " ".join(f"v({state_node('xdivider', f'q{i}')})=0" for i in range(7))
    lines.append(f".ic v(xdivider.xdiv2.toggle)=0 {state}")
    inner = " ".join(f"v({state_node('xdivider', node)})" for node in WATCHED)
    lines += [".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {count_record(n_div)} v(clk) v(xdivider.half) v(rst_n) v(div) v(divb) {inner}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def count_measure(data, vdd, n_div):
    time = data["time"]
    clock = crossings(time, data["v(clk)"], vdd / 2, "rise")
    half = crossings(time, data["v(xdivider.half)"], vdd / 2, "rise")
    div = crossings(time, data["v(div)"], vdd / 2, "rise")
    release_time = crossings(time, data["v(rst_n)"], vdd / 2, "rise")[0]
    div = div[div > release_time]
    if len(div) < PERIODS + 1:
        raise MeasureError(f"{len(div)} div rising edges after release, {PERIODS + 1} needed")
    counts = edges_between(clock, div)
    figures = {
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "first_div_after_release_half_cycles": count_after(release_time, half, div[0]),
    }

    # last transition of the state and feedback after each counter clock edge
    settle = []
    steady = half[(half > release_time) & (half < time[-1] - 1 / FREQUENCY)]
    for node in WATCHED:
        edges = crossings(time, data[f"v({state_node('xdivider', node)})"], vdd / 2, "both")
        for start, stop in zip(steady[:-1], steady[1:]):
            inside = edges[(edges > start) & (edges <= stop)]
            if len(inside):
                settle.append(inside[-1] - start)
    if not settle:
        raise MeasureError("the counter's state never moved after release")
    figures["settle_ps"] = max(settle) * 1e12
    div_wave = data["v(div)"][time > div[0]]
    divb_wave = data["v(divb)"][time > div[0]]
    figures["div_swing_pct"] = 100 * min(div_wave.max() - div_wave.min(),
                                         divb_wave.max() - divb_wave.min()) / vdd
    return figures


def start_nodes(state, n_div, vdd, suffix):
    """Node levels of a divider held in STATE with its clock low: flops precharged, each output stack
    node at its output level, so that the outputs hold until the first edge."""
    nsel1, nsel0 = SELECT[n_div]
    q = [(state >> i) & 1 for i in range(STATE_BITS)]
    d0 = 1 - (counter_next(state, n_div) & 1)
    counter = {"d0": d0, "latch0": 1 - d0, "q4b": 1 - q[4], "q6b": 1 - q[6],
               "nsel1b": 1 - nsel1, "nsel0b": 1 - nsel0, "sel13": nsel1, "sel12": nsel0, "rst": 0}
    for i in range(STATE_BITS):
        counter.update({f"q{i}": q[i], f"q{i}_down": q[i], f"eval{i}": 1, f"eval{i}_down": 0})
        if i:
            counter[f"latch{i}"] = 1 - q[i - 1]
    nodes = [(state_node(f"xd{suffix[1:]}", name), vdd * level) for name, level in counter.items()]
    div2 = {"toggle": 0, "first": 1, "first_up": 1, "second": 1, "second_down": 0, "toggle_down": 0}
    nodes += [(f"xd{suffix[1:]}.xdiv2.{name}", vdd * level) for name, level in div2.items()]
    nodes += [(f"xd{suffix[1:]}.half", 0), (f"xd{suffix[1:]}.halfb", vdd)]
    # the output stage follows q3: a and f its complement, e its copy; left out, its latch floated and
    # the operating point failed on a third of the groups (counter cell bench, tt)
    stage = {"a": 1 - q[3], "e": q[3], "f": 1 - q[3]}
    nodes += [(f"xd{suffix[1:]}.xdivout.{name}", vdd * level) for name, level in stage.items()]
    nodes += [(f"div{suffix}", vdd * q[3]), (f"divb{suffix}", vdd * (1 - q[3]))]
    nodes += [(f"drive{suffix}", 0), (f"clkb{suffix}", vdd), (f"clk{suffix}", 0)]
    return nodes


def start_deck(corner, n_div, states, record="starts.dat", options=SOLVER_OPTIONS[0]):
    """One divider per start state, all clocked together with rst_n high."""
    vdd = corner["vdd"]
    points, end = clock_pwl([(FREQUENCY, START_EDGES)], vdd, 12e-12, start=30e-12)
    nsel1, nsel0 = SELECT[n_div]
    lines = common_lines(corner, f"counter cell bench, N = {n_div} from {len(states)} start states")
    lines += [f"vsource source 0 pwl({pwl_text(points)})"]
    lines += static_lines("nsel1", nsel1 * vdd) + static_lines("nsel0", nsel0 * vdd) + static_lines("rst_n", vdd)
    initial, saved = [], []
    for state in states:
        lines += driver_lines(f"_{state}")
        lines += [f"xd{state} vdd vss clk_{state} nsel1 nsel0 rst_n div_{state} divb_{state} divider",
                  f"xload{state} vss vdd div_{state} load_{state} INVx2_ASAP7_75t_R"]
        initial += [f"v({node})={level:g}" for node, level in start_nodes(state, n_div, vdd, f"_{state}")]
        saved += [f"v(xd{state}.half)"] + [f"v({state_node(f'xd{state}', f'q{i}')})" for i in range(STATE_BITS)]
    # the operating point holds every node of the start state; under uic the dynamic nodes did not keep
    # their levels, and the sparse solver spent nine tenths of the run on the operating point
    lines += [".ic " + " ".join(initial), f".options method=trap {options}", f".tran 1p {end:.4e} 0 2p"]
    lines += [".control", "save " + " ".join(saved), "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {record} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_state(time, data, prefix, moment, vdd):
    state = 0
    for i in range(STATE_BITS):
        level = float(np.interp(moment, time, data[f"v({state_node(prefix, f'q{i}')})"]))
        if level > 0.75 * vdd:
            state |= 1 << i
        elif level >= 0.25 * vdd:
            raise MeasureError(f"{prefix}: q{i} at {level * 1e3:.0f} mV at {moment * 1e12:.1f} ps is no logic level")
    return state


def start_measure(data, vdd, states):
    """Each start's state before its first counter edge and late in the high phase after each edge.
    The flop outputs are read while the clock is high because a high output sags by about a third
    in the low phase, when it shares charge with its stack node."""
    time = data["time"]
    paths = {}
    for state in states:
        half = data[f"v(xd{state}.half)"]
        rises = crossings(time, half, vdd / 2, "rise")
        falls = crossings(time, half, vdd / 2, "fall")
        if len(rises) < 2:
            raise MeasureError(f"start {state}: {len(rises)} counter clock edges, 2 needed")
        moments = [rises[0] - READ_AHEAD]
        for rise in rises:
            after = falls[falls > rise]
            if len(after) == 0:
                raise MeasureError(f"start {state}: no falling counter clock edge after {rise * 1e12:.1f} ps")
            moments.append(after[0] - READ_AHEAD)
        paths[state] = [read_state(time, data, f"xd{state}", moment, vdd) for moment in moments]
    return paths


def run_starts(corner, n_div, folder, jobs):
    groups = [list(range(first, min(first + GROUP, STATE_COUNT))) for first in range(0, STATE_COUNT, GROUP)]

    def one(states):
        name = f"starts_n{n_div}_{states[0]}"
        (folder / f"{name}.dat").unlink(missing_ok=True)
        for attempt, options in enumerate(SOLVER_OPTIONS):
            try:
                spice.run(start_deck(corner, n_div, states, f"{name}.dat", options), folder, timeout=900,
                          log_name=f"{name}_{attempt}")
                break
            except spice.SimulationError:
                if attempt == len(SOLVER_OPTIONS) - 1:
                    raise
        return start_measure(spice.load_wrdata(folder / f"{name}.dat"), corner["vdd"], states)

    paths = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for found in pool.map(one, groups):
            paths.update(found)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.counter",
                                     description="divider count from reset and from every counter state")
    corners.add_arguments(parser)
    parser.add_argument("--ratios", type=int, nargs="+", default=sorted(SELECT))
    parser.add_argument("--skip", choices=["count", "starts"], default=None)
    corners.add_jobs(parser)
    args = corners.parse_args(parser, argv)
    unknown = [str(n_div) for n_div in args.ratios if n_div not in SELECT]
    if unknown:
        parser.error(f"unknown N '{', '.join(unknown)}': choose one of {', '.join(map(str, SELECT))}")
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("counter", run_label(corner, args))
    vdd = corner["vdd"]
    worst = {"reach_max_input_periods": -1, "never_reach": 0}
    for n_div in args.ratios:
        figures = {}
        try:
            if args.skip != "count":
                started = clock_time.time()
                # one record a ratio, since the tests run the ratios side by side in one folder
                record = folder / count_record(n_div)
                record.unlink(missing_ok=True)
                spice.run(count_deck(corner, n_div), folder, timeout=900, log_name=f"counter_n{n_div}")
                figures.update(count_measure(spice.load_wrdata(record), vdd, n_div))
                figures["count_run_s"] = clock_time.time() - started
            if args.skip != "starts":
                started = clock_time.time()
                figures.update(start_summary(run_starts(corner, n_div, folder, args.jobs), n_div))
                figures["starts_run_s"] = clock_time.time() - started
        except (spice.SimulationError, MeasureError) as error:
            return corners.failed("cells.counter", f"N = {n_div}: {error}")
        for key, value in figures.items():
            print(f"n{n_div}_{key} = {value:.4g}")
        if "never_reach" in figures:
            worst["reach_max_input_periods"] = max(worst["reach_max_input_periods"], figures["reach_max_input_periods"])
            worst["never_reach"] += figures["never_reach"]
    if args.skip != "starts":
        for key, value in worst.items():
            print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
