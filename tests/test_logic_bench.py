import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

import logic_runner  # noqa: E402
from benches import logic  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase classname="test_logic" name="start_up_tt"/>
<testcase classname="test_logic" name="temperature_ramp"><failure message="2 of 9 checks failed"/></testcase>
<testcase classname="test_logic" name="reset_in_every_state"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def write_records(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))


def test_unknown_outputs_is_read():
    assert logic.unknown_outputs("first lock at band 5\nunknown_outputs 3\nchecks 10 failures 3\n") == 3


@pytest.mark.parametrize("log", ["", "unknown_outputs\n", "unknown_outputs x3\n",
                                 "unknown_outputs 0\nunknown_outputs 0\n", "unknown outputs 0\n"])
def test_missing_or_garbled_unknown_outputs_fails(log):
    with pytest.raises(logic.LogicBenchError):
        logic.unknown_outputs(log)


def test_failed_checks_are_counted_and_a_crash_without_record_counts_once(tmp_path):
    (tmp_path / "results.xml").write_text(RESULTS)
    write_records(tmp_path / "checks.jsonl", [
        {"case": "start_up_tt", "checks": 11, "failed": []},
        {"case": "temperature_ramp", "checks": 9, "failed": ["lock down", "trim at a limit"]},
    ])
    ran, failed = logic_runner.read_results(tmp_path / "results.xml")
    assert ran == ["start_up_tt", "temperature_ramp", "reset_in_every_state"]
    assert failed == ["temperature_ramp", "reset_in_every_state"]
    failures, lines = logic_runner.summarise(ran, failed, logic_runner.read_checks(tmp_path / "checks.jsonl"))
    assert failures == 3
    assert "  miss: trim at a limit" in lines


def test_a_failed_case_whose_record_shows_no_miss_still_counts(tmp_path):
    failures, _ = logic_runner.summarise(["a", "b"], ["b"], {"a": (5, []), "b": (5, [])})
    assert failures == 1


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(logic_runner.BenchError):
        logic_runner.read_results(tmp_path / "results.xml")
    (tmp_path / "results.xml").write_text("<testsuites><testsuite>")
    with pytest.raises(logic_runner.BenchError):
        logic_runner.read_results(tmp_path / "results.xml")
    (tmp_path / "results.xml").write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(logic_runner.BenchError):
        logic_runner.read_results(tmp_path / "results.xml")


def test_garbled_check_record_fails(tmp_path):
    (tmp_path / "checks.jsonl").write_text('{"case": "a", "checks": 3, "failed": []}\n{"case": "b"\n')
    with pytest.raises(logic_runner.BenchError):
        logic_runner.read_checks(tmp_path / "checks.jsonl")
