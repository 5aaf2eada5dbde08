import argparse
import sys

import numpy as np

from iwadcc import corners, spice
from iwadcc.divider import causal_delays, clock_pwl, edges_between, pwl_text
from iwadcc.measure import MeasureError, crossings

SEGMENTS = [(6.8e9, 30), (5.0e9, 16)]
SETTLE = 4

# start states: toggle node, latch node, dynamic node (fractions of vdd); the last one is no legal state
STATES = {"low": (0.0, 1.0, 1.0), "high": (1.0, 0.0, 1.0), "mid": (0.5, 0.5, 0.0)}


def deck(corner, folder):
    vdd = corner["vdd"]
    points, end = clock_pwl(SEGMENTS, vdd, 12e-12, start=50e-12)
    lines = ["div2 cell bench"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["div2"], kit=["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"])
    lines += ["vsupply vdd 0 {vdd}", "vground vss 0 0", f"vsource source 0 pwl({pwl_text(points)})"]
    initial = []
    for name, (toggle, first, second) in STATES.items():
        lines += [
            f"rsource_{name} source drive_{name} 100",
            f"xdrive1_{name} vss vdd drive_{name} clkb_{name} INVx1_ASAP7_75t_R",
            f"xdrive2_{name} vss vdd clkb_{name} clk_{name} INVx2_ASAP7_75t_R",
            f"cdrive_{name} drive_{name} vss {{wire_cap}}",
            f"cclkb_{name} clkb_{name} vss {{wire_cap}}",
            f"xdut_{name} vdd vss clk_{name} q_{name} qb_{name} div2",
            f"xload1_{name} vss vdd q_{name} load1_{name} INVx4_ASAP7_75t_R",
            f"xload2_{name} vss vdd q_{name} load2_{name} INVx2_ASAP7_75t_R",
            f"xload3_{name} vss vdd qb_{name} load3_{name} INVx1_ASAP7_75t_R",
        ]
        initial += [f"v(xdut_{name}.toggle)={toggle * vdd:g}", f"v(xdut_{name}.first)={first * vdd:g}",
                    f"v(xdut_{name}.second)={second * vdd:g}"]
    # the dynamic nodes leave no operating point at some corners, so the run starts from the .ic state
    lines += [".ic " + " ".join(initial), ".options method=trap", f".tran 1p {end:.4e} 0 2p uic"]
    vectors = " ".join(f"v(clk_{n}) v(q_{n}) v(qb_{n})" for n in STATES)
    lines += [".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata div2.dat {vectors}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", end


def measure(data, vdd, end):
    time = data["time"]
    boundary = 50e-12 + SEGMENTS[0][1] / SEGMENTS[0][0]
    figures, good = {}, True
    delays, swings = [], []
    for name in STATES:
        clock = crossings(time, data[f"v(clk_{name})"], vdd / 2, "rise")
        q = data[f"v(q_{name})"]
        rises = crossings(time, q, vdd / 2, "rise")
        for label, (low, high) in (("6g8", (0.0, boundary)), ("5g0", (boundary, end))):
            inside = clock[(clock > low) & (clock < high)]
            if len(inside) < SETTLE + 8:
                raise MeasureError(f"{name} start: {len(inside)} clock edges in the {label} segment")
            edges = rises[(rises > inside[SETTLE]) & (rises < inside[-2])]
            counts = edges_between(inside, edges)
            ok = bool(np.all(counts == 2)) and len(counts) >= 4
            figures[f"toggle_{label}_{name}"] = int(ok)
            good &= ok
            if label == "6g8":
                delays.extend(causal_delays(inside, edges))
                window = (time > inside[SETTLE]) & (time < high)
                swings.append((q[window].min(), q[window].max()))
    figures["clk_to_q_6g8_ps"] = float(np.max(delays)) * 1e12
    figures["q_low_max_mv"] = max(low for low, _ in swings) * 1e3
    figures["q_high_min_mv"] = min(high for _, high in swings) * 1e3
    good &= figures["q_low_max_mv"] < 0.1 * vdd * 1e3 and figures["q_high_min_mv"] > 0.9 * vdd * 1e3
    return figures, good


def main(argv=None):
    parser = argparse.ArgumentParser(description="div2 toggling at 6.8 and 5.0 GHz from three start states")
    corners.add_arguments(parser)
    corner = corners.resolve(parser.parse_args(argv))
    folder = spice.run_folder("div2", corner["name"])
    try:
        text, end = deck(corner, folder)
        spice.run(text, folder, timeout=600, log_name="div2")
        data = spice.load_wrdata(folder / "div2.dat")
        figures, good = measure(data, corner["vdd"], end)
    except (spice.SimulationError, MeasureError) as error:
        print(f"div2 bench failed: {error}", file=sys.stderr)
        return 2
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    print(f"check = {int(good)}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
