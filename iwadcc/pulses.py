import numpy as np

from .measure import MeasureError, crossings


def _edges(edges, what):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) < 0):
        raise MeasureError(f"{what}: edge times must be a finite, sorted 1-d list")
    return edges


def following(starts, stops):
    """Delay from each edge in STARTS to the first edge of STOPS at or after it (NaN when none)."""
    starts, stops = _edges(starts, "following"), _edges(stops, "following")
    index = np.searchsorted(stops, starts, side="left")
    out = np.full(starts.shape, np.nan)
    found = index < len(stops)
    out[found] = stops[index[found]] - starts[found]
    return out


def preceding(stops, starts):
    """Delay to each edge in STOPS from the last edge of STARTS at or before it (NaN when none)."""
    starts, stops = _edges(starts, "preceding"), _edges(stops, "preceding")
    index = np.searchsorted(starts, stops, side="right") - 1
    out = np.full(stops.shape, np.nan)
    found = index >= 0
    out[found] = stops[found] - starts[index[found]]
    return out


def windows(opens, closes):
    """(open, close) pairs: each open edge with the first close edge after it, before the next open."""
    opens, closes = _edges(opens, "windows"), _edges(closes, "windows")
    pairs = []
    for number, start in enumerate(opens):
        limit = opens[number + 1] if number + 1 < len(opens) else np.inf
        later = closes[(closes > start) & (closes < limit)]
        if len(later):
            pairs.append((float(start), float(later[0])))
    if not pairs:
        raise MeasureError("windows: no window both opens and closes")
    return pairs


def pulses_in(time, value, level, start, stop):
    """Whole pulses (rise, fall) inside [start, stop], and the number cut by either end."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    whole, cut = [], 0
    for rise in rises[(rises >= start) & (rises <= stop)]:
        after = falls[falls > rise]
        if len(after) and after[0] <= stop:
            whole.append((float(rise), float(after[0])))
        else:
            cut += 1
    for fall in falls[(falls >= start) & (falls <= stop)]:
        before = rises[rises < fall]
        if not len(before) or before[-1] < start:
            cut += 1
    return whole, cut


def window_counts(time, even, odd, level, pairs):
    """Per window: whole even and odd pulses, cut pulses, and their mean widths."""
    rows = []
    for start, stop in pairs:
        even_pulses, even_cut = pulses_in(time, even, level, start, stop)
        odd_pulses, odd_cut = pulses_in(time, odd, level, start, stop)
        rows.append(
            {
                "open": start,
                "close": stop,
                "even": len(even_pulses),
                "odd": len(odd_pulses),
                "cut": even_cut + odd_cut,
                "even_width": float(np.mean([f - r for r, f in even_pulses])) if even_pulses else np.nan,
                "odd_width": float(np.mean([f - r for r, f in odd_pulses])) if odd_pulses else np.nan,
                "first_even": even_pulses[0][0] if even_pulses else np.nan,
                "last_odd": odd_pulses[-1][1] if odd_pulses else np.nan,
            }
        )
    return rows


def control_margins(changes, decisions, start):
    """Least time from a control change to the next decision edge (setup) and from a decision
    edge to the next change (hold). A side with no change counts from START or is NaN."""
    changes, decisions = _edges(changes, "control margins"), _edges(decisions, "control margins")
    if not len(decisions):
        raise MeasureError("control margins: no decision edge")
    setups, holds = [], []
    for edge in decisions:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        setups.append(edge - (before[-1] if len(before) else start))
        holds.append(after[0] - edge if len(after) else np.nan)
    holds = np.asarray(holds)
    hold = float(np.nanmin(holds)) if np.any(np.isfinite(holds)) else np.nan
    return float(np.min(setups)), hold
