import math

import numpy as np
import pytest

from iwadcc import dco
from iwadcc.measure import MeasureError, crossings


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


def sub_law(unit=100e-15, half=0.5, quarter=0.25, base=153e-12):
    """Period of each sub-unit code for cells of the given weights in units of UNIT."""
    return {code: base - unit * (math.floor(code) - 32 + half * ((4 * code) % 4 >= 2) + quarter * ((4 * code) % 2))
            for code in dco.SUB_CODES}


@pytest.mark.parametrize("code, lines", [(0, (0, 0, 0)), (32.75, (32, 1, 1)), (32.5, (32, 1, 0)), (63, (63, 0, 0)),
                                         (63.75, (63, 1, 1))])
def test_fine_lines_of_quarter_codes(code, lines):
    assert dco.fine_lines(code) == lines


@pytest.mark.parametrize("code", [32.3, -0.25, 64, float("nan")])
def test_fine_lines_refuse_other_codes(code):
    with pytest.raises(MeasureError):
        dco.fine_lines(code)


def test_sub_weights_known_answer():
    weights = dco.sub_weights(sub_law(half=0.46, quarter=0.27))
    assert weights["w_half"] == pytest.approx(0.46, rel=1e-6)
    assert weights["w_quarter"] == pytest.approx(0.27, rel=1e-6)
    assert weights["unit_period"] * 1e15 == pytest.approx(100, rel=1e-6)
    # steps of 0.27, 0.19, 0.27 and 0.28 units: the last, 1 - 0.46 - 0.27, is the largest
    assert weights["largest_step"] * 1e15 == pytest.approx(27, rel=1e-6)
    assert 26 * weights["largest_step"] * 1e12 == pytest.approx(0.702, rel=1e-6)


def test_sub_weights_average_each_cell_over_the_other():
    periods = sub_law()
    periods[32.75] -= 2e-15
    weights = dco.sub_weights(periods)
    assert weights["w_half"] == pytest.approx(0.51)
    assert weights["w_quarter"] == pytest.approx(0.26)


def test_sub_weights_refuse_a_swapped_or_missing_code():
    periods = sub_law()
    periods[32.0], periods[33.0] = periods[33.0], periods[32.0]
    with pytest.raises(MeasureError):
        dco.sub_weights(periods)
    periods = sub_law()
    del periods[32.5]
    with pytest.raises(MeasureError):
        dco.sub_weights(periods)


def interleaved_reads(periods, drift=lambda time: 0.0, spacing=5e-9):
    return [(code, k * spacing, periods[code] + drift(k * spacing)) for k, code in enumerate(dco.sub_order())]


def test_sub_order_puts_code_32_between_the_others():
    assert dco.sub_order() == [32, 32.25, 32, 32.5, 32, 32.75, 32, 33, 32]


@pytest.mark.parametrize("drift", [lambda time: 1e-5 * time, lambda time: 10.0 * time ** 2,
                                   lambda time: 2e-15 * (time / 20e-9) ** 3])
def test_sub_periods_take_out_a_drift(drift):
    # 10 fs/ns, half a unit from one read to the next, or bends of 16 fs over the 40 ns
    periods = sub_law(half=0.48, quarter=0.26)
    found, residue = dco.sub_periods(interleaved_reads(periods, drift))
    weights = dco.sub_weights(found)
    assert weights["w_half"] == pytest.approx(0.48, rel=1e-6)
    assert weights["w_quarter"] == pytest.approx(0.26, rel=1e-6)
    assert weights["unit_period"] * 1e15 == pytest.approx(100, rel=1e-6)
    assert residue * 1e15 < 1e-6


def test_sub_periods_without_drift_are_exact():
    periods = sub_law(half=0.48, quarter=0.26)
    found, residue = dco.sub_periods(interleaved_reads(periods))
    assert found == pytest.approx(periods, abs=1e-20)
    assert residue < 1e-20


def test_sub_periods_ignore_the_order_of_the_reads():
    reads = interleaved_reads(sub_law(), lambda time: 1e-5 * time)
    forward, _ = dco.sub_periods(reads)
    backward, _ = dco.sub_periods(reads[::-1])
    assert backward == pytest.approx(forward, abs=1e-20)


def test_sub_periods_show_the_scatter_of_repeated_reads():
    reads = interleaved_reads(sub_law())
    # the middle read of code 32 off by 2 fs lies 2 fs from the curve through the other four, so
    # the rms over the three inner reads is at least 2 / sqrt(3) fs
    code, time, period = reads[4]
    reads[4] = (code, time, period + 2e-15)
    periods, residue = dco.sub_periods(reads)
    assert 2 / math.sqrt(3) < residue * 1e15 < 4
    assert dco.sub_weights(periods)["w_quarter"] == pytest.approx(0.25, abs=0.03)


def test_a_code_read_without_code_32_after_it_fails():
    reads = interleaved_reads(sub_law())[:-1]
    with pytest.raises(MeasureError, match="on each side"):
        dco.sub_periods(reads)


@pytest.mark.parametrize("damage", ["missing", "nan", "negative", "extra"])
def test_sub_periods_refuse_garbled_reads(damage):
    reads = interleaved_reads(sub_law())
    if damage == "missing":
        reads = [read for read in reads if read[0] != 32.75]
    elif damage == "nan":
        reads[3] = (reads[3][0], reads[3][1], math.nan)
    elif damage == "negative":
        reads[3] = (reads[3][0], reads[3][1], -153e-12)
    else:
        reads.insert(4, (34.0, 17e-9, 152e-12))
    with pytest.raises(MeasureError):
        dco.sub_periods(reads)


def test_quarter_codes_reach_the_cells_controls():
    segments = dco.schedule([(44, 32), (44, 32.25), (44, 32.5), (44, 33)], lambda coarse, fine: 150e-12, first_settle=0)
    lines = dco.deck_lines({"vdd": 0.7}, segments, {"vbp": 0.1}, 1e-12)
    source = {line.split()[0]: line for line in lines if line.startswith("v")}

    def levels(name):
        text = source[name].split(" ", 3)[3]
        return [float(word) for word in text[4:-1].split()[1::2]]

    assert levels("vfq") == [0.0, 0.0, 0.7, 0.7, 0.0]
    assert levels("vfh") == [0.0, 0.0, 0.7, 0.7, 0.0]
    assert levels("vf32") == [0.0, 0.0, 0.7]
    assert source["vf31"].endswith(" 0.7")


def fake_run(corner, folder, segments, bias, title, log_name, probes=()):
    """Results of an oscillator whose period is linear in the load, with cells of 0.47 and 0.26 units
    and a drift of 0.05 fs/ns, one result a segment."""
    results = []
    for segment in segments:
        units, half, quarter = dco.fine_lines(segment["fine"])
        level = units + 0.47 * half + 0.26 * quarter
        period = 300e-12 - 3e-12 * segment["coarse"] - 0.1e-12 * level + 5e-8 * segment["read"]
        results.append({"coarse": segment["coarse"], "fine": segment["fine"], "frequency": 1 / period,
                        "power": 1e-3, "vbp": 0.1 + (0.001 if segment["kick"] else 0.0)})
    return results


def test_sweep_reads_the_sub_codes_in_the_band_nearest_the_target(monkeypatch, tmp_path):
    monkeypatch.setattr(dco, "bias_point", lambda corner, folder: {"vbp": 0.1})
    runs = []
    monkeypatch.setattr(dco, "run_segments", lambda *args, **kwargs: runs.append(args[2]) or fake_run(*args))
    settings = [(code, fine) for code in range(64) for fine in (0, 63)]
    results, extras = dco.sweep({"vdd": 0.7}, tmp_path, settings, "test", sensitivity_target=6e9, sub_target=6.5e9)
    main = runs[-1]
    sub = extras["sub"]
    # code 32 of band 48 runs at 1 / (152.8 ps) = 6.54 GHz, and of band 47 at 6.42 GHz
    assert sub["coarse"] == 48
    assert sub["w_half"] == pytest.approx(0.47, rel=1e-6)
    assert sub["w_quarter"] == pytest.approx(0.26, rel=1e-6)
    assert sub["largest_step"] * 1e12 == pytest.approx(0.27 * 0.1, rel=1e-3)
    assert sorted((result["coarse"], result["fine"]) for result in results) == sorted(settings)
    place = next(k for k, segment in enumerate(main) if segment.get("fine_read"))
    codes = main[place:place + len(dco.sub_order())]
    assert [(segment["coarse"], segment["fine"]) for segment in codes] == [(48, code) for code in dco.sub_order()]
    # the codes follow the band's own setting at the top fine code, and band 47 follows them
    assert (main[place - 1]["coarse"], main[place - 1]["fine"]) == (48, 63)
    assert (main[place + len(codes)]["coarse"], main[place + len(codes)]["fine"]) == (47, 63)
    assert all(segment["stop"] - segment["read"] == pytest.approx(dco.SUB_READ_PERIODS * segment["period"])
               for segment in codes)


@pytest.mark.parametrize("phase", [0.0, 0.21, 0.57, 0.83])
def test_rising_edges_sit_on_the_curve(phase):
    frequency, step = 6.5e9, 2.9e-12
    time = np.arange(0, 3e-9, step) + phase * step
    value = 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time)
    # read above the middle, where the sine bends as a ring node does at its mid-supply
    exact = (np.arange(20) + math.asin(0.15 / 0.35) / (2 * math.pi)) / frequency
    placed = dco.rising_edges(time, value, 0.5)
    straight = crossings(time, value, 0.5, "rise")
    assert len(placed) == len(straight) == 20
    assert np.max(np.abs(placed - exact)) < 0.1e-15
    assert np.max(np.abs(straight - exact)) > 5e-15


def test_fine_read_segments_take_the_placed_edges():
    segments = dco.schedule([(0, 32), (0, 32.25)], lambda coarse, fine: 1 / 6.5e9, read=20, first_settle=0.5e-9)
    segments[1]["fine_read"] = True
    wave = ring_wave(segments, (6.5e9, 6.49e9), (0.11, 0.11), step=2.9e-12)
    results = dco.measure_segments(wave, segments, 0.7)
    assert results[1]["frequency"] == pytest.approx(6.49e9, rel=2e-6)
    assert results[0]["frequency"] == pytest.approx(6.5e9, rel=1e-4)
