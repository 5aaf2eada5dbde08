import numpy as np

from .measure import MeasureError, crossings


def transition_times(time, value, low, high, edge="rise"):
    """Low-to-high (rise) or high-to-low (fall) transition times of every whole edge."""
    if not low < high:
        raise MeasureError("low level must be under the high level")
    if edge == "rise":
        starts, stops = crossings(time, value, low, "rise"), crossings(time, value, high, "rise")
    elif edge == "fall":
        starts, stops = crossings(time, value, high, "fall"), crossings(time, value, low, "fall")
    else:
        raise MeasureError(f"unknown edge '{edge}'")
    widths = []
    for start in starts:
        later = stops[stops > start]
        if len(later):
            widths.append(later[0] - start)
    if not widths:
        raise MeasureError(f"no whole {edge} edge found")
    return np.array(widths)


def delays(time, source, target, level, source_edge="rise", target_edge="rise"):
    """Delay from each SOURCE edge to the first TARGET edge after it."""
    starts = crossings(time, source, level, source_edge)
    stops = crossings(time, target, level, target_edge)
    found = []
    for start in starts:
        later = stops[stops > start]
        if len(later):
            found.append(later[0] - start)
    if not found:
        raise MeasureError("no edge pair found")
    return np.array(found)


def code_steps(duties):
    """Duty change from each code to the next, in code order."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size < 2 or not np.all(np.isfinite(duties)):
        raise MeasureError("need two finite duties or more")
    return np.diff(duties)


def largest_step_near(duties, center=0.5, window=0.05):
    """Largest duty step between adjacent codes with either end within WINDOW of CENTER."""
    duties = np.asarray(duties, dtype=float)
    steps = np.abs(code_steps(duties))
    near = (np.abs(duties[:-1] - center) <= window) | (np.abs(duties[1:] - center) <= window)
    if not np.any(near):
        raise MeasureError(f"no code gives a duty within {window} of {center}")
    return float(steps[near].max())


def is_monotonic(duties):
    steps = code_steps(duties)
    return bool(np.all(steps >= 0) or np.all(steps <= 0))
