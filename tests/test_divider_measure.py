import re

import numpy as np
import pytest

from benches import divider as bench

CLOCK = 250e-12


def clock_edges(count, start=100e-12):
    return start + CLOCK * np.arange(count)


def fb_edges(lengths, delay=60e-12, start=100e-12):
    """fb rising edges a fixed delay after the clock edges that close periods of the given lengths."""
    return start + CLOCK * np.concatenate([[0], np.cumsum(lengths)]) + delay


def ring_pair(period=170e-12, stop=1e-9, step=1.3e-12, shift=0.0):
    """A rounded pair like the ring's, ph0 rising through ph4 at shift + k * period."""
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * (time - shift) / period
    plus = 0.24 + 0.24 * np.tanh(2.5 * np.sin(phase))
    minus = 0.24 - 0.24 * np.tanh(2.5 * np.sin(phase))
    return time, plus, minus


def test_counts_of_a_known_divider():
    counts = bench.period_counts(fb_edges([16] * 10), clock_edges(200))
    assert list(counts) == [16] * 10
    counts = bench.period_counts(fb_edges([16, 16, 15, 17, 8, 16]), clock_edges(200))
    assert list(counts) == [16, 16, 15, 17, 8, 16]


def test_miscounts():
    assert bench.miscounts([16, 15, 16, 17], 16) == 2
    assert bench.miscounts([16, 15, 16, 17], 15) == 3
    assert bench.miscounts([12, 12], 12) == 0
    with pytest.raises(bench.DividerError):
        bench.miscounts([16], 16)
    with pytest.raises(bench.DividerError):
        bench.miscounts([], 16)


def test_one_period_is_the_last_whole_one():
    time, plus, minus = ring_pair(shift=30e-12)
    times, period_plus, period_minus = bench.one_period(time, plus, minus, 0.0)
    assert times[0] == 0.0
    assert times[-1] == pytest.approx(170e-12, abs=0.05e-12)
    assert period_plus[0] == pytest.approx(period_minus[0], abs=1e-3)
    assert np.max(period_plus) == pytest.approx(0.48, abs=0.01)
    assert np.argmax(period_plus) < np.argmin(period_plus)


def test_one_period_fails_without_two_crossings():
    time, plus, minus = ring_pair(stop=200e-12)
    with pytest.raises(bench.DividerError):
        bench.one_period(time, plus, minus, 0.0)
    time, plus, minus = ring_pair()
    with pytest.raises(bench.DividerError):
        bench.one_period(time, plus, minus[:-1], 0.0)
    with pytest.raises(bench.DividerError):
        bench.one_period(time, plus, np.full(time.size, np.nan), 0.0)


def test_harmonics_rebuild_the_period():
    time, plus, minus = ring_pair()
    times, period_plus, _ = bench.one_period(time, plus, minus, 0.0)
    mean, terms = bench.harmonics(times, period_plus)
    assert mean == pytest.approx(0.24, abs=2e-3)
    assert len(terms) == bench.HARMONICS
    rebuilt = bench.waveform(mean, terms, times[-1], times)
    assert np.max(np.abs(rebuilt - period_plus)) < 0.02
    assert bench.harmonics(times, 2 * period_plus)[1][0][0] == pytest.approx(2 * terms[0][0])


def test_harmonics_reject_garbled_input():
    times = np.linspace(0, 1e-10, 50)
    with pytest.raises(bench.DividerError):
        bench.harmonics(times[1:], np.ones(49))
    with pytest.raises(bench.DividerError):
        bench.harmonics(times, np.full(50, np.nan))
    with pytest.raises(bench.DividerError):
        bench.harmonics(times, np.ones(49))
    with pytest.raises(bench.DividerError):
        bench.harmonics(times, np.ones(50), count=200)


def source_values(line, times):
    """The source's expression of time evaluated at the given times."""
    expression = line.split("v=", 1)[1].replace("cos", "np.cos")
    return np.array([eval(expression, {"np": np, "time": one}) for one in times])


def test_harmonic_source_runs_at_the_asked_period_and_start():
    time, plus, minus = ring_pair(period=170e-12)
    times, period_plus, period_minus = bench.one_period(time, plus, minus, 0.0)
    period = 250e-12
    plus_line = bench.harmonic_source("bsp", "ringp", *bench.harmonics(times, period_plus), period)
    minus_line = bench.harmonic_source("bsn", "ringn", *bench.harmonics(times, period_minus), period)
    assert re.match(r"bsp ringp 0 v=", plus_line)
    grid = np.linspace(0, 3 * period, 1201)
    high, low = source_values(plus_line, grid), source_values(minus_line, grid)
    crossings = bench.measure.edges(grid, high - low, 0.0)
    assert np.diff(crossings) == pytest.approx(np.full(crossings.size - 1, period), abs=0.1e-12)
    assert crossings[0] == pytest.approx(0.25 * period, abs=0.5e-12)
    assert high[0] < low[0] - 0.2
    with pytest.raises(bench.DividerError):
        bench.harmonic_source("bsp", "ringp", 0.2, [(0.1, 0.0)], 0.0)


def test_deck_parameters(tmp_path):
    divider = bench.Divider(tmp_path, "ss")
    text = bench.ngspice.bench_deck(bench.BENCHES / bench.DIVIDER_DECK, divider.header, ratio=14, tstop="3e-08")
    assert "7nm_SS.pm" in text and ".param vdd=0.665" in text
    assert ".param ratio=14 tstop=3e-08" in text
    blocks = (tmp_path / "blocks.spice").read_text()
    assert ".subckt fb_load vdd vss in" in blocks and ".subckt ring_band" in blocks
    assert "vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd idac" in blocks


def square(time, edges, width):
    """0.7 V pulses of the given width starting at edges, with 10 ps ramps."""
    level = np.zeros_like(time)
    for edge in edges:
        level += np.clip((time - edge + 5e-12) / 10e-12, 0, 1) - np.clip((time - edge - width + 5e-12) / 10e-12, 0, 1)
    return 0.7 * level


@pytest.mark.parametrize("lengths, expected", [([14, 14], 0), ([14, 15], 1), ([15, 13], 2)])
def test_a_run_holds_a_period_one_clock_long(tmp_path, monkeypatch, lengths, expected):
    divider = bench.Divider.__new__(bench.Divider)
    divider.vdd = 0.7
    period = 1 / 6.5e9

    def run(deck, tag, files=None, ratio=None, tstop=None):
        time = np.arange(0, float(tstop), 1e-12)
        # the first clock 0.4 periods in, fb 0.3 periods after the clock that closes its period
        clocks = 0.4 * period + period * np.arange(40)
        fb = 0.7 * period + period * np.concatenate([[0], np.cumsum(lengths)])
        return {"time": time, "v(dclk)": square(time, clocks, period / 2), "v(fb)": square(time, fb, 3 * period)}

    monkeypatch.setattr(divider, "run", run)
    result = divider.divide(6.5e9, 14, [(0.2, [(0.2, 0.0)])] * 2)
    assert result["miscounts"] == expected
    assert list(result["counts"]) == lengths


def test_a_deck_that_fails_with_source_stepping_runs_once_more_with_gmin(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name="run"):
        decks.append(text)
        if "gminsteps=0" in text:
            raise bench.ngspice.SimulationFailed("timestep too small at the operating point")
        return "log"

    divider = bench.Divider(tmp_path, "tt")
    monkeypatch.setattr(bench.ngspice, "run", run)
    monkeypatch.setattr(bench.rawfile, "read", lambda path: {"time": [0.0]})
    assert divider.run(bench.RING_DECK, "ring", up=1) == {"time": [0.0]}
    assert len(decks) == 2 and "gminsteps=0" in decks[0] and "gminsteps=0" not in decks[1]
