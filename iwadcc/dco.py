import csv
import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import spice
from .corners import ROOT
from .measure import MeasureError, crossings

COARSE_CODES = 64
FINE_UNITS = 63
LEAVES = ["dco_stage", "dco_coarse", "dco_fine", "dco_half", "dco_quarter", "bias"]
KIT_EXTRA = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
DCO_NETLIST = ROOT / "spice" / "dco.sp"
TABLE_FIELDS = ["coarse", "f_fine0_ghz", "f_fine63_ghz", "fine_step_mhz"]
FINE_REACH = 1.45
BIAS_NODES = ["vbp", "diode", "tail", "en_n", "en_buf", "fast_n", "fast_buf", "fast_late", "diode_fast", "tail_fast"]

# segment timing, in periods of the setting
SETTLE_PERIODS = 1.2
SWITCH_SETTLE_PERIODS = 5.0
READ_PERIODS = 3.7
START_SETTLE = 1.0e-9
EDGE = 20e-12
MAX_STEP = 3.5e-12
SUPPLY_STEP = 5e-3
KICK_CHARGE = 200e-15
SENSITIVITY_READ_PERIODS = 10
SUB_LEAD_PERIODS = 40.0
SUB_SETTLE_PERIODS = 2.0
SUB_READ_PERIODS = 10.0

# the sigma-delta's quarter codes around mid-scale, read for the sub-unit cells' weights
SUB_CODES = (32.0, 32.25, 32.5, 32.75, 33.0)


def frequency_after(time, value, level, start, periods=2):
    """Mean frequency over the whole periods between rising crossings after START."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= start]
    if len(rises) < periods + 1:
        raise MeasureError(f"frequency: {len(rises)} rising edges after {start:.3g} s, {periods + 1} needed")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def band_table(rows):
    """Bands sorted by coarse code from (code, f at fine 0, f at fine 63) in Hz; every code once."""
    bands = []
    for row in rows:
        if len(row) != 3:
            raise MeasureError(f"band row {row!r} is not (code, f_fine0, f_fine63)")
        code, low, high = row
        if int(code) != code or not 0 <= code < COARSE_CODES:
            raise MeasureError(f"coarse code {code!r} is out of range")
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
            raise MeasureError(f"band {code}: frequencies {low!r}, {high!r} are not positive numbers")
        bands.append({"coarse": int(code), "f_fine0": float(low), "f_fine63": float(high),
                      "fine_step": (float(high) - float(low)) / FINE_UNITS})
    codes = sorted(band["coarse"] for band in bands)
    if codes != list(range(COARSE_CODES)):
        raise MeasureError(f"band table needs every coarse code 0 to {COARSE_CODES - 1} once")
    return sorted(bands, key=lambda band: band["coarse"])


def _edges(band):
    return min(band["f_fine0"], band["f_fine63"]), max(band["f_fine0"], band["f_fine63"])


def overlap_pct(lower, upper):
    """Overlap of a band with the next code's band, as a share of the narrower band.

    The next band must start and end higher; a pair out of that order gives -100.
    """
    low0, high0 = _edges(lower)
    low1, high1 = _edges(upper)
    if low1 < low0 or high1 < high0:
        return -100.0
    narrower = min(high0 - low0, high1 - low1)
    if narrower <= 0:
        raise MeasureError(f"band {lower['coarse']} or {upper['coarse']} has no width")
    return 100.0 * (high0 - low1) / narrower


def figures(bands):
    """The judged figures of a full band table."""
    edges = [_edges(band) for band in bands]
    overlaps = [overlap_pct(a, b) for a, b in zip(bands[:-1], bands[1:])]
    return {
        "f_min_ghz": min(low for low, _ in edges) / 1e9,
        "f_max_ghz": max(high for _, high in edges) / 1e9,
        "overlap_min_pct": min(overlaps),
    }


def write_table(path, bands):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_FIELDS)
        for band in bands:
            writer.writerow([band["coarse"], f"{band['f_fine0'] / 1e9:.6f}",
                             f"{band['f_fine63'] / 1e9:.6f}", f"{band['fine_step'] / 1e6:.4f}"])


def read_table(path):
    """A band table written by write_table; a garbled or partial file fails."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != TABLE_FIELDS:
            raise MeasureError(f"{path}: header {header!r} is not {TABLE_FIELDS}")
        rows = []
        for line in reader:
            try:
                code, low, high, _ = line
                rows.append((int(code), float(low) * 1e9, float(high) * 1e9))
            except ValueError as error:
                raise MeasureError(f"{path}: unreadable row {line!r}") from error
    return band_table(rows)


def setting_for(bands, target):
    """Coarse and fine codes that put TARGET (Hz) nearest the middle of a band."""
    best = None
    for band in bands:
        low, high = band["f_fine0"], band["f_fine63"]
        if band["fine_step"] <= 0 or not low <= target <= high:
            continue
        distance = abs(target - (low + high) / 2)
        if best is None or distance < best[0]:
            fine = int(round((target - low) / band["fine_step"]))
            best = (distance, band["coarse"], min(max(fine, 0), FINE_UNITS))
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz")
    return best[1], best[2]


def _defined_subckts(lines):
    names = set()
    for line in lines:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and Path(match.group(1)).exists():
            for text in Path(match.group(1)).read_text().splitlines():
                found = re.match(r"\s*\.subckt\s+(\S+)", text, re.IGNORECASE)
                if found:
                    names.add(found.group(1).lower())
    return names


def kit_lines(lines, folder, names=KIT_EXTRA):
    """An include of the kit cells in NAMES that the included netlists LINES do not define."""
    missing = [name for name in names if name.lower() not in _defined_subckts(lines)]
    if not missing:
        return []
    kit = Path(folder) / "dco_kit.spice"
    kit.write_text(spice.kit_subckts(missing))
    return [f".include {kit}"]


def netlist_lines(folder):
    """Leaves, the kit cells the oscillator level and the loads use, and the oscillator level."""
    lines = spice.cell_netlist_lines(LEAVES)
    lines += kit_lines(lines, folder)
    if not DCO_NETLIST.exists():
        raise spice.SimulationError(f"{DCO_NETLIST} is missing")
    lines.append(f".include {DCO_NETLIST}")
    return lines


def bias_point(corner, folder):
    """Bias node voltages with en high and fast low, vbp loaded by the headers of the three stages."""
    deck = ["bias operating point"]
    deck += spice.header_lines(corner)
    deck += spice.cell_netlist_lines(["bias", "dco_stage"])
    deck += [
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vfast fast 0 0",
        "Xbias vdd 0 en fast vbp bias",
    ]
    deck += [f"Xheader{k} vdd 0 vbp 0 idle{k} dco_stage" for k in range(3)]
    deck += [".control", "op"]
    deck += [f"let bias_{node} = v({'vbp' if node == 'vbp' else 'xbias.' + node})" for node in BIAS_NODES]
    deck += ["print " + " ".join(f"bias_{node}" for node in BIAS_NODES), "quit", ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, timeout=600, log_name="bias_point")
    values = spice.printed(log)
    missing = [node for node in BIAS_NODES if f"bias_{node}" not in values]
    if missing:
        raise spice.SimulationError(f"the bias operating point printed no {', '.join(missing)}")
    return {node: values[f"bias_{node}"] for node in BIAS_NODES}


def position(coarse, fine):
    """Load removed by a setting, in coarse steps; the period falls about linearly with it."""
    return coarse + FINE_REACH * fine / FINE_UNITS


def snake(settings):
    """Settings grouped by fine code, the coarse code running up and down in turn, so that
    the fine bank switches once a group and the coarse code moves one step at a time."""
    groups = {}
    for coarse, fine in dict.fromkeys(settings):
        groups.setdefault(fine, []).append(coarse)
    order = []
    for index, fine in enumerate(sorted(groups)):
        codes = sorted(groups[fine], reverse=bool(index % 2))
        order += [(coarse, fine) for coarse in codes]
    return order


def switched_share(before, after):
    """Share of the whole bank that changes between two settings (coarse weights and fine units)."""
    fine = FINE_REACH * abs(after[1] - before[1]) / FINE_UNITS
    return ((before[0] ^ after[0]) + fine) / (COARSE_CODES - 1 + FINE_REACH)


def schedule(settings, period_of, settle=SETTLE_PERIODS, read=READ_PERIODS, first_settle=START_SETTLE,
             start=0.0, switch_settle=SWITCH_SETTLE_PERIODS, after=None):
    """Back-to-back segments, one a setting: codes change at start, the ring settles, then is read.

    PERIOD_OF gives the expected period of a setting. The first segment also holds the start
    of the ring, so it settles for at least FIRST_SETTLE, or it follows the setting AFTER of an
    earlier schedule.
    """
    segments = []
    now = start
    before = after
    for coarse, fine in settings:
        period = period_of(coarse, fine)
        if not period > 0:
            raise MeasureError(f"setting ({coarse}, {fine}) has no expected period")
        # the switch gates kick the ring as they change: turning the top coarse bit disturbed
        # about three periods at ff, -40 C, so large changes settle longer
        if before is not None:
            wait = (settle + switch_settle * switched_share(before, (coarse, fine))) * period
        else:
            wait = max(first_settle, settle * period)
        segments.append({"coarse": coarse, "fine": fine, "start": now, "read": now + wait,
                         "stop": now + wait + read * period, "period": period, "supply": 0.0, "kick": False})
        now = segments[-1]["stop"]
        before = (coarse, fine)
    return segments


def rising_edges(time, value, level):
    """Rising crossings of LEVEL, each placed on the cubic through the two samples either side.

    Straight-line placement between samples 3 ps apart scatters the periods by up to 20 fs as the
    crossing slides along the time grid, far more than a quarter unit's share of a short read.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    straight = crossings(time, value, level, "rise")
    after = np.searchsorted(time, straight)
    edges = []
    for guess, right in zip(straight, after):
        if right < 2 or right + 1 >= len(time):
            edges.append(guess)
            continue
        span = time[right - 2:right + 2]
        origin, scale = span[1], span[2] - span[1]
        curve = np.polyfit((span - origin) / scale, value[right - 2:right + 2] - level, 3)
        roots = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        edges.append(origin + scale * roots[0] if len(roots) == 1 else guess)
    return np.array(edges)


def sub_order(codes=SUB_CODES):
    """Code 32 first, last and between every two others, so that each code is read between two
    reads of code 32."""
    order = [codes[0]]
    for code in codes[1:]:
        order += [code, codes[0]]
    return order


def _drift_curve(times, values):
    """Code 32's period against time through its reads: a cubic spline from four reads, a line
    through fewer."""
    if len(times) >= 4:
        return CubicSpline(times, values)
    return lambda time: np.interp(time, times, values)


def sub_periods(reads):
    """Mean period (s) of each code of SUB_CODES from READS of (code, time, period), and the rms
    misfit (s) of each read of code 32 that has one on each side against the curve through the
    others.

    Every other code's read is compared with code 32's period at its time, taken from the curve
    through code 32's reads, so a drift that bends smoothly over the reads falls out. Code 32's
    period is the mean of its reads, and a code read twice takes the mean of its differences.
    """
    reads = sorted((float(time), float(code), float(period)) for code, time, period in reads)
    if not all(math.isfinite(time) and math.isfinite(period) and period > 0 for time, _, period in reads):
        raise MeasureError("sub-unit reads need finite times and positive periods")
    found = sorted({code for _, code, _ in reads})
    if found != list(SUB_CODES):
        raise MeasureError(f"sub-unit reads hold codes {found}, not {list(SUB_CODES)}")
    base = SUB_CODES[0]
    times = np.array([time for time, code, _ in reads if code == base])
    values = np.array([period for _, code, period in reads if code == base])
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"two reads of code {base:g} at one time")
    curve = _drift_curve(times, values)
    differences = {}
    for time, code, period in reads:
        if code == base:
            continue
        if not times[0] < time < times[-1]:
            raise MeasureError(f"the read of code {code:g} at {time * 1e9:.3f} ns has no read of code {base:g} "
                               "on each side")
        differences.setdefault(code, []).append(float(curve(time)) - period)
    mean = float(np.mean(values))
    periods = {base: mean}
    periods.update({code: mean - float(np.mean(shifts)) for code, shifts in differences.items()})
    misfits = []
    for k in range(1, len(times) - 1):
        others = np.arange(len(times)) != k
        misfits.append(values[k] - float(_drift_curve(times[others], values[others])(times[k])))
    residue = float(np.sqrt(np.mean(np.square(misfits)))) if misfits else math.nan
    return periods, residue


def sub_weights(periods):
    """Weights of the half and quarter cells in fine units from the mean PERIODS of SUB_CODES, with
    one unit's period change and the largest change of the period between successive codes (s).

    One unit is the change from code 32 to 33, and each cell's step is averaged over the other
    cell off and on. A step's period change is its frequency change over the product of the two
    frequencies, so N times the largest is the divider edge that one step moves in a reference
    cycle.
    """
    try:
        base, quarter, half, both, unit = (periods[code] for code in SUB_CODES)
    except KeyError as error:
        raise MeasureError(f"sub-unit code {error} has no period") from error
    step = base - unit
    if not step > 0:
        raise MeasureError(f"code 33 does not shorten the period of code 32 ({step * 1e15:.3g} fs)")
    frequencies = [1 / periods[code] for code in SUB_CODES]
    changes = [abs(b - a) / (a * b) for a, b in zip(frequencies[:-1], frequencies[1:])]
    return {
        "w_half": ((base - half) + (quarter - both)) / 2 / step,
        "w_quarter": ((base - quarter) + (half - both)) / 2 / step,
        "unit_period": step,
        "largest_step": max(changes),
        "frequency": frequencies[0],
    }


def fine_lines(fine):
    """Levels of the bank's lines for a fine code in quarter units (32.75 is 32 units, the half
    and the quarter cell): whole units on, half cell, quarter cell, each 1 where the line is high."""
    quarters = 4 * fine
    if not (math.isfinite(quarters) and quarters == int(quarters) and 0 <= quarters <= 4 * FINE_UNITS + 3):
        raise MeasureError(f"fine code {fine!r} is not a quarter-unit code from 0 to {FINE_UNITS + 0.75}")
    quarters = int(quarters)
    return quarters >> 2, (quarters >> 1) & 1, quarters & 1


def _pwl(segments, level):
    """A source that holds LEVEL(segment) through each segment, with EDGE ramps between them."""
    points = [(0.0, level(segments[0]))]
    for before, after in zip(segments[:-1], segments[1:]):
        if level(after) != level(before):
            points += [(after["start"], level(before)), (after["start"] + EDGE, level(after))]
    if len(points) == 1:
        return f"{points[0][1]:.6g}"
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def deck_lines(corner, segments, bias, step, probes=()):
    """Sources, bias, oscillator and its next stages for a run through SEGMENTS.

    The run starts with uic from the bias operating point BIAS and a ring held off balance.
    """
    vdd = corner["vdd"]
    supply = _pwl(segments, lambda segment: vdd + segment["supply"])
    fine = " ".join(f"f{j}" for j in range(FINE_UNITS))
    coarse = " ".join(f"c{k}" for k in range(6))
    lines = [
        f"vsupply vdd 0 {supply}",
        f"vdco vdco 0 {supply}",
        "ven en 0 {vdd}",
        "vfast fast 0 0",
        "Xbias vdd 0 en fast vbp bias",
        f"Xdco vdco 0 vbp {coarse} {fine} fh fq tap_div tap_dcc dco",
        "* divider input: a kit inverter and its wire",
        "Xdiv_in 0 vdd tap_div div_in INVx2_ASAP7_75t_R",
        "Cdiv_in div_in 0 {2*wire_cap}",
        "* corrector input: the coupling capacitor into a kit inverter held at mid-supply",
        "Cac tap_dcc dcc_in {10f*cap_scale}",
        "Rdcc_up vdd dcc_in {40k*res_scale}",
        "Rdcc_down dcc_in 0 {40k*res_scale}",
        "Xdcc_in 0 vdd dcc_in dcc_out INVx1_ASAP7_75t_R",
        "Cdcc_out dcc_out 0 {2*wire_cap}",
    ]
    for k in range(6):
        lines.append(f"vc{k} c{k} 0 " + _pwl(segments, lambda segment, k=k: vdd * ((segment["coarse"] >> k) & 1)))
    for j in range(FINE_UNITS):
        lines.append(f"vf{j} f{j} 0 " + _pwl(segments, lambda segment, j=j: vdd * (j < fine_lines(segment["fine"])[0])))
    lines.append("vfh fh 0 " + _pwl(segments, lambda segment: vdd * fine_lines(segment["fine"])[1]))
    lines.append("vfq fq 0 " + _pwl(segments, lambda segment: vdd * fine_lines(segment["fine"])[2]))
    kicks = [segment["start"] for segment in segments if segment["kick"]]
    if kicks:
        current = KICK_CHARGE / 100e-12
        lines.append(f"Ikick 0 vbp pulse(0 {current:.6g} {kicks[0]:.6g} 10p 10p 90p 1)")
    # uic would otherwise start the supplies at zero and kick every node coupled to them
    initial = [f"v(vdd)={vdd:g}", f"v(vdco)={vdd:g}", f"v(vbp)={bias['vbp']:.6g}"]
    initial += [f"v(xbias.{node})={value:.6g}" for node, value in bias.items() if node != "vbp"]
    initial += ["v(xdco.n0)=0", f"v(xdco.n1)={vdd:g}", "v(xdco.n2)=0"]
    initial += [f"v(xdco.xstage{k}.rail)={vdd:g}" for k in range(3)]
    lines.append(".ic " + " ".join(initial))
    stop = segments[-1]["stop"]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step / 2:.4g} {stop:.9g} 0 {step:.4g} uic",
        "wrdata segments.txt v(xdco.n0) v(tap_div) v(vbp) i(vdco)" + "".join(f" v({node})" for node in probes),
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return lines


def measure_segments(wave, segments, vdd):
    """Frequency (Hz), oscillator power (W, taps included) and mean vbp of each segment's read
    window, from at least three whole periods of the ring node between mid-supply crossings of
    one sense (rising or falling, whichever gives more). A segment marked "fine_read" takes its
    frequency from the rising crossings of rising_edges."""
    time = wave["time"]
    rises = crossings(time, wave["v(xdco.n0)"], vdd / 2, "rise")
    falls = crossings(time, wave["v(xdco.n0)"], vdd / 2, "fall")
    if any(segment.get("fine_read") for segment in segments):
        placed = rising_edges(time, wave["v(xdco.n0)"], vdd / 2)
    taps = crossings(time, wave["v(tap_div)"], vdd / 2, "rise")
    if time[-1] < segments[-1]["stop"] - 1e-12:
        raise MeasureError(f"the run ends at {time[-1]:.4g} s, before its last segment")
    results = []
    for index, segment in enumerate(segments):
        inside = max((edges[(edges >= segment["read"]) & (edges <= segment["stop"])] for edges in (rises, falls)),
                     key=len)
        if len(inside) < 4:
            raise MeasureError(f"segment {index} ({segment['coarse']}, {segment['fine']}): "
                               f"{len(inside) - 1} whole periods in its read window, 3 needed")
        if np.count_nonzero((taps >= segment["read"]) & (taps <= segment["stop"])) < 3:
            raise MeasureError(f"segment {index}: tap_div does not follow the ring")
        window = (time >= inside[0]) & (time <= inside[-1])
        span = inside[-1] - inside[0]
        current = -np.trapezoid(wave["i(vdco)"][window], time[window]) / span
        vbp = np.trapezoid(wave["v(vbp)"][window], time[window]) / span
        frequency = (len(inside) - 1) / span
        if segment.get("fine_read"):
            edges = placed[(placed >= segment["read"]) & (placed <= segment["stop"])]
            frequency = (len(edges) - 1) / (edges[-1] - edges[0])
        results.append({"coarse": segment["coarse"], "fine": segment["fine"], "frequency": frequency,
                        "power": current * (vdd + segment["supply"]), "vbp": vbp})
    return results


def _deck(corner, folder, segments, bias, step, title, probes=()):
    deck = [title]
    deck += spice.header_lines(corner)
    # 100 Mohm from every node keeps the floating bottom plates of the off bank switches from
    # stalling the Newton iterations; it is 3 to 4 orders above any real path here
    deck.append(".options method=trap klu rshunt=1e8")
    # looser tolerances move the ring under 0.001% and save about 7%
    deck.append(".options reltol=3e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13")
    deck += netlist_lines(folder)
    deck += deck_lines(corner, segments, bias, step, probes)
    return "\n".join(deck)


def start_bias(corner, folder, segments, bias):
    """Bias point with vbp lowered by the kick that a start with uic gives it.

    The devices' internal nodes start at zero under uic, and the headers' gate charge lifts vbp
    by a few mV in the first picoseconds, which the filter would hold for microseconds. A 20 ps
    run measures that kick.
    """
    first = [dict(segments[0], start=0.0, read=0.0, stop=20e-12)]
    text = _deck(corner, folder, first, bias, 0.5e-12, "start kick")
    text = text.replace("wrdata segments.txt", "wrdata start.txt")
    (Path(folder) / "start.txt").unlink(missing_ok=True)
    spice.run(text, folder, timeout=600, log_name="start")
    wave = spice.load_wrdata(Path(folder) / "start.txt")
    kick = float(wave["v(vbp)"][-1]) - bias["vbp"]
    return dict(bias, vbp=bias["vbp"] - kick)


def run_segments(corner, folder, segments, bias, title, log_name, probes=()):
    """Measures every segment; with PROBES, also returns the waveform."""
    folder = Path(folder)
    periods = [segment.get("period", (segment["stop"] - segment["read"]) / READ_PERIODS) for segment in segments]
    step = min(MAX_STEP, min(periods) / 28)
    text = _deck(corner, folder, segments, start_bias(corner, folder, segments, bias), step, title, probes)
    (folder / "segments.txt").unlink(missing_ok=True)
    spice.run(text, folder, timeout=7200, log_name=log_name)
    wave = spice.load_wrdata(folder / "segments.txt")
    results = measure_segments(wave, segments, corner["vdd"])
    return (results, wave) if probes else results


def vbp_sensitivity(corner, folder, setting, bias):
    """Frequency change for a change of vbp (Hz/V) at SETTING, from a charge kick on vbp."""
    segments = [
        {"coarse": setting[0], "fine": setting[1], "start": 0.0, "read": START_SETTLE, "stop": 2.4e-9,
         "supply": 0.0, "kick": False},
        {"coarse": setting[0], "fine": setting[1], "start": 2.4e-9, "read": 2.8e-9, "stop": 4.2e-9,
         "supply": 0.0, "kick": True},
    ]
    nominal, kicked = run_segments(corner, folder, segments, bias, "vbp sensitivity", "sensitivity")
    shift = kicked["vbp"] - nominal["vbp"]
    if abs(shift) < 1e-4:
        raise MeasureError(f"the vbp kick moved vbp by {shift * 1e3:.3g} mV only")
    return (kicked["frequency"] - nominal["frequency"]) / shift


def _spread(settings, count):
    """Up to COUNT settings evenly spaced in the list."""
    if len(settings) <= count:
        return list(settings)
    picks = np.linspace(0, len(settings) - 1, count).round().astype(int)
    return [settings[index] for index in dict.fromkeys(picks)]


def estimator(results):
    """Expected period of any setting, interpolated in load position between measured settings."""
    anchors = sorted({position(r["coarse"], r["fine"]): 1 / r["frequency"] for r in results}.items())
    places = np.array([place for place, _ in anchors])
    periods = np.array([period for _, period in anchors])
    return lambda coarse, fine: float(np.interp(position(coarse, fine), places, periods))


def sweep(corner, folder, settings, title, sensitivity_target=None, sub_target=None, sub_band=None):
    """Frequency and power at each (coarse, fine) setting, stepped through within one run.

    Two short runs first find the period at the ends and at a few settings between them, which
    sizes each segment of the main run. With SENSITIVITY_TARGET (Hz), the run ends on the
    setting nearest it at mid fine code, read as it is, after a charge kick on vbp, and with the
    supply raised; the figures are returned under "sensitivity". With SUB_TARGET (Hz), the band
    whose code 32 lies nearest it steps through the sub-unit codes (sub_order), or SUB_BAND does,
    and the figures of sub_weights are returned under "sub" with the mean periods. With either,
    the return is (results, extras).
    """
    order = sorted(dict.fromkeys(settings), key=lambda setting: position(*setting))
    slow, fast = order[0], order[-1]
    bias = bias_point(corner, folder)

    ends = [
        {"coarse": slow[0], "fine": slow[1], "start": 0.0, "read": START_SETTLE, "stop": 3.0e-9,
         "supply": 0.0, "kick": False},
        {"coarse": fast[0], "fine": fast[1], "start": 3.0e-9, "read": 3.4e-9, "stop": 4.0e-9,
         "supply": 0.0, "kick": False},
    ]
    known = run_segments(corner, folder, ends, bias, f"{title}, slowest and fastest", "ends")
    inner = _spread(order[1:-1], 6)
    if sub_target and sub_band is None:
        # the bands about the target's estimate are read too, so the band can be chosen from them
        rough = estimator(known)
        guess = min(range(COARSE_CODES), key=lambda code: abs(rough(code, SUB_CODES[0]) - 1 / sub_target))
        inner = sorted(set(inner) | {(code, SUB_CODES[0]) for code in range(guess - 2, guess + 3)
                                     if 0 <= code < COARSE_CODES}, key=lambda setting: position(*setting))
    if inner:
        rough = schedule(inner, estimator(known), settle=2.0, read=5.5)
        known += run_segments(corner, folder, rough, bias, f"{title}, settings between", "between")
    period_of = estimator(known)

    settings = snake(order)
    main = schedule(settings, period_of)
    sub = None
    if sub_target and sub_band is None:
        sub_band = min(range(COARSE_CODES), key=lambda code: abs(period_of(code, SUB_CODES[0]) - 1 / sub_target))
    if sub_band is not None:
        coarse = sub_band
        # the codes go in after the band's last setting, so vbp moves little at the change, or at
        # the end of the run
        index = max((k for k, setting in enumerate(settings) if setting[0] == coarse), default=len(settings) - 1)
        head = schedule(settings[:index + 1], period_of)
        # the step into the band's code 32 moves the bias, and the period settled by 30 fs with a time
        # constant of about 2 ns after it (dco bench, ss, 0.735 V, 125 C), so the first read waits longer
        order = [(coarse, code) for code in sub_order()]
        codes = schedule(order[:1], period_of, settle=SUB_LEAD_PERIODS, read=SUB_READ_PERIODS,
                         start=head[-1]["stop"], after=settings[index])
        codes += schedule(order[1:], period_of, settle=SUB_SETTLE_PERIODS, read=SUB_READ_PERIODS,
                          start=codes[-1]["stop"], after=order[0])
        for segment in codes:
            segment["fine_read"] = True
        tail = schedule(settings[index + 1:], period_of, start=codes[-1]["stop"], after=(coarse, SUB_CODES[0]))
        main = head + codes + tail
        sub = slice(len(head), len(head) + len(codes))
    chosen = None
    if sensitivity_target:
        coarse = min(range(COARSE_CODES), key=lambda code: abs(period_of(code, FINE_UNITS // 2 + 1)
                                                                 - 1 / sensitivity_target))
        chosen = (coarse, FINE_UNITS // 2 + 1)
        extra = schedule([chosen] * 3, period_of, settle=3.0, read=SENSITIVITY_READ_PERIODS, first_settle=0.0,
                         start=main[-1]["stop"])
        extra[1]["kick"] = True
        extra[2]["supply"] = SUPPLY_STEP
        main += extra
    results = run_segments(corner, folder, main, bias, title, "sweep")
    if not (chosen or sub):
        return results
    extras = {}
    if sub:
        reads = [(segment["fine"], (segment["read"] + segment["stop"]) / 2, 1 / result["frequency"])
                 for segment, result in zip(main[sub], results[sub])]
        periods, residue = sub_periods(reads)
        weights = sub_weights(periods)
        extras["sub"] = dict(weights, coarse=main[sub][0]["coarse"], periods=periods, reads=reads,
                             resolution=residue / weights["unit_period"])
        del results[sub]
    if not chosen:
        return results, extras
    # the supply step follows the kick, so each segment moves one thing from the one before
    nominal, kicked, supply = results[-3:]
    shift = kicked["vbp"] - nominal["vbp"]
    if abs(shift) < 1e-4:
        raise MeasureError(f"the vbp kick moved vbp by {shift * 1e3:.3g} mV only")
    extras["sensitivity"] = {
        "coarse": chosen[0], "fine": chosen[1], "frequency": nominal["frequency"],
        "supply_hz_per_v": (supply["frequency"] - kicked["frequency"]) / SUPPLY_STEP,
        "vbp_hz_per_v": (kicked["frequency"] - nominal["frequency"]) / shift,
        "vbp_shift": shift,
    }
    return results[:-3], extras


def hold(corner, folder, setting, duration, windows, probes):
    """One setting held for DURATION after a 1 ns start, read in WINDOWS equal windows.

    Returns each window's frequency and the mean of each probed node over it.
    """
    length = duration / windows
    segments = [{"coarse": setting[0], "fine": setting[1], "start": 0.0 if k == 0 else START_SETTLE + k * length,
                 "read": START_SETTLE + k * length, "stop": START_SETTLE + (k + 1) * length,
                 "supply": 0.0, "kick": False} for k in range(windows)]
    results, wave = run_segments(corner, folder, segments, bias_point(corner, folder), "held setting", "hold",
                                 probes)
    time = wave["time"]
    for segment, result in zip(segments, results):
        inside = (time >= segment["read"]) & (time <= segment["stop"])
        result["time"] = segment["stop"]
        for node in probes:
            result[node] = np.trapezoid(wave[f"v({node})"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return results
