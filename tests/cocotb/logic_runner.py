"""Build the logic with its harness in Icarus and run the cocotb cases around the plant."""

import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ["nelqa_logic", "fb_counter", "registers", "sequencer", "band_search", "lock_detect", "integral",
       "dac_decoder", "jitter_meter", "multiplier", "trim"]
SOURCES = [HERE / "logic_harness.sv"] + [ROOT / "rtl" / f"{name}.sv" for name in RTL]


class BenchError(RuntimeError):
    pass


def read_checks(path):
    """Per-case records that the cases wrote, one JSON object a line."""
    records = {}
    path = Path(path)
    if not path.exists():
        return records
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            records[record["case"]] = (int(record["checks"]), list(record["failed"]))
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path}:{number}: unreadable check record: {error}") from error
    return records


def read_results(path):
    """Names of the cases that ran and of those that failed, from cocotb's results file."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from error
    ran, failed = [], []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name is None:
            raise BenchError(f"{path}: a test case without a name")
        ran.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    if not ran:
        raise BenchError(f"{path}: no test case ran")
    return ran, failed


RANDOM_CASE = "random_register_sequences"


def read_figures(path):
    """The random sequences' record: their number, the misses and the sequences where the twin differs."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no record of the random register sequences at {path}")
    lines = path.read_text().splitlines()
    if len(lines) != 1:
        raise BenchError(f"{path}: {len(lines)} records of the random register sequences, one expected")
    try:
        record = json.loads(lines[0])
        sequences = int(record["sequences"])
        misses = [(int(miss["seed"]), miss) for miss in record["misses"]]
        differing = [(int(entry["seed"]), str(entry["register"]), int(entry["cycle"])) for entry in record["differing"]]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: unreadable record of the random register sequences: {error}") from error
    if sequences <= 0:
        raise BenchError(f"{path}: no random register sequence ran")
    return sequences, misses, differing


def summarise(ran, failed, records):
    """Failed checks over all cases; a case that failed without a record of its checks counts once."""
    failures = 0
    lines = []
    for name in ran:
        if name == RANDOM_CASE:
            continue
        checks, misses = records.get(name, (0, None))
        if misses is None:
            count = 1 if name in failed else 0
            lines.append(f"{name}: no check record, {'failed' if count else 'passed'}")
        else:
            count = max(len(misses), 1 if name in failed else 0)
            lines.append(f"{name}: {checks - len(misses)} of {checks} checks passed")
            lines += [f"  miss: {miss}" for miss in misses]
        failures += count
    return failures, lines


def run(build_dir, cases=None):
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    checks_file = build_dir / "checks.jsonl"
    results_file = build_dir / "results.xml"
    figures_file = build_dir / "random_sequences.json"
    for stale in (checks_file, results_file, figures_file):
        stale.unlink(missing_ok=True)

    import register_map

    register_map.write_include(build_dir)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="logic_harness", build_dir=build_dir, includes=[ROOT / "rtl", build_dir],
                 timescale=("1ps", "1ps"), always=True, log_file=build_dir / "build.log")
    runner.test(hdl_toplevel="logic_harness", test_module="test_logic", test_dir=HERE, build_dir=build_dir,
                testcase=cases, seed=1,
                extra_env={"LOGIC_CHECKS_FILE": str(checks_file), "LOGIC_FIGURES_FILE": str(figures_file)},
                results_xml=str(results_file), log_file=build_dir / "test.log")
    ran, failed = read_results(results_file)
    failures, lines = summarise(ran, failed, read_checks(checks_file))
    figures = None
    if RANDOM_CASE in ran:
        if RANDOM_CASE in failed:
            raise BenchError(f"{RANDOM_CASE} stopped before its record")
        figures = read_figures(figures_file)
    return failures, lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="case names, all when none is given")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "cocotb")
    args = parser.parse_args(argv)
    failures, lines, figures = run(args.build, args.cases or None)
    print("\n".join(lines))
    print(f"failed checks {failures}")
    if figures:
        sequences, misses, differing = figures
        print(f"random sequences {sequences}, misses {[seed for seed, _ in misses]}, twin differs in {differing}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
