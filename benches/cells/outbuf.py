import argparse
import sys

import numpy as np

from iwadcc import corners, spice
from iwadcc.duty import delays, transition_times
from iwadcc.measure import MeasureError, duty

EDGE = 15e-12
STEP = 0.25e-12
PERIODS = 8
SETTLE_PERIODS = 2
LOAD_CAP = 20e-15
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]


def deck(corner, freq, folder):
    vdd = corner["vdd"]
    period = 1 / freq
    lines = ["* outbuf bench: edges and delays into the sampling load"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["outbuf"], kit=KIT_CELLS)
    lines += [
        "vdut vdut 0 {vdd}",
        "vdrv vdrv 0 {vdd}",
        f"vsrc src 0 pulse(0 {vdd:g} 0 {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})",
        "rsrc src src_r 100",
        "xdrive 0 vdrv src_r mid INVx1_ASAP7_75t_R",
        # INVx2 as in the tuner's last stage
        "xlast 0 vdrv mid in INVx2_ASAP7_75t_R",
        "cin in 0 {wire_cap}",
        "xbuf vdut 0 in clk_out outbuf",
        f"cload clk_out 0 {{{LOAD_CAP:g}*cap_scale}}",
        "xnext 0 vdrv clk_out next INVx1_ASAP7_75t_R",
        "cnext next 0 {wire_cap}",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {PERIODS * period:g} 0 {STEP:g}",
        "wrdata outbuf.txt v(in) v(clk_out) i(vdut)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.outbuf")
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    vdd = corner["vdd"]
    freq = corner["params"]["n_div"] * 250e6
    folder = spice.run_folder("outbuf", corner["name"])
    try:
        spice.run(deck(corner, freq, folder), folder, timeout=600, log_name="outbuf")
        data = spice.load_wrdata(folder / "outbuf.txt")
        time = data["time"]
        keep = time >= SETTLE_PERIODS / freq
        time, source, out = time[keep], data["v(in)"][keep], data["v(clk_out)"][keep]
        rise = transition_times(time, out, 0.1 * vdd, 0.9 * vdd, "rise")
        fall = transition_times(time, out, 0.1 * vdd, 0.9 * vdd, "fall")
        delay_rise = delays(time, source, out, vdd / 2, "rise", "rise")
        delay_fall = delays(time, source, out, vdd / 2, "fall", "fall")
        duty_error = duty(time, out, vdd / 2, skip=0) - duty(time, source, vdd / 2, skip=0)
        span = time[-1] - time[0]
        power = -vdd * np.trapezoid(data["i(vdut)"][keep], time) / span
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.outbuf", error)

    figures = {
        "freq_ghz": freq / 1e9,
        "edge_rise_ps": 1e12 * float(np.max(rise)),
        "edge_fall_ps": 1e12 * float(np.max(fall)),
        "delay_rise_ps": 1e12 * float(np.mean(delay_rise)),
        "delay_fall_ps": 1e12 * float(np.mean(delay_fall)),
    }
    figures["delay_skew_ps"] = figures["delay_rise_ps"] - figures["delay_fall_ps"]
    figures["duty_error_pct"] = 100 * duty_error
    figures["power_uw"] = 1e6 * power
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
