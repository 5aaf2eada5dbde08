import argparse
import sys

import numpy as np

from benches import dcc
from benches.cells import dcc_pulsegen as bench
from iwadcc import corners, spice
from iwadcc.duty import capped_pulse, pulse_width_difference, tuner_setting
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
        ["v(ve)", "v(vo)", "v(strobe)", "v(both_high)", "v(dec)", "v(clk)", "v(xpg.clks)"],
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
    read = (time >= 1e-9 + CLOCK_READ[0]) & (time <= 1e-9 + CLOCK_READ[1])
    return {
        "ve": float(wave["v(ve)"][before]),
        "vo": float(wave["v(vo)"][before]),
        "clk": pulse_width_difference(time[read], wave["v(clk)"][read], level, 1 / frequency),
        "clks": pulse_width_difference(time[read], wave["v(xpg.clks)"][read], level, 1 / frequency),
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


# clk_out as the corrector makes it: windows on refo edges 1, 5 and 9 ns in swap states 0, 1 and 0, swap set
# 60 ps after its edge as the logic does, and cal_en falling at 13 ns; the case took 3 to 4 minutes a corner with
# its two gain runs
CLOCK_SWAPS = (0, 1, 0)
CLOCK_LOGIC_DELAY = 60e-12
# pulse widths are read where the window passes pulses, and once more with cal_en low; a new tuner code settles
# in about 0.6 ns, so the late part of the window gives the settled width
CLOCK_READ = (0.3e-9, 1.95e-9)
CLOCK_SETTLED = 1.0e-9


def stepped_source(name, levels, edges, vdd, drive=False):
    """A source holding LEVELS[k] (0 or 1) from edge k, each change 60 ps after its edge as the logic sets it.
    With DRIVE the line comes, as in the corrector, from the drawn inverter behind the logic."""
    node = name
    if drive:
        levels = [1 - level for level in levels]
        node = f"{name}_a"
    if len(set(levels)) == 1:
        lines = [f"v{name} {node} 0 {levels[0] * vdd:g}"]
    else:
        points = [(0.0, levels[0])]
        for edge, (before, after) in zip(edges[1:], zip(levels, levels[1:])):
            if before != after:
                switch = edge + CLOCK_LOGIC_DELAY
                points += [(switch, before), (switch + 20e-12, after)]
        lines = [f"v{name} {node} 0 pwl({' '.join(f'{time * 1e12:.3f}p {level * vdd:g}' for time, level in points)})"]
    if drive:
        lines.append(f"xdrv_{name} vdd vss {node} {name} drive")
    return lines


def tuner_lines(codes, edges, vdd, ideal=()):
    """The tuner lines with each window's code, set together with swap."""
    settings = [tuner_setting(codes[swap]) for swap in CLOCK_SWAPS]
    lines = []
    for key in ("tn", "tp"):
        for bit in range(5, -1, -1):
            levels = [(setting[key] >> bit) & 1 for setting in settings]
            lines += stepped_source(f"{key}{bit}", levels, edges, vdd, f"{key}{bit}" not in ideal)
    for key in ("rn", "rp"):
        lines += stepped_source(key, [setting[key] for setting in settings], edges, vdd, key not in ideal)
    return lines


def clock_deck(corner, code, codes=(0, 0), ideal=()):
    vdd = corner["vdd"]
    edges = [dcc.edge_time(index, 0.0) for index in range(len(CLOCK_SWAPS) + 1)]

    # the corrector's netlist with its logic replaced by sources
    lines = dcc.circuit(corner, 0.5, 0.0, 1, offset=0.0)
    lines = lines[:-len(dcc.logic_lines())]
    lines[0] = (f"dcc_detector on clk_out from the tuner and output buffer, 50% tap, tuner codes {codes[0]} and "
                f"{codes[1]}, no mismatch, ideal control lines: {' '.join(sorted(ideal)) or 'none'}")
    for bit, level in zip(range(4, -1, -1), bits(code)):
        lines += stepped_source(f"r{bit}", [level] * (len(CLOCK_SWAPS) + 1), edges, vdd, f"r{bit}" not in ideal)
    lines += tuner_lines(codes, edges, vdd, ideal)
    lines += stepped_source("swap", list(CLOCK_SWAPS), edges, vdd, "swap" not in ideal)
    lines += stepped_source("cal_en", [1] * len(CLOCK_SWAPS) + [0], edges, vdd, "cal_en" not in ideal)
    stop = edges[-1] + 2.1e-9
    probes = ["v(clk_out)", "v(xpg.clks)", "v(ve)", "v(vo)", "v(strobe)", "v(dec)"]
    lines += [
        ".options method=trap rshunt=1e9",
        f".tran 1p {stop * 1e9:g}n 0 0.5p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata clock.txt {' '.join(probes)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), edges


def clock_figures(wave, vdd, period, edges, swaps=CLOCK_SWAPS):
    """clk_out and clks pulse width differences and ve - vo in each window, and clk_out's with cal_en low from
    the edge after the last window."""
    if len(edges) != len(swaps) + 1:
        raise MeasureError(f"{len(edges)} edges for {len(swaps)} windows")
    time = wave["time"]
    half = vdd / 2
    strobes = crossings(time, wave["v(strobe)"], half, "rise")
    rows = []
    for edge, swap in zip(edges, swaps):
        read = (time >= edge + CLOCK_READ[0]) & (time <= edge + CLOCK_READ[1])
        own = strobes[(strobes > edge + CLOCK_READ[1]) & (strobes < edge + bench.REF_PERIOD)]
        if len(own) != 1:
            raise MeasureError(f"{len(own)} comparator clocks after the window at {edge:.3e} s")
        before = np.searchsorted(time, own[0] - 2e-12)
        settled = (time >= edge + CLOCK_SETTLED) & (time <= edge + CLOCK_READ[1])
        after = (time > own[0] + 0.5e-9) & (time < edge + bench.REF_PERIOD)
        rows.append({
            "swap": swap,
            "clk_out": pulse_width_difference(time[read], wave["v(clk_out)"][read], half, period),
            "settled": pulse_width_difference(time[settled], wave["v(clk_out)"][settled], half, period),
            "dec": int(np.median(wave["v(dec)"][after]) > half),
            "clks": pulse_width_difference(time[read], wave["v(xpg.clks)"][read], half, period),
            "split": float(wave["v(ve)"][before] - wave["v(vo)"][before]),
        })
    read = (time >= edges[-1] + CLOCK_READ[0]) & (time <= edges[-1] + CLOCK_READ[1])
    low = pulse_width_difference(time[read], wave["v(clk_out)"][read], half, period)
    return rows, low


def swap_null(rows, gain):
    """The clk_out pulse width difference at which the swap states' ve - vo average to zero, from the
    mean reading of each state and the gain in volts a percent."""
    by_state = {swap: [row for row in rows if row["swap"] == swap] for swap in (0, 1)}
    if not all(by_state.values()) or not gain > 0:
        raise MeasureError("both swap states and a positive gain are needed")
    mean = {swap: {key: float(np.mean([row[key] for row in state])) for key in ("clk_out", "split")}
            for swap, state in by_state.items()}
    # swap 1 reads the low phase as even, so its split falls as clk_out's width grows
    clock = 100 * (mean[0]["clk_out"] + mean[1]["clk_out"]) / 2
    return clock - (mean[0]["split"] - mean[1]["split"]) / (2 * gain)


def detector_gain(corner, folder, code, duties):
    """ve - vo a percent of pulse width difference, from linear-ramp clocks at the lowest and highest duty."""
    low, high = min(duties), max(duties)
    if not low < 0.5 < high:
        raise MeasureError(f"duties {duties} do not straddle 50%")
    split = [run_case(corner, folder, duty, code) for duty in (low, high)]
    return ((split[1]["ve"] - split[1]["vo"]) - (split[0]["ve"] - split[0]["vo"])) / (200 * (high - low))


def run_clock(corner, folder, code, codes=(0, 0), ideal=()):
    text, edges = clock_deck(corner, code, codes, ideal)
    (folder / "clock.txt").unlink(missing_ok=True)
    spice.run(text, folder, timeout=1800, log_name="detector_clock")
    period = 1 / (corner["params"]["n_div"] * 250e6)
    return clock_figures(spice.load_wrdata(folder / "clock.txt"), corner["vdd"], period, edges)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.dcc_detector", description=__doc__)
    corners.add_arguments(parser)
    parser.add_argument("--code", type=int, default=None, help="r[4:0], 0 to 31")
    parser.add_argument("--duty", type=float, nargs="*", default=DUTIES)
    parser.add_argument("--codes", type=int, nargs=2, default=(0, 0),
                        help="signed tuner codes of the swap 0 and swap 1 windows in the clock case")
    parser.add_argument("--ideal-lines", nargs="*", choices=dcc.CONTROLS, default=None,
                        help="clock case with these control lines (all when none is named) from ideal sources, "
                        "not from the logic's drawn drivers")
    parser.add_argument("--case", choices=("swap", "parked", "sar", "clock"), default="swap",
                        help="both swap states (default), a window after a parked clk_out, the resistance SAR, or both "
                        "swap states on clk_out from the tuner and output buffer")
    parser.add_argument("--folder", default="dcc_detector", help="run folder under build/runs outside signoff")
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder(args.folder, corner["name"])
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

        if args.case == "clock":
            gain = detector_gain(corner, folder, code, args.duty)
            ideal = () if args.ideal_lines is None else args.ideal_lines or dcc.CONTROLS
            rows, low = run_clock(corner, folder, code, args.codes, ideal)
            print(f"# tuner codes {args.codes[0]} (swap 0) and {args.codes[1]} (swap 1), ideal control lines: "
                  f"{' '.join(ideal) or 'none'}")
            for index, row in enumerate(rows):
                tag = f"window{index}_swap{row['swap']}"
                print(f"clk_out_pw_diff_{tag}_pct = {100 * row['clk_out']:.4f}")
                print(f"clk_out_pw_diff_settled_{tag}_pct = {100 * row['settled']:.4f}")
                print(f"dec_{tag} = {row['dec']}")
                print(f"clks_pw_diff_{tag}_pct = {100 * row['clks']:.4f}")
                print(f"ve_minus_vo_{tag}_mv = {1e3 * row['split']:.3f}")
            print(f"gain_mv_per_pct = {1e3 * gain:.3f}")
            print(f"clk_out_pw_diff_cal_en_low_pct = {100 * low:.4f}")
            print(f"null_pw_diff_pct = {swap_null(rows, gain):.3f}")
            # the same against each code's settled width, as the applied code is read after done
            settled = [dict(row, clk_out=row["settled"]) for row in rows]
            print(f"null_settled_pw_diff_pct = {swap_null(settled, gain):.3f}")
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
        for swap, result in swapped.items():
            print(f"clk_pw_diff_50pct_swap{swap}_pct = {100 * result['clk']:.4f}")
            print(f"clks_pw_diff_50pct_swap{swap}_pct = {100 * result['clks']:.4f}")
        rows = [{"swap": swap, "clk_out": result["clk"], "split": split[swap]} for swap, result in swapped.items()]
        print(f"null_pw_diff_pct = {swap_null(rows, gain):.3f}")
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.dcc_detector", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
