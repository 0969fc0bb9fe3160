"""Tuning curve, gain and start-up of the ring with its dac and bias at the typical corner."""

import argparse
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benchlib import ngspice

BENCH = ngspice.ROOT / "benches" / "ring.sp"
START = ngspice.ROOT / "benches" / "ring_start.sp"
DAC = ngspice.ROOT / "benches" / "idac.sp"
PLOT = ngspice.ROOT / "doc" / "plots" / "ring_tuning_tt.png"
BANDS = list(range(16))
CODES = (0, 512, 1023)
MID_CODE = 512
TARGET_GHZ = 4.0
WINDOW_GHZ = (3.0, 4.0)
MIN_OVERLAP_PCT = 3.0
GAMMA_STEP = 64
CYCLES = 8
WORKERS = 2
SEEDS = (1, 2, 3, 4)


class BenchError(RuntimeError):
    pass


def frequency_ghz(first, last, cycles=CYCLES):
    """Mean frequency from the first and last of cycles + 1 rising crossings."""
    if not (math.isfinite(first) and math.isfinite(last)) or last <= first or cycles < 1:
        raise BenchError(f"crossings at {first} and {last} s give no frequency")
    return cycles / (last - first) / 1e9


def gamma(frequencies, currents):
    """d ln f / d ln I from two points."""
    (f1, f2), (i1, i2) = frequencies, currents
    if min(f1, f2, i1, i2) <= 0 or i1 == i2:
        raise BenchError("gamma needs two positive frequencies at two different positive currents")
    return math.log(f2 / f1) / math.log(i2 / i1)


def band_ranges(table):
    """{band: (low, high)} in GHz over the dac codes, from {(band, code): GHz}."""
    ranges = {}
    for band in sorted({band for band, _ in table}):
        codes = sorted(code for b, code in table if b == band)
        if len(codes) < 2:
            raise BenchError(f"band {band} has fewer than two codes")
        low, high = table[band, codes[0]], table[band, codes[-1]]
        if not 0 < low < high:
            raise BenchError(f"band {band} does not rise with the dac code ({low} to {high} GHz)")
        ranges[band] = (low, high)
    return ranges


def overlaps_pct(ranges):
    """{(band, band + 1): overlap in %} of adjacent bands, negative for a gap."""
    pairs = {}
    for band in sorted(ranges):
        if band + 1 not in ranges:
            continue
        (low_a, high_a), (low_b, high_b) = ranges[band], ranges[band + 1]
        pairs[band, band + 1] = 100 * (min(high_a, high_b) / max(low_a, low_b) - 1)
    if not pairs:
        raise BenchError("no adjacent bands")
    return pairs


def overlap_in_window(ranges, window=WINDOW_GHZ):
    """Smallest overlap of the adjacent pairs whose overlap or gap lies at least partly in window."""
    pairs = overlaps_pct(ranges)
    inside = []
    for (band_a, band_b), value in pairs.items():
        edges = (max(ranges[band_a][0], ranges[band_b][0]), min(ranges[band_a][1], ranges[band_b][1]))
        if min(edges) <= window[1] and max(edges) >= window[0]:
            inside.append(value)
    if not inside:
        raise BenchError(f"no band boundary lies in {window[0]} to {window[1]} GHz")
    return min(inside)


def coverage(ranges, window=WINDOW_GHZ):
    """Lowest and highest frequency of the contiguous stretch of bands that holds the middle of window."""
    spans = sorted(ranges.values())
    middle = math.sqrt(window[0] * window[1])
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= middle <= high:
            return low, high
    raise BenchError(f"no band reaches {middle:.3f} GHz")


def code_for(points, target):
    """Dac code where the frequency reaches target, interpolated in ln f between {code: GHz}, or None."""
    codes = sorted(points)
    if len(codes) < 2:
        raise BenchError("a code needs two points")
    for low, high in zip(codes, codes[1:]):
        f_low, f_high = points[low], points[high]
        if f_low <= 0 or f_high <= f_low:
            raise BenchError(f"frequency does not rise from code {low} to code {high}")
        if f_low <= target <= f_high:
            return low + (high - low) * math.log(target / f_low) / math.log(f_high / f_low)
    return None


def nearest_mid_band(table, target=TARGET_GHZ, mid=MID_CODE):
    """(band, code) of the band whose code for target lies nearest mid."""
    best = None
    for band in sorted({band for band, _ in table}):
        code = code_for({c: f for (b, c), f in table.items() if b == band}, target)
        if code is not None and (best is None or abs(code - mid) < abs(best[1] - mid)):
            best = (band, code)
    if best is None:
        raise BenchError(f"no band reaches {target} GHz")
    return best


def dac_points(log):
    """Currents in mA and uA of each code from the lines 'dac_start ictl irep' and 'dac code dictl direp' (nA)."""
    start = re.findall(r"(?m)^dac_start (\S+) (\S+)\s*$", log)
    rows = re.findall(r"(?m)^dac (\S+) (\S+) (\S+)\s*$", log)
    if len(start) != 1 or not rows:
        raise BenchError("the dac log has no start line or no code lines")
    try:
        ictl, irep = (float(value) for value in start[0])
        points = {int(float(code)): (1e3 * ictl + 1e-6 * float(dctl), 1e6 * irep + 1e-3 * float(drep))
                  for code, dctl, drep in rows}
    except ValueError as error:
        raise BenchError(f"garbled dac line: {error}") from None
    if len(points) != len(rows) or not all(0 <= code <= 1023 for code in points):
        raise BenchError("the dac log repeats a code or holds one outside 0 to 1023")
    return points


def dac_figures(points):
    """Span, lsb and the smallest and largest step between adjacent codes, in lsb."""
    for code in (0, 512, 1023):
        if code not in points:
            raise BenchError(f"the dac log lacks code {code}")
    lsb = (points[1023][0] - points[0][0]) / 1023
    if lsb <= 0:
        raise BenchError("ictl does not rise from code 0 to code 1023")
    steps = [(points[code + 1][0] - points[code][0]) / lsb for code in sorted(points) if code + 1 in points]
    if not steps:
        raise BenchError("the dac log holds no adjacent codes")
    return {"ictl_0_ma": points[0][0], "ictl_512_ma": points[512][0], "ictl_1023_ma": points[1023][0],
            "span_pct": 100 * (points[1023][0] - points[0][0]) / points[512][0], "lsb_ua": 1e3 * lsb,
            "step_min_lsb": min(steps), "step_max_lsb": max(steps), "steps": len(steps),
            "replica_ratio": 1e3 * points[512][0] / points[512][1]}


def deck(path, band, code, start=None):
    """Deck text with absolute includes, the band and code set, and its .ic line replaced by start."""
    text = path.read_text().replace("../spice/", f"{ngspice.ROOT / 'spice'}/")
    if band is None:
        return text
    text, count = re.subn(r"(?m)^\.param band=\S+ code=\S+$", f".param band={band} code={code}", text)
    if count != 1:
        raise BenchError(f"{path.name} has no single '.param band= code=' line")
    if start is not None:
        text, count = re.subn(r"(?m)^\.ic .*$", start, text)
        if count != 1:
            raise BenchError(f"{path.name} has no single .ic line to replace")
    return text


def summary(found, band, code, name):
    """Figures of one run from its measures."""
    needed = ("first", "last", "ictl", "iring", "idac", "irep", "vctl", "vrail", "phhigh", "phlow", "phmean",
              "phcross", "ph1rise")
    missing = [key for key in needed if key not in found]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)}")
    frequency = frequency_ghz(found["first"], found["last"])
    spacing = (found["ph1rise"] - found["first"]) * frequency * 1e9 * 360
    return {
        "band": band, "code": code, "ghz": frequency,
        "ictl_ma": found["ictl"] * 1e3, "ring_ma": -found["iring"] * 1e3, "dac_ma": -found["idac"] * 1e3,
        "irep_ua": -found["irep"] * 1e6, "vctl": found["vctl"], "vrail": found["vrail"],
        "high": found["phhigh"], "low": found["phlow"], "mean": found["phmean"], "cross": found["phcross"],
        "spacing_deg": spacing}


def point(folder, band, code, start=None, name=None, path=BENCH):
    name = name or f"ring_b{band}_c{code}"
    log = ngspice.run(deck(path, band, code, start), folder, name)
    result = summary(ngspice.measures(log), band, code, name)
    seconds = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log)
    result["cpu_s"] = float(seconds[1]) if seconds else None
    return result


def run_all(folder, jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: point(folder, **job), jobs))


def plot(table, path, target=TARGET_GHZ):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=120)
    axes.axhspan(*WINDOW_GHZ, color="0.9", label="3.0 to 4.0 GHz")
    for code, style in zip(CODES, ("v-", "o-", "^-")):
        axes.plot(BANDS, [table[band, code] for band in BANDS], style, markersize=4, label=f"code {code}")
    axes.axhline(target, color="0.5", linewidth=0.8)
    axes.set_yscale("log")
    axes.set_yticks([2, 2.5, 3, 3.5, 4, 4.5, 5])
    axes.set_yticklabels(["2", "2.5", "3", "3.5", "4", "4.5", "5"])
    axes.set_xticks(BANDS)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("ring tuning, tt, 0.7 V, 25 °C, schematic")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def start_checks(folder, band, code, steady):
    """Ring from the bias enable, and from fixed-seed and latched initial states; each must reach steady."""
    states = {f"seed{seed}": np.random.default_rng(seed).uniform(0, 0.45, 8) for seed in SEEDS}
    states["latched"] = np.array([0.0, 0.45] * 4)
    jobs = [dict(band=band, code=code, name="ring_start", path=START)]
    for label, state in states.items():
        condition = ".ic " + " ".join(f"v(ph{k})={value:.3f}" for k, value in enumerate(state))
        jobs.append(dict(band=band, code=code, start=condition, name=f"ring_{label}"))
    results = run_all(folder, jobs)
    rows = []
    for job, result in zip(jobs, results):
        error = 100 * (result["ghz"] / steady - 1)
        good = abs(error) < 0.5 and abs(result["spacing_deg"] - 45) < 1
        rows.append((job["name"], result["ghz"], error, result["spacing_deg"], good))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="/tmp/nelqa_ring_bench")
    parser.add_argument("--plot", default=str(PLOT))
    args = parser.parse_args()
    folder = Path(args.work)
    supply = ngspice.corners()["tt"]["vdd"]
    problems = []

    dac = dac_figures(dac_points(ngspice.run(deck(DAC, None, None), folder, "idac")))
    print(f"dac: ictl {dac['ictl_0_ma']:.4f}, {dac['ictl_512_ma']:.4f} and {dac['ictl_1023_ma']:.4f} mA at codes 0, "
          f"512 and 1023, span {dac['span_pct']:.1f}%, lsb {dac['lsb_ua']:.3f} uA, steps of {dac['step_min_lsb']:.2f} "
          f"to {dac['step_max_lsb']:.2f} lsb over {dac['steps']} adjacent pairs, ictl / irep {dac['replica_ratio']:.3f}")
    if dac["step_min_lsb"] <= 0:
        problems.append("the dac is not monotonic")

    results = run_all(folder, [dict(band=band, code=code) for band in BANDS for code in CODES])
    table = {(row["band"], row["code"]): row["ghz"] for row in results}
    ranges = band_ranges(table)
    pairs = overlaps_pct(ranges)
    print("f (GHz) at tt by band and dac code, band 0 fastest")
    print("| band | " + " | ".join(f"code {code}" for code in CODES) + " | overlap with next (%) |")
    print("|---" * (len(CODES) + 2) + "|")
    for band in BANDS:
        cells = " | ".join(f"{table[band, code]:.3f}" for code in CODES)
        overlap = f"{pairs[band, band + 1]:.1f}" if (band, band + 1) in pairs else ""
        print(f"| {band} | {cells} | {overlap} |")
    low, high = coverage(ranges)
    overlap = overlap_in_window(ranges)
    print(f"cover_low_ghz = {low:.3f}")
    print(f"cover_high_ghz = {high:.3f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    if low > WINDOW_GHZ[0] or high < WINDOW_GHZ[1] or overlap < MIN_OVERLAP_PCT:
        problems.append("the bands do not cover 3.0 to 4.0 GHz with the least overlap")

    band, code = nearest_mid_band(table)
    centre = int(round(code))
    lower, upper = max(0, centre - GAMMA_STEP), min(1023, centre + GAMMA_STEP)
    at_target, below, above = run_all(folder, [dict(band=band, code=c) for c in (centre, lower, upper)])
    slope = gamma((below["ghz"], above["ghz"]), (below["ictl_ma"], above["ictl_ma"]))
    core_ma = at_target["ring_ma"] - at_target["ictl_ma"]
    print(f"4.0 GHz nearest mid-code: band {band}, code {code:.0f}")
    print(f"at band {band}, code {centre}: {at_target['ghz']:.3f} GHz")
    print(f"gamma = {slope:.3f} (codes {lower} and {upper}: {below['ghz']:.3f} and {above['ghz']:.3f} GHz, "
          f"{below['ictl_ma']:.4f} and {above['ictl_ma']:.4f} mA)")
    print(f"ictl = {at_target['ictl_ma']:.3f} mA, irep = {at_target['irep_ua']:.1f} uA")
    print(f"ring supply = {at_target['ring_ma']:.3f} mA, of which the core draws {core_ma:.3f} mA "
          f"({supply * core_ma:.2f} mW) and the dac {at_target['ictl_ma']:.3f} mA through the diode "
          f"({supply * at_target['ictl_ma']:.2f} mW)")
    print(f"bias and dac supply = {at_target['dac_ma'] * 1e3:.1f} uA")
    print(f"vctl = {at_target['vctl']:.3f} V, rail = {at_target['vrail']:.3f} V")
    print(f"ph0 swing {at_target['low']:.3f} to {at_target['high']:.3f} V, mean {at_target['mean']:.3f} V, "
          f"ph0/ph4 crossing at {at_target['cross']:.3f} V, ph0 to ph1 {at_target['spacing_deg']:.2f} deg")
    print(f"cpu of one 9 ns run = {at_target['cpu_s']:.1f} s")

    print("start-up at the same band and code")
    for name, frequency, error, spacing, good in start_checks(folder, band, centre, at_target["ghz"]):
        print(f"  {name}: {frequency:.3f} GHz ({error:+.2f}%), ph0 to ph1 {spacing:.1f} deg, {'runs' if good else 'FAILED'}")
        if not good:
            problems.append(f"{name} did not reach the steady frequency and spacing")

    plot(table, Path(args.plot))
    print(f"plot: {args.plot}")
    if problems:
        raise SystemExit("failed: " + ", ".join(problems))


if __name__ == "__main__":
    main()
