import json
import math

import numpy as np
import pytest

from model.fit import (FitError, corner_text, differential_crossings, flip_bracket, law_shape, pulse_width,
                       search_band, segment_period, shaped_laws, CornerResult)
from model.loop import ModelError, Parameters, RingLaw


def ring_phases(time, period):
    """Eight phases of a four-stage differential ring, ph[k] lagging ph[0] by k/8 of a period."""
    return [0.35 + 0.3 * np.sin(2 * np.pi * (time / period - index / 8)) for index in range(8)]


# ring periods
def test_period_of_a_steady_ring():
    time = np.arange(0, 2e-9, 0.5e-12)
    crossings = differential_crossings(time, ring_phases(time, 250e-12))
    assert crossings.size == pytest.approx(2e-9 / 250e-12 * 8, abs=2)
    assert segment_period(crossings, 0.1e-9, 0.5e-9) == pytest.approx(250e-12, rel=1e-4)


def test_each_segment_gets_its_own_period():
    time = np.arange(0, 2e-9, 0.25e-12)
    phase = np.where(time < 1e-9, time / 200e-12, 1e-9 / 200e-12 + (time - 1e-9) / 300e-12)
    phases = [0.35 + 0.3 * np.sin(2 * np.pi * (phase - index / 8)) for index in range(8)]
    crossings = differential_crossings(time, phases)
    assert segment_period(crossings, 0.2e-9, 1e-9) == pytest.approx(200e-12, rel=1e-3)
    assert segment_period(crossings, 1.1e-9, 2e-9) == pytest.approx(300e-12, rel=1e-3)


def test_a_window_under_half_a_period_gives_none():
    time = np.arange(0, 2e-9, 0.5e-12)
    crossings = differential_crossings(time, ring_phases(time, 250e-12))
    assert segment_period(crossings, 0.5e-9, 0.6e-9) is None


def test_a_ring_needs_eight_phases():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(FitError):
        differential_crossings(time, ring_phases(time, 250e-12)[:6])


# band choice and laws
def test_search_band_is_the_fastest_below_66_counts():
    target = 4e9
    middle = [4.6e9, 4.3e9, 4.1e9, 3.9e9, 3.7e9]
    assert search_band(middle, target) == 2
    assert search_band([5e9, 4.9e9], target) == 1


def test_laws_interpolate_the_shape_between_measured_bands():
    current = 1.5e-3
    shapes = {0: (0.55, 0.02), 4: (0.65, -0.02)}
    middle = [5e9, 4.6e9, 4.3e9, 4.0e9, 3.7e9]
    laws = shaped_laws(middle, shapes, current)
    assert laws[2].gamma(current) == pytest.approx(0.60)
    assert laws[2].coefficients[2] == pytest.approx(0.0)
    for band, frequency in enumerate(middle):
        assert laws[band].frequency(current) == pytest.approx(frequency)


def test_law_shape_recovers_a_known_quadratic():
    current = 1.5e-3
    law = RingLaw(current, (math.log(4e9), 0.6, 0.05))
    currents = [1.3e-3, current, 1.7e-3]
    slope, curvature = law_shape(currents, [law.frequency(value) for value in currents], current)
    assert slope == pytest.approx(0.6, abs=1e-9)
    assert curvature == pytest.approx(0.05, abs=1e-7)
    with pytest.raises(FitError):
        law_shape([1e-3, 1e-3, 2e-3], [1e9, 1e9, 2e9], current)


# detectors
def test_flip_bracket_in_both_orders():
    assert flip_bracket([(-1e-12, 0), (0.5e-12, 1), (0.2e-12, 0)]) == (0.2e-12, 0.5e-12)
    assert flip_bracket([(0.5e-12, 1), (0.2e-12, 0), (-1e-12, 0)]) == (0.2e-12, 0.5e-12)
    assert flip_bracket([(-1e-12, 0), (1e-12, 0)]) is None
    with pytest.raises(FitError):
        flip_bracket([(-1e-12, 1), (1e-12, 0)])


def test_pulse_width_of_a_known_pulse():
    time = np.arange(0, 1e-9, 1e-12)
    pulse = np.where((time > 0.3e-9) & (time < 0.335e-9), 0.7, 0.0)
    assert pulse_width(time, pulse, 0.35, 0.1e-9) == pytest.approx(35e-12, abs=2e-12)
    assert pulse_width(time, pulse, 0.35, 0.4e-9) == 0.0
    with pytest.raises(FitError):
        pulse_width(time, np.where(time > 0.5e-9, 0.7, 0.0), 0.35, 0.1e-9)


# parameter file
def corner():
    ictl = [1.3e-3 + 0.35e-6 * code for code in range(1024)]
    laws = {band: RingLaw(ictl[512], (math.log(5e9 / 1.07 ** band), 0.6, 0.0)) for band in range(16)}
    return Parameters("tt", 4e-9, 16, ictl, laws, {code: (0.22 + 0.014 * code, 0.22 + 0.014 * code) for code in range(8)},
                      bb_offset=1.2e-12, drift_per_kelvin=1.4e-3)


def test_corner_file_round_trip():
    text = corner_text(CornerResult(corner(), {"band_bits": 4, "pfd_min_pulse": 34e-12}, 60.0), "make it")
    body = json.loads(text)
    assert next(iter(body)) == "generated" and "make it" in body["generated"]
    assert body["fitted"]["pfd_min_pulse"] == 34e-12
    loaded = Parameters.from_json(text)
    assert loaded.frequency(3, 512) == pytest.approx(5e9 / 1.07 ** 3)
    assert loaded.betas(7) == pytest.approx((0.318, 0.318))


def test_garbled_corner_file_fails():
    text = corner_text(CornerResult(corner(), {}, 0.0), "make it")
    with pytest.raises(ModelError):
        Parameters.from_json(text.replace('"rings"', '"ringz"'))
    with pytest.raises(ModelError):
        Parameters.from_json(text[:len(text) // 2])
