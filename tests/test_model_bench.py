import re

import pytest

from model import bench
from model.bench import Clock, TrimRun, cpu_split, own_wscale, report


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
    assert printed.count("bw_mhz") == 40 and printed.count("trim_us") == 5
    assert fake_runs == ["cold", "relock"]


def test_a_doubled_wire_load_run_prints_bandwidth_and_jitter_alone(fake_runs, capsys):
    spent = {}
    report(Corner(), None, wire_load_run=True, spent=spent)
    printed = figures(capsys.readouterr().out)
    assert set(printed) == {"bw_mhz", "jitter_ps", "jitter_flicker10_ps"} and printed.count("bw_mhz") == 40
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
