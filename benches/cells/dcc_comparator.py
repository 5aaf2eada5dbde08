import argparse
import sys

import numpy as np

from benches.cells import dcc_pulsegen as bench
from iwadcc import corners, spice
from iwadcc.measure import MeasureError, crossings

STEP = 2e-3
COMMON = 0.55
EDGES = (1.0e-9, 2.5e-9, 4.0e-9, 5.5e-9)
SIGNS = (1, -1, -1, 1)
SMALL = 0.1e-3
SMALL_SIGNS = (1, -1, 1)


def stimulus():
    """ve and vo step to +-STEP/2 about COMMON*vdd ahead of each strobe edge, through the caps' own 250 fF."""
    points_e, points_o = [], []
    for edge, sign in zip(EDGES, SIGNS):
        start = edge - 0.6e-9
        for time in (start, start + 20e-12):
            settled = time > start
            points_e.append((time, sign * STEP / 2 if settled else 0.0))
            points_o.append((time, -sign * STEP / 2 if settled else 0.0))

    def source(points):
        body = " ".join(f"{t * 1e12:.1f}p {{{COMMON}*vdd+{v:g}}}" for t, v in [(0.0, 0.0)] + points)
        return f"pwl({body})"

    strobe = " ".join(
        f"{(edge + shift) * 1e12:.1f}p {{{level}*vdd}}"
        for edge in EDGES
        for shift, level in ((-10e-12, 0), (0, 1), (0.6e-9, 1), (0.61e-9, 0))
    )
    return [
        "vsup vdd 0 {vdd}",
        "vgnd vss 0 0",
        f"vve ve_src 0 {source(points_e)}",
        "rve ve_src ve 1k",
        "cve ve vss {250f*cap_scale}",
        f"vvo vo_src 0 {source(points_o)}",
        "rvo vo_src vo 1k",
        "cvo vo vss {250f*cap_scale}",
        "ven cal_en 0 {vdd}",
        f"vst st_src 0 pwl(0 0 {strobe})",
        "rst st_src strobe 500",
        "xcmp vdd vss ve vo cal_en strobe dec tick decided dcc_comparator",
        "xld vss vdd dec dec_load INVx1_ASAP7_75t_R",
        "xlt vss vdd tick tick_load INVx1_ASAP7_75t_R",
        "xls vss vdd strobe strobe_load INVx1_ASAP7_75t_R",
    ]


def clear_stimulus(frequency):
    """Pulse generator, detector and comparator as in the corrector, with every resistor finger off and the caps
    held at COMMON*vdd +-SMALL/2 through 4 kOhm (about 1 ns with the caps), so the clear runs against them."""
    def held(factor):
        points, last = [f"0 {{{COMMON}*vdd}}"], 0.0
        for cycle, sign in enumerate(SMALL_SIGNS):
            change = cycle * bench.REF_PERIOD + 0.5e-9
            points += [f"{change * 1e12:.0f}p {{{COMMON}*vdd+{last:g}}}",
                       f"{(change + 20e-12) * 1e12:.0f}p {{{COMMON}*vdd+{factor * sign * SMALL / 2:g}}}"]
            last = factor * sign * SMALL / 2
        return f"pwl({' '.join(points)})"

    return bench.stimulus(frequency, len(SMALL_SIGNS), 1, code=(0, 0, 0, 0, 0)) + bench.instances() + [
        f"vpe pe_src 0 {held(1)}",
        "rpe pe_src ve 4k",
        f"vpo po_src 0 {held(-1)}",
        "rpo po_src vo 4k",
    ]


def small_decisions(corner, folder):
    """Each window's sign, decision, time from the comparator clock to decided, and from decided to the clear."""
    frequency = corner["params"]["n_div"] * 250e6
    text = bench.deck(corner, f"dcc_comparator, +-{SMALL * 1e3:g} mV with the clear running", clear_stimulus(frequency),
                      len(SMALL_SIGNS) * bench.REF_PERIOD + 0.5e-9,
                      ["v(dec)", "v(xcmp.ck)", "v(decided)", "v(clear)", "v(ve)", "v(vo)"], "small.txt", folder)
    spice.run(text, folder, timeout=600, log_name="small")
    wave = spice.load_wrdata(folder / "small.txt")
    time = wave["time"]
    level = corner["vdd"] / 2
    # the comparator also fires as cal_en rises, on reset caps, before the first window
    clocks = [clock for clock in crossings(time, wave["v(xcmp.ck)"], level, "rise") if clock > 1e-9]
    if len(clocks) != len(SMALL_SIGNS):
        raise MeasureError(f"{len(clocks)} comparator clock edges, {len(SMALL_SIGNS)} expected")
    decided = crossings(time, wave["v(decided)"], level, "rise")
    clears = crossings(time, wave["v(clear)"], level, "rise")
    rows = []
    for clock, sign in zip(clocks, SMALL_SIGNS):
        before = np.searchsorted(time, clock - 2e-12)
        split = wave["v(ve)"][before] - wave["v(vo)"][before]
        done = decided[(decided > clock) & (decided < clock + 1e-9)]
        clear = clears[(clears > clock) & (clears < clock + 1e-9)]
        if not len(done) or not len(clear):
            raise MeasureError(f"no decision or no clear within 1 ns of the clock at {clock:.3e} s")
        settled = wave["v(dec)"][np.searchsorted(time, clock + 0.9e-9)] > level
        rows.append({"split": split, "right": settled == (sign > 0), "decision": done[0] - clock,
                     "clear_after": clear[0] - done[0]})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.dcc_comparator", description=__doc__)
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("dcc_comparator", corner["name"])
    try:
        text = bench.deck(
            corner,
            "dcc_comparator, +-2 mV decisions",
            stimulus(),
            EDGES[-1] + 0.5e-9,
            ["v(dec)", "v(strobe)", "v(xcmp.ck)", "v(xcmp.oe)", "v(xcmp.oo)", "v(tick)"],
            "comparator.txt",
            folder,
            cells=["dcc_comparator"],
        )
        spice.run(text, folder, timeout=300, log_name="comparator")
        wave = spice.load_wrdata(folder / "comparator.txt")
        time = wave["time"]
        level = corner["vdd"] / 2
        clocks = crossings(time, wave["v(xcmp.ck)"], level, "rise")
        if len(clocks) != len(EDGES):
            raise MeasureError(f"{len(clocks)} comparator clock edges, {len(EDGES)} expected")
        right = 0
        slowest = 0.0
        for clock, sign in zip(clocks, SIGNS):
            window = (time > clock) & (time < clock + 0.4e-9)
            loser = wave["v(xcmp.oe)"] if sign > 0 else wave["v(xcmp.oo)"]
            fall = crossings(time[window], loser[window], level, "fall")
            slowest = max(slowest, fall[0] - clock if len(fall) else np.inf)
            settled = wave["v(dec)"][np.searchsorted(time, clock + 0.3e-9)] > level
            right += int(settled == (sign > 0))
        print(f"decisions = {len(SIGNS)}")
        print(f"right_decisions = {right}")
        print(f"decision_time_2mv_ps = {1e12 * slowest:.1f}")
        print(f"tick_flips = {len(crossings(time, wave['v(tick)'], level, 'both'))}")

        rows = small_decisions(corner, folder)
        for row in rows:
            print(f"# {1e3 * row['split']:+.3f} mV at the clock: right {int(row['right'])}, decided after "
                  f"{1e12 * row['decision']:.1f} ps, clear {1e12 * row['clear_after']:.1f} ps later")
        print(f"right_decisions_0p1mv = {sum(row['right'] for row in rows)}")
        print(f"decisions_0p1mv = {len(rows)}")
        print(f"decision_time_0p1mv_ps = {1e12 * max(row['decision'] for row in rows):.1f}")
        print(f"clear_after_decision_min_ps = {1e12 * min(row['clear_after'] for row in rows):.1f}")
        print(f"split_0p1mv_min_uv = {1e6 * min(abs(row['split']) for row in rows):.1f}")
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.dcc_comparator", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
