import argparse
import sys

from iwadcc import corners, measure, spice
from iwadcc.phase import complementary_skew, transition_times

PERIOD = 4e-9
STEP = 2e-12
SETTLE = 8e-9
STOP = 20.5e-9


def deck(corner, folder):
    lines = ["refbuf cell bench: 250 MHz sine behind 50 ohm"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["refbuf", "bbpd"], kit=["INVx1_ASAP7_75t_R"])
    lines += [
        # the supply ramps from zero so that the operating point has no latch to solve
        "Vdd vdd 0 pwl(0 0 50p {vdd})",
        "Vbuf vddb 0 pwl(0 0 50p {vdd})",
        "Vsrc src 0 sin({vdd/2} 0.35 250Meg)",
        "Rsrc src ref 50",
        "Xbuf vddb 0 ref refo refob refbuf",
        # next stages: detector, logic input bridge and two corrector inputs
        "Xpd vdd 0 refo 0 vdd early bbpd",
        "Xearly 0 vdd early early_load INVx1_ASAP7_75t_R",
        "Xbridge 0 vdd refo ref_logic INVx1_ASAP7_75t_R",
        "Xwindow 0 vdd refo ref_window INVx1_ASAP7_75t_R",
        "Xcomp 0 vdd refob ref_comp INVx1_ASAP7_75t_R",
        "Xreset 0 vdd refob ref_reset INVx1_ASAP7_75t_R",
    ]
    for index, net in enumerate(["early_load", "ref_logic", "ref_window", "ref_comp", "ref_reset"]):
        lines.append(f"Cw{index} {net} 0 {{wire_cap}}")
    lines += [
        f".tran {STEP:g} {STOP:g}",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"meas tran supply_current avg i(Vbuf) from={SETTLE:g} to={SETTLE + 3 * PERIOD:g}",
        'echo "supply_current = $&supply_current"',
        "wrdata refbuf.txt v(ref) v(refo) v(refob)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(data, corner, supply_current):
    vdd = corner["vdd"]
    keep = data["time"] >= SETTLE
    time_axis = data["time"][keep]
    refo = data["v(refo)"][keep]
    refob = data["v(refob)"][keep]
    result = {}
    for name, wave in (("refo", refo), ("refob", refob)):
        rises, falls = transition_times(time_axis, wave, 0.1 * vdd, 0.9 * vdd)
        result[f"{name}_rise_ps"] = 1e12 * rises.max()
        result[f"{name}_fall_ps"] = 1e12 * falls.max()
        result[f"{name}_swing_v"] = wave.max() - wave.min()
    result["refo_duty_pct"] = 100 * measure.duty(time_axis, refo, vdd / 2)
    result["refo_freq_mhz"] = 1e-6 * measure.frequency(time_axis, refo, vdd / 2)
    at_rise, at_fall = complementary_skew(time_axis, refo, refob, vdd / 2)
    result["skew_rise_ps"] = 1e12 * at_rise.mean()
    result["skew_fall_ps"] = 1e12 * at_fall.mean()
    result["power_uw"] = -1e6 * supply_current * vdd
    return result



def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.refbuf", description=__doc__)
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("cells/refbuf", corner["name"])
    try:
        log = spice.run(deck(corner, folder), folder, timeout=600, log_name="refbuf")
        current = spice.printed(log)["supply_current"]
        result = figures(spice.load_wrdata(folder / "refbuf.txt"), corner, current)
    except (spice.SimulationError, measure.MeasureError, KeyError) as error:
        return corners.failed("cells.refbuf", error)
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
