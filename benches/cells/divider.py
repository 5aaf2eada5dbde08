# the delay run takes about 30 s; the sweep 5.3 to 6.2 minutes a corner on one core (8 to 32 GHz),
# and 8.3 to 8.4 minutes from 1.6 to 3.0 GHz
import argparse
import sys
import time as clock_time
from pathlib import Path

import numpy as np

from iwadcc import corners, spice
from iwadcc.divider import SELECT, chain_delays, clock_pwl, pwl_text, run_label, segment_counts, transistor_count
from iwadcc.fit import divider_figures
from iwadcc.measure import MeasureError, crossings
from iwadcc.phase import complementary_skew

from .counter import CELLS, state_node

RESET_CYCLES = 16
PERIODS = 3
DETECTOR_KIT = ["NAND2xp5_ASAP7_75t_R", "DFFLQNx1_ASAP7_75t_R"]

# frequency sweep after reset, every N at once, each step long enough for one whole div period after it settles
# 17.65 GHz is the band search's highest trial frequency, at code 63 at ff/0.735 V/-40 C
TRIAL_TOP_GHZ = 17.65
SWEEP_GHZ = sorted([float(f) for f in np.arange(8.0, 32.01, 2.0)] + [TRIAL_TOP_GHZ])
SWEEP_SETTLE = 4
SWEEP_EDGE = 6e-12
SWEEP_START = 50e-12


def deck(corner, folder):
    vdd = corner["vdd"]
    n_div = int(corner["params"]["n_div"])
    frequency = 250e6 * n_div
    points, end = clock_pwl([(frequency, RESET_CYCLES + 12 + PERIODS * n_div)], vdd, 12e-12, start=50e-12)
    release = 50e-12 + (RESET_CYCLES + 0.25) / frequency
    nsel1, nsel0 = SELECT[n_div]
    kit = folder / "bench_kit.spice"
    kit.write_text(spice.kit_subckts(["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"] + DETECTOR_KIT))
    netlists = spice.cell_netlist_lines(CELLS + ["bbpd"]) + [f".include {spice.SPICE_DIR / 'divider.sp'}"]
    lines = [f"divider bench, N = {n_div}"]
    lines += spice.header_lines(corner)
    lines += netlists + [f".include {kit}"]
    lines += [
        "vsupply vdd 0 {vdd}",
        "vdivider vdd_divider 0 {vdd}",
        "vground vss 0 0",
        f"vsource source 0 pwl({pwl_text(points)})",
        "rsource source drive 100",
        "xdrive1 vss vdd drive clkb INVx1_ASAP7_75t_R",
        "xdrive2 vss vdd clkb clk INVx2_ASAP7_75t_R",
        "cdrive drive vss {wire_cap}",
        "cclkb clkb vss {wire_cap}",
        f"vreset reset 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd:g})",
        "rreset reset rst_n 100",
        f"vsel1 select1 0 {nsel1 * vdd:g}",
        "rsel1 select1 nsel1 100",
        f"vsel0 select0 0 {nsel0 * vdd:g}",
        "rsel0 select0 nsel0 100",
        "xdivider vdd_divider vss clk nsel1 nsel0 rst_n div divb divider",
        # the detector it drives in the loop, its sampler held in precharge
        "xpd vdd vss vss div divb early bbpd",
        ".options method=trap",
        f".tran 1p {end:.4e} 0 2p uic",
        # started from an arbitrary state that reset clears, since the dynamic nodes leave no operating point
        ".ic v(xdivider.xdiv2.toggle)=0 " + " ".join(f"v({state_node('xdivider', f'q{i}')})=0" for i in range(7)),
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata divider.dat v(clk) v(xdivider.half) v(rst_n) v(div) v(divb) v(xdivider.q3) i(vdivider)",
        ".endc", ".end",
    ]
    included = [Path(line.split(None, 1)[1]) for line in netlists if line.startswith(".include")]
    included.append(kit)
    return "\n".join(lines) + "\n", included, frequency


def rise_spans(time, wave, low, high):
    """LOW-to-HIGH time of every rising edge, each from its LOW crossing to the first HIGH crossing
    after it. q3 is a dynamic node whose high level sags and recovers, so a HIGH crossing alone
    doesn't mark an edge."""
    highs = crossings(time, wave, high, "rise")
    spans = [highs[highs > start][0] - start for start in crossings(time, wave, low, "rise") if np.any(highs > start)]
    if not spans:
        raise MeasureError("no whole rising edge of q3")
    return np.array(spans)


def sweep_cycles():
    return SWEEP_SETTLE + 2 * max(SELECT) + 2


def sweep_deck(corner, frequencies, record="sweep.dat"):
    """One divider for each N on a clock that steps up in frequency after the counters' reset."""
    vdd = corner["vdd"]
    first = frequencies[0] * 1e9
    segments = [(first, RESET_CYCLES)] + [(f * 1e9, sweep_cycles()) for f in frequencies]
    points, end = clock_pwl(segments, vdd, SWEEP_EDGE, start=SWEEP_START)
    release = SWEEP_START + (RESET_CYCLES - 4 + 0.25) / first
    lines = ["divider bench, frequency sweep", *spice.header_lines(corner)]
    lines += spice.cell_netlist_lines(CELLS, kit=["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"])
    lines += [f".include {spice.SPICE_DIR / 'divider.sp'}", "vsupply vdd 0 {vdd}", "vground vss 0 0",
              f"vsource source 0 pwl({pwl_text(points)})",
              f"vreset reset 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd:g})", "rreset reset rst_n 100"]
    initial, saved = [], []
    for n_div, (nsel1, nsel0) in SELECT.items():
        lines += [f"vsel1_{n_div} select1_{n_div} 0 {nsel1 * vdd:g}", f"rsel1_{n_div} select1_{n_div} nsel1_{n_div} 100",
                  f"vsel0_{n_div} select0_{n_div} 0 {nsel0 * vdd:g}", f"rsel0_{n_div} select0_{n_div} nsel0_{n_div} 100",
                  f"rsource_{n_div} source drive_{n_div} 100",
                  f"xdrive1_{n_div} vss vdd drive_{n_div} clkb_{n_div} INVx1_ASAP7_75t_R",
                  f"xdrive2_{n_div} vss vdd clkb_{n_div} clk_{n_div} INVx2_ASAP7_75t_R",
                  f"cdrive_{n_div} drive_{n_div} vss {{wire_cap}}", f"cclkb_{n_div} clkb_{n_div} vss {{wire_cap}}",
                  f"xdivider_{n_div} vdd vss clk_{n_div} nsel1_{n_div} nsel0_{n_div} rst_n div_{n_div} divb_{n_div} divider",
                  f"xload1_{n_div} vss vdd div_{n_div} load1_{n_div} INVx2_ASAP7_75t_R",
                  f"xload2_{n_div} vss vdd divb_{n_div} load2_{n_div} INVx2_ASAP7_75t_R"]
        initial += [f"v(drive_{n_div})=0", f"v(clkb_{n_div})={vdd:g}", f"v(clk_{n_div})=0"]
        initial += [f"v(xdivider_{n_div}.xdiv2.toggle)=0"] + [f"v({state_node(f'xdivider_{n_div}', f'q{i}')})=0" for i in range(7)]
        saved += [f"v(clk_{n_div})", f"v(div_{n_div})", f"v(xdivider_{n_div}.half)"]
    lines += [".ic " + " ".join(initial), ".options method=trap", f".tran 1p {end:.4e} 0 2p uic"]
    lines += [".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {record} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_measure(data, vdd, frequencies):
    """For each N, the highest step, counted from the lowest, up to which every whole div period of
    the step holds N clock edges; the same for div2 alone (two clock edges to each half edge)."""
    time = data["time"]
    highest = {}
    for n_div in SELECT:
        clock = crossings(time, data[f"v(clk_{n_div})"], vdd / 2, "rise")
        clock = clock[clock > SWEEP_START][RESET_CYCLES:]
        for label, node, ratio in (("divider", f"v(div_{n_div})", n_div), ("div2", f"v(xdivider_{n_div}.half)", 2)):
            rises = crossings(time, data[node], vdd / 2, "rise")
            results = segment_counts(clock, rises, sweep_cycles(), len(frequencies), SWEEP_SETTLE)
            top = 0.0
            for frequency, (counts, _) in zip(frequencies, results):
                if len(counts) == 0 or np.any(counts != ratio):
                    break
                top = frequency
            highest[f"{label}_n{n_div}"] = top
    return highest


def step_counts(data, vdd, frequencies, chosen):
    """Fewest and most clock edges in a whole div period at the step CHOSEN, for each N."""
    if chosen not in frequencies:
        raise MeasureError(f"no {chosen:g} GHz step in the sweep")
    time = data["time"]
    found = {}
    for n_div in SELECT:
        clock = crossings(time, data[f"v(clk_{n_div})"], vdd / 2, "rise")
        clock = clock[clock > SWEEP_START][RESET_CYCLES:]
        rises = crossings(time, data[f"v(div_{n_div})"], vdd / 2, "rise")
        results = segment_counts(clock, rises, sweep_cycles(), len(frequencies), SWEEP_SETTLE)
        counts = results[frequencies.index(chosen)][0]
        if len(counts) == 0:
            raise MeasureError(f"N = {n_div}: no whole div period in the {chosen:g} GHz step")
        found[n_div] = (int(counts.min()), int(counts.max()))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.divider",
                                     description="divider delay, power, transistor count and top frequency")
    corners.add_arguments(parser)
    parser.add_argument("--skip", choices=["delay", "sweep"], default=None)
    parser.add_argument("--sweep-ghz", type=float, nargs="+", default=SWEEP_GHZ, help="input frequency steps, rising")
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("divider", run_label(corner, args))
    vdd = corner["vdd"]
    n_div = int(corner["params"]["n_div"])
    figures = {}
    try:
        if args.skip != "delay":
            text, included, frequency = deck(corner, folder)
            spice.run(text, folder, timeout=900, log_name="divider")
            data = spice.load_wrdata(folder / "divider.dat")
            devices = transistor_count("\n".join(path.read_text() for path in included), "divider")

            time = data["time"]
            clock = crossings(time, data["v(clk)"], vdd / 2, "rise")
            half = crossings(time, data["v(xdivider.half)"], vdd / 2, "rise")
            release = crossings(time, data["v(rst_n)"], vdd / 2, "rise")[0]
            rises = crossings(time, data["v(div)"], vdd / 2, "rise")
            rises = rises[rises > release]
            if len(rises) < PERIODS:
                raise MeasureError(f"{len(rises)} div rising edges after release, {PERIODS} needed")
            delays = chain_delays([clock, half, rises])
            # the first div edge after the release against one divider period, and the lead that the
            # model's divider takes from the fit
            _, lead = divider_figures(data, vdd, n_div)
            settled = time > release
            at_rise, at_fall = complementary_skew(time[settled], data["v(div)"][settled], data["v(divb)"][settled],
                                                  vdd / 2)
            q3_rises = rise_spans(time[settled], data["v(xdivider.q3)"][settled], 0.3 * vdd, 0.7 * vdd)

            # supply power over whole div periods
            window = (time >= rises[0]) & (time < rises[-1])
            power = -vdd * np.trapezoid(data["i(vdivider)"][window], time[window]) / (rises[-1] - rises[0])
            figures.update({
                "delay_ps": float(np.mean(delays)) * 1e12,
                "delay_spread_ps": float(np.ptp(delays)) * 1e12,
                "div_divb_skew_ps": float(np.mean(at_rise)) * -1e12,
                "div_divb_skew_fall_ps": float(np.mean(at_fall)) * -1e12,
                "q3_rise_30_70_ps": float(np.mean(q3_rises)) * 1e12,
                "power_uw": power * 1e6,
                "transistors": devices,
                "input_ghz": frequency / 1e9,
                "first_edge_ns": (rises[0] - release) * 1e9,
                "divider_period_ns": n_div / frequency * 1e9,
                "lead_edges": lead,
            })
        if args.skip != "sweep":
            started = clock_time.time()
            steps = sorted(args.sweep_ghz)
            spice.run(sweep_deck(corner, steps), folder, timeout=1800, log_name="divider_sweep")
            data = spice.load_wrdata(folder / "sweep.dat")
            highest = sweep_measure(data, vdd, steps)
            for key, value in highest.items():
                figures[f"count_max_ghz_{key}"] = value
            if TRIAL_TOP_GHZ in steps:
                for n_div, (low, high) in step_counts(data, vdd, steps, TRIAL_TOP_GHZ).items():
                    figures[f"n{n_div}_count_min_at_trial_top"] = low
                    figures[f"n{n_div}_count_max_at_trial_top"] = high
            figures["sweep_low_ghz"] = steps[0]
            figures["sweep_high_ghz"] = steps[-1]
            figures["sweep_run_s"] = clock_time.time() - started
    except (spice.SimulationError, MeasureError, OSError) as error:
        return corners.failed("cells.divider", error)
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
