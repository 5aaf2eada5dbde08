import numpy as np

from .measure import MeasureError


def _edges(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: edge times must be a finite 1-d array")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{what}: edge times must rise strictly")
    return values


def edges_between(clock_edges, divided_edges):
    """Clock edges in each interval (d[k], d[k+1]] between successive divided edges."""
    clock = _edges(clock_edges, "clock")
    divided = _edges(divided_edges, "divided")
    if len(divided) < 2:
        raise MeasureError(f"divided: {len(divided)} edges found, 2 needed")
    if len(clock) == 0 or clock[0] > divided[0] or clock[-1] < divided[-1]:
        raise MeasureError("clock edges do not span the divided edges")
    below = np.searchsorted(clock, divided, side="right")
    return np.diff(below)


def causal_delays(cause_edges, effect_edges):
    """Time from the latest cause edge at or before each effect edge to that edge."""
    cause = _edges(cause_edges, "cause")
    effect = _edges(effect_edges, "effect")
    if len(effect) == 0:
        raise MeasureError("effect: no edges found")
    index = np.searchsorted(cause, effect, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an effect edge comes before every cause edge")
    return effect - cause[index]


def chain_delays(stages):
    """Delay through a chain of retimed stages, as a list of edge arrays from the first cause
    to the last effect. Each step takes the latest edge of the stage before, so a total delay
    longer than the first stage's period is still tied to the edge that caused it."""
    if len(stages) < 2:
        raise MeasureError("a chain needs two stages or more")
    last = _edges(stages[-1], "last stage")
    total = np.zeros(len(last))
    current = last
    for earlier in reversed(stages[:-1]):
        earlier = _edges(earlier, "stage")
        step = causal_delays(earlier, current)
        total += step
        current = current - step
    return total


def count_after(release, clock_edges, first_edge):
    """Clock edges from RELEASE up to and including FIRST_EDGE."""
    clock = _edges(clock_edges, "clock")
    if first_edge <= release:
        raise MeasureError("the first edge comes before the release")
    return int(np.count_nonzero((clock > release) & (clock <= first_edge)))


def clock_pwl(segments, high, edge, start=0.0):
    """PWL points of a 50% clock through SEGMENTS of (frequency, cycles), rising first."""
    if high <= 0 or edge <= 0:
        raise MeasureError("the clock needs a positive level and edge")
    points = [(0.0, 0.0)] if start > 0 else []
    time = start
    for frequency, cycles in segments:
        period = 1.0 / frequency
        if edge >= period / 2 or cycles < 1:
            raise MeasureError(f"a {frequency:g} Hz segment of {cycles} cycles can't carry {edge:g} s edges")
        for _ in range(int(cycles)):
            points += [(time, 0.0), (time + edge, high), (time + period / 2, high),
                       (time + period / 2 + edge, 0.0)]
            time += period
    points.append((time, 0.0))
    return points, time


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def transistor_count(netlist_text, top):
    """Transistors in TOP, its subcircuits expanded, from SPICE text with continuation lines."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    bodies, name = {}, None
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            name = lower.split()[1]
            bodies[name] = []
        elif lower.startswith(".ends"):
            name = None
        elif name is not None and line and not line.startswith("*"):
            bodies[name].append(line)

    def count(cell, path):
        if cell not in bodies:
            raise MeasureError(f"subcircuit {cell} is not defined")
        if cell in path:
            raise MeasureError(f"subcircuit {cell} instantiates itself")
        total = 0
        for line in bodies[cell]:
            first = line[:1].lower()
            if first in "mn":
                total += 1
            elif first == "x":
                tokens = [t for t in line.split() if "=" not in t and not t.startswith("$")]
                total += count(tokens[-1].lower(), path + (cell,))
        return total

    return count(top.lower(), ())
