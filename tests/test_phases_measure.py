import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import numpy as np
import pytest

from benchlib import measure
from benches import phases as phases_bench

PERIOD = 250e-12
STEP = 0.25e-12


def clock(time, delay, duty=0.5, edge=10e-12, high=0.7):
    """Trapezoid clock, rising through mid-swing at delay plus whole periods."""
    phase = ((time - delay + edge / 2) / PERIOD) % 1.0
    rise = edge / PERIOD
    shape = np.clip(np.minimum(phase / rise, (duty + rise - phase) / rise), 0.0, 1.0)
    return high * shape


def ring_node(time, delay):
    """Ring phase with a slow rise and a fast fall, swinging 0 to 0.5 V, high from delay for half a period."""
    phase = ((time - delay) / PERIOD) % 1.0
    rising = 0.5 * (1 - np.exp(-phase / 0.12))
    top = 0.5 * (1 - np.exp(-0.5 / 0.12))
    falling = top * np.exp(-(phase - 0.5) / 0.05)
    return np.where(phase < 0.5, rising, falling)


def pair_crossing():
    """Time from the start of a ring node's rise to where it meets its complement, by bisection."""
    time = np.array([0.0, 0.5 * PERIOD])
    for _ in range(60):
        middle = time.mean()
        above = ring_node(middle, 0.0) > ring_node(middle, PERIOD / 2)
        time[int(above)] = middle
    return time.mean()


CROSSING = pair_crossing()


def test_pair_crossing_is_where_the_halves_meet():
    time = np.arange(0, 2e-9, STEP)
    delay = 37e-12
    plus = ring_node(time, delay)
    minus = ring_node(time, delay + PERIOD / 2)
    upward = phases_bench.crossings(time, plus, minus)
    downward = phases_bench.crossings(time, plus, minus, rising=False)
    assert upward[2] - 2 * PERIOD - delay == pytest.approx(CROSSING, abs=0.05e-12)
    assert np.diff(upward) == pytest.approx(np.full(upward.size - 1, PERIOD), abs=0.05e-12)
    assert (downward[2] - upward[2]) % PERIOD == pytest.approx(PERIOD / 2, abs=0.05e-12)
    # an inverter's threshold on one node lands far from the pair's crossing
    single = measure.edges(time, plus, 0.35)
    assert single[2] - upward[2] > 10e-12
    swapped = phases_bench.crossings(time, minus, plus)
    assert (swapped[2] - upward[2]) % PERIOD == pytest.approx(PERIOD / 2, abs=0.05e-12)


def test_crossing_of_unequal_pair_fails():
    with pytest.raises(measure.MeasurementError):
        phases_bench.crossings(np.arange(10.0), np.zeros(10), np.zeros(9))


def test_delays_from_causes():
    causes = np.array([0.0, 250e-12, 500e-12])
    effects = np.array([-10e-12, 30e-12, 280e-12, 531e-12])
    assert phases_bench.delays(causes, effects, PERIOD) == pytest.approx([30e-12, 30e-12, 31e-12])
    # the latest cause counts
    assert phases_bench.delays(np.array([0.0, 100e-12]), np.array([130e-12]), PERIOD) == pytest.approx([30e-12])


def test_delay_of_a_missing_edge_fails():
    with pytest.raises(measure.MeasurementError):
        phases_bench.delays(np.array([0.0]), np.array([30e-12, 280e-12]), PERIOD)
    with pytest.raises(measure.MeasurementError):
        phases_bench.delays(np.array([]), np.array([30e-12]), PERIOD)


def test_duty_after_start():
    time = np.arange(0, 3e-9, STEP)
    voltage = clock(time, 20e-12, duty=0.47)
    assert phases_bench.duty_after(time, voltage, 0.35, 1e-9) == pytest.approx(0.47, abs=1e-3)
    assert phases_bench.duty_after(time, 0.7 - voltage, 0.35, 1e-9) == pytest.approx(0.53, abs=1e-3)
    with pytest.raises(measure.MeasurementError):
        phases_bench.duty_after(time, voltage, 0.35, 3e-9)


def eight_phases(offsets=None):
    offsets = np.zeros(8) if offsets is None else np.asarray(offsets)
    cycles = np.arange(12) * PERIOD
    return [cycles + phase * PERIOD / 8 + offsets[phase] for phase in range(8)]


def test_spacing_errors_of_known_phases():
    assert phases_bench.spacing_errors(eight_phases(), PERIOD) == pytest.approx(np.zeros(8), abs=1e-16)
    offsets = np.zeros(8)
    offsets[3] = 2e-12
    errors = phases_bench.spacing_errors(eight_phases(offsets), PERIOD)
    expected = np.zeros(8)
    expected[2], expected[3] = 2e-12, -2e-12
    assert errors == pytest.approx(expected, abs=1e-16)
    # the last phase is followed by the first of the next cycle
    offsets = np.zeros(8)
    offsets[0] = -1.5e-12
    errors = phases_bench.spacing_errors(eight_phases(offsets), PERIOD)
    assert errors[7] == pytest.approx(-1.5e-12, abs=1e-16)
    assert errors[0] == pytest.approx(1.5e-12, abs=1e-16)


def test_spacing_of_phases_out_of_order():
    errors = phases_bench.spacing_errors(eight_phases()[::-1], PERIOD)
    assert errors == pytest.approx(np.full(8, 0.75 * PERIOD), abs=1e-16)
    order = [0, 1, 2, 4, 3, 5, 6, 7]
    errors = phases_bench.spacing_errors([eight_phases()[phase] for phase in order], PERIOD)
    assert errors[2] == pytest.approx(PERIOD / 8)
    assert errors[3] == pytest.approx(0.75 * PERIOD)


def test_spacing_with_missing_phases_fails():
    with pytest.raises(measure.MeasurementError):
        phases_bench.spacing_errors(eight_phases()[:7], PERIOD)
    short = eight_phases()
    short[5] = short[5][:1]
    with pytest.raises(measure.MeasurementError):
        phases_bench.spacing_errors(short, PERIOD)
    with pytest.raises(measure.MeasurementError):
        phases_bench.spacing_errors(eight_phases(), float("nan"))


def test_worst_in_both_orders():
    assert phases_bench.worst([0.5, -2.0]) == -2.0
    assert phases_bench.worst([-2.0, 0.5]) == -2.0
    assert phases_bench.worst([2.0, -0.5]) == 2.0
    assert phases_bench.worst([-0.5, 2.0]) == 2.0
    with pytest.raises(measure.MeasurementError):
        phases_bench.worst([])
    with pytest.raises(measure.MeasurementError):
        phases_bench.worst([1.0, float("nan")])


def test_power_sign_and_window():
    time = np.arange(0, 1e-9, 1e-12)
    drawn = np.where(time < 0.5e-9, -1e-3, -3e-3)
    assert phases_bench.mean_power(time, drawn, 0.7, 0.6e-9, 0.9e-9) == pytest.approx(2.1e-3, rel=1e-3)
    assert phases_bench.mean_power(time, drawn, 0.7, 0.1e-9, 0.4e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert phases_bench.mean_power(time, -drawn, 0.7, 0.1e-9, 0.4e-9) == pytest.approx(-0.7e-3, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        phases_bench.mean_power(time, drawn, 0.7, 0.5e-9, 2e-9)


def ring_run(delays, duty=0.5, spacing=None):
    """A run as the ring deck saves it: nodes, outputs a fixed delay after their pair's crossing, supplies."""
    time = np.arange(0, 3e-9, STEP)
    spacing = np.zeros(8) if spacing is None else np.asarray(spacing)
    starts = [phase * PERIOD / 8 + spacing[phase] for phase in range(8)]
    duty = np.broadcast_to(duty, 8)
    data = {"time": time}
    for phase in range(8):
        data[f"v(ph{phase})"] = ring_node(time, starts[phase])
        data[f"v(out{phase})"] = clock(time, starts[phase] + CROSSING + delays[phase], duty=duty[phase])
    data["i(vbuf)"] = np.full(time.size, -1.4e-3)
    data["i(vdiv)"] = np.full(time.size, -0.3e-3)
    data["i(vring)"] = np.full(time.size, -2e-3)
    return data


def test_ring_figures_of_a_known_run():
    delays = np.full(8, 33e-12)
    delays[5] = 34e-12
    figures = phases_bench.ring_figures(ring_run(delays, duty=0.49), 0.7, 1e-9)
    assert figures["frequency_ghz"] == pytest.approx(4.0, abs=1e-3)
    assert figures["duty_min_pct"] == pytest.approx(49.0, abs=0.1)
    assert figures["duty_max_pct"] == pytest.approx(49.0, abs=0.1)
    assert figures["spacing_error_ps"] == pytest.approx(1.0, abs=0.02)
    assert figures["ring_spacing_error_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["buffer_delay_ps"] == pytest.approx(33.125, abs=0.02)
    assert figures["buffer_delay_spread_ps"] == pytest.approx(1.0, abs=0.02)
    assert figures["phase_buf_power_mw"] == pytest.approx(0.98, rel=1e-3)


def test_ring_figures_separate_ring_and_buffer():
    spacing = np.zeros(8)
    spacing[2] = spacing[6] = -1.5e-12
    figures = phases_bench.ring_figures(ring_run(np.full(8, 33e-12), spacing=spacing), 0.7, 1e-9)
    assert figures["ring_spacing_error_ps"] == pytest.approx(1.5, abs=0.02)
    assert figures["spacing_error_ps"] == pytest.approx(1.5, abs=0.02)
    assert figures["buffer_delay_spread_ps"] == pytest.approx(0.0, abs=0.02)


def test_ring_duty_extremes_in_both_orders():
    for low, high in ((3, 6), (6, 3)):
        duty = np.full(8, 0.5)
        duty[low], duty[high] = 0.485, 0.515
        figures = phases_bench.ring_figures(ring_run(np.full(8, 33e-12), duty=duty), 0.7, 1e-9)
        assert figures["duty_min_pct"] == pytest.approx(48.5, abs=0.1)
        assert figures["duty_max_pct"] == pytest.approx(51.5, abs=0.1)


def test_ring_figures_with_a_missing_or_garbled_vector_fail():
    data = ring_run(np.full(8, 33e-12))
    del data["v(out6)"]
    with pytest.raises(measure.MeasurementError):
        phases_bench.ring_figures(data, 0.7, 1e-9)
    data = ring_run(np.full(8, 33e-12))
    data["v(ph3)"][6000] = np.nan
    with pytest.raises(measure.MeasurementError):
        phases_bench.ring_figures(data, 0.7, 1e-9)
