import numpy as np
import pytest

from benchlib import measure
from benches import glitch

STEP = 0.25e-12


def clock(time, period, duty=0.5, delay=0.0, edge=10e-12, high=0.7):
    phase = ((time - delay + edge / 2) / period) % 1.0
    rise = edge / period
    return high * np.clip(np.minimum(phase / rise, (duty + rise - phase) / rise), 0.0, 1.0)


def outputs(period=400e-12, glitch_at=None, glitch_width=40e-12, on=3, stop=3e-9):
    """Eight phase outputs, and on one of them a low dip of glitch_width in a high pulse."""
    time = np.arange(0, stop, STEP)
    data = {"time": time}
    for phase in range(8):
        voltage = clock(time, period, delay=phase * period / 8)
        if glitch_at is not None and phase == on:
            voltage = np.where((time >= glitch_at) & (time < glitch_at + glitch_width), 0.0, voltage)
        data[f"v(out{phase})"] = voltage
    return data


def test_pulse_widths_of_a_known_clock():
    time = np.arange(0, 2e-9, STEP)
    begins, widths, high = glitch.pulses(time, clock(time, 250e-12, duty=0.4), 0.35)
    assert widths[high] == pytest.approx(np.full(np.count_nonzero(high), 100e-12), abs=0.1e-12)
    assert widths[~high] == pytest.approx(np.full(np.count_nonzero(~high), 150e-12), abs=0.1e-12)
    assert np.all(np.diff(begins) > 0)


def test_shortest_pulse_of_clean_phases_is_half_a_period():
    width, _, _, _ = glitch.shortest_pulse(outputs(period=250e-12), 0.7, 0.2e-9)
    assert width == pytest.approx(125e-12, abs=0.2e-12)


def test_a_glitch_is_found_on_its_phase_and_level():
    # a 40 ps dip 60 ps into a 200 ps high pulse of out3, which rises at 3/8 of a period
    start = 1.2e-9 + 3 * 400e-12 / 8 + 60e-12
    width, phase, begin, high = glitch.shortest_pulse(outputs(glitch_at=start), 0.7, 0.2e-9)
    assert phase == 3
    assert high is False
    assert width == pytest.approx(40e-12, abs=0.5e-12)
    assert begin == pytest.approx(start, abs=0.5e-12)


def test_the_shorter_of_two_glitches_wins_in_either_order():
    for first, second in ((30e-12, 45e-12), (45e-12, 30e-12)):
        data = outputs(glitch_at=1.2e-9 + 2 * 400e-12 / 8 + 60e-12, glitch_width=first, on=2)
        other = outputs(glitch_at=1.6e-9 + 6 * 400e-12 / 8 + 60e-12, glitch_width=second, on=6)
        data["v(out6)"] = other["v(out6)"]
        width, phase, _, _ = glitch.shortest_pulse(data, 0.7, 0.2e-9)
        assert width == pytest.approx(min(first, second), abs=0.5e-12)
        assert phase == (2 if first < second else 6)


def test_a_stalled_or_missing_output_fails():
    data = outputs()
    data["v(out5)"] = np.where(data["time"] > 1.5e-9, 0.7, data["v(out5)"])
    with pytest.raises(measure.MeasurementError):
        glitch.shortest_pulse(data, 0.7, 0.2e-9)
    data = outputs()
    del data["v(out7)"]
    with pytest.raises(measure.MeasurementError):
        glitch.shortest_pulse(data, 0.7, 0.2e-9)
    data = outputs()
    data["v(out1)"] = np.full(data["time"].size, 0.0)
    with pytest.raises(measure.MeasurementError):
        glitch.shortest_pulse(data, 0.7, 0.2e-9)


def test_walk_moves_one_band_at_a_time_and_reloads_the_dac():
    steps = glitch.schedule(8, 3, 1024)
    bands = [band for _, band, _ in steps]
    assert bands[0] == 8 and bands[-1] == 8 and min(bands) == 3
    assert all(abs(b - a) <= 1 for a, b in zip(bands, bands[1:]))
    for (_, before, _), (_, after, code) in zip(steps, steps[1:]):
        if after != before:
            assert code == 512
    codes = [code for _, _, code in steps]
    assert codes[0] == 256 and codes[-1] == 256 and 768 in codes
    times = [time for time, _, _ in steps]
    assert times[0] == 0 and times[1] == glitch.SETTLE
    assert np.diff(times[1:]) == pytest.approx(np.full(len(times) - 2, glitch.STEP))


def test_up_pulse_starts_as_the_walk_reaches_the_fastest_band():
    steps = glitch.schedule(8, 3, 1024)
    top = glitch.top_time(steps)
    assert top == pytest.approx(glitch.SETTLE + 4 * glitch.STEP)
    windows = glitch.pump_windows(steps)
    assert any(on == pytest.approx(top) for on, _ in windows["up"])
    every = sorted(windows["up"] + windows["dn"])
    assert every[0][0] <= glitch.SETTLE
    for on, off in every:
        assert off - on == pytest.approx(glitch.REFERENCE)
    # up and dn alternate, one reference cycle each
    assert all(b[0] == pytest.approx(a[1]) for a, b in zip(every, every[1:]))
    labels = ["up" if window in windows["up"] else "dn" for window in every]
    assert all(a != b for a, b in zip(labels, labels[1:]))
    assert every[-1][0] < glitch.stop_time(steps)


def test_bit_source_changes_only_where_the_bit_does():
    steps = [(0.0, 8, 256), (1e-9, 7, 512), (2e-9, 6, 512)]
    lines = glitch.bit_source("band0", steps, lambda step: step[1] & 1)
    assert lines[0] == "vband0 band0_source 0 pwl(0 {0*vdd} 1.000000e-09 {0*vdd} 1.025000e-09 {1*vdd} " \
                       "2.000000e-09 {1*vdd} 2.025000e-09 {0*vdd})"
    assert lines[1] == f"rband0 band0_source band0 {glitch.SOURCE_OHMS}"
    lines = glitch.bit_source("band3", steps, lambda step: (step[1] >> 3) & 1)
    assert lines[0] == "vband3 band3_source 0 pwl(0 {1*vdd} 1.000000e-09 {1*vdd} 1.025000e-09 {0*vdd})"
    lines = glitch.bit_source("band1", steps, lambda step: (step[1] >> 1) & 1)
    assert lines[0] == "vband1 band1_source 0 pwl(0 {0*vdd} 1.000000e-09 {0*vdd} 1.025000e-09 {1*vdd})"


class ModelRing:
    """Period linear in the band, 200 ps at band 0 and 16 ps a band, frequency as the current to the 0.6."""

    def __init__(self):
        self.blocks = type("Blocks", (), {"bands": 16, "codes": 1024})()
        self.runs = []

    def frequency(self, band, code, expected):
        self.runs.append((band, code))
        return 1 / (200e-12 + 16e-12 * band) * ((1 + 0.4 * (code - 512) / 1024) ** 0.6)


def test_walk_bands_are_those_nearest_the_two_frequencies():
    ring = ModelRing()
    low, high = glitch.walk_bands(ring)
    assert (low, high) == (8, 3)
    assert all(code == 512 for _, code in ring.runs)
    assert len(ring.runs) <= 4


def test_walk_past_the_slowest_band_ends_on_it():
    ring = ModelRing()
    # the slowest band runs at 3.125 GHz at mid-code
    ring.frequency = lambda band, code, expected: 1 / (200e-12 + 8e-12 * band)
    assert glitch.walk_bands(ring) == (15, 6)


def test_walk_bands_out_of_reach_fail():
    ring = ModelRing()
    ring.frequency = lambda band, code, expected: 1 / (400e-12 + 16e-12 * band)
    with pytest.raises(glitch.GlitchError):
        glitch.walk_bands(ring)
