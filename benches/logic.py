"""Logic bench: the cocotb cases with the logic closed around the per-cycle plant, and the reset test."""

import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "rtl"))
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

import logic_runner  # noqa: E402
import run_icarus  # noqa: E402

UNKNOWN = re.compile(r"^unknown_outputs (\d+)$", re.MULTILINE)


class LogicBenchError(RuntimeError):
    pass


def unknown_outputs(log):
    """Unknown output bits that the reset test counted, from its one summary line."""
    found = UNKNOWN.findall(log)
    if len(found) != 1:
        raise LogicBenchError(f"expected one unknown_outputs line in the reset test, found {len(found)}")
    return int(found[0])


def child_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        _, _, log = run_icarus.run_bench("logic_reset", folder)
        unknown = unknown_outputs(log)
        failures, lines, figures = logic_runner.run(folder / "cocotb")
        if figures is None:
            raise LogicBenchError("the random register sequences did not run")
    except (RuntimeError, ValueError) as error:
        print(f"logic bench could not run: {error}")
        print(f"cpu_minutes = {child_minutes():.2f}")
        return 1

    print("failures count the failed checks of the cocotb cases, run around the loop model's plant with the "
          "committed parameters of model/corners")
    for line in lines:
        print(line.replace("=", ":"))
    sequences, misses, differing = figures
    print(f"random register sequences: {sequences} from reset, seeds 1 to {sequences}, each closed around the "
          "plant at tt and judged by lock, loss_of_lock or trim_at_limit at its end")
    for seed, miss in misses:
        print(f"  miss: seed {seed} ended in state {miss.get('state')} on band {miss.get('band')} at code "
              f"{miss.get('code')} with neither lock nor a flag")
    print("twin_differences counts the sequences in which some register of model/logic.py differs from the RTL's")
    for seed, register, cycle in differing:
        print(f"  differs: seed {seed}, first {register} at cycle {cycle}")
    print("unknown_outputs counts unknown output bits after reset in the Icarus reset test")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"random_sequence_misses = {len(misses)}")
    print(f"twin_differences = {len(differing)}")
    print(f"cpu_minutes = {child_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
