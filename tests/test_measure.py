import numpy as np
import pytest

from benchlib import measure, rawfile


def square(frequency, duty=0.5, delay=0.0, stop=20e-9, step=0.5e-12, low=0.0, high=0.7, edge=20e-12):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    period = 1 / frequency
    rise = edge / period
    high_share = duty
    voltage = np.where(phase < rise, phase / rise,
                       np.where(phase < high_share, 1.0,
                                np.where(phase < high_share + rise, 1 - (phase - high_share) / rise, 0.0)))
    return time, low + (high - low) * voltage


def test_edges_of_a_known_clock():
    time, voltage = square(1e9, delay=100e-12)
    rising = measure.edges(time, voltage, 0.35)
    assert rising[0] == pytest.approx(110e-12, abs=0.2e-12)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, 1e-9), abs=0.1e-12)
    falling = measure.edges(time, voltage, 0.35, rising=False)
    assert falling[0] == pytest.approx(610e-12, abs=0.2e-12)


def test_frequency_and_duty():
    time, voltage = square(4e9, duty=0.3)
    assert measure.frequency(time, voltage, 0.35) == pytest.approx(4e9, rel=1e-4)
    assert measure.duty(time, voltage, 0.35) == pytest.approx(0.3, abs=2e-3)
    assert measure.duty(time, 0.7 - voltage, 0.35) == pytest.approx(0.7, abs=2e-3)


def test_phase_error_sign_and_size():
    reference = np.arange(10) * 4e-9 + 1e-9
    lagging = reference + 60e-12
    pairs = measure.phase_errors(reference, lagging)
    assert pairs[:, 1] == pytest.approx(np.full(10, 60e-12))
    leading = reference - 25e-12
    assert measure.phase_errors(reference, leading)[:, 1] == pytest.approx(np.full(10, -25e-12))


def test_phase_error_drops_unmatched_edges():
    reference = np.arange(6) * 4e-9
    feedback = np.array([10e-12, 8.01e-9, 15e-9])
    pairs = measure.phase_errors(reference, feedback)
    assert pairs[:, 0] == pytest.approx([0.0, 8e-9, 16e-9])
    assert pairs[:, 1] == pytest.approx([10e-12, 10e-12, -1e-9])


def test_counts_between_feedback_edges():
    clock = np.arange(200) * 0.25e-9 + 0.01e-9
    feedback = np.arange(5) * 4e-9
    assert list(measure.counts_between(feedback, clock)) == [16, 16, 16, 16]
    feedback = np.array([0.0, 3e-9, 7e-9])
    assert list(measure.counts_between(feedback, clock)) == [12, 16]


def test_lock_verdict():
    errors = np.concatenate([np.linspace(60e-12, 0, 10), np.full(32, 2e-12)])
    counts = np.full(42, 16)
    assert measure.lock_verdict(errors, counts, 16) == 1
    assert measure.lock_verdict(errors, counts, 15) == 0
    errors[-5] = 11e-12
    assert measure.lock_verdict(errors, counts, 16) == 0
    errors[-5] = -11e-12
    assert measure.lock_verdict(errors, counts, 16) == 0
    assert measure.lock_verdict(errors[:20], counts[:20], 16) == 0


def test_settle_cycle():
    errors = np.array([60, 40, 20, 12, 9, -8, 5, 2]) * 1e-12
    assert measure.settle_cycle(errors) == 4
    assert measure.settle_cycle(np.array([1, 20]) * 1e-12) is None


@pytest.mark.parametrize("time, voltage", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
])
def test_garbled_waveforms_fail(time, voltage):
    with pytest.raises(measure.MeasurementError):
        measure.edges(time, voltage, 0.5)


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, np.zeros(100), 0.35)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([1e-9], [1e-9])
    with pytest.raises(measure.MeasurementError):
        measure.counts_between([1e-9], [1e-9])


def test_raw_file_missing_or_cut(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "absent.raw")
    cut = tmp_path / "cut.raw"
    cut.write_bytes(b"Title: x\nPlotname: Transient\nFlags: real\nNo. Variables: 2\nNo. Points: 10\n"
                    b"Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


def test_raw_file_round_trip(tmp_path):
    points = np.array([[0.0, 0.1], [1e-12, 0.2], [2e-12, 0.4]])
    path = tmp_path / "good.raw"
    path.write_bytes(b"Title: x\nPlotname: Transient\nFlags: real\nNo. Variables: 2\nNo. Points: 3\n"
                     b"Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + points.astype("<f8").tobytes())
    data = rawfile.read(path)
    assert data["v(a)"] == pytest.approx([0.1, 0.2, 0.4])
    assert data["time"] == pytest.approx([0.0, 1e-12, 2e-12])
