import re

import numpy as np
import pytest

from benchlib import mismatch, ngspice

CELL = """.subckt cell d g
n1 d g 0 0 nmos_lvt nfin=4 $ four fins
n2 d g 0 0 nmos_lvt nfin={2*fins}
.ends cell"""


def draws(tmp_path, seed, copies=200, sigma=0.015):
    lines = ["* mismatch draws", mismatch.header(ngspice.header("tt"), seed).rstrip(), ".param fins=1",
             mismatch.netlist(CELL, sigma), "vd d 0 0.7", "vg g 0 0.3"]
    lines += [f"x{index} d g cell" for index in range(copies)]
    lines += [".control", "op"] + [f"print @n.x{index}.n1[delvtrand] @n.x{index}.n2[delvtrand]" for index in range(copies)]
    lines += [".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", tmp_path, f"seed{seed}")
    values = {}
    for index, device, value in re.findall(r"@n\.x(\d+)\.(n\d)\[delvtrand\] = (\S+)", log):
        values[int(index), device] = float(value)
    assert len(values) == 2 * copies
    four = np.array([values[index, "n1"] for index in range(copies)])
    two = np.array([values[index, "n2"] for index in range(copies)])
    return four, two


def test_instances_draw_apart_with_the_sigma_of_their_fins(tmp_path):
    four, two = draws(tmp_path, 1)
    assert np.std(four) == pytest.approx(0.015 / 2, rel=0.15)
    assert np.std(two) == pytest.approx(0.015 / np.sqrt(2), rel=0.15)
    assert abs(np.mean(four)) < 3 * 0.0075 / np.sqrt(200)
    assert np.unique(four).size == four.size


def test_a_seed_repeats_and_another_differs(tmp_path):
    first, _ = draws(tmp_path / "a", 5, copies=8)
    again, _ = draws(tmp_path / "b", 5, copies=8)
    other, _ = draws(tmp_path / "c", 6, copies=8)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_the_bench_seed_replaces_the_header_seed():
    text = mismatch.header(".option seed=1\n.temp 25\n", 9)
    assert text.splitlines()[0] == ".option seed=9"
    assert ".option seed=1" not in text


def test_comments_stay_after_the_draw():
    line = mismatch.netlist(CELL, 0.015).split("\n")[1]
    assert line.endswith("$ four fins")
    assert "delvtrand={agauss(0, 0.015/sqrt(4), 1)}" in line


@pytest.mark.parametrize("text, sigma", [(CELL, 0.0), (CELL, -0.015), ("r1 a b 1k\n", 0.015)])
def test_bad_input_fails(text, sigma):
    with pytest.raises(ValueError):
        mismatch.netlist(text, sigma)


def test_seed_zero_fails():
    with pytest.raises(ValueError):
        mismatch.header(".temp 25\n", 0)
