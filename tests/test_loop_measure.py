import math

import numpy as np
import pytest

from benches import loop
from model import IntegralPath, Parameters, RingLaw, linear_step, step_response
from model.fit import DAC_SUBSTEP, FitError, front_end, numbered, output_stage, stage_lines, subcircuit, whole_codes

TREF = 4e-9


# phase errors of the compared edges
def test_compared_errors_sign_and_order():
    reference = np.arange(6) * TREF + 1e-9
    feedback = reference + np.array([0, 100, 80, -30, 20, 5]) * 1e-12
    errors = loop.compared_errors(reference, feedback, 1, 4)
    assert errors == pytest.approx(np.array([100, 80, -30, 20]) * 1e-12)


def test_compared_errors_fail_on_missing_edges():
    reference = np.arange(6) * TREF
    with pytest.raises(loop.BenchError):
        loop.compared_errors(reference, reference + 10e-12, 1, 6)
    feedback = np.delete(reference + 10e-12, 3)
    with pytest.raises(loop.BenchError):
        loop.compared_errors(reference, feedback, 1, 4)


# half difference and its judgement
def test_half_difference_cancels_a_shared_drift():
    cycles = np.arange(8)
    drift = 2e-12 * cycles
    lagging = 100e-12 * 0.8 ** cycles + drift
    leading = -100e-12 * 0.8 ** cycles + drift
    assert loop.half_difference(lagging, leading) == pytest.approx(100e-12 * 0.8 ** cycles)


def test_half_difference_needs_a_lag_and_a_lead():
    with pytest.raises(loop.BenchError):
        loop.half_difference([-1e-12, 0, 0], [1e-12, 0, 0])
    with pytest.raises(loop.BenchError):
        loop.half_difference([1e-12, 0], [-1e-12, 0])


def test_shrinks():
    assert loop.shrinks([10, 8, 6, 1]) == 1
    assert loop.shrinks([10, 8, 9, 1]) == 0
    assert loop.shrinks([10, 5, -1]) == 0


def test_loop_coefficients_recover_a_known_loop():
    gp, ki = 0.13, 0.5e-12
    difference, codes = [100e-12], [0.0]
    for n in range(10):
        codes.append(codes[-1] + (1 if n >= 1 else 0))
        difference.append(difference[-1] * (1 - gp) - ki * codes[-2])
    fitted = loop.loop_coefficients(np.array(difference), np.array(codes))
    assert fitted == pytest.approx((gp, ki), rel=1e-6)
    doubled = loop.loop_coefficients(np.array(difference) * 2, np.array(codes))
    assert doubled[1] == pytest.approx(2 * ki, rel=1e-6)


def test_loop_coefficients_of_a_frozen_integral_path():
    difference = 100e-12 * 0.8 ** np.arange(6)
    assert loop.loop_coefficients(difference, np.full(6, 512.0)) == pytest.approx((0.2, 0.0))
    with pytest.raises(loop.BenchError):
        loop.loop_coefficients(np.array([3.0, 2.0, 1.0]), np.arange(2.0))


def test_agreement_of_responses():
    modelled = linear_step(0.13, 0.0, 10)
    assert loop.agreement(modelled, modelled) == 0
    assert loop.agreement(1.1 * modelled, modelled) == pytest.approx(10)
    assert loop.agreement(0.5 * modelled, modelled) == pytest.approx(50)
    with pytest.raises(loop.BenchError):
        loop.agreement(modelled[:-1], modelled)
    with pytest.raises(loop.BenchError):
        loop.agreement(modelled, 0 * modelled)


# event tables printed by eprint
LOG = """
**** Results Data ****
 Time or Step      d_code2 d_code1 d_code0
0.000000000e+00    0s      1s      0s
4.000000000e-09    1s      0s      1s
8.000000000e-09    1s      1s      1s

**** Messages ****
"""


def test_event_values_and_value_at():
    events = loop.event_values(LOG, "d_code2")
    assert events == [(0.0, 2), (4e-9, 5), (8e-9, 7)]
    assert loop.value_at(events, 5e-9) == 5
    with pytest.raises(loop.BenchError):
        loop.value_at(events, -1e-9)
    with pytest.raises(loop.BenchError):
        loop.event_values(LOG, "d_acc21")
    with pytest.raises(loop.BenchError):
        loop.event_values("no table here", "d_code2")


# model-driven choices
def parameters():
    ictl = [1.5e-3 * (1 + 0.228 * (code - 512) / 1024) for code in range(1024)]
    law = RingLaw(1.5e-3, (math.log(4.0e9), 0.6, 0.0))
    return Parameters("tt", TREF, 16, ictl, {3: law}, {loop.PCODE: (0.31, 0.29)})


def test_model_frequency_interpolates_in_log():
    model = parameters()
    middle = loop.model_frequency(model, 3, 512.5)
    assert middle == pytest.approx(math.sqrt(model.frequency(3, 512) * model.frequency(3, 513)), rel=1e-12)
    assert loop.model_code(model, 3, middle) == pytest.approx(512.5, abs=1e-3)


def test_chosen_step_k_neither_overshoots_nor_idles():
    model = parameters()
    preset = round(model.lock_code(3) * 4096)
    k = loop.choose_step_k(model, 3, preset, 16)
    stronger = parameters()
    stronger.pump = {code: (up * 1.2, down * 1.2) for code, (up, down) in model.pump.items()}

    def difference(step):
        responses = [step_response(stronger, 3, preset, step, 11, sign * 100e-12, pcode=loop.PCODE)
                     for sign in (1, -1)]
        return (responses[0]["errors"] - responses[1]["errors"]) / 2

    assert loop.shrinks(difference(k)) and difference(k).min() > 2e-12
    assert not (loop.shrinks(difference(k + 1)) and difference(k + 1).min() > 2e-12)
    assert -3 <= k <= 1


def test_settle_start_places_the_first_compared_edge():
    model = parameters()
    preset = round(loop.model_code(model, 3, 4e9 * 0.995) * 4096)
    start = loop.settle_start(model, 3, preset, 0.7e-9, 10e-12, 0.0, 60e-12, 16)
    assert 0 <= start < 1
    logic_codes = [preset >> 12]
    logic = IntegralPath(preset, -5, 2, 1)
    logic_codes += [logic.posedge(), logic.posedge()]
    cycles = start + (0.71e-9 * model.frequency(3, logic_codes[0]) + TREF * model.frequency(3, logic_codes[1])
                      + 60e-12 * model.frequency(3, logic_codes[2])) / 16
    assert cycles == pytest.approx(round(cycles), abs=1e-9)


# netlist reading
NETLIST = """* blocks
.subckt ring vdd vss vctl band0 band1 ph0 ph1
+ ph2 ph3
ndiode vctl vctl vdd vdd pmos_slvt nfin=400 l=42n $ diode
nheader rail vctl vdd vdd pmos_slvt nfin=1600 l=42n $ header
nup0 ph0 ph3 rail vdd pmos_lvt nfin=8
.ends ring
.subckt swallow vdd vss clk s0 s1 s2 fb mc
npfb fb q1b vdd vdd pmos_lvt nfin=4 $ out
nnfb fb q1b vss vss nmos_lvt nfin=4 $ out
.ends swallow
"""


def test_ring_front_end_and_ports():
    ports, lines = subcircuit(NETLIST, "ring")
    assert ports[-1] == "ph3"
    assert numbered(ports, "band") == 2
    front = front_end(NETLIST)
    assert front.rail == "rail"
    lines = front.lines("vdda", "vctl", "sense", "load")
    assert lines[0].startswith("ndiodefit vctl vctl sense vdda pmos_slvt nfin=400")
    assert lines[1].startswith("nheaderfit load vctl vdda vdda pmos_slvt nfin=1600")


def test_swallow_output_stage():
    stage, vdd, vss = output_stage(NETLIST)
    lines = stage_lines(stage, vdd, vss, "vdda", "0", "drive", "fb")
    assert lines == ["npfbfit fb drive vdda vdda pmos_lvt nfin=4", "nnfbfit fb drive 0 0 nmos_lvt nfin=4"]


def test_netlist_faults_fail():
    with pytest.raises(FitError):
        subcircuit(NETLIST, "idac")
    with pytest.raises(FitError):
        numbered(["vdd", "code0", "code2"], "code")
    with pytest.raises(FitError):
        front_end(NETLIST.replace("ndiode vctl vctl", "ndiode vctl x"))
    with pytest.raises(FitError):
        output_stage(NETLIST.replace("nnfb fb q1b", "nnfb fb other"))


def test_edges_around_reference_edges():
    reference = np.arange(6) * TREF
    feedback = reference + np.array([0.5, -0.5, 0.5, -0.5, 0.5, -0.5]) * 1e-12
    assert loop.edges_around(reference, feedback).tolist() == [1] * 6
    slipped = np.delete(feedback, 2)
    assert loop.edges_around(reference, slipped).tolist() == [1, 1, 0, 1, 1, 1]
    doubled = np.sort(np.append(feedback, 9e-9))
    assert loop.edges_around(reference, doubled).tolist() == [1, 1, 2, 1, 1, 1]
    with pytest.raises(loop.BenchError):
        loop.edges_around(reference[:1], feedback)


def test_settle_cycles_follow_the_model():
    model = parameters()
    preset = round(loop.model_code(model, 3, 4e9 * 0.995) * 4096)
    cycles = loop.settle_cycles(model, 3, preset, 16)
    response = step_response(model, 3, preset, loop.SETTLE_K, 160, loop.SETTLE_ERROR, k_start=loop.SETTLE_K_START,
                             pcode=loop.PCODE, meter_after=160 - loop.SETTLE_METER)
    settled = int(np.nonzero(np.abs(response["errors"]) > 10e-12)[0][-1]) + 1
    assert cycles == settled + 32 + loop.SETTLE_MARGIN
    weak = parameters()
    weak.pump = {loop.PCODE: (0.01, 0.01)}
    with pytest.raises(loop.BenchError):
        loop.settle_cycles(weak, 3, preset, 16)


# maximum step of the settle run
def test_settle_step_is_longer_at_tt_and_ss_than_at_ff(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    steps = {}
    for corner in ("tt", "ss", "ff"):
        bench = loop.Loop(tmp_path / corner, corner)
        deck = bench.finish([], 10e-9, "settle", ["v(fb)"], [], bench.settle_step)
        steps[corner] = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[-1])
    assert steps == {"tt": 2.999e-12, "ss": 2.999e-12, "ff": 1.499e-12}


# dac sweep with ramps between codes
def ramped_sweep(first, last, current):
    codes = np.arange(first + 0.5, last + 0.5 + DAC_SUBSTEP / 2, DAC_SUBSTEP)
    # points between codes carry a value no code has, so a wrong pick shows
    values = [current(int(code)) if code % 1 == 0.5 else -1.0 for code in codes]
    return np.column_stack([codes, values])


def test_whole_codes_picks_the_middle_of_every_code():
    table = ramped_sweep(10, 13, lambda code: 1e-3 + 2e-6 * code)
    assert whole_codes(table, 10, 13) == pytest.approx([1.020e-3, 1.022e-3, 1.024e-3, 1.026e-3])


def test_whole_codes_refuses_a_missing_code_or_the_wrong_range():
    table = ramped_sweep(10, 13, lambda code: 1e-3 + 2e-6 * code)
    with pytest.raises(FitError):
        whole_codes(np.delete(table, 8, axis=0), 10, 13)
    with pytest.raises(FitError):
        whole_codes(table, 11, 14)


def test_whole_codes_refuses_a_falling_current_or_a_garbled_table():
    with pytest.raises(FitError):
        whole_codes(ramped_sweep(10, 13, lambda code: 1e-3 - 2e-6 * code), 10, 13)
    with pytest.raises(FitError):
        whole_codes(np.arange(10.5, 14, 0.125), 10, 13)
