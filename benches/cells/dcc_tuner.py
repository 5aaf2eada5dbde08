# full sweep, every code of both sides in both ranges: 256 runs, about 25 minutes a corner; --quick about 90 s
import argparse
import csv
import sys

import numpy as np

from iwadcc import corners, spice
from iwadcc.duty import is_monotonic, largest_step_near
from iwadcc.measure import MeasureError, duty

BITS = 6
EDGE = 15e-12
STEP = 0.5e-12
# the operating point leaves Cac charged to the idle input, so each run waits 8 time constants
# of R1||R2 with Cac and Csh (an .ic on the coupled node fails to converge at some codes)
SETTLE = 1.0e-9
PERIODS = 5
QUICK_CODES = (0, 1, 32, 63)
LOAD_CAP = 20e-15
SPOT_FIGURES = {"in40": "duty_in40_pct", "in60": "duty_in60_pct"}
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]


def pulse(vdd, freq, high_share):
    period = 1 / freq
    width = high_share * period - EDGE
    return f"[ 0 {vdd:g} 0 {EDGE:g} {EDGE:g} {width:g} {period:g} ]"


def code_lines(prefix, code, vdd):
    return [f"alter v{prefix}{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(BITS)]


def deck(corner, runs, folder):
    vdd = corner["vdd"]
    first = runs[0]
    lines = ["* dcc_tuner bench: duty at out against the tn and tp codes"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(["dcc_tuner", "outbuf"], kit=KIT_CELLS)
    lines += [
        "vdut vdut 0 {vdd}",
        "vtap vtap 0 {vdd}",
        "vload vload 0 {vdd}",
        f"vsrc src 0 pulse(0 {vdd:g} 0 {EDGE:g} {EDGE:g} {first['high'] / first['freq'] - EDGE:g} {1 / first['freq']:g})",
        "rsrc src src_r 100",
        "xdrive 0 vtap src_r tap_in INVx1_ASAP7_75t_R",
        "xtap 0 vtap tap_in in INVx2_ASAP7_75t_R",
        "ven en 0 {vdd}",
    ]
    for bit in range(BITS):
        lines += [f"vtn{bit} tn{bit} 0 0", f"vtp{bit} tp{bit} 0 0"]
    lines += ["vrn rn 0 0", "vrp rp 0 0"]
    tn = " ".join(f"tn{bit}" for bit in reversed(range(BITS)))
    tp = " ".join(f"tp{bit}" for bit in reversed(range(BITS)))
    lines += [
        f"xtuner vdut 0 in en {tn} {tp} rp rn out dcc_tuner",
        "xbuf vdut 0 out clk_out outbuf",
        f"cload clk_out 0 {LOAD_CAP:g}",
        "xnext 0 vload clk_out next INVx1_ASAP7_75t_R",
        "cnext next 0 {wire_cap}",
        "* the operating point fails at -40 C on stack nodes left floating between off devices",
        ".options method=trap rshunt=1e9",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, run in enumerate(runs):
        lines.append(f"alter @vsrc[pulse] = {pulse(vdd, run['freq'], run['high'])}")
        lines += code_lines("tn", run["tn"], vdd)
        lines += code_lines("tp", run["tp"], vdd)
        lines += [f"alter vrn dc = {vdd if run['rn'] else 0:g}", f"alter vrp dc = {vdd if run['rp'] else 0:g}"]
        stop = run["settle"] + PERIODS / run["freq"]
        lines += [
            f"tran {STEP:g} {stop:g} 0 {STEP:g}",
            f"wrdata run{index}.txt v(out) v(clk_out) i(vdut) i(vtap)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder, index, run, vdd):
    data = spice.load_wrdata(folder / f"run{index}.txt")
    time = data["time"]
    keep = time >= run["settle"]
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"run {index} is too short")
    window = time[keep]
    result = {"stopped": False}
    for name, probe in (("duty", "v(out)"), ("duty_clk_out", "v(clk_out)")):
        wave = data[probe][keep]
        if np.all(wave > vdd / 2) or np.all(wave < vdd / 2):
            # a code beyond the clock's swing parks the output, which counts as 0 or 100%
            result[name] = float(wave[0] > vdd / 2)
            result["stopped"] = True
        else:
            result[name] = duty(window, wave, vdd / 2, skip=0)
    span = window[-1] - window[0]
    result["power_w"] = -vdd * np.trapezoid(data["i(vdut)"][keep], window) / span
    result["tap_power_w"] = -vdd * np.trapezoid(data["i(vtap)"][keep], window) / span
    return result


def main():
    parser = argparse.ArgumentParser()
    corners.add_arguments(parser)
    parser.add_argument("--quick", action="store_true", help="codes 0, 1, 32 and 63 only")
    args = parser.parse_args()
    corner = corners.resolve(args)
    vdd = corner["vdd"]
    freq = corner["params"]["n_div"] * 250e6
    codes = QUICK_CODES if args.quick else range(2**BITS)

    # one segment a side and range, each from its code 0
    segments = [(side, tuner_range) for side in ("tn", "tp") for tuner_range in (0, 1)]
    runs = []
    for side, tuner_range in segments:
        for code in codes:
            runs.append({"side": side, "range": tuner_range, "code": code,
                         "tn": code if side == "tn" else 0, "tp": code if side == "tp" else 0,
                         "rn": int(side == "tn" and tuner_range == 1), "rp": int(side == "tp" and tuner_range == 1),
                         "freq": freq, "high": 0.5, "settle": SETTLE})
    spots = [
        {"name": "in40", "tn": 0, "tp": 0, "rn": 0, "rp": 0, "freq": freq, "high": 0.4, "settle": SETTLE},
        {"name": "in60", "tn": 0, "tp": 0, "rn": 0, "rp": 0, "freq": freq, "high": 0.6, "settle": SETTLE},
    ]
    folder = spice.run_folder("dcc_tuner", corner["name"])
    try:
        spice.run(deck(corner, runs + spots, folder), folder, timeout=3600, log_name="dcc_tuner")
        results = [measure(folder, index, run, vdd) for index, run in enumerate(runs + spots)]
    except (spice.SimulationError, MeasureError) as error:
        print(f"dcc_tuner bench failed: {error}", file=sys.stderr)
        print("check = 0")
        return 1
    swept, spotted = results[: len(runs)], dict(zip((s["name"] for s in spots), results[len(runs):]))

    with open(folder / "duty_codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["side", "range", "code", "freq_ghz", "duty_pct", "duty_clk_out_pct", "stopped"])
        for run, result in zip(runs, swept):
            writer.writerow([run["side"], run["range"], run["code"], f"{freq / 1e9:g}", f"{100 * result['duty']:.3f}",
                             f"{100 * result['duty_clk_out']:.3f}", int(result["stopped"])])

    lines = {segment: [result["duty"] for run, result in zip(runs, swept) if (run["side"], run["range"]) == segment]
             for segment in segments}
    middle = lines[("tn", 0)][0]
    figures = {
        "freq_ghz": freq / 1e9,
        "duty_mid_pct": 100 * middle,
        "power_uw": 1e6 * swept[0]["power_w"],
        "tap_power_uw": 1e6 * swept[0]["tap_power_w"],
    }
    for (side, tuner_range), line in lines.items():
        tag = f"{side}_range{tuner_range}"
        figures[f"duty_{tag}_start_pct"] = 100 * line[0]
        figures[f"duty_{tag}_end_pct"] = 100 * line[-1]
        if not args.quick:
            figures[f"step_{tag}_near50_pct"] = 100 * largest_step_near(line, 0.5, 0.03) if min(
                abs(np.array(line) - 0.5)) <= 0.03 else float("nan")
        else:
            figures[f"step_{tag}_first_pct"] = 100 * abs(line[1] - line[0])
    if not args.quick:
        near = [100 * largest_step_near(line, 0.5, 0.03) for line in lines.values() if min(abs(np.array(line) - 0.5)) <= 0.03]
        figures["step_near50_pct"] = max(near)
    # reach: the farthest duty either side gives, fine range alone and with the range leg
    figures["reach_fine_pct"] = 100 * min(lines[("tn", 0)][-1] - middle, middle - lines[("tp", 0)][-1])
    figures["reach_pct"] = 100 * min(lines[("tn", 1)][-1] - middle, middle - lines[("tp", 1)][-1])
    for name, result in spotted.items():
        figures[SPOT_FIGURES[name]] = 100 * result["duty"]
    monotonic = all(is_monotonic(line) for line in lines.values())
    figures["monotonic"] = int(monotonic)
    stopped = sum(result["stopped"] for result in results)
    figures["codes_stopped"] = stopped
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    passed = monotonic and stopped == 0
    print(f"check = {int(passed)}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
