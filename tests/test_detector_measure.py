import numpy as np
import pytest

from benchlib import measure
from benches import detector as bench


def trapezoid(start, width, stop=2e-9, step=0.25e-12, edge=10e-12, high=0.7):
    """A pulse whose 50% points lie at start and start + width."""
    time = np.arange(0, stop, step)
    rise = np.clip((time - start + edge / 2) / edge, 0, 1)
    fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
    return time, high * (rise - fall)


def smooth_edge(middle, rising=True, step=1.999e-12, stop=200e-12, high=0.7):
    """A tanh edge of about 10 ps, sampled on a coarse uneven grid as the simulator leaves it."""
    time = np.cumsum(np.tile([step, 0.6 * step, 0.9 * step], int(stop / step)))
    time = time[time < stop]
    shape = 0.5 * (1 + np.tanh((time - middle) / 4e-12))
    return time, high * (shape if rising else 1 - shape)


def test_pulse_start_and_width():
    time, voltage = trapezoid(100e-12, 40e-12)
    start, width = bench.pulse(time, voltage, 0.35, 0)
    assert start == pytest.approx(100e-12, abs=0.05e-12)
    assert width == pytest.approx(40e-12, abs=0.05e-12)
    time, voltage = trapezoid(100e-12, 80e-12)
    assert bench.pulse(time, voltage, 0.35, 0)[1] == pytest.approx(80e-12, abs=0.05e-12)


def test_pulse_after_the_last_edge_fails():
    time, voltage = trapezoid(100e-12, 40e-12)
    with pytest.raises(measure.MeasurementError):
        bench.pulse(time, voltage, 0.35, 200e-12)


def test_crossing_resolves_a_coarse_edge():
    for middle in (80.3e-12, 81.1e-12, 82.7e-12):
        time, voltage = smooth_edge(middle)
        assert bench.crossing(time, voltage, 0.35, 0) == pytest.approx(middle, abs=0.01e-12)
        time, voltage = smooth_edge(middle, rising=False)
        assert bench.crossing(time, voltage, 0.35, 0, rising=False) == pytest.approx(middle, abs=0.01e-12)


def test_crossing_needs_the_asked_direction_after_the_time():
    time, voltage = smooth_edge(80e-12)
    with pytest.raises(measure.MeasurementError):
        bench.crossing(time, voltage, 0.35, 0, rising=False)
    with pytest.raises(measure.MeasurementError):
        bench.crossing(time, voltage, 0.35, 100e-12)
    with pytest.raises(measure.MeasurementError):
        bench.crossing(time, np.full(time.size, np.nan), 0.35, 0)


def test_window_mean():
    time = np.linspace(0, 1e-9, 1001)
    assert bench.window_mean(time, np.full(time.size, 3e-6), 0.1e-9, 0.9e-9) == pytest.approx(3e-6)
    assert bench.window_mean(time, time / 1e-9, 0.2e-9, 0.6e-9) == pytest.approx(0.4)
    with pytest.raises(measure.MeasurementError):
        bench.window_mean(time, time, 0.5e-9, 1.5e-9)


def test_logic_level():
    assert bench.logic_level(0.69, 0.7) == 1
    assert bench.logic_level(0.01, 0.7) == 0
    for garbled in (0.35, float("nan")):
        with pytest.raises(measure.MeasurementError):
            bench.logic_level(garbled, 0.7)


def test_flip_search_finds_a_known_flip():
    calls = []

    def decide(skew):
        calls.append(skew)
        return int(skew > 1.37e-12)

    middle, width = bench.flip_search(decide, 0.0, 2e-12, 5)
    assert width == pytest.approx(0.125e-12)
    assert abs(middle - 1.37e-12) <= width / 2
    assert len(calls) == 5
    middle, width = bench.flip_search(lambda skew: int(skew > -0.4e-12), 0.0, 2e-12, 5)
    assert abs(middle + 0.4e-12) <= width / 2


def test_flip_search_widens_past_either_end():
    for flip in (7.3e-12, -9.1e-12):
        middle, width = bench.flip_search(lambda skew: int(skew > flip), 0.0, 2e-12, 5)
        assert abs(middle - flip) <= width / 2


def test_flip_search_keeps_its_width_past_either_end():
    for flip, most in ((1.1e-12, 7), (-1.9e-12, 7), (0.3e-12, 3)):
        calls = []

        def decide(skew):
            calls.append(skew)
            return int(skew > flip)

        middle, width = bench.flip_search(decide, 0.0, 1e-12, 3)
        assert width == pytest.approx(0.25e-12)
        assert abs(middle - flip) <= width / 2
        assert decide(middle - width / 2) == 0 and decide(middle + width / 2) == 1
        assert len(calls) <= most + 2


def test_flip_search_fails_without_a_rising_flip():
    for decide in (lambda skew: 0, lambda skew: 1, lambda skew: int(skew < 0.5e-12)):
        with pytest.raises(measure.MeasurementError):
            bench.flip_search(decide, 0.0, 2e-12, 4)
    with pytest.raises(measure.MeasurementError):
        bench.flip_search(lambda skew: 1, 0.0, 0.0, 4)


def test_balance_point():
    skews = np.array([-1.0, 0.5, 2.0, 1.2]) * 1e-12
    assert bench.balance_point(skews, skews - 0.8e-12) == pytest.approx(0.8e-12)
    assert bench.balance_point(skews[::-1], (skews + 0.3e-12)[::-1]) == pytest.approx(-0.3e-12)
    for garbled in (-(skews - 0.8e-12), 3 * skews, np.zeros(4)):
        with pytest.raises(measure.MeasurementError):
            bench.balance_point(skews, garbled)
    with pytest.raises(measure.MeasurementError):
        bench.balance_point([1e-12, 1e-12], [0.0, 0.1e-12])
    with pytest.raises(measure.MeasurementError):
        bench.balance_point(skews, [0.0, np.nan, 0.0, 0.0])


def test_zero_crossing():
    skews = np.array([-5, -2.5, 0, 2.5, 5]) * 1e-12
    values = 2 * (skews - 1.5e-12)
    assert bench.zero_crossing(skews, values) == pytest.approx(1.5e-12)
    assert bench.zero_crossing(skews[::-1], values[::-1]) == pytest.approx(1.5e-12)
    assert bench.zero_crossing(skews, -values) == pytest.approx(1.5e-12)
    with pytest.raises(measure.MeasurementError):
        bench.zero_crossing(skews, values + 1)
    with pytest.raises(measure.MeasurementError):
        bench.zero_crossing(skews, [1, -1, 1, -1, 1])
    with pytest.raises(measure.MeasurementError):
        bench.zero_crossing(skews[:2], values)


def test_charge_ratio_keeps_its_order():
    assert bench.charge_ratio(-2e-15, 1e-15) == pytest.approx(2.0)
    assert bench.charge_ratio(1e-15, -2e-15) == pytest.approx(0.5)
    for up, down in ((-2e-15, -1e-15), (0.0, 1e-15), (float("nan"), 1e-15)):
        with pytest.raises(measure.MeasurementError):
            bench.charge_ratio(up, down)


def test_charge_rows_and_balance_error():
    cycles = {(0, 0.0): {"charge": 1e-15}, (0, 5e-12): {"charge": 1e-15 - 1.05e-15},
              (0, -5e-12): {"charge": 1e-15 + 1.0e-15}, (0, 20e-12): {"charge": 1e-15 - 3.6e-15},
              (0, -20e-12): {"charge": 1e-15 + 4.0e-15}}
    rows = bench.charge_rows(cycles, [0], [5e-12, 20e-12])
    assert [row[4] for row in rows] == pytest.approx([1.05, 0.9])
    assert bench.balance_error_pct(rows) == pytest.approx(100 / 9)
    assert bench.balance_error_pct(rows[::-1]) == pytest.approx(100 / 9)
    assert bench.balance_error_pct(rows[:1]) == pytest.approx(5.0)
    with pytest.raises(measure.MeasurementError):
        bench.balance_error_pct([])
    with pytest.raises(KeyError):
        bench.charge_rows(cycles, [0], [50e-12])


def test_deck_takes_the_corner_and_parameters(tmp_path):
    detector = bench.Bench(tmp_path, "ss")
    deck = detector.edge_deck(0, skew="5e-12", pcode=7)
    assert "7nm_SS.pm" in deck and "7nm_TT.pm" not in deck
    assert ".param vdd=0.665" in deck
    assert "skew=5e-12 pcode=7" in deck
    with pytest.raises(RuntimeError):
        detector.edge_deck(0, nonexistent=1)
    assert "seed=3" in detector.edge_deck(3).split("\n")[1]


def test_signed_sizes():
    assert bench.signed([5e-12, 20e-12]) == [-20e-12, -5e-12, 0.0, 5e-12, 20e-12]


def test_simulate_retries_only_source_stepping(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name="run"):
        decks.append(text)
        if "gminsteps=0" in text:
            raise bench.ngspice.SimulationFailed("no operating point")
        return "log"

    monkeypatch.setattr(bench.ngspice, "run", run)
    assert bench.simulate(f".option {bench.SOURCE_STEPPING}\n", tmp_path) == "log"
    assert decks == [f".option {bench.SOURCE_STEPPING}\n", f".option {bench.GMIN_STEPPING}\n"]

    def broken(text, folder, name="run"):
        raise bench.ngspice.SimulationFailed("timestep too small")

    monkeypatch.setattr(bench.ngspice, "run", broken)
    with pytest.raises(bench.ngspice.SimulationFailed):
        bench.simulate(".option method=trap\n", tmp_path)
    with pytest.raises(bench.ngspice.SimulationFailed):
        bench.simulate(f".option {bench.SOURCE_STEPPING}\n", tmp_path)


def _edge_run(stop, vdd=0.7):
    time = np.arange(0.0, stop, 1e-12)

    def step(at):
        return vdd * np.clip((time - at) / 10e-12, 0.0, 1.0)

    up = step(100e-12) - step(160e-12)
    down = step(105e-12) - step(160e-12)
    return {"time": time, "v(clk_ref)": step(100e-12), "v(fb)": step(105e-12), "v(bb)": step(120e-12),
            "v(up)": up, "v(dn)": down}


def test_decision_takes_the_long_tail_when_a_pulse_outlasts_the_short_one(monkeypatch):
    tails = []

    def edge(tag, seed, skew, prior, tail):
        tails.append(tail)
        return _edge_run(150e-12 if tail == bench.DECISION_TAIL else 300e-12)

    fake = bench.Bench.__new__(bench.Bench)
    fake.vdd = 0.7
    fake.settled = {}
    monkeypatch.setattr(fake, "edge", edge)
    skew, decided, width = fake.decision(0, 0, 5e-12)
    assert tails == [bench.DECISION_TAIL, 4 * bench.DECISION_TAIL]
    assert skew == pytest.approx(5e-12, abs=0.1e-12)
    assert decided == 1
    assert width == pytest.approx(5e-12, abs=0.1e-12)


def test_decision_fails_when_no_tail_ends_the_pulses(monkeypatch):
    fake = bench.Bench.__new__(bench.Bench)
    fake.vdd = 0.7
    fake.settled = {}
    monkeypatch.setattr(fake, "edge", lambda tag, seed, skew, prior, tail: _edge_run(150e-12))
    with pytest.raises(bench.BenchError):
        fake.decision(0, 0, 5e-12)


def _pump_run(stop, vdd=0.7):
    data = _edge_run(stop, vdd)
    time = data["time"]
    data["i(vmeas)"] = 1e-6 + np.where((time > 110e-12) & (time < 260e-12), 100e-6, 0.0)
    return data


def test_pump_takes_the_long_tail_when_the_current_outlasts_the_short_one(monkeypatch):
    tails = []

    def edge(tag, seed, skew, prior, tail, **params):
        tails.append(tail)
        return _pump_run(250e-12 if tail == bench.PUMP_TAIL else 400e-12)

    fake = bench.Bench.__new__(bench.Bench)
    fake.vdd = 0.7
    monkeypatch.setattr(fake, "edge", edge)
    result = fake.pump(0, 5e-12)
    assert tails == [bench.PUMP_TAIL, 2 * bench.PUMP_TAIL]
    assert result["charge"] == pytest.approx(100e-6 * 150e-12, rel=0.02)
    assert result["up"] - result["down"] == pytest.approx(5e-12, abs=0.1e-12)

    monkeypatch.setattr(fake, "edge", lambda tag, seed, skew, prior, tail, **params: _pump_run(250e-12))
    with pytest.raises(bench.BenchError):
        fake.pump(0, 5e-12)


def test_settle_time():
    time = np.arange(0.0, 200e-12, 1e-12)
    rising = 0.7 * np.clip((time - 50e-12) / 20e-12, 0.0, 1.0)
    # within 10% of the supply from 68 ps on
    assert bench.settle_time(time, rising, 0.7) == pytest.approx(68e-12, abs=1.01e-12)
    assert bench.settle_time(time, 0.7 - rising, 0.7) == pytest.approx(68e-12, abs=1.01e-12)
    assert bench.settle_time(time, np.full(time.size, 0.7), 0.7) == 0.0
    with pytest.raises(measure.MeasurementError):
        bench.settle_time(time, rising[:-1], 0.7)


def test_decisions_start_from_the_nominal_settling_time(monkeypatch):
    tails = []

    def edge(tag, seed, skew, prior, tail):
        tails.append((seed, tail))
        return _edge_run(bench.START + abs(skew) + 40e-12 + tail)

    fake = bench.Bench.__new__(bench.Bench)
    fake.vdd = 0.7
    fake.settled = {}
    monkeypatch.setattr(bench, "START", 95e-12)
    monkeypatch.setattr(fake, "edge", edge)
    fake.decision(0, 0, 5e-12)
    # bb settles at 128 ps and the pulses end at 165 ps, 65 ps after the later source edge
    assert fake.settled[0] == pytest.approx(65e-12, abs=1.01e-12)
    learned = 65e-12 + bench.SETTLE_MARGIN - 40e-12
    fake.decision(0, 0, -8e-12)
    fake.decision(3, 0, 5e-12)
    assert tails == [(0, bench.DECISION_TAIL), (0, pytest.approx(learned, abs=1.01e-12)),
                     (3, pytest.approx(learned, abs=1.01e-12))]
    assert fake.settled[0] == pytest.approx(65e-12, abs=1.01e-12)
    assert fake.tails(1) == [bench.DECISION_TAIL, 4 * bench.DECISION_TAIL]

    # a seed whose pulses outlast the learned tail takes the nominal one
    tails.clear()
    monkeypatch.setattr(fake, "edge", lambda tag, seed, skew, prior, tail: (
        tails.append(tail) or _edge_run(150e-12 if tail < bench.DECISION_TAIL else 300e-12)))
    fake.decision(4, 0, 5e-12)
    assert tails[1:] == [bench.DECISION_TAIL]


def test_a_learned_tail_past_the_nominal_one_replaces_it():
    fake = bench.Bench.__new__(bench.Bench)
    fake.settled = {0: 125e-12}
    learned = 125e-12 + bench.SETTLE_MARGIN - 40e-12
    assert fake.tails(0) == [pytest.approx(learned), 4 * bench.DECISION_TAIL]


def test_balance_skew_from_the_code_0_runs():
    cycles = {(0, size): {"skew": size + 1e-12, "charge": -2e-15 * (size + 1e-12 - 0.4e-12) / 5e-12}
              for size in bench.signed(bench.ZERO_PULSES)}
    cycles[7, 0.0] = {"skew": 0.0, "charge": 5e-15}
    assert bench.balance_skew(cycles) == pytest.approx(0.4e-12, abs=1e-16)
    shifted = {key: {"skew": value["skew"], "charge": value["charge"] - 9e-15} for key, value in cycles.items()}
    with pytest.raises(measure.MeasurementError):
        bench.balance_skew(shifted)


def test_train_spaces_every_pulse_of_every_code():
    events, stop = bench.train({0: [5e-12, 20e-12], 7: [5e-12]}, offset=-2e-12, start=30e-12, gap=200e-12)
    assert [(event["code"], event["size"]) for event in events] == [
        (0, -20e-12), (0, -5e-12), (0, 0.0), (0, 5e-12), (0, 20e-12), (7, -5e-12), (7, 0.0), (7, 5e-12)]
    assert events[0]["start"] == pytest.approx(30e-12)
    assert events[0]["skew"] == pytest.approx(-18e-12)
    assert events[1]["start"] == pytest.approx(30e-12 + 18e-12 + 200e-12)
    assert events[3]["skew"] == pytest.approx(7e-12)
    for event, after in zip(events, events[1:]):
        assert event["start"] < event["stop"] < after["start"]
        assert event["start"] + abs(event["skew"]) + bench.TRAIN_HOLD + bench.SOURCE_EDGE < event["stop"]
    # the code change and its settling lie outside every window
    assert events[5]["start"] - events[4]["stop"] == pytest.approx(bench.CODE_SETTLE + bench.WINDOW_LEAD)
    assert events[-1]["stop"] == stop
    with pytest.raises(measure.MeasurementError):
        bench.train({0: [5e-12]}, offset=0.0, gap=bench.TRAIN_HOLD)
    with pytest.raises(measure.MeasurementError):
        bench.train({}, offset=0.0)


def test_train_sources_put_each_edge_at_its_skew():
    events, _ = bench.train({0: [5e-12], 7: [5e-12]}, offset=0.0, start=30e-12, gap=200e-12)
    ref, fb, codes = bench.train_sources(events, vdd=0.7)
    for points in (ref, fb, *codes):
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
    rises_ref = [time for (time, value), (_, after) in zip(ref, ref[1:]) if value == 0 and after == 0.7]
    rises_fb = [time for (time, value), (_, after) in zip(fb, fb[1:]) if value == 0 and after == 0.7]
    assert [b - a for a, b in zip(rises_ref, rises_fb)] == pytest.approx([event["skew"] for event in events])
    # code 0 to code 7 sets every bit, CODE_SETTLE ahead of the first pulse at code 7
    first = next(event for event in events if event["code"] == 7)
    for points in codes:
        assert points[0] == (0.0, 0)
        assert points[-2] == (pytest.approx(first["start"] - bench.CODE_SETTLE), 0)
        assert points[-1][1] == 0.7
    ref, fb, codes = bench.train_sources(bench.train({5: [5e-12]}, offset=0.0)[0], vdd=0.7)
    assert [points[0][1] for points in codes] == [0.7, 0, 0.7]


def test_with_sources_replaces_one_line_each():
    text = "* deck\nvsref refsource 0 pulse(0 {vdd} 1n)\nvsfb fbsource 0 pulse(0 {vdd} 2n)\n.end\n"
    changed = bench.with_sources(text, {"vsref": [(0.0, 0), (1e-12, "{vdd}")]})
    assert "vsref refsource 0 pwl(0.000000000e+00 0 1.000000000e-12 {vdd})" in changed
    assert "vsfb fbsource 0 pulse(0 {vdd} 2n)" in changed
    with pytest.raises(bench.BenchError):
        bench.with_sources(text, {"vsclock": [(0.0, 0)]})
    with pytest.raises(bench.BenchError):
        bench.with_sources(text + "vsref refsource 0 0\n", {"vsref": [(0.0, 0)]})


def _box(time, begin, end, ramp=2e-12):
    """1 from begin to end with linear edges of ramp centred on them, so its area is end - begin."""
    return np.clip((time - begin) / ramp + 0.5, 0, 1) - np.clip((time - end) / ramp + 0.5, 0, 1)


def _train_run(events, up_current, down_current, vdd=0.7, step=0.25e-12, quiescent=2e-9):
    """A train's waveforms: the ports' edges at the sources' plus 5 ps, UP and DN from 30 ps past them to
    the pfd's reset 35 ps after the later one, and the current a box of the given size under each."""
    stop = events[-1]["stop"]
    time = np.arange(0.0, stop + step / 2, step)
    waves = {name: np.zeros(time.size) for name in ("v(clk_ref)", "v(fb)", "v(up)", "v(dn)")}
    current = np.full(time.size, quiescent)
    for event in events:
        rise_ref = event["start"] + max(-event["skew"], 0.0)
        rise_fb = event["start"] + max(event["skew"], 0.0)
        reset = max(rise_ref, rise_fb) + 30e-12 + 35e-12
        waves["v(clk_ref)"] += vdd * _box(time, rise_ref + 5e-12, reset + 20e-12)
        waves["v(fb)"] += vdd * _box(time, rise_fb + 5e-12, reset + 20e-12)
        high_up = _box(time, rise_ref + 30e-12, reset)
        high_down = _box(time, rise_fb + 30e-12, reset)
        waves["v(up)"] += vdd * high_up
        waves["v(dn)"] += vdd * high_down
        current += down_current[event["code"]] * high_down - up_current[event["code"]] * high_up
    return {"time": time, "i(vmeas)": current, **waves}


def test_train_charges_give_each_pulse_its_own_charge():
    events, _ = bench.train({0: [5e-12, 100e-12], 7: [5e-12]}, offset=0.0, start=30e-12, gap=200e-12)
    data = _train_run(events, {0: 400e-6, 7: 550e-6}, {0: 380e-6, 7: 600e-6})
    found = bench.train_charges(data, events, 0.7)
    rows = bench.charge_rows(found, [0], [5e-12, 100e-12]) + bench.charge_rows(found, [7], [5e-12])
    assert [row[4] for row in rows] == pytest.approx([400 / 380, 400 / 380, 550 / 600], rel=0.01)
    assert rows[1][2] == pytest.approx(-400e-6 * 100e-12, rel=0.01)
    assert rows[1][3] == pytest.approx(380e-6 * 100e-12, rel=0.01)
    assert found[0, 100e-12]["skew"] == pytest.approx(100e-12, abs=0.1e-12)
    assert found[0, -5e-12]["skew"] == pytest.approx(-5e-12, abs=0.1e-12)
    assert found[0, 0.0]["up"] == pytest.approx(35e-12, abs=0.3e-12)
    assert found[7, 5e-12]["up"] - found[7, 5e-12]["down"] == pytest.approx(5e-12, abs=0.3e-12)
    assert bench.balance_error_pct(rows) == pytest.approx(100 * (600 / 550 - 1), rel=0.02)
    assert bench.worst_row(rows) == rows[2]
    assert bench.worst_row(rows[::-1]) == rows[2]


def test_train_charges_fail_on_a_current_that_has_not_settled():
    events, _ = bench.train({0: [5e-12]}, offset=0.0, start=30e-12, gap=200e-12)
    data = _train_run(events, {0: 400e-6}, {0: 380e-6})
    last = events[1]["stop"]
    data["i(vmeas)"] = data["i(vmeas)"] + np.where((data["time"] > last - 60e-12) & (data["time"] < last), 100e-6, 0.0)
    with pytest.raises(bench.BenchError):
        bench.train_charges(data, events, 0.7)


def test_train_charges_fail_on_a_missing_edge_or_vector():
    events, _ = bench.train({0: [5e-12]}, offset=0.0, start=30e-12, gap=200e-12)
    data = _train_run(events, {0: 400e-6}, {0: 380e-6})
    cut = dict(data, **{"v(fb)": np.where(data["time"] > events[1]["start"], 0.0, data["v(fb)"])})
    with pytest.raises(measure.MeasurementError):
        bench.train_charges(cut, events, 0.7)
    with pytest.raises(measure.MeasurementError):
        bench.train_charges({key: value for key, value in data.items() if key != "i(vmeas)"}, events, 0.7)
