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


def test_window_covers_a_whole_period():
    for period in (60e-12, 150e-12, 250e-12):
        stop, step, start = dco.window(period)
        assert start > 3 * period
        assert (stop - start) / period > 2.0
        assert period / step >= 28
        assert step <= 3.5e-12
