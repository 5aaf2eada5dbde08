import argparse
import re
import sys
from pathlib import Path

import numpy as np

from iwadcc import corners, measure, spice
from iwadcc.fit import LARGEST_STEP
from iwadcc.loopdeck import LoopSetup
from iwadcc.measure import crossings
from iwadcc.phase import transition_times

CELLS = ["refbuf", "bbpd", "divout"]

# the first comparison is the reference's second rising edge. The buffer's coupling capacitor charges
# over several periods, so refo's delay still settles by 1.0, 0.35, 0.13 and 0.05 ps a period from there
# (detector cell bench, tt), and every comparison's skew is measured.
FIRST = 6e-9
# the call is read this long before the logic's next rising refo, where the flop has long been static
READ_AHEAD = 150e-12
PREVIOUS_PS = 20.0
GRID_STEP = 2e-12
GRID_BEFORE = 25e-12
GRID_AFTER = 55e-12

# 30 to 70% rise of the counter's q3, divider cell bench (--skip sweep) at each corner, schematic
Q3_RISE = {"tt": 6.11e-12, "ss": 6.33e-12, "ff": 6.02e-12}
# q3 leads the reference source's edge by this much at zero shift, so that div comes about 20 ps early
Q3_LEAD = 10e-12

# searches: the first previous call about CENTRE, the second about the first's threshold
# (the mean threshold of 20 samples of the detector bench, schematic)
CENTRE_PS = {"tt": 0.38, "ss": 0.68, "ff": 0.01}
FIRST_HALF_PS = 1.2
SECOND_HALF_PS = 0.25
# a search stops once its bracket is narrower than RESOLUTION_PS in ngspice's measure, and its
# threshold is refused wider than WIDEST_PS in this module's, which reads the skews up to 0.04 ps apart
RESOLUTION_PS = 0.16
WIDEST_PS = 0.2
STEERED_PS = 0.05
MAX_TESTS = 12
# the first test lands this far beyond the skew aimed at from the first comparison's base, since refo
# still settles between the two (20 samples of the detector bench at each corner)
FIRST_MISS_PS = {"tt": -0.76, "ss": -0.73, "ff": -0.69}

# ngspice reports every pause at a stop on stderr as an interrupted simulation
PAUSE = re.compile(r"^(tran )?simulation interrupted\s*$|^doAnalyses: pause requested\s*$")
DONE = "bbpd deck finished"
TEST = re.compile(r"^test (\w+) (early|late) (\d+) (\S+)$", re.MULTILINE)
HOLD = re.compile(r"^hold (\w+) (early|late) (before|after) (\d+) (\S+)$", re.MULTILINE)
PROBES = ["refo", "div", "early"]
HOLD_PROBES = PROBES + ["divb", "xpd.od", "xpd.ob", "xpd.q"]

# hold checks: a comparison this far either side of each threshold, the sampler resolved once od and
# ob lie this share of vdd apart, and the latch read this long after refo
HOLD_PS = 0.1
RESOLVED = 0.9
LATCH_READ = 300e-12
PREVIOUS = {"early": -PREVIOUS_PS, "late": PREVIOUS_PS}


def run(deck, folder, timeout, log_name, done=DONE):
    """spice.run on a deck that pauses at its stops and echoes DONE (or the given DONE line) at its end. The
    pause reports are dropped and the rest of the log is judged as spice.run judges it."""
    try:
        return spice.run(deck, folder, timeout=timeout, log_name=log_name)
    except spice.SimulationError:
        path = Path(folder) / f"{log_name}.log"
        if not path.exists():
            raise
        log = path.read_text()
        faults = [line for line in log.splitlines()
                  if spice.LOG_FAULTS.search(line) and not spice.LOG_BENIGN.search(line) and not PAUSE.match(line)]
        if faults or done not in log:
            raise
        return log


def reference(corner):
    """The loop's reference: the LoopSetup source, level, edge and resistance."""
    loop = LoopSetup(corner, coarse=0, fine=0)
    return loop.t_ref, loop.ref_edge, loop.source_resistance


def comparison_time(corner, index):
    return FIRST + index * reference(corner)[0]


def read_time(corner, index):
    return comparison_time(corner, index + 1) - READ_AHEAD


def reference_points(corner, count):
    """(time, volts) of the reference source: rising edges at FIRST + k periods from the period before
    FIRST, each with the loop's linear edge, through the eight periods the run goes past COUNT."""
    vdd = corner["vdd"]
    period, edge, _ = reference(corner)
    points = [(0.0, 0.0)]
    for index in range(-1, count + 9):
        rise = comparison_time(corner, index)
        for at, low, high in ((rise, 0.0, vdd), (rise + period / 2, vdd, 0.0)):
            points += [(at - edge / 2, low), (at + edge / 2, high)]
    return points


def circuit_lines(corner, count):
    """Reference buffer, divider output stage and detector, as in the loop, for COUNT comparisons.
    The reference has the loop's linear edges, and q3 a tanh edge with the counter's rise moved by
    v(shift) seconds. The reference's corners are written to 9 digits, since at 6 they moved by
    whole picoseconds from one period to the next; a clipped ramp of time instead put kinks without
    breakpoints into the run, where ngspice stopped with a time step too small at node ref."""
    vdd = corner["vdd"]
    period, edge, resistance = reference(corner)
    tau = Q3_RISE[corner["process"]] / (2 * np.arctanh(0.4))
    start = FIRST - Q3_LEAD - period / 4

    return [
        # the supply ramps from zero, since the latches and the squarer biased at its trip point
        # leave no operating point
        f"vsupply vdd 0 pwl(0 0 50p {vdd:g})",
        "vref ref_source 0 pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in reference_points(corner, count)) + ")",
        f"rsource ref_source ref {{{resistance:g}*res_scale}}",
        "xbuf vdd 0 ref refo refob refbuf",
        "vshift shift 0 0",
        f"bphase phase 0 v = time - v(shift) - {start:.6g}",
        f"bcycle cycle 0 v = v(phase) - {period:g}*floor(v(phase)/{period:g})",
        f"bq3 q3 0 v = {vdd / 2:g}*(tanh((v(cycle)-{period / 4:g})/{tau:.4g})"
        f" - tanh((v(cycle)-{3 * period / 4:g})/{tau:.4g}))",
        "xdivout vdd 0 q3 div divb divout",
        "xpd vdd 0 refo div divb early bbpd",
        # refo's other load in the loop is the corrector pulse generator's 1-fin input inverter and its
        # wire; the logic's bridges draw nothing
        "nrefo_load_p refo_load refo vdd vdd pmos_lvt l=20n nfin=1",
        "nrefo_load_n refo_load refo 0 0 nmos_lvt l=20n nfin=1",
        "cw_refo_load refo 0 {wire_cap}",
        "cw_refo_load_y refo_load 0 {wire_cap}",
        grid_line(corner, count),
        ".options method=trap klu",
    ]


def grid_line(corner, count):
    """A source with a corner every GRID_STEP through each comparison's edges, so that the steps
    there are no longer than GRID_STEP. Between the edges the steps grow to the loop's largest. The
    transistor models give ngspice no truncation error, so at 2.9 ps steps through the edges the
    pin skew missed its aim by up to 1.2 ps and the calls scattered."""
    points = []
    for index in range(count + 1):
        at = comparison_time(corner, index)
        steps = int(round((GRID_AFTER + GRID_BEFORE) / GRID_STEP))
        points += [(at - GRID_BEFORE + step * GRID_STEP, 1e-3 * (step % 2)) for step in range(steps + 1)]
    return "vgrid grid 0 pwl(0 0 " + " ".join(f"{t:.7g} {v:g}" for t, v in points) + ")"


def _comparison(corner, target, base):
    """One comparison at pin skew TARGET (ps, a number or a vector name). The run stops where the
    logic would read the call, and leaves the measured pin skew in skew and the call in e. Every
    comparison corrects BASE, the pin skew at zero shift, since the reference buffer's delay still
    settles. The previous comparisons and the tests keep a base each, because the pin skew does not
    follow the shift exactly over 20 ps."""
    period = reference(corner)[0]
    vdd = corner["vdd"]
    return [
        f"let moved = ({target} - {base}) * 1e-12",
        'set moved = "$&moved"',
        "alter vshift dc = $moved",
        "let k = k + 1",
        f"let tread = {FIRST:g} + (k + 1) * {period:g} - {READ_AHEAD:g}",
        'set tread = "$&tread"',
        "stop when time = $tread",
        "resume",
        f"let tfrom = {FIRST:g} + k * {period:g} - {period / 4:g}",
        'set tfrom = "$&tfrom"',
        f"meas tran t_refo when v(refo)={vdd / 2:g} rise=1 from=$tfrom",
        f"meas tran t_div when v(div)={vdd / 2:g} rise=1 from=$tfrom",
        "let skew = (t_div - t_refo) * 1e12",
        f"let {base} = skew - moved * 1e12",
        "let e = v(early)[length(time) - 1]",
    ]


def _search(corner, tag, previous, centre, half, resolution, first_prepared=False):
    """Bisection of the pin skew with the previous comparison at PREVIOUS (early or late), from
    CENTRE +- HALF ps (numbers or vector names), until both calls are seen within RESOLUTION ps.
    A bracket end counts as seen only once a measured call has moved it, since a test can land
    outside the bracket (seed 11 at ss closed on its unmeasured starting end). A bracket that closes
    with one end unseen is widened by 2 HALF on that side."""
    vdd = corner["vdd"]
    lines = [f"let low = {centre} - {half}", f"let high = {centre} + {half}", "let tests = 0", "let open = 1",
             f"let prepared = {int(first_prepared)}", "let called_early = 0", "let called_late = 0",
             "while open > 0", "let middle = (low + high) / 2", "if prepared = 0"]
    lines += _comparison(corner, f"{PREVIOUS[previous]:g}", f"base_{previous}")
    lines += ["end", "let prepared = 0"]
    lines += _comparison(corner, "middle", "base_test")
    lines += [f'echo "test {tag} {previous} $&k $&skew"', "let tests = tests + 1",
              f"if e > {vdd / 2:g}", "if skew > low", "let low = skew", "let called_early = 1", "end",
              "else", "if skew < high", "let high = skew", "let called_late = 1", "end", "end",
              f"if high - low < {resolution:g}",
              "if called_early * called_late > 0", "let open = 0",
              "else", "if called_early > 0", f"let high = high + 2 * {half}", "else", f"let low = low - 2 * {half}",
              "end", "end", "end",
              f"if tests > {MAX_TESTS - 1}", "let open = 0", "end", "end",
              f"let {tag}_{previous} = (low + high) / 2"]
    return lines


def search_lines(corner, tag, record, probes=PROBES, after=(), resolution=RESOLUTION_PS):
    """The search with the previous call early, the first comparison standing as its first
    previous one, then with it late about the first threshold, then the lines AFTER; PROBES go to
    RECORD."""
    vdd = corner["vdd"]
    period = reference(corner)[0]
    lines = [
        "delete all", "let k = 0", "alter vshift dc = 0",
        "save " + " ".join(f"v({probe})" for probe in probes),
        f"stop when time = {read_time(corner, 0):.6g}",
        f"tran 1p {comparison_time(corner, comparisons() + 8):.6g} 0 {LARGEST_STEP:g}",
        f"meas tran t_refo when v(refo)={vdd / 2:g} rise=1 from={FIRST - period / 4:.6g}",
        f"meas tran t_div when v(div)={vdd / 2:g} rise=1 from={FIRST - period / 4:.6g}",
        "let base_early = (t_div - t_refo) * 1e12",
        "let base_late = base_early",
        f"let base_test = base_early + {FIRST_MISS_PS[corner['process']]:g}",
        f'echo "first {tag} $&base_early"',
    ]
    lines += _search(corner, tag, "early", CENTRE_PS[corner["process"]], FIRST_HALF_PS, resolution,
                     first_prepared=True)
    lines += _search(corner, tag, "late", f"{tag}_early", SECOND_HALF_PS, resolution)
    lines += list(after)
    lines += [f"wrdata {record} " + " ".join(f"v({probe})" for probe in probes), "destroy all"]
    return lines


def hold_lines(corner, tag):
    """After each previous call, a comparison HOLD_PS before and one HOLD_PS after its threshold."""
    lines = []
    for previous in ("early", "late"):
        for side, sign in (("before", "-"), ("after", "+")):
            lines += _comparison(corner, f"{PREVIOUS[previous]:g}", f"base_{previous}")
            lines += _comparison(corner, f"({tag}_{previous} {sign} {HOLD_PS:g})", "base_test")
            lines += [f'echo "hold {tag} {previous} {side} $&k $&skew"']
    return lines


def comparisons():
    """The most comparisons the two searches can make."""
    return 1 + 4 * MAX_TESTS


def comparison_skews(corner, data, indices):
    """Pin skew t_div - t_refo (ps) at vdd/2 of each comparison in INDICES, and its call (True for
    early) read as the logic reads it."""
    vdd = corner["vdd"]
    period = reference(corner)[0]
    time = data["time"]
    refo = crossings(time, data["v(refo)"], vdd / 2, "rise")
    div = crossings(time, data["v(div)"], vdd / 2, "rise")
    found = []
    for index in indices:
        at = comparison_time(corner, index)
        near_refo = refo[np.abs(refo - at) < period / 4]
        near_div = div[np.abs(div - at) < period / 4]
        if len(near_refo) != 1 or len(near_div) != 1:
            raise measure.MeasureError(f"comparison {index}: {len(near_refo)} refo and {len(near_div)} div edges")
        moment = min(read_time(corner, index), time[-1])
        if read_time(corner, index) - time[-1] > 1e-12:
            raise measure.MeasureError(f"comparison {index}: the run ended before its call was read")
        call = float(np.interp(moment, time, data["v(early)"]))
        if 0.2 * vdd < call < 0.8 * vdd:
            raise measure.MeasureError(f"comparison {index}: early at {call * 1e3:.0f} mV is no logic level")
        found.append(((near_div[0] - near_refo[0]) * 1e12, call > vdd / 2))
    return found


def threshold(calls, widest=WIDEST_PS):
    """Pin skew midway between the latest skew called early and the earliest called late, from
    CALLS [(skew_ps, early), ...]."""
    early = [skew for skew, called_early in calls if called_early]
    late = [skew for skew, called_early in calls if not called_early]
    if not early or not late:
        raise measure.MeasureError("the search never saw both calls")
    if max(early) >= min(late):
        raise measure.MeasureError(f"a skew of {min(late):.3f} ps was called late below one of {max(early):.3f} ps "
                                   "called early")
    if min(late) - max(early) > widest:
        raise measure.MeasureError(f"the search ended {min(late) - max(early):.3f} ps wide")
    return (max(early) + min(late)) / 2


def thresholds(corner, log, data, tag, widest=WIDEST_PS):
    """(threshold with the previous call early, with it late) in ps, of the searches tagged TAG. The
    skews that steered the search must match those measured here."""
    tests = {"early": [], "late": []}
    for found_tag, previous, index, skew in TEST.findall(log):
        if found_tag == tag:
            tests[previous].append((int(index), float(skew)))
    result = []
    for previous in ("early", "late"):
        if not tests[previous]:
            raise measure.MeasureError(f"{tag}: no comparison with the previous call {previous}")
        try:
            calls = comparison_skews(corner, data, [index for index, _ in tests[previous]])
            for (index, steered), (skew, _) in zip(tests[previous], calls):
                if abs(steered - skew) > STEERED_PS:
                    raise measure.MeasureError(f"comparison {index} was steered at {steered:.3f} ps "
                                               f"and measured at {skew:.3f} ps")
            result.append(threshold(calls, widest))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{tag}, previous call {previous}: {error}") from error
    return tuple(result)


def hold_checks(corner, log, data, tag):
    """For each hold comparison (previous call, side): its pin skew, the time from refo's crossing
    until od and ob stay RESOLVED x vdd apart for the rest of the high phase, and the latch's call
    at LATCH_READ after refo against the flop's (True for early)."""
    vdd = corner["vdd"]
    period = reference(corner)[0]
    time = data["time"]
    refo = crossings(time, data["v(refo)"], vdd / 2, "rise")
    found = {}
    for found_tag, previous, side, index, _ in HOLD.findall(log):
        if found_tag != tag:
            continue
        index = int(index)
        (skew, flop_call), = comparison_skews(corner, data, [index])
        start = refo[np.argmin(np.abs(refo - comparison_time(corner, index)))]
        inside = (time >= start) & (time <= start + period / 2 - 50e-12)
        apart = np.abs(data["v(xpd.od)"][inside] - data["v(xpd.ob)"][inside]) >= RESOLVED * vdd
        if not apart[-1]:
            raise measure.MeasureError(f"{tag}, previous call {previous}, {side}: the sampler never resolved")
        unresolved = np.nonzero(~apart)[0]
        resolved_at = time[inside][unresolved[-1] + 1] if len(unresolved) else start
        latch = float(np.interp(start + LATCH_READ, time, data["v(xpd.q)"]))
        if 0.2 * vdd < latch < 0.8 * vdd:
            raise measure.MeasureError(f"{tag}, previous call {previous}, {side}: the latch sat at "
                                       f"{latch * 1e3:.0f} mV {LATCH_READ * 1e12:.0f} ps after refo")
        found[(previous, side)] = {"skew_ps": skew, "resolve_ps": (resolved_at - start) * 1e12,
                                   "latch_call": latch > vdd / 2, "flop_call": flop_call}
    if len(found) != 4:
        raise measure.MeasureError(f"{tag}: {len(found)} of the 4 hold comparisons were found")
    return found


def edge_times(corner, data):
    """Longest 10 to 90% rise of refo and of div at the detector's pins, ps."""
    vdd = corner["vdd"]
    late = data["time"] >= FIRST - reference(corner)[0] / 4
    result = {}
    for name in ("refo", "div"):
        rises, _ = transition_times(data["time"][late], data[f"v({name})"][late], 0.1 * vdd, 0.9 * vdd)
        result[f"{name}_rise_ps"] = 1e12 * rises.max()
    return result


def deck(corner, tag="cell", record="cell.txt"):
    lines = ["bbpd cell bench: thresholds after an early and a late call, and the hold of the call"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(CELLS)
    lines += circuit_lines(corner, comparisons() + 8)
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += search_lines(corner, tag, record, probes=HOLD_PROBES, after=hold_lines(corner, tag), resolution=0.08)
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(corner, log, data, tag="cell"):
    early, late = thresholds(corner, log, data, tag, widest=0.1)
    result = {"threshold_early_ps": early, "threshold_late_ps": late, "offset_ps": (early + late) / 2,
              "previous_call_shift_ps": late - early}
    checks = hold_checks(corner, log, data, tag)
    for (previous, side), found in checks.items():
        limit = early if previous == "early" else late
        result[f"{previous}_{side}_from_threshold_ps"] = found["skew_ps"] - limit
        result[f"{previous}_{side}_resolve_ps"] = found["resolve_ps"]
        result[f"{previous}_{side}_latch_early"] = int(found["latch_call"])
        result[f"{previous}_{side}_flop_early"] = int(found["flop_call"])
    result["resolve_max_ps"] = max(found["resolve_ps"] for found in checks.values())
    result["calls_agree"] = int(all(found["latch_call"] == found["flop_call"] for found in checks.values()))
    result.update(edge_times(corner, data))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.cells.bbpd", description=__doc__)
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    corner = corners.resolve(args)
    folder = spice.run_folder("cells/bbpd", corner["name"])
    try:
        (folder / "cell.txt").unlink(missing_ok=True)
        log = run(deck(corner), folder, timeout=900, log_name="bbpd")
        result = figures(corner, log, spice.load_wrdata(folder / "cell.txt"))
    except (spice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        return corners.failed("cells.bbpd", error)
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
