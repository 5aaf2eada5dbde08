import argparse
import csv
import sys

import numpy as np

from iwadcc import corners, dco, spice
from iwadcc.measure import MeasureError

BAND = 44
CODES = [0, 16, 32, 48, 63]


def main():
    parser = argparse.ArgumentParser(description="frequency against fine code in one band")
    corners.add_arguments(parser)
    parser.add_argument("--band", type=int, default=BAND, help="coarse code of the band")
    args = parser.parse_args()
    corner = corners.resolve(args)
    folder = spice.run_folder("cells/dco_fine", corner["name"])

    try:
        results = dco.sweep(corner, folder, [(args.band, code) for code in CODES], "fine tuning curve")
    except (spice.SimulationError, MeasureError) as error:
        print(f"dco_fine bench failed: {error}", file=sys.stderr)
        return 1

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
    check = bool(np.all(steps > 0)) and steps.max() < 2 * steps.min()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"check = {int(check)}")
    return 0 if check else 1


if __name__ == "__main__":
    sys.exit(main())
