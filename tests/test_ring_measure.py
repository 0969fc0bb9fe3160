import math

import pytest

from benches import ring as ring_bench
from benches.ring import BenchError


def tuning(bands=4, top=5.0, step=0.08, span=0.12):
    """{(band, code): GHz} with band 0 fastest, equal steps of step and a dac span of span, in ln f."""
    table = {}
    for band in range(bands):
        middle = top * math.exp(-step * band)
        for code in (0, 512, 1023):
            table[band, code] = middle * math.exp(span * (code - 512) / 1023)
    return table


def test_frequency_from_crossings():
    assert ring_bench.frequency_ghz(1e-9, 3e-9, cycles=8) == pytest.approx(4.0)
    assert ring_bench.frequency_ghz(1e-9, 5e-9, cycles=8) == pytest.approx(2.0)


@pytest.mark.parametrize("first, last", [(3e-9, 1e-9), (1e-9, 1e-9), (float("nan"), 1e-9)])
def test_frequency_rejects_bad_crossings(first, last):
    with pytest.raises(BenchError):
        ring_bench.frequency_ghz(first, last)


def test_gamma_of_a_power_law():
    currents = (1.4, 1.6)
    frequencies = tuple(3.0 * (current / 1.5) ** 0.6 for current in currents)
    assert ring_bench.gamma(frequencies, currents) == pytest.approx(0.6)
    assert ring_bench.gamma(frequencies[::-1], currents[::-1]) == pytest.approx(0.6)
    assert ring_bench.gamma(frequencies[::-1], currents) == pytest.approx(-0.6)


@pytest.mark.parametrize("frequencies, currents", [((3.0, 3.1), (1.5, 1.5)), ((0.0, 3.1), (1.4, 1.6)),
                                                   ((3.0, 3.1), (-1.4, 1.6))])
def test_gamma_rejects_bad_points(frequencies, currents):
    with pytest.raises(BenchError):
        ring_bench.gamma(frequencies, currents)


def test_overlap_of_known_steps():
    ranges = ring_bench.band_ranges(tuning(step=0.08, span=0.12))
    pairs = ring_bench.overlaps_pct(ranges)
    assert list(pairs) == [(0, 1), (1, 2), (2, 3)]
    for value in pairs.values():
        assert value == pytest.approx(100 * (math.exp(0.04) - 1), rel=1e-6)


def test_overlap_gap_is_negative_and_order_free():
    ranges = {0: (4.5, 5.0), 1: (3.8, 4.2)}
    assert ring_bench.overlaps_pct(ranges)[0, 1] == pytest.approx(100 * (4.2 / 4.5 - 1))
    swapped = {0: (3.8, 4.2), 1: (4.5, 5.0)}
    assert ring_bench.overlaps_pct(swapped)[0, 1] == pytest.approx(100 * (4.2 / 4.5 - 1))


def test_band_ranges_reject_a_falling_band():
    table = tuning()
    table[2, 0], table[2, 1023] = table[2, 1023], table[2, 0]
    with pytest.raises(BenchError):
        ring_bench.band_ranges(table)
    with pytest.raises(BenchError):
        ring_bench.band_ranges({(0, 512): 4.0})


def test_overlap_in_window_takes_the_worst_pair_inside():
    ranges = {0: (4.6, 5.2), 1: (3.9, 4.7), 2: (3.4, 3.95), 3: (2.8, 3.45), 4: (2.3, 2.9)}
    pairs = ring_bench.overlaps_pct(ranges)
    assert ring_bench.overlap_in_window(ranges) == pytest.approx(min(pairs[1, 2], pairs[2, 3]))
    assert ring_bench.overlap_in_window(ranges) == pytest.approx(100 * (3.95 / 3.9 - 1))
    reordered = {band: ranges[band] for band in (3, 0, 4, 2, 1)}
    assert ring_bench.overlap_in_window(reordered) == pytest.approx(100 * (3.95 / 3.9 - 1))


def test_coverage_stops_at_a_gap():
    ranges = {0: (4.6, 5.2), 1: (3.9, 4.7), 2: (3.0, 3.85), 3: (2.4, 3.1)}
    assert ring_bench.coverage(ranges, window=(4.0, 4.5)) == pytest.approx((3.9, 5.2))
    assert ring_bench.coverage(ranges, window=(2.5, 3.5)) == pytest.approx((2.4, 3.85))
    with pytest.raises(BenchError):
        ring_bench.coverage({0: (4.6, 5.2)}, window=(3.0, 4.0))


def test_code_for_a_target():
    points = {0: 3.8, 512: 4.0, 1023: 4.2}
    assert ring_bench.code_for(points, 4.0) == pytest.approx(512)
    assert ring_bench.code_for(points, 4.1) == pytest.approx(512 + 511 * math.log(4.1 / 4.0) / math.log(4.2 / 4.0))
    assert ring_bench.code_for(points, 4.5) is None
    with pytest.raises(BenchError):
        ring_bench.code_for({0: 4.2, 512: 4.0, 1023: 3.8}, 4.0)
    with pytest.raises(BenchError):
        ring_bench.code_for({512: 4.0}, 4.0)


def test_nearest_mid_band():
    table = tuning(bands=6, top=5.0, step=0.08, span=0.12)
    band, code = ring_bench.nearest_mid_band(table, target=4.0)
    expected = min(range(6), key=lambda b: abs(math.log(4.0 / (5.0 * math.exp(-0.08 * b)))))
    assert band == expected
    assert table[band, 0] <= 4.0 <= table[band, 1023]
    with pytest.raises(BenchError):
        ring_bench.nearest_mid_band(table, target=9.0)


def test_deck_sets_band_code_and_start(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("* title\n.param band=8 code=512\n.include ../spice/ring.sp\n.ic v(ph0)=0.4\n.control\n.endc\n.end\n")
    text = ring_bench.deck(good, 3, 700, start=".ic v(ph0)=0.1")
    assert ".param band=3 code=700" in text
    assert "../spice/" not in text
    assert ".ic v(ph0)=0.1" in text and "v(ph0)=0.4" not in text
    assert ".ic v(ph0)=0.4" in ring_bench.deck(good, 3, 700)
    bad = tmp_path / "bad.sp"
    bad.write_text("* title\n.param code=512\n.end\n")
    with pytest.raises(BenchError):
        ring_bench.deck(bad, 3, 700)
    bare = tmp_path / "bare.sp"
    bare.write_text("* title\n.param band=8 code=512\n.end\n")
    with pytest.raises(BenchError):
        ring_bench.deck(bare, 3, 700, start=".ic v(ph0)=0.1")


def test_summary_of_one_run():
    found = {"first": 4.0e-9, "last": 6.0e-9, "ictl": 1.5e-3, "iring": -7.3e-3, "idac": -9e-5, "irep": -1.875e-4,
             "vctl": 0.375, "vrail": 0.43, "phhigh": 0.44, "phlow": -0.004, "phmean": 0.21, "phcross": 0.19,
             "ph1rise": 4.03125e-9}
    result = ring_bench.summary(found, 8, 512, "case")
    assert result["ghz"] == pytest.approx(4.0)
    assert result["ring_ma"] == pytest.approx(7.3)
    assert result["irep_ua"] == pytest.approx(187.5)
    assert result["spacing_deg"] == pytest.approx(45.0)
    del found["vrail"]
    with pytest.raises(BenchError, match="vrail"):
        ring_bench.summary(found, 8, 512, "case")


def dac_log(codes, lsb_na=330.0, carry_na=700.0):
    lines = ["noise before", "dac_start 0.0013 0.0001625"]
    for code in codes:
        carries = code // 32
        delta = lsb_na * (code - 32 * carries) + (31 * lsb_na + carry_na) * carries
        lines.append(f"dac {code} {delta:.6g} {delta / 8:.6g}")
    return "\n".join(lines) + "\n"


def test_dac_steps_of_a_known_transfer():
    codes = list(range(33)) + [63, 64, 511, 512, 1023]
    points = ring_bench.dac_points(dac_log(codes))
    assert points[0] == pytest.approx((1.3, 162.5))
    figures = ring_bench.dac_figures(points)
    lsb = (1023 * 330.0 + 31 * (700.0 - 330.0)) / 1023
    assert figures["lsb_ua"] == pytest.approx(lsb * 1e-3)
    assert figures["step_min_lsb"] == pytest.approx(330.0 / lsb)
    assert figures["step_max_lsb"] == pytest.approx(700.0 / lsb)
    assert figures["ictl_512_ma"] == pytest.approx(1.3 + 16 * (31 * 330 + 700) * 1e-6)
    assert figures["replica_ratio"] == pytest.approx(8.0, rel=1e-3)


def test_dac_finds_a_falling_step():
    codes = list(range(33)) + [1023, 512]
    figures = ring_bench.dac_figures(ring_bench.dac_points(dac_log(codes, carry_na=-200.0)))
    assert figures["step_min_lsb"] < 0


@pytest.mark.parametrize("text", ["", "dac 0 1 2\n", "dac_start 0.0013 0.0001625\ndac 0 x 2\n",
                                  "dac_start 0.0013 0.0001625\ndac 0 1 2\ndac 0 1 2\n",
                                  "dac_start 0.0013 0.0001625\ndac 1024 1 2\n"])
def test_dac_rejects_a_garbled_log(text):
    with pytest.raises(BenchError):
        ring_bench.dac_points(text)


def test_dac_needs_its_end_codes():
    with pytest.raises(BenchError):
        ring_bench.dac_figures(ring_bench.dac_points(dac_log(range(33))))
