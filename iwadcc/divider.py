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


def first_count(release, clock_rises, clock_falls, cause):
    """Rising clock edges that a divider released at RELEASE counts up to and including the edge
    at CAUSE, the edge that its first divided edge follows, when its release takes effect on the
    first falling clock edge after RELEASE, as the model's divider retimes it."""
    rises = _edges(clock_rises, "clock rises")
    falls = _edges(clock_falls, "clock falls")
    later = falls[falls > release]
    if len(later) == 0:
        raise MeasureError("no falling clock edge after the release")
    if cause <= later[0]:
        raise MeasureError("the first divided edge comes before the release takes effect")
    return int(np.count_nonzero((rises > later[0]) & (rises <= cause)))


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


# counter selects (nsel1, nsel0) and its flop outputs q0 to q6 as bits 0 to 6 of a state number
SELECT = {22: (0, 0), 24: (0, 1), 26: (1, 0)}
STATE_BITS = 7
STATE_COUNT = 1 << STATE_BITS
# reset holds q4 high and the feedback then settles q0 to q3 at 0, 1, 0, 1: the state just after a
# rising edge of q3 at every N, so the first edge after a release comes a whole cycle later
RESET_STATE = 0b1011010
RESET_FLOP = 4


def _select(n_div):
    if n_div not in SELECT:
        raise MeasureError(f"unknown N {n_div}: choose one of {', '.join(map(str, SELECT))}")
    return SELECT[n_div]


def counter_next(state, n_div, reset=False):
    """Next state of the counter after one rising clock edge, from its feedback equation
    q0 = q3 q5 + q0 (q4b + sel12 q5 + sel13 q6b), every flop inverting; RESET sets q4 in place
    of its inverted input."""
    sel13, sel12 = _select(n_div)
    if not 0 <= state < STATE_COUNT:
        raise MeasureError(f"state {state} is outside 0 to {STATE_COUNT - 1}")
    q = [(state >> i) & 1 for i in range(STATE_BITS)]
    feedback = (q[3] and q[5]) or (q[0] and ((not q[4]) or (sel12 and q[5]) or (sel13 and not q[6])))
    following = [int(bool(feedback))] + [1 - bit for bit in q[:-1]]
    if reset:
        following[RESET_FLOP] = 1
    return sum(bit << i for i, bit in enumerate(following))


def counter_table(n_div):
    return [counter_next(state, n_div) for state in range(STATE_COUNT)]


def _table(table):
    table = list(table)
    if len(table) != STATE_COUNT:
        raise MeasureError(f"a next-state table needs {STATE_COUNT} entries, not {len(table)}")
    for entry in table:
        if entry is None or not 0 <= entry < STATE_COUNT:
            raise MeasureError(f"next state {entry} is missing or out of range")
    return table


def reset_cycle(table):
    """The cycle entered from the reset state, in order from its first state."""
    table = _table(table)
    state = RESET_STATE
    for _ in range(STATE_COUNT):
        state = table[state]
    cycle = [state]
    while table[cycle[-1]] != state:
        cycle.append(table[cycle[-1]])
    return cycle


def edges_to_first_rise(table, start=RESET_STATE):
    """Counter clock edges from START to the first rising edge of div (q3)."""
    table = _table(table)
    state = start
    for edge in range(1, 2 * STATE_COUNT + 1):
        following = table[state]
        if (following >> 3) & 1 and not (state >> 3) & 1:
            return edge
        state = following
    raise MeasureError(f"div never rises from state {start}")


def steps_to_cycle(table, cycle):
    """Counter clock edges from each state until it is on CYCLE, or -1 where it never arrives."""
    table = _table(table)
    members = set(cycle)
    steps = []
    for start in range(STATE_COUNT):
        state, count = start, 0
        while state not in members and count <= STATE_COUNT:
            state, count = table[state], count + 1
        steps.append(count if state in members else -1)
    return steps


def div_rises(cycle):
    """Rising edges of div (q3) in one pass round the cycle."""
    levels = [(state >> 3) & 1 for state in cycle]
    return sum(1 for i in range(len(levels)) if levels[i] and not levels[i - 1])


def start_summary(paths, n_div):
    """What the states read from every start say: PATHS maps each start state to the states read
    before its first counter edge and after each edge. The first step of every start makes the
    next-state table; the later steps are checked against it."""
    if sorted(paths) != list(range(STATE_COUNT)):
        raise MeasureError(f"starts from {len(paths)} states, {STATE_COUNT} needed")
    table = [None] * STATE_COUNT
    held = later = 0
    for state, path in paths.items():
        if len(path) < 2:
            raise MeasureError(f"start {state}: {len(path)} states read, 2 needed")
        held += path[0] != state
        table[state] = path[1]
    for path in paths.values():
        later += sum(table[a] != b for a, b in zip(path[1:-1], path[2:]))
    cycle = reset_cycle(table)
    steps = steps_to_cycle(table, cycle)
    arriving = [step for step in steps if step >= 0]
    worst = max(arriving) if arriving else -1
    return {
        "cycle_length": len(cycle),
        "div_rises_per_cycle": div_rises(cycle),
        "reach_max_edges": worst,
        "reach_max_input_periods": 2 * worst if arriving else -1,
        "never_reach": steps.count(-1),
        "table_misses": sum(a != b for a, b in zip(table, counter_table(n_div))),
        "start_not_held": held,
        "later_step_misses": later,
    }


def segment_counts(clock_edges, divided_edges, cycles, segments, settle):
    """Clock edges between successive divided edges within each step of a stepped clock of SEGMENTS
    steps of CYCLES edges, leaving out the first SETTLE edges of each step. Returns, for every step,
    the counts and the window they came from."""
    clock = _edges(clock_edges, "clock")
    divided = np.asarray(divided_edges, dtype=float)
    if len(divided):
        divided = _edges(divided, "divided")
    if len(clock) != cycles * segments:
        raise MeasureError(f"clock: {len(clock)} rising edges, {cycles * segments} expected")
    if not 0 <= settle < cycles - 1:
        raise MeasureError(f"a step of {cycles} edges can't settle over {settle}")
    results = []
    for index in range(segments):
        step = clock[index * cycles:(index + 1) * cycles]
        start, stop = step[settle], step[-1]
        inside = divided[(divided > start) & (divided < stop)]
        counts = edges_between(step, inside) if len(inside) >= 2 else np.array([], dtype=int)
        results.append((counts, (start, stop)))
    return results


def run_label(corner, args):
    """Run folder name of a corner, with any supply or temperature given on the command line."""
    label = corner["name"]
    if getattr(args, "vdd", None) is not None:
        label += f"_{args.vdd:g}v"
    if getattr(args, "temp", None) is not None:
        label += f"_{args.temp:g}c"
    return label
