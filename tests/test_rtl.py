import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "rtl"))

import run_icarus  # noqa: E402


@pytest.mark.parametrize("name", sorted(run_icarus.BENCHES))
def test_bench_passes(name, tmp_path):
    checks, failures, log = run_icarus.run_bench(name, tmp_path)
    assert failures == 0, log
    assert checks > 100


def test_summary_is_read():
    assert run_icarus.parse_summary("FAIL at 10 ps: x\nchecks 12 failures 3\n") == (12, 3)


@pytest.mark.parametrize("text", [
    "",
    "timeout\n",
    "checks twelve failures 0\n",
    "checks 0 failures 0\n",
    "checks 5 failures 0\nchecks 5 failures 0\n",
    "checks 5 failures\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(ValueError):
        run_icarus.parse_summary(text)


def test_unknown_bench_is_refused(tmp_path):
    with pytest.raises(KeyError):
        run_icarus.run_bench("no_such_bench", tmp_path)


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "integral.sv"
    broken.write_text("module integral (input logic clk;\nendmodule\n")
    with pytest.raises(RuntimeError):
        run_icarus.run_bench("integral", tmp_path, {"rtl/integral.sv": broken})


def measures(log):
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)}


def event_table(log, first_node):
    for block in log.split("**** Results Data ****")[1:]:
        tokens = block.split("**** Messages ****")[0].split()
        names = tokens[3:]
        count = next(i for i, token in enumerate(names) if re.fullmatch(r"[-+0-9.eE]+", token))
        names, cells = names[:count], names[count:]
        if names[0] != first_node:
            continue
        width = count + 1
        return [(float(cells[i]), int("".join(cell[0] for cell in cells[i + 1:i + width]), 2))
                for i in range(0, len(cells), width)]
    raise ValueError(f"no event table for {first_node}")


def test_cosim_smoke(tmp_path):
    sources = [run_icarus.ROOT / path for path in run_icarus.BENCHES["loop_logic"][1:]]
    subprocess.run(["iverilog", "-g2012", "-s", "loop_logic", "-o", str(tmp_path / "loop_logic.vvp"),
                    *map(str, sources)], check=True, timeout=120)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, NELQA_COSIM_DIR=str(tmp_path), SPICE_USERINIT_DIR=str(tmp_path))
    run = subprocess.run(["ngspice", "-b", str(run_icarus.ROOT / "benches" / "cosim_smoke.sp")],
                         capture_output=True, text=True, timeout=900, env=environment, cwd=tmp_path)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert "Unable to open" not in log and "mismatched" not in log, log

    values = measures(log)
    for name in ("pen_rise", "prstn_rise", "fast_fall"):
        assert 39.0e-9 < values[name] < 39.2e-9, name
    assert round(values["code_at_39n"]) == 512
    assert round(values["code_at_203n"]) == 512
    assert round(values["code_at_399n"]) == 514
    assert abs(values["code_rise"] - 1.031) < 0.01

    assert [round(time * 1e9) for time, level in event_table(log, "d_valid") if level] == [549]
    assert event_table(log, "d_var23")[-1][1] == 19
    assert event_table(log, "d_jcode23")[-1][1] == 664
