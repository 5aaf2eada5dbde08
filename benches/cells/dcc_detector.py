import argparse
import sys

import numpy as np

from benches.cells import dcc_pulsegen as bench
from iwadcc import corners, spice
from iwadcc.measure import MeasureError, crossings

# r[4:0] (finger on when its bit is high) that leaves both caps just above vdd/2 after one window
CODES = {"tt": 12, "ss": 22, "ff": 7}
DUTIES = (0.45, 0.55)


def bits(code):
    return tuple((code >> bit) & 1 for bit in range(4, -1, -1))


def run_case(corner, folder, duty, code, swap=0):
    frequency = corner["params"]["n_div"] * 250e6
    name = f"detector_{round(duty * 100)}pct_swap{swap}"
    text = bench.deck(
        corner,
        f"dcc_detector, one window at {duty:.0%} duty, code {code}",
        bench.stimulus(frequency, 1, 1, duty=duty, code=bits(code), swap=swap) + bench.instances(),
        1e-9 + 0.75 * bench.REF_PERIOD,
        ["v(ve)", "v(vo)", "v(strobe)", "v(both_high)", "v(dec)"],
        f"{name}.txt",
        folder,
    )
    spice.run(text, folder, timeout=600, log_name=name)
    wave = spice.load_wrdata(folder / f"{name}.txt")
    time = wave["time"]
    level = corner["vdd"] / 2
    edge = crossings(time, wave["v(strobe)"], level, "rise")
    if len(edge) != 1:
        raise MeasureError(f"{len(edge)} comparator edges in one window")
    # caps are read just ahead of the edge, the logic outputs at the end
    before = np.searchsorted(time, edge[0] - 2e-12)
    return {
        "ve": float(wave["v(ve)"][before]),
        "vo": float(wave["v(vo)"][before]),
        "both_high": int(wave["v(both_high)"][-1] > level),
        "dec": int(wave["v(dec)"][-1] > level),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    corners.add_arguments(parser)
    parser.add_argument("--code", type=int, default=None, help="r[4:0], 0 to 31")
    parser.add_argument("--duty", type=float, nargs="*", default=DUTIES)
    args = corners.parse_args(parser, argv)
    corner = corners.resolve(args)
    folder = spice.run_folder("dcc_detector", corner["name"])
    vdd = corner["vdd"]
    code = CODES[corner["name"]] if args.code is None else args.code
    print(f"code = {code}")
    try:
        results = {}
        for duty in args.duty:
            result = run_case(corner, folder, duty, code)
            results[duty] = result
            tag = round(duty * 100)
            print(f"ve_{tag}pct_mv = {1e3 * result['ve']:.1f}")
            print(f"vo_{tag}pct_mv = {1e3 * result['vo']:.1f}")
            print(f"ve_minus_vo_{tag}pct_mv = {1e3 * (result['ve'] - result['vo']):.2f}")
            print(f"both_high_{tag}pct = {result['both_high']}")
            print(f"dec_{tag}pct = {result['dec']}")
            print(f"middle_{tag}pct_of_vdd = {50 * (result['ve'] + result['vo']) / vdd:.1f}")

        # a 50% clock in both swap states: what the two averaged searches would leave
        low, high = min(results), max(results)
        gain = ((results[high]["ve"] - results[high]["vo"]) - (results[low]["ve"] - results[low]["vo"])) / (
            200 * (high - low))
        swapped = {swap: run_case(corner, folder, 0.5, code, swap) for swap in (0, 1)}
        split = {swap: result["ve"] - result["vo"] for swap, result in swapped.items()}
        residual = (split[1] - split[0]) / (2 * gain)
        print(f"gain_mv_per_pct = {1e3 * gain:.3f}")
        print(f"ve_minus_vo_50pct_swap0_mv = {1e3 * split[0]:.2f}")
        print(f"ve_minus_vo_50pct_swap1_mv = {1e3 * split[1]:.2f}")
        print(f"residual_after_swap_pct = {residual:.3f}")
    except (spice.SimulationError, MeasureError) as error:
        print(f"dcc_detector bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
