import argparse
import sys

import numpy as np

from iwadcc import corners, dco, spice
from iwadcc.measure import MeasureError, crossings

EN_RISE = 50e-9
BYPASS = 100e-9
KICK = 15e-3
KICK_AT = 50e-9
STOP = 16e-6
OSCILLATOR = (44, 32)


def deck(corner, start, bypass):
    """START is 'off' (en rises at EN_RISE) or 'kick' (settled, then a charge kick on vbp at KICK_AT)."""
    # the bypass starts 1 ns after en, because both edges at once stalled the time step at ss, -40 C
    begin = EN_RISE + 1e-9 if start == "off" else KICK_AT + 2e-9
    fast = f"pwl(0 0 {begin:g} 0 {begin + 20e-12:g} {{vdd}} {begin + BYPASS:g} {{vdd}} {begin + BYPASS + 20e-12:g} 0)"
    enable = f"pwl(0 0 {EN_RISE:g} 0 {EN_RISE + 20e-12:g} {{vdd}})" if start == "off" else "{vdd}"
    lines = [f"bias, start {start}, bypass {'on' if bypass else 'off'}"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["bias", "dco_stage"])
    lines += [
        "vsupply vdd 0 {vdd}",
        f"ven en_source 0 {enable}",
        "Ren en_source en 1k",
        f"vfast fast_source 0 {fast if bypass else 0}",
        "Rfast fast_source fast 1k",
        "Cen en 0 {wire_cap}",
        "Cfast fast 0 {wire_cap}",
        "Xbias vdd 0 en fast vbp bias",
        "* load: the three stages of the ring, headers and all",
    ]
    lines += [f"Xheader{k} vdd 0 vbp 0 idle{k} dco_stage" for k in range(3)]
    if start == "kick":
        # the charge that lifts vbp by KICK over the filter capacitor, as a start with uic does
        lines.append(f"Ikick 0 vbp pulse(0 {{{KICK}*37p*cap_scale/1n}} {KICK_AT:g} 10p 10p 1n 1)")
    lines += [
        ".options method=gear maxord=2",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {STOP:g} 0 0.5n",
        "wrdata bias_wave.txt v(vbp) v(en)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def deviation_after(time, vbp, final, start):
    """Largest distance of vbp from FINAL from START to the end of the run."""
    after = time >= start
    if not np.any(after):
        raise MeasureError("the run ends before the settling window")
    return float(np.max(np.abs(vbp[after] - final)))


def recovery_time(time, vbp, final, band, start):
    """Time from START until vbp stays within BAND of FINAL."""
    outside = np.nonzero((np.abs(vbp - final) > band) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] + 1 >= len(time):
        raise MeasureError("vbp never settles inside the run")
    return time[outside[-1] + 1] - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.bias",
                                     description="bias start-up and kick recovery, in MHz of the oscillator")
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("cells/bias", f"{corner['name']}_{corner['vdd']:g}V_{corner['temp']:g}C")
    vdd = corner["vdd"]

    try:
        point = dco.bias_point(corner, folder)
        final = point["vbp"]
        gain = abs(dco.vbp_sensitivity(corner, folder, OSCILLATOR, point))
        waves = {}
        for start, bypass in (("off", False), ("off", True), ("kick", False), ("kick", True)):
            name = f"{start}_{'bypass' if bypass else 'plain'}"
            spice.run(deck(corner, start, bypass), folder, timeout=600, log_name=name)
            waves[name] = spice.load_wrdata(folder / "bias_wave.txt")

        figures = {"vbp_mv": 1e3 * final, "leakage_drop_mv": 1e3 * (final - point["diode"]),
                   "vbp_mhz_per_mv": gain * 1e-9}
        plain = waves["off_plain"]
        time, vbp = plain["time"], plain["v(vbp)"]
        enable = crossings(time, plain["v(en)"], vdd / 2, "rise")
        if len(enable) != 1:
            raise MeasureError("en does not rise once")
        swing = float(vbp[time < enable[0]].mean()) - final
        figures["vbp_off_mv"] = 1e3 * float(vbp[time < enable[0]].mean())
        tau = crossings(time, vbp, final + swing * np.exp(-1), "fall")
        if len(tau) == 0:
            raise MeasureError("vbp never falls through 1/e of its swing")
        figures["filter_corner_khz"] = 1e-3 / (2 * np.pi * (tau[0] - enable[0]))
        figures["settle_plain_us"] = 1e6 * recovery_time(time, vbp, final, 1e6 / gain, enable[0])

        started = waves["off_bypass"]
        end = EN_RISE + 1e-9 + BYPASS + 1e-9
        figures["bypass_settle_mhz"] = 1e-6 * gain * deviation_after(started["time"], started["v(vbp)"], final, end)

        kicked = waves["kick_plain"]
        figures["kick_mhz"] = 1e-6 * gain * deviation_after(kicked["time"], kicked["v(vbp)"], final, KICK_AT)
        figures["kick_recovery_us"] = 1e6 * recovery_time(kicked["time"], kicked["v(vbp)"], final, 1e6 / gain,
                                                          KICK_AT)
        rescued = waves["kick_bypass"]
        end = KICK_AT + 2e-9 + BYPASS + 1e-9
        figures["kick_bypass_settle_mhz"] = 1e-6 * gain * deviation_after(rescued["time"], rescued["v(vbp)"],
                                                                          final, end)
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.bias", error)

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
