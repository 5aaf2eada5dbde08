import argparse
import sys

import numpy as np

from benches.cells import dcc_pulsegen as bench
from iwadcc import corners, spice
from iwadcc.duty import capped_pulse
from iwadcc.measure import MeasureError, crossings
from iwadcc.pulses import control_margins, preceding, window_counts, windows

CYCLES = 3
# the logic changes its outputs this long after the rising reference edge (flop and bridge)
LOGIC_DELAY = 60e-12
CONTROLS = {"swap": "v(xpg.swapn)", "r4": "v(xdet.rg4)", "r0": "v(xdet.rg0)", "cal_en": "v(cal_en)"}


def control_source(name, values, start=1e-9):
    """A logic output: toggles after each rising refo edge, through a 500 ohm driver."""
    points = ["0 0"]
    level = 0
    for cycle, value in enumerate(values):
        if value != level:
            time = start + cycle * bench.REF_PERIOD + LOGIC_DELAY
            points += [f"{time * 1e12:.1f}p {{{level}*vdd}}", f"{(time + bench.EDGE) * 1e12:.1f}p {{{value}*vdd}}"]
            level = value
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} 500"]


def stimulus(frequency):
    period = 1 / frequency
    ramp, high = capped_pulse(0.5, period, bench.EDGE)
    lines = [
        "vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        f"vck ck_src 0 pulse(0 {{vdd}} 0.2n {ramp * 1e12:.3f}p {ramp * 1e12:.3f}p {high * 1e12:.3f}p {period * 1e12:.4f}p)",
        "rck ck_src clk 100",
        "cck clk vss {20f*cap_scale}",
        f"vref ref_src 0 {bench.pwl(bench.ref_edges(CYCLES, period, 1))}",
        "rref ref_src refo 200",
    ]
    # cal_en rises after the first refo edge and falls after the last one
    lines += control_source("cal_en", [1] * (CYCLES - 1) + [0])
    lines += control_source("swap", [cycle % 2 for cycle in range(CYCLES)])
    for bit in range(5):
        lines += control_source(f"r{bit}", [(cycle + bit) % 2 for cycle in range(CYCLES)])
    return lines + bench.instances()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.corrector_timing", description=__doc__)
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    frequency = corner["params"]["n_div"] * 250e6
    folder = spice.run_folder("corrector_timing", corner["name"])
    level = corner["vdd"] / 2
    try:
        probes = ["v(refo)", "v(even)", "v(odd)", "v(strobe)", "v(clear)", "v(xcmp.ck)"] + sorted(set(CONTROLS.values()))
        text = bench.deck(
            corner,
            "corrector timing from refo, with the logic's controls",
            stimulus(frequency),
            1e-9 + (CYCLES - 0.4) * bench.REF_PERIOD,
            probes,
            "timing.txt",
            folder,
        )
        spice.run(text, folder, timeout=600, log_name="timing")
        wave = spice.load_wrdata(folder / "timing.txt")
        time = wave["time"]
        refo_rise = crossings(time, wave["v(refo)"], level, "rise")
        refo_fall = crossings(time, wave["v(refo)"], level, "fall")
        pairs = windows(crossings(time, wave["v(clear)"], level, "fall"), crossings(time, wave["v(strobe)"], level, "rise"))
        rows = window_counts(time, wave["v(even)"], wave["v(odd)"], level, pairs)
        # cal_en rising fires the comparator once on reset caps; that edge decides nothing
        decisions = crossings(time, wave["v(xcmp.ck)"], level, "rise")
        decisions = decisions[decisions > pairs[0][0]]
        clears = crossings(time, wave["v(clear)"], level, "rise")
        if len(decisions) != CYCLES - 1:
            raise MeasureError(f"{len(decisions)} comparator edges, {CYCLES - 1} expected")
        opens = preceding(np.array([row["first_even"] for row in rows]), refo_rise)
        closes = preceding(np.array([row["last_odd"] for row in rows]), refo_fall)
        edges = preceding(decisions, refo_fall)
        reset = preceding(clears[clears > decisions[0]], decisions)
        print(f"windows = {len(rows)}")
        print(f"windows_opened = {int(np.sum(np.isfinite(opens)))}")
        print(f"window_open_after_refo_rise_ps = {1e12 * np.nanmin(opens):.1f}")
        print(f"window_close_after_refo_fall_ps = {1e12 * np.nanmax(closes):.1f}")
        print(f"comparator_edge_after_refo_fall_ps = {1e12 * np.nanmax(edges):.1f}")
        print(f"comparator_edge_after_last_odd_ps = {1e12 * np.min(decisions - np.array([row['last_odd'] for row in rows])):.1f}")
        print(f"reset_after_comparator_edge_ps = {1e12 * np.nanmin(reset):.1f}")
        for name, probe in CONTROLS.items():
            changes = crossings(time, wave[probe], level, "both")
            setup, hold = control_margins(changes, decisions, time[0])
            print(f"{name}_setup_ns = {1e9 * setup:.3f}")
            print(f"{name}_hold_ns = {1e9 * hold:.3f}")
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.corrector_timing", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
