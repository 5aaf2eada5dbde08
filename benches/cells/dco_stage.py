import argparse
import sys

import numpy as np

from iwadcc import corners, dco, spice
from iwadcc.measure import MeasureError


def deck(corner, folder, vbp):
    lines = ["three stages in a ring with their fixed loads only"]
    lines += spice.header_lines(corner)
    lines.append(".options method=trap klu rshunt=1e8")
    cells = spice.cell_netlist_lines(["dco_stage"])
    lines += cells + dco.kit_lines(cells, folder, ["INVx2_ASAP7_75t_R"])
    lines += [
        "vsupply vdd 0 pwl(0 0 20p {vdd})",
        "vring vring 0 pwl(0 0 20p {vdd})",
        f"vbias vbp 0 pwl(0 0 20p {vbp:.6g})",
        "Xstage0 vring 0 vbp n2 n0 dco_stage",
        "Xstage1 vring 0 vbp n0 n1 dco_stage",
        "Xstage2 vring 0 vbp n1 n2 dco_stage",
        "* next stage of the tap: a kit inverter and its wire",
        "Xtap 0 vdd n0 tap INVx2_ASAP7_75t_R",
        "Ctap tap 0 {2*wire_cap}",
        "Ikick n0 0 pulse(0 0.5m 30p 5p 5p 10p 1)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 0.5p 0.6n 0 1p uic",
        "wrdata stage_wave.txt v(tap) v(xstage0.rail) i(vring)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.dco_stage", description="ring of bare stages")
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("cells/dco_stage", f"{corner['name']}_{corner['vdd']:g}V_{corner['temp']:g}C")
    vdd = corner["vdd"]

    try:
        vbp = dco.bias_point(corner, folder)["vbp"]
        spice.run(deck(corner, folder, vbp), folder, timeout=600, log_name="stage")
        wave = spice.load_wrdata(folder / "stage_wave.txt")
        time = wave["time"]
        start = 0.2e-9
        frequency = dco.frequency_after(time, wave["v(tap)"], vdd / 2, start, periods=3)
        window = time >= start
        rail = wave["v(xstage0.rail)"][window]
        current = -np.trapezoid(wave["i(vring)"][window], time[window]) / (time[-1] - start)
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.dco_stage", error)

    figures = {
        "vbp_mv": 1e3 * vbp,
        "ring_freq_ghz": frequency / 1e9,
        "stage_delay_ps": 1e12 / (6 * frequency),
        "header_drop_mean_mv": 1e3 * (vdd - rail.mean()),
        "header_drop_peak_mv": 1e3 * (vdd - rail.min()),
        "power_mw": 1e3 * current * vdd,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
