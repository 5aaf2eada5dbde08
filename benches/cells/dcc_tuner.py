# full sweep, every code of both sides in both ranges: 256 runs, about 25 minutes a corner; --set 72 runs, 8 minutes
# at ss on one core of a shared machine; --reach 36 runs, about 4 minutes; --quick about 90 s
import argparse
import csv
import sys

import numpy as np

from iwadcc import corners, spice
from iwadcc.duty import is_monotonic
from iwadcc.measure import MeasureError, crossings, duty

BITS = 6
EDGE = 15e-12
STEP = 0.5e-12
# the operating point leaves Cac charged to the idle input, so each run waits 8 time constants
# of R1||R2 with Cac and Csh (an .ic on the coupled node fails to converge at some codes)
SETTLE = 1.0e-9
PERIODS = 5
QUICK_CODES = (0, 1, 32, 63)
# both ends, the binary carries, and the codes above 32 where the kit NAND slicer stopped the clock at ss
SET_CODES = (0, 1, 2, 7, 8, 15, 16, 17, 24, 31, 32, 33, 40, 47, 48, 56, 62, 63)
REACH_DUTIES = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95)
LOAD_CAP = 20e-15
SPOT_FIGURES = {"in40": "duty_in40_pct", "in60": "duty_in60_pct"}
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]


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
        "* the supplies ramp from zero, since the operating point fails at ss, -40 C with some codes set",
        "vdut vdut 0 pwl(0 0 50p {vdd})",
        "vtap vtap 0 pwl(0 0 50p {vdd})",
        "vload vload 0 pwl(0 0 50p {vdd})",
        f"vsrc src 0 pulse(0 {vdd:g} 0 {EDGE:g} {EDGE:g} {first['high'] / first['freq'] - EDGE:g} {1 / first['freq']:g})",
        "rsrc src src_r 100",
        "xdrive 0 vtap src_r tap_in INVx1_ASAP7_75t_R",
        "xtap 0 vtap tap_in in INVx2_ASAP7_75t_R",
        "ven en 0 pwl(0 0 50p {vdd})",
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
        if len(crossings(window, wave, vdd / 2, "both")) < 3:
            # a code beyond the clock's swing parks the output, which counts as 0 or 100%
            result[name] = float(wave[-1] > vdd / 2)
            result["stopped"] = True
        else:
            result[name] = duty(window, wave, vdd / 2, skip=0)
    span = window[-1] - window[0]
    result["power_w"] = -vdd * np.trapezoid(data["i(vdut)"][keep], window) / span
    result["tap_power_w"] = -vdd * np.trapezoid(data["i(vtap)"][keep], window) / span
    return result


def code_runs(codes, freq):
    runs = []
    for side in ("tn", "tp"):
        for tuner_range in (0, 1):
            for code in codes:
                runs.append({"side": side, "range": tuner_range, "code": code,
                             "tn": code if side == "tn" else 0, "tp": code if side == "tp" else 0,
                             "rn": int(side == "tn" and tuner_range == 1),
                             "rp": int(side == "tp" and tuner_range == 1),
                             "freq": freq, "high": 0.5, "settle": SETTLE})
    return runs


def reach_runs(freq):
    # each input duty at code 0 and at full scale with the range leg on either side
    runs = []
    for high in REACH_DUTIES:
        for setting, (tn, tp, rn, rp) in (("zero", (0, 0, 0, 0)), ("top_n", (63, 0, 1, 0)), ("top_p", (0, 63, 0, 1))):
            runs.append({"setting": setting, "tn": tn, "tp": tp, "rn": rn, "rp": rp, "freq": freq, "high": high,
                         "settle": SETTLE})
    return runs


def adjacent_steps(runs, results):
    """Duty pairs of codes next to each other on one side's 7-bit scale (range leg worth 64)."""
    scale = {}
    for run, result in zip(runs, results):
        scale.setdefault(run["side"], {})[64 * run["range"] + run["code"]] = result["duty"]
    pairs = []
    for points in scale.values():
        pairs += [(points[code], points[code + 1]) for code in sorted(points) if code + 1 in points]
    return pairs


def crossing_duty(highs, outputs):
    """Input duty where the output crosses 50%, by linear interpolation; nan when it never does."""
    for (high_a, out_a), (high_b, out_b) in zip(zip(highs, outputs), zip(highs[1:], outputs[1:])):
        if (out_a - 0.5) * (out_b - 0.5) <= 0 and out_a != out_b:
            return high_a + (0.5 - out_a) * (high_b - high_a) / (out_b - out_a)
    return float("nan")


def reach_figures(runs, results):
    table = {}
    for run, result in zip(runs, results):
        table.setdefault(run["setting"], []).append((run["high"], result["duty"]))
    for index, high in enumerate(REACH_DUTIES):
        row = " ".join(f"{setting} {100 * table[setting][index][1]:.2f}%" for setting in table)
        print(f"# input {100 * high:.0f}%: {row}")
    figures = {}
    for setting in table:
        for name, keep in (("low", lambda high: high < 0.5), ("high", lambda high: high > 0.5)):
            points = [(high, out) for high, out in table[setting] if keep(high)]
            crossing = crossing_duty([high for high, _ in points], [out for _, out in points])
            figures[f"reach_{setting}_{name}_in_pct"] = 100 * crossing
    return figures


def main():
    parser = argparse.ArgumentParser()
    corners.add_arguments(parser)
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--quick", action="store_true", help="codes 0, 1, 32 and 63 only")
    choice.add_argument("--set", action="store_true", help="the codes of SET_CODES on both sides and ranges")
    choice.add_argument("--reach", action="store_true", help="input duties the tuner can still bring to 50%%")
    parser.add_argument("--folder", default="dcc_tuner", help="run folder under build/runs outside signoff")
    args = corners.parse_args(parser)
    corner = corners.resolve(args)
    vdd = corner["vdd"]
    freq = corner["params"]["n_div"] * 250e6
    codes = QUICK_CODES if args.quick else SET_CODES if args.set else range(2**BITS)

    runs = reach_runs(freq) if args.reach else code_runs(codes, freq)
    spots = [
        {"name": "in40", "tn": 0, "tp": 0, "rn": 0, "rp": 0, "freq": freq, "high": 0.4, "settle": SETTLE},
        {"name": "in60", "tn": 0, "tp": 0, "rn": 0, "rp": 0, "freq": freq, "high": 0.6, "settle": SETTLE},
    ]
    folder = spice.run_folder(args.folder, corner["name"])
    try:
        spice.run(deck(corner, runs + spots, folder), folder, timeout=3600, log_name="dcc_tuner")
        results = [measure(folder, index, run, vdd) for index, run in enumerate(runs + spots)]
    except (spice.SimulationError, MeasureError) as error:
        print(f"dcc_tuner bench failed: {error}", file=sys.stderr)
        return 1
    swept, spotted = results[: len(runs)], dict(zip((s["name"] for s in spots), results[len(runs):]))
    figures = {"freq_ghz": freq / 1e9}
    if args.reach:
        figures.update(reach_figures(runs, swept))
    else:
        figures.update(code_figures(runs, swept, folder, freq))
    for name, result in spotted.items():
        figures[SPOT_FIGURES[name]] = 100 * result["duty"]
    figures["codes_stopped"] = sum(result["stopped"] for result in results)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


def code_figures(runs, swept, folder, freq):
    with open(folder / "duty_codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["side", "range", "code", "freq_ghz", "duty_pct", "duty_clk_out_pct", "stopped"])
        for run, result in zip(runs, swept):
            writer.writerow([run["side"], run["range"], run["code"], f"{freq / 1e9:g}", f"{100 * result['duty']:.3f}",
                             f"{100 * result['duty_clk_out']:.3f}", int(result["stopped"])])

    segments = [(side, tuner_range) for side in ("tn", "tp") for tuner_range in (0, 1)]
    lines = {segment: [result["duty"] for run, result in zip(runs, swept) if (run["side"], run["range"]) == segment]
             for segment in segments}
    middle = lines[("tn", 0)][0]
    figures = {
        "duty_mid_pct": 100 * middle,
        "power_uw": 1e6 * swept[0]["power_w"],
        "tap_power_uw": 1e6 * swept[0]["tap_power_w"],
    }
    for (side, tuner_range), line in lines.items():
        tag = f"{side}_range{tuner_range}"
        figures[f"duty_{tag}_start_pct"] = 100 * line[0]
        figures[f"duty_{tag}_end_pct"] = 100 * line[-1]

    # steps only between codes next to each other, the range leg's own step included
    pairs = adjacent_steps(runs, swept)
    figures["step_largest_pct"] = 100 * max(abs(high - low) for low, high in pairs)
    near = [abs(high - low) for low, high in pairs if min(abs(low - 0.5), abs(high - 0.5)) <= 0.03]
    if near:
        figures["step_near50_pct"] = 100 * max(near)

    # reach: the farthest duty either side gives, fine range alone and with the range leg
    figures["reach_fine_pct"] = 100 * min(lines[("tn", 0)][-1] - middle, middle - lines[("tp", 0)][-1])
    figures["reach_pct"] = 100 * min(lines[("tn", 1)][-1] - middle, middle - lines[("tp", 1)][-1])
    figures["monotonic"] = int(all(is_monotonic(line) for line in lines.values()))
    return figures


if __name__ == "__main__":
    sys.exit(main())
