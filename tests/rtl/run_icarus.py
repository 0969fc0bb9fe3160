#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

BENCHES = {
    "integral": ["tests/rtl/integral_tb.sv", "rtl/integral.sv"],
    "jitter_meter": ["tests/rtl/jitter_meter_tb.sv", "rtl/jitter_meter.sv", "rtl/multiplier.sv"],
    "band_search": ["tests/rtl/band_search_tb.sv", "rtl/band_search.sv", "rtl/fb_counter.sv"],
    "lock_detect": ["tests/rtl/lock_detect_tb.sv", "rtl/lock_detect.sv", "rtl/fb_counter.sv"],
    "registers": ["tests/rtl/registers_tb.sv", "rtl/registers.sv"],
    "sequencer": ["tests/rtl/sequencer_tb.sv", "rtl/sequencer.sv"],
    "trim": ["tests/rtl/trim_tb.sv", "rtl/trim.sv", "rtl/multiplier.sv"],
    "logic_reset": [
        "tests/rtl/logic_reset_tb.sv",
        "rtl/nelqa_logic.sv",
        "rtl/fb_counter.sv",
        "rtl/registers.sv",
        "rtl/sequencer.sv",
        "rtl/band_search.sv",
        "rtl/lock_detect.sv",
        "rtl/integral.sv",
        "rtl/dac_decoder.sv",
        "rtl/jitter_meter.sv",
        "rtl/multiplier.sv",
        "rtl/trim.sv",
    ],
    "dac_decoder": ["tests/rtl/dac_decoder_tb.sv", "rtl/dac_decoder.sv"],
    "multiplier": ["tests/rtl/multiplier_tb.sv", "rtl/multiplier.sv"],
    "loop_logic": [
        "tests/rtl/loop_logic_tb.sv",
        "benches/loop_logic.sv",
        "rtl/integral.sv",
        "rtl/dac_decoder.sv",
        "rtl/jitter_meter.sv",
        "rtl/multiplier.sv",
    ],
}

SUMMARY = re.compile(r"^checks (\d+) failures (\d+)$", re.MULTILINE)


def parse_summary(text):
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one summary line, found {len(found)}")
    checks, failures = (int(value) for value in found[0])
    if checks == 0:
        raise ValueError("the testbench ran no checks")
    return checks, failures


def run_bench(name, workdir, replace=None, timeout=600):
    sources = [ROOT / path for path in BENCHES[name]]
    for original, substitute in (replace or {}).items():
        sources[BENCHES[name].index(original)] = Path(substitute)
    image = Path(workdir) / f"{name}_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=timeout,
    )
    if build.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed\n{build.stderr}")
    run = subprocess.run(
        ["vvp", "-n", str(image)], capture_output=True, text=True, timeout=timeout,
    )
    if run.returncode != 0:
        raise RuntimeError(f"{name}: vvp exited with {run.returncode}\n{run.stderr}")
    checks, failures = parse_summary(run.stdout)
    return checks, failures, run.stdout


def main():
    parser = argparse.ArgumentParser(description="Compile and run the Icarus testbenches.")
    parser.add_argument("benches", nargs="*", help=", ".join(BENCHES))
    args = parser.parse_args()
    unknown = set(args.benches) - set(BENCHES)
    if unknown:
        parser.error(f"unknown bench {', '.join(sorted(unknown))}")

    bad = 0
    with tempfile.TemporaryDirectory(prefix="nelqa_rtl_") as workdir:
        for name in args.benches or BENCHES:
            try:
                checks, failures, log = run_bench(name, workdir)
            except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
                print(f"{name}: error: {error}")
                bad += 1
                continue
            for line in log.splitlines():
                if line.startswith("FAIL"):
                    print(f"{name}: {line}")
            print(f"{name}: checks {checks} failures {failures}")
            bad += failures > 0
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
