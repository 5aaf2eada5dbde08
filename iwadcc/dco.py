import csv
import math
import re
from pathlib import Path

import numpy as np

from . import spice
from .corners import ROOT
from .measure import MeasureError, crossings

COARSE_CODES = 64
FINE_UNITS = 63
LEAVES = ["dco_stage", "dco_coarse", "dco_fine", "bias"]
KIT_EXTRA = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"]
DCO_NETLIST = ROOT / "spice" / "dco.sp"
TABLE_FIELDS = ["coarse", "f_fine0_ghz", "f_fine63_ghz", "fine_step_mhz"]
FINE_REACH = 1.45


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


def top_lines(vbp):
    """The oscillator with its next stages and one source per control line.

    Every source ramps up from 0 in the first 20 ps, so a run starts from the all-zero state
    with no operating point to find.
    """
    fine = " ".join(f"f{j}" for j in range(FINE_UNITS))
    coarse = " ".join(f"c{k}" for k in range(6))
    lines = [
        "vsupply vdd 0 pwl(0 0 20p {vdd})",
        "vdco vdco 0 pwl(0 0 20p {vdd})",
        f"vbias vbp 0 pwl(0 0 20p {vbp:.6g})",
        f"Xdco vdco 0 vbp {coarse} {fine} tap_div tap_dcc dco",
        "* divider input: a kit inverter and its wire",
        "Xdiv_in 0 vdd tap_div div_in INVx2_ASAP7_75t_R",
        "Cdiv_in div_in 0 {2*wire_cap}",
        "* corrector input: the coupling capacitor into a kit inverter held at mid-supply",
        "Cac tap_dcc dcc_in {10f*cap_scale}",
        "Rdcc_up vdd dcc_in {40k*res_scale}",
        "Rdcc_down dcc_in 0 {40k*res_scale}",
        "Xdcc_in 0 vdd dcc_in dcc_out INVx1_ASAP7_75t_R",
        "Cdcc_out dcc_out 0 {2*wire_cap}",
        "* a short pull on one ring node sets the ring off from its balance point",
        "Ikick xdco.n0 0 pulse(0 0.5m 30p 5p 5p 10p 1)",
    ]
    for k in range(6):
        lines.append(f"Bc{k} c{k} 0 v=v(vdd)*v(code{k})")
        lines.append(f"vcode{k} code{k} 0 0")
    for j in range(FINE_UNITS):
        lines.append(f"Bf{j} f{j} 0 v=v(vdd)*v(unit{j})")
        lines.append(f"vunit{j} unit{j} 0 0")
    return lines


def bias_point(corner, folder):
    """vbp of the bias at this corner with en high and fast low, loaded by the three headers."""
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
    deck += [".control", "op", "let bias_vbp = v(vbp)", "print bias_vbp", "quit", ".endc", ".end", ""]
    log = spice.run("\n".join(deck), folder, timeout=600, log_name="bias_point")
    values = spice.printed(log)
    if "bias_vbp" not in values:
        raise spice.SimulationError("the bias operating point printed no vbp")
    return values["bias_vbp"]


def point_commands(index, coarse, fine, tstop, tmax):
    """Control lines that set one coarse code and fine code, run, and write the waveform."""
    lines = [f"alter vcode{k} dc={(coarse >> k) & 1}" for k in range(6)]
    lines += [f"alter vunit{j} dc={int(j < fine)}" for j in range(FINE_UNITS)]
    lines += [
        f"tran {tmax / 2:.4g} {tstop:.4g} 0 {tmax:.4g} uic",
        f"wrdata point{index}.txt v(tap_div) i(vdco) v(xdco.n0)",
        "destroy all",
    ]
    return lines


def run_points(corner, folder, points, title, log_name="dco"):
    """Runs every (coarse, fine, tstop, tmax, start) point in one ngspice process.

    Returns frequency (Hz) and oscillator power (W, taps included) for each point.
    """
    folder = Path(folder)
    vdd = corner["vdd"]
    deck = [title]
    deck += spice.header_lines(corner)
    # 100 Mohm from every node keeps the floating bottom plates of the off bank switches from
    # stalling the Newton iterations; it is 3 to 4 orders above any real path here
    deck.append(".options method=trap klu rshunt=1e8")
    deck += netlist_lines(folder)
    deck += top_lines(bias_point(corner, folder))
    deck += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (coarse, fine, tstop, tmax, _) in enumerate(points):
        deck += point_commands(index, coarse, fine, tstop, tmax)
    deck += ["quit", ".endc", ".end", ""]
    for index in range(len(points)):
        (folder / f"point{index}.txt").unlink(missing_ok=True)
    spice.run("\n".join(deck), folder, timeout=3600, log_name=log_name)

    results = []
    for index, (coarse, fine, tstop, tmax, start) in enumerate(points):
        wave = spice.load_wrdata(folder / f"point{index}.txt")
        time = wave["time"]
        # the ring node's slow edges give crossings ten times steadier than the tap's
        ring = wave["v(xdco.n0)"]
        if crossings(time, wave["v(tap_div)"], vdd / 2, "rise").size < 2:
            raise MeasureError(f"point {index}: tap_div does not toggle")
        frequency = frequency_after(time, ring, vdd / 2, start, periods=1)
        rises = crossings(time, ring, vdd / 2, "rise")
        rises = rises[rises >= start]
        window = (time >= rises[0]) & (time <= rises[-1])
        current = -np.trapezoid(wave["i(vdco)"][window], time[window]) / (rises[-1] - rises[0])
        results.append({"coarse": coarse, "fine": fine, "frequency": frequency,
                        "power": current * vdd})
    return results


def window(period):
    """Stop time, largest step and measurement start for a point of about PERIOD.

    The ring and the floating bottom plates of the off bank units settle about three periods after
    the kick; the window then holds at least one whole period even when the estimate is 7% short.
    Steps above about 4 ps stall the Newton iterations on the stage rails at ff, -40 C, where the
    header passes through zero drain voltage, so the step is capped at 3.5 ps.
    """
    start = 40e-12 + 3.0 * period
    return start + 2.15 * period, min(period / 28, 3.5e-12), start


def position(coarse, fine):
    """Load removed by a setting, in coarse steps; the period falls about linearly with it."""
    return coarse + FINE_REACH * fine / FINE_UNITS


def sweep(corner, folder, settings, title):
    """Frequency and power at each (coarse, fine) setting.

    The slowest and fastest settings run first with wide windows; every setting then runs in a
    window sized from the period interpolated between them.
    """
    settings = list(settings)
    slow = min(settings, key=lambda setting: position(*setting))
    fast = max(settings, key=lambda setting: position(*setting))
    first = run_points(corner, folder, [(*slow, 2.4e-9, 3.5e-12, 1.0e-9)], f"{title}, slowest setting",
                       log_name="slowest")
    period_slow = 1 / first[0]["frequency"]
    stop = window(period_slow)[0]
    second = run_points(corner, folder, [(*fast, stop, period_slow / 4 / 32, stop / 2)],
                        f"{title}, fastest setting", log_name="fastest")
    period_fast = 1 / second[0]["frequency"]

    span = position(*fast) - position(*slow)
    points = []
    for coarse, fine in settings:
        share = (position(coarse, fine) - position(*slow)) / span if span else 0.0
        points.append((coarse, fine, *window(period_slow + (period_fast - period_slow) * share)))
    return run_points(corner, folder, points, title, log_name="sweep")
