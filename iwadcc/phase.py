import numpy as np

from .measure import MeasureError, crossings


def transition_times(time, value, low, high):
    """LOW-to-HIGH durations of every whole rising edge and every whole falling edge (either may be empty)."""
    if not low < high:
        raise MeasureError("low level must be below high level")
    up_low = crossings(time, value, low, "rise")
    up_high = crossings(time, value, high, "rise")
    down_high = crossings(time, value, high, "fall")
    down_low = crossings(time, value, low, "fall")
    rises = _spans(up_low, up_high)
    falls = _spans(down_high, down_low)
    if len(rises) == 0 and len(falls) == 0:
        raise MeasureError("no whole edge between the two levels")
    return rises, falls


def _spans(starts, ends):
    spans = []
    for end in ends:
        before = starts[starts <= end]
        if len(before):
            spans.append(end - before[-1])
    return np.array(spans)


def differential_crossings(time, plus, minus, edge="rise"):
    """Times at which PLUS - MINUS crosses zero; a rising edge is PLUS going above MINUS."""
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.shape != minus.shape:
        raise MeasureError("the two halves of a differential signal differ in length")
    return crossings(time, plus - minus, 0.0, edge)


def complementary_skew(time, true, comp, level):
    """Skew of COMP against TRUE at each TRUE edge: (at true's rising edges, at its falling edges).

    Each TRUE edge is paired with the nearest opposite edge of COMP; a positive skew means COMP is late.
    """
    result = []
    for true_edge, comp_edge in (("rise", "fall"), ("fall", "rise")):
        reference = crossings(time, true, level, true_edge)
        other = crossings(time, comp, level, comp_edge)
        if len(reference) == 0 or len(other) == 0:
            raise MeasureError(f"no {true_edge} edge of the true output or no {comp_edge} edge of its complement")
        nearest = other[np.abs(other[None, :] - reference[:, None]).argmin(axis=1)]
        result.append(nearest - reference)
    return result[0], result[1]


def worst(values):
    """The entry of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick the worst of")
    return float(values[np.abs(values).argmax()])
