import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from iwadcc import corners, dco  # noqa: E402
from iwadcc.corners import ROOT  # noqa: E402
from iwadcc.measure import MeasureError  # noqa: E402

RUNS = ROOT / "build" / "runs"


def read_curve(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasureError(f"{path} is empty")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.plot_dco",
                                     description="tuning curves of the oscillator")
    parser.add_argument("--bands", action="append", default=[],
                        help="run folder of the oscillator bench (e.g. dco/tt_0.7V_25C); repeatable")
    parser.add_argument("--fine", default="cells/dco_fine/tt_0.7V_25C", help="run folder of the fine bench")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "dco_tuning.png"))
    args = corners.parse_args(parser, argv)
    bands_runs = args.bands or ["dco/tt_0.7V_25C"]
    for path in [RUNS / run / "dco_bands.csv" for run in bands_runs] + [RUNS / args.fine / "dco_fine_curve.csv"]:
        if not path.exists():
            parser.error(f"{path} is missing: run make dco and make cells first")

    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.5))
    for run in bands_runs:
        bands = dco.read_table(RUNS / run / "dco_bands.csv")
        codes = [band["coarse"] for band in bands]
        low = [band["f_fine0"] / 1e9 for band in bands]
        high = [band["f_fine63"] / 1e9 for band in bands]
        shade = left.fill_between(codes, low, high, alpha=0.35, step=None)
        left.plot(codes, low, color=shade.get_facecolor()[0], label=f"{run} fine 0 and 63")
        left.plot(codes, high, color=shade.get_facecolor()[0])
    left.axhspan(5.225, 6.825, color="grey", alpha=0.2, label="5.5 to 6.5 GHz plus 5%")
    left.set_xlabel("coarse code")
    left.set_ylabel("frequency (GHz)")
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)

    rows = read_curve(RUNS / args.fine / "dco_fine_curve.csv")
    right.plot([int(row["fine"]) for row in rows], [float(row["f_ghz"]) for row in rows], "o-")
    right.set_xlabel(f"fine code (coarse {rows[0]['coarse']})")
    right.set_ylabel("frequency (GHz)")
    right.grid(True, alpha=0.3)

    figure.suptitle("oscillator tuning, runs " + ", ".join(bands_runs) + f" and {args.fine}", fontsize=9)
    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(corners.run_main("plot_dco", main, (MeasureError, KeyError, ValueError)))
