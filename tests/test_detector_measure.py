import numpy as np
import pytest

from benchlib import measure
from benches import detector as bench


def trapezoid(start, width, stop=2e-9, step=0.25e-12, edge=10e-12, high=0.7):
    """A pulse whose 50% points lie at start and start + width."""
    time = np.arange(0, stop, step)
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return time, high * (rise - fall)


def test_pulse_start_and_width():
    time, voltage = trapezoid(100e-12, 40e-12)
    start, width = bench.pulse(time, voltage, 0.35, 0)
    assert start == pytest.approx(100e-12, abs=0.05e-12)
    assert width == pytest.approx(40e-12, abs=0.05e-12)
    time, voltage = trapezoid(100e-12, 80e-12)
    assert bench.pulse(time, voltage, 0.35, 0)[1] == pytest.approx(80e-12, abs=0.05e-12)


def test_pulse_after_the_last_edge_fails():
    time, voltage = trapezoid(100e-12, 40e-12)
    with pytest.raises(measure.MeasurementError):
        bench.pulse(time, voltage, 0.35, 200e-12)


def test_first_edge_direction():
    time, voltage = trapezoid(100e-12, 40e-12)
    assert bench.first_edge(time, voltage, 0.35, 0, rising=False) == pytest.approx(140e-12, abs=0.05e-12)
    assert bench.first_edge(time, 0.7 - voltage, 0.35, 0, rising=False) == pytest.approx(100e-12, abs=0.05e-12)


def test_window_mean():
    time = np.linspace(0, 1e-9, 1001)
    assert bench.window_mean(time, np.full(time.size, 3e-6), 0.1e-9, 0.9e-9) == pytest.approx(3e-6)
    assert bench.window_mean(time, time / 1e-9, 0.2e-9, 0.6e-9) == pytest.approx(0.4)


def pump_current(width, amplitude, baseline=0.5e-6, start=1e-9, stop=3e-9, step=0.25e-12, edge=2e-12):
    time = np.arange(0, stop, step)
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return time, baseline + amplitude * (rise - fall)


def test_net_charge_of_a_known_pulse():
    time, current = pump_current(20e-12, 0.36e-3)
    quiet = (0.2e-9, 0.9e-9)
    assert bench.net_charge(time, current, 0.95e-9, 2.5e-9, quiet) == pytest.approx(7.2e-15, abs=0.02e-15)
    time, current = pump_current(40e-12, 0.36e-3)
    assert bench.net_charge(time, current, 0.95e-9, 2.5e-9, quiet) == pytest.approx(14.4e-15, abs=0.02e-15)
    time, current = pump_current(20e-12, -0.36e-3)
    assert bench.net_charge(time, current, 0.95e-9, 2.5e-9, quiet) == pytest.approx(-7.2e-15, abs=0.02e-15)


def test_net_charge_rejects_bad_windows_and_data():
    time, current = pump_current(20e-12, 0.36e-3)
    with pytest.raises(measure.MeasurementError):
        bench.net_charge(time, current, 0.95e-9, 3.5e-9, (0.2e-9, 0.9e-9))
    with pytest.raises(measure.MeasurementError):
        bench.net_charge(time, current, 2.5e-9, 0.95e-9, (0.2e-9, 0.9e-9))
    current[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        bench.net_charge(time, current, 0.95e-9, 2.5e-9, (0.2e-9, 0.9e-9))
    with pytest.raises(measure.MeasurementError):
        bench.net_charge([], [], 0.95e-9, 2.5e-9, (0.2e-9, 0.9e-9))


def test_logic_level():
    assert bench.logic_level(0.69, 0.7) == 1
    assert bench.logic_level(0.01, 0.7) == 0
    for garbled in (0.35, float("nan")):
        with pytest.raises(measure.MeasurementError):
            bench.logic_level(garbled, 0.7)


def test_flip_point_in_either_order():
    skews = np.array([-3, -2, -1, 0, 1, 2]) * 1e-12
    decisions = [0, 0, 0, 1, 1, 1]
    middle, width = bench.flip_point(skews, decisions)
    assert middle == pytest.approx(-0.5e-12)
    assert width == pytest.approx(1e-12)
    assert bench.flip_point(skews[::-1], decisions[::-1]) == pytest.approx((middle, width))


def test_flip_point_needs_one_rising_change():
    skews = [-2e-12, -1e-12, 0.0, 1e-12]
    for decisions in ([1, 1, 0, 0], [0, 1, 0, 1], [0, 0, 0, 0], [1, 1, 1, 1], [0, 0, 2, 1]):
        with pytest.raises(measure.MeasurementError):
            bench.flip_point(skews, decisions)
    with pytest.raises(measure.MeasurementError):
        bench.flip_point([0.0, 0.0, 1e-12], [0, 1, 1])
    with pytest.raises(measure.MeasurementError):
        bench.flip_point(skews, [0, 1])


def test_zero_crossing():
    skews = np.array([-5, -2.5, 0, 2.5, 5]) * 1e-12
    values = 2 * (skews - 1.5e-12)
    assert bench.zero_crossing(skews, values) == pytest.approx(1.5e-12)
    assert bench.zero_crossing(skews[::-1], values[::-1]) == pytest.approx(1.5e-12)
    assert bench.zero_crossing(skews, -values) == pytest.approx(1.5e-12)
    with pytest.raises(measure.MeasurementError):
        bench.zero_crossing(skews, values + 1)
    with pytest.raises(measure.MeasurementError):
        bench.zero_crossing(skews, [1, -1, 1, -1, 1])
    with pytest.raises(measure.MeasurementError):
        bench.zero_crossing(skews[:2], values)


def test_charge_ratio_keeps_its_order():
    assert bench.charge_ratio(-2e-15, 1e-15) == pytest.approx(2.0)
    assert bench.charge_ratio(1e-15, -2e-15) == pytest.approx(0.5)
    for up, down in ((-2e-15, -1e-15), (0.0, 1e-15), (float("nan"), 1e-15)):
        with pytest.raises(measure.MeasurementError):
            bench.charge_ratio(up, down)


def test_deck_takes_the_corner_and_parameters(tmp_path):
    deck = bench.Bench(tmp_path, "ss").deck(bench.TRANSIENT, skew="5e-12", pcode=7)
    assert "7nm_SS.pm" in deck and "7nm_TT.pm" not in deck
    assert ".param vdd=0.665" in deck
    assert "skew=5e-12 pcode=7" in deck
    assert "../spice/" not in deck
    with pytest.raises(RuntimeError):
        bench.Bench(tmp_path, "tt").deck(bench.TRANSIENT, nonexistent=1)


def test_signed_sizes():
    assert bench.signed([5e-12, 20e-12]) == [-20e-12, -5e-12, 0.0, 5e-12, 20e-12]
