import numpy as np
import pytest

from iwadcc import dco, fit, spice
from iwadcc.measure import MeasureError
from iwadcc.modeldeck import Fit

KNOWN = Fit(p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17)
SLOPE = 15e9


def points(model=KNOWN, slope=SLOPE):
    found = []
    for coarse, fine, supply in fit.dco_points({"vdd": 0.7}):
        found.append((coarse, fine, supply, model.frequency(coarse, fine) + slope * supply))
    return found


def reads(model=KNOWN, half=0.47, quarter=0.26, coarse=44, drift=0.0):
    """Sub-unit reads in run order from the segments of sub_segments, the period drifting by DRIFT
    (s a second)."""
    found = []
    for segment in fit.sub_segments(coarse, 1 / model.frequency(coarse, 32)):
        units, on_half, on_quarter = dco.fine_lines(segment["fine"])
        period = 1 / model.frequency(coarse, units + half * on_half + quarter * on_quarter) + drift * segment["read"]
        found.append((coarse, segment["fine"], segment["read"], 1 / period))
    return found


def test_fit_recovers_a_known_oscillator():
    result, misfit = fit.fit_dco(points(), 0.7, 6.5e9, reads())
    for name in ("p0", "p1", "p2", "q0", "q1"):
        assert getattr(result, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6, abs=1e-20)
    assert result.ksupply == pytest.approx(SLOPE, rel=1e-9)
    assert misfit < 1.0


def test_fine_step_is_the_frequency_moved_by_one_unit():
    step = KNOWN.fine_step(44, 32)
    assert step == pytest.approx(KNOWN.frequency(44, 33) - KNOWN.frequency(44, 32), rel=0.02)
    assert 3e6 < step < 6e6


def test_supply_slope_keeps_its_sign():
    result, _ = fit.fit_dco(points(slope=-SLOPE), 0.7, 6.5e9, reads())
    assert result.ksupply == pytest.approx(-SLOPE)


def test_fit_takes_the_bands_near_the_target():
    # a band far from the target that breaks the smooth law must not move the fit there
    bent = [(c, f, s, value * (1.05 if c == 0 else 1.0)) for c, f, s, value in points()]
    result, misfit = fit.fit_dco(bent, 0.7, 6.5e9, reads())
    assert misfit < 1.0
    assert result.frequency(44, 20) == pytest.approx(KNOWN.frequency(44, 20), rel=1e-6)


def test_missing_or_garbled_points_fail():
    with pytest.raises(MeasureError):
        fit.fit_dco(points()[1:], 0.7, 6.5e9, reads())
    nan = [(c, f, s, float("nan") if c == 40 else v) for c, f, s, v in points()]
    with pytest.raises(MeasureError):
        fit.fit_dco(nan, 0.7, 6.5e9, reads())
    swapped = [(c, 63 - f, s, v) if s == 0 and f in (0, 63) else (c, f, s, v) for c, f, s, v in points()]
    with pytest.raises(MeasureError):
        fit.fit_dco(swapped, 0.7, 6.5e9, reads())
    with pytest.raises(MeasureError):
        fit.fit_dco(points(), 0.7, 20e9, reads())


def test_fit_measures_the_cells_weights():
    result, _ = fit.fit_dco(points(), 0.7, 6.5e9, reads(half=0.47, quarter=0.26))
    assert result.w_half == pytest.approx(0.47, rel=1e-3)
    assert result.w_quarter == pytest.approx(0.26, rel=1e-3)


def test_weights_hold_through_a_drift_and_any_order():
    # 2 fs/ns, about a twelfth of a unit from one read to the next
    drifting = reads(half=0.52, quarter=0.24, drift=2e-6)
    unit = 1 / KNOWN.frequency(44, 32) - 1 / KNOWN.frequency(44, 33)
    for given in (drifting, drifting[::-1]):
        weights = fit.sub_weights(given)
        assert weights["w_half"] == pytest.approx(0.52, rel=1e-3)
        assert weights["w_quarter"] == pytest.approx(0.24, rel=1e-3)
        assert weights["unit_period"] / unit == pytest.approx(1, rel=1e-3)
        assert weights["coarse"] == 44
    # each code's first read alone: the same drift takes a fifth off the unit
    periods = {}
    for _, code, _, value in drifting:
        periods.setdefault(code, 1 / value)
    assert dco.sub_weights(periods)["unit_period"] < 0.8 * unit


def test_swapped_missing_or_mixed_reads_fail():
    frequency = {code: value for _, code, _, value in reads()}
    swapped = [(c, code, time, frequency[{32.0: 33.0, 33.0: 32.0}.get(code, code)]) for c, code, time, _ in reads()]
    with pytest.raises(MeasureError, match="does not shorten"):
        fit.sub_weights(swapped)
    with pytest.raises(MeasureError):
        fit.fit_dco(points(), 0.7, 6.5e9, [read for read in reads() if read[1] != 32.25])
    mixed = reads()
    mixed[4] = (45, *mixed[4][1:])
    with pytest.raises(MeasureError, match="bands"):
        fit.sub_weights(mixed)
    with pytest.raises(MeasureError):
        fit.sub_weights([(44, code, time, -value) for _, code, time, value in reads()])


def test_sub_sequence_controls():
    segments = fit.sub_segments(44, 150e-12)
    assert [(segment["coarse"], segment["fine"]) for segment in segments] == [(44, code) for code in dco.sub_order()]
    assert segments[1]["stop"] - segments[1]["read"] == pytest.approx(15 * 150e-12)
    controls = fit.sub_controls(segments)
    assert sorted(controls) == ["half", "quarter", "unit32"]
    for segment in segments:
        units, half, quarter = dco.fine_lines(segment["fine"])
        for time in (segment["read"], segment["stop"]):
            level = {name: eval(text, {"tanh": np.tanh, "time": time}) for name, text in controls.items()}
            assert level == pytest.approx({"unit32": int(units > 32), "half": half, "quarter": quarter}, abs=1e-3)
    # halfway through its step a line sits between its levels
    middle = segments[7]["start"] + dco.EDGE
    assert eval(controls["unit32"], {"tanh": np.tanh, "time": middle}) == pytest.approx(0.5)

    lines = fit.oscillator_lines(0.1, timed=controls)
    assert f"bunit32 unit32 0 v={controls['unit32']}" in lines
    assert "vunit31 unit31 0 0" in lines
    assert not any(line.startswith(("vunit32 ", "vhalf ", "vquarter ")) for line in lines)
    alters = fit.code_lines(44, 32, controls)
    assert "alter vunit31 dc=1" in alters
    assert not any("vunit32" in line or "vhalf" in line or "vquarter" in line for line in alters)
    assert fit.code_lines(44, 32.75)[-2:] == ["alter vhalf dc=1", "alter vquarter dc=1"]
    assert "alter vunit32 dc=0" in fit.code_lines(44, 32.75)


def test_cycle_frequency_spans_whole_periods():
    # periods alternating 152 and 150 ps: the last 22 periods, like the last 2, hold as many of each
    edges = np.cumsum([0.0] + [150e-12 if k % 2 else 152e-12 for k in range(40)])
    assert fit.cycle_frequency(edges, 22) == pytest.approx(1 / 151e-12)
    assert fit.cycle_frequency(edges, 2) == pytest.approx(1 / 151e-12)
    with pytest.raises(MeasureError):
        fit.cycle_frequency(edges[:22], 22)
    with pytest.raises(MeasureError):
        fit.cycle_frequency(edges[::-1], 22)


def test_fit_file_round_trip(tmp_path):
    KNOWN.save(tmp_path / "fit.json")
    assert Fit.load(tmp_path / "fit.json") == KNOWN
    (tmp_path / "bad.json").write_text("{\"p0\": ")
    with pytest.raises(spice.SimulationError):
        Fit.load(tmp_path / "bad.json")
    with pytest.raises(spice.SimulationError):
        Fit.load(tmp_path / "missing.json")


def test_scaled_fit_moves_every_band_together():
    scaled = KNOWN.scaled(1.01)
    for coarse in (0, 32, 63):
        assert scaled.frequency(coarse, 10) == pytest.approx(KNOWN.frequency(coarse, 10) / 1.01)
    assert np.isclose(scaled.fine_step(40), KNOWN.fine_step(40) / 1.01, rtol=1e-9)


def test_a_fit_of_another_n_or_corner_is_refused(tmp_path):
    made = Fit(corner="ss", n_div=24, p0=341e-12)
    made.save(tmp_path / "fit.json")
    assert Fit.load(tmp_path / "fit.json", corner="ss", n_div=24) == made
    with pytest.raises(spice.SimulationError, match="N = 24, not N = 26"):
        Fit.load(tmp_path / "fit.json", corner="ss", n_div=26)
    with pytest.raises(spice.SimulationError, match="at ss, not at tt"):
        Fit.load(tmp_path / "fit.json", corner="tt", n_div=24)
    # a fit that recorded no N is refused as well
    Fit(corner="ss").save(tmp_path / "old.json")
    with pytest.raises(spice.SimulationError, match="no recorded N"):
        Fit.load(tmp_path / "old.json", corner="ss", n_div=26)


def test_a_failed_fit_leaves_no_fit_to_read(tmp_path, monkeypatch):
    folder = tmp_path / "fit" / "tt"
    folder.mkdir(parents=True)
    Fit(corner="tt", n_div=26).save(folder / "fit.json")
    monkeypatch.setattr(spice, "run_folder", lambda name, corner_name=None: folder)

    def broken(*args, **kwargs):
        raise MeasureError("oscillator point 3: 1 edges read")

    monkeypatch.setattr(fit, "measure", broken)
    assert fit.main(["--corner", "tt"]) == 1
    assert not (folder / "fit.json").exists()


def divider_wave(n_div, release_at, first_edges, delay=60e-12, period=180e-12, step=1e-12):
    """A clock of PERIOD, rst_n rising at RELEASE_AT, and div rising DELAY after the clock edge
    FIRST_EDGES after the one that the release's falling edge precedes, then every N."""
    time = np.arange(0, 80 * period, step)
    clock = ((time % period) < period / 2).astype(float) * 0.7
    rst_n = np.where(time >= release_at, 0.7, 0.0)
    falls = np.arange(period / 2, time[-1], period)
    start = falls[falls > release_at][0] + period / 2
    rises = start + period * (first_edges - 1 + n_div * np.arange(4)) + delay
    div = np.zeros_like(time)
    for rise in rises:
        div[(time >= rise) & (time < rise + n_div * period / 2)] = 0.7
    return {"time": time, "v(clk)": clock, "v(rst_n)": rst_n, "v(div)": div}


@pytest.mark.parametrize("first_edges, lead", [(8, 14), (22, 0), (21, 1)])
def test_divider_lead_is_n_less_the_counted_edges(first_edges, lead):
    delay, found = fit.divider_figures(divider_wave(22, 3.01e-9, first_edges), 0.7, 22)
    assert found == lead
    assert delay == pytest.approx(60e-12, abs=1.5e-12)


def test_divider_lead_out_of_range_or_garbled_fails():
    with pytest.raises(MeasureError):
        fit.divider_figures(divider_wave(22, 3.01e-9, 8), 0.7, 6)
    wave = divider_wave(22, 3.01e-9, 8)
    with pytest.raises(MeasureError):
        fit.divider_figures({**wave, "v(rst_n)": np.zeros_like(wave["time"])}, 0.7, 22)
    with pytest.raises(MeasureError):
        fit.divider_figures({**wave, "v(div)": np.zeros_like(wave["time"])}, 0.7, 22)
    with pytest.raises(KeyError):
        fit.divider_figures({key: value for key, value in wave.items() if key != "v(clk)"}, 0.7, 22)
