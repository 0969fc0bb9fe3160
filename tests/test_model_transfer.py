import itertools
import math

import numpy as np
import pytest

from model.loop import ModelError, linear_step
from model.transfer import SampledLoop, closed_loop, integral_coefficient, response, stable

FREF = 250e6


def explicit(gp, ki, delay, frequencies):
    """The transfers written out from A(z) = (gp + ki·z^(1-d)/(z - 1))/(z - 1), without scipy."""
    z = np.exp(2j * np.pi * np.asarray(frequencies) / FREF)
    integral = ki * z ** (1 - delay) / (z - 1)
    open_loop = (gp + integral) / (z - 1)
    return {"reference": open_loop / (1 + open_loop), "oscillator": 1 / (1 + open_loop),
            "decision": -integral / ((z - 1) * (1 + open_loop)), "increment": 1 / ((z - 1) * (1 + open_loop))}


def settings():
    """Stable (gp, ki, delay) over the pump codes' gains, the trim's k range and one to three cycles of delay."""
    found = [(gp, ki, delay) for gp, ki, delay in
             itertools.product(np.linspace(0.10, 0.34, 7), (0.0, 3e-5, 2e-4, 1e-3, 3e-3, 8e-3), (1, 2, 3))
             if np.max(np.abs(np.roots(np.polyadd(np.polymul([1, gp - 2, 1 - gp], [1] + [0] * (delay - 1)),
                                                  [ki])))) < 0.999 or ki == 0]
    assert len(found) > 80
    return found


@pytest.mark.parametrize("gp, ki, delay", settings())
def test_every_transfer_matches_its_explicit_form(gp, ki, delay):
    frequencies = np.geomspace(1e3, FREF / 2 * 0.999, 37)
    loop = SampledLoop(gp, ki, FREF, delay)
    for name, expected in explicit(gp, ki, delay, frequencies).items():
        assert getattr(loop, name)(frequencies) == pytest.approx(expected, rel=1e-7, abs=1e-12), name


@pytest.mark.parametrize("gp, ki, delay", settings())
def test_bandwidth_and_peaking_match_a_dense_grid_of_the_explicit_form(gp, ki, delay):
    grid = np.linspace(FREF * 1e-6, FREF / 2, 400001)
    gain = np.abs(explicit(gp, ki, delay, grid)["reference"])
    index = np.nonzero(gain < 1 / math.sqrt(2))[0][0]
    share = (gain[index - 1] - 1 / math.sqrt(2)) / (gain[index - 1] - gain[index])
    expected = grid[index - 1] + share * (grid[index] - grid[index - 1])
    bandwidth, peaking = response(gp, ki, FREF, delay)
    assert bandwidth == pytest.approx(expected, rel=1e-6)
    assert peaking == pytest.approx(20 * math.log10(max(gain.max(), 1.0)), abs=1e-4)
    assert peaking >= 20 * math.log10(max(gain.max(), 1.0)) - 1e-9


def test_poles_are_the_roots_of_the_characteristic_polynomial():
    loop = SampledLoop(0.16, 2e-3, FREF, 2)
    expected = np.roots([1, 0.16 - 2, 1 - 0.16, 2e-3])
    assert np.sort_complex(loop.poles) == pytest.approx(np.sort_complex(expected))
    assert np.sort_complex(loop.system("reference").poles) == pytest.approx(np.sort_complex(expected))


def test_proportional_loop_against_its_closed_form():
    # |gp / (z - 1 + gp)| falls 3 dB where cos(w) = 1 - gp^2 / (2 (1 - gp))
    for gp in (0.12, 0.2, 0.25):
        expected = math.acos(1 - gp * gp / (2 * (1 - gp))) * FREF / (2 * math.pi)
        bandwidth, peaking = response(gp, 0.0, FREF)
        assert bandwidth == pytest.approx(expected, rel=1e-9)
        assert peaking == pytest.approx(0.0, abs=1e-6)
    assert response(0.25, 0.0, FREF)[0] == pytest.approx(11.5e6, rel=0.01)
    assert response(0.125, 0.0, FREF)[0] == pytest.approx(5.2e6, rel=0.03)


def test_closed_loop_against_the_rational_function():
    gp, ki = 0.14, 0.004
    frequencies = np.array([1e6, 5e6, 9e6, 20e6])
    z = np.exp(2j * np.pi * frequencies / FREF)
    expected = np.polyval([gp, ki - gp], z) / np.polyval([1, gp - 2, 1 - gp + ki], z)
    assert closed_loop(gp, ki, frequencies, FREF) == pytest.approx(np.abs(expected), rel=1e-9)


def test_closed_loop_matches_the_per_cycle_loop():
    # the error's z-transform from linear_step is 1 / (1 + A) of an initial error, at one and two cycles of delay
    for delay in (1, 2):
        gp, ki = 0.15, 0.006
        errors = linear_step(gp, ki, 4000, delay=delay)
        frequencies = np.array([2e6, 7e6])
        z = np.exp(2j * np.pi * frequencies / FREF)
        transform = np.array([np.sum(errors * value ** -np.arange(errors.size)) for value in z])
        loop = SampledLoop(gp, ki, FREF, delay)
        assert np.abs(transform) == pytest.approx(np.abs(z / (z - 1) * loop.oscillator(frequencies)), rel=1e-6)
    # a second cycle of delay moves the response by more than the tolerance
    assert np.max(np.abs(linear_step(0.15, 0.006, 4000, delay=2) - linear_step(0.15, 0.006, 4000))) > 0.01
    assert response(0.15, 0.004, FREF, 2)[0] != pytest.approx(response(0.15, 0.004, FREF)[0], rel=1e-3)


def test_integral_path_adds_bandwidth_and_peaking_in_order():
    plain = response(0.14, 0.0, FREF)
    light = response(0.14, 0.002, FREF)
    heavy = response(0.14, 0.02, FREF)
    assert plain[0] < light[0] < heavy[0]
    assert plain[1] < light[1] < heavy[1]
    assert heavy[1] > 2.0


def test_unstable_or_out_of_range_loops_fail():
    assert stable(0.14, 0.002) and not stable(0.14, 0.5) and not stable(2.5, 0.0)
    for gp, ki, delay in ((0.14, 0.5, 1), (2.5, 0.0, 1), (0.0, 0.0, 1), (0.14, -1e-3, 1), (0.14, 1e-3, 0),
                          (0.14, 1e-3, 1.5)):
        with pytest.raises(ModelError):
            SampledLoop(gp, ki, FREF, delay)
    with pytest.raises(ModelError):
        response(0.14, 0.5, FREF)
    loop = SampledLoop(0.14, 1e-3, FREF)
    for outside in ([0.0], [-1e6], [FREF * 0.6]):
        with pytest.raises(ModelError):
            loop.reference(outside)
    with pytest.raises(ModelError):
        loop.system("nokit")


def test_integral_coefficient_of_the_bang_bang_path():
    value = integral_coefficient(-7, 0.6, 2200, 1.5e-12, 4e-9)
    assert value == pytest.approx(4e-9 * 0.6 * 2 ** -7 * math.sqrt(2 / math.pi) / (2200 * 1.5e-12))
    assert integral_coefficient(-6, 0.6, 2200, 1.5e-12, 4e-9) == pytest.approx(2 * value)
    with pytest.raises(ModelError):
        integral_coefficient(-7, 0.6, 2200, 0.0, 4e-9)
