import numpy as np
import pytest

from benches.cells import dcc_detector
from iwadcc import spice
from iwadcc.measure import MeasureError

PERIOD = 160e-12
TIME = np.arange(0, 3e-9, 0.1e-12)


def train(first, width, count, ramp=8e-12):
    """COUNT pulses of WIDTH at vdd/2 every PERIOD from FIRST, on a 1 V swing."""
    value = np.zeros(TIME.shape)
    for start in first + PERIOD * np.arange(count):
        rise = np.clip((TIME - start + ramp / 2) / ramp, 0, 1)
        fall = np.clip((TIME - start - width + ramp / 2) / ramp, 0, 1)
        value = np.maximum(value, rise - fall)
    return value


def test_pin_difference_reads_a_known_width_difference_both_ways():
    even = train(0.3e-9, 82e-12, 10)
    odd = train(0.3e-9 + PERIOD / 2, 78e-12, 10)
    assert dcc_detector.pin_difference(TIME, even, odd, 0.5, PERIOD, 0.0, 2.5e-9) == pytest.approx(0.025, abs=1e-4)
    assert dcc_detector.pin_difference(TIME, odd, even, 0.5, PERIOD, 0.0, 2.5e-9) == pytest.approx(-0.025, abs=1e-4)
    # equal pulses give zero, whichever train starts first
    late = train(0.3e-9 + PERIOD / 2, 82e-12, 10)
    assert dcc_detector.pin_difference(TIME, even, late, 0.5, PERIOD, 0.0, 2.5e-9) == pytest.approx(0, abs=1e-5)


def test_pin_difference_refuses_cut_missing_or_uneven_trains():
    even = train(0.3e-9, 82e-12, 10)
    odd = train(0.3e-9 + PERIOD / 2, 78e-12, 10)
    with pytest.raises(MeasureError):
        dcc_detector.pin_difference(TIME, even, odd, 0.5, PERIOD, 0.0, 0.3e-9 + 9.5 * PERIOD + 40e-12)
    with pytest.raises(MeasureError):
        dcc_detector.pin_difference(TIME, even, np.zeros(TIME.shape), 0.5, PERIOD, 0.0, 2.5e-9)
    with pytest.raises(MeasureError):
        dcc_detector.pin_difference(TIME, even, train(0.3e-9 + PERIOD / 2, 78e-12, 9), 0.5, PERIOD, 0.0, 2.5e-9)
    with pytest.raises(MeasureError):
        dcc_detector.pin_difference(TIME, even, odd, 0.5, 0.0, 0.0, 2.5e-9)
    garbled = odd.copy()
    garbled[5000] = np.nan
    with pytest.raises(MeasureError):
        dcc_detector.pin_difference(TIME, even, garbled, 0.5, PERIOD, 0.0, 2.5e-9)


def test_offset_takes_out_what_the_pins_account_for():
    gain = 7e-3
    # 3 mV split with the even pulses 0.2% of the period wider: 1.6 mV of it is the detector's own
    assert dcc_detector.detector_offset(3e-3, 0.002, gain) == pytest.approx((1.6e-3, 1.6 / 7))
    assert dcc_detector.detector_offset(-3e-3, -0.002, gain) == pytest.approx((-1.6e-3, -1.6 / 7))
    assert dcc_detector.detector_offset(-1e-3, 0.002, gain) == pytest.approx((-2.4e-3, -2.4 / 7))
    for bad in (0.0, -gain, np.nan):
        with pytest.raises(MeasureError):
            dcc_detector.detector_offset(3e-3, 0.002, bad)
    with pytest.raises(MeasureError):
        dcc_detector.detector_offset(np.nan, 0.002, gain)


def test_gain_is_read_against_the_pins_in_either_order():
    low = {"split": -35e-3, "pins": -0.05}
    high = {"split": 36e-3, "pins": 0.05}
    assert dcc_detector.pin_gain(low, high) == pytest.approx(7.1e-3)
    assert dcc_detector.pin_gain(high, low) == pytest.approx(7.1e-3)
    with pytest.raises(MeasureError):
        dcc_detector.pin_gain({"split": 36e-3, "pins": -0.05}, {"split": -35e-3, "pins": 0.05})
    with pytest.raises(MeasureError):
        dcc_detector.pin_gain(low, {"split": 36e-3, "pins": -0.05})
    with pytest.raises(MeasureError):
        dcc_detector.pin_gain(low, {"split": 36e-3})


def test_spread_gives_mean_and_rms_of_the_seeds():
    assert dcc_detector.spread([3e-3, -1e-3]) == pytest.approx((1e-3, np.sqrt(5) * 1e-3))
    assert dcc_detector.spread([-3e-3, 1e-3]) == pytest.approx((-1e-3, np.sqrt(5) * 1e-3))
    for bad in ([], [1e-3], [1e-3, np.nan]):
        with pytest.raises(MeasureError):
            dcc_detector.spread(bad)


def test_mismatch_lands_on_the_detector_alone(tmp_path, monkeypatch):
    netlist = tmp_path / "dcc_detector.spice"
    netlist.write_text(".subckt dcc_detector a b\nNa a b 0 0 nmos_lvt l=20n nfin=2\n.ends\n")
    monkeypatch.setattr(spice, "NETLIST_DIR", tmp_path)
    other = ".subckt dcc_comparator a\nNc a a 0 0 nmos_lvt l=20n nfin=4\n.ends\n"
    deck = f"title\n.option seed=1\n.include {netlist}\n{other}.end\n"
    drawn = dcc_detector.detector_mismatch(deck, 5)
    assert drawn.count("delvtrand") == 1 and ".subckt dcc_detector" in drawn
    # ngspice keeps the first seed it reads
    assert drawn.startswith("title\n.option seed=5\n.option seed=1\n")
    assert other in drawn
    # a copied netlist is drawn on as well; a deck without the detector fails
    assert "delvtrand" in dcc_detector.detector_mismatch(f"title\n{netlist.read_text()}.end\n", 2)
    with pytest.raises(spice.SimulationError):
        dcc_detector.detector_mismatch(f"title\n{other}.end\n", 2)
