import numpy as np
import pytest

from benches import divider as bench

CLOCK = 250e-12


def clock_edges(count, start=100e-12):
    return start + CLOCK * np.arange(count)


def fb_edges(lengths, delay=60e-12, start=100e-12):
    """fb rising edges a fixed delay after the clock edges that close periods of the given lengths."""
    return start + CLOCK * np.concatenate([[0], np.cumsum(lengths)]) + delay


def square(rising, falling, stop, step=0.5e-12, edge=20e-12, vdd=0.7):
    """Piecewise-linear waveform with the given 50% crossing times."""
    time = np.arange(0, stop, step)
    points = [(0.0, 0.0)]
    for up, down in zip(rising, falling):
        points += [(up - edge / 2, 0.0), (up + edge / 2, vdd), (down - edge / 2, vdd), (down + edge / 2, 0.0)]
    points.append((stop, 0.0))
    times, levels = zip(*points)
    return time, np.interp(time, times, levels)


def test_counts_of_a_known_divider():
    counts = bench.period_counts(fb_edges([16] * 10), clock_edges(200))
    assert list(counts) == [16] * 10
    counts = bench.period_counts(fb_edges([16, 16, 15, 17, 8, 16]), clock_edges(200))
    assert list(counts) == [16, 16, 15, 17, 8, 16]


def test_miscounts_after_start_up():
    counts = [12, 15, 16, 16, 16, 15, 16, 16, 16, 16, 8]
    assert bench.miscounts(counts, 16) == 2
    assert bench.miscounts(counts, 8) == 8
    assert bench.miscounts([16] * 10, 16) == 0


def test_too_few_periods_fail():
    with pytest.raises(bench.DividerError):
        bench.miscounts([16] * 9, 16)
    with pytest.raises(bench.DividerError):
        bench.foreign_periods([16] * 5, (12, 16))


def test_settled_period():
    assert bench.settled_period([12, 14, 16, 16, 16], 16) == 2
    assert bench.settled_period([16, 16, 16], 16) == 0
    assert bench.settled_period([16, 16, 15], 16) is None
    assert bench.settled_period([16, 15, 16, 16], 16) == 2
    with pytest.raises(bench.DividerError):
        bench.settled_period([], 16)


def test_periods_outside_the_two_ratios():
    counts = [9, 9, 16, 16, 12, 12, 14, 16, 12, 16, 16, 24]
    assert bench.foreign_periods(counts, (12, 16)) == 2
    assert bench.foreign_periods(counts, (16,)) == 5


def test_high_and_low_times_pick_the_shortest():
    rising = np.array([0.0, 4.0, 8.0, 12.0]) * 1e-9
    falling = np.array([2.25, 6.5, 10.25]) * 1e-9
    high, low = bench.high_low_times(rising, falling)
    assert high == pytest.approx(2.25e-9)
    assert low == pytest.approx(1.5e-9)
    high, low = bench.high_low_times(rising, np.array([2.5, 6.25, 10.5]) * 1e-9)
    assert high == pytest.approx(2.25e-9)
    assert low == pytest.approx(1.5e-9)
    inverted_high, inverted_low = bench.high_low_times(falling, np.array([4.0, 8.0]) * 1e-9)
    assert inverted_high == pytest.approx(1.5e-9)
    assert inverted_low == pytest.approx(2.25e-9)


def test_high_and_low_times_reject_a_missing_edge():
    with pytest.raises(bench.DividerError):
        bench.high_low_times([0.0, 4e-9, 8e-9], [2e-9])
    with pytest.raises(bench.DividerError):
        bench.high_low_times([0.0, 4e-9, 8e-9], [1e-9, 2e-9, 6e-9])


def test_edge_delay_and_its_sign():
    cause = clock_edges(20)
    delays = bench.edge_delays(cause, cause[3::4] + 60e-12)
    assert delays == pytest.approx(np.full(delays.size, 60e-12))
    early = bench.edge_delays(cause, cause[3::4] - 60e-12)
    assert early == pytest.approx(np.full(early.size, CLOCK - 60e-12))
    with pytest.raises(bench.DividerError):
        bench.edge_delays(cause, [cause[0] - 1e-12])
    with pytest.raises(bench.DividerError):
        bench.edge_delays([], cause)


def test_switch_offsets_carry_their_sign():
    closings = np.array([2, 6, 10]) * 1e-9
    offsets = bench.switch_offsets([1.99e-9, 6.03e-9, 30e-9], closings)
    assert offsets == pytest.approx([-10e-12, 30e-12, 20e-9])
    with pytest.raises(bench.DividerError):
        bench.switch_offsets([1e-9], [])


def test_first_period_of_the_new_ratio():
    assert bench.settled_period([16, 16, 16, 12, 12], 12) == 3
    assert bench.settled_period([16, 16, 16], 12) is None


def test_judge_on_a_synthetic_run():
    clock = clock_edges(220)
    lengths = [14] + [16] * 12
    fb_rising = fb_edges(lengths)
    fb_falling = fb_rising[:-1] + 9 * CLOCK
    out = clock[0::2] + 30e-12
    stop = clock[-1] + CLOCK
    time, dclk = square(clock, clock + CLOCK / 2, stop)
    _, pout = square(out, out + CLOCK, stop)
    _, fb = square(fb_rising[:-1], fb_falling, stop)
    data = {"time": time, "v(dclk)": dclk, "v(pout)": pout, "v(fb)": fb, "i(vdiv)": np.full(time.size, -10e-6)}
    result = bench.judge(data, 0.7, 16)
    assert list(result["counts"][1:]) == [16] * 11
    assert result["settled"] == 1
    assert result["miscounts"] == 0
    assert result["high"] == pytest.approx(9 * CLOCK, abs=0.5e-12)
    assert result["low"] == pytest.approx(7 * CLOCK, abs=0.5e-12)
    assert result["delay"] == pytest.approx(60e-12, abs=0.5e-12)
    assert result["current"] == pytest.approx(10e-6)
    assert result["power"] == pytest.approx(7e-6)
    assert bench.judge(data, 0.7, 8)["miscounts"] == 10


def test_judge_rejects_a_missing_or_garbled_vector():
    time = np.arange(0, 1e-9, 1e-12)
    data = {"time": time, "v(dclk)": np.zeros(time.size), "v(pout)": np.zeros(time.size), "i(vdiv)": np.zeros(time.size)}
    with pytest.raises(bench.DividerError):
        bench.judge(data, 0.7, 16)
    data["v(fb)"] = np.full(time.size, np.nan)
    with pytest.raises(bench.measure.MeasurementError):
        bench.judge(data, 0.7, 16)


def test_deck_parameters(tmp_path):
    deck = bench.build_deck(bench.DECK, "tt", {"period": 1 / 5.8e9, "sfirst": 4, "ssecond": 0, "tstop": 3e-8}, "one.raw")
    assert "period=1.72414e-10 sfirst=4 ssecond=0" in deck
    assert "tstop=3e-08" in deck
    assert f".include {bench.ROOT / 'spice' / 'swallow.sp'}" in deck
    assert "write one.raw" in deck
    with pytest.raises(bench.DividerError):
        bench.build_deck(bench.DECK, "tt", {"ratio": 16}, "one.raw")


def test_start_state_lines():
    assert bench.start_lines("101", 0.7) == [".ic v(xsw.q0)=0.7 v(xsw.q1)=0 v(xsw.q2)=0.7 v(xpre.a)=0.7 v(xpre.b)=0.7"]
    with pytest.raises(bench.DividerError):
        bench.start_lines("12", 0.7)


class Serial:
    def map(self, function, values):
        return [function(value) for value in values]


def test_closing_search_finds_the_edge():
    edge = -19.3e-12

    def run(offset):
        return {"offset": offset, "at_once": offset < edge}

    done = bench.closing_search(Serial(), run, bracket=(-60e-12, 20e-12), rounds=4)
    assert len(done) == 10
    early = max(one["offset"] for one in done if one["at_once"])
    late = min(one["offset"] for one in done if not one["at_once"])
    assert early < edge < late
    assert late - early == pytest.approx(80e-12 / 81)
    reversed_done = bench.closing_search(Serial(), lambda offset: {"offset": offset, "at_once": offset > edge})
    assert len(reversed_done) == 2
