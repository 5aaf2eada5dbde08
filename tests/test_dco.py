import math

import numpy as np
import pytest

from iwadcc import dco
from iwadcc.measure import MeasureError


def square(frequency, stop, step=0.5e-12, duty=0.5, delay=0.0):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 0.7, 0.0)


def linear_bands(width=150e6, step=100e6, base=5e9):
    return [(code, base + code * step, base + code * step + width) for code in range(64)]


def test_frequency_after_start():
    time, value = square(6.5e9, 2e-9, delay=0.1e-12)
    assert dco.frequency_after(time, value, 0.35, 0.3e-9) == pytest.approx(6.5e9, rel=1e-4)


def test_frequency_ignores_edges_before_start():
    early_time, early = square(3e9, 1e-9)
    late_time, late = square(6e9, 1e-9, delay=0.1e-12)
    time = np.concatenate([early_time, late_time + 1e-9])
    value = np.concatenate([early, late])
    assert dco.frequency_after(time, value, 0.35, 1.05e-9) == pytest.approx(6e9, rel=1e-3)


def test_frequency_needs_whole_periods():
    time, value = square(2e9, 1.2e-9, delay=0.1e-12)
    with pytest.raises(MeasureError):
        dco.frequency_after(time, value, 0.35, 0.5e-9, periods=2)
    with pytest.raises(MeasureError):
        dco.frequency_after(time, np.zeros_like(time), 0.35, 0.0)


def test_known_figures():
    values = dco.figures(dco.band_table(linear_bands()))
    assert values["f_min_ghz"] == pytest.approx(5.0)
    assert values["f_max_ghz"] == pytest.approx(5.0 + 6.3 + 0.15)
    assert values["overlap_min_pct"] == pytest.approx(100 * 50 / 150)


def test_fine_step():
    bands = dco.band_table(linear_bands(width=189e6))
    assert all(band["fine_step"] == pytest.approx(3e6) for band in bands)


@pytest.mark.parametrize("where", [1, 62])
def test_least_overlap_is_found_at_either_end(where):
    rows = linear_bands()
    code, low, high = rows[where]
    rows[where] = (code, low + 40e6, high + 40e6)
    values = dco.figures(dco.band_table(rows))
    # the band moved up by 40 MHz: its overlap with the band below falls to 10 of 150 MHz
    assert values["overlap_min_pct"] == pytest.approx(100 * 10 / 150)


def test_row_order_does_not_matter():
    rows = linear_bands()
    assert dco.figures(dco.band_table(rows[::-1])) == dco.figures(dco.band_table(rows))


def test_swapped_bands_show_no_overlap():
    rows = linear_bands()
    rows[31], rows[32] = (31, *rows[32][1:]), (32, *rows[31][1:])
    assert dco.figures(dco.band_table(rows))["overlap_min_pct"] == -100.0


def test_gap_gives_negative_overlap():
    rows = [(code, 5e9 + code * 200e6, 5e9 + code * 200e6 + 150e6) for code in range(64)]
    assert dco.figures(dco.band_table(rows))["overlap_min_pct"] == pytest.approx(-100 * 50 / 150)


def test_reversed_fine_sense_keeps_band_edges():
    rows = [(code, high, low) for code, low, high in linear_bands()]
    bands = dco.band_table(rows)
    assert bands[0]["fine_step"] < 0
    assert dco.figures(bands)["overlap_min_pct"] == pytest.approx(100 * 50 / 150)


@pytest.mark.parametrize("garble", ["missing", "duplicate", "nan", "negative", "short", "code"])
def test_garbled_table_fails(garble):
    rows = linear_bands()
    if garble == "missing":
        del rows[17]
    elif garble == "duplicate":
        rows[17] = rows[16]
    elif garble == "nan":
        rows[17] = (17, math.nan, 6e9)
    elif garble == "negative":
        rows[17] = (17, -6e9, 6e9)
    elif garble == "short":
        rows[17] = (17, 6e9)
    else:
        rows[17] = (64, 6e9, 6.1e9)
    with pytest.raises(MeasureError):
        dco.band_table(rows)


def test_csv_round_trip(tmp_path):
    bands = dco.band_table(linear_bands())
    path = tmp_path / "bands.csv"
    dco.write_table(path, bands)
    again = dco.read_table(path)
    assert [band["coarse"] for band in again] == list(range(64))
    assert again[10]["f_fine63"] == pytest.approx(bands[10]["f_fine63"], rel=1e-6)
    assert again[10]["fine_step"] == pytest.approx(150e6 / 63, rel=1e-6)


@pytest.mark.parametrize("damage", ["header", "text", "truncated"])
def test_garbled_csv_fails(tmp_path, damage):
    path = tmp_path / "bands.csv"
    dco.write_table(path, dco.band_table(linear_bands()))
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = "code,low,high,step"
    elif damage == "text":
        lines[5] = "4,five,5.55,2.3"
    else:
        lines = lines[:40]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        dco.read_table(path)
    with pytest.raises(MeasureError):
        dco.read_table(tmp_path / "absent.csv")


def test_setting_for_target():
    bands = dco.band_table(linear_bands(width=189e6))
    coarse, fine = dco.setting_for(bands, 6.5e9)
    band = bands[coarse]
    assert band["f_fine0"] <= 6.5e9 <= band["f_fine63"]
    assert band["f_fine0"] + fine * band["fine_step"] == pytest.approx(6.5e9, abs=1.5e6)
    assert coarse in (14, 15)
    with pytest.raises(MeasureError):
        dco.setting_for(bands, 20e9)


def ring_wave(segments, frequencies, vbp_levels, vdd=0.7, step=0.5e-12):
    """A sine ring node at one frequency a segment, its inverted tap, 1 mA of supply current."""
    time = np.arange(0, segments[-1]["stop"] + step, step)
    frequency = np.zeros_like(time)
    vbp = np.zeros_like(time)
    for segment, value, level in zip(segments, frequencies, vbp_levels):
        inside = time >= segment["start"]
        frequency[inside] = value
        vbp[inside] = level
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * step)])
    ring = vdd / 2 + vdd / 2 * np.sin(2 * np.pi * phase)
    return {"time": time, "v(xdco.n0)": ring, "v(tap_div)": vdd - ring, "v(vbp)": vbp,
            "i(vdco)": np.full_like(time, -1e-3)}


def test_snake_order():
    settings = [(code, fine) for code in range(4) for fine in (0, 63)]
    assert dco.snake(settings) == [(0, 0), (1, 0), (2, 0), (3, 0), (3, 63), (2, 63), (1, 63), (0, 63)]
    assert dco.snake([(44, 32), (44, 0), (44, 0)]) == [(44, 0), (44, 32)]


def test_schedule_is_back_to_back():
    segments = dco.schedule([(0, 0), (10, 0), (20, 0)], lambda coarse, fine: 100e-12 * (1 + coarse / 10),
                            settle=2, read=4, first_settle=1e-9, switch_settle=0)
    assert segments[0]["read"] == pytest.approx(1e-9)
    assert dco.READ_PERIODS >= 3.5 * 1.05
    assert segments[0]["stop"] == pytest.approx(1.4e-9)
    assert segments[1]["start"] == pytest.approx(1.4e-9)
    assert segments[1]["read"] - segments[1]["start"] == pytest.approx(400e-12)
    assert segments[2]["stop"] - segments[2]["read"] == pytest.approx(1.2e-9)
    with pytest.raises(MeasureError):
        dco.schedule([(0, 0)], lambda coarse, fine: 0.0)


def test_control_source_levels():
    segments = dco.schedule([(1, 0), (2, 0), (3, 0)], lambda coarse, fine: 100e-12, first_settle=0)
    bit0 = dco._pwl(segments, lambda segment: 0.7 * (segment["coarse"] & 1))
    values = [float(word) for word in bit0[4:-1].split()]
    assert values[:2] == [0.0, 0.7]
    assert values[2:6] == pytest.approx([segments[1]["start"], 0.7, segments[1]["start"] + dco.EDGE, 0.0])
    assert values[-1] == pytest.approx(0.7)
    assert dco._pwl(segments, lambda segment: 0.7) == "0.7"


@pytest.mark.parametrize("frequencies", [(3e9, 6e9), (6e9, 3e9)])
def test_segments_known_answer(frequencies):
    segments = dco.schedule([(0, 0), (63, 63)], lambda coarse, fine: 1 / 3e9, first_settle=0.5e-9)
    results = dco.measure_segments(ring_wave(segments, frequencies, (0.11, 0.12)), segments, 0.7)
    assert [result["frequency"] for result in results] == pytest.approx(frequencies, rel=1e-4)
    assert [result["vbp"] for result in results] == pytest.approx([0.11, 0.12], rel=1e-3)
    assert results[0]["power"] == pytest.approx(0.7e-3, rel=1e-3)
    assert [(result["coarse"], result["fine"]) for result in results] == [(0, 0), (63, 63)]


def test_segments_need_three_periods():
    segments = dco.schedule([(0, 0), (63, 63)], lambda coarse, fine: 1 / 6e9, first_settle=0.5e-9)
    # the second setting runs at half the expected frequency: about two periods in its window
    with pytest.raises(MeasureError):
        dco.measure_segments(ring_wave(segments, (6e9, 3e9), (0.11, 0.11)), segments, 0.7)


def test_segments_fail_on_a_short_or_dead_run():
    segments = dco.schedule([(0, 0), (63, 63)], lambda coarse, fine: 1 / 6e9, first_settle=0.5e-9)
    wave = ring_wave(segments, (6e9, 6e9), (0.11, 0.11))
    short = {name: values[: len(values) // 2] for name, values in wave.items()}
    with pytest.raises(MeasureError):
        dco.measure_segments(short, segments, 0.7)
    dead = dict(wave, **{"v(tap_div)": np.zeros_like(wave["time"])})
    with pytest.raises(MeasureError):
        dco.measure_segments(dead, segments, 0.7)


def test_estimator_interpolates_between_settings():
    results = [{"coarse": 0, "fine": 0, "frequency": 2.5e9}, {"coarse": 63, "fine": 63, "frequency": 10e9},
               {"coarse": 32, "fine": 0, "frequency": 5e9}]
    period_of = dco.estimator(results)
    assert period_of(32, 0) == pytest.approx(200e-12)
    assert period_of(16, 0) == pytest.approx(300e-12)
    assert period_of(0, 0) == pytest.approx(400e-12)


@pytest.mark.parametrize("offset", [0.0, 0.13, 0.29, 0.51, 0.77, 0.94])
def test_three_and_a_half_periods_suffice(offset):
    period = 1 / 5e9
    segments = dco.schedule([(0, 0)], lambda coarse, fine: period, read=3.52, first_settle=(2 + offset) * period)
    result = dco.measure_segments(ring_wave(segments, (5e9,), (0.11,)), segments, 0.7)
    assert result[0]["frequency"] == pytest.approx(5e9, rel=1e-4)


def test_large_code_changes_settle_longer():
    period_of = lambda coarse, fine: 100e-12
    small, large = (dco.schedule(pair, period_of, first_settle=0)[1] for pair in ([(30, 0), (31, 0)], [(31, 0), (32, 0)]))
    assert large["read"] - large["start"] > 3 * (small["read"] - small["start"])
    assert dco.switched_share((31, 0), (32, 0)) == pytest.approx(63 / (63 + dco.FINE_REACH))
    assert dco.switched_share((5, 0), (5, 63)) == pytest.approx(dco.FINE_REACH / (63 + dco.FINE_REACH))
