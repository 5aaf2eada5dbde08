import argparse
import csv
import sys

from iwadcc import corners, dco, spice
from iwadcc.measure import MeasureError

CODES = [0, 16, 24, 31, 32, 40, 48, 63]
FINE_MID = 32


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.dco_coarse",
                                     description="frequency against coarse code, fine bank at mid-scale")
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("cells/dco_coarse", f"{corner['name']}_{corner['vdd']:g}V_{corner['temp']:g}C")

    try:
        results = dco.sweep(corner, folder, [(code, FINE_MID) for code in CODES], "coarse tuning curve")
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.dco_coarse", error)

    curve = {result["coarse"]: result["frequency"] for result in results}
    with open(folder / "dco_coarse_curve.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "f_ghz"])
        for code in CODES:
            writer.writerow([code, FINE_MID, f"{curve[code] / 1e9:.6f}"])

    # the step across the top bit against the local step shows the binary weights are in place
    local_step = (curve[40] - curve[24]) / 16
    figures = {
        "f_code0_ghz": curve[0] / 1e9,
        "f_code63_ghz": curve[63] / 1e9,
        "range_ratio": curve[63] / curve[0],
        "step_mean_mhz": (curve[63] - curve[0]) / 63 / 1e6,
        "step_msb_mhz": (curve[32] - curve[31]) / 1e6,
        "step_local_mhz": local_step / 1e6,
    }
    figures["step_min_mhz"] = min((curve[b] - curve[a]) / (b - a) for a, b in zip(CODES[:-1], CODES[1:])) / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
