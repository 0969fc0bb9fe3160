import json
import math
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from model import dac, fit as fit_module
from model.fit import (BenchlibDac, CornerFit, CornerResult, FitError, SegmentedDac, checked_table, corner_text,
                       differential_crossings, flip_bracket, law_shape, pulse_width, search_band, segment_period,
                       segmented, segmented_dac, shaped_laws)
from model.loop import KICK_KINDS, ModelError, Parameters, RingLaw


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


# segmented DAC through the dac bench's measurement code
UNIT = 32e-6
FINE = [1e-6 * 2 ** bit for bit in range(5)]


class Source:
    """A measurement source with a known straight DAC, seed 2's unit line 7 strong and a known toggle kick."""

    def __init__(self, table=None, cells=None, kicks=None):
        self.given_table = [1e-3 + 1e-6 * code for code in range(1024)] if table is None else table
        self.given_cells = cells or self.known_cells
        self.given_kicks = kicks or {kind: (0.0, 0.0) for kind in KICK_KINDS} | {"toggle": (0.3e-6 * 4e-9, 0.0)}

    @staticmethod
    def known_cells(seed):
        unit = [UNIT] * 31
        if seed == 2:
            unit[7] = UNIT + 2.5e-6
        return {"base": 1e-3, "fine": list(FINE), "unit": unit}

    def table(self):
        return self.given_table

    def cells(self, seed):
        return self.given_cells(seed)

    def kicks(self):
        return self.given_kicks


def test_a_known_measurement_gives_known_effective_steps_and_a_known_worst():
    measured = segmented_dac(Source(), range(1, 4))
    assert isinstance(measured, SegmentedDac) and sorted(measured.cells) == [1, 2, 3]
    model = corner()
    model.ictl, model.kicks, model.cells = measured.table, measured.kicks, measured.cells
    tables = dac.seed_tables(model)
    # seed 2's carry at 255 to 256 steps 1 + 2.5 LSB in a table whose own LSB is 2.5/1023 larger
    lsb = 1 + 2.5 / 1023
    worst = dac.step_error(tables, model.kicks, model.tref)
    assert (worst.code, worst.seed) == (255, 2)
    assert worst.value == pytest.approx(3.5 / lsb - 1, rel=1e-9)
    # every toggle steps 1 ± 0.3 LSB, so the largest step beside code 300 is 1.3 at 300 to 301
    found = dac.largest_step(tables, model.kicks, model.tref, {3: [299, 300]})
    assert (found.code, found.seed, found.value) == (300, 1, pytest.approx(1.3, rel=1e-9))
    assert dac.largest_step(tables, model.kicks, model.tref, {3: [254, 255]}).value == pytest.approx(3.5 / lsb,
                                                                                                      rel=1e-9)


@pytest.mark.parametrize("source", [
    Source(table=[1e-3] * 512),
    Source(table=[1e-3 - 1e-7 * code for code in range(1024)]),
    Source(table=[1e-3 + 1e-6 * code for code in range(1023)] + [math.nan]),
    Source(table="1 mA"),
    Source(cells=lambda seed: {"base": 1e-3, "fine": FINE}),
    Source(cells=lambda seed: [1e-3, FINE, [UNIT] * 31]),
    Source(cells=lambda seed: {"base": 1e-3, "fine": FINE, "unit": [UNIT] * 31 if seed != 2 else [-UNIT] * 31}),
    Source(kicks={kind: (0.0, 0.0) for kind in KICK_KINDS if kind != "middle"}),
    Source(kicks={kind: (0.0, "x") for kind in KICK_KINDS}),
])
def test_a_missing_or_garbled_measurement_fails(source):
    with pytest.raises(FitError):
        segmented_dac(source, range(1, 4))


def test_the_dacs_cells_need_a_seed():
    with pytest.raises(FitError):
        segmented_dac(Source(), [])
    assert len(checked_table([1e-3 + 1e-6 * code for code in range(1024)])) == 1024


def test_the_segmented_dac_is_told_by_its_ports():
    lines = "\n".join(f"+ {stem}{index}" for stem, count in (("fine", 5), ("unit", 31), ("replica", 5))
                      for index in range(count))
    assert segmented(f".subckt idac vdd vss nbias vctl irep\n{lines}\nm1 a b c d\n.ends\n")
    assert not segmented(".subckt idac vdd vss nbias vctl irep code0 code1 code2\n.ends\n")
    with pytest.raises(FitError):
        segmented(".subckt ring vdd vss vctl\n.ends\n")


def fake_fit(tmp_path):
    return SimpleNamespace(folder=tmp_path, header=".temp 25\n.param vdd=0.7\n", netlist="* blocks\n")


def test_the_dac_measurement_is_called_with_the_fits_corner(tmp_path, monkeypatch):
    calls = []
    module = SimpleNamespace(
        code_table=lambda folder, header, netlist: calls.append(("table", folder, header, netlist)) or [],
        cell_currents=lambda folder, header, netlist, seed: calls.append(("cells", seed)) or {},
        code_kicks=lambda folder, header, netlist: calls.append(("kicks",)) or {})
    monkeypatch.setitem(sys.modules, "benchlib.nokit", module)
    monkeypatch.setattr(fit_module, "DAC_MEASUREMENT", "benchlib.nokit")
    source = BenchlibDac(fake_fit(tmp_path))
    source.table(), source.cells(7), source.kicks()
    assert calls == [("table", tmp_path / "dac", ".temp 25\n.param vdd=0.7\n", "* blocks\n"), ("cells", 7), ("kicks",)]


def test_no_dac_measurement_code_or_a_part_of_it_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit_module, "DAC_MEASUREMENT", "benchlib.nokit")
    with pytest.raises(FitError):
        BenchlibDac(fake_fit(tmp_path))
    monkeypatch.setitem(sys.modules, "benchlib.nokit", SimpleNamespace(code_table=print, cell_currents=print))
    with pytest.raises(FitError):
        BenchlibDac(fake_fit(tmp_path))


def test_supply_drift_from_the_farther_end_of_the_range(monkeypatch):
    corner_fit = object.__new__(CornerFit)
    headers = []

    def sweep_all(plan, name, header=None):
        headers.append(header)
        return [4e9 * 1.02]

    corner_fit.vdd, corner_fit.sweep_all = 0.665, sweep_all
    corner_fit.header = ".temp 105\n.param vdd=0.665\n.param rscale=1.2\n"
    slope, supply = corner_fit.supply_drift_at(0, 512, 4e9)
    assert supply == 0.735 and ".param vdd=0.735\n" in headers[0] and "vdd=0.665" not in headers[0]
    assert slope == pytest.approx(math.log(1.02) / 0.07, rel=1e-9)
    corner_fit.vdd, corner_fit.header = 0.735, ".temp -20\n.param vdd=0.735\n"
    slope, supply = corner_fit.supply_drift_at(0, 512, 4e9)
    assert supply == 0.665 and slope == pytest.approx(-math.log(1.02) / 0.07, rel=1e-9)
    corner_fit.header = ".temp -20\n"
    with pytest.raises(FitError):
        corner_fit.supply_drift_at(0, 512, 4e9)
