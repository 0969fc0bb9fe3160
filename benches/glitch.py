"""Glitch bench: shortest pulse on the buffered phases while band and dac codes walk as in a ratio change and the pump kicks."""

import argparse
import math
import os
import sys

import numpy as np

from benchlib import measure, ngspice, rawfile
from benches import phases

ROOT = ngspice.ROOT
LOW = 3.0e9
HIGH = 4.0e9
REFERENCE = 4e-9
# the logic moves the band once a count window; five steps a reference cycle keep the run short, and the
# ring settles within a cycle of each
STEP = REFERENCE / 5
SETTLE = 0.5e-9
# pulses are judged from a cycle after the start, ahead of the first step
JUDGED_FROM = 0.4e-9
EDGE = 25e-12
SOURCE_OHMS = 200
# any pulse longer than a period of the lowest frequency means the ring or a buffer stalled
STALL = 1 / (0.8 * LOW)


class GlitchError(RuntimeError):
    pass


# measurement

def pulses(time, voltage, level):
    """Start, width and level (True for high) of every whole pulse between successive crossings of level."""
    rising = measure.edges(time, voltage, level)
    falling = measure.edges(time, voltage, level, rising=False)
    crossings = np.concatenate([rising, falling])
    upward = np.concatenate([np.ones(rising.size, bool), np.zeros(falling.size, bool)])
    order = np.argsort(crossings)
    crossings, upward = crossings[order], upward[order]
    return crossings[:-1], np.diff(crossings), upward[:-1]


def shortest_pulse(data, vdd, start, outputs=phases.PHASES):
    """(width, output, start time, True if high) of the shortest pulse on any output from start on.

    An output with fewer than four crossings, or with a pulse longer than STALL, has stalled and raises.
    """
    time = phases.vector(data, "time")
    best = None
    for phase in range(outputs):
        window, voltage = phases.after(time, phases.vector(data, f"v(out{phase})"), start)
        begins, widths, high = pulses(window, voltage, vdd / 2)
        if widths.size < 3:
            raise measure.MeasurementError(f"out{phase} made fewer than four crossings")
        quiet = max(widths.max(), begins[0] - window[0], window[-1] - (begins[-1] + widths[-1]))
        if quiet > STALL:
            raise measure.MeasurementError(f"out{phase} stalled for {1e12 * quiet:.0f} ps")
        index = int(np.argmin(widths))
        if best is None or widths[index] < best[0]:
            best = (float(widths[index]), phase, float(begins[index]), bool(high[index]))
    return best


# walk

def walk(first, last):
    """Bands from first to last, one step at a time, both ends included."""
    direction = 1 if last >= first else -1
    return list(range(first, last + direction, direction))


def schedule(low_band, high_band, codes):
    """(time, band, code) of each setting of a ratio change up and back down.

    The loop starts locked at a quarter of the dac's range in the low band. Each band step reloads the dac to
    mid-code, and once the walk ends the integral path takes the code a quarter of the range past mid-code,
    here in one step.
    """
    middle, low_code, high_code = codes // 2, codes // 4, codes - codes // 4
    settings = [(low_band, low_code)]
    settings += [(band, middle) for band in walk(low_band, high_band)[1:]] + [(high_band, high_code)]
    settings += [(band, middle) for band in walk(high_band, low_band)[1:]] + [(low_band, low_code)]
    return [(0.0 if index == 0 else SETTLE + (index - 1) * STEP, band, code)
            for index, (band, code) in enumerate(settings)]


def stop_time(steps):
    return SETTLE + (len(steps) - 1) * STEP


def top_time(steps):
    """When the walk first reaches its fastest band."""
    fastest = min(band for _, band, _ in steps)
    return next(time for time, band, _ in steps if band == fastest)


def pump_windows(steps):
    """Full-cycle pulses on reference edges, alternating so that an UP pulse starts as the walk reaches its
    fastest band: {"up": [(on, off)], "dn": [...]}."""
    top = top_time(steps)
    first = top - math.ceil((top - SETTLE) / REFERENCE - 1e-9) * REFERENCE
    windows = {"up": [], "dn": []}
    start = first
    while start < stop_time(steps) - EDGE:
        name = "up" if round((start - top) / REFERENCE) % 2 == 0 else "dn"
        windows[name].append((start, start + REFERENCE))
        start += REFERENCE
    return windows


def bit_source(name, steps, bit_of):
    """A logic output behind its source resistance, changing at each step with real edges."""
    level = bit_of(steps[0])
    points = [f"0 {{{level}*vdd}}"]
    for step in steps[1:]:
        new = bit_of(step)
        if new != level:
            points += [f"{step[0]:.6e} {{{level}*vdd}}", f"{step[0] + EDGE:.6e} {{{new}*vdd}}"]
            level = new
    return [f"v{name} {name}_source 0 pwl({' '.join(points)})", f"r{name} {name}_source {name} {SOURCE_OHMS}"]


def pulse_source(name, windows):
    points = ["0 0"]
    for on, off in windows:
        on = max(on, EDGE)
        points += [f"{on - EDGE:.6e} 0", f"{on:.6e} {{vdd}}", f"{off:.6e} {{vdd}}", f"{off + EDGE:.6e} 0"]
    return [f"v{name} {name}_source 0 pwl({' '.join(points)})", f"r{name} {name}_source {name} {SOURCE_OHMS}"]


def controls(blocks, steps):
    """Band and code walking through steps, the pump enabled at its lowest code and kicked both ways."""
    lines = []
    for index in range(blocks.band_bits):
        lines += bit_source(f"band{index}", steps, lambda step, index=index: (step[1] >> index) & 1)
    for index in range(blocks.code_bits):
        lines += bit_source(f"code{index}", steps, lambda step, index=index: (step[2] >> index) & 1)
    for name, windows in pump_windows(steps).items():
        lines += pulse_source(name, windows)
    lines += phases.static_inputs("pcode", 0, 3) + ["vpen pen 0 {vdd}", "vmc mc 0 0"]
    nets = [f"band{index}" for index in range(blocks.band_bits)] + [f"code{index}" for index in range(blocks.code_bits)]
    return lines + phases.wires(nets + ["up", "dn", "pen", "pcode0", "pcode1", "pcode2"])


def walk_bands(bench):
    """Bands whose mid-code frequency lies nearest LOW and HIGH, from the end bands and a check near HIGH.

    A frequency past an end band at mid-code takes that end band, since the walk's codes reach beyond mid-code.
    """
    blocks = bench.blocks
    middle = blocks.codes // 2
    slowest = blocks.bands - 1
    fastest = bench.frequency(0, middle, HIGH)
    ends = {0: 1 / fastest, slowest: 1 / bench.frequency(slowest, middle, phases.SLOWEST * fastest)}
    step = phases.band_step(ends)
    high_band = min(max(int(round((1 / HIGH - ends[0]) / step)), 0), slowest)
    period = ends[high_band] if high_band in ends else 1 / bench.frequency(high_band, middle, HIGH)
    better = high_band + int(round((1 / HIGH - period) / step))
    if better != high_band and 0 <= better <= slowest:
        high_band = better
        period = 1 / bench.frequency(high_band, middle, HIGH)
    low_band = min(high_band + int(round((1 / LOW - period) / step)), slowest)
    if low_band <= high_band:
        raise GlitchError(f"no band above {high_band} lies nearer {LOW / 1e9:g} GHz at mid-code")
    return low_band, high_band


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--wscale", type=float, default=None, help="by hand only; signoff's header sets it")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    folder = args.folder or ROOT / "build" / "glitch" / args.corner
    bench = phases.Bench(folder, args.corner, args.wscale)
    blocks = bench.blocks

    low_band, high_band = walk_bands(bench)
    tuned = phases.cpu_minutes()
    steps = schedule(low_band, high_band, blocks.codes)
    print(f"walk: band {low_band} to {high_band} and back, a step every {STEP * 1e9:.3f} ns, "
          f"full-cycle pump pulses at the lowest pump code, UP from {top_time(steps) * 1e9:.3f} ns")
    body = phases.oscillator(blocks) + phases.loads() + controls(blocks, steps)
    saved = ["v(ph0)", "v(ph4)"] + [f"v(out{phase})" for phase in range(phases.PHASES)]
    data = bench.simulate("glitch", body, stop_time(steps), saved, state=bench.state)

    time = phases.vector(data, "time")
    ring = phases.crossings(time, phases.vector(data, "v(ph0)"), phases.vector(data, "v(ph4)"))
    for index, (begin, band, code) in enumerate(steps):
        end = steps[index + 1][0] if index + 1 < len(steps) else time[-1]
        inside = ring[(ring >= begin) & (ring < end)]
        if inside.size >= 2:
            print(f"band {band}, code {code} from {begin * 1e9:.3f} ns: ring periods {1e12 * np.min(np.diff(inside)):.1f} "
                  f"to {1e12 * np.max(np.diff(inside)):.1f} ps")
    width, phase, begin, high = shortest_pulse(data, bench.vdd, JUDGED_FROM)
    print(f"shortest pulse: {'high' if high else 'low'} on out{phase} from {begin * 1e9:.3f} ns")
    print(f"min_pulse_ps = {width * 1e12:.3f}")
    print(f"cpu split (minutes): tuning {tuned:.2f}, walk {phases.cpu_minutes() - tuned:.2f}")
    print(f"cpu_minutes = {phases.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (GlitchError, phases.BenchError, measure.MeasurementError, ngspice.SimulationFailed, rawfile.RawFileError,
            ValueError) as failure:
        print(f"glitch bench stopped: {failure}", file=sys.stderr)
        print(f"cpu_minutes = {phases.cpu_minutes():.2f}")
        sys.exit(1)
