import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import dcc
from benches.cells import dcc_pulsegen as bench
from iwadcc import corners, spice
from iwadcc.duty import capped_pulse, pulse_width_difference, tuner_setting
from iwadcc.measure import MeasureError, crossings
from iwadcc.pulses import pulses_in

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


def detector_mismatch(text, seed):
    """TEXT with the detector's netlist, every device of it given its own threshold draw from SEED, in place of
    its include or its copy. The other cells stay nominal."""
    path = spice.NETLIST_DIR / "dcc_detector.spice"
    netlist = path.read_text()
    include = f".include {path}\n"
    if text.count(include) == 1:
        text = text.replace(include, spice.with_mismatch(netlist))
    elif text.count(netlist) == 1:
        text = text.replace(netlist, spice.with_mismatch(netlist))
    else:
        raise spice.SimulationError("no single detector netlist in the deck to draw mismatch on")
    # ngspice keeps the first seed it reads, so this one goes under the title, ahead of the header's
    title, rest = text.split("\n", 1)
    return f"{title}\n.option seed={seed}\n{rest}"


def run_case(corner, folder, duty, code, swap=0, tag="", seed=None):
    frequency = corner["params"]["n_div"] * 250e6
    drawn = "" if seed is None else f"seed{seed}_"
    name = f"detector_{tag}{drawn}{round(duty * 100)}pct_swap{swap}"
    text = bench.deck(
        corner,
        f"dcc_detector, one window at {duty:.0%} duty, code {code}, "
        + ("no mismatch" if seed is None else f"detector mismatch seed {seed}"),
        bench.stimulus(frequency, 1, 1, duty=duty, code=bits(code), swap=swap) + bench.instances(),
        1e-9 + 0.75 * bench.REF_PERIOD,
        ["v(ve)", "v(vo)", "v(strobe)", "v(both_high)", "v(dec)", "v(clk)", "v(xpg.clks)", "v(even)", "v(odd)",
         "v(clear)"],
        f"{name}.txt",
        folder,
    )
    if seed is not None:
        text = detector_mismatch(text, seed)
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
    releases = crossings(time, wave["v(clear)"], level, "fall")
    first_even = crossings(time, wave["v(even)"], level, "rise")
    return {
        "ve": float(wave["v(ve)"][before]),
        "vo": float(wave["v(vo)"][before]),
        "clk": pulse_width_difference(time[read], wave["v(clk)"][read], level, 1 / frequency),
        "clks": pulse_width_difference(time[read], wave["v(xpg.clks)"][read], level, 1 / frequency),
        "pins": pin_difference(time, wave["v(even)"], wave["v(odd)"], level, 1 / frequency, 0.0, edge[0]),
        "clear_lead": float(first_even[0] - releases[releases < first_even[0]][-1])
        if len(first_even) and np.any(releases < first_even[0]) else np.nan,
        "both_high": int(wave["v(both_high)"][-1] > level),
        "dec": int(wave["v(dec)"][-1] > level),
    }


def pin_difference(time, even, odd, level, period, start, stop):
    """Mean even pulse width less mean odd pulse width at the detector's pins over [START, STOP], as a share of
    PERIOD. Both pulse trains must be whole and of one count."""
    if not period > 0:
        raise MeasureError("period must be positive")
    even_pulses, even_cut = pulses_in(time, even, level, start, stop)
    odd_pulses, odd_cut = pulses_in(time, odd, level, start, stop)
    if even_cut or odd_cut:
        raise MeasureError(f"{even_cut} even and {odd_cut} odd pulses cut by the read window")
    if not even_pulses or len(even_pulses) != len(odd_pulses):
        raise MeasureError(f"{len(even_pulses)} even and {len(odd_pulses)} odd pulses, one equal count needed")
    widths = [np.mean([fall - rise for rise, fall in pulses]) for pulses in (even_pulses, odd_pulses)]
    return float((widths[0] - widths[1]) / period)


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


# the offset case with seeds 1 to 8 at 8 jobs: about 1 minute with the linear-ramp clock alone (ff); the clk_out
# drive simulates the tuner and output buffer as well and takes several times as long
OFFSET_SEEDS = tuple(range(1, 9))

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


def clock_deck(corner, code, codes=(0, 0), ideal=(), data_name="clock.txt"):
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
    probes = ["v(clk_out)", "v(xpg.clks)", "v(ve)", "v(vo)", "v(strobe)", "v(dec)", "v(even)", "v(odd)"]
    lines += [
        ".options method=trap rshunt=1e9",
        f".tran 1p {stop * 1e9:g}n 0 0.5p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_name} {' '.join(probes)}",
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


def run_clock(corner, folder, code, codes=(0, 0), ideal=(), seed=None):
    name = "detector_clock" if seed is None else f"detector_clock_seed{seed}"
    text, edges = clock_deck(corner, code, codes, ideal, f"{name}.txt")
    if seed is not None:
        text = detector_mismatch(text, seed).replace(", no mismatch,", f", detector mismatch seed {seed},", 1)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    spice.run(text, folder, timeout=1800, log_name=name)
    period = 1 / (corner["params"]["n_div"] * 250e6)
    wave = spice.load_wrdata(folder / f"{name}.txt")
    rows, low = clock_figures(wave, corner["vdd"], period, edges)
    for row, pins in zip(rows, clock_pins(wave, corner["vdd"], period, edges)):
        row["pins"] = pins
    return rows, low


def clock_pins(wave, vdd, period, edges):
    """The even less odd pulse width at the detector's pins in each window of the clock case."""
    time = wave["time"]
    half = vdd / 2
    strobes = crossings(time, wave["v(strobe)"], half, "rise")
    found = []
    for edge in edges[:-1]:
        own = strobes[(strobes > edge + CLOCK_READ[1]) & (strobes < edge + bench.REF_PERIOD)]
        if len(own) != 1:
            raise MeasureError(f"{len(own)} comparator clocks after the window at {edge:.3e} s")
        found.append(pin_difference(time, wave["v(even)"], wave["v(odd)"], half, period, edge, own[0]))
    return found


def pin_gain(low, high):
    """ve - vo a percent of the period of pins' pulse width difference, from a window on each side of 50%."""
    for row in (low, high):
        if not all(np.isfinite(row.get(key, np.nan)) for key in ("split", "pins")):
            raise MeasureError("each gain window needs a finite split and pin difference")
    step = 100 * (high["pins"] - low["pins"])
    if abs(step) < 1e-3:
        raise MeasureError(f"the gain windows differ by {step:.2e}% of the period at the pins")
    gain = (high["split"] - low["split"]) / step
    if not gain > 0:
        raise MeasureError(f"gain {1e3 * gain:.3f} mV a percent is not positive")
    return gain


def detector_offset(split, pins, gain):
    """ve - vo at equal even and odd pulses, in volts and in percent of the period: the split less what the pins'
    pulse width difference PINS (a share of the period) accounts for at GAIN (volts a percent)."""
    if not gain > 0 or not np.isfinite(gain):
        raise MeasureError(f"gain {gain} must be positive and finite")
    if not np.isfinite(split) or not np.isfinite(pins):
        raise MeasureError("split and pin difference must be finite")
    volts = split - gain * 100 * pins
    return float(volts), float(volts / gain)


def spread(values):
    """Mean and rms about zero of per-seed offsets."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("two finite offsets or more are needed")
    return float(np.mean(values)), float(np.sqrt(np.mean(values ** 2)))


def offset_case(corner, folder, code, drives, seeds, jobs):
    """ve - vo at equal pulses without mismatch and for each seed, in each drive, and the gain at the pins."""
    draws = [None, *seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        gain_runs = [pool.submit(run_case, corner, folder, duty, code) for duty in DUTIES]
        swap_runs = {(seed, swap): pool.submit(run_case, corner, folder, 0.5, code, swap, "offset_", seed)
                     for seed in draws for swap in (0, 1)} if "swap" in drives else {}
        clock_runs = {seed: pool.submit(run_clock, corner, folder, code, seed=seed)
                      for seed in draws} if "clock" in drives else {}
        low, high = [dict(run.result(), split=run.result()["ve"] - run.result()["vo"]) for run in gain_runs]
        gain = pin_gain(low, high)
        print(f"gain_mv_per_pct = {1e3 * gain:.3f}")
        print(f"# gain windows at {DUTIES[0]:.0%} and {DUTIES[1]:.0%}: pins {100 * low['pins']:+.4f} and "
              f"{100 * high['pins']:+.4f}% of the period")
        readings = {}
        for (seed, swap), run in swap_runs.items():
            result = run.result()
            readings.setdefault(("swap", seed), []).append(
                (f"swap{swap}", result["ve"] - result["vo"], result["pins"]))
            if seed is None:
                print(f"# swap drive, swap {swap}: clear released {1e12 * result['clear_lead']:.1f} ps ahead of the "
                      f"first even pulse, both_high {result['both_high']}, middle "
                      f"{50 * (result['ve'] + result['vo']) / corner['vdd']:.1f}% of vdd")
        for seed, run in clock_runs.items():
            rows, _ = run.result()
            readings[("clock", seed)] = [(f"window{index}_swap{row['swap']}", row["split"], row["pins"])
                                         for index, row in enumerate(rows)]
    for drive in drives:
        per_seed = {}
        for seed in draws:
            tag = "nominal" if seed is None else f"seed{seed}"
            volts = []
            for state, split, pins in readings[(drive, seed)]:
                offset, share = detector_offset(split, pins, gain)
                volts.append(offset)
                print(f"{drive}_{tag}_{state}_split_mv = {1e3 * split:.3f}")
                print(f"{drive}_{tag}_{state}_pins_pct = {100 * pins:.4f}")
                print(f"{drive}_{tag}_{state}_offset_mv = {1e3 * offset:.3f}")
                print(f"{drive}_{tag}_{state}_offset_pct = {share:.4f}")
            per_seed[seed] = float(np.mean(volts))
            print(f"{drive}_{tag}_offset_mv = {1e3 * per_seed[seed]:.3f}")
            print(f"{drive}_{tag}_offset_pct = {per_seed[seed] / gain:.4f}")
        if len(seeds) > 1:
            mean, rms = spread([per_seed[seed] for seed in seeds])
            print(f"{drive}_seeds_mean_mv = {1e3 * mean:.3f}")
            print(f"{drive}_seeds_rms_mv = {1e3 * rms:.3f}")
            print(f"{drive}_seeds_mean_pct = {mean / gain:.4f}")
            print(f"{drive}_seeds_rms_pct = {rms / gain:.4f}")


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
    parser.add_argument("--case", choices=("swap", "parked", "sar", "clock", "offset"), default="swap",
                        help="both swap states (default), a window after a parked clk_out, the resistance SAR, both "
                        "swap states on clk_out from the tuner and output buffer, or ve - vo at equal pulses with "
                        "and without mismatch")
    parser.add_argument("--drive", nargs="+", choices=("swap", "clock"), default=("swap", "clock"),
                        help="offset case: the swap case's linear-ramp clock, clk_out from the tuner, or both")
    parser.add_argument("--seeds", nargs="*", default=[str(seed) for seed in OFFSET_SEEDS],
                        help="offset case: mismatch seeds drawn on the detector's own devices")
    corners.add_jobs(parser)
    parser.add_argument("--folder", default="dcc_detector", help="run folder under build/runs outside signoff")
    args = corners.parse_args(parser, argv)
    try:
        seeds = [corners.seed(value) for value in args.seeds]
    except corners.CornerError as error:
        corners.fail("cells.dcc_detector", error)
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
        if args.case == "offset":
            offset_case(corner, folder, code, args.drive, seeds, args.jobs)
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
