import math

import numpy as np
import pytest

from model.loop import ModelError, linear_step
from model.transfer import closed_loop, integral_coefficient, response, stable

FREF = 250e6


def test_proportional_loop_against_its_closed_form():
    # |gp / (z - 1 + gp)| falls 3 dB where cos(w) = 1 - gp^2 / (2 (1 - gp))
    for gp in (0.12, 0.2, 0.25):
        expected = math.acos(1 - gp * gp / (2 * (1 - gp))) * FREF / (2 * math.pi)
        bandwidth, peaking = response(gp, 0.0, FREF)
        assert bandwidth == pytest.approx(expected, rel=1e-3)
        assert peaking == pytest.approx(0.0, abs=1e-6)
    assert response(0.25, 0.0, FREF)[0] == pytest.approx(11.5e6, rel=0.01)


def test_closed_loop_against_the_rational_function():
    gp, ki = 0.14, 0.004
    frequencies = np.array([1e6, 5e6, 9e6, 20e6])
    z = np.exp(2j * np.pi * frequencies / FREF)
    expected = np.polyval([gp, ki - gp], z) / np.polyval([1, gp - 2, 1 - gp + ki], z)
    assert closed_loop(gp, ki, frequencies, FREF) == pytest.approx(np.abs(expected), rel=1e-9)


def test_closed_loop_matches_the_per_cycle_loop():
    # the error's z-transform from linear_step with one cycle of delay is 1 / (1 + A) of an initial error
    gp, ki = 0.15, 0.006
    errors = linear_step(gp, ki, 4000, delay=1)
    frequencies = np.array([2e6, 7e6])
    z = np.exp(2j * np.pi * frequencies / FREF)
    transform = np.array([np.sum(errors * value ** -np.arange(errors.size)) for value in z])
    open_loop = (gp + ki / (z - 1)) / (z - 1)
    assert np.abs(transform) == pytest.approx(np.abs(z / (z - 1) / (1 + open_loop)), rel=1e-6)
    assert np.allclose(closed_loop(gp, ki, frequencies, FREF), np.abs(open_loop / (1 + open_loop)))
    # a second cycle of delay would move the response by more than the tolerance
    later = linear_step(gp, ki, 4000, delay=2)
    assert np.max(np.abs(later - errors)) > 0.01


def test_integral_path_adds_bandwidth_and_peaking_in_order():
    plain = response(0.14, 0.0, FREF)
    light = response(0.14, 0.002, FREF)
    heavy = response(0.14, 0.02, FREF)
    assert plain[0] < light[0] < heavy[0]
    assert plain[1] < light[1] < heavy[1]
    assert heavy[1] > 2.0


def test_unstable_or_out_of_range_loops_fail():
    assert stable(0.14, 0.002) and not stable(0.14, 0.5)
    with pytest.raises(ModelError):
        response(0.14, 0.5, FREF)
    with pytest.raises(ModelError):
        response(2.5, 0.0, FREF)


def test_integral_coefficient_of_the_bang_bang_path():
    value = integral_coefficient(-7, 0.6, 2200, 1.5e-12, 4e-9)
    assert value == pytest.approx(4e-9 * 0.6 * 2 ** -7 * math.sqrt(2 / math.pi) / (2200 * 1.5e-12))
    assert integral_coefficient(-6, 0.6, 2200, 1.5e-12, 4e-9) == pytest.approx(2 * value)
    with pytest.raises(ModelError):
        integral_coefficient(-7, 0.6, 2200, 0.0, 4e-9)
