import math

import numpy as np
import pytest

from model.closed import ClosedLoop, first_half_edges
from model.logic import (ACQUIRE, BIAS, CODE_HIGH, CODE_LOW, LOCKED, SEARCH, BandSearch, DacDecoder, Integral,
                         JitterMeter, LockDetect, LogicError, Logic, Multiplier, Registers, Sequencer, Trim, TrimTables,
                         segment_value, window_result)
from model.loop import Parameters, RingLaw

TREF = 4e-9


def synthetic(middle_band=4, step=1.07, gamma=0.6, span=0.45):
    """Ring with the target of ratio 16 (4 GHz) exactly at mid-code of one band."""
    ictl = [1.5e-3 * (1 + span * (code - 512) / 1024) for code in range(1024)]
    laws = {band: RingLaw(ictl[512], (math.log(4e9 * step ** (middle_band - band)), gamma, 0.0)) for band in range(16)}
    pump = {code: (0.233 * 1.0545 ** code, 0.233 * 1.0545 ** code) for code in range(8)}
    return Parameters("tt", TREF, 16, ictl, laws, pump, bb_offset=0.0, drift_per_kelvin=1.4e-3)


# tables
def test_trim_tables_are_read_from_the_rtl_include():
    tables = TrimTables.load()
    assert tables.sigma_scale[0] == 79959 and tables.code_limit[0] == 1430
    assert tables.k_gain[0] == 8725 and tables.code_limit[7] == 2 ** 20 - 1
    assert len(tables.trimmed_refer) == 8


def test_garbled_or_missing_trim_tables_fail(tmp_path):
    text = TrimTables.load.__globals__["TABLES"].read_text()
    with pytest.raises(LogicError):
        TrimTables.parse(text.replace("k_gain", "k_gains"))
    with pytest.raises(LogicError):
        TrimTables.parse(text.replace("3'd4:", "3'd9:"))
    with pytest.raises(LogicError):
        TrimTables.load(tmp_path / "none.svh")


# integral path
def test_integral_steps_saturates_and_dithers():
    integral = Integral()
    integral.posedge(enable=0, load=1, k=0)
    assert integral.acc() == 1 << 21
    integral.negedge(1)
    integral.posedge(enable=1, load=0, k=2)
    assert integral.acc() == (1 << 21) + (4 << 12)
    integral.negedge(0)
    integral.posedge(enable=1, load=0, k=-12)
    assert integral.acc() == (1 << 21) + (4 << 12) - 1

    integral.acc_reg = (1 << 22) - 3
    integral.negedge(1)
    integral.posedge(enable=1, load=0, k=2)
    assert integral.acc() == (1 << 22) - 1

    # a quarter LSB of fraction gives the next code one cycle in four
    integral.acc_reg = (300 << 12) + (1 << 10)
    codes = []
    for _ in range(400):
        integral.posedge(enable=0, load=0, k=0)
        codes.append(integral.code())
    assert np.mean(codes[4:]) == pytest.approx(300.25, abs=0.01)


# band search
def run_search(counts, band_bits=4):
    """Band that band_search picks when band b gives counts[b] fb edges in 64 cycles."""
    search = BandSearch(band_bits)
    total = 0.0
    search.posedge(1, 1, 0, 0, 0, 1, 0, 0)
    for _ in range(10 * 72):
        rate = counts[search.band] / 64
        fb_count = int(total) & 0xFF
        search.posedge(1, 0, 0, 0, 0, 0, 0, fb_count)
        total += rate
        if search.done:
            assert search.done_tag == 1
            return search.band
    raise AssertionError("the search never finished")


def test_band_search_drops_a_search_when_disabled():
    search = BandSearch(4)
    search.posedge(1, 1, 0, 0, 0, 0, 0, 0)
    for _ in range(100):
        search.posedge(1, 0, 0, 0, 0, 0, 0, 0)
    assert search.busy
    search.posedge(0, 0, 0, 0, 0, 0, 0, 0)
    assert not search.busy
    for _ in range(400):
        search.posedge(0, 0, 0, 0, 0, 0, 0, 0)
        assert not search.done


def test_band_search_picks_the_fastest_band_below_66():
    counts = [90 - 4 * band for band in range(16)]
    assert run_search(counts) == 7
    counts = [90 - 4.4 * band for band in range(16)]
    assert run_search(counts) == 6
    assert run_search([60] * 16) == 0
    assert run_search([80] * 16) == 15


# lock detection
def test_lock_after_two_quiet_windows_and_loss_on_a_slip_of_two():
    detect = LockDetect()
    count = 0
    locked_at = None
    for cycle in range(600):
        count = (count + 1) & 0xFF
        detect.posedge(1, count, cycle % 2, 0)
        if detect.lock and locked_at is None:
            locked_at = cycle
    assert locked_at is not None and 200 <= locked_at <= 400
    # a capture error undoes itself the next cycle
    count = (count + 2) & 0xFF
    detect.posedge(1, count, 1, 0)
    count = (count + 0) & 0xFF
    detect.posedge(1, count, 0, 0)
    for _ in range(10):
        count = (count + 1) & 0xFF
        detect.posedge(1, count, 0, 0)
    assert detect.loss == 0 and detect.lock == 1

    # a slip of one count held for three cycles is flagged on the third
    count = (count + 2) & 0xFF
    detect.posedge(1, count, 1, 0)
    losses = [detect.loss]
    for _ in range(3):
        count = (count + 1) & 0xFF
        detect.posedge(1, count, 0, 0)
        losses.append(detect.loss)
    assert losses == [0, 0, 1, 0] and detect.lock == 0


def test_lock_is_lost_on_a_slip_of_two():
    detect = LockDetect()
    count = 0
    for cycle in range(600):
        count = (count + 1) & 0xFF
        detect.posedge(1, count, cycle % 2, 0)
    assert detect.lock
    count = (count + 3) & 0xFF
    detect.posedge(1, count, 1, 0)
    assert detect.loss == 1 and detect.lock == 0


def test_lopsided_signs_hold_off_lock():
    detect = LockDetect()
    count = 0
    for cycle in range(1000):
        count = (count + 1) & 0xFF
        detect.posedge(1, count, int(cycle % 8 != 0), 0)
        assert detect.lock == 0


# jitter meter
def test_segment_variance_removes_the_line():
    length = 64
    ramp = [1000 + 37 * index for index in range(length)]
    assert segment_value(ramp) == pytest.approx(0, abs=length ** 2 * 1)
    rng = np.random.default_rng(1)
    noisy = [int(value) for value in 5000 + 3 * np.arange(length) + rng.normal(0, 200, length)]
    x = np.arange(length)
    residual = np.array(noisy) - np.polyval(np.polyfit(x, noisy, 1), x)
    assert segment_value(noisy) / length ** 2 == pytest.approx(np.mean(residual ** 2), rel=0.01)


def test_window_drops_lopsided_segments():
    rng = np.random.default_rng(2)
    samples = [int(value) for value in 100000 + rng.normal(0, 300, 256)]
    balanced = [index % 2 for index in range(256)]
    variance, j_code, kept, divided = window_result(samples, balanced, 6, -5, 0)
    assert kept == 4 and not divided and j_code > 0
    lopsided = balanced[:64] + [1] * 64 + balanced[128:]
    _, _, kept, divided = window_result(samples, lopsided, 6, -5, 0)
    assert kept == 3 and divided


# closed loop
def test_first_half_edges_split_at_the_middle():
    assert first_half_edges(since=15.5, advance=16.0, edges=1, active=16, following=16) == 1
    assert first_half_edges(since=2.0, advance=16.0, edges=1, active=16, following=16) == 0
    assert first_half_edges(since=10.0, advance=40.0, edges=2, active=16, following=16) == 1
    assert first_half_edges(since=0.0, advance=0.0, edges=0, active=16, following=16) == 0


def test_cold_start_lands_in_the_middle_of_a_known_band():
    loop = ClosedLoop(synthetic(middle_band=4), seed=3, jitter=0.5e-12, phase_error=1.3e-9)
    settled = loop.settle(3000)
    assert settled is not None and settled < 1000
    assert loop.last.outputs.band == 4
    assert abs(loop.last.outputs.code - 512) < 8
    assert loop.last.outputs.state in (ACQUIRE, LOCKED)


def test_cold_start_follows_the_band_one_step_down():
    loop = ClosedLoop(synthetic(middle_band=9), seed=4, jitter=0.5e-12)
    assert loop.settle(3000) is not None
    assert loop.last.outputs.band == 9


def test_trim_ends_after_its_first_window():
    loop = ClosedLoop(synthetic(), seed=5, jitter=0.77e-12)
    lock = loop.until(lambda step: step.outputs.lock, 3000)
    assert lock is not None
    trim = loop.until(lambda step: step.outputs.trim_done, 5000)
    assert 2048 <= trim <= 2400
    assert loop.logic.sigma > 0


def acquiring_sequencer():
    sequencer = Sequencer()
    sequencer.state = ACQUIRE
    return sequencer


def gear(sequencer, sign, slip):
    sequencer.posedge(1, 0, 0, 0, 0, sign, slip, 512, 0, 0, 0, 0, 0)
    return sequencer.k


def test_gearing_halves_on_sign_changes_and_doubles_on_slips():
    sequencer = acquiring_sequencer()
    assert [gear(sequencer, sign, 0) for sign in (1, 0, 1, 0, 1, 0, 1, 0, 1)] == [1, 0, -1, -2, -3, -4, -5, -5, -5]
    assert gear(sequencer, 1, 1) == -4
    assert gear(sequencer, 1, 0) == -4
    assert [gear(sequencer, 1, 1) for _ in range(7)] == [-3, -2, -1, 0, 1, 2, 2]
    assert gear(sequencer, 0, 0) == 1


def test_slipping_loop_keeps_its_step():
    sequencer = acquiring_sequencer()
    for _ in range(10):
        for sign, slip in ((1, 0), (1, 0), (0, 0), (0, 0), (1, 1), (1, 0)):
            gear(sequencer, sign, slip)
    assert sequencer.k >= 1


def test_logic_starts_in_reset_with_the_bias_wait():
    logic = Logic()
    states = []
    for _ in range(70):
        outputs = logic.posedge()
        states.append(outputs.state)
        logic.negedge(0, 0)
    assert states[0] == 1 and states.count(1) == 64 and states[-1] == SEARCH


def trim_edge(trim, multiplier, j_code, valid):
    request, operands = trim.multiply, trim.operands(trim.pcode, j_code)
    ready, product = multiplier.ready1, multiplier.product
    trim.posedge(1, j_code, 1, valid, trim.pcode, ready, product)
    multiplier.posedge(0, (0, 0), request, operands)


def test_a_longer_bias_wait_holds_fast_for_its_length():
    logic = Logic(bias_cycles=200)
    fast = 0
    for _ in range(260):
        fast += logic.posedge().fast
        logic.negedge(0, 0)
    assert fast == 200 and logic.sequencer.state == SEARCH


def first_trim(sigma_fs):
    tables = TrimTables.load()
    trim = Trim(tables)
    multiplier = Multiplier()
    j_code = round(sigma_fs * 2 ** 16 / tables.sigma_scale[0])
    for _ in range(3):
        trim_edge(trim, multiplier, 0, 0)
    trim_edge(trim, multiplier, j_code, 1)
    for _ in range(200):
        trim_edge(trim, multiplier, j_code, 0)
    assert trim.done
    return trim


@pytest.mark.parametrize("sigma_fs, pcode, k", [(1200, 0, -9), (2250, 7, -8), (6000, 7, -6)])
def test_trim_clamps_to_the_end_code_without_a_flag(sigma_fs, pcode, k):
    trim = first_trim(sigma_fs)
    assert (trim.pcode, trim.k, trim.at_limit) == (pcode, k, 0)
    assert abs(trim.sigma - sigma_fs) <= 1


@pytest.mark.parametrize("sigma_fs", [0, 300])
def test_trim_flags_a_floor_that_cannot_damp(sigma_fs):
    trim = first_trim(sigma_fs)
    assert (trim.pcode, trim.k, trim.at_limit) == (7, -10, 1)


# sequencer
def sequencer_edge(sequencer, override_band=0, band_released=0, done=0, tag=None, lock=0, loss=0, run=1):
    tag = sequencer.search_tag if tag is None else tag
    sequencer.posedge(run, 0, 0, override_band, band_released, 0, 0, 512, done, tag, 0, lock, loss)


def test_acquisition_times_out_after_2048_cycles_and_flags_it():
    sequencer = Sequencer()
    for _ in range(66):
        sequencer_edge(sequencer)
    assert sequencer.state == SEARCH
    sequencer_edge(sequencer, done=1, tag=1 - sequencer.search_tag)
    assert sequencer.state == SEARCH
    sequencer_edge(sequencer, done=1)
    assert sequencer.state == ACQUIRE
    for cycle in range(1, 2048):
        sequencer_edge(sequencer)
        assert sequencer.state == ACQUIRE and not sequencer.expired, cycle
    sequencer_edge(sequencer)
    assert sequencer.state == SEARCH and sequencer.expired
    sequencer_edge(sequencer)
    assert not sequencer.expired


def test_an_overridden_band_skips_the_search_and_its_release_starts_one():
    sequencer = Sequencer()
    states = []
    for _ in range(70):
        sequencer_edge(sequencer, override_band=1)
        states.append(sequencer.state)
    assert SEARCH not in states and states[-1] == ACQUIRE and BIAS in states
    sequencer_edge(sequencer, band_released=1)
    assert sequencer.state == SEARCH and sequencer.start_search


def test_code_override_moves_on_the_high_byte():
    registers = Registers(4)
    registers.posedge((CODE_LOW, 0xFF), 0)
    assert registers.code_value == 512
    registers.posedge((CODE_HIGH, 0x01), 0)
    assert registers.code_value == 0x1FF
    registers.posedge((CODE_LOW, 0x00), 0)
    assert registers.code_value == 0x1FF
    registers.posedge((CODE_HIGH, 0x02), 0)
    assert registers.code_value == 0x200


@pytest.mark.parametrize("code, fine, unit, replica", [(0, 0, 0, 0), (31, 31, 0, 0), (32, 0, 1, 1), (513, 1, 0xFFFF, 16),
                                                       (1023, 31, (1 << 31) - 1, 31)])
def test_dac_lines_decode_the_code(code, fine, unit, replica):
    decoder = DacDecoder()
    decoder.posedge(code)
    assert (decoder.code, decoder.fine, decoder.unit, decoder.replica) == (code, fine, unit, replica)


def test_multiplier_takes_a_cycle_a_digit_and_serves_client_zero_first():
    multiplier = Multiplier()
    multiplier.posedge(1, (12345, 678), 1, (3, 5))
    assert multiplier.owner == 0
    cycles = 0
    while not multiplier.ready0:
        multiplier.posedge(1, (12345, 678), 1, (3, 5))
        cycles += 1
    assert multiplier.product == 12345 * 678 and cycles == ((678).bit_length() + 1) // 2
    multiplier.posedge(0, (0, 0), 1, (3, 5))
    multiplier.posedge(0, (0, 0), 1, (3, 5))
    while not multiplier.ready1:
        multiplier.posedge(0, (0, 0), 1, (3, 5))
    assert multiplier.product == 15


def run_meter(samples, signs, window_bits, segment_bits, k, pcode, floor=6):
    """Valid results of the meter twin fed one window, with its own multiplier."""
    meter, multiplier = JitterMeter(floor), Multiplier()
    results = []
    feed = list(zip(samples, signs)) + [(samples[-1], 0)] * 400
    meter.posedge(0, samples[0], 0, k, pcode, window_bits, segment_bits, 0, 0)
    for index, (acc, sign) in enumerate(feed):
        request, operands = meter.multiply, meter.operands()
        meter.posedge(1, acc, sign, k, pcode, window_bits, segment_bits, multiplier.ready0, multiplier.product)
        multiplier.posedge(request, operands, 0, (0, 0))
        if meter.valid:
            results.append((index, meter.variance, meter.j_code, meter.kept))
    return results


@pytest.mark.parametrize("seed, window_bits, segment_bits, k", [(1, 9, 7, -5), (2, 11, 11, -7), (3, 10, 7, 0),
                                                                (4, 9, 9, -12), (6, 16, 14, -9), (7, 8, 8, 2)])
def test_meter_twin_gives_the_window_formula_on_walks(seed, window_bits, segment_bits, k):
    rng = np.random.default_rng(seed)
    step = 1 << (k + 12)
    moves = rng.choice([-1, 0, 1], size=1 << window_bits)
    samples = [int(value) for value in (1 << 21) + step * np.cumsum(moves)]
    signs = [int(value) for value in rng.integers(0, 2, size=1 << window_bits)]
    results = run_meter(samples, signs, window_bits, segment_bits, k, 3)
    variance, j_code, kept, _ = window_result(samples, signs, segment_bits, k, 3)
    assert results[0][1:] == (variance, j_code, kept) and kept > 0


def test_meter_twin_drops_a_segment_with_an_irregular_step():
    rng = np.random.default_rng(5)
    step = 1 << 7
    samples = [int(value) for value in (1 << 21) + step * np.cumsum(rng.choice([-1, 1], size=1024))]
    signs = [int(value) for value in rng.integers(0, 2, size=1024)]
    clean = run_meter(samples, signs, 10, 8, -5, 0)[0]
    samples = samples[:400] + [value + 3 for value in samples[400:]]
    broken = run_meter(samples, signs, 10, 8, -5, 0)[0]
    assert clean[3] == 4 and broken[3] == 3
    # three of four kept, so the mean is divided, as the formula gives it with that segment lopsided
    lopsided = signs[:256] + [1] * 256 + signs[512:]
    assert broken[1:] == window_result(samples, lopsided, 8, -5, 0)[:3]


def test_meter_twin_result_follows_a_short_window_by_its_arithmetic():
    # one 16-cycle window at k = -5, as the loop bench's settle run meters it
    rng = np.random.default_rng(8)
    step = 1 << 7
    samples = [int(value) for value in (1 << 21) + step * np.cumsum(rng.choice([-1, 1], size=16))]
    signs = [1, 0] * 8
    index, variance, j_code, kept = run_meter(samples, signs, 4, 4, -5, 7, floor=4)[0]
    assert (variance, j_code, kept) == window_result(samples, signs, 4, -5, 7)[:3]
    assert 70 <= index - 15 <= 80
