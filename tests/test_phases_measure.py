import math

import numpy as np
import pytest

from benchlib import measure
from benches import phases as phases_bench

PERIOD = 250e-12
STEP = 0.25e-12


def clock(time, delay, duty=0.5, edge=10e-12, high=0.7):
    """Trapezoid clock, rising through mid-swing at delay plus whole periods."""
    phase = ((time - delay + edge / 2) / PERIOD) % 1.0
    rise = edge / PERIOD
    shape = np.clip(np.minimum(phase / rise, (duty + rise - phase) / rise), 0.0, 1.0)
    return high * shape


def ring_node(time, delay):
    """Ring phase with a slow rise and a fast fall, swinging 0 to 0.5 V, high from delay for half a period."""
    phase = ((time - delay) / PERIOD) % 1.0
    rising = 0.5 * (1 - np.exp(-phase / 0.12))
    top = 0.5 * (1 - np.exp(-0.5 / 0.12))
    falling = top * np.exp(-(phase - 0.5) / 0.05)
    return np.where(phase < 0.5, rising, falling)


def pair_crossing():
    """Time from the start of a ring node's rise to where it meets its complement, by bisection."""
    time = np.array([0.0, 0.5 * PERIOD])
    for _ in range(60):
        middle = time.mean()
        above = ring_node(middle, 0.0) > ring_node(middle, PERIOD / 2)
        time[int(above)] = middle
    return time.mean()


CROSSING = pair_crossing()


def test_pair_crossing_is_where_the_halves_meet():
    time = np.arange(0, 2e-9, STEP)
    delay = 37e-12
    plus = ring_node(time, delay)
    minus = ring_node(time, delay + PERIOD / 2)
    upward = phases_bench.crossings(time, plus, minus)
    downward = phases_bench.crossings(time, plus, minus, rising=False)
    assert upward[2] - 2 * PERIOD - delay == pytest.approx(CROSSING, abs=0.05e-12)
    assert np.diff(upward) == pytest.approx(np.full(upward.size - 1, PERIOD), abs=0.05e-12)
    assert (downward[2] - upward[2]) % PERIOD == pytest.approx(PERIOD / 2, abs=0.05e-12)
    # an inverter's threshold on one node lands far from the pair's crossing
    single = measure.edges(time, plus, 0.35)
    assert single[2] - upward[2] > 10e-12
    swapped = phases_bench.crossings(time, minus, plus)
    assert (swapped[2] - upward[2]) % PERIOD == pytest.approx(PERIOD / 2, abs=0.05e-12)


def test_crossing_of_unequal_pair_fails():
    with pytest.raises(measure.MeasurementError):
        phases_bench.crossings(np.arange(10.0), np.zeros(10), np.zeros(9))


def test_delays_from_causes():
    causes = np.array([0.0, 250e-12, 500e-12])
    effects = np.array([-10e-12, 30e-12, 280e-12, 531e-12])
    assert phases_bench.delays(causes, effects, PERIOD) == pytest.approx([30e-12, 30e-12, 31e-12])
    # the latest cause counts
    assert phases_bench.delays(np.array([0.0, 100e-12]), np.array([130e-12]), PERIOD) == pytest.approx([30e-12])


def test_delay_of_a_missing_edge_fails():
    with pytest.raises(measure.MeasurementError):
        phases_bench.delays(np.array([0.0]), np.array([30e-12, 280e-12]), PERIOD)
    with pytest.raises(measure.MeasurementError):
        phases_bench.delays(np.array([]), np.array([30e-12]), PERIOD)


def eight_phases(offsets=None):
    offsets = np.zeros(8) if offsets is None else np.asarray(offsets)
    cycles = np.arange(12) * PERIOD
    return [cycles + phase * PERIOD / 8 + offsets[phase] for phase in range(8)]


def test_spacing_errors_of_known_phases():
    assert phases_bench.spacing_errors(eight_phases(), PERIOD) == pytest.approx(np.zeros(8), abs=1e-16)
    offsets = np.zeros(8)
    offsets[3] = 2e-12
    errors = phases_bench.spacing_errors(eight_phases(offsets), PERIOD)
    expected = np.zeros(8)
    expected[2], expected[3] = 2e-12, -2e-12
    assert errors == pytest.approx(expected, abs=1e-16)
    # the last phase is followed by the first of the next cycle
    offsets = np.zeros(8)
    offsets[0] = -1.5e-12
    errors = phases_bench.spacing_errors(eight_phases(offsets), PERIOD)
    assert errors[7] == pytest.approx(-1.5e-12, abs=1e-16)
    assert errors[0] == pytest.approx(1.5e-12, abs=1e-16)


def test_spacing_of_phases_out_of_order():
    errors = phases_bench.spacing_errors(eight_phases()[::-1], PERIOD)
    assert errors == pytest.approx(np.full(8, 0.75 * PERIOD), abs=1e-16)
    order = [0, 1, 2, 4, 3, 5, 6, 7]
    errors = phases_bench.spacing_errors([eight_phases()[phase] for phase in order], PERIOD)
    assert errors[2] == pytest.approx(PERIOD / 8)
    assert errors[3] == pytest.approx(0.75 * PERIOD)


def test_spacing_with_missing_phases_fails():
    with pytest.raises(measure.MeasurementError):
        phases_bench.spacing_errors(eight_phases()[:7], PERIOD)
    short = eight_phases()
    short[5] = short[5][:0]
    with pytest.raises(measure.MeasurementError):
        phases_bench.spacing_errors(short, PERIOD)
    with pytest.raises(measure.MeasurementError):
        phases_bench.spacing_errors(eight_phases(), float("nan"))


def test_worst_in_both_orders():
    assert phases_bench.worst([0.5, -2.0]) == -2.0
    assert phases_bench.worst([-2.0, 0.5]) == -2.0
    assert phases_bench.worst([2.0, -0.5]) == 2.0
    assert phases_bench.worst([-0.5, 2.0]) == 2.0
    with pytest.raises(measure.MeasurementError):
        phases_bench.worst([])
    with pytest.raises(measure.MeasurementError):
        phases_bench.worst([1.0, float("nan")])


def test_power_sign_and_window():
    time = np.arange(0, 1e-9, 1e-12)
    drawn = np.where(time < 0.5e-9, -1e-3, -3e-3)
    assert phases_bench.mean_power(time, drawn, 0.7, 0.6e-9, 0.9e-9) == pytest.approx(2.1e-3, rel=1e-3)
    assert phases_bench.mean_power(time, drawn, 0.7, 0.1e-9, 0.4e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert phases_bench.mean_power(time, -drawn, 0.7, 0.1e-9, 0.4e-9) == pytest.approx(-0.7e-3, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        phases_bench.mean_power(time, drawn, 0.7, 0.5e-9, 2e-9)


def ring_run(delays, duty=0.5, spacing=None):
    """A run as the ring deck saves it: nodes, outputs a fixed delay after their pair's crossing, supplies."""
    time = np.arange(0, 3e-9, STEP)
    spacing = np.zeros(8) if spacing is None else np.asarray(spacing)
    starts = [phase * PERIOD / 8 + spacing[phase] for phase in range(8)]
    duty = np.broadcast_to(duty, 8)
    data = {"time": time}
    for phase in range(8):
        data[f"v(ph{phase})"] = ring_node(time, starts[phase])
        data[f"v(out{phase})"] = clock(time, starts[phase] + CROSSING + delays[phase], duty=duty[phase])
    return data


def test_ring_figures_of_a_known_run():
    delays = np.full(8, 33e-12)
    delays[5] = 34e-12
    figures = phases_bench.phase_figures(ring_run(delays, duty=0.49), 0.7, 1e-9)
    assert figures["frequency_ghz"] == pytest.approx(4.0, abs=1e-3)
    assert figures["duty_min_pct"] == pytest.approx(49.0, abs=0.1)
    assert figures["duty_max_pct"] == pytest.approx(49.0, abs=0.1)
    assert figures["spacing_error_ps"] == pytest.approx(1.0, abs=0.02)
    assert figures["ring_spacing_error_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["buffer_delay_ps"] == pytest.approx(33.125, abs=0.02)
    assert figures["buffer_delay_spread_ps"] == pytest.approx(1.0, abs=0.02)


@pytest.mark.parametrize("start", [1.0e-9, 1.0e-9 + 0.3 * PERIOD, 1.0e-9 + 0.6 * PERIOD, 1.0e-9 + 0.9 * PERIOD])
def test_ring_figures_from_the_measured_window(start):
    delays = np.full(8, 33e-12)
    delays[5] = 34e-12
    duty = np.full(8, 0.5)
    duty[2], duty[7] = 0.485, 0.512
    data = ring_run(delays, duty=duty)
    keep = data["time"] <= start + phases_bench.MEASURED_CYCLES * PERIOD
    figures = phases_bench.phase_figures({name: values[keep] for name, values in data.items()}, 0.7, start)
    assert figures["frequency_ghz"] == pytest.approx(4.0, abs=1e-3)
    assert figures["duty_min_pct"] == pytest.approx(48.5, abs=0.1)
    assert figures["duty_max_pct"] == pytest.approx(51.2, abs=0.1)
    assert figures["spacing_error_ps"] == pytest.approx(1.0, abs=0.02)


def test_ring_figures_separate_ring_and_buffer():
    spacing = np.zeros(8)
    spacing[2] = spacing[6] = -1.5e-12
    figures = phases_bench.phase_figures(ring_run(np.full(8, 33e-12), spacing=spacing), 0.7, 1e-9)
    assert figures["ring_spacing_error_ps"] == pytest.approx(1.5, abs=0.02)
    assert figures["spacing_error_ps"] == pytest.approx(1.5, abs=0.02)
    assert figures["buffer_delay_spread_ps"] == pytest.approx(0.0, abs=0.02)


def test_ring_duty_extremes_in_both_orders():
    for low, high in ((3, 6), (6, 3)):
        duty = np.full(8, 0.5)
        duty[low], duty[high] = 0.485, 0.515
        figures = phases_bench.phase_figures(ring_run(np.full(8, 33e-12), duty=duty), 0.7, 1e-9)
        assert figures["duty_min_pct"] == pytest.approx(48.5, abs=0.1)
        assert figures["duty_max_pct"] == pytest.approx(51.5, abs=0.1)


def test_ring_figures_with_a_missing_or_garbled_vector_fail():
    data = ring_run(np.full(8, 33e-12))
    del data["v(out6)"]
    with pytest.raises(measure.MeasurementError):
        phases_bench.phase_figures(data, 0.7, 1e-9)
    data = ring_run(np.full(8, 33e-12))
    data["v(ph3)"][6000] = np.nan
    with pytest.raises(measure.MeasurementError):
        phases_bench.phase_figures(data, 0.7, 1e-9)


def test_pair_frequency_of_a_known_ring():
    data = ring_run(np.full(8, 33e-12))
    assert phases_bench.pair_frequency(data, 1e-9) == pytest.approx(4e9, rel=1e-4)
    del data["v(ph4)"]
    with pytest.raises(measure.MeasurementError):
        phases_bench.pair_frequency(data, 1e-9)


def test_pair_frequency_needs_a_whole_period():
    data = ring_run(np.full(8, 33e-12))
    with pytest.raises(measure.MeasurementError):
        phases_bench.pair_frequency(data, 2.9e-9)


RING_LINE = ".subckt ring vdd vss vctl band0 band1 band2 band3 BAND4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 m=1\n.ends ring\n"


def test_band_ports_follow_the_ring():
    ports = phases_bench.subckt_ports(RING_LINE, "ring")
    assert ports[:3] == ["vdd", "vss", "vctl"]
    assert "m=1" not in ports
    assert phases_bench.numbered(ports, "band") == [f"band{index}" for index in range(5)]
    assert phases_bench.numbered(ports[:7], "band") == [f"band{index}" for index in range(4)]


def test_missing_ring_or_band_bit_fails():
    with pytest.raises(phases_bench.BenchError):
        phases_bench.subckt_ports(RING_LINE, "idac")
    ports = phases_bench.subckt_ports(RING_LINE.replace("band0 ", ""), "ring")
    with pytest.raises(phases_bench.BenchError):
        phases_bench.numbered(ports, "band")
    with pytest.raises(phases_bench.BenchError):
        phases_bench.numbered(["vdd", "ph0"], "band")


def test_ring_line_keeps_the_port_order():
    ports = phases_bench.subckt_ports(RING_LINE, "ring")

    class Blocks:
        ring_ports = ports

    line = phases_bench.Blocks.ring_line(Blocks(), "vddring")
    assert line == "xring vddring 0 vctl band0 band1 band2 band3 band4 " + " ".join(f"ph{k}" for k in range(8)) + " ring"


def test_band_step_from_the_end_bands():
    assert phases_bench.band_step({0: 200e-12, 15: 440e-12}) == pytest.approx(16e-12)
    assert phases_bench.band_step({15: 440e-12, 0: 200e-12}) == pytest.approx(16e-12)
    with pytest.raises(phases_bench.BenchError):
        phases_bench.band_step({3: 200e-12, 4: 200e-12})


def test_code_by_secant_in_log_frequency():
    # f = 3 GHz * exp(code / 2000): 3.2 GHz lies at code 129.07
    points = {code: 3e9 * math.exp(code / 2000) for code in (0, 512)}
    assert phases_bench.code_for(points, 3.2e9, 1024) == 129
    assert phases_bench.code_for({512: points[512], 0: points[0]}, 3.2e9, 1024) == 129
    # the two points nearest the target are used
    points[1000] = 1.0e9
    points[100] = 3e9 * math.exp(100 / 2000)
    assert phases_bench.code_for(points, 3.2e9, 1024) == 129
    # out of reach is clipped to the dac
    assert phases_bench.code_for({0: 3e9, 512: 3.3e9}, 9e9, 1024) == 1023
    assert phases_bench.code_for({0: 3e9, 512: 3.3e9}, 1e9, 1024) == 0


def test_code_with_a_falling_frequency_fails():
    with pytest.raises(phases_bench.BenchError):
        phases_bench.code_for({0: 3.3e9, 512: 3.0e9}, 3.1e9, 1024)
    with pytest.raises(phases_bench.BenchError):
        phases_bench.code_for({0: 3.3e9}, 3.1e9, 1024)


class ModelRing:
    """A ring whose period is linear in the band and whose frequency goes as the dac current to the 0.6."""

    def __init__(self, bands=16):
        self.blocks = type("Blocks", (), {"bands": bands, "codes": 1024})()
        self.runs = []

    def truth(self, band, code):
        return 1 / (200e-12 + 16e-12 * band) * ((1 + 0.4 * (code - 512) / 1024) ** 0.6)

    def frequency(self, band, code, expected):
        self.runs.append((band, code))
        self.expected = getattr(self, "expected", []) + [expected]
        return self.truth(band, code)

    def currents(self, codes):
        return {code: 1.5e-3 * (1 + 0.4 * (code - 512) / 1024) for code in codes}


@pytest.mark.parametrize("target", [3.0e9, 4.0e9])
def test_tune_reaches_the_target_and_ends_on_it(target):
    ring = ModelRing()
    tuning = phases_bench.tune(ring, target)
    band, code, found = tuning.band, tuning.code, tuning.frequency
    assert found == pytest.approx(target, rel=phases_bench.TUNE_TOLERANCE)
    assert tuning.gamma == pytest.approx(0.6, rel=1e-6)
    assert tuning.lsb == pytest.approx(1.5e-3 * 0.4 / 1024, rel=1e-6)
    assert ring.runs[-1] == (band, code)
    assert found == ring.truth(band, code)
    # the band is the one whose mid-code frequency lies nearest the target
    nearest = min(range(16), key=lambda b: abs(math.log(ring.truth(b, 512) / target)))
    assert band == nearest
    assert len(ring.runs) <= phases_bench.TUNE_RUNS


def test_tune_runs_no_setting_twice():
    for target in (3.0e9, 4.0e9, 5.1e9, 2.26e9):
        ring = ModelRing()
        tuning = phases_bench.tune(ring, target)
        assert len(set(ring.runs)) == len(ring.runs)
        assert len(ring.runs) <= 5
        assert tuning.frequency == pytest.approx(target, rel=phases_bench.TUNE_TOLERANCE)
    # an end band is taken from its own run at mid-code
    assert ring.runs[:2] == [(0, 512), (15, 512)] and tuning.band == 15


def test_slowest_band_run_is_sized_from_the_fastest_band():
    ring = ModelRing()
    phases_bench.tune(ring, 3.0e9)
    fastest, slowest = ring.truth(0, 512), ring.truth(15, 512)
    assert ring.expected[:2] == [3.0e9, pytest.approx(phases_bench.SLOWEST * fastest)]
    # the run then holds the slowest band's whole period after its settling
    assert (phases_bench.SETTLE_CYCLES + phases_bench.MEASURED_CYCLES) / ring.expected[1] > \
        phases_bench.SETTLE_CYCLES / ring.expected[1] + 1.25 / slowest


def test_tune_past_the_slowest_band_at_mid_code_goes_on_below_it():
    ring = ModelRing()
    tuning = phases_bench.tune(ring, 2.1e9)
    assert tuning.band == 15 and tuning.code < 512
    assert tuning.frequency == pytest.approx(2.1e9, rel=phases_bench.TUNE_TOLERANCE)
    with pytest.raises(phases_bench.BenchError):
        phases_bench.tune(ModelRing(), 1.95e9)


def test_gain_leaves_out_the_band_first_run():
    ring = ModelRing()
    truth = ring.truth
    # the first run of a band at mid-code reads 0.2% fast, the others are right
    ring.truth = lambda band, code: truth(band, code) * (1.002 if code == 512 else 1.0)
    tuning = phases_bench.tune(ring, 2.9e9)
    codes = [code for band, code in ring.runs if band == tuning.band]
    assert len(codes) >= 3
    assert tuning.gamma == pytest.approx(0.6, rel=1e-6)


def test_tune_out_of_range_fails():
    with pytest.raises(phases_bench.BenchError):
        phases_bench.tune(ModelRing(), 9e9)
    with pytest.raises(phases_bench.BenchError):
        phases_bench.tune(ModelRing(), 1e9)


def test_moving_nets_are_held_and_sources_left_out():
    data = {"time": np.array([0.0, 1e-12, 2e-12]), "v(ph0)": np.array([0.0, 0.4, 0.2]),
            "v(band0)": np.array([0.0, 0.7, 0.7]), "v(n.xring.nup0#di)": np.array([0.0, 0.3, 0.1]),
            "i(vring)": np.array([0.0, 1e-3, 0.0]), "v(vctl)": np.array([0.37, 0.38, 0.375]),
            "v(xring.bank0_0)": np.array([-0.2, 0.3, 0.25])}
    state = phases_bench.moving_state(data)
    assert state == {"ph0": 0.2, "band0": 0.7, "xring.bank0_0": 0.25}
    lines = phases_bench.held_start(state, ["vband0 band0 0 {0*vdd}", "xring vdd 0 ring"])
    assert lines == [".ic v(ph0)=0.2 v(xring.bank0_0)=0.25"]
    with pytest.raises(phases_bench.BenchError):
        phases_bench.moving_state({"time": np.array([0.0, 1.0]), "v(vctl)": np.array([0.37, 0.37])})


BANK_RING = """.subckt ring vdd vss vctl band0 band1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
cfixed0 ph0 vss 96f
cband0_0 ph0 bank0_0 {24f*cscale}
nswitch0_0 bank0_0 band0 vss vss nmos_slvt nfin=24 l=21n $ a comment with band1
cband0_1 bank0_1 ph0 {48f*cscale}
nswitch0_1 vss band1 bank0_1 vss nmos_slvt nfin=48 l=21n
cband1_0 ph1 bank1_0 {24f*cscale}
nswitch1_0 bank1_0 band0 vss vss nmos_slvt nfin=24 l=21n
cband1_1 ph1 bank1_1 {48f*cscale}
nswitch1_1 bank1_1 band1 vss vss nmos_slvt nfin=48 l=21n
.ends ring
"""


def test_bank_nodes_from_the_ring():
    banks = phases_bench.bank_nodes(BANK_RING, 2)
    assert banks == {"bank0_0": (0, 0), "bank0_1": (0, 1), "bank1_0": (1, 0), "bank1_1": (1, 1)}
    with pytest.raises(phases_bench.BenchError):
        phases_bench.bank_nodes(BANK_RING, 1)
    with pytest.raises(phases_bench.BenchError):
        phases_bench.bank_nodes(BANK_RING.replace("cband", "rband"), 2)
    with pytest.raises(phases_bench.BenchError):
        phases_bench.bank_nodes(BANK_RING.replace(".subckt ring", ".subckt other"), 2)


def test_bank_start_carries_the_off_nodes_over():
    banks = phases_bench.bank_nodes(BANK_RING, 2)
    # left by a run at band 1: bit 0 on, bit 1 off
    state = {"ph0": 0.4, "ph1": 0.02, "vctl": 0.3, "xring.bank0_1": 0.12, "xring.bank1_1": 0.07,
             "xring.bank0_0": 0.001}
    # same band: the off nodes held where they were, the on ones left free
    assert phases_bench.bank_start(state, 1, 1, banks) == {"ph0": 0.4, "ph1": 0.02, "xring.bank0_1": 0.12,
                                                            "xring.bank1_1": 0.07}
    # band 0: bit 0 turns off and takes its phase's off level
    assert phases_bench.bank_start(state, 0, 1, banks) == {"ph0": 0.4, "ph1": 0.02, "xring.bank0_0": 0.12,
                                                            "xring.bank0_1": 0.12, "xring.bank1_0": 0.07,
                                                            "xring.bank1_1": 0.07}
    # band 3: every switch on, the phases alone
    assert phases_bench.bank_start(state, 3, 1, banks) == {"ph0": 0.4, "ph1": 0.02}
    # left by band 3, nothing was off, so nothing is carried over
    assert phases_bench.bank_start(state, 0, 3, banks) == {"ph0": 0.4, "ph1": 0.02}


def test_high_share_of_a_known_clock():
    time = np.arange(0, 2e-9, STEP)
    for duty in (0.47, 0.53):
        share = phases_bench.high_share(time, clock(time, 20e-12, duty=duty), 0.35, PERIOD)
        assert share == pytest.approx(duty, abs=1e-3)
    # one and a half periods hold a whole high pulse
    keep = (time > 0.3e-9) & (time < 0.3e-9 + 1.5 * PERIOD)
    assert phases_bench.high_share(time[keep], clock(time[keep], 20e-12, duty=0.47), 0.35, PERIOD) == \
        pytest.approx(0.47, abs=1e-3)


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_high_share_from_a_low_pulse_alone(duty):
    time = np.arange(0, 2e-9, STEP)
    # rising 0.85 periods into a window of 1.2, so it holds a whole low pulse and no whole high one
    start = 20e-12 + 3 * PERIOD - 0.85 * PERIOD
    keep = (time > start) & (time < start + 1.2 * PERIOD)
    voltage = clock(time[keep], 20e-12, duty=duty)
    rising = measure.edges(time[keep], voltage, 0.35)
    falling = measure.edges(time[keep], voltage, 0.35, rising=False)
    assert np.searchsorted(falling, rising).max() == falling.size
    assert phases_bench.high_share(time[keep], voltage, 0.35, PERIOD) == pytest.approx(duty, abs=1e-3)


def test_high_share_without_a_whole_pulse_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(measure.MeasurementError):
        phases_bench.high_share(time, np.full(time.size, 0.7), 0.35, PERIOD)
    with pytest.raises(measure.MeasurementError):
        phases_bench.high_share(time, clock(time, 20e-12, duty=0.5), 0.35, PERIOD / 4)
    # a lone falling edge leaves neither a whole high nor a whole low pulse
    keep = (time > 20e-12 + 0.2 * PERIOD) & (time < 20e-12 + 0.8 * PERIOD)
    with pytest.raises(measure.MeasurementError):
        phases_bench.high_share(time[keep], clock(time[keep], 20e-12, duty=0.5), 0.35, PERIOD)


def test_probe_currents_are_read_in_their_codes():
    log = "ictl546 = 1.497898e-03\nictl512 = 1.486313e-03\n"
    assert phases_bench.probe_currents(log, [546, 512]) == {546: 1.497898e-3, 512: 1.486313e-3}
    with pytest.raises(phases_bench.BenchError):
        phases_bench.probe_currents(log, [546, 600])
    with pytest.raises(phases_bench.BenchError):
        phases_bench.probe_currents("ictl546 = -1.5e-03\n", [546])
    with pytest.raises(phases_bench.BenchError):
        phases_bench.probe_currents("ictl546 = garbled\n", [546])


def model_tuning():
    # 4 GHz at band 3, code 546, 1.5 mA; a band adds 16 ps; 0.34 uA a code; gamma 0.6
    return phases_bench.Tuning(3, 546, 4e9, 16e-12, 1.5e-3, 0.34e-6, 0.6, 16, 1024)


def test_seed_setting_keeps_the_tuned_one_at_nominal_current():
    assert model_tuning().setting(4e9, 1.0) == (3, 546)


def test_seed_setting_follows_the_current():
    tuning = model_tuning()
    # 2% more current needs 2% / 0.34 uA * 1.5 mA fewer codes in the same band
    band, code = tuning.setting(4e9, 1.02)
    assert band == 3
    assert code == pytest.approx(546 + (1.5e-3 / 1.02 - 1.5e-3) / 0.34e-6, abs=1)
    # a quarter more current moves to a slower band, whose needed current is checked by the model itself
    band, code = tuning.setting(4e9, 1.25)
    assert band > 3
    period = 250e-12 + 16e-12 * (band - 3)
    current = 1.25 * (1.5e-3 + (code - 546) * 0.34e-6)
    assert (current / 1.5e-3) ** 0.6 / period == pytest.approx(4e9, rel=2e-3)
    # and a quarter less to a faster one
    assert tuning.setting(4e9, 0.75)[0] < 3


def test_seed_setting_out_of_reach_is_the_nearest_end():
    assert model_tuning().setting(4e9, 20.0) == (15, 0)
    assert model_tuning().setting(4e9, 0.05) == (0, 1023)
    with pytest.raises(phases_bench.BenchError):
        phases_bench.Tuning(3, 546, 4e9, 16e-12, 1.5e-3, 0.34e-6, -0.6, 16, 1024)


def test_ring_period_from_a_short_window():
    data = ring_run(np.full(8, 33e-12))
    time = data["time"]
    keep = (time > 1.01e-9) & (time < 1.01e-9 + 1.3 * PERIOD)
    nodes = [data[f"v(ph{phase})"][keep] for phase in range(8)]
    assert phases_bench.ring_period(time[keep], nodes) == pytest.approx(PERIOD, abs=0.05e-12)
    with pytest.raises(measure.MeasurementError):
        phases_bench.ring_period(time[keep], nodes[:7])
    short = (time > 1.01e-9) & (time < 1.01e-9 + 0.9 * PERIOD)
    with pytest.raises(measure.MeasurementError):
        phases_bench.ring_period(time[short], [data[f"v(ph{phase})"][short] for phase in range(8)])


def fake_bench(tmp_path):
    bench = phases_bench.Bench.__new__(phases_bench.Bench)
    bench.folder = tmp_path
    bench.header = "* header\n"
    bench.blocks = type("Blocks", (), {"text": ""})()
    bench.netlist = lambda seed: (bench.header, "blocks.spice")
    bench.gmin_tries = []
    return bench


@pytest.mark.parametrize("log, tries", [("Error: Transient op failed, timestep too small\n", 3),
                                        ("doAnalyses: TRAN:  Timestep too small; time = 3.4e-10\n", 1)])
def test_only_a_failed_operating_point_moves_to_the_next_start(tmp_path, monkeypatch, log, tries):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if len(decks) < 3:
            (folder / f"{name}.log").write_text(log)
            raise phases_bench.ngspice.SimulationFailed("failed")
        (folder / f"{name}.raw").write_text("")
        return ""

    monkeypatch.setattr(phases_bench.ngspice, "run", run)
    monkeypatch.setattr(phases_bench.rawfile, "read", lambda path: {"time": np.zeros(2)})
    state = {"ph0": 0.4, "ph4": 0.01, "xbuf0.latchp": 0.6}
    bench = fake_bench(tmp_path)
    if tries == 1:
        with pytest.raises(phases_bench.ngspice.SimulationFailed):
            bench.simulate("run", ["xring vdd 0 ring"], 1e-9, state=state)
        assert len(decks) == 1
    else:
        bench.simulate("run", ["xring vdd 0 ring"], 1e-9, state=state)
        assert len(decks) == 3
        assert "v(xbuf0.latchp)" not in decks[0] and "v(ph0)=0.4" in decks[0] and "gminsteps=20" in decks[0]
        assert "v(xbuf0.latchp)" not in decks[1] and "v(ph0)=0.4" in decks[1] and "gminsteps" not in decks[1]
        assert "v(xbuf0.latchp)=0.6" in decks[2] and "gminsteps=20" in decks[2]


def failing_runs(monkeypatch, failures, fails=None):
    """ngspice stand-in whose first runs, or those that fails(name, text) picks, fail at the operating point.

    Returns the decks it was given."""
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if len(decks) <= failures or (fails and fails(name, text)):
            (folder / f"{name}.log").write_text("Error: Transient op failed, timestep too small\n")
            raise phases_bench.ngspice.SimulationFailed("failed")
        (folder / f"{name}.raw").write_text("")
        return ""

    monkeypatch.setattr(phases_bench.ngspice, "run", run)
    monkeypatch.setattr(phases_bench.rawfile, "read", lambda path: {"time": np.zeros(2)})
    return decks


def test_first_start_holds_the_off_bank_nodes(tmp_path, monkeypatch):
    decks = failing_runs(monkeypatch, 2)
    bench = fake_bench(tmp_path)
    bench.blocks.banks = phases_bench.bank_nodes(BANK_RING, 2)
    bench.state_band = 1
    state = {"ph0": 0.4, "ph1": 0.02, "xring.bank0_1": 0.12, "xbuf0.latchp": 0.6}
    bench.simulate("run", ["xring vdd 0 ring"], 1e-9, state=state, band=1)
    assert "v(xring.bank0_1)=0.12" in decks[0] and "v(xbuf0.latchp)" not in decks[0]
    assert "v(xring.bank0_1)=0.12" in decks[1] and "gminsteps" not in decks[1]
    assert "v(xring.bank0_1)" not in decks[2] and "v(ph0)=0.4" in decks[2]


class SeedRing:
    """A seed of ModelRing's ring whose dac steps up by a further 2.5% at the carry into its top bit."""

    def __init__(self, scale=1.0, step=0.025):
        self.scale, self.step, self.runs = scale, step, []

    def current(self, code):
        return self.scale * 1.5e-3 * (1 + 0.4 * (code - 512) / 1024 + (self.step if code >= 512 else 0))

    def currents(self, codes, seed=None):
        return {code: self.current(code) for code in codes}

    def seed_run(self, band, code, target, seed, attempt):
        self.runs.append((band, code))
        frequency = (self.current(code) / 1.5e-3) ** 0.6 / (200e-12 + 16e-12 * band)
        return {"frequency_ghz": frequency / 1e9}


def seed_tuning():
    # ModelRing tuned at 4 GHz: band 3 at code 480 gives 4.0 GHz within 0.1%
    step = 16e-12
    current = 1.5e-3 * (1 + 0.4 * (480 - 512) / 1024)
    frequency = (current / 1.5e-3) ** 0.6 / (200e-12 + 3 * step)
    return phases_bench.Tuning(3, 480, frequency, step, current, 1.5e-3 * 0.4 / 1024, 0.6, 16, 1024)


def test_seed_run_at_the_model_setting():
    ring = SeedRing(step=0.0)
    figures = phases_bench.seed_figures(ring, seed_tuning(), 4e9, 1)
    assert len(ring.runs) == 1
    assert figures["frequency_ghz"] == pytest.approx(4.0, rel=phases_bench.SEED_TOLERANCE)


def test_seed_across_a_dac_carry_step_takes_the_secant():
    # 2.5% more current from code 512 up lifts the ring by 1.5%, so the model lands on either side of the target
    ring = SeedRing(scale=0.975)
    figures = phases_bench.seed_figures(ring, seed_tuning(), 4e9, 1)
    assert 2 <= len(ring.runs) <= phases_bench.SEED_RUNS
    assert len({band for band, _ in ring.runs}) == 1
    assert figures["frequency_ghz"] == pytest.approx(4.0, rel=phases_bench.SEED_TOLERANCE)


def test_seed_across_a_dac_carry_gap_moves_to_another_band():
    # 5% at code 512 moves the ring by 3%, more than the tolerance on both sides, in band 3
    ring = SeedRing(scale=0.96, step=0.05)
    figures = phases_bench.seed_figures(ring, seed_tuning(), 4e9, 1)
    assert len(ring.runs) <= phases_bench.SEED_RUNS
    assert len({band for band, _ in ring.runs}) == 2
    assert sum(band == ring.runs[0][0] for band, _ in ring.runs) <= phases_bench.BAND_RUNS
    assert figures["frequency_ghz"] == pytest.approx(4.0, rel=phases_bench.SEED_TOLERANCE)


@pytest.mark.parametrize("scale", [0.95, 0.97, 1.05, 1.07])
def test_seed_across_a_falling_dac_carry_reaches_the_target(scale):
    ring = SeedRing(scale=scale, step=-0.05)
    figures = phases_bench.seed_figures(ring, seed_tuning(), 4e9, 1)
    assert len(ring.runs) <= phases_bench.SEED_RUNS
    assert figures["frequency_ghz"] == pytest.approx(4.0, rel=phases_bench.SEED_TOLERANCE)


def test_seed_out_of_reach_fails_after_one_run():
    for scale, end in ((0.3, (0, 1023)), (5.0, (15, 0))):
        ring = SeedRing(scale=scale)
        with pytest.raises(phases_bench.BenchError):
            phases_bench.seed_figures(ring, seed_tuning(), 4e9, 1)
        assert ring.runs == [end]


def test_gmin_steps_lead_unless_two_of_their_last_three_tries_failed(tmp_path, monkeypatch):
    failing = {"run1"}
    decks = failing_runs(monkeypatch, 0, lambda name, text: name in failing and "gminsteps=20" in text)
    names = []
    monkeypatch.setattr(phases_bench.ngspice, "run", lambda text, folder, name, inner=phases_bench.ngspice.run:
                        names.append(name) or inner(text, folder, name))

    def tried():
        return [(name, "gminsteps=20" in text) for name, text in zip(names, decks)]

    bench = fake_bench(tmp_path)
    state = {"ph0": 0.4, "ph4": 0.01}
    for index in range(3):
        bench.simulate(f"run{index}", ["xring vdd 0 ring"], 1e-9, state=state)
    # one failure: ngspice's own stepping serves run1 alone
    assert tried() == [("run0", True), ("run1", True), ("run1", False), ("run2", True)]

    # a second failure in three tries hands the lead to ngspice's own stepping for the rest of the run
    decks.clear()
    names.clear()
    failing.update({"run3"})
    for index in range(3, 6):
        bench.simulate(f"run{index}", ["xring vdd 0 ring"], 1e-9, state=state)
    assert tried() == [("run3", True), ("run3", False), ("run4", False), ("run5", False)]
    assert bench.gmin_tries == [True, False, True, False]
