import argparse
import csv
import sys

from iwadcc import corners, dco, spice
from iwadcc.measure import MeasureError

BAND = 44


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.dco_sub",
                                     description="weights of the half and quarter cells in one band")
    corners.add_arguments(parser)
    parser.add_argument("--band", type=int, default=BAND, help="coarse code of the band")
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("cells/dco_sub", f"{corner['name']}_{corner['vdd']:g}V_{corner['temp']:g}C")

    try:
        results, extras = dco.sweep(corner, folder, [(args.band, 0), (args.band, dco.FINE_UNITS)],
                                    "sub-unit cells", sub_band=args.band)
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.dco_sub", error)

    sub = extras["sub"]
    frequencies = [1 / sub["periods"][code] for code in dco.SUB_CODES]
    with open(folder / "dco_sub_codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coarse", "fine", "f_ghz"])
        for code, frequency in zip(dco.SUB_CODES, frequencies):
            writer.writerow([args.band, f"{code:g}", f"{frequency / 1e9:.7f}"])

    ends = {result["fine"]: result["frequency"] for result in results}
    steps = [b - a for a, b in zip(frequencies[:-1], frequencies[1:])]
    figures = {
        "w_half": sub["w_half"],
        "w_quarter": sub["w_quarter"],
        "sub_step_min_mhz": min(steps) / 1e6,
        "sub_step_max_mhz": max(steps) / 1e6,
        "unit_step_mhz": (frequencies[-1] - frequencies[0]) / 1e6,
        "fine_step_mhz": (ends[dco.FINE_UNITS] - ends[0]) / dco.FINE_UNITS / 1e6,
        "resolution_units": sub["resolution"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
