import argparse
import sys
import time as clock_time

import numpy as np

from iwadcc import corners, spice
from iwadcc.divider import causal_delays, clock_pwl, edges_between, pwl_text, run_label, segment_counts
from iwadcc.measure import MeasureError, crossings

SEGMENTS = [(6.8e9, 30), (5.0e9, 16)]
SETTLE = 4
KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]

# start states: toggle node, latch node, dynamic node (fractions of vdd); the last one is no legal state
STATES = {"low": (0.0, 1.0, 1.0), "high": (1.0, 0.0, 1.0), "mid": (0.5, 0.5, 0.0)}

# frequency sweep, one step after another in a single run
SWEEP_GHZ = [float(f) for f in np.arange(8.0, 40.01, 1.0)]
SWEEP_CYCLES = 16
SWEEP_EDGE = 6e-12
SWEEP_START = 50e-12


def instance_lines(name):
    return [
        f"rsource_{name} source drive_{name} 100",
        f"xdrive1_{name} vss vdd drive_{name} clkb_{name} INVx1_ASAP7_75t_R",
        f"xdrive2_{name} vss vdd clkb_{name} clk_{name} INVx2_ASAP7_75t_R",
        f"cdrive_{name} drive_{name} vss {{wire_cap}}",
        f"cclkb_{name} clkb_{name} vss {{wire_cap}}",
        f"xdut_{name} vdd vss clk_{name} q_{name} qb_{name} div2",
        f"xload1_{name} vss vdd q_{name} load1_{name} INVx4_ASAP7_75t_R",
        f"xload2_{name} vss vdd q_{name} load2_{name} INVx2_ASAP7_75t_R",
        f"xload3_{name} vss vdd qb_{name} load3_{name} INVx1_ASAP7_75t_R",
    ]


def deck(corner):
    vdd = corner["vdd"]
    points, end = clock_pwl(SEGMENTS, vdd, 12e-12, start=50e-12)
    lines = ["div2 cell bench"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["div2"], kit=KIT)
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0", f"vsource source 0 pwl({pwl_text(points)})"]
    initial = []
    for name, (toggle, first, second) in STATES.items():
        lines += instance_lines(name)
        initial += [f"v(xdut_{name}.toggle)={toggle * vdd:g}", f"v(xdut_{name}.first)={first * vdd:g}",
                    f"v(xdut_{name}.second)={second * vdd:g}"]
    # the dynamic nodes leave no operating point at some corners, so the run starts from the .ic state
    lines += [".ic " + " ".join(initial), ".options method=trap", f".tran 1p {end:.4e} 0 2p uic"]
    vectors = " ".join(f"v(clk_{n}) v(q_{n}) v(qb_{n})" for n in STATES)
    lines += [".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata div2.dat {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", end


def measure(data, vdd, end):
    time = data["time"]
    boundary = 50e-12 + SEGMENTS[0][1] / SEGMENTS[0][0]
    figures = {}
    delays, swings = [], []
    for name in STATES:
        clock = crossings(time, data[f"v(clk_{name})"], vdd / 2, "rise")
        q = data[f"v(q_{name})"]
        rises = crossings(time, q, vdd / 2, "rise")
        for label, (low, high) in (("6g8", (0.0, boundary)), ("5g0", (boundary, end))):
            inside = clock[(clock > low) & (clock < high)]
            if len(inside) < SETTLE + 8:
                raise MeasureError(f"{name} start: {len(inside)} clock edges in the {label} segment")
            edges = rises[(rises > inside[SETTLE]) & (rises < inside[-2])]
            if len(edges) < 2:
                raise MeasureError(f"{name} start: {len(edges)} output edges in the {label} segment")
            counts = edges_between(inside, edges)
            figures[f"count_min_{label}_{name}"] = int(counts.min())
            figures[f"count_max_{label}_{name}"] = int(counts.max())
            if label == "6g8":
                delays.extend(causal_delays(inside, edges))
                window = (time > inside[SETTLE]) & (time < high)
                swings.append((q[window].min(), q[window].max()))
    figures["clk_to_q_6g8_ps"] = float(np.max(delays)) * 1e12
    figures["q_low_max_mv"] = max(low for low, _ in swings) * 1e3
    figures["q_high_min_mv"] = min(high for _, high in swings) * 1e3
    return figures


def sweep_deck(corner, frequencies, cycles, record="sweep.dat"):
    vdd = corner["vdd"]
    points, end = clock_pwl([(f * 1e9, cycles) for f in frequencies], vdd, SWEEP_EDGE, start=SWEEP_START)
    lines = ["div2 cell bench, frequency sweep"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["div2"], kit=KIT)
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0", f"vsource source 0 pwl({pwl_text(points)})"]
    lines += instance_lines("sweep")
    # the driver starts settled, since a kit inverter starting from zero puts out a clock pulse
    lines += [".ic v(xdut_sweep.toggle)=0 v(xdut_sweep.first)={vdd} v(xdut_sweep.second)={vdd} "
              "v(drive_sweep)=0 v(clkb_sweep)={vdd} v(clk_sweep)=0",
              ".options method=trap", f".tran 0.5p {end:.4e} 0 1p uic"]
    lines += [".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {record} v(clk_sweep) v(q_sweep)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_measure(data, vdd, frequencies, cycles, ratio=2):
    """Highest step, counted from the lowest, up to which q rises exactly once every RATIO clock edges
    and swings within 10% of both rails."""
    time = data["time"]
    clock = crossings(time, data["v(clk_sweep)"], vdd / 2, "rise")
    clock = clock[clock > SWEEP_START]
    q = data["v(q_sweep)"]
    results = segment_counts(clock, crossings(time, q, vdd / 2, "rise"), cycles, len(frequencies), SETTLE)
    highest = 0.0
    for frequency, (counts, (start, stop)) in zip(frequencies, results):
        window = (time > start) & (time < stop)
        swing_ok = q[window].min() < 0.1 * vdd and q[window].max() > 0.9 * vdd
        if len(counts) == 0 or np.any(counts != ratio) or not swing_ok:
            break
        highest = frequency
    return highest


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.div2",
                                     description="div2 from three start states at 6.8 and 5.0 GHz, and its top frequency")
    corners.add_arguments(parser)
    parser.add_argument("--skip", choices=["starts", "sweep"], default=None)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("div2", run_label(corner, args))
    figures = {}
    try:
        if args.skip != "starts":
            text, end = deck(corner)
            spice.run(text, folder, timeout=600, log_name="div2")
            figures.update(measure(spice.load_wrdata(folder / "div2.dat"), corner["vdd"], end))
        if args.skip != "sweep":
            started = clock_time.time()
            spice.run(sweep_deck(corner, SWEEP_GHZ, SWEEP_CYCLES), folder, timeout=900, log_name="div2_sweep")
            data = spice.load_wrdata(folder / "sweep.dat")
            figures["toggle_max_ghz"] = sweep_measure(data, corner["vdd"], SWEEP_GHZ, SWEEP_CYCLES)
            figures["sweep_step_ghz"] = SWEEP_GHZ[1] - SWEEP_GHZ[0]
            figures["sweep_run_s"] = clock_time.time() - started
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.div2", error)
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
