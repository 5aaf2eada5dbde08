import re

import numpy as np
import pytest

from benches.cells import dcc_comparator as bench
from iwadcc import corners
from iwadcc.measure import MeasureError

VDD = 0.7


def bisection(threshold, previous="free"):
    """The rows the deck's search echoes for an ideal comparator that decides high above THRESHOLD."""
    low, high, seen_low, seen_high = -bench.OFFSET_RANGE, bench.OFFSET_RANGE, False, False
    rows, window = [], 0
    for _ in range(bench.OFFSET_TESTS):
        if previous != "free":
            window += 1
            split = high + bench.PREPARE_MARGIN if previous == "high" else low - bench.PREPARE_MARGIN
            rows.append(("prepare", window, split, int(split > threshold)))
        window += 1
        split = (low + high) / 2
        called = split > threshold
        rows.append(("test", window, split, int(called)))
        if called and split < high:
            high, seen_high = split, True
        elif not called and split > low:
            low, seen_low = split, True
        if high - low < bench.OFFSET_RESOLUTION:
            if seen_low and seen_high:
                break
            if seen_low:
                high += 2 * bench.OFFSET_RANGE
            else:
                low -= 2 * bench.OFFSET_RANGE
    return rows


def waveform(rows, common=0.385, step=1e-12):
    """ve, vo, dec and the comparator clock for ROWS: each split is set at the last decision's read and settles
    at once, the clock rises 20 ps after the strobe and dec follows it 40 ps later."""
    stop = bench.window_time(rows[-1][1]) + bench.DECISION_READ
    time = np.arange(0, stop + step / 2, step)
    split = np.full(time.shape, bench.OFFSET_RANGE)
    dec = np.zeros(time.shape)
    clock = np.zeros(time.shape)
    level = 1.0
    for kind, window, value, called in [("warm", 0, bench.OFFSET_RANGE, 1)] + rows:
        start = bench.window_time(window)
        if window:
            split[time > bench.window_time(window - 1) + bench.DECISION_READ] = value
        clock[(time >= start + 20e-12) & (time < start + bench.OFFSET_WIDTH)] = VDD
        dec[time >= start + 60e-12] = VDD * called
        level = called
    assert level in (0, 1)
    return {"time": time, "v(ve)": common + split / 2, "v(vo)": common - split / 2, "v(dec)": dec,
            "v(xcmp.ck)": clock}


def echoed(rows):
    lines = [f"{kind} {window} {split:.6g} {called}" for kind, window, split, called in rows]
    return "\n".join(["Circuit: dcc_comparator offset", *lines, bench.OFFSET_DONE, ""])


@pytest.mark.parametrize("threshold", [3.217e-3, -12.5e-3, 0.0104e-3, 97.3e-3, -150.2e-3])
def test_the_flip_point_of_a_known_comparator_is_found_within_the_resolution(threshold):
    rows = bisection(threshold)
    calls = bench.offset_calls(bench.offset_rows(echoed(rows)), waveform(rows), VDD)
    assert bench.flip_point(calls) == pytest.approx(threshold, abs=bench.OFFSET_RESOLUTION / 2)
    assert len(calls) <= bench.OFFSET_TESTS


@pytest.mark.parametrize("previous", ["high", "low"])
def test_forced_previous_decisions_are_read_apart_from_the_tests(previous):
    rows = bisection(-4.4e-3, previous)
    calls = bench.offset_calls(bench.offset_rows(echoed(rows)), waveform(rows), VDD, previous)
    assert len(calls) == len(rows) / 2
    assert bench.flip_point(calls) == pytest.approx(-4.4e-3, abs=bench.OFFSET_RESOLUTION / 2)
    # a forced decision that came out the other way fails
    other = "low" if previous == "high" else "high"
    with pytest.raises(MeasureError, match="forced previous"):
        bench.offset_calls(bench.offset_rows(echoed(rows)), waveform(rows), VDD, other)


def test_the_flip_point_lies_between_the_nearest_calls_in_either_order():
    calls = [(-2e-3, False), (1e-3, True), (0.51e-3, True), (0.47e-3, False), (8e-3, True)]
    assert bench.flip_point(calls) == pytest.approx(0.49e-3)
    assert bench.flip_point(calls[::-1]) == pytest.approx(0.49e-3)
    mirrored = [(-split, not high) for split, high in calls]
    assert bench.flip_point(mirrored) == pytest.approx(-0.49e-3)


def test_a_search_that_misses_a_side_crosses_itself_or_ends_wide_fails():
    with pytest.raises(MeasureError, match="both"):
        bench.flip_point([(1e-3, True), (0.5e-3, True)])
    with pytest.raises(MeasureError, match="below"):
        bench.flip_point([(1e-3, False), (0.99e-3, True)])
    with pytest.raises(MeasureError, match="wide"):
        bench.flip_point([(1e-3, False), (1.2e-3, True)])


def test_garbled_or_unfinished_echoes_fail():
    rows = bisection(2e-3)
    log = echoed(rows)
    assert len(bench.offset_rows(log)) == len(rows)
    with pytest.raises(MeasureError, match="finish"):
        bench.offset_rows(log.replace(bench.OFFSET_DONE, ""))
    with pytest.raises(MeasureError, match="no decision"):
        bench.offset_rows(bench.OFFSET_DONE)
    with pytest.raises(MeasureError, match="skipped"):
        bench.offset_rows(re.sub(r"^test 3 .*$", "test 3 garbled", log, flags=re.M))
    with pytest.raises(MeasureError, match="neither"):
        bench.offset_rows(re.sub(r"^(test 2 \S+) \S+$", r"\1 0.5", log, flags=re.M))
    with pytest.raises(MeasureError, match="garbled"):
        bench.offset_rows(re.sub(r"^test 2 \S+ ", "test 2 1.2.3 ", log, flags=re.M))


def test_a_waveform_that_disagrees_with_the_echo_fails():
    rows = bisection(2e-3)
    wave = waveform(rows)
    moved = [(kind, window, split + (2e-6 if window == 4 else 0), called) for kind, window, split, called in rows]
    with pytest.raises(MeasureError, match="split echoed"):
        bench.offset_calls(moved, wave, VDD)
    flipped = [(kind, window, split, 1 - called if window == 5 else called) for kind, window, split, called in rows]
    with pytest.raises(MeasureError, match="dec echoed"):
        bench.offset_calls(flipped, wave, VDD)
    soft = dict(wave, **{"v(dec)": np.where(wave["time"] > bench.window_time(3), VDD / 2, wave["v(dec)"])})
    with pytest.raises(MeasureError, match="logic level"):
        bench.offset_calls(rows, soft, VDD)
    stopped = dict(wave, **{"v(xcmp.ck)": np.where(wave["time"] > bench.window_time(6) - 0.1e-9, 0.0,
                                                     wave["v(xcmp.ck)"])})
    with pytest.raises(MeasureError, match="comparator clocks"):
        bench.offset_calls(rows, stopped, VDD)
    short = {name: values[: len(values) // 2] for name, values in wave.items()}
    with pytest.raises(MeasureError, match="ends before"):
        bench.offset_calls(rows, short, VDD)


def test_seed_figures_give_mean_rms_and_largest():
    figures = bench.offset_figures([3e-3, -1e-3, 5e-3, -3e-3])
    assert figures["mean"] == pytest.approx(1e-3)
    assert figures["rms"] == pytest.approx(np.sqrt(11) * 1e-3)
    assert figures["largest"] == pytest.approx(5e-3)
    assert bench.offset_figures([-5e-3, 3e-3])["largest"] == pytest.approx(5e-3)
    with pytest.raises(MeasureError):
        bench.offset_figures([])
    with pytest.raises(MeasureError):
        bench.offset_figures([1e-3, np.nan])


def test_the_offset_deck_draws_mismatch_from_its_own_seed_on_every_transistor():
    corner = corners.corner("ff")
    text = bench.offset_deck(corner, seed=5)
    lines = text.splitlines()
    assert lines[1] == ".option seed=5"
    stand_ins = {line.split()[0] for line in bench.strobe_stage() if line[:1] == "N"}
    devices = [line for line in lines if line[:1] in ("n", "N") and line.split()[0] not in stand_ins]
    assert len(devices) > 100
    assert all("delvtrand={agauss(0, vth_sigma, 1)}" in line for line in devices)
    # the bench's own stand-ins draw nothing, and the comparator is the first instance
    assert not any("delvtrand" in line for line in lines if line[:1] == "N" and line.split()[0] in stand_ins)
    last_subcircuit = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    assert [line for line in lines[last_subcircuit:] if line[:1] == "x"][0].startswith("xcmp ")
    # the caps are held symmetric about the common mode
    share = bench.OFFSET_COMMON["ff"]
    assert f"bve ve_src 0 v = {share:g} * v(vdd) + 0.5 * v(split)" in lines
    assert f"bvo vo_src 0 v = {share:g} * v(vdd) - 0.5 * v(split)" in lines
    assert "xcmp vdd vss ve vo cal_en strobe dec tick decided dcc_comparator" in lines


def test_the_offset_deck_without_a_seed_has_no_mismatch_or_one_shifted_device():
    corner = corners.corner("tt")
    assert "agauss" not in bench.offset_deck(corner) and "delvtrand" not in bench.offset_deck(corner)
    shifted = [line for line in bench.offset_deck(corner, shift=("Ntail", 0.01)).splitlines() if "delvtrand" in line]
    assert len(shifted) == 1 and shifted[0].startswith("Ntail ") and shifted[0].endswith("delvtrand=0.01")
    assert bench.offset_deck(corner, previous="high").count('echo "prepare') == 1
