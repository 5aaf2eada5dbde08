import numpy as np
import pytest

from iwadcc.divider import causal_delays, chain_delays, count_after, edges_between, first_count
from iwadcc.measure import MeasureError


def divided(clock, ratio, delay, start=0):
    edges = clock[start::ratio] + delay
    return edges[edges < clock[-1]]


def test_counts_known_ratio():
    clock = np.arange(400) * 150e-12
    for ratio in (22, 24, 26):
        counts = edges_between(clock, divided(clock, ratio, 40e-12, start=3))
        assert np.all(counts == ratio)


def test_a_missed_edge_shows_in_the_count():
    clock = np.arange(200) * 150e-12
    out = divided(clock, 22, 40e-12)
    out = np.delete(out, 3)
    assert list(edges_between(clock, out)) == [22, 22, 44, 22, 22, 22, 22, 22]


def test_causal_delay_known_and_sign():
    clock = np.arange(50) * 150e-12
    later = clock[::2] + 35e-12
    assert causal_delays(clock, later) == pytest.approx(np.full(len(later), 35e-12))
    earlier = clock[2::2] - 35e-12
    assert causal_delays(clock, earlier) == pytest.approx(np.full(len(earlier), 115e-12))


def test_chain_delay_ties_back_to_the_cause():
    clock = np.arange(100) * 150e-12
    half = clock[1::2] + 20e-12
    div = half[2::12] + 30e-12
    assert chain_delays([clock, half, div]) == pytest.approx(np.full(len(div), 50e-12))
    unequal = np.array([half[2] + 30e-12, half[14] + 70e-12])
    assert chain_delays([clock, half, unequal]) == pytest.approx([50e-12, 90e-12])


def test_count_after_release():
    clock = np.arange(40) * 300e-12
    assert count_after(1.0e-9, clock, clock[10] + 30e-12) == 7
    with pytest.raises(MeasureError):
        count_after(5e-9, clock, 4e-9)


def test_first_count_starts_after_the_falling_edge_past_the_release():
    rises = np.arange(40) * 300e-12
    falls = rises + 150e-12
    # released just after rise 3: counting starts at rise 4, and rise 11 is the eighth
    assert first_count(rises[3] + 20e-12, rises, falls, rises[11]) == 8
    # released just after fall 3: rise 4 comes before the fall that the release waits for
    assert first_count(falls[3] + 20e-12, rises, falls, rises[11]) == 7
    # a cause read between rises 11 and 12 counts up to rise 11
    assert first_count(rises[3] + 20e-12, rises, falls, rises[11] + 100e-12) == 8
    # a first edge that comes before the release takes effect
    with pytest.raises(MeasureError):
        first_count(rises[3] + 20e-12, rises, falls, rises[3] + 100e-12)
    with pytest.raises(MeasureError):
        first_count(falls[-1] + 20e-12, rises, falls, falls[-1] + 40e-12)
    with pytest.raises(MeasureError):
        first_count(rises[3], rises[::-1], falls, rises[11])


def test_garbled_or_missing_edges_fail():
    clock = np.arange(20) * 150e-12
    with pytest.raises(MeasureError):
        edges_between(clock, [1e-9])
    with pytest.raises(MeasureError):
        edges_between(clock, [1e-9, 0.5e-9])
    with pytest.raises(MeasureError):
        edges_between(clock, [1e-9, 5e-9])
    with pytest.raises(MeasureError):
        causal_delays(clock, [])
    with pytest.raises(MeasureError):
        causal_delays(clock, [np.nan])
    with pytest.raises(MeasureError):
        causal_delays(clock + 1e-9, [0.5e-9])
    with pytest.raises(MeasureError):
        chain_delays([clock])


def test_clock_pwl_segments():
    from iwadcc.divider import clock_pwl
    from iwadcc.measure import crossings
    points, end = clock_pwl([(6.8e9, 10), (5.0e9, 5)], 0.7, 10e-12, start=100e-12)
    time, value = np.array(points).T
    rises = crossings(time, value, 0.35, "rise")
    assert len(rises) == 15
    assert np.diff(rises)[:9] == pytest.approx(np.full(9, 1 / 6.8e9))
    assert np.diff(rises)[-4:] == pytest.approx(np.full(4, 1 / 5.0e9))
    assert end == pytest.approx(100e-12 + 10 / 6.8e9 + 5 / 5.0e9)
    with pytest.raises(MeasureError):
        clock_pwl([(60e9, 3)], 0.7, 10e-12)


def test_transistor_count_expands_subcircuits():
    from iwadcc.divider import transistor_count
    text = "\n".join([
        ".subckt inv vdd vss a y",
        "N1 y a vdd vdd pmos_lvt l=20n",
        "+ nfin=2",
        "N2 y a vss vss nmos_lvt l=20n nfin=2",
        "C1 y vss 1f",
        ".ends",
        ".subckt pair vdd vss a y",
        "x1 vdd vss a b inv",
        "x2 vdd vss b y inv",
        "M3 y a vss vss nmos_rvt L=2e-08 nfin=1 $X=0.1",
        ".ends",
        ".subckt top vdd vss a y",
        "xa vdd vss a b pair",
        "xb vdd vss b y inv",
        ".ends",
    ])
    assert transistor_count(text, "top") == 7
    assert transistor_count(text, "PAIR") == 5
    with pytest.raises(MeasureError):
        transistor_count(text.replace("xb vdd vss b y inv", "xb vdd vss b y buffer"), "top")


def johnson_table():
    """The first feedback at N = 24: q0 follows q5 alone."""
    from iwadcc.divider import STATE_COUNT
    table = []
    for state in range(STATE_COUNT):
        q = [(state >> i) & 1 for i in range(7)]
        following = [q[5]] + [1 - bit for bit in q[:-1]]
        table.append(sum(bit << i for i, bit in enumerate(following)))
    return table


def test_counter_next_known_steps():
    from iwadcc.divider import RESET_STATE, counter_next
    assert counter_next(0, 24) == 0b1111110
    assert counter_next(0b0101000, 22) == 0b0101111
    assert counter_next(0b0000001, 22) == 0b1111101

    # q0, q4 and q5 high: only the select decides q0
    assert counter_next(0b0110001, 22) == 0b0011100
    assert counter_next(0b0110001, 24) == 0b0011101
    assert counter_next(0b0110001, 26) == 0b0011101
    assert counter_next(0b1110001, 26) == 0b0011100
    assert counter_next(0b1110001, 24) == 0b0011101
    for n_div in (22, 24, 26):
        # reset sets q4 alone; q0 still follows the feedback
        assert counter_next(0, n_div, reset=True) == 0b1111110
        assert counter_next(0b0101000, n_div, reset=True) == 0b0111111
        state = 0b0110010
        for _ in range(7):
            state = counter_next(state, n_div, reset=True)
        assert state == RESET_STATE


def test_reset_settles_within_seven_edges_and_div_first_rises_a_cycle_after_it():
    from iwadcc.divider import RESET_STATE, STATE_COUNT, counter_next, counter_table, edges_to_first_rise
    for n_div in (22, 24, 26):
        worst = 0
        for start in range(STATE_COUNT):
            state, edges = start, 0
            while state != RESET_STATE and edges <= STATE_COUNT:
                state, edges = counter_next(state, n_div, reset=True), edges + 1
            worst = max(worst, edges)
        assert worst <= 7
        assert edges_to_first_rise(counter_table(n_div)) == n_div // 2
        # div is high in the reset state, which is the state just after its rising edge
        assert (RESET_STATE >> 3) & 1 == 1
        assert edges_to_first_rise(counter_table(n_div), counter_table(n_div).index(RESET_STATE)) == 1


def test_first_rise_from_other_states():
    from iwadcc.divider import counter_table, edges_to_first_rise
    table = counter_table(22)
    # from q2 and q3 low, div rises on the next edge; from the old reset pattern on the fourth
    assert edges_to_first_rise(table, 0b0000000) == 1
    assert edges_to_first_rise(table, 0b1010101) == 4
    with pytest.raises(MeasureError):
        edges_to_first_rise([0] * 128, 0)


def test_counter_cycles_and_reach():
    from iwadcc.divider import counter_table, div_rises, reset_cycle, steps_to_cycle
    for n_div in (22, 24, 26):
        table = counter_table(n_div)
        cycle = reset_cycle(table)
        assert len(cycle) == n_div // 2
        assert div_rises(cycle) == 1
        steps = steps_to_cycle(table, cycle)
        assert min(steps) == 0 and max(steps) == 7


def test_first_feedback_locks_up():
    from iwadcc.divider import reset_cycle, steps_to_cycle
    table = johnson_table()
    cycle = reset_cycle(table)
    assert len(cycle) == 12
    assert steps_to_cycle(table, cycle).count(-1) == 104


def test_start_summary_known_answer():
    from iwadcc.divider import RESET_STATE, STATE_COUNT, counter_table, start_summary
    table = counter_table(24)
    paths = {state: [state, table[state], table[table[state]]] for state in range(STATE_COUNT)}
    summary = start_summary(paths, 24)
    assert summary["cycle_length"] == 12 and summary["never_reach"] == 0
    assert summary["reach_max_edges"] == 7 and summary["reach_max_input_periods"] == 14
    assert summary["table_misses"] == summary["start_not_held"] == summary["later_step_misses"] == 0

    # a lock-up read from transistors: the Johnson table, with the ratio's own table as reference
    johnson = johnson_table()
    paths = {state: [state, johnson[state]] for state in range(STATE_COUNT)}
    summary = start_summary(paths, 24)
    assert summary["never_reach"] == 104
    assert summary["table_misses"] == sum(a != b for a, b in zip(johnson, table))

    # the longer of two chains into the cycle sets the worst, at the low states and then the high ones
    for long_chain, short_chain in (([1, 2, 3], [126, 125]), ([126, 125, 124], [1, 2])):
        synthetic = [RESET_STATE] * STATE_COUNT
        for chain in (long_chain, short_chain):
            for here, there in zip(chain, chain[1:] + [RESET_STATE]):
                synthetic[here] = there
        paths = {state: [state, synthetic[state]] for state in range(STATE_COUNT)}
        paths[5][0] = 6
        summary = start_summary(paths, 24)
        assert summary["cycle_length"] == 1 and summary["reach_max_edges"] == 3
        assert summary["start_not_held"] == 1 and summary["never_reach"] == 0


def test_start_summary_garbled_fails():
    from iwadcc.divider import STATE_COUNT, counter_next, counter_table, start_summary, steps_to_cycle
    table = counter_table(22)
    paths = {state: [state, table[state]] for state in range(STATE_COUNT)}
    with pytest.raises(MeasureError):
        start_summary({k: v for k, v in paths.items() if k != 17}, 22)
    with pytest.raises(MeasureError):
        start_summary({**paths, 3: [3]}, 22)
    with pytest.raises(MeasureError):
        start_summary({**paths, 3: [3, 128]}, 22)
    with pytest.raises(MeasureError):
        steps_to_cycle(table[:-1], [0])
    with pytest.raises(MeasureError):
        counter_next(3, 23)
    with pytest.raises(MeasureError):
        counter_next(-1, 22)


def stepped_clock(frequencies, cycles, start=100e-12):
    edges, time = [], start
    for frequency in frequencies:
        for _ in range(cycles):
            edges.append(time)
            time += 1 / frequency
    return np.array(edges)


def test_segment_counts_known_ratio_and_a_miss():
    from iwadcc.divider import segment_counts
    clock = stepped_clock([8e9, 12e9, 16e9], 20)
    divided = clock[1::2] + 10e-12
    results = segment_counts(clock, divided, 20, 3, 4)
    assert [list(counts) for counts, _ in results] == [[2] * 6] * 3
    assert results[1][1] == pytest.approx((clock[24], clock[39]))

    # the last step drops one output edge
    missing = np.delete(divided, 25)
    counts = [list(c) for c, _ in segment_counts(clock, missing, 20, 3, 4)]
    assert counts[:2] == [[2] * 6] * 2 and counts[2] == [2, 2, 4, 2, 2]

    with pytest.raises(MeasureError):
        segment_counts(clock[:-1], divided, 20, 3, 4)
    with pytest.raises(MeasureError):
        segment_counts(clock, divided, 20, 3, 19)
    with pytest.raises(MeasureError):
        segment_counts(clock, divided[::-1], 20, 3, 4)


def sweep_data(frequencies, cycles, stop_after, vdd=0.7):
    """A clock and a toggling output as sampled waveforms, the output frozen from step STOP_AFTER on."""
    clock = stepped_clock(frequencies, cycles)
    time = np.sort(np.concatenate([clock - 2e-12, clock + 2e-12, clock + 20e-12, clock + 22e-12,
                                   [clock[-1] + 60e-12]]))
    clk = np.where(np.isin(np.round(time * 1e15), np.round((clock + 2e-12) * 1e15))
                   | np.isin(np.round(time * 1e15), np.round((clock + 20e-12) * 1e15)), vdd, 0.0)
    q = np.zeros_like(time)
    level = 0.0
    frozen = cycles * stop_after
    for index, edge in enumerate(clock):
        if index < frozen:
            level = vdd - level
        q[time > edge + 5e-12] = level
    return {"time": time, "v(clk_sweep)": clk, "v(q_sweep)": q}


def test_div2_sweep_stops_at_the_first_failing_step():
    from benches.cells.div2 import sweep_measure
    frequencies = [8.0, 9.0, 10.0, 11.0]
    for stop_after, expected in ((4, 11.0), (2, 9.0), (0, 0.0)):
        data = sweep_data([f * 1e9 for f in frequencies], 16, stop_after)
        assert sweep_measure(data, 0.7, frequencies, 16) == expected
    data = sweep_data([f * 1e9 for f in frequencies], 16, 4)
    data["v(q_sweep)"] = 0.5 * data["v(q_sweep)"] + 0.2
    assert sweep_measure(data, 0.7, frequencies, 16) == 0.0


def test_run_label_names_the_overrides():
    from types import SimpleNamespace
    from iwadcc.divider import run_label
    corner = {"name": "ff"}
    assert run_label(corner, SimpleNamespace(vdd=None, temp=None)) == "ff"
    assert run_label(corner, SimpleNamespace(vdd=None, temp=-40.0)) == "ff_-40c"
    assert run_label(corner, SimpleNamespace(vdd=0.665, temp=125.0)) == "ff_0.665v_125c"


def square(time, rises, high_time, vdd=0.7):
    rises = np.asarray(rises)
    index = np.searchsorted(rises, time, side="right") - 1
    high = (index >= 0) & (time - rises[np.maximum(index, 0)] < high_time)
    return np.where(high, vdd, 0.0)


def divider_sweep_data(frequencies, miss_step=None):
    """Stepped clock with the reset segment, and each divider's outputs, with one miscount at N = 24
    in step MISS_STEP."""
    from benches.cells import divider
    from iwadcc.divider import SELECT
    cycles = divider.sweep_cycles()
    clock = stepped_clock([frequencies[0] * 1e9] * 1, divider.RESET_CYCLES, start=divider.SWEEP_START + 10e-12)
    clock = np.concatenate([clock, stepped_clock([f * 1e9 for f in frequencies], cycles,
                                                 start=clock[-1] + 1 / (frequencies[0] * 1e9))])
    time = np.arange(0, clock[-1] + 100e-12, 0.5e-12)
    data = {"time": time}
    for n_div in SELECT:
        data[f"v(clk_{n_div})"] = square(time, clock, 20e-12)
        data[f"v(xdivider_{n_div}.half)"] = square(time, clock[::2] + 15e-12, 30e-12)
        picks = list(range(0, len(clock), n_div))
        if n_div == 24 and miss_step is not None:
            start = divider.RESET_CYCLES + miss_step * cycles + divider.SWEEP_SETTLE
            shifted = [pick for pick in picks if pick > start][1]
            picks = [pick + 1 if pick >= shifted else pick for pick in picks]
        rises = clock[[pick for pick in picks if pick < len(clock)]] + 40e-12
        data[f"v(div_{n_div})"] = square(time, rises, 50e-12)
    return data


def test_divider_sweep_stops_at_a_miscount():
    from benches.cells.divider import sweep_measure
    frequencies = [8.0, 10.0, 12.0]
    found = sweep_measure(divider_sweep_data(frequencies), 0.7, frequencies)
    assert found == {f"{label}_n{n}": 12.0 for n in (22, 24, 26) for label in ("divider", "div2")}
    found = sweep_measure(divider_sweep_data(frequencies, miss_step=1), 0.7, frequencies)
    assert found["divider_n24"] == 8.0 and found["divider_n22"] == found["divider_n26"] == 12.0
    found = sweep_measure(divider_sweep_data(frequencies, miss_step=0), 0.7, frequencies)
    assert found["divider_n24"] == 0.0 and found["div2_n24"] == 12.0


def test_divider_step_counts_at_one_step():
    from benches.cells.divider import step_counts
    frequencies = [8.0, 10.0, 12.0]
    found = step_counts(divider_sweep_data(frequencies, miss_step=1), 0.7, frequencies, 10.0)
    assert found == {22: (22, 22), 24: (25, 25), 26: (26, 26)}
    assert step_counts(divider_sweep_data(frequencies), 0.7, frequencies, 12.0)[24] == (24, 24)
    with pytest.raises(MeasureError):
        step_counts(divider_sweep_data(frequencies), 0.7, frequencies, 17.65)
