import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, edge="rise"):
    """Times at which VALUE crosses LEVEL, linearly interpolated; edge is rise, fall or both."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise MeasureError("time and value must be equal 1-d arrays of two points or more")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) < 0):
        raise MeasureError("waveform is not finite or time is not monotonic")
    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise MeasureError(f"unknown edge '{edge}'")
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _need(edges, count, what):
    if len(edges) < count:
        raise MeasureError(f"{what}: {len(edges)} edges found, {count} needed")


def frequency(time, value, level, skip=1):
    """Mean frequency over whole periods between rising crossings, skipping the first SKIP."""
    rises = crossings(time, value, level, "rise")[skip:]
    _need(rises, 2, "frequency")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def even_frequency(edges, least=2):
    """Mean frequency over the largest even number of whole periods between EDGES, counted back
    from the last edge. The divide-by-2 loads alternate oscillator periods differently, so an odd
    count of periods is biased by half their difference."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    periods = (len(edges) - 1) // 2 * 2
    if periods < max(least, 2):
        raise MeasureError(f"even frequency: {len(edges)} edges give {periods} periods, {max(least, 2)} needed")
    return periods / (edges[-1] - edges[-1 - periods])


def duty(time, value, level, skip=1):
    """Mean high share of the period, from whole cycles that start on a rising edge."""
    rises = crossings(time, value, level, "rise")[skip:]
    falls = crossings(time, value, level, "fall")
    _need(rises, 2, "duty")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError("duty: not one falling edge within a period")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def pulse_widths(time, value, level):
    """High and low times of every whole pulse, in time order."""
    edges = crossings(time, value, level, "both")
    _need(edges, 3, "pulse widths")
    first_rise = value[np.searchsorted(time, edges[0], side="right")] > level
    widths = np.diff(edges)
    highs = widths[0::2] if first_rise else widths[1::2]
    lows = widths[1::2] if first_rise else widths[0::2]
    return highs, lows
