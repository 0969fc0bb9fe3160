import math

import numpy as np
import pytest

from benches import noise_decks
from model import noise
from model.noise import NoiseError

FREF = 250e6


# spectra and integration

def test_white_frequency_noise_gives_known_jitter():
    level = 1e-20
    frequencies = noise.grid(FREF)
    timing = noise.free_running(frequencies, np.full(frequencies.size, level))
    expected = math.sqrt(level / (4 * math.pi ** 2) * (1 / 10e3 - 1 / 100e6))
    assert noise.integrated_jitter(frequencies, timing) == pytest.approx(expected, rel=2e-3)


def test_flat_timing_spectrum_integrates_over_the_band_only():
    frequencies = np.logspace(3, 9, 2000)
    value = noise.integrated_jitter(frequencies, np.full(frequencies.size, 4e-30), band=(1e4, 1e6))
    assert value == pytest.approx(math.sqrt(4e-30 * (1e6 - 1e4)), rel=1e-3)


def test_phase_noise_of_a_known_timing_density():
    # 1e-30 s^2/Hz at 4 GHz is (2 pi 4e9)^2 1e-30 / 2 rad^2/Hz
    assert noise.phase_noise_dbc(1e-30, 4e9) == pytest.approx(10 * math.log10((2 * math.pi * 4e9) ** 2 * 1e-30 / 2))


@pytest.mark.parametrize("frequencies, spectrum", [
    (np.logspace(5, 9, 50), np.ones(50)),
    (np.logspace(3, 7, 50), np.ones(50)),
    (np.logspace(3, 9, 50), -np.ones(50)),
    (np.logspace(3, 9, 50), np.full(50, np.nan)),
    (np.logspace(3, 9, 50), np.ones(49)),
    (np.logspace(9, 3, 50), np.ones(50)),
])
def test_integration_rejects_bad_spectra(frequencies, spectrum):
    with pytest.raises(NoiseError):
        noise.integrated_jitter(frequencies, spectrum)


def test_flicker_and_white_are_separated():
    frequencies = 4e9 * 10.0 ** np.arange(-6, 1)
    flicker, white = noise.split_flicker(frequencies, 3e-15 / frequencies + 2e-22, 4e7)
    assert flicker == pytest.approx(3e-15, rel=1e-6)
    assert white == pytest.approx(2e-22, rel=1e-6)


# the loop, shared with model/transfer.py

def test_noise_takes_the_model_s_transfers():
    from model.transfer import SampledLoop, closed_loop
    frequencies = np.array([1e5, 3e6, 2e7, 1e8])
    loop = noise.sampled_loop(0.15, 0.004, FREF)
    assert isinstance(loop, SampledLoop) and loop.delay == 1
    assert np.allclose(np.abs(loop.reference(frequencies)), closed_loop(0.15, 0.004, frequencies, FREF))
    z = np.exp(2j * np.pi * frequencies / FREF)
    assert np.allclose(noise.sampled_loop(0.2, 0.0, FREF).reference(frequencies), 0.2 / (z - 1 + 0.2))


def test_transfer_limits():
    loop = noise.sampled_loop(0.15, (0.15 / 4) ** 2, FREF)
    low, high = np.array([1e3]), np.array([100e6])
    assert abs(loop.reference(low)[0]) == pytest.approx(1, abs=1e-6)
    assert abs(loop.reference(high)[0]) < 0.15
    assert abs(loop.oscillator(low)[0]) < 1e-5
    assert abs(loop.oscillator(high)[0]) == pytest.approx(1, abs=0.15)
    # at dc the integral path cancels its own decision error, with a minus sign
    assert loop.decision(low)[0].real == pytest.approx(-1, abs=1e-3)
    # a step added once a cycle is held to a phase that falls with frequency below the bandwidth
    assert abs(loop.increment(2 * low)[0]) / abs(loop.increment(low)[0]) == pytest.approx(2, rel=0.01)
    # with the integral path oscillator noise is suppressed as frequency squared
    assert abs(loop.oscillator(2 * low)[0]) / abs(loop.oscillator(low)[0]) == pytest.approx(4, rel=0.01)


def test_reference_and_oscillator_transfers_add_to_one():
    frequencies = np.logspace(4, 8, 20)
    loop = noise.sampled_loop(0.18, 1e-3, FREF)
    assert np.allclose(loop.reference(frequencies) + loop.oscillator(frequencies), 1)


@pytest.mark.parametrize("gp, integral, delay", [(2.5, 0.0, 1), (0.15, 0.5, 1), (-0.1, 0.0, 1), (0.15, -1e-3, 1),
                                                 (0.15, 4e-3, 0)])
def test_unstable_or_meaningless_loops_are_refused(gp, integral, delay):
    with pytest.raises(NoiseError):
        noise.sampled_loop(gp, integral, FREF, delay)


def test_combine_passes_a_white_rate_through_the_high_pass():
    frequencies = noise.grid(FREF)
    gp, integral = 0.15, (0.15 / 4) ** 2
    level = 1e-19
    budget = noise.combine({"ring": ("rate", np.full(frequencies.size, level))}, gp, integral, FREF)
    direct = noise.free_running(frequencies, level) * np.abs(noise.sampled_loop(gp, integral).oscillator(frequencies)) ** 2
    assert budget.jitter["ring"] == pytest.approx(noise.integrated_jitter(frequencies, direct))
    assert budget.jitter["ring"] < math.sqrt(level / (4 * math.pi ** 2) * (1 / 10e3 - 1 / 100e6))
    assert 0 < budget.jitter["bang-bang"] < budget.jitter["ring"]
    assert budget.total == pytest.approx(math.hypot(budget.jitter["ring"], budget.jitter["bang-bang"]))


def test_combine_passes_reference_jitter_below_the_bandwidth():
    frequencies = noise.grid(FREF)
    edge = 100e-15
    flat = np.full(frequencies.size, 2 * edge ** 2 / FREF)
    budget = noise.combine({"reference": ("reference", flat)}, 0.15, (0.15 / 4) ** 2, FREF)
    # the loop passes the sampled jitter up to a bandwidth of several MHz, which is a few % of 125 MHz
    assert 0.1 * edge < budget.jitter["reference"] < 0.5 * edge


def test_combine_rejects_a_spectrum_off_the_grid_or_of_unknown_kind():
    frequencies = noise.grid(FREF)
    with pytest.raises(NoiseError):
        noise.combine({"ring": ("rate", np.ones(10))}, 0.15, 1e-3, FREF)
    with pytest.raises(NoiseError):
        noise.combine({"ring": ("phase", np.ones(frequencies.size))}, 0.15, 1e-3, FREF)


# impulse sensitivity

def synthetic_ring(period, kicks, shifts, cycles, start=0.0):
    """Edge times and positions of an eight-phase ring whose edges move by each kick's shift."""
    offsets = {position: 1e-13 * math.sin(7 * position) for position in np.arange(8) / 8}
    times, positions = [], []
    for cycle in range(cycles):
        for index in range(4):
            for falling in (0, 1):
                position = index / 8 + 0.5 * falling
                time = start + (cycle + position) * period + offsets[index / 8] * (1 + falling)
                time += sum(shift for kick, shift in zip(kicks, shifts) if time > kick)
                times.append(time)
                positions.append(position)
    order = np.argsort(times)
    return np.array(times)[order], np.array(positions)[order]


def test_a_sinusoidal_sensitivity_is_read_back():
    period = 250e-12
    count = 24
    kick_times = 1e-9 + period * (2 + 1 / count) * np.arange(count)
    phases = ((kick_times - 0.0) / period) % 1.0
    charges = np.where(np.arange(count) % 2 == 0, 4e-15, -4e-15)
    sensitivity = 150.0 * np.sin(2 * np.pi * phases) - 20.0
    shifts = sensitivity * charges
    times, positions = synthetic_ring(period, kick_times, shifts, cycles=60)
    result = noise.kick_response(times, positions, kick_times)
    assert result.period == pytest.approx(period, rel=1e-9)
    assert np.allclose(result.shifts, shifts, atol=1e-17)
    # earlier kicks move the edges, so a kick lands up to a few thousandths of a cycle off its nominal phase
    assert np.allclose(result.phases, phases, atol=5e-3)
    read = noise.Sensitivity(result.phases, result.shifts / charges)
    assert read(0.25) == pytest.approx(130.0, rel=0.03)
    assert read(0.75) == pytest.approx(-170.0, rel=0.03)
    assert read.mean() == pytest.approx(-20.0, abs=1.0)
    assert read.rms() == pytest.approx(math.sqrt(150 ** 2 / 2 + 20 ** 2), rel=0.01)


def test_a_later_edge_is_a_positive_shift():
    period = 250e-12
    times, positions = synthetic_ring(period, [1.03e-9], [0.5e-12], cycles=12)
    result = noise.kick_response(times, positions, [1.03e-9])
    assert result.shifts[0] == pytest.approx(0.5e-12, abs=1e-18)


def test_kicks_too_close_are_refused():
    period = 250e-12
    kick_times = [1.0e-9, 1.1e-9]
    times, positions = synthetic_ring(period, kick_times, [1e-13, 1e-13], cycles=12)
    with pytest.raises(NoiseError):
        noise.kick_response(times, positions, kick_times)


@pytest.mark.parametrize("change", ["nan", "short", "late"])
def test_garbled_edges_are_refused(change):
    period = 250e-12
    times, positions = synthetic_ring(period, [1.03e-9], [1e-13], cycles=12)
    kicks = [1.03e-9]
    if change == "nan":
        times[5] = np.nan
    elif change == "short":
        times, positions = times[:5], positions[:5]
    else:
        kicks = [-1e-9]
    with pytest.raises(NoiseError):
        noise.kick_response(times, positions, kicks)


def test_crossings_of_an_eight_phase_ring():
    period = 250e-12
    time = np.linspace(0, 4 * period, 8001)
    waveforms = [np.sin(2 * np.pi * (time / period - index / 8)) for index in range(8)]
    times, positions = noise.crossings(time, waveforms)
    rising_ph0 = times[positions == 0.0]
    assert np.allclose(np.diff(rising_ph0), period, rtol=1e-4)
    # ph1 lags ph0 by an eighth of the cycle
    first_ph1 = times[positions == 0.125][1]
    assert first_ph1 - rising_ph0[rising_ph0 < first_ph1][-1] == pytest.approx(period / 8, rel=1e-3)


def test_rough_period_from_part_of_a_cycle():
    period = 400e-12
    times, positions = synthetic_ring(period, [], [], cycles=3)
    inside = (times > 100e-12) & (times < 400e-12)
    assert noise.rough_period(times[inside], positions[inside]) == pytest.approx(period, rel=2e-3)
    with pytest.raises(NoiseError):
        noise.rough_period(times[:3], positions[:3])


def test_sensitivity_needs_samples_over_the_whole_cycle():
    with pytest.raises(NoiseError):
        noise.Sensitivity([0.0, 0.1, 0.2, 0.3, 0.4], [1, 2, 3, 4, 5])
    with pytest.raises(NoiseError):
        noise.Sensitivity([0.0, 0.25, 0.5, 0.75], [1, 2, np.nan, 4])


# .noise output

def noise_plot(first, second):
    frequency = np.array([1e3, 1e6])
    return {"frequency": frequency, "onoise_spectrum": np.sqrt(first ** 2 + second ** 2),
            "onoise_n.xring.nup0": first, "onoise_n.xring.nup0_id": first, "onoise_n.xring.nup0_1overf": first * 0,
            "onoise_n.xring.nswitch0_0": second, "onoise_n.xring.nswitch0_0_id": second,
            "inoise_spectrum": frequency}


def test_device_spectra_are_squared_densities():
    frequencies, spectra = noise.device_spectra(noise_plot(np.array([3.0, 1.0]), np.array([4.0, 2.0])))
    assert set(spectra) == {"n.xring.nup0", "n.xring.nswitch0_0"}
    assert np.allclose(spectra["n.xring.nup0"], [9.0, 1.0])
    assert np.allclose(spectra["n.xring.nswitch0_0"], [16.0, 4.0])


def test_device_spectra_refuse_missing_or_inconsistent_plots():
    plot = noise_plot(np.array([3.0, 1.0]), np.array([4.0, 2.0]))
    with pytest.raises(NoiseError):
        noise.device_spectra({key: value for key, value in plot.items() if key != "frequency"})
    with pytest.raises(NoiseError):
        noise.device_spectra({"frequency": plot["frequency"], "onoise_spectrum": plot["onoise_spectrum"]})
    plot["onoise_spectrum"] = plot["onoise_spectrum"] * 2
    with pytest.raises(NoiseError):
        noise.device_spectra(plot)


def test_flicker_parts_come_from_each_device_s_1overf_child():
    plot = noise_plot(np.array([3.0, 1.0]), np.array([4.0, 2.0]))
    plot["onoise_n.xring.nup0_1overf"] = np.array([2.0, 0.1])
    plot["onoise_n.xring.nup0_id"] = np.sqrt(plot["onoise_n.xring.nup0"] ** 2 - plot["onoise_n.xring.nup0_1overf"] ** 2)
    flicker = noise.device_flicker(plot)
    assert set(flicker) == {"n.xring.nup0"}
    assert np.allclose(flicker["n.xring.nup0"], [4.0, 0.01])


def test_flicker_parts_missing_or_above_the_total_are_refused():
    plot = noise_plot(np.array([3.0, 1.0]), np.array([4.0, 2.0]))
    del plot["onoise_n.xring.nup0_1overf"]
    with pytest.raises(NoiseError):
        noise.device_flicker(plot)
    plot["onoise_n.xring.nswitch0_0_1overf"] = np.array([1.0, 2.5])
    with pytest.raises(NoiseError):
        noise.device_flicker(plot)


def test_ten_times_the_flicker_scales_the_1_over_f_parts_alone():
    from types import SimpleNamespace
    frequencies = noise.grid(FREF)
    known = np.array([1e3, 1e6, 1e9])
    ring = SimpleNamespace(gamma=0.6, ictl=1.5e-3)
    ringside = {"ring_white": 1e-19, "ring_flicker": 1e-13,
                "control": (known, np.array([3e-22, 2e-24, 1e-24]), np.array([2e-22, 1e-24, 1e-27])),
                "pump": (known, np.array([5e-22, 5e-22, 5e-22]), np.zeros(3))}
    receiver = {"sigma": 50e-15, "flicker": 1e-30}
    plain = noise.sources_from(ring, ringside, receiver, FREF)
    louder = noise.sources_from(ring, ringside, receiver, FREF, flicker=10)
    assert np.allclose(louder["ring flicker"][1], 10 * plain["ring flicker"][1])
    assert np.array_equal(louder["ring thermal"][1], plain["ring thermal"][1])
    assert np.array_equal(louder["pump"][1], plain["pump"][1])
    at = np.searchsorted(frequencies, 1e3)
    scale = (0.6 / 1.5e-3) ** 2
    assert plain["bias and dac"][1][at] == pytest.approx(scale * 3e-22, rel=1e-6)
    assert louder["bias and dac"][1][at] == pytest.approx(scale * (3e-22 + 9 * 2e-22), rel=1e-6)
    white = 2 * 50e-15 ** 2 / FREF
    assert louder["reference path"][1][at] == pytest.approx(white + 10 * 1e-30 / frequencies[at], rel=1e-6)
    budget = noise.combine(plain, 0.15, (0.15 / 4) ** 2, FREF)
    loud = noise.combine(louder, 0.15, (0.15 / 4) ** 2, FREF)
    assert loud.jitter["ring flicker"] == pytest.approx(math.sqrt(10) * budget.jitter["ring flicker"], rel=1e-9)
    assert loud.jitter["ring thermal"] == pytest.approx(budget.jitter["ring thermal"], rel=1e-12)
    assert budget.total < loud.total


# deck text

RING = """.subckt ring vdd vss vctl band0 band1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
nheader rail vctl vdd vdd pmos_slvt nfin=16 $ header
nup0 ph0 ph3 rail vdd pmos_lvt nfin=8
ndown0 ph0 ph3 vss vss nmos_lvt nfin=8
cband0_0 ph0 bank0_0 {24f*cscale}
nswitch0_0 bank0_0 band0 vss vss nmos_slvt nfin=24
.ends ring
"""


def test_ring_ports_and_device_phases():
    ports = noise_decks.subckt_ports(RING, "ring")
    assert noise_decks.numbered(ports, "band") == ["band0", "band1"]
    phases = noise_decks.numbered(ports, "ph")
    assert noise_decks.phase_of_devices(RING, phases) == {"nup0": 0, "ndown0": 0, "nswitch0_0": 0}


def test_a_gap_in_numbered_ports_is_refused():
    with pytest.raises(noise_decks.DeckError):
        noise_decks.numbered(["band0", "band2"], "band")
    with pytest.raises(noise_decks.DeckError):
        noise_decks.subckt_ports(RING, "idac")


def test_level_source_steps_at_the_given_times():
    line = noise_decks.level_source("vb0", "b0", [0, 1, 0], [1e-9, 2e-9])
    assert line.startswith("vb0 b0 0 pwl(0 {0*vdd} 1.000000e-09 {0*vdd} 1.020000e-09 {1*vdd}")
    assert line.endswith("2.000000e-09 {1*vdd} 2.020000e-09 {0*vdd})")
    assert noise_decks.level_source("vb0", "b0", [1]) == "vb0 b0 0 {1*vdd}"


def blocks_text(bias_ports="vdd vss en fast nbias"):
    return "\n".join([
        RING.replace("band0 band1", "band0 band1 band2 band3 band4"),
        ".subckt idac vdd vss nbias vctl irep code0 code1 code2\n.ends idac",
        f".subckt bias {bias_ports}\n.ends bias",
        ".subckt cpump vdd vss up dn pen irep vctl pcode0 pcode1 pcode2\n.ends cpump",
    ])


def test_a_fifth_band_bit_is_read_from_the_ring():
    blocks = noise_decks.Oscillator(blocks_text())
    assert blocks.band_count == 32 and blocks.code_count == 8
    lines = blocks.lines(17, 5)
    assert "vb4 b4 0 {1*vdd}" in lines and "vb1 b1 0 {0*vdd}" in lines and "vc2 c2 0 {1*vdd}" in lines
    with pytest.raises(noise_decks.DeckError):
        blocks.lines(32, 5)


def test_a_bias_with_ports_the_deck_cannot_drive_is_refused():
    with pytest.raises(noise_decks.DeckError):
        noise_decks.Oscillator(blocks_text("vdd vss en fast nbias phase1 phase2"))


def test_the_held_phase_deck_weights_each_held_current():
    blocks = noise_decks.Oscillator(blocks_text())
    weights = [10.0 * (index + 1) for index in range(8)]
    lines = noise_decks.ring_fixture(blocks, 3, 5, 0, [0.1 * index for index in range(8)], 0.37, weights)
    assert "vhold_ctl vctl 0 0.370000" in lines
    assert "vhold3 ph3 0 0.300000" in lines
    assert "hw0 w0 0 vhold0 1.000000e+01" in lines
    assert "hw7 wsum w6 vhold7 8.000000e+01" in lines


def test_a_header_without_supply_is_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(NoiseError):
        noise.Runner(".temp 25\n", blocks_text(), tmp_path)


# the model bench's entry

def _parameters(gamma=0.6, beta=0.25):
    from model.loop import Parameters, RingLaw
    ictl = [1.5e-3 * (1 + 0.45 * (code - 512) / 1024) for code in range(1024)]
    law = RingLaw(1.5e-3, (math.log(4.0e9), gamma, 0.0))
    return Parameters("tt", 4e-9, 16, ictl, {3: law}, {2: (beta, beta)})


def test_the_trimmed_estimate_passes_the_model_setting_to_the_estimate(monkeypatch, tmp_path):
    seen = {}

    def fake(header, netlist, gp, integral, fref, folder, pump_code, setting):
        seen.update(gp=gp, integral=integral, fref=fref, folder=folder, pump_code=pump_code, setting=setting)
        return {"jitter_ps": 2.5, "jitter_flicker10_ps": 3.0, "notes": [], "carrier": 4e9,
                "budget": noise.Budget(None, {}, {}, 0.0, 1e-12), "louder": noise.Budget(None, {}, {}, 0.0, 1e-12),
                "table": [], "cpu": {"kicks": 60.0, "ringnoise": 12.0}}

    monkeypatch.setattr(noise, "estimate", fake)
    monkeypatch.setattr(noise.ngspice, "signoff_header", lambda: "* header")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    parameters = _parameters()
    setting = {"band": 3, "code": 512.4, "k": -7, "pcode": 2, "sigma": 1.5e-12}
    spent = {}
    result = noise.trimmed_estimate(tmp_path, parameters, setting, spent)
    assert (result["jitter_ps"], result["jitter_flicker10_ps"]) == (2.5, 3.0)
    assert spent == {"kicks": 60.0, "ringnoise": 12.0}
    ring = seen["setting"]
    assert (ring.band, ring.code) == (3, 512)
    assert ring.predicted == pytest.approx(parameters.frequency(3, 512))
    lagging, leading = parameters.gp(3, 512, 2)
    assert seen["gp"] == pytest.approx((lagging + leading) / 2)
    assert 0.14 < seen["gp"] < 0.16
    lsb = parameters.current(513) - parameters.current(511)
    ceq = parameters.current(512) / (lsb / 2)
    assert seen["integral"] == pytest.approx(4e-9 * 0.6 * 2 ** -7 * math.sqrt(2 / math.pi) / (ceq * 1.5e-12))
    assert seen["pump_code"] == 2 and seen["fref"] == pytest.approx(250e6)
    assert seen["folder"] == tmp_path / "noise"


def test_the_trimmed_estimate_fails_without_the_tracking_error(tmp_path):
    setting = {"band": 3, "code": 512, "k": -7, "pcode": 2}
    with pytest.raises(KeyError):
        noise.trimmed_estimate(tmp_path, _parameters(), setting)


def test_a_given_setting_skips_the_search(monkeypatch, tmp_path):
    def no_search(*args, **kwargs):
        raise AssertionError("the search ran although a setting was given")

    used = {}
    monkeypatch.setattr(noise, "find_setting", no_search)
    monkeypatch.setattr(noise, "ring_sensitivity", lambda runner, setting, kicks: used.setdefault("ring", setting))
    monkeypatch.setattr(noise, "_finish", lambda runner, setting, ring, *rest: {"setting": setting})
    given = noise.Setting(4, 300, 4.01e9, {})
    result = noise.estimate(".param vdd=0.7\n", blocks_text(), 0.2, 1e-3, folder=tmp_path, setting=given)
    assert used["ring"] is given and result["setting"] is given


def test_the_runner_books_each_run_by_name(monkeypatch, tmp_path):
    clock = iter([1.0, 4.0, 10.0, 12.5, 20.0, 21.0])
    monkeypatch.setattr(noise, "children_cpu", lambda: next(clock))
    monkeypatch.setattr(noise.ngspice, "run", lambda deck, folder, name: "log")
    runner = noise.Runner(".param vdd=0.7\n", blocks_text(), tmp_path)
    runner.run("kicks", "title", [], [])
    runner.run("ringnoise", "title", [], [])
    runner.run("kicks", "title", [], [])
    assert runner.cpu == {"kicks": 4.0, "ringnoise": 2.5}


def test_a_failed_run_is_booked_and_raised(monkeypatch, tmp_path):
    clock = iter([1.0, 3.0])
    monkeypatch.setattr(noise, "children_cpu", lambda: next(clock))

    def failing(deck, folder, name):
        raise noise.ngspice.SimulationFailed("timestep too small")

    monkeypatch.setattr(noise.ngspice, "run", failing)
    runner = noise.Runner(".param vdd=0.7\n", blocks_text(), tmp_path)
    with pytest.raises(noise.ngspice.SimulationFailed):
        runner.run("kicks", "title", [], [])
    assert runner.cpu == {"kicks": 2.0}
