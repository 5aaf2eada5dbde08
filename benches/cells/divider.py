import argparse
import sys
from pathlib import Path

import numpy as np

from iwadcc import corners, spice
from iwadcc.divider import chain_delays, clock_pwl, pwl_text, transistor_count
from iwadcc.measure import MeasureError, crossings

RESET_CYCLES = 16
PERIODS = 3
SELECT = {22: (0, 0), 24: (0, 1), 26: (1, 0)}


def deck(corner, folder):
    vdd = corner["vdd"]
    n_div = int(corner["params"]["n_div"])
    frequency = 250e6 * n_div
    points, end = clock_pwl([(frequency, RESET_CYCLES + 12 + PERIODS * n_div)], vdd, 12e-12, start=50e-12)
    release = 50e-12 + (RESET_CYCLES + 0.25) / frequency
    nsel1, nsel0 = SELECT[n_div]
    kit = folder / "bench_kit.spice"
    kit.write_text(spice.kit_subckts(["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]))
    netlists = spice.cell_netlist_lines(["div2", "counter"]) + [f".include {spice.SPICE_DIR / 'divider.sp'}"]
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
        "xload1 vss vdd div load1 INVx2_ASAP7_75t_R",
        "xload2 vss vdd divb load2 INVx2_ASAP7_75t_R",
        ".options method=trap",
        f".tran 1p {end:.4e} 0 2p uic",
        # started from an arbitrary state that reset clears, since the dynamic nodes leave no operating point
        ".ic v(xdivider.xdiv2.toggle)=0 " + " ".join(f"v(xdivider.xcounter.q{i})=0" for i in range(7)),
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata divider.dat v(clk) v(xdivider.half) v(rst_n) v(div) v(divb) i(vdivider)",
        ".endc", ".end",
    ]
    included = [Path(line.split(None, 1)[1]) for line in netlists if line.startswith(".include")]
    included.append(kit)
    return "\n".join(lines) + "\n", included, frequency


def main(argv=None):
    parser = argparse.ArgumentParser(description="divider delay, power and transistor count")
    corners.add_arguments(parser)
    corner = corners.resolve(parser.parse_args(argv))
    folder = spice.run_folder("divider", corner["name"])
    vdd = corner["vdd"]
    try:
        text, included, frequency = deck(corner, folder)
        spice.run(text, folder, timeout=900, log_name="divider")
        data = spice.load_wrdata(folder / "divider.dat")
        devices = transistor_count("\n".join(path.read_text() for path in included), "divider")

        time = data["time"]
        clock = crossings(time, data["v(clk)"], vdd / 2, "rise")
        half = crossings(time, data["v(xdivider.half)"], vdd / 2, "rise")
        release = crossings(time, data["v(rst_n)"], vdd / 2, "rise")[0]
        rises = crossings(time, data["v(div)"], vdd / 2, "rise")
        falls = crossings(time, data["v(divb)"], vdd / 2, "fall")
        rises = rises[rises > release]
        if len(rises) < PERIODS:
            raise MeasureError(f"{len(rises)} div rising edges after release, {PERIODS} needed")
        delays = chain_delays([clock, half, rises])
        skews = [rise - falls[np.argmin(np.abs(falls - rise))] for rise in rises]

        # supply power over whole div periods
        window = (time >= rises[0]) & (time < rises[-1])
        power = -vdd * np.trapezoid(data["i(vdivider)"][window], time[window]) / (rises[-1] - rises[0])
    except (spice.SimulationError, MeasureError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 2

    figures = {
        "delay_ps": float(np.mean(delays)) * 1e12,
        "delay_spread_ps": float(np.ptp(delays)) * 1e12,
        "div_divb_skew_ps": float(np.mean(skews)) * 1e12,
        "power_uw": power * 1e6,
        "transistors": devices,
        "input_ghz": frequency / 1e9,
    }
    good = figures["delay_ps"] < 1e12 / frequency and figures["delay_spread_ps"] < 1.0 and devices > 0
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    print(f"check = {int(good)}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
