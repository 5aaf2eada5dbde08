import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import corners, dco, spice
from .divider import causal_delays, clock_pwl, first_count, pwl_text
from .measure import MeasureError, crossings, even_frequency
from .modeldeck import Fit

COARSE_POINTS = (0, 24, 32, 36, 40, 44, 48, 52, 56, 60, 63)
SUB_START_PERIODS = 8
SUB_SETTLE_PERIODS = 4
SUB_READ_PERIODS = 12
SUB_SPARE_PERIODS = 3
SUPPLY_CODE = 40
NEAR = 6
SUPPLY_STEP = 0.02
DIVIDER_KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
DIVIDER_CELLS = ["div2", "counter", "divout"]
NSEL = {22: (0, 0), 24: (0, 1), 26: (1, 0)}


def dco_points(corner):
    """(coarse, fine, supply offset) of the oscillator runs: both fine ends of eleven bands, denser
    where the targets lie, then one band at its middle code at the corner's supply and SUPPLY_STEP
    above it."""
    points = [(c, f, 0.0) for c in COARSE_POINTS for f in (0, 63)]
    return points + [(SUPPLY_CODE, 32, 0.0), (SUPPLY_CODE, 32, SUPPLY_STEP)]


FINE_UNITS = 63
LEAVES = ["dco_stage", "dco_coarse", "dco_fine", "dco_half", "dco_quarter", "bias"]
KIT = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]


def oscillator_netlist():
    lines = spice.cell_netlist_lines(LEAVES + DIVIDER_CELLS, kit=KIT)
    return lines + [f".include {spice.SPICE_DIR / 'dco.sp'}", f".include {spice.SPICE_DIR / 'divider.sp'}"]


def bias_voltage(corner, folder):
    """vbp of the bias with en high and fast low, loaded by the headers of the three stages."""
    deck = [f"bias operating point, {corner['name']}", *spice.header_lines(corner)]
    deck += spice.cell_netlist_lines(["bias", "dco_stage"], kit=KIT)
    deck += ["vsupply vdd 0 {vdd}", "ven en 0 {vdd}", "vfast fast 0 0", "xbias vdd 0 en fast vbp bias"]
    deck += [f"xheader{k} vdd 0 vbp 0 idle{k} dco_stage" for k in range(3)]
    deck += [".control", "op", "let bias_vbp = v(vbp)", "print bias_vbp", "quit", ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, timeout=600, log_name="fit_bias")
    values = spice.printed(log)
    if "bias_vbp" not in values:
        raise spice.SimulationError("the bias operating point printed no vbp")
    return values["bias_vbp"]


def oscillator_lines(vbp, n_div=26, timed=None):
    """The ring with its next stages, vbp held, and one source per control line. Every source ramps
    up from 0 in the first 20 ps, so a run starts from the all-zero state. The ring drives the
    divider it drives in the loop, because the divide-by-2's input loads alternate periods unevenly.
    TIMED gives an expression of time in place of the level source of some lines (unit32, half)."""
    fine = " ".join(f"f{j}" for j in range(FINE_UNITS))
    coarse = " ".join(f"c{k}" for k in range(6))
    lines = [
        "vsupply vdd 0 pwl(0 0 20p {vdd})",
        "vdco vdco 0 pwl(0 0 20p {vdd})",
        f"vbias vbp 0 pwl(0 0 20p {vbp:.6g})",
        f"xdco vdco 0 vbp {coarse} {fine} fh fq tap_div tap_dcc dco",
        "* divider, counting at the corner's N",
        f"vnsel1 nsel1 0 pwl(0 0 20p {{vdd*{NSEL[n_div][0]}}})",
        f"vnsel0 nsel0 0 pwl(0 0 20p {{vdd*{NSEL[n_div][1]}}})",
        "xdivider vdd 0 tap_div nsel1 nsel0 vdd div divb divider",
        "cdiv div 0 {2*wire_cap}",
        "cdivb divb 0 {2*wire_cap}",
        "* corrector input",
        "cac tap_dcc dcc_in {10f*cap_scale}",
        "rdcc_up vdd dcc_in {40k*res_scale}",
        "rdcc_down dcc_in 0 {40k*res_scale}",
        "xdcc_in 0 vdd dcc_in dcc_out INVx1_ASAP7_75t_R",
        "cdcc_out dcc_out 0 {2*wire_cap}",
        "* a short pull on one ring node sets the ring off its balance point",
        "ikick xdco.n0 0 pulse(0 0.5m 30p 5p 5p 10p 1)",
    ]
    for k in range(6):
        lines += [f"bc{k} c{k} 0 v=v(vdd)*v(code{k})", f"vcode{k} code{k} 0 0"]
    for j in range(FINE_UNITS):
        lines += [f"bf{j} f{j} 0 v=v(vdd)*v(unit{j})"]
    lines += ["bfh fh 0 v=v(vdd)*v(half)", "bfq fq 0 v=v(vdd)*v(quarter)"]
    timed = timed or {}
    for level in [f"unit{j}" for j in range(FINE_UNITS)] + ["half", "quarter"]:
        lines.append(f"b{level} {level} 0 v={timed[level]}" if level in timed else f"v{level} {level} 0 0")
    return lines


def code_lines(coarse, fine, timed=()):
    """Control levels of a coarse code and a fine code in quarter units, but for the TIMED lines."""
    units, half, quarter = dco.fine_lines(fine)
    levels = {f"unit{j}": int(j < units) for j in range(FINE_UNITS)}
    levels.update(half=half, quarter=quarter)
    return ([f"alter vcode{k} dc={(coarse >> k) & 1}" for k in range(6)]
            + [f"alter v{level} dc={value}" for level, value in levels.items() if level not in timed])


def sub_segments(coarse, period):
    """The quarter codes of dco.sub_order in band COARSE, each segment sized from PERIOD, the
    expected period at code 32, to hold SUB_READ_PERIODS whole periods. The ring settles from its
    start within six periods."""
    return dco.schedule([(coarse, code) for code in dco.sub_order()], lambda coarse, fine: period,
                        settle=SUB_SETTLE_PERIODS, read=SUB_READ_PERIODS + SUB_SPARE_PERIODS,
                        first_settle=40e-12 + SUB_START_PERIODS * period, switch_settle=0)


def cycle_frequency(edges, periods):
    """Mean frequency over the last PERIODS whole periods between EDGES."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} edges give fewer than {periods} periods")
    return periods / (edges[-1] - edges[-1 - periods])


def sub_controls(segments):
    """An expression of time for each fine control line that changes through SEGMENTS, each change
    a tanh step centred dco.EDGE after the segment's start, so that it has not begun within the read
    before it.

    Smooth steps put no breakpoint in the run: a piecewise-linear corner that fell on a ring edge
    stopped a run at tt with a time step of 4e-24 s.
    """
    lines = {f"unit{j}": lambda code, j=j: int(j < dco.fine_lines(code)[0]) for j in range(FINE_UNITS)}
    lines.update(half=lambda code: dco.fine_lines(code)[1], quarter=lambda code: dco.fine_lines(code)[2])
    controls = {}
    for name, level in lines.items():
        levels = [level(segment["fine"]) for segment in segments]
        if len(set(levels)) == 1:
            continue
        terms = [f"{levels[0]}"]
        for segment, before, after in zip(segments[1:], levels[:-1], levels[1:]):
            if after != before:
                centre = segment["start"] + dco.EDGE
                terms.append(f"{(after - before) / 2:+g}*(1+tanh((time-{centre:.6g})/{dco.EDGE / 4:.3g}))")
        controls[name] = "".join(terms)
    return controls


# The ring's frequency moves with the largest step (3.1 MHz at tt and 2.0 MHz at ff between 3.5 and
# 2.9 ps), so the points are read at the loop bench's step, where the presets are used.
LARGEST_STEP = 2.9e-12


def window(period):
    """Stop time, largest step and read start for a point of about PERIOD: the ring settles about
    three periods after the kick, and the read then holds at least two whole periods."""
    start = 40e-12 + 3.0 * period
    return start + 3.2 * period, min(period / 28, LARGEST_STEP), start


def position(coarse, fine):
    """Load removed by a setting, in coarse steps; the period falls about linearly with it."""
    return coarse + 1.45 * fine / FINE_UNITS


def run_points(corner, folder, vbp, points, tag):
    """Frequency at each (coarse, fine, supply offset, period estimate) in one ngspice run."""
    folder = Path(folder)
    vdd = corner["vdd"]
    deck = [f"oscillator points for the model fit, {corner['name']}, {tag}", *spice.header_lines(corner)]
    deck.append(".options method=trap klu rshunt=1e8")
    deck += oscillator_netlist() + oscillator_lines(vbp, int(corner["params"]["n_div"]))
    deck += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (coarse, fine, offset, period) in enumerate(points):
        stop, step, _ = window(period)
        deck += [f"alter @vdco[pwl] = [ 0 0 20p {vdd + offset:.6g} ]", *code_lines(coarse, fine)]
        deck += [f"tran {step / 2:.4g} {stop:.4g} 0 {step:.4g} uic",
                 f"wrdata {tag}{index}.txt v(xdco.n0)", "destroy all"]
        (folder / f"{tag}{index}.txt").unlink(missing_ok=True)
    deck += ["quit", ".endc", ".end", ""]
    spice.run("\n".join(deck), folder, timeout=1200, log_name=f"fit_{tag}")
    found = []
    for index, (coarse, fine, offset, period) in enumerate(points):
        wave = spice.load_wrdata(folder / f"{tag}{index}.txt")
        rises = crossings(wave["time"], wave["v(xdco.n0)"], (vdd + offset) / 2, "rise")
        rises = rises[rises >= window(period)[2]]
        try:
            frequency = even_frequency(rises)
        except MeasureError as error:
            raise MeasureError(f"{tag} point {index} (coarse {coarse}, fine {fine}): {error}") from error
        found.append((coarse, fine, offset, frequency))
    return found


def run_sub(corner, folder, vbp, coarse, period):
    """Reads (coarse, code, time, frequency) of the sub-unit sequence of sub_segments in band COARSE,
    PERIOD the expected period at code 32, in one ngspice run."""
    folder = Path(folder)
    vdd = corner["vdd"]
    segments = sub_segments(coarse, period)
    controls = sub_controls(segments)
    step = min(period / 28, LARGEST_STEP)
    deck = [f"sub-unit codes for the model fit, {corner['name']}, band {coarse}", *spice.header_lines(corner)]
    deck.append(".options method=trap klu rshunt=1e8")
    deck += oscillator_netlist() + oscillator_lines(vbp, int(corner["params"]["n_div"]), timed=controls)
    deck += [".control", "set wr_singlescale", "set wr_vecnames", *code_lines(coarse, dco.SUB_CODES[0], controls)]
    deck += [f"tran {step / 2:.4g} {segments[-1]['stop']:.4g} 0 {step:.4g} uic", "wrdata sub.txt v(xdco.n0)",
             "quit", ".endc", ".end", ""]
    (folder / "sub.txt").unlink(missing_ok=True)
    spice.run("\n".join(deck), folder, timeout=1200, log_name="fit_sub")
    wave = spice.load_wrdata(folder / "sub.txt")
    rises = dco.rising_edges(wave["time"], wave["v(xdco.n0)"], vdd / 2)
    # the divide-by-2 loads alternate periods unevenly (about 1 fs apart at tt), so each read spans
    # an even count
    reads = []
    for index, segment in enumerate(segments):
        inside = rises[(rises >= segment["read"]) & (rises <= segment["stop"])]
        try:
            frequency = cycle_frequency(inside, SUB_READ_PERIODS)
        except MeasureError as error:
            raise MeasureError(f"sub-unit segment {index} (code {segment['fine']}): {error}") from error
        reads.append((coarse, segment["fine"], (segment["read"] + segment["stop"]) / 2, frequency))
    return reads


def measure_dco(corner, folder):
    """Frequency at each point of dco_points and at the two bands around the target, and the reads
    of the sub-unit sequence in the band of the two whose middle lies nearer the target. The
    slowest and fastest settings run first with wide windows, and every other window is sized from
    them."""
    vbp = bias_voltage(corner, folder)
    ends = run_points(corner, folder, vbp, [(0, 0, 0.0, 600e-12), (63, 63, 0.0, 300e-12)], "ends")
    slow, fast = 1 / ends[0][3], 1 / ends[1][3]

    def period_of(coarse, fine):
        share = position(coarse, fine) / position(63, 63)
        return 1.1 * (slow + (fast - slow) * share)

    points = dco_points(corner)
    bands = run_points(corner, folder, vbp, [(c, f, s, period_of(c, f)) for c, f, s in points if s == 0.0], "band")
    found = {(c, f): value for c, f, _, value in bands}

    # the bands either side of the target, which the smooth law between the grid's bands can miss
    target = 250e6 * int(corner["params"]["n_div"])
    codes = np.array(sorted({c for c, _ in found}), dtype=float)
    centre = np.array([1 / np.sqrt(found[(c, 0)] * found[(c, 63)]) for c in codes])
    holding = min(max(int(np.interp(-1 / target, -centre, codes)), 0), 62)
    extra = [(c, f, 0.0, 1.15 / target) for c in (holding, holding + 1) for f in (0, 63) if (c, f) not in found]
    # the supply pair runs in one process, so the slope compares like windows
    supply = [(c, f, s, 1.1 / found[(SUPPLY_CODE, 32)]) for c, f, s in points if c == SUPPLY_CODE and f == 32]
    more = run_points(corner, folder, vbp, supply + extra, "supply")
    found.update({(c, f): value for c, f, s, value in more if s == 0.0})

    middle = {c: 1 / np.sqrt(found[(c, 0)] * found[(c, 63)]) for c in (holding, holding + 1)}
    band = min(middle, key=lambda c: abs(middle[c] - 1 / target))
    return bands + more, run_sub(corner, folder, vbp, band, middle[band])


def sub_weights(reads):
    """The dco.sub_weights figures of the sub-unit READS (coarse, code, time, frequency), all in one
    band, with the misfit of the reads of code 32 in fine units ("resolution")."""
    bands = {coarse for coarse, _, _, _ in reads}
    if len(bands) != 1:
        raise MeasureError(f"sub-unit reads come from bands {sorted(bands)}, not from one")
    if not all(math.isfinite(value) and value > 0 for _, _, _, value in reads):
        raise MeasureError("sub-unit frequencies must be positive numbers")
    periods, residue = dco.sub_periods([(code, time, 1 / value) for _, code, time, value in reads])
    weights = dco.sub_weights(periods)
    return dict(weights, coarse=bands.pop(), resolution=residue / weights["unit_period"])


def fit_dco(points, vdd, target, reads):
    """Period fit 1/f = p0 + p1*c + p2*c^2 + (q0 + q1*c)*fine and the supply slope, from the points of
    dco_points, and the sub-unit cells' weights from the READS of run_points. The binary bank's
    weights make the period uneven over all 64 codes, so the fit takes the bands within NEAR codes
    of the one holding TARGET (Hz). Returns the parameters and the largest misfit (Hz) at the bands
    fitted."""
    table = {(c, f, round(s, 6)): value for c, f, s, value in points}
    measured = sorted(set(COARSE_POINTS) | {c for c, f, s, _ in points if s == 0.0 and f in (0, 63)})
    try:
        low = np.array([table[(c, 0, 0.0)] for c in measured])
        high = np.array([table[(c, 63, 0.0)] for c in measured])
        middle, raised = table[(SUPPLY_CODE, 32, 0.0)], table[(SUPPLY_CODE, 32, SUPPLY_STEP)]
    except KeyError as error:
        raise MeasureError(f"oscillator point {error} is missing") from error
    values = np.concatenate([low, high, [middle, raised]])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("oscillator frequencies must be positive numbers")
    if np.any(np.diff(low) <= 0):
        raise MeasureError("the oscillator does not speed up with the coarse code")
    if np.any(high <= low):
        raise MeasureError("the fine bank does not raise the frequency in every band")
    codes = np.array(measured, dtype=float)
    centre = 1 / np.sqrt(low * high)
    if not centre[-1] <= 1 / target <= centre[0]:
        raise MeasureError(f"{target / 1e9:.3f} GHz lies outside the oscillator's range")
    holding = float(np.interp(-1 / target, -centre, codes))
    near = np.abs(codes - holding) <= NEAR
    if np.count_nonzero(near) < 3:
        near = np.argsort(np.abs(codes - holding))[:3]
    p2, p1, p0 = np.polyfit(codes[near], 1 / low[near], 2)
    q1, q0 = np.polyfit(codes[near], (1 / high[near] - 1 / low[near]) / 63, 1)
    weights = sub_weights(reads)
    fit = Fit(p0=float(p0), p1=float(p1), p2=float(p2), q0=float(q0), q1=float(q1),
              ksupply=float((raised - middle) / SUPPLY_STEP), vnominal=float(vdd),
              w_half=float(weights["w_half"]), w_quarter=float(weights["w_quarter"]))
    misfit = max(abs(fit.frequency(c, f) - table[(c, f, 0.0)]) for c in codes[near] for f in (0, 63))
    return fit, misfit


def measure_offset(corner, folder):
    """Static offset of the detector, no mismatch, by the detector bench's own search: the mean of its
    thresholds (pin skew t_div - t_refo) after an early and after a late call."""
    from benches.cells import bbpd

    lines = ["detector offset for the model fit"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(bbpd.CELLS)
    lines += bbpd.circuit_lines(corner, bbpd.comparisons())
    lines += [".control", "set wr_singlescale", "set wr_vecnames", *bbpd.search_lines(corner, "fit", "fit_bbpd.txt"),
              f"echo {bbpd.DONE}", ".endc", ".end"]
    (Path(folder) / "fit_bbpd.txt").unlink(missing_ok=True)
    log = bbpd.run("\n".join(lines) + "\n", folder, timeout=900, log_name="fit_bbpd")
    early, late = bbpd.thresholds(corner, log, spice.load_wrdata(Path(folder) / "fit_bbpd.txt"), "fit")
    print(f"fit: detector thresholds {early:+.3f} ps after an early call and {late:+.3f} ps after a late one",
          file=sys.stderr)
    return (early + late) / 2 * 1e-12


def measure_divider(corner, folder):
    """Delay of the transistor divider from its clock's rising edge to div's rising edge at the
    corner's N, with the oscillator at N x 250 MHz, and its lead: the clock edges by which its first
    div edge after a release comes ahead of a whole divider period, counted as the model's divider
    counts them (from the first falling clock edge after the release)."""
    vdd = corner["vdd"]
    n_div = int(corner["params"]["n_div"])
    frequency = 250e6 * n_div
    cycles = 16 + 12 + 3 * n_div
    points, end = clock_pwl([(frequency, cycles)], vdd, 12e-12, start=50e-12)
    release = 50e-12 + 16.25 / frequency
    nsel1, nsel0 = NSEL[n_div]
    lines = [f"divider delay for the model fit, N = {n_div}"]
    lines += spice.header_lines(corner)
    lines += spice.cell_netlist_lines(DIVIDER_CELLS, kit=DIVIDER_KIT)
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
        f"vreset rst_n 0 pwl(0 0 {release:.6e} 0 {release + 20e-12:.6e} {vdd:g})",
        f"vsel1 nsel1 0 {nsel1 * vdd:g}",
        f"vsel0 nsel0 0 {nsel0 * vdd:g}",
        "xdivider vdd vss clk nsel1 nsel0 rst_n div divb divider",
        "* the detector's inputs",
        "xload1 vss vdd div load1 INVx2_ASAP7_75t_R",
        "xload2 vss vdd divb load2 INVx2_ASAP7_75t_R",
        ".options method=trap",
        f".tran 1p {end:.4e} 0 2p uic",
        # q3 is the counter's output port, so it is named in the divider
        ".ic v(xdivider.xdiv2.toggle)=0 v(xdivider.q3)=0 "
        + " ".join(f"v(xdivider.xcounter.q{i})=0" for i in range(7) if i != 3),
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata fit_divider.txt v(clk) v(div) v(rst_n)",
        ".endc", ".end",
    ]
    (Path(folder) / "fit_divider.txt").unlink(missing_ok=True)
    spice.run("\n".join(lines) + "\n", folder, timeout=600, log_name="fit_divider")
    data = spice.load_wrdata(Path(folder) / "fit_divider.txt")
    return divider_figures(data, vdd, n_div)


def divider_figures(data, vdd, n_div):
    """The divider's delay (s) and lead (clock edges) from a run through a release: the delay is the
    median over the div edges after the release, and the lead is N less the clock edges counted from
    the release to the edge that the first div edge follows."""
    time = data["time"]
    clock = crossings(time, data["v(clk)"], vdd / 2, "rise")
    falls = crossings(time, data["v(clk)"], vdd / 2, "fall")
    released = crossings(time, data["v(rst_n)"], vdd / 2, "rise")
    if len(released) != 1:
        raise MeasureError(f"{len(released)} releases of rst_n, 1 needed")
    rises = crossings(time, data["v(div)"], vdd / 2, "rise")
    rises = rises[rises > released[0]]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} div edges after the release, 2 needed")
    delays = causal_delays(clock, rises)
    delay = float(np.median(delays))
    counted = first_count(released[0], clock, falls, rises[0] - delays[0])
    if not 0 < counted <= n_div:
        raise MeasureError(f"the first div edge follows clock edge {counted} after the release, outside 1 to {n_div}")
    return delay, n_div - counted


def measure(corner, folder, log=print):
    """Every block measurement at CORNER and the fit made from them."""
    began = time.time()
    points, reads = measure_dco(corner, folder)
    (Path(folder) / "fit_points.json").write_text(json.dumps(points))
    (Path(folder) / "fit_sub_reads.json").write_text(json.dumps(reads))
    fit, misfit = fit_dco(points, corner["vdd"], 250e6 * int(corner["params"]["n_div"]), reads)
    weights = sub_weights(reads)
    log(f"fit: oscillator points in {time.time() - began:.0f} s; sub-unit weights {weights['w_half']:.4f} and "
        f"{weights['w_quarter']:.4f} in band {weights['coarse']}, reads within {weights['resolution']:.4f} "
        "of a unit rms")
    fit.offset = measure_offset(corner, folder)
    fit.divider_delay, fit.divider_lead = measure_divider(corner, folder)
    fit.corner = corner["name"]
    fit.n_div = int(corner["params"]["n_div"])
    log(f"fit: detector and divider done at {time.time() - began:.0f} s")
    return fit, misfit, points


def fit_path(corner_name, n_div):
    """Where make fit keeps the fit of one corner and N, which make model and the loop bench read."""
    return corners.ROOT / "build" / "runs" / "fit" / corner_name / f"n{n_div}" / "fit.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iwadcc.fit",
                                     description="fit the behavioural blocks at one corner and N")
    corners.add_arguments(parser)
    args = corners.parse_args(parser, argv)
    corners.require_build(parser)
    try:
        corner = corners.resolve(args)
        n_div = int(corner["params"]["n_div"])
        folder = spice.run_folder(f"fit/{corner['name']}", f"n{n_div}")
        # a fit that fails half way must not leave the last one to be read
        (folder / "fit.json").unlink(missing_ok=True)
        fit, misfit, _ = measure(corner, folder, log=lambda text: print(text, file=sys.stderr))
    except (spice.SimulationError, MeasureError, corners.CornerError) as error:
        return corners.failed("fit", error)
    fit.save(folder / "fit.json")
    for name in ("p0", "p1", "p2", "q0", "q1", "ksupply", "offset", "divider_delay", "divider_lead", "w_half",
                 "w_quarter"):
        print(f"{name} = {getattr(fit, name):.6g}")
    print(f"misfit_mhz = {misfit / 1e6:.3f}")
    print(f"fit: written to {folder / 'fit.json'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
