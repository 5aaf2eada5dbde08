import argparse
import re
import sys

from iwadcc import corners, measure, spice
from iwadcc.phase import transition_times


START = 300e-12
STOP = 760e-12
SAMPLE_AT = 750e-12
STIMULUS = ["INVx1_ASAP7_75t_R", "INVx3_ASAP7_75t_R"]
SEARCH_PS = 10.0
SEARCH_STEPS = 8
POINT = re.compile(r"^point (\w+) skew_ps = (\S+) early = (\S+)", re.MULTILINE)


def stimulus_lines(corner):
    """One detector with its real neighbours: refo from a kit chain, div and divb from kit inverters.

    A single refo pulse is applied: the sampler decides on its rising edge and the flop passes the
    decision to early on its falling edge, so every run is one whole detector cycle.
    """
    vdd = corner["vdd"]
    lines = [
        # the supply ramps from zero so that the operating point has no latch to solve
        "Vdd vdd 0 pwl(0 0 50p {vdd})",
        f"Vclk clk 0 pulse(0 {vdd:g} {START:g} 20p 20p 300p 2n)",
        "Xclk1 0 vdd clk clkb INVx1_ASAP7_75t_R",
        "Xclk2 0 vdd clkb refo INVx3_ASAP7_75t_R",
        f"Vdiv divs 0 pulse({vdd:g} 0 {START:g} 60p 60p 1n 2n)",
        f"Vdivb divbs 0 pulse(0 {vdd:g} {START:g} 60p 60p 1n 2n)",
        "Xdiv 0 vdd divs div INVx1_ASAP7_75t_R",
        "Xdivb 0 vdd divbs divb INVx1_ASAP7_75t_R",
        "Xpd vdd 0 refo div divb early bbpd",
        # refo also feeds the logic's input bridge and the corrector, early feeds the bridge
        "Xbridge 0 vdd refo ref_logic INVx1_ASAP7_75t_R",
        "Xwindow 0 vdd refo ref_window INVx1_ASAP7_75t_R",
        "Xearly 0 vdd early early_logic INVx1_ASAP7_75t_R",
    ]
    for index, net in enumerate(["clkb", "refo", "div", "divb", "ref_logic", "ref_window", "early_logic"]):
        lines.append(f"Cw{index} {net} 0 {{wire_cap}}")
    return lines


def _alter(vdd, delay):
    return [
        f"alter @vdiv[pulse] = [ {vdd:g} 0 {delay} 60p 60p 1n 2n ]",
        f"alter @vdivb[pulse] = [ 0 {vdd:g} {delay} 60p 60p 1n 2n ]",
    ]


def _cycle(vdd, delay):
    """One detector cycle with the div edge at DELAY (a control-language value)."""
    return _alter(vdd, delay) + [
        f"tran 2p {STOP:g}",
        f"meas tran t_refo when v(refo)={vdd / 2:g} rise=1",
        "meas tran t_div when v(div)=v(divb) rise=1",
        f"meas tran early_v find v(early) at={SAMPLE_AT:g}",
        "let skew_ps = (t_div - t_refo) * 1e12",
    ]


def control_lines(corner, points=(), tag="cell"):
    """Calibration, fixed points at pin skews POINTS (ps), then a bisection of the pin skew.

    The source delay that gives a pin skew s is s minus the skew at zero source delay, because the
    drivers' delays do not depend on the edge's position.
    """
    vdd = corner["vdd"]
    lines = _cycle(vdd, f"{START:g}") + ["let base_ps = skew_ps", 'set base_ps = "$&base_ps"']
    for skew in points:
        lines += [f"let delay = {START:g} + ({skew:g} - $base_ps) * 1e-12", 'set delay = "$&delay"']
        lines += _cycle(vdd, "$delay")
        lines += [f'echo "point {tag} skew_ps = $&skew_ps early = $&early_v"']
    lines += [f"set low = -{SEARCH_PS:g}", f"set high = {SEARCH_PS:g}", f"repeat {SEARCH_STEPS}"]
    lines += ["let middle = ($low + $high) / 2", 'set middle = "$&middle"']
    lines += [f"let delay = {START:g} + ($middle - $base_ps) * 1e-12", 'set delay = "$&delay"']
    lines += _cycle(vdd, "$delay")
    lines += [
        f"if early_v > {vdd / 2:g}",
        'set low = "$middle"',
        "else",
        'set high = "$middle"',
        "end",
        f'echo "step {tag} skew_ps = $&skew_ps early = $&early_v"',
        "end",
        "let middle = ($low + $high) / 2",
        f'echo "offset {tag} skew_ps = $&middle bracket_ps = $low $high"',
    ]
    return lines


def parse_offsets(log):
    """Pin skew at the middle of each final bracket, by tag, in ps."""
    found = re.findall(r"^offset (\w+) skew_ps = (\S+) bracket_ps = (\S+) (\S+)", log, re.MULTILINE)
    offsets = {}
    for tag, middle, low, high in found:
        low, high = float(low), float(high)
        if not -SEARCH_PS < float(middle) < SEARCH_PS or abs(high - low) > 2 * SEARCH_PS / 2 ** (SEARCH_STEPS - 1):
            raise measure.MeasureError(f"bisection of {tag} ended at a search limit or did not narrow")
        offsets[tag] = float(middle)
    return offsets


def deck(corner, folder):
    lines = ["bbpd cell bench: decisions at fixed div skews and a bisection of the offset"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["bbpd"], kit=STIMULUS)
    lines += stimulus_lines(corner)
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames"]
    lines += _cycle(corner["vdd"], f"{START:g}")
    lines += ["wrdata edges.txt v(refo) v(div) v(divb) v(early)"]
    lines += control_lines(corner, points=(-5, 5, -1, 1))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.bbpd", description=__doc__)
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    vdd = corner["vdd"]
    folder = spice.run_folder("cells/bbpd", corner["name"])
    try:
        log = spice.run(deck(corner, folder), folder, timeout=600, log_name="bbpd")
        data = spice.load_wrdata(folder / "edges.txt")
        result = {}
        for name in ("refo", "div"):
            rises, _ = transition_times(data["time"], data[f"v({name})"], 0.1 * vdd, 0.9 * vdd)
            result[f"{name}_rise_ps"] = 1e12 * rises.max()
        points = [(float(skew), float(early) > vdd / 2) for _, skew, early in POINT.findall(log)]
        if len(points) != 4:
            raise measure.MeasureError(f"{len(points)} of the 4 fixed points were printed")
        for skew, early in points:
            label = f"{'late' if skew > 0 else 'early'}{abs(round(skew)):d}"
            result[f"div_{label}_skew_ps"] = skew
            result[f"div_{label}_early"] = int(early)
        result["offset_ps"] = parse_offsets(log)["cell"]
    except (spice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        return corners.failed("cells.bbpd", error)
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
