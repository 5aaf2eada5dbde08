import argparse
import csv
import sys

import numpy as np

from iwadcc import corners, dco, spice
from iwadcc.measure import MeasureError

BAND = 44
CODES = [0, 16, 32, 48, 63]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.dco_fine",
                                     description="frequency against fine code in one band")
    corners.add_arguments(parser)
    parser.add_argument("--band", type=int, default=BAND, help="coarse code of the band")
    parser.add_argument("--hold", type=float, default=0, help="instead, hold fine code 32 for this many ns")
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("cells/dco_fine", f"{corner['name']}_{corner['vdd']:g}V_{corner['temp']:g}C")

    if args.hold:
        return hold(corner, folder, args.band, args.hold * 1e-9)

    try:
        results = dco.sweep(corner, folder, [(args.band, code) for code in CODES], "fine tuning curve")
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.dco_fine", error)

    curve = {result["fine"]: result for result in results}
    with open(folder / "dco_fine_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "f_ghz", "power_mw"])
        for code in CODES:
            writer.writerow([args.band, code, f"{curve[code]['frequency'] / 1e9:.6f}",
                             f"{curve[code]['power'] * 1e3:.4f}"])

    frequency = np.array([curve[code]["frequency"] for code in CODES])
    steps = np.diff(frequency) / np.diff(CODES)
    figures = {
        "f_fine0_ghz": frequency[0] / 1e9,
        "f_fine63_ghz": frequency[-1] / 1e9,
        "fine_step_mhz": (frequency[-1] - frequency[0]) / 63 / 1e6,
        "fine_step_max_mhz": steps.max() / 1e6,
        "fine_step_min_mhz": steps.min() / 1e6,
        "power_mid_mw": curve[32]["power"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


def hold(corner, folder, band, duration):
    """Frequency and bottom plates of off and on units while one setting is held."""
    off_fine, on_fine = "xdco.xfine0.bottom", f"xdco.xfine{dco.FINE_UNITS - 1}.bottom"
    off_coarse = next(f"xdco.xcoarse{bit}.bottom0" for bit in range(6) if band >> bit & 1)
    try:
        windows = dco.hold(corner, folder, (band, 32), duration, max(3, int(duration / 10e-9)),
                           [off_fine, on_fine, off_coarse])
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.dco_fine", error)

    with open(folder / "dco_hold.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ns", "f_ghz", "off_fine_mv", "on_fine_mv", "off_coarse_mv"])
        for window in windows:
            writer.writerow([f"{window['time'] * 1e9:.2f}", f"{window['frequency'] / 1e9:.6f}",
                             f"{window[off_fine] * 1e3:.3f}", f"{window[on_fine] * 1e3:.3f}",
                             f"{window[off_coarse] * 1e3:.3f}"])
    first, last = windows[0], windows[-1]
    figures = {
        "hold_ns": duration * 1e9,
        "freq_drift_mhz": (last["frequency"] - first["frequency"]) / 1e6,
        "off_fine_start_mv": first[off_fine] * 1e3,
        "off_fine_drift_mv": (last[off_fine] - first[off_fine]) * 1e3,
        "off_coarse_start_mv": first[off_coarse] * 1e3,
        "off_coarse_drift_mv": (last[off_coarse] - first[off_coarse]) * 1e3,
        "on_fine_mv": last[on_fine] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
