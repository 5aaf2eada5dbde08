import argparse
import itertools
import sys

import numpy as np

from iwadcc import corners, spice
from iwadcc.duty import capped_pulse
from iwadcc.measure import MeasureError, crossings
from iwadcc.pulses import preceding, window_counts, windows

CELLS = ["dcc_pulsegen", "dcc_detector", "dcc_comparator"]
REF_PERIOD = 4e-9
EDGE = 12e-12
PHASES = {6.5e9: 4, 5.5e9: 3}


def ref_edges(count, period, phases, start=1e-9):
    """refo edges, each cycle slid by a further 1/PHASES of the clock period."""
    points = [(0.0, 0.0)]
    for cycle in range(count):
        shift = start + cycle * REF_PERIOD + (cycle % phases) * period / phases
        rise, fall = shift, shift + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
    return points


def pwl(points, scale="{vdd}"):
    body = " ".join(f"{t * 1e12:.3f}p {scale if v else 0}" for t, v in points)
    return f"pwl({body})"


def stimulus(frequency, cycles, phases, duty=0.5, code=(0, 1, 1, 1, 1), swap=0):
    """Sources for clk_out, refo, cal_en and the static controls, each through a real impedance."""
    period = 1 / frequency
    ramp, high = capped_pulse(duty, period, EDGE)
    lines = [
        "vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        f"vck ck_src 0 pulse(0 {{vdd}} 0.2n {ramp * 1e12:.3f}p {ramp * 1e12:.3f}p {high * 1e12:.3f}p {period * 1e12:.4f}p)",
        "rck ck_src clk 100",
        "* sampling switch load of clk_out",
        "cck clk vss {20f*cap_scale}",
        f"vref ref_src 0 {pwl(ref_edges(cycles, period, phases))}",
        "rref ref_src refo 200",
        "ven en_src 0 pwl(0 0 0.5n 0 0.52n {vdd})",
        "ren en_src cal_en 500",
        f"vsw sw_src 0 {{{swap}*vdd}}",
        "rsw sw_src swap 500",
    ]
    for bit, value in zip(range(4, -1, -1), code):
        lines += [f"vr{bit} r{bit}_src 0 {{{value}*vdd}}", f"rr{bit} r{bit}_src r{bit} 500"]
    return lines


def instances():
    """The three cells as they sit in the corrector, with the logic's input load on dec and both_high."""
    return [
        "xpg vdd vss clk refo cal_en swap decided even odd strobe clear dcc_pulsegen",
        "xdet vdd vss even odd vss r4 r3 r2 r1 r0 strobe clear ve vo both_high dcc_detector",
        "xcmp vdd vss ve vo cal_en strobe dec tick decided dcc_comparator",
        "xld vss vdd dec dec_load INVx1_ASAP7_75t_R",
        "xlb vss vdd both_high both_load INVx1_ASAP7_75t_R",
        "xlt vss vdd tick tick_load INVx1_ASAP7_75t_R",
    ]


def light_loads():
    """Kit inverters in place of the swap gates, comparator clock and reset switches."""
    # no comparator, so the clear runs on its bound alone
    lines = ["xpg vdd vss clk refo cal_en swap decided even odd strobe clear dcc_pulsegen", "vdecided decided vss 0"]
    for net, count in (("even", 2), ("odd", 2), ("strobe", 2), ("clear", 3)):
        for index in range(count):
            lines.append(f"xl{net}{index} vss vdd {net} {net}_load{index} INVx1_ASAP7_75t_R")
    return lines


def deck(corner, title, body, stop, probes, data_name, folder, cells=CELLS, step="1p"):
    return "\n".join(
        [title]
        + spice.header_lines(corner)
        + spice.cell_netlist_lines(cells, kit=["INVx1_ASAP7_75t_R"])
        + body
        + [
            "* the operating point fails at -40 C on stack nodes left floating between off devices",
            ".options method=trap rshunt=1e9",
            f".tran {step} {stop * 1e9:g}n",
            ".control",
            "run",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {data_name} {' '.join(probes)}",
            ".endc",
            ".end",
            "",
        ]
    )


def run_case(corner, folder, frequency, phases, swap=0):
    name = f"pulsegen_{frequency / 1e9:.1f}ghz_swap{swap}".replace(".", "p")
    text = deck(
        corner,
        f"dcc_pulsegen at {frequency / 1e9:.1f} GHz, swap {swap}, refo phase swept over one clock period",
        stimulus(frequency, phases + 1, phases, swap=swap) + light_loads(),
        (phases + 0.4) * REF_PERIOD,
        ["v(clk)", "v(refo)", "v(even)", "v(odd)", "v(strobe)", "v(clear)"],
        f"{name}.txt",
        folder,
        cells=["dcc_pulsegen"],
    )
    spice.run(text, folder, timeout=600, log_name=name)
    return spice.load_wrdata(folder / f"{name}.txt")


def measure(wave, vdd, frequency):
    time = wave["time"]
    level = vdd / 2
    period = 1 / frequency
    pairs = windows(crossings(time, wave["v(clear)"], level, "fall"), crossings(time, wave["v(strobe)"], level, "rise"))
    rows = window_counts(time, wave["v(even)"], wave["v(odd)"], level, pairs)
    refo_rise = crossings(time, wave["v(refo)"], level, "rise")
    refo_fall = crossings(time, wave["v(refo)"], level, "fall")
    first_even = np.array([row["first_even"] for row in rows])
    last_odd = np.array([row["last_odd"] for row in rows])
    closes = np.array([row["close"] for row in rows])
    if np.any(np.isnan(first_even)) or np.any(np.isnan(last_odd)):
        raise MeasureError("a window passed no even or no odd pulse")
    refo_before_open = preceding(first_even, refo_rise)
    refo_before_close = preceding(closes, refo_fall)
    even_counts = np.array([row["even"] for row in rows])
    odd_counts = np.array([row["odd"] for row in rows])
    return {
        "windows": len(rows),
        "even_min": int(even_counts.min()),
        "even_max": int(even_counts.max()),
        "count_diff_max": int(np.max(np.abs(even_counts - odd_counts))),
        "cut": int(sum(row["cut"] for row in rows)),
        "width_diff_ps": 1e12 * float(np.mean([row["even_width"] - row["odd_width"] for row in rows])),
        "width_low_pct": 100 * min(min(row["even_width"], row["odd_width"]) for row in rows) / (period / 2),
        "open_min_ps": 1e12 * float(np.nanmin(refo_before_open)),
        "close_max_ps": 1e12 * float(np.nanmax(refo_before_close)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.dcc_pulsegen", description=__doc__)
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("dcc_pulsegen", corner["name"])
    try:
        for (frequency, phases), swap in itertools.product(PHASES.items(), (0, 1)):
            wave = run_case(corner, folder, frequency, phases, swap)
            figures = measure(wave, corner["vdd"], frequency)
            tag = f"{frequency / 1e9:.1f}ghz".replace(".", "p") + ("_swap1" if swap else "")
            print(f"windows_{tag} = {figures['windows']}")
            print(f"even_pulses_min_{tag} = {figures['even_min']}")
            print(f"even_pulses_max_{tag} = {figures['even_max']}")
            print(f"count_diff_max_{tag} = {figures['count_diff_max']}")
            print(f"cut_pulses_{tag} = {figures['cut']}")
            print(f"width_diff_{tag}_ps = {figures['width_diff_ps']:.3f}")
            print(f"width_least_{tag}_pct_of_half_period = {figures['width_low_pct']:.1f}")
            print(f"window_open_after_refo_rise_min_{tag}_ps = {figures['open_min_ps']:.1f}")
            print(f"strobe_after_refo_fall_max_{tag}_ps = {figures['close_max_ps']:.1f}")
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.dcc_pulsegen", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
