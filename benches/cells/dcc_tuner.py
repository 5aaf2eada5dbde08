# full sweep, every code of the scale on both sides: 272 runs, 26 to 28 minutes a corner; --steps 82 runs, 8 to
# 9 minutes; --reach 66 runs, about 6.5 minutes, and two more runs a duty for each of --side-codes; --every 8 40
# runs; --quick 18 runs, 2 minutes at tt (one core of a shared machine each)
import argparse
import csv
import sys

import numpy as np

from iwadcc import corners, spice
from iwadcc.duty import SCALE_TOP, capped_pulse, is_monotonic, running_duty, tuner_setting
from iwadcc.measure import MeasureError

BITS = 6
EDGE = 15e-12
STEP = 0.5e-12
# the operating point leaves Cac charged to the idle input, so each run waits 8 time constants
# of R1||R2 with Cac and Csh (an .ic on the coupled node fails to converge at some codes)
SETTLE = 1.0e-9
PERIODS = 5
# codes on the search scale a side: 64 fine codes, 64 with leg A, and 0 to 7 with legs A and B
QUICK_CODES = (0, 1, 2, 32, 63, 64, 127, 128, SCALE_TOP)
# both ends, the binary carries, and the codes above 32 where the kit NAND slicer stopped the clock at ss
SET_CODES = (0, 1, 2, 7, 8, 15, 16, 17, 24, 31, 32, 33, 40, 47, 48, 56, 62, 63, 64, 65, 96, 127, 128, 129, 131,
             SCALE_TOP)
# the steps near 50% (carries at 2, 4, 8 and 16) and around each range boundary
STEP_CODES = tuple(range(0, 21)) + tuple(range(60, 68)) + tuple(range(124, SCALE_TOP + 1))
BOUNDARIES = (63, 127)
REACH_DUTIES = (0.04, 0.06, 0.08, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.55, 0.60, 0.65, 0.70, 0.75,
                0.80, 0.85, 0.90, 0.92, 0.94, 0.96)
RANGES = (0, 1, 2)
LOAD_CAP = 20e-15
SPOT_FIGURES = {"in40": "duty_in40_pct", "in60": "duty_in60_pct"}
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]


def pulse(vdd, freq, high_share):
    period = 1 / freq
    ramp, width = capped_pulse(high_share, period, EDGE)
    return f"[ 0 {vdd:g} 0 {ramp:g} {ramp:g} {width:g} {period:g} ]"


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
        f"vsrc src 0 pulse{pulse(vdd, first['freq'], first['high']).replace('[', '(').replace(']', ')')}",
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
        f"cload clk_out 0 {{{LOAD_CAP:g}*cap_scale}}",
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
            f"wrdata run{index}.txt v(in) v(out) v(clk_out) i(vdut) i(vtap)",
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
    result = {"stopped": False, "tap_stopped": False}
    # the tap's own duty is the input; a run whose tap stopped has no input duty
    try:
        result["tap_duty"] = running_duty(window, data["v(in)"][keep], vdd / 2)
    except MeasureError:
        result["tap_duty"] = float("nan")
        result["tap_stopped"] = True
    for name, probe in (("duty", "v(out)"), ("duty_clk_out", "v(clk_out)")):
        wave = data[probe][keep]
        try:
            result[name] = running_duty(window, wave, vdd / 2)
        except MeasureError:
            # a code beyond the clock's swing parks the output, which counts as 0 or 100%
            result[name] = float(wave[-1] > vdd / 2)
            result["stopped"] = True
    span = window[-1] - window[0]
    result["power_w"] = -vdd * np.trapezoid(data["i(vdut)"][keep], window) / span
    result["tap_power_w"] = -vdd * np.trapezoid(data["i(vtap)"][keep], window) / span
    return result


def code_runs(codes, freq):
    runs = []
    for side, sign in (("tn", 1), ("tp", -1)):
        for code in codes:
            runs.append({"side": side, "range": code >> BITS, "code": code, **tuner_setting(sign * code),
                         "freq": freq, "high": 0.5, "settle": SETTLE})
    return runs


def reach_runs(freq, duties=REACH_DUTIES, top=SCALE_TOP, side_codes=()):
    # each input duty at code 0, at full scale on either side and at SIDE_CODES on either side
    settings = [("zero", 0), ("top_n", top), ("top_p", -top)]
    settings += [(f"{side}{code}", sign * code) for code in side_codes for side, sign in (("n", 1), ("p", -1))]
    runs = []
    for high in duties:
        for setting, code in settings:
            runs.append({"setting": setting, **tuner_setting(code), "freq": freq, "high": high, "settle": SETTLE})
    return runs


def adjacent_steps(runs, results, below=None):
    """Duty pairs of codes next to each other on one side's scale; BELOW picks the pairs of those lower codes."""
    scale = {}
    for run, result in zip(runs, results):
        scale.setdefault(run["side"], {})[run["code"]] = result["duty"]
    pairs = []
    for points in scale.values():
        pairs += [(points[code], points[code + 1]) for code in sorted(points)
                  if code + 1 in points and (below is None or code in below)]
    return pairs


def reach_figures(runs, results, duties=REACH_DUTIES):
    """Tap duties the tuner brings to 50%: code 0 runs and the full scale of the side that corrects lands on the far
    side of 50% or parks, which the calibration reads the same way. Runs whose tap stopped are left out. A running tap
    is beyond the reach when its correcting side's full scale still runs short of 50%, or when clk_out parks at code
    0, where the calibration sees no clock."""
    table = {}
    for run, result in zip(runs, results):
        table.setdefault(run["high"], {})[run["setting"]] = result
    rows = []
    for high in duties:
        settings = table[high]
        text = ", ".join(f"{name} parked {100 * result['duty_clk_out']:.0f}%" if result["stopped"]
                         else f"{name} out {100 * result['duty']:.2f}%" for name, result in settings.items())
        zero = settings["zero"]
        if zero["tap_stopped"]:
            print(f"# source {100 * high:.1f}%: tap stopped")
            continue
        print(f"# source {100 * high:.1f}%: tap {100 * zero['tap_duty']:.2f}%, {text}")
        if zero["stopped"]:
            restarted = any(not result["stopped"] for result in settings.values())
            rows.append({"tap": zero["tap_duty"], "reached": False, "parked_at_zero": True,
                         "restarted": restarted, "parked": True})
            continue
        # n legs raise the duty at out, p legs lower it
        near, far = (settings["top_p"], settings["top_n"]) if zero["duty"] > 0.5 else (settings["top_n"], settings["top_p"])
        crossed = (near["duty"] - 0.5) * (zero["duty"] - 0.5) <= 0
        reached = crossed or near["stopped"]
        rows.append({"tap": zero["tap_duty"], "reached": reached, "parked_at_zero": False,
                     "restarted": False, "parked": near["stopped"] or far["stopped"]})
    if not rows:
        raise MeasureError("no reach run had a running tap")
    reached = [row["tap"] for row in rows if row["reached"]]
    low = [row["tap"] for row in rows if not row["reached"] and row["tap"] < 0.5]
    high = [row["tap"] for row in rows if not row["reached"] and row["tap"] > 0.5]
    return {
        "tap_running_low_pct": 100 * min(row["tap"] for row in rows),
        "tap_running_high_pct": 100 * max(row["tap"] for row in rows),
        "reach_low_tap_pct": 100 * min(reached) if reached else float("nan"),
        "reach_high_tap_pct": 100 * max(reached) if reached else float("nan"),
        "running_taps_beyond_reach": len(low) + len(high),
        "beyond_low_tap_pct": 100 * max(low) if low else float("nan"),
        "beyond_high_tap_pct": 100 * min(high) if high else float("nan"),
        "running_taps_parked_at_zero": sum(row["parked_at_zero"] for row in rows),
        "parked_taps_restarted": sum(row["restarted"] for row in rows),
        "taps_in_reach_parked_at_a_top": sum(row["reached"] and row["parked"] for row in rows),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.dcc_tuner")
    corners.add_arguments(parser)
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--quick", action="store_true", help="the codes of QUICK_CODES on both sides")
    choice.add_argument("--set", action="store_true", help="the codes of SET_CODES on both sides")
    choice.add_argument("--reach", action="store_true", help="input duties the tuner can still bring to 50%%")
    choice.add_argument("--steps", action="store_true", help="codes near 50%% and around each range boundary")
    choice.add_argument("--every", type=int, default=None, help="every EVERY-th code of the scale and each range's ends")
    choice.add_argument("--codes", type=int, nargs="+", default=None, help="these codes on both sides")
    parser.add_argument("--top", type=int, default=SCALE_TOP, help="full-scale code of the reach runs")
    parser.add_argument("--duties", type=float, nargs="*", default=REACH_DUTIES, help="source duties of the reach runs")
    parser.add_argument("--side-codes", type=int, nargs="*", default=(), help="codes of the reach runs on either side")
    parser.add_argument("--folder", default="dcc_tuner", help="run folder under build/runs outside signoff")
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    vdd = corner["vdd"]
    freq = corner["params"]["n_div"] * 250e6
    codes = QUICK_CODES if args.quick else SET_CODES if args.set else STEP_CODES if args.steps else range(SCALE_TOP + 1)
    if args.every:
        codes = sorted(set(range(0, SCALE_TOP + 1, args.every)) | {63, 64, 127, 128, SCALE_TOP})
    if args.codes:
        codes = sorted(set(args.codes))

    runs = reach_runs(freq, args.duties, args.top, args.side_codes) if args.reach else code_runs(codes, freq)
    spots = [
        {"name": "in40", "tn": 0, "tp": 0, "rn": 0, "rp": 0, "freq": freq, "high": 0.4, "settle": SETTLE},
        {"name": "in60", "tn": 0, "tp": 0, "rn": 0, "rp": 0, "freq": freq, "high": 0.6, "settle": SETTLE},
    ]
    folder = spice.run_folder(args.folder, corner["name"])
    try:
        spice.run(deck(corner, runs + spots, folder), folder, timeout=3600, log_name="dcc_tuner")
        results = [measure(folder, index, run, vdd) for index, run in enumerate(runs + spots)]
        # every run but a reach run asks for a running tap
        asked = range(len(runs) if args.reach else 0, len(runs) + len(spots))
        stopped = [index for index in asked if results[index]["tap_stopped"]]
        if stopped:
            raise MeasureError(f"the tap stopped in runs {stopped}, which ask for a running duty")
    except (spice.SimulationError, MeasureError) as error:
        return corners.failed("cells.dcc_tuner", error)
    swept, spotted = results[: len(runs)], dict(zip((s["name"] for s in spots), results[len(runs):]))
    figures = {"freq_ghz": freq / 1e9}
    if args.reach:
        figures.update(reach_figures(runs, swept, args.duties))
    else:
        figures.update(code_figures(runs, swept, folder, freq))
    for name, result in spotted.items():
        figures[SPOT_FIGURES[name]] = 100 * result["duty"]
        figures[SPOT_FIGURES[name].replace("duty_", "tap_duty_")] = 100 * result["tap_duty"]
    figures["codes_stopped"] = sum(result["stopped"] for result in results)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


def code_figures(runs, swept, folder, freq):
    with open(folder / "duty_codes.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["side", "range", "code", "freq_ghz", "tap_duty_pct", "duty_pct", "duty_clk_out_pct", "stopped"])
        for run, result in zip(runs, swept):
            writer.writerow([run["side"], run["range"], run["code"], f"{freq / 1e9:g}", f"{100 * result['tap_duty']:.3f}",
                             f"{100 * result['duty']:.3f}",
                             f"{100 * result['duty_clk_out']:.3f}", int(result["stopped"])])

    segments = [(side, tuner_range) for side in ("tn", "tp") for tuner_range in RANGES]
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

    # steps only between codes next to each other, the range legs' own steps included
    pairs = adjacent_steps(runs, swept)
    if not pairs:
        raise MeasureError("no two codes next to each other were swept")
    figures["step_largest_pct"] = 100 * max(abs(high - low) for low, high in pairs)
    boundary = adjacent_steps(runs, swept, BOUNDARIES)
    if boundary:
        figures["step_boundary_pct"] = 100 * max(abs(high - low) for low, high in boundary)
    near = [abs(high - low) for low, high in pairs if min(abs(low - 0.5), abs(high - 0.5)) <= 0.03]
    if near:
        figures["step_near50_pct"] = 100 * max(near)

    # reach: the farthest duty either side gives, fine range alone and with the range leg
    figures["reach_fine_pct"] = 100 * min(lines[("tn", 0)][-1] - middle, middle - lines[("tp", 0)][-1])
    figures["reach_pct"] = 100 * min(lines[("tn", RANGES[-1])][-1] - middle, middle - lines[("tp", RANGES[-1])][-1])
    sides = [[duty for tuner_range in RANGES for duty in lines[(side, tuner_range)]] for side in ("tn", "tp")]
    for side in ("tn", "tp"):
        parked = [run["code"] for run, result in zip(runs, swept) if run["side"] == side and result["stopped"]]
        figures[f"first_parked_{side}"] = min(parked) if parked else -1
    figures["monotonic"] = int(all(is_monotonic(line) for line in sides))
    return figures


if __name__ == "__main__":
    sys.exit(main())
