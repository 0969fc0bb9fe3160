"""Divider bench: every fb period counted in div_buf clock cycles, for N = 12 to 16 at 4.0 GHz and at the
ring's fastest setting of the corner."""

import argparse
import os
import re
import resource
import sys

import numpy as np

from benchlib import blocks, measure, ngspice, rawfile
from benches import detector

ROOT = ngspice.ROOT
BENCHES = ROOT / "benches"
RING_DECK = "ring_loaded.sp"
DIVIDER_DECK = "divider.sp"
CELLS = ("cpump", "idac", "bias", "ring", "phase_buf", "div_buf", "presc23", "swallow", "pfd", "bbpd")
RATIOS = range(12, 17)
NOMINAL = 4.0e9
# band code 0 switches no bank capacitor in, and pump code 7 gives the largest UP current
FASTEST_BAND = 0
PUMP_CODE = 7
RING_STOP = 0.75e-9
RING_SETTLE = 0.15e-9
# the ring deck stops with 'timestep too small' at ff with a 1.999 ps step
RING_STEP = "0.999p"
HARMONICS = 7
# largest departure of the replayed clock from the ring's waveform, as a share of its swing
REPLAY_TOLERANCE = 0.05
COUNTED_PERIODS = 2
# the last judged fb edge comes 0.2 to 0.7 clocks after the 2N-th, so a period one clock long still shows
SPARE_CLOCKS = 2


class DividerError(measure.MeasurementError):
    pass


# measurements

def vector(data, name):
    if name not in data:
        raise DividerError(f"the run saved no {name}")
    return np.asarray(data[name], dtype=float)


def period_counts(fb_rising, clock_rising):
    """Clock cycles in each fb period."""
    return measure.counts_between(fb_rising, clock_rising)


def miscounts(counts, ratio, needed=COUNTED_PERIODS):
    """Periods whose length is not ratio; fewer periods than needed is an error."""
    counts = np.asarray(counts)
    if counts.size < needed:
        raise DividerError(f"only {counts.size} fb periods, {needed} needed")
    return int(np.count_nonzero(counts != ratio))


def one_period(time, plus, minus, start):
    """Times from the last whole period's start, and plus and minus over it, between the last two rising
    crossings of plus over minus after start."""
    time, plus = measure._checked(time, plus)
    minus = np.asarray(minus, dtype=float)
    if minus.shape != plus.shape or not np.all(np.isfinite(minus)):
        raise DividerError("the two halves of the pair differ in length or hold a value that is not finite")
    crossings = measure.edges(time, plus - minus, 0.0)
    crossings = crossings[crossings > start]
    if crossings.size < 2:
        raise DividerError("the pair has no whole period after settling")
    first, last = crossings[-2], crossings[-1]
    inside = (time > first) & (time < last)
    points = np.concatenate([[first], time[inside], [last]])
    return points - first, np.interp(points, time, plus), np.interp(points, time, minus)


def harmonics(times, values, count=HARMONICS, samples=256):
    """Mean and the (amplitude, phase) of the first count harmonics of one period of a waveform."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 4 or times.shape != values.shape or times[0] != 0 or not times[-1] > 0:
        raise DividerError("a period needs four or more samples from time 0")
    if not np.all(np.isfinite(values)) or np.any(np.diff(times) <= 0):
        raise DividerError("the period holds a value that is not finite or a time that does not rise")
    if not 1 <= count < samples // 2:
        raise DividerError(f"{count} harmonics do not fit {samples} samples")
    uniform = np.interp(np.arange(samples) * times[-1] / samples, times, values)
    spectrum = np.fft.rfft(uniform) / samples
    return float(spectrum[0].real), [(2 * abs(one), float(np.angle(one))) for one in spectrum[1:count + 1]]


def waveform(mean, terms, period, time, start=0.0):
    """The harmonic series at the given times, begun at the share start of the period."""
    phase = 2 * np.pi * (np.asarray(time, dtype=float) / period + start)
    return mean + sum(amplitude * np.cos(index * phase + angle)
                      for index, (amplitude, angle) in enumerate(terms, start=1))


def harmonic_source(name, node, mean, terms, period, start=0.75):
    """A behavioural source for the harmonic series at period, begun at the share start of it.

    It places no breakpoint, where a PWL source's corners would cut the time step. The default start
    is a quarter period before the pair crosses upward: the pair is apart, since div_buf has no
    operating point with its inputs equal, and the clock is low, so the divider holds its start state.
    """
    if not period > 0:
        raise DividerError("the period must be positive")
    omega = 2 * np.pi / period
    series = "".join(f" + {amplitude:.6f}*cos({index * omega:.9e}*time {index * 2 * np.pi * start + angle:+.6f})"
                     for index, (amplitude, angle) in enumerate(terms, start=1))
    return f"{name} {node} 0 v={mean:.6f}{series}"


# runs

def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


class Divider:
    def __init__(self, folder, corner):
        self.folder = ngspice.prepare(folder)
        self.header = ngspice.signoff_header() or ngspice.header(corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or ngspice.corners()[corner]["vdd"])
        text = blocks.netlist(CELLS)
        code = 2 ** blocks.dac_bits(text) - 1
        parts = [text, blocks.dac_side(text, code), blocks.ring_band(text, FASTEST_BAND),
                 blocks.input_load(text, "fb_load", [("pfd", "fb"), ("bbpd", "fb")])]
        (self.folder / "blocks.spice").write_text("\n".join(parts) + "\n")
        self.dac_code = code
        _, self.rail = blocks.ring_vctl(text, 1.0)

    def run(self, deck, tag, files=None, **params):
        text = ngspice.bench_deck(BENCHES / deck, self.header, **params)
        text = text.replace(".include blocks.spice", ".include ../blocks.spice")
        for name, content in (files or {}).items():
            ngspice.prepare(self.folder / tag)
            (self.folder / tag / name).write_text(content + "\n")
        text = text.replace("xcore.rail)", f"xcore.{self.rail})")
        # with UP held at tt source stepping alone misses the ring deck's operating point at the bias's
        # enable inverter, so the deck is run once more with gmin stepping, as in the detector bench
        detector.simulate(text, self.folder / tag)
        written = re.search(r"^write\s+(\S+)", text, re.M)
        return rawfile.read(self.folder / tag / written[1])

    def ring(self):
        """Frequency of the ring at its fastest band, full DAC and UP held, the harmonics of one period of
        ph0 and of ph4, the largest departure of the series from either, and the range of ph0."""
        data = self.run(RING_DECK, "ring", tstop=f"{RING_STOP:.6e}", step=RING_STEP, up=1, pcode=PUMP_CODE)
        time = vector(data, "time")
        times, plus, minus = one_period(time, vector(data, "v(ph0)"), vector(data, "v(ph4)"), RING_SETTLE)
        fits = [harmonics(times, values) for values in (plus, minus)]
        error = max(float(np.max(np.abs(waveform(*fit, times[-1], times) - values)))
                    for fit, values in zip(fits, (plus, minus)))
        return 1 / times[-1], fits, error, (float(np.min(plus)), float(np.max(plus)))

    def divide(self, frequency, ratio, fits):
        """Counts of one ratio, clocked by the ring's harmonic series at frequency."""
        period = 1 / frequency
        sources = [harmonic_source(name, node, *fit, period)
                   for name, node, fit in zip(("bsp", "bsn"), ("ringp", "ringn"), fits)]
        stop = (COUNTED_PERIODS * ratio + SPARE_CLOCKS) * period
        tag = f"divide_{frequency / 1e9:.3f}ghz_n{ratio}".replace(".", "p")
        data = self.run(DIVIDER_DECK, tag, {"ring_pair.spice": "\n".join(sources)}, ratio=ratio, tstop=f"{stop:.6e}")
        time, half = vector(data, "time"), self.vdd / 2
        clock = measure.edges(time, vector(data, "v(dclk)"), half)
        if clock.size < 2:
            raise DividerError(f"div_buf gave no clock in {tag}")
        rising = measure.edges(time, vector(data, "v(fb)"), half)
        counts = period_counts(rising[rising > clock[0]], clock)
        return {"counts": counts, "miscounts": miscounts(counts, ratio),
                "clock": (clock.size - 1) / (clock[-1] - clock[0])}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "divider"))
    args = parser.parse_args()
    divider = Divider(args.folder, args.corner)

    spent = {"start": cpu_seconds()}
    fastest, fits, error, (low, high) = divider.ring()
    spent["ring"] = cpu_seconds()
    if error > REPLAY_TOLERANCE * (high - low):
        raise DividerError(f"{HARMONICS} harmonics miss the ring's waveform by {error * 1e3:.1f} mV")
    results = {}
    for frequency, name in ((NOMINAL, "4.0 GHz"), (fastest, "fastest")):
        for ratio in RATIOS:
            results[frequency, ratio] = divider.divide(frequency, ratio, fits)
        spent[name] = cpu_seconds()

    print(f"ring at band {FASTEST_BAND}, dac code {divider.dac_code} and pump code {PUMP_CODE} with UP held: "
          f"{fastest / 1e9:.4f} GHz, ph0 from {low:.3f} to {high:.3f} V")
    print("clock_ghz  ratio  miscounts  counts")
    for (frequency, ratio), result in results.items():
        print(f"{result['clock'] / 1e9:9.4f}  {ratio:5d}  {result['miscounts']:9d}  "
              + " ".join(str(count) for count in result["counts"]))
    print(f"miscounts = {sum(result['miscounts'] for result in results.values())}")
    print(f"fastest_ghz = {fastest / 1e9:.4f}")
    print(f"replay_error_mv = {error * 1e3:.2f}")
    steps = list(spent.items())
    print("cpu split (minutes): " + ", ".join(f"{name} {(stop - start) / 60:.2f}"
                                              for (_, start), (name, stop) in zip(steps, steps[1:])))
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, measure.MeasurementError, ngspice.SimulationFailed, rawfile.RawFileError) as failure:
        print(f"divider bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
