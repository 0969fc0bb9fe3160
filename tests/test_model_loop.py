import json
import math

import numpy as np
import pytest

from model import IntegralPath, ModelError, Parameters, Plant, RingLaw, linear_step, step_response

TREF = 4e-9


def parameters(beta=0.233, gamma=0.6, span=0.228, offset=None):
    ictl = [1.5e-3 * (1 + span * (code - 512) / 1024) for code in range(1024)]
    law = RingLaw(1.5e-3, (math.log(4.0e9), gamma, 0.0))
    return Parameters("tt", TREF, 16, ictl, {3: law}, {0: (beta, beta)}, bb_offset=offset)


# linear loop
def test_pure_proportional_step_is_a_power():
    errors = linear_step(0.25, 0.0, 8)
    assert errors == pytest.approx(0.75 ** np.arange(9))


# ring law and tables
def test_ring_law_through_three_points():
    currents = np.array([1.3e-3, 1.5e-3, 1.7e-3])
    frequencies = 4e9 * (currents / 1.5e-3) ** 0.6 * (1 + 0.1 * np.log(currents / 1.5e-3) ** 2)
    law = RingLaw.fit(currents, frequencies)
    for current, frequency in zip(currents, frequencies):
        assert law.frequency(current) == pytest.approx(frequency, rel=1e-9)
    assert law.gamma(1.5e-3) == pytest.approx(0.6, abs=0.01)


def test_ring_law_refuses_bad_points():
    with pytest.raises(ModelError):
        RingLaw.fit([1e-3], [4e9])
    with pytest.raises(ModelError):
        RingLaw.fit([1e-3, 1e-3], [4e9, 4.1e9])
    with pytest.raises(ModelError):
        RingLaw.fit([1e-3, -1e-3], [4e9, 4.1e9])


def test_lock_code_gamma_and_ceq():
    model = parameters()
    code = model.lock_code(3)
    assert code == pytest.approx(512, abs=1e-6)
    assert model.gamma(3, 512) == pytest.approx(0.6)
    assert model.ceq(512) == pytest.approx(1024 / 0.228, rel=1e-6)
    lagging, leading = model.gp(3, 512, 0)
    assert lagging == pytest.approx(1.233 ** 0.6 - 1)
    assert leading == pytest.approx(1 - 0.767 ** 0.6)


def test_missing_band_code_or_pump_code_fails():
    model = parameters()
    with pytest.raises(ModelError):
        model.frequency(4, 512)
    with pytest.raises(ModelError):
        model.current(1024)
    window = Parameters("tt", TREF, 16, model.ictl[400:600], model.rings, model.pump, first_code=400)
    assert window.current(450) == model.current(450)
    with pytest.raises(ModelError):
        window.current(399)
    with pytest.raises(ModelError):
        model.betas(7)


# plant
def run_plant(plant, cycles, code=512, pen=True, ratio=None):
    return [plant.cycle(3, code, 0, pen, ratio) for _ in range(cycles)]


def test_small_kicks_decay_as_one_less_gp():
    beta = 0.01
    for start in (50e-12, -50e-12):
        plant = Plant(parameters(beta=beta), phase_error=start)
        errors = np.array([result.phase_error for result in run_plant(plant, 6)])
        assert errors / start == pytest.approx((1 - 0.6 * beta) ** np.arange(6), rel=2e-3)


def test_lagging_and_leading_edges_give_their_own_decision():
    assert Plant(parameters(), phase_error=30e-12).cycle(3, 512).bb == 1
    assert Plant(parameters(), phase_error=-30e-12).cycle(3, 512).bb == 0
    assert Plant(parameters(offset=40e-12), phase_error=30e-12).cycle(3, 512).bb == 0


def test_fast_ring_gains_edges_and_leads():
    model = parameters()
    plant = Plant(model)
    code = 600
    results = run_plant(plant, 20, code=code, pen=False)
    errors = [result.phase_error for result in results]
    assert errors[1] < errors[0] < 1e-15
    drift = 16 / model.frequency(3, code) - TREF
    assert errors[1] - errors[0] == pytest.approx(drift, rel=1e-9)
    ring_cycles = 20 * TREF * model.frequency(3, code)
    assert sum(result.fb_edges for result in results) == 1 + math.floor(ring_cycles / 16)


def test_ratio_change_waits_for_the_terminal_count():
    plant = Plant(parameters(), phase_error=1.5e-9)
    counts = [plant.cycle(3, 512, pen=False, ratio=12).fb_edges for _ in range(7)]
    assert counts[:3] == [1, 2, 1]
    assert sum(counts) == 9


def test_forced_slip_adds_one_edge():
    plant = Plant(parameters())
    before = [plant.cycle(3, 512).fb_edges for _ in range(3)]
    plant.slip()
    after = plant.cycle(3, 512)
    assert before == [1, 1, 1]
    assert after.fb_edges == 2
    assert abs(after.phase_error) < 1e-15


def test_jitter_is_seeded_and_sized():
    def increments(seed):
        plant = Plant(parameters(), seed=seed, jitter=1e-12)
        errors = np.array([result.phase_error for result in run_plant(plant, 400, pen=False)])
        return np.diff(errors)

    first, again, other = increments(5), increments(5), increments(6)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.std(first) == pytest.approx(1e-12, rel=0.15)


def test_temperature_ramp_needs_the_measured_drift():
    plant = Plant(parameters())
    with pytest.raises(ModelError):
        plant.temperature_ramp(1e4)
    model = parameters()
    model.drift_per_kelvin = 1.7e-3
    plant = Plant(model)
    plant.temperature_ramp(1e4)
    assert plant.drift == pytest.approx(1.7e-3 * 1e4 * TREF)


# integral path
def test_integral_path_holds_then_steps():
    preset = (500 << 12) + 1024
    logic = IntegralPath(preset, k=-3, hold=2)
    for bb in (1, 1, 1, 1, 0):
        logic.posedge()
        logic.negedge(bb)
    assert logic.acc == preset + 3 * 512
    logic.posedge()
    assert logic.acc == preset + 2 * 512


def test_sigma_delta_mean_follows_the_fraction():
    logic = IntegralPath((300 << 12) + 1024, k=-12, hold=1000)
    codes = [logic.posedge() for _ in range(400)]
    assert np.mean(codes) == pytest.approx(300.25, abs=0.01)


def test_gearing_halves_at_each_sign_change():
    logic = IntegralPath(512 << 12, k=-1, k_start=2, hold=1)
    steps = []
    for bb in (1, 1, 1, 0, 0, 1, 1, 0, 1, 0):
        logic.posedge()
        steps.append(logic.k)
        logic.negedge(bb)
    logic.posedge()
    steps.append(logic.k)
    assert steps == [2, 2, 2, 2, 1, 1, 0, 0, -1, -1, -1]


def test_integral_path_pulls_in_a_frequency_offset():
    model = parameters()
    preset = round((model.lock_code(3) - 20) * 4096)
    working = step_response(model, 3, preset, k=-3, cycles=300, phase_error=0.0)
    frozen = step_response(model, 3, preset, k=-12, cycles=300, phase_error=0.0)
    assert np.abs(working["errors"][-32:]).max() < 5e-12
    assert frozen["errors"][-1] > 40e-12


# parameter file
def test_parameter_file_round_trip(tmp_path):
    model = parameters()
    path = tmp_path / "tt.json"
    model.save(path, "python3 -m model.fit --corner tt")
    assert path.read_text().startswith('{\n "generated": "generated by `python3 -m model.fit --corner tt`')
    loaded = Parameters.load(path)
    assert loaded.frequency(3, 700) == pytest.approx(model.frequency(3, 700))
    assert loaded.betas(0) == model.betas(0)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        Parameters.load(tmp_path / "none.json")
    body = json.loads(parameters().to_json("fit"))
    for change in ({"ratio": "sixteen"}, {"first_code": 1020}, {"ictl": [1e-3, -1e-3]}, {"pump": {"0": {"beta_up": 1.5, "beta_dn": 0.2}}}):
        with pytest.raises(ModelError):
            Parameters.from_json(json.dumps(body | change))
    without = dict(body)
    del without["rings"]
    with pytest.raises(ModelError):
        Parameters.from_json(json.dumps(without))
    unmarked = {key: value for key, value in body.items() if key != "generated"}
    with pytest.raises(ModelError):
        Parameters.from_json(json.dumps(unmarked))
    with pytest.raises(ModelError):
        Parameters.from_json('{"generated": "fit", "corner": ')
