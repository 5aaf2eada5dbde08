# about 95 s at tt on one core, a third of it for each ratio
import argparse
import sys
import time as clock_time

from iwadcc import corners, spice
from iwadcc.divider import clock_pwl, count_after, edges_between, pwl_text
from iwadcc.measure import MeasureError, crossings

FREQUENCY = 6.8e9
RESET_CYCLES = 16
PERIODS = 4
SELECT = {22: (0, 0), 24: (0, 1), 26: (1, 0)}
WATCHED = ["d0"] + [f"q{i}" for i in range(7)]


def deck(corner, folder, n_div):
    vdd = corner["vdd"]
    cycles = RESET_CYCLES + 12 + PERIODS * n_div
    points, end = clock_pwl([(FREQUENCY, cycles)], vdd, 12e-12, start=50e-12)
    release = 50e-12 + (RESET_CYCLES + 0.25) / FREQUENCY
    nsel1, nsel0 = SELECT[n_div]
    lines = [f"counter cell bench, N = {n_div}"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["div2", "counter"], kit=["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"])
    lines += [f".include {spice.SPICE_DIR / 'divider.sp'}"]
    lines += [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vsource source 0 pwl({pwl_text(points)})",
        "rsource source drive 100",
        "xdrive1 vss vdd drive clkb INVx1_ASAP7_75t_R",
        "xdrive2 vss vdd clkb clk INVx2_ASAP7_75t_R",
        "cdrive drive vss {wire_cap}",
        "cclkb clkb vss {wire_cap}",
        f"vreset reset 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd:g})",
        "rreset reset rst_n 100",
        f"vsel1 select1 0 {nsel1 * vdd:g}",
        "rsel1 select1 nsel1 100",
        f"vsel0 select0 0 {nsel0 * vdd:g}",
        "rsel0 select0 nsel0 100",
        "xdivider vdd vss clk nsel1 nsel0 rst_n div divb divider",
        "xload1 vss vdd div load1 INVx2_ASAP7_75t_R",
        "xload2 vss vdd divb load2 INVx2_ASAP7_75t_R",
        ".options method=trap",
        f".tran 1p {end:.4e} 0 3p uic",
    ]
    # the dynamic nodes leave no operating point at some corners, so the run starts from an arbitrary
    # state that reset clears
    state = " ".join(f"v(xdivider.xcounter.q{i})=0" for i in range(7))
    lines.append(f".ic v(xdivider.xdiv2.toggle)=0 {state}")
    inner = " ".join(f"v(xdivider.xcounter.{node})" for node in WATCHED)
    lines += [".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata counter.dat v(clk) v(xdivider.half) v(rst_n) v(div) v(divb) {inner}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(data, vdd, n_div):
    time = data["time"]
    clock = crossings(time, data["v(clk)"], vdd / 2, "rise")
    half = crossings(time, data["v(xdivider.half)"], vdd / 2, "rise")
    div = crossings(time, data["v(div)"], vdd / 2, "rise")
    release_time = crossings(time, data["v(rst_n)"], vdd / 2, "rise")[0]
    div = div[div > release_time]
    if len(div) < PERIODS + 1:
        raise MeasureError(f"{len(div)} div rising edges after release, {PERIODS + 1} needed")
    counts = edges_between(clock, div)
    figures = {
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "first_div_after_release_half_cycles": count_after(release_time, half, div[0]),
    }

    # last transition of the state and feedback after each counter clock edge
    settle = []
    steady = half[(half > release_time) & (half < time[-1] - 1 / FREQUENCY)]
    for node in WATCHED:
        edges = crossings(time, data[f"v(xdivider.xcounter.{node})"], vdd / 2, "both")
        for start, stop in zip(steady[:-1], steady[1:]):
            inside = edges[(edges > start) & (edges <= stop)]
            if len(inside):
                settle.append(inside[-1] - start)
    if not settle:
        raise MeasureError("the counter's state never moved after release")
    figures["settle_ps"] = max(settle) * 1e12
    div_wave = data["v(div)"][time > div[0]]
    divb_wave = data["v(divb)"][time > div[0]]
    figures["div_swing_pct"] = 100 * min(div_wave.max() - div_wave.min(),
                                         divb_wave.max() - divb_wave.min()) / vdd
    good = figures["count_min"] == figures["count_max"] == n_div
    good &= figures["settle_ps"] < 2 / FREQUENCY * 1e12
    good &= figures["div_swing_pct"] > 90
    return figures, good


def main(argv=None):
    parser = argparse.ArgumentParser(description="count of the divider at N = 22, 24 and 26 after reset")
    corners.add_arguments(parser)
    parser.add_argument("--ratios", type=int, nargs="+", default=sorted(SELECT))
    args = parser.parse_args(argv)
    corner = corners.resolve(args)
    folder = spice.run_folder("counter", corner["name"])
    good = True
    for n_div in args.ratios:
        if n_div not in SELECT:
            print(f"unknown N {n_div}: choose one of 22, 24, 26", file=sys.stderr)
            return 2
        text = deck(corner, folder, n_div)
        started = clock_time.time()
        try:
            spice.run(text, folder, timeout=900, log_name=f"counter_n{n_div}")
            data = spice.load_wrdata(folder / "counter.dat")
            figures, ok = measure(data, corner["vdd"], n_div)
        except (spice.SimulationError, MeasureError) as error:
            print(f"N = {n_div}: {error}", file=sys.stderr)
            return 2
        figures["run_s"] = clock_time.time() - started
        for key, value in figures.items():
            print(f"n{n_div}_{key} = {value:.4g}")
        good &= ok
    print(f"check = {int(good)}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
