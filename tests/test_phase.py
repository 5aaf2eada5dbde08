import numpy as np
import pytest

from iwadcc.measure import MeasureError
from iwadcc.phase import complementary_skew, differential_crossings, transition_times, worst


def trapezoid(time, start, rise, high, fall, period, vdd=0.7):
    """Periodic trapezoid with linear edges."""
    phase = np.mod(time - start, period)
    value = np.where(phase < rise, phase / rise, 1.0)
    value = np.where(phase >= rise + high, np.clip(1 - (phase - rise - high) / fall, 0, 1), value)
    return vdd * value


TIME = np.linspace(0, 12e-9, 240001)


def test_transition_times_known_edges():
    wave = trapezoid(TIME, 0.5e-9, 20e-12, 2e-9, 10e-12, 4e-9)
    rises, falls = transition_times(TIME, wave, 0.07, 0.63)
    assert np.allclose(rises, 16e-12, atol=0.2e-12)
    assert np.allclose(falls, 8e-12, atol=0.2e-12)
    assert len(rises) == 3 and len(falls) == 3


def test_transition_times_single_edge():
    wave = trapezoid(TIME, 0.5e-9, 20e-12, 20e-9, 10e-12, 40e-9)
    rises, falls = transition_times(TIME, wave, 0.07, 0.63)
    assert len(rises) == 1 and len(falls) == 0
    assert rises[0] == pytest.approx(16e-12, abs=0.2e-12)


def test_transition_times_needs_edges():
    with pytest.raises(MeasureError):
        transition_times(TIME, np.full_like(TIME, 0.35), 0.07, 0.63)
    with pytest.raises(MeasureError):
        transition_times(TIME, trapezoid(TIME, 0.5e-9, 20e-12, 2e-9, 10e-12, 4e-9), 0.63, 0.07)
    with pytest.raises(MeasureError):
        transition_times(TIME[:-1], np.zeros(TIME.size), 0.07, 0.63)


def test_differential_crossing_sign_and_time():
    plus = trapezoid(TIME, 1e-9, 20e-12, 2e-9, 20e-12, 4e-9)
    minus = 0.7 - trapezoid(TIME, 1.004e-9, 20e-12, 2e-9, 20e-12, 4e-9)
    rises = differential_crossings(TIME, plus, minus, "rise")
    assert rises[0] == pytest.approx(1.012e-9, abs=0.05e-12)
    falls = differential_crossings(TIME, minus, plus, "fall")
    assert np.allclose(falls, rises)
    with pytest.raises(MeasureError):
        differential_crossings(TIME, plus, minus[:-1])


def test_complementary_skew_sign_both_edges():
    true = trapezoid(TIME, 1e-9, 10e-12, 2e-9, 10e-12, 4e-9)
    late = 0.7 - trapezoid(TIME, 1.003e-9, 10e-12, 2e-9, 10e-12, 4e-9)
    at_rise, at_fall = complementary_skew(TIME, true, late, 0.35)
    assert np.allclose(at_rise, 3e-12, atol=0.05e-12)
    assert np.allclose(at_fall, 3e-12, atol=0.05e-12)
    early_fall = 0.7 - trapezoid(TIME, 0.998e-9, 10e-12, 2.004e-9, 10e-12, 4e-9)
    at_rise, at_fall = complementary_skew(TIME, true, early_fall, 0.35)
    assert np.allclose(at_rise, -2e-12, atol=0.05e-12)
    assert np.allclose(at_fall, 2e-12, atol=0.05e-12)
    with pytest.raises(MeasureError):
        complementary_skew(TIME, true, np.zeros_like(TIME), 0.35)


def test_worst_keeps_sign_in_either_order():
    assert worst([0.5, -2.0, 1.0]) == -2.0
    assert worst([-2.0, 0.5, 3.0]) == 3.0
    assert worst([3.0, -2.0]) == 3.0
    with pytest.raises(MeasureError):
        worst([])
    with pytest.raises(MeasureError):
        worst([1.0, np.nan])


def test_mismatch_reaches_kit_devices():
    from iwadcc.spice import with_mismatch as mismatched

    kit = "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027\nNM15 a b c VDD pmos_rvt L=2e-08 nfin=3 $X=0.341\n+ $Y=0.162\nC1 a 0 1f\n"
    text = mismatched(kit)
    devices = [line for line in text.splitlines() if line.startswith("N")]
    assert len(devices) == 2
    for line in devices:
        assert "$" not in line
        assert line.endswith("delvtrand={agauss(0, vth_sigma, 1)}")
    assert "C1 a 0 1f" in text and "delvtrand" not in text.splitlines()[-1]
