import argparse
import sys

import numpy as np

from iwadcc import corners, spice
from iwadcc.measure import MeasureError, crossings

EN_RISE = 50e-9
BYPASS = 100e-9
STOP = 16e-6


def deck(corner, bypass):
    fast = f"pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 20e-12:g} {{vdd}} {EN_RISE + BYPASS:g} {{vdd}} {EN_RISE + BYPASS + 20e-12:g} 0)"
    lines = [f"bias start-up, bypass {'on' if bypass else 'off'}"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["bias", "dco_stage"])
    lines += [
        "vsupply vdd 0 {vdd}",
        f"ven en_source 0 pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 20e-12:g} {{vdd}})",
        "Ren en_source en 1k",
        f"vfast fast_source 0 {fast if bypass else 0}",
        "Rfast fast_source fast 1k",
        "Cen en 0 {wire_cap}",
        "Cfast fast 0 {wire_cap}",
        "Xbias vdd 0 en fast vbp bias",
        "* load: the gates of the three stage headers",
    ]
    lines += [f"Xheader{k} vdd 0 vbp 0 idle{k} dco_stage" for k in range(3)]
    lines += [
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {STOP:g} 0 10n",
        "wrdata bias_wave.txt v(vbp) v(en)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def settle_time(time, vbp, final, swing, start):
    """Time from START until vbp stays within 1% of its swing of FINAL."""
    outside = np.nonzero(np.abs(vbp - final) > 0.01 * swing)[0]
    if len(outside) == 0 or outside[-1] + 1 >= len(time):
        raise MeasureError("vbp never settles inside the run")
    return time[outside[-1] + 1] - start


def main():
    parser = argparse.ArgumentParser(description="bias start-up with and without the bypass")
    corners.add_arguments(parser)
    corner = corners.resolve(parser.parse_args())
    folder = spice.run_folder("cells/bias", corner["name"])
    vdd = corner["vdd"]

    try:
        waves = {}
        for bypass in (True, False):
            name = "bypass" if bypass else "plain"
            spice.run(deck(corner, bypass), folder, timeout=600, log_name=name)
            waves[name] = spice.load_wrdata(folder / "bias_wave.txt")

        figures = {}
        plain = waves["plain"]
        time, vbp = plain["time"], plain["v(vbp)"]
        enable = crossings(time, plain["v(en)"], vdd / 2, "rise")
        if len(enable) != 1:
            raise MeasureError("en does not rise once")
        final = float(vbp[-1])
        swing = float(vbp[time < enable[0]].mean()) - final
        figures["vbp_off_mv"] = 1e3 * float(vbp[time < enable[0]].mean())
        figures["vbp_mv"] = 1e3 * final
        figures["settle_plain_us"] = 1e6 * settle_time(time, vbp, final, swing, enable[0])
        tau = crossings(time, vbp, final + swing * np.exp(-1), "fall")
        if len(tau) == 0:
            raise MeasureError("vbp never falls through 1/e of its swing")
        figures["filter_corner_khz"] = 1e-3 / (2 * np.pi * (tau[0] - enable[0]))

        fast = waves["bypass"]
        figures["settle_bypass_ns"] = 1e9 * settle_time(fast["time"], fast["v(vbp)"], final, swing, enable[0])
    except (spice.SimulationError, MeasureError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        return 1

    check = (figures["vbp_off_mv"] > 1e3 * vdd - 20 and figures["filter_corner_khz"] < 200
             and figures["settle_bypass_ns"] < BYPASS * 1e9)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"check = {int(check)}")
    return 0 if check else 1


if __name__ == "__main__":
    sys.exit(main())
