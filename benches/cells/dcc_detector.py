import argparse
import sys

import numpy as np

from benches.cells import dcc_pulsegen as bench
from iwadcc import corners, spice
from iwadcc.duty import capped_pulse
from iwadcc.measure import MeasureError, crossings

# r[4:0] (finger on when its bit is high) that leaves both caps just above vdd/2 after one window
CODES = {"tt": 12, "ss": 22, "ff": 7}
DUTIES = (0.45, 0.55)

# clk_out stops and starts again this long after a rising refo edge, so it stops inside an open window (the
# window opens about 0.25 ns after the edge); a stop before the window opens leaves nothing behind
PARK_DELAY = 500e-12
# parked level, duty before, duty after: the window after the parked one must undo the decision before it
PARKED = (("high", 0.55, 0.45), ("low", 0.45, 0.55))


def bits(code):
    return tuple((code >> bit) & 1 for bit in range(4, -1, -1))


def run_case(corner, folder, duty, code, swap=0, tag=""):
    frequency = corner["params"]["n_div"] * 250e6
    name = f"detector_{tag}{round(duty * 100)}pct_swap{swap}"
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


def parked_clock(frequency, level, before, after, start=1e-9):
    """clk_out running at BEFORE through the first window, parked at LEVEL through the second, and running at
    AFTER from the third refo edge on, each change PARK_DELAY after its refo edge."""
    period = 1 / frequency
    park = start + bench.REF_PERIOD + PARK_DELAY
    resume = park + bench.REF_PERIOD
    stop = start + 3 * bench.REF_PERIOD
    points = [(0.0, 0)]

    def edge(time, rising, ramp):
        points.extend([(time, 1 - rising), (time + ramp, rising)])

    ramp, high = capped_pulse(before, period, bench.EDGE)
    rise = 0.2e-9
    while rise + period <= park:
        edge(rise, 1, ramp)
        edge(rise + ramp + high, 0, ramp)
        rise += period
    if level == "high":
        edge(rise, 1, ramp)
        ramp, high = capped_pulse(after, period, bench.EDGE)
        edge(resume, 0, ramp)
        rise = resume + period - high
    else:
        ramp, high = capped_pulse(after, period, bench.EDGE)
        rise = resume
    while rise < stop:
        edge(rise, 1, ramp)
        edge(rise + ramp + high, 0, ramp)
        rise += period
    return f"vck ck_src 0 {bench.pwl(points)}"


def parked_figures(wave, vdd):
    """Comparator clocks in each of the three windows, clk_out edges while parked, the caps ahead of the last
    comparator clock and the decision at the end."""
    time = wave["time"]
    half = vdd / 2
    strobes = crossings(time, wave["v(strobe)"], half, "rise")
    starts = 1e-9 + bench.REF_PERIOD * np.arange(4)
    counts = [int(np.sum((strobes > low) & (strobes <= high))) for low, high in zip(starts[:-1], starts[1:])]
    if counts[0] != 1 or counts[2] != 1:
        raise MeasureError(f"comparator clocks per window {counts}, one expected in the running windows")
    last = np.searchsorted(time, strobes[-1] - 2e-12)
    clock_rises = crossings(time, wave["v(clk)"], half, "rise")
    parked = (clock_rises > starts[1] + PARK_DELAY + 1e-12) & (clock_rises < starts[2] + PARK_DELAY - 1e-12)
    return {
        "strobes_parked": counts[1],
        "clock_edges_parked": int(np.sum(parked)),
        "ve_minus_vo": float(wave["v(ve)"][last] - wave["v(vo)"][last]),
        "dec": int(wave["v(dec)"][-1] > half),
    }


def run_parked(corner, folder, level, before, after, code):
    frequency = corner["params"]["n_div"] * 250e6
    name = f"detector_parked_{level}"
    lines = bench.stimulus(frequency, 3, 1, code=bits(code))
    lines = [parked_clock(frequency, level, before, after) if line.startswith("vck ") else line for line in lines]
    text = bench.deck(
        corner,
        f"dcc_detector, clk_out parked {level} for one window, {before:.0%} before and {after:.0%} after",
        lines + bench.instances(),
        1e-9 + 2.8 * bench.REF_PERIOD,
        ["v(clk)", "v(ve)", "v(vo)", "v(strobe)", "v(dec)", "v(tick)"],
        f"{name}.txt",
        folder,
    )
    spice.run(text, folder, timeout=900, log_name=name)
    return parked_figures(spice.load_wrdata(folder / f"{name}.txt"), corner["vdd"])


def resistance_sar(corner, folder):
    """The calibration's resistance SAR on single windows at 50% duty: a finger is taken off while both caps end
    high, and the result is one finger above the last code that left them low."""
    code, bit, tried = 16, 4, []
    while True:
        high = run_case(corner, folder, 0.5, code, tag="sar_")["both_high"]
        tried.append(code)
        kept = code & ~(1 << bit) if high else code
        if bit == 0:
            return min(kept + 1, 31), kept, tried
        code, bit = kept | (1 << (bit - 1)), bit - 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    corners.add_arguments(parser)
    parser.add_argument("--code", type=int, default=None, help="r[4:0], 0 to 31")
    parser.add_argument("--duty", type=float, nargs="*", default=DUTIES)
    parser.add_argument("--case", choices=("swap", "parked", "sar"), default="swap",
                        help="both swap states (default), a window after a parked clk_out, or the resistance SAR")
    args = corners.parse_args(parser, argv)
    corner = corners.resolve(args)
    folder = spice.run_folder("dcc_detector", corner["name"])
    vdd = corner["vdd"]
    code = CODES[corner["name"]] if args.code is None else args.code
    print(f"code = {code}")
    try:
        if args.case == "parked":
            for level, before, after in PARKED:
                result = run_parked(corner, folder, level, before, after, code)
                print(f"clock_edges_parked_{level} = {result['clock_edges_parked']}")
                print(f"strobes_in_parked_{level}_window = {result['strobes_parked']}")
                print(f"ve_minus_vo_after_parked_{level}_mv = {1e3 * result['ve_minus_vo']:.2f}")
                print(f"dec_after_parked_{level} = {result['dec']}")
                print(f"dec_expected_after_parked_{level} = {int(after > 0.5)}")
            return 0
        if args.case == "sar":
            final, kept, tried = resistance_sar(corner, folder)
            print(f"# codes tried {' '.join(map(str, tried))}")
            print(f"sar_last_low = {kept}")
            print(f"sar_code = {final}")
            return 0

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
