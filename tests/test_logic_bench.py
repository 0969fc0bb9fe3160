import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cocotb"))

import logic_runner  # noqa: E402
import register_map  # noqa: E402
from benches import logic  # noqa: E402
from model.logic import Logic  # noqa: E402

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


def write_figures(path, record):
    path.write_text(json.dumps(record) + "\n")


def test_random_sequence_figures_are_read(tmp_path):
    write_figures(tmp_path / "figures.json", {
        "sequences": 200,
        "misses": [{"seed": 17, "state": 3, "band": 0, "code": 370}],
        "differing": [{"seed": 4, "register": "trim.sigma", "cycle": 2101, "rtl": 5, "twin": 6}],
    })
    sequences, misses, differing = logic_runner.read_figures(tmp_path / "figures.json")
    assert sequences == 200
    assert [seed for seed, _ in misses] == [17]
    assert differing == [(4, "trim.sigma", 2101)]


@pytest.mark.parametrize("text", ["", "{}\n", '{"sequences": 0, "misses": [], "differing": []}\n',
                                  '{"sequences": 5, "misses": [{"state": 1}], "differing": []}\n',
                                  '{"sequences": 5, "misses": [], "differing": []}\n{"sequences": 5}\n',
                                  '{"sequences": 5, "misses": [], "differing": [\n'])
def test_missing_or_garbled_random_sequence_figures_fail(tmp_path, text):
    (tmp_path / "figures.json").write_text(text)
    with pytest.raises(logic_runner.BenchError):
        logic_runner.read_figures(tmp_path / "figures.json")
    with pytest.raises(logic_runner.BenchError):
        logic_runner.read_figures(tmp_path / "none.json")


def test_the_random_case_is_left_out_of_the_failures():
    failures, lines = logic_runner.summarise(["a", logic_runner.RANDOM_CASE], [], {"a": (3, [])})
    assert failures == 0 and not any(logic_runner.RANDOM_CASE in line for line in lines)


# register comparison
def test_every_register_of_the_map_is_packed_once():
    text = register_map.include_text()
    assert text.count("dut.") == len(register_map.FIELDS) + 1
    assert f"logic [{register_map.WIDTH - 1}:0] registers;" in text
    paths = [path for _, path, _, _, _ in register_map.FIELDS]
    assert len(paths) == len(set(paths))


def test_a_register_that_differs_is_named_with_both_values():
    twin = Logic()
    word = register_map.twin_word(twin)
    assert register_map.first_difference(word, twin) is None
    layout = {name: (position, mask) for position, mask, _, _, name in register_map.LAYOUT}
    position, mask = layout["sequencer.k"]
    changed = (word & ~(mask << position)) | ((-3 & mask) << position)
    assert register_map.first_difference(changed, twin) == ("sequencer.k", -3, 2)
    position, mask = layout["trim.sigma_set"]
    assert register_map.first_difference(word ^ (1 << (position + 4)), twin) == ("trim.sigma_set", 16, 0)


def test_the_twin_word_follows_the_twin():
    twin = Logic()
    before = register_map.twin_word(twin)
    twin.posedge()
    assert register_map.twin_word(twin) != before
