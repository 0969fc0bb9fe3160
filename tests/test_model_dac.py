import json
import math

import numpy as np
import pytest

from model import dac
from model.loop import KICK_KINDS, CellCurrents, ModelError, Parameters, Plant, RingLaw, change_kind

TREF = 4e-9
MID = 1.5e-3
SPAN = 0.46
LSB = MID * SPAN / 1024


def linear_table():
    return [MID * (1 + SPAN * (code - 512) / 1024) for code in range(1024)]


def kicks(**given):
    table = {kind: (0.0, 0.0) for kind in KICK_KINDS}
    table.update(given)
    return table


def parameters(bands=None, drift_per_kelvin=1e-4, drift_per_volt=0.5, **options):
    bands = bands or {1: 4.0e9, 0: 4.0e9 * 1.08}
    laws = {band: RingLaw(MID, (math.log(frequency), 0.6, 0.0)) for band, frequency in bands.items()}
    return Parameters("tt", TREF, 16, linear_table(), laws, {0: (0.25, 0.25)}, drift_per_kelvin=drift_per_kelvin,
                      drift_per_volt=drift_per_volt, temperature=25.0, vdd=0.7, **options)


def cells(unit=None, fine=None, base=1e-3):
    return CellCurrents.of(base, fine or [1e-6 * 2 ** bit for bit in range(5)], unit or [32e-6] * 31)


# kinds of change
@pytest.mark.parametrize("old, new, kind", [(0, 1, "toggle"), (1, 0, "toggle"), (1, 2, "fine1"), (3, 4, "fine2"),
                                            (7, 8, "fine3"), (15, 16, "fine4"), (31, 32, "unit"), (543, 544, "unit"),
                                            (511, 512, "middle"), (512, 511, "middle"), (990, 991, "toggle")])
def test_kind_of_a_one_code_change(old, new, kind):
    assert change_kind(old, new) == kind


def test_a_change_of_several_codes_takes_its_highest_line_and_no_change_has_no_kind():
    assert change_kind(500, 504) == "fine3"
    assert change_kind(508, 516) == "middle"
    assert change_kind(600, 600) is None
    with pytest.raises(ModelError):
        change_kind(0, 1024)


# cell currents
def test_cells_sum_to_a_known_table():
    table = cells().table()
    assert table.size == 1024
    assert table == pytest.approx(1e-3 + 1e-6 * np.arange(1024), rel=1e-12)


def test_a_unit_cell_twice_as_strong_shows_at_its_own_carry_alone():
    unit = [32e-6] * 31
    unit[4] = 64e-6
    steps = np.diff(cells(unit=unit).table()) / 1e-6
    # at 159 to 160 the fine cells' 31 LSB leave and unit line 4 comes on
    assert steps[159] == pytest.approx(64 - 31, rel=1e-9)
    assert steps[127] == pytest.approx(1.0) and steps[191] == pytest.approx(1.0) and steps[158] == pytest.approx(1.0)


@pytest.mark.parametrize("base, fine, unit", [(1e-3, [1e-6] * 4, [32e-6] * 31), (1e-3, [1e-6] * 5, [32e-6] * 30),
                                              (-1e-3, [1e-6] * 5, [32e-6] * 31), (1e-3, [0.0] + [1e-6] * 4, [32e-6] * 31),
                                              (1e-3, [1e-6] * 5, [math.nan] * 31), ("x", [1e-6] * 5, [32e-6] * 31),
                                              (None, [1e-6] * 5, [32e-6] * 31)])
def test_garbled_cells_fail(base, fine, unit):
    with pytest.raises(ModelError):
        CellCurrents.of(base, fine, unit)


# effective steps
def test_effective_steps_of_a_known_table_and_known_kicks():
    # toggle kicks of 0.3 and 0.1 of Tref·LSB each way make Q = 0.4 LSB at every even code
    table = 1e-3 + 1e-6 * np.arange(1024)
    above, below, lsb = dac.effective_steps(table, kicks(toggle=(0.3 * TREF * 1e-6, 0.1 * TREF * 1e-6)), TREF)
    assert lsb == pytest.approx(1e-6)
    assert above[0] == pytest.approx(1.4) and below[0] == pytest.approx(0.6)
    assert above[1] == pytest.approx(1.0) and below[1] == pytest.approx(1.0)
    assert above[510] == pytest.approx(1.4) and above[511] == pytest.approx(1.0)


def test_kicks_against_the_step_swap_the_two_halves():
    table = 1e-3 + 1e-6 * np.arange(1024)
    above, below, _ = dac.effective_steps(table, kicks(middle=(-0.5 * TREF * 1e-6, -0.25 * TREF * 1e-6)), TREF)
    assert above[511] == pytest.approx(0.25) and below[511] == pytest.approx(1.75)


def test_step_error_is_the_worst_deviation_and_names_code_and_seed():
    plain = 1e-3 + 1e-6 * np.arange(1024)
    carry = plain.copy()
    carry[64:] += 1.5e-6
    small = plain.copy()
    small[700:] += 0.5e-6
    for tables, seed in (({1: carry, 2: small}, 1), ({1: small, 2: carry}, 2)):
        worst = dac.step_error(tables, None, TREF)
        assert (worst.code, worst.seed) == (63, seed)
        # the table's own LSB grows by 1.5/1023, so the carry reads a little under 2.5 LSB
        assert worst.value == pytest.approx(2.5 / (1 + 1.5 / 1023) - 1, rel=1e-9)
    # every carry into fine bit 2 (codes 3, 11, 19 ...) is off by the kick alone
    worst = dac.step_error({1: plain}, kicks(fine2=(0.2 * TREF * 1e-6, 0.05 * TREF * 1e-6)), TREF)
    assert worst.value == pytest.approx(0.25) and worst.code % 8 == 3


def test_largest_step_only_within_reach_in_both_orders():
    plain = 1e-3 + 1e-6 * np.arange(1024)
    outside = plain.copy()
    outside[100:] += 4e-6
    inside = plain.copy()
    inside[541:] += 1e-6
    reach = {3: [530, 540, 550]}
    for tables, seed in (({1: outside, 2: inside}, 2), ({1: inside, 2: outside}, 1)):
        found = dac.largest_step(tables, None, TREF, reach)
        assert (found.code, found.seed, found.band) == (540, seed, 3)
        assert found.value == pytest.approx(2 / (1 + 1 / 1023), rel=1e-9)
        assert found.current == pytest.approx(2e-6, rel=1e-9)
    # a kick of 0.6 LSB at the toggle beats the static step of 2 at the next step
    found = dac.largest_step({1: plain}, kicks(toggle=(0.4 * TREF * 1e-6, 0.2 * TREF * 1e-6)), TREF,
                             {5: [531, 532]})
    assert (found.code, found.value) == (532, pytest.approx(1.6))
    with pytest.raises(ModelError):
        dac.largest_step({1: plain}, None, TREF, {3: []})
    with pytest.raises(ModelError):
        dac.largest_step({1: plain}, None, TREF, {3: [1023]})
    with pytest.raises(ModelError):
        dac.largest_step({}, None, TREF, reach)


def test_garbled_tables_fail():
    for table in ([1e-3], [1e-3, 1e-3], [2e-3, 1e-3], [1e-3, math.inf], "ab"):
        with pytest.raises(ModelError):
            dac.static_steps(table)


# effective Ceq and the plant
def test_effective_ceq_without_kicks_is_the_static_one():
    model = parameters()
    for code in (511.6, 512.0, 533.62):
        assert model.effective_ceq(code) == model.ceq(int(round(code)))


def test_effective_ceq_folds_the_kick_of_the_toggle_by_the_fraction():
    extra = 0.2 * TREF * LSB
    model = parameters(kicks=kicks(toggle=(extra, extra), fine1=(-extra, 0.0)))
    assert model.effective_ceq(512.25) == pytest.approx(model.ceq(512) / 1.4, rel=1e-9)
    assert model.effective_ceq(512.75) == pytest.approx(model.ceq(513) / 0.6, rel=1e-9)
    # 513 to 514 carries into fine bit 1
    assert model.effective_ceq(513.25) == pytest.approx(model.ceq(513) / 0.8, rel=1e-9)
    reversed_step = parameters(kicks=kicks(toggle=(0.7 * TREF * LSB, 0.7 * TREF * LSB)))
    with pytest.raises(ModelError):
        reversed_step.effective_ceq(512.75)


def test_the_plant_gains_each_changes_kick():
    charge_up, charge_down = 1e-16, -0.5e-16
    kicked = Plant(parameters(kicks=kicks(toggle=(charge_up, charge_down))))
    plain = Plant(parameters())
    codes = [512, 513, 512, 513]
    difference = [kicked.cycle(1, code, pen=False).phase_error - plain.cycle(1, code, pen=False).phase_error
                  for code in codes]
    table = linear_table()
    # a charge through the diode speeds the ring, so fb comes earlier and the error falls
    first = 0.6 * charge_up / table[513]
    assert difference[:2] == [0.0, 0.0]
    assert difference[2] == pytest.approx(-first, rel=1e-3)
    assert difference[3] == pytest.approx(-first - 0.6 * charge_down / table[512], rel=1e-3)


def test_a_plant_with_zero_kicks_runs_as_one_without():
    runs = []
    for options in ({}, {"kicks": kicks()}):
        plant = Plant(parameters(**options), seed=4, jitter=0.5e-12, phase_error=20e-12)
        runs.append([plant.cycle(1, code).phase_error for code in (512, 513, 515, 512, 600, 511)])
    assert runs[0] == runs[1]


# parameter file
def test_kicks_and_cells_round_trip_in_the_parameter_file():
    model = parameters(kicks=kicks(unit=(2e-16, -1e-16)), cells={1: cells(), 2: cells(base=1.1e-3)})
    loaded = Parameters.from_json(model.to_json("a test"))
    assert loaded.kicks == model.kicks and loaded.cells == model.cells
    assert loaded.drift_per_volt == 0.5 and (loaded.temperature, loaded.vdd) == (25.0, 0.7)
    assert loaded.notes == []


def test_a_file_that_predates_the_kicks_loads_without_them_and_says_so():
    body = json.loads(parameters().to_json("a test"))
    for name in ("drift_per_volt", "temperature", "vdd"):
        del body[name]
    body["fitted"] = {"temperature": 105, "vdd": 0.665}
    loaded = Parameters.from_json(json.dumps(body))
    assert loaded.kicks is None and loaded.cells is None and loaded.drift_per_volt is None
    assert (loaded.temperature, loaded.vdd) == (105.0, 0.665)
    assert any("dac_kicks" in note for note in loaded.notes) and any("dac_cells" in note for note in loaded.notes)


@pytest.mark.parametrize("change", [
    {"dac_kicks": {kind: {"up": 1e-16, "down": 0.0} for kind in KICK_KINDS if kind != "unit"}},
    {"dac_kicks": {kind: {"up": 1e-16, "down": 0.0} for kind in KICK_KINDS} | {"carry9": {"up": 0, "down": 0}}},
    {"dac_kicks": {kind: {"up": "large", "down": 0.0} for kind in KICK_KINDS}},
    {"dac_kicks": {kind: {"up": 1e-16} for kind in KICK_KINDS}},
    {"dac_kicks": None},
    {"dac_kicks": [1e-16, 0.0]},
    {"dac_cells": {"1": {"base": 1e-3, "fine": [1e-6] * 5}}},
    {"dac_cells": {"1": {"base": 1e-3, "fine": [1e-6] * 5, "unit": [32e-6] * 30}}},
    {"dac_cells": {}},
    {"dac_cells": {"one": {"base": 1e-3, "fine": [1e-6] * 5, "unit": [32e-6] * 31}}},
    {"drift_per_volt": "steep"},
])
def test_garbled_kicks_or_cells_fail(change):
    body = json.loads(parameters().to_json("a test")) | change
    with pytest.raises(ModelError):
        Parameters.from_json(json.dumps(body))


# the lock code's reach
def lock_code(frequency, shift):
    """Code of the linear table at which a ring of 0.6 power law at f(MID) = frequency runs at 4 GHz·exp(-shift)."""
    current = MID * (4e9 * math.exp(-shift) / frequency) ** (1 / 0.6)
    return 512 + (current / MID - 1) * 1024 / SPAN


def test_reach_of_a_known_drift_law():
    # -20 to 105 C from 25 C at 1e-4 a kelvin, and 0.665 to 0.735 V from 0.7 V at 0.5 a volt
    model = parameters()
    reach = dac.lock_reach(model)
    low, high = -45e-4 - 0.0175, 80e-4 + 0.0175
    assert reach.drift == pytest.approx((low, high), rel=1e-9)
    assert list(reach.bands) == [1]
    assert reach.bands[1] == pytest.approx((lock_code(4e9, high), lock_code(4e9, low)), abs=1e-3)
    assert reach.notes == ()
    steps = reach.steps(0, 1023)[1]
    assert steps[0] == math.floor(lock_code(4e9, high)) and steps[-1] == math.floor(lock_code(4e9, low))


def test_reach_with_a_target_near_a_band_boundary_holds_both_bands():
    model = parameters(bands={1: 4.0e9 / 1.03, 0: 4.0e9 / 1.03 * 1.08})
    reach = dac.lock_reach(model)
    assert sorted(reach.bands) == [0, 1]
    assert reach.bands[0][0] < 512 < reach.bands[1][0]


def test_reach_without_supply_drift_follows_temperature_and_says_so():
    reach = dac.lock_reach(parameters(drift_per_volt=None))
    assert reach.drift == pytest.approx((-45e-4, 80e-4), rel=1e-9)
    assert reach.notes and "temperature alone" in reach.notes[0]


def test_reach_of_a_falling_ring_has_its_sign():
    # a ring that slows when it warms reaches higher codes when hot
    reach = dac.lock_reach(parameters(drift_per_kelvin=-1e-4, drift_per_volt=0.0))
    assert reach.drift == pytest.approx((-80e-4, 45e-4), rel=1e-9)
    assert reach.bands[1] == pytest.approx((lock_code(4e9, 45e-4), lock_code(4e9, -80e-4)), abs=1e-3)


def test_reach_needs_the_drift_and_the_corners_conditions():
    with pytest.raises(ModelError):
        dac.lock_reach(parameters(drift_per_kelvin=None))
    model = parameters()
    model.temperature = None
    with pytest.raises(ModelError):
        dac.lock_reach(model)


def test_reach_codes_beyond_the_dac_are_held_at_its_ends():
    reach = dac.lock_reach(parameters(bands={1: 4.0e9 * 0.85}, drift_per_volt=0.0))
    assert reach.bands[1][1] == 1023.0
    assert reach.steps(0, 1023)[1][-1] == 1022


def test_seed_tables_take_the_cells_or_the_nominal_table():
    assert list(dac.seed_tables(parameters())) == [0]
    tables = dac.seed_tables(parameters(cells={3: cells(), 1: cells(base=2e-3)}))
    assert list(tables) == [1, 3] and tables[1][0] == pytest.approx(2e-3)
    window = parameters()
    window.ictl, window.first_code = window.ictl[400:600], 400
    with pytest.raises(ModelError):
        dac.seed_tables(window)
