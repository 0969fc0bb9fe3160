import math
import re

import pytest

from model import bench, dac, transfer
from model.bench import Clock, DacSteps, TrimRun, cpu_split, own_wscale, report
from model.loop import KICK_KINDS, CellCurrents, Parameters, RingLaw


def figures(text):
    return re.findall(r"(?m)^(\w+) = ", text)


@pytest.fixture
def fake_runs(monkeypatch):
    called = []

    def trim_run(parameters, ratio, seed):
        return TrimRun(ratio=ratio, lock=600, trim=2000, band=3, code=530.0, k=-8, pcode=2, at_limit=0,
                       sigma=1.3e-12, estimate=1.4e-12, held=True)

    monkeypatch.setattr(bench, "trim_run", trim_run)
    monkeypatch.setattr(bench, "loop_response", lambda parameters, run, pcode: (9e6, 0.4))
    monkeypatch.setattr(bench, "largest_step_response", lambda parameters, run, pcode, step: (10e6, 0.9))
    step = dac.Step(1.8, 540, 5, 1.2e-6, 3)
    monkeypatch.setattr(bench, "dac_steps", lambda parameters, runs: [
        DacSteps(run.ratio, dac.Reach({3: (530.0, 545.0)}, (0.0, 0.01)), dac.Step(1.0, 530, 0, 0.7e-6), step)
        for run in runs])
    monkeypatch.setattr(bench, "print_dac", lambda parameters, runs, steps: None)
    monkeypatch.setattr(bench, "cold_starts", lambda parameters, seed: called.append("cold") or print("coldstart_us = 1"))
    monkeypatch.setattr(bench, "relocks", lambda parameters, seed: called.append("relock") or print("relock_us = 1"))
    monkeypatch.setattr(bench, "jitter_estimate", lambda folder, parameters, setting, spent:
                        spent.update(kicks=30.0) or {"jitter_ps": 1.25, "jitter_flicker10_ps": 1.5})
    return called


class Corner:
    corner = "tt"


def test_a_run_at_the_corners_own_wire_loads_prints_every_figure(fake_runs, capsys):
    report(Corner(), None)
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"trim_us", "bw_mhz", "peaking_db", "coldstart_us", "relock_us", "jitter_ps",
                            "jitter_flicker10_ps"}
    assert printed.count("bw_mhz") == 80 and printed.count("peaking_db") == 80 and printed.count("trim_us") == 5
    assert fake_runs == ["cold", "relock"]


def test_each_setting_is_judged_beside_the_lock_code_and_on_the_largest_step(fake_runs, capsys):
    report(Corner(), None)
    text = capsys.readouterr().out
    pairs = re.findall(r"(?m)^ratio 14, pump code 6, (.*)\nbw_mhz = (.*)\npeaking_db = (.*)$", text)
    assert [(bandwidth, peaking) for _, bandwidth, peaking in pairs] == [("9.000", "0.400"), ("10.000", "0.900")]
    assert "beside the lock code" in pairs[0][0]
    assert "largest step in reach (1.800 LSB at code 540, seed 5, band 3)" in pairs[1][0]


def test_a_doubled_wire_load_run_prints_bandwidth_and_jitter_alone(fake_runs, capsys):
    spent = {}
    report(Corner(), None, wire_load_run=True, spent=spent)
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"bw_mhz", "jitter_ps", "jitter_flicker10_ps"} and printed.count("bw_mhz") == 80
    assert fake_runs == [] and spent == {"kicks": 30.0}


def test_the_jitter_figures_say_what_flicker_they_rest_on(fake_runs, capsys):
    report(Corner(), None)
    text = capsys.readouterr().out
    assert "jitter_ps = 1.250\n" in text and "jitter_flicker10_ps = 1.500\n" in text
    assert "default flicker" in text and "ten times larger" in text


def test_a_noise_record_without_a_parameter_file_is_refused(monkeypatch):
    monkeypatch.setattr("sys.argv", ["bench", "--corner", "tt", "--noise-record", "nokit.json"])
    with pytest.raises(SystemExit):
        bench.main()


def test_cpu_split_in_minutes_by_part(capsys):
    clock = Clock()
    clock.cpu, clock.wall = 30.0, 45.0
    cpu_split({"dac": 18.0, "ring": 120.0}, {"kicks": 90.0, "ringnoise": 12.0, "receiver": 6.0}, clock)
    line = capsys.readouterr().out.strip()
    assert "=" not in line
    assert line.startswith("cpu split (minutes): fit dac 0.30, fit ring 2.00, noise decks 0.30 (ringnoise 0.20, "
                           "receiver 0.10), impulse-sensitivity kicks 1.50, model loop runs 0")
    assert "Python 0.50 CPU and 0.75 wall minutes" in line


def test_the_corners_own_wire_load_comes_from_the_limits():
    assert own_wscale("tt") == 1.0
    with pytest.raises(KeyError):
        own_wscale("nokit")


def corner_parameters(**options):
    ictl = [1.5e-3 * (1 + 0.46 * (code - 512) / 1024) for code in range(1024)]
    laws = {band: RingLaw(ictl[512], (math.log(4.0e9 * 1.08 ** (3 - band)), 0.6, 0.0)) for band in range(6)}
    pump = {code: (0.25 + 0.01 * code, 0.24 + 0.01 * code) for code in range(8)}
    return Parameters("tt", 4e-9, 16, ictl, laws, pump, drift_per_kelvin=1e-4, drift_per_volt=0.3, temperature=25.0,
                      vdd=0.7, **options)


def run_at(parameters, ratio, k=-8, sigma=1.3e-12):
    band = 3
    return TrimRun(ratio=ratio, lock=600, trim=2000, band=band, code=parameters.lock_code(band, ratio), k=k, pcode=2,
                   at_limit=0, sigma=sigma, estimate=1.4e-12, held=True)


def test_largest_step_response_takes_ceq_from_the_steps_current():
    parameters = corner_parameters()
    run = run_at(parameters, 16)
    step = dac.Step(2.0, 530, 1, 2 * 0.46 * 1.5e-3 / 1024, 3)
    lagging, leading = parameters.gp(3, 530, 4)
    ki = 4e-9 * parameters.gamma(3, 530) * 2.0 ** -8 * math.sqrt(2 / math.pi) * step.current / (
        parameters.current(530) * 1.3e-12)
    assert bench.largest_step_response(parameters, run, 4, step) == pytest.approx(
        transfer.response((lagging + leading) / 2, ki, 250e6), rel=1e-12)
    # twice the LSB gives more peaking than the lock code's own step
    assert bench.largest_step_response(parameters, run, 4, step)[1] > bench.loop_response(parameters, run, 4)[1]


def strong_cell(seed, line):
    unit = [32 * 0.46 * 1.5e-3 / 1024] * 31
    unit[line] *= 1.05
    fine = [0.46 * 1.5e-3 / 1024 * 2 ** bit for bit in range(5)]
    return CellCurrents.of(1.5e-3 * (1 - 0.23), fine, unit)


def test_dac_steps_find_the_largest_step_in_reach_and_print_its_code_and_seed(capsys):
    # ratio 16 locks at mid-code, so the carry at 511 to 512 (unit line 15) is in reach; line 20 (671 to 672) is not
    for order in ((15, 20), (20, 15)):
        cells = {1: strong_cell(1, order[0]), 2: strong_cell(2, order[1])}
        parameters = corner_parameters(cells=cells, kicks={kind: (0.0, 0.0) for kind in KICK_KINDS})
        runs = [run_at(parameters, ratio) for ratio in (15, 16)]
        steps = bench.dac_steps(parameters, runs)
        largest = steps[1].largest
        assert (largest.code, largest.seed, largest.band) == (511, order.index(15) + 1, 3)
        assert largest.value == pytest.approx(1 + 32 * 0.05, rel=2e-3)
        bench.print_dac(parameters, runs, steps)
        text = capsys.readouterr().out
        assert f"largest in reach {largest.value:.3f} LSB at code 511 to 512, seed {largest.seed}, band 3" in text
        assert "dac steps from the cell currents of seeds 1 to 2" in text


def test_the_bench_says_when_the_steps_rest_on_the_nominal_table_alone(capsys):
    parameters = corner_parameters()
    parameters.notes.append("the parameter file holds no dac_kicks")
    runs = [run_at(parameters, 16)]
    bench.print_dac(parameters, runs, bench.dac_steps(parameters, runs))
    text = capsys.readouterr().out
    assert "dac: the parameter file holds no dac_kicks" in text and "the nominal table alone (seed 0)" in text
