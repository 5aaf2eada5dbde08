import numpy as np
import pytest

from iwadcc import fit, spice
from iwadcc.measure import MeasureError
from iwadcc.modeldeck import Fit

KNOWN = Fit(p0=341e-12, p1=-4.48e-12, p2=6.4e-15, q0=-0.1035e-12, q1=5e-17)
SLOPE = 15e9


def points(model=KNOWN, slope=SLOPE):
    found = []
    for coarse, fine, supply in fit.dco_points({"vdd": 0.7}):
        found.append((coarse, fine, supply, model.frequency(coarse, fine) + slope * supply))
    return found


def test_fit_recovers_a_known_oscillator():
    result, misfit = fit.fit_dco(points(), 0.7, 6.5e9)
    for name in ("p0", "p1", "p2", "q0", "q1"):
        assert getattr(result, name) == pytest.approx(getattr(KNOWN, name), rel=1e-6, abs=1e-20)
    assert result.ksupply == pytest.approx(SLOPE, rel=1e-9)
    assert misfit < 1.0


def test_fine_step_is_the_frequency_moved_by_one_unit():
    step = KNOWN.fine_step(44, 32)
    assert step == pytest.approx(KNOWN.frequency(44, 33) - KNOWN.frequency(44, 32), rel=0.02)
    assert 3e6 < step < 6e6


def test_supply_slope_keeps_its_sign():
    result, _ = fit.fit_dco(points(slope=-SLOPE), 0.7, 6.5e9)
    assert result.ksupply == pytest.approx(-SLOPE)


def test_fit_takes_the_bands_near_the_target():
    # a band far from the target that breaks the smooth law must not move the fit there
    bent = [(c, f, s, value * (1.05 if c == 0 else 1.0)) for c, f, s, value in points()]
    result, misfit = fit.fit_dco(bent, 0.7, 6.5e9)
    assert misfit < 1.0
    assert result.frequency(44, 20) == pytest.approx(KNOWN.frequency(44, 20), rel=1e-6)


def test_missing_or_garbled_points_fail():
    with pytest.raises(MeasureError):
        fit.fit_dco(points()[1:], 0.7, 6.5e9)
    nan = [(c, f, s, float("nan") if c == 40 else v) for c, f, s, v in points()]
    with pytest.raises(MeasureError):
        fit.fit_dco(nan, 0.7, 6.5e9)
    swapped = [(c, 63 - f, s, v) if s == 0 and f in (0, 63) else (c, f, s, v) for c, f, s, v in points()]
    with pytest.raises(MeasureError):
        fit.fit_dco(swapped, 0.7, 6.5e9)
    with pytest.raises(MeasureError):
        fit.fit_dco(points(), 0.7, 20e9)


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
