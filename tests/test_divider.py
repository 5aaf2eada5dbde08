import numpy as np
import pytest

from iwadcc.divider import causal_delays, chain_delays, count_after, edges_between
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
