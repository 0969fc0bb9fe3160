import math

import numpy as np
import pytest

from benches import ring
from benches.ring import BenchError
from benchlib import ngspice, rawfile


def tuning(bands=4, top=5.0, step=0.08, span=0.12):
    """{(band, code): GHz} with band 0 fastest, equal steps of step and a dac span of span, in ln f."""
    table = {}
    for band in range(bands):
        middle = top * math.exp(-step * band)
        for code in (0, 512, 1023):
            table[band, code] = middle * math.exp(span * (code - 512) / 1023)
    return table


def ring_waves(frequency, stop, amplitude=0.2, common=0.2, dt=1e-12, start=0.0):
    """Eight phases 45 degrees apart, ph k lagging ph0, from start to stop."""
    time = np.arange(0.0, stop, dt)
    phases = []
    for k in range(8):
        wave = common + amplitude * np.sin(2 * np.pi * frequency * time - k * np.pi / 4)
        phases.append(np.where(time >= start, wave, common))
    return time, phases


def test_window_frequency_of_known_phases():
    time, phases = ring_waves(4e9, 3e-9)
    crossings = ring.pair_crossings(time, phases) + ring.pair_crossings(time, phases, rising=False)
    assert ring.window_frequency(crossings, 0.5e-9, 1.0e-9) == pytest.approx(4e9, rel=1e-4)
    time, phases = ring_waves(2e9, 3e-9)
    crossings = ring.pair_crossings(time, phases)
    assert ring.window_frequency(crossings, 0.5e-9, 2.0e-9) == pytest.approx(2e9, rel=1e-4)


def test_window_frequency_needs_a_whole_period():
    time, phases = ring_waves(2e9, 3e-9)
    crossings = ring.pair_crossings(time, phases)
    with pytest.raises(BenchError):
        ring.window_frequency(crossings, 0.5e-9, 0.6e-9)


def test_window_frequency_rejects_a_step_inside():
    slow_time, slow = ring_waves(3e9, 1e-9)
    time = np.arange(0.0, 2e-9, 1e-12)
    phases = []
    for k in range(8):
        first = 0.2 + 0.2 * np.sin(2 * np.pi * 3e9 * time - k * np.pi / 4)
        second = 0.2 + 0.2 * np.sin(2 * np.pi * 4e9 * (time - 1e-9) + 2 * np.pi * 3 - k * np.pi / 4)
        phases.append(np.where(time < 1e-9, first, second))
    crossings = ring.pair_crossings(time, phases)
    with pytest.raises(BenchError):
        ring.window_frequency(crossings, 0.2e-9, 1.9e-9)


def test_pair_crossings_need_eight_phases():
    time, phases = ring_waves(4e9, 1e-9)
    with pytest.raises(BenchError):
        ring.pair_crossings(time, phases[:7])


def test_gamma_of_a_power_law():
    currents = (1.4, 1.6)
    frequencies = tuple(3.0 * (current / 1.5) ** 0.6 for current in currents)
    assert ring.gamma(frequencies, currents) == pytest.approx(0.6)
    assert ring.gamma(frequencies[::-1], currents[::-1]) == pytest.approx(0.6)
    assert ring.gamma(frequencies[::-1], currents) == pytest.approx(-0.6)


@pytest.mark.parametrize("frequencies, currents", [((3.0, 3.1), (1.5, 1.5)), ((0.0, 3.1), (1.4, 1.6)),
                                                   ((3.0, 3.1), (-1.4, 1.6))])
def test_gamma_rejects_bad_points(frequencies, currents):
    with pytest.raises(BenchError):
        ring.gamma(frequencies, currents)


def test_overlap_of_known_steps():
    ranges = ring.band_ranges(tuning(step=0.08, span=0.12))
    pairs = ring.overlaps_pct(ranges)
    assert list(pairs) == [(0, 1), (1, 2), (2, 3)]
    for value in pairs.values():
        assert value == pytest.approx(100 * (math.exp(0.04) - 1), rel=1e-6)


def test_overlap_gap_is_negative_and_order_free():
    ranges = {0: (4.5, 5.0), 1: (3.8, 4.2)}
    assert ring.overlaps_pct(ranges)[0, 1] == pytest.approx(100 * (4.2 / 4.5 - 1))
    swapped = {0: (3.8, 4.2), 1: (4.5, 5.0)}
    assert ring.overlaps_pct(swapped)[0, 1] == pytest.approx(100 * (4.2 / 4.5 - 1))


def test_band_ranges_skip_bands_without_both_ends_and_reject_a_falling_band():
    table = tuning()
    del table[3, 0]
    assert sorted(ring.band_ranges(table)) == [0, 1, 2]
    table[2, 0], table[2, 1023] = table[2, 1023], table[2, 0]
    with pytest.raises(BenchError):
        ring.band_ranges(table)
    with pytest.raises(BenchError):
        ring.band_ranges({(0, 512): 4.0})


def test_overlap_in_window_takes_the_worst_pair_inside():
    ranges = {0: (4.6, 5.2), 1: (3.9, 4.7), 2: (3.4, 3.95), 3: (2.8, 3.45), 4: (2.3, 2.9)}
    assert ring.overlap_in_window(ranges) == pytest.approx(100 * (3.95 / 3.9 - 1))
    reordered = {band: ranges[band] for band in (3, 0, 4, 2, 1)}
    assert ring.overlap_in_window(reordered) == pytest.approx(100 * (3.95 / 3.9 - 1))
    with pytest.raises(BenchError):
        ring.overlap_in_window({0: (4.6, 5.2), 1: (4.3, 4.7)})


def test_coverage_stops_at_a_gap():
    ranges = {0: (4.6, 5.2), 1: (3.9, 4.7), 2: (3.0, 3.85), 3: (2.4, 3.1)}
    assert ring.coverage(ranges, window=(4.0, 4.5)) == pytest.approx((3.9, 5.2))
    assert ring.coverage(ranges, window=(2.5, 3.5)) == pytest.approx((2.4, 3.85))
    with pytest.raises(BenchError):
        ring.coverage({0: (4.6, 5.2)}, window=(3.0, 4.0))


def test_landing_from_the_count_rule():
    mids = {3: 3.8, 4: 3.5, 5: 3.2}
    low, high = ring.landing(mids, 4)
    assert low == pytest.approx(math.log(1 / (66 / 64)))
    assert high == pytest.approx(math.log(3.8 / (65 / 64) / 3.5))
    assert high - low == pytest.approx(math.log(3.8 / 3.5) + math.log((66 / 64) / (65 / 64)))


def test_landing_is_clipped_to_the_window_and_the_fastest_band_is_open():
    mids = {0: 3.9, 1: 3.6}
    low, high = ring.landing(mids, 0)
    assert high == pytest.approx(math.log(4.0 / 3.9))
    assert ring.landing({0: 4.5, 1: 4.2}, 1) is None
    assert ring.landing({7: 3.0, 8: 2.8}, 8) is None
    with pytest.raises(BenchError):
        ring.landing({5: 3.5}, 5)


def test_hold_margins_take_the_worst_direction_and_condition():
    mids = {3: 3.8, 4: 3.5}
    landing = ring.landing(mids, 4)
    reach = {4: {"search": (0.12, 0.13), "hot": (0.12, 0.13), "cold": (0.12, 0.13)}}
    drifts = {4: {"search": 0.0, "hot": -0.02, "cold": 0.03}}
    up, down = ring.hold_margins(mids, reach, drifts)[4]
    assert up == pytest.approx(100 * math.expm1(0.12 - (landing[1] + 0.02)))
    assert down == pytest.approx(100 * math.expm1(0.13 - (0.03 - landing[0])))
    swapped = {4: {"search": 0.0, "cold": 0.03, "hot": -0.02}}
    assert ring.hold_margins(mids, reach, swapped)[4] == pytest.approx((up, down))
    with pytest.raises(BenchError):
        ring.hold_margins({0: 4.5, 1: 4.3}, {1: {"search": (0.1, 0.1)}}, {1: {"search": 0.0}})


def test_steady_and_running_of_a_settled_ring():
    time, phases = ring_waves(4e9, 2e-9)
    assert ring.steady(time, phases, 2e-9)
    assert ring.running(time, phases)


def test_a_ring_at_rest_or_latched_is_neither():
    time = np.arange(0.0, 2e-9, 1e-12)
    rest = [np.full_like(time, 0.2) for _ in range(8)]
    assert not ring.steady(time, rest, 2e-9)
    assert not ring.running(time, rest)
    latched = [np.full_like(time, 0.45 if k % 2 == 0 else 0.0) for k in range(8)]
    assert not ring.steady(time, latched, 2e-9)
    assert not ring.running(time, latched)


def test_a_small_or_late_oscillation_is_not_steady():
    time, phases = ring_waves(4e9, 2e-9, amplitude=0.05)
    assert not ring.steady(time, phases, 2e-9)
    assert not ring.running(time, phases)
    time, phases = ring_waves(4e9, 2e-9, start=1.6e-9)
    assert not ring.steady(time, phases, 2e-9)


def test_a_ring_that_is_slowing_is_not_steady():
    time = np.arange(0.0, 3e-9, 1e-12)
    phase = 2 * np.pi * (4e9 * time - 0.5e18 * time ** 2)
    phases = [0.2 + 0.2 * np.sin(phase - k * np.pi / 4) for k in range(8)]
    assert not ring.steady(time, phases, 3e-9)
    assert ring.running(time, phases)


def dac_log(codes, lsb=0.65e-6, carry=1.3e-6, base=1.1e-3):
    lines = ["noise before"]
    for code in codes:
        carries = code // 32
        current = base + lsb * (code - 32 * carries) + (31 * lsb + carry) * carries
        lines.append(f"dac {code} {current:.10g} {-current / 8:.10g} {-current:.10g}")
    return "\n".join(lines) + "\n"


def test_dac_figures_of_a_known_transfer():
    codes, pump = ring.dac_lines(dac_log([0, 1, 31, 32, 511, 512, 1023]))
    assert pump == {}
    figures = ring.dac_figures(codes)
    top = 1.1e-3 + 31 * (31 * 0.65e-6 + 1.3e-6) + 31 * 0.65e-6
    lsb = (top - 1.1e-3) / 1023
    assert figures["lsb"] == pytest.approx(lsb)
    assert figures["step_min"] == pytest.approx(0.65e-6 / lsb)
    assert figures["step_max"] == pytest.approx(1.3e-6 / lsb)
    middle = 1.1e-3 + 16 * (31 * 0.65e-6 + 1.3e-6)
    assert figures["ceq"] == pytest.approx(middle / lsb)
    assert figures["span"] == pytest.approx((top - 1.1e-3) / middle)
    assert figures["replica"] == pytest.approx(8.0)


def test_dac_finds_a_falling_step():
    codes, _ = ring.dac_lines(dac_log([0, 31, 32, 512, 1023], carry=-0.2e-6))
    assert ring.dac_figures(codes)["step_min"] < 0


def test_dac_lines_read_the_pump():
    _, pump = ring.dac_lines("dac 512 1e-3 -1.25e-4 -1e-3\npump 10 -1.3e-3\npump 27 -0.7e-3\n")
    assert pump == {10: pytest.approx(-1.3e-3), 27: pytest.approx(-0.7e-3)}


@pytest.mark.parametrize("text", ["", "dac 0 1 2\n", "dac 0 x 2 3\n", "dac 0 1 2 3\ndac 0 1 2 3\n",
                                  "dac 1024 1 2 3\n", "pump 10\n"])
def test_dac_rejects_a_garbled_log(text):
    with pytest.raises(BenchError):
        ring.dac_lines(text)


def test_dac_needs_its_end_codes():
    codes, _ = ring.dac_lines(dac_log(range(33)))
    with pytest.raises(BenchError):
        ring.dac_figures(codes)


def test_wanted_settings_around_the_window():
    table = tuning(bands=16, top=5.6, step=0.07, span=0.30)
    settings = ring.wanted(table)
    ends = sorted({band for band, code in settings if code == 0})
    assert ends == sorted({band for band, code in settings if code == 1023})
    low, high = 3.0 / 1.03, 4.0 * 1.03
    inside = [band for band in range(16) if table[band, 0] <= high and table[band, 1023] >= low]
    assert set(inside) <= set(ends)
    assert max(ends) in (max(inside), max(inside) + 1) and min(ends) in (min(inside), min(inside) - 1)
    mids = sorted(band for band, code in settings if code == 512)
    assert all(band - 1 in mids for band in mids if band > 0 and ring.landing(
        {b: table[b, 512] for b in range(16)}, band) is not None)
    with pytest.raises(BenchError):
        ring.wanted(tuning(bands=16, top=12.0, step=0.01, span=0.1))


def test_header_moves_temperature_and_supply(tmp_path):
    header = ".include kit.pm\n.option seed=1\n.temp 25\n.param vdd=0.7\n.param rscale=1\n"
    bench = ring.Bench("tt", 25, tmp_path, header=header, netlist=".subckt ring a\n.ends\n")
    text = bench.header(ring.Condition("hot", 105, 0.665))
    assert ".temp 105" in text and ".param vdd=0.665" in text and ".temp 25" not in text
    assert ".param rscale=1" in text
    seeded = bench.header(ring.Condition("hot", 105, 0.665), seed=3)
    assert seeded.startswith(".option seed=3") and ".option seed=1" not in seeded
    broken = ring.Bench("tt", 25, tmp_path, header=".include kit.pm\n.temp 25\n", netlist="")
    with pytest.raises(BenchError):
        broken.header(broken.condition)


def test_holds_are_the_other_temperature_and_the_supply_ends(tmp_path):
    bench = ring.Bench("ss", -20, tmp_path, header=".temp -20\n.param vdd=0.665\n", netlist="", vdd=0.665)
    names = [condition.name for condition in bench.holds()]
    assert names == ["105 C", "0.735 V"]
    bench = ring.Bench("tt", 105, tmp_path, header=".temp 105\n.param vdd=0.7\n", netlist="", vdd=0.7)
    assert [(c.temp, c.vdd) for c in bench.holds()] == [(-20, 0.7), (105, 0.665), (105, 0.735)]


def test_device_lines_come_from_the_netlist(tmp_path):
    netlist = ".subckt ring vdd vctl\nndiode vctl vctl vdd vdd pmos_slvt nfin=600 l=42n $ reason\n.ends ring\n"
    bench = ring.Bench("tt", 25, tmp_path, header=".temp 25\n.param vdd=0.7\n", netlist=netlist)
    assert bench.device("ring", "ndiode") == "nringdiode vctl vctl vdd vdd pmos_slvt nfin=600 l=42n"
    with pytest.raises(BenchError):
        bench.device("cpump", "npdiode")


def test_condition_tags():
    assert ring.tag(ring.Condition("-20 C", -20, 0.7)) == "m20c"
    assert ring.tag(ring.Condition("0.735 V", 25, 0.735)) == "0p735v"
    assert ring.tag(ring.Condition("search", 25, 0.7)) == "search"


def test_buffer_latches_start_every_buffer_one_way(tmp_path):
    netlist = (".subckt phase_buf vdd vss inp inn out\nnx latchp inp vss vss nmos_lvt nfin=1\n"
               "ny latchn inn vss vss nmos_lvt nfin=1\n.ends phase_buf\n"
               ".subckt div_buf vdd vss inp inn out\nnx latchp inp vss vss nmos_lvt nfin=1\n"
               "ny latchn inn vss vss nmos_lvt nfin=1\n.ends div_buf\n")
    bench = ring.Bench("ss", -20, tmp_path, header=".temp -20\n.param vdd=0.665\n", netlist=netlist, vdd=0.665)
    nodes = bench.buffer_latches()
    assert len(nodes) == 2 * 12
    assert nodes["xbuffer7.latchp"] == 0.0 and nodes["xdummy3.latchn"] == pytest.approx(0.665)
    bare = ring.Bench("ss", -20, tmp_path, header=".temp -20\n.param vdd=0.665\n",
                      netlist=netlist.replace("latchn", "other"), vdd=0.665)
    with pytest.raises(BenchError):
        bare.buffer_latches()


LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
vctl                                  0.412345
xbuffer0.latchp                              0
vsupply#branch                       -0.0123

 Reference value :  0.00000e+00
"""


def test_operating_point_reads_the_initial_solution():
    nodes = ring.operating_point("noise before\n" + LOG)
    assert nodes == {"vdd": 0.7, "vctl": pytest.approx(0.412345), "xbuffer0.latchp": 0.0}


@pytest.mark.parametrize("text", ["", "no solution here\n", LOG.replace("0.412345", "nan"),
                                  LOG.replace("0.412345", "0.41x"), LOG.split("----\n")[0] + "----\n\n"])
def test_operating_point_rejects_a_missing_or_garbled_log(text):
    with pytest.raises(BenchError):
        ring.operating_point(text)


def counted_stop(tmp_path, counts, stop):
    """Stop time of the count loop on eight phases whose pair k swings from 0.675 ns + k/8 ns on at 1 GHz."""
    lines = ["* count loop"]
    for k in range(4):
        delay = 0.3e-9 + k * 0.125e-9
        lines += [f"vp{k} ph{k} 0 sin(0.2 0.15 1g {delay:.6g})", f"vn{k} ph{k + 4} 0 sin(0.2 -0.15 1g {delay:.6g})"]
    lines += [".control", "save " + " ".join(f"v(ph{k})" for k in range(8)),
              ring.event_control("5p", stop, *counts), "write counted.raw " + " ".join(f"v(ph{k})" for k in range(8)),
              ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", tmp_path, "counted")
    return float(rawfile.read(tmp_path / "counted.raw")["time"][-1])


def test_count_loop_stops_after_the_crossings_of_the_latest_pair(tmp_path):
    # pair 3 starts at 0.675 ns, so its fifth rise is at 5.675 ns and its fourth pass of 50 mV before that
    stopped = counted_stop(tmp_path, (4, 5), 10e-9)
    assert 5.675e-9 <= stopped <= 5.675e-9 + 1.2 * ring.EVENT_CHECK
    stopped = counted_stop(tmp_path, (2, 2), 10e-9)
    assert 2.675e-9 <= stopped <= 2.675e-9 + 1.2 * ring.EVENT_CHECK


def test_count_loop_runs_to_the_limit_when_the_counts_are_not_reached(tmp_path):
    assert counted_stop(tmp_path, (4, 5), 3e-9) == pytest.approx(3e-9)


def test_start_deck_leaves_out_the_prescaler_and_the_idle_pump(tmp_path):
    netlist = (".subckt cpump vdd vss up dn pen irep vctl pcode0 pcode1 pcode2\n"
               "npdiode irep irep vdd vdd pmos_slvt nfin=48 l=42n $ mirror\n.ends cpump\n")
    bench = ring.Bench("tt", 25, tmp_path, header=".temp 25\n.param vdd=0.7\n", netlist=netlist)
    deck = bench.start_deck(None, ring.START_SETTING, "start", 1e-9, initial={"ph0": 0.4}, events=ring.STEADY_COUNTS[0])
    names = {line.split()[0] for line in deck.split("\n") if line.split()}
    assert not names & ring.START_LEAVES_OUT
    assert {"xring", "xdac", "xbias", "xbuffer7", "xdivider", "xdummy3", "ncpumppdiode"} <= names
    assert "ncpumppdiode irep irep vdd vdd pmos_slvt nfin=48 l=42n" in deck
    assert "resume" in deck and ".ic v(ph0)=0.4" in deck


def test_band_ends_only_without_mids():
    table = tuning(bands=16, top=5.6, step=0.07, span=0.30)
    full = ring.wanted(table)
    ends = ring.wanted(table, mids=False)
    assert ends == [setting for setting in full if setting[1] != 512]
    assert ends and all(code in (0, 1023) for _, code in ends)


def test_ci_start_seeds_cover_every_seed_over_the_six_conditions():
    shares = [ring.start_seeds(corner, temp, 16) for corner in ("tt", "ss", "ff") for temp in (-20, 105)]
    assert all(len(share) == ring.CI_START_SEEDS == len(set(share)) for share in shares)
    assert set().union(*shares) == set(range(1, 17))
    assert shares[0] != shares[1] and ring.start_seeds("ss", 105.0, 16) == shares[3]
    assert ring.start_seeds("nokit", 25, 16) == shares[0]
    assert ring.start_seeds("ff", 105, 16, every=True) == list(range(1, 17))
    assert ring.start_seeds("ff", 105, 2) == [1, 2] and ring.start_seeds("tt", -20, 0) == []


def test_oscillator_guide_leaves_the_phases_and_settings_free():
    nodes = {"ph0": 0.4, "ph7": 0.1, "band3": 0.7, "code9": 0.0, "code9_source": 0.0, "vctl": 0.41,
             "xring.xcore.rail": 0.5, "xbuffer0.ph": 0.2, "nbias": 0.45}
    assert ring.oscillator_guide(nodes) == {"vctl": 0.41, "xring.xcore.rail": 0.5, "xbuffer0.ph": 0.2, "nbias": 0.45}


def test_starts_document_lists_every_seed_and_a_failed_start():
    rows = [["tt", "-20", 1, 25.1e-9, 1.71e-9, 1.66e-9, 1], ["tt", "-20", 2, 25.2e-9, None, 1.61e-9, 0]]
    summary = [("tt, -20 °C", "1 of 2", "seeds 2 did not start", 90.0), ("ss, 105 °C", "stopped", "stopped: x", 6.0)]
    text = ring.starts_document(rows, summary)
    assert text.startswith(".. Generated by make ring-starts")
    assert "   tt, -20, 2, 25.20, did not run, 1.61, 0" in text
    assert "   tt, -20, 1, 25.10, 1.71, 1.66, 1" in text
    assert "     - 1.50" in text and "     - stopped: x" in text


def test_starts_need_a_seed(tmp_path):
    bench = ring.Bench("tt", 25, tmp_path, header=".temp 25\n.param vdd=0.7\n", netlist="")
    with pytest.raises(BenchError):
        ring.starts(bench, [])


def test_a_stop_at_the_long_step_moves_only_its_own_temperature_to_the_short_one(tmp_path):
    bench = ring.Bench("ff", 105, tmp_path, header=".temp 105\n.param vdd=0.735\n", netlist="")
    assert bench.fallback(105, "anchor") == bench.fallback(-20, "hold") == ring.STEP
    bench.stopped_at(-20)
    assert bench.fallback(-20, "hold") == ring.FALLBACK_STEP and bench.fallback(105, "ramp_1") == ring.STEP


def test_start_sweep_writes_every_condition_and_fails_on_a_stop(tmp_path, monkeypatch):
    def fake_starts(bench, seeds):
        if bench.corner == "ss" and bench.condition.temp == 105:
            raise ngspice.SimulationFailed("ngspice failed: Timestep too small")
        times = {(seed, state): 1e-9 * seed for seed in seeds for state in ring.START_STATES}
        return {seed: 1 for seed in seeds}, times, (0.0, 0.0)

    monkeypatch.setattr(ring, "starts", fake_starts)
    document = tmp_path / "starts.rst"
    assert not ring.sweep_starts(document, tmp_path / "runs")
    text = document.read_text()
    assert text.count("16 of 16") == 5 and "stopped: ngspice failed: Timestep too small" in text
    assert "   ff, 105, 16, 16.00, 16.00, 16.00, 1" in text
    monkeypatch.setattr(ring, "starts", lambda bench, seeds: ({1: 0}, {(1, state): None for state in ring.START_STATES},
                                                               (0.0, 0.0)))
    assert not ring.sweep_starts(document, tmp_path / "runs", corners=("tt",))
    assert "seed 1 did not start" in document.read_text()
