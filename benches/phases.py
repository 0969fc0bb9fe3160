"""Phases bench: duty cycle, delay and spacing of the buffered ring phases, and the buffers' power."""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from benchlib import measure, ngspice, rawfile

ROOT = ngspice.ROOT
BENCHES = ROOT / "benches"
STANDIN = "phases.sp"
RING = "phases_ring.sp"
PHASES = 8
STANDIN_SETTLE = 1e-9
STANDIN_PAIRS = {"4ghz": ("fast", 250e-12), "3ghz": ("slow", 1e-9 / 3)}
STANDIN_OUTPUTS = {"out0": ("p", "n"), "out4": ("n", "p"), "div": ("p", "n")}
RING_SETTLE = 2e-9
RING_STOP = 4.5e-9
TARGETS = {"4ghz": 4.0e9, "3ghz": 3.0e9}
# band and control current that start each target near its frequency at tt
START = {"4ghz": (4, 1.68e-3), "3ghz": (8, 1.49e-3)}
GAMMA = 0.7
TUNE_RUNS = 4
TUNE_TOLERANCE = 0.005


# measurement

def vector(data, name):
    """One saved vector of a run; a missing one raises."""
    if name not in data:
        raise measure.MeasurementError(f"the run saved no {name}")
    return np.asarray(data[name], dtype=float)


def after(time, signal, start):
    """The part of a waveform from start on."""
    time, signal = measure._checked(time, signal)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError(f"the waveform ends before {start:g} s")
    return time[keep], signal[keep]


def crossings(time, plus, minus, rising=True):
    """Times where plus crosses minus, upward if rising, linearly interpolated."""
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.shape != minus.shape:
        raise measure.MeasurementError("the two halves of a pair differ in length")
    return measure.edges(time, plus - minus, 0.0, rising)


def delays(causes, effects, period):
    """For each effect, the time since the latest cause before it.

    An effect with no cause before it is dropped; one that lies a period or more after its
    cause means a missing edge, and raises.
    """
    causes = np.sort(np.asarray(causes, dtype=float))
    effects = np.asarray(effects, dtype=float)
    if causes.size == 0 or effects.size == 0:
        raise measure.MeasurementError("a delay needs a cause and an effect")
    index = np.searchsorted(causes, effects, side="right") - 1
    found = index >= 0
    if not np.any(found):
        raise measure.MeasurementError("no effect follows a cause")
    spans = effects[found] - causes[index[found]]
    if np.any(spans >= period):
        raise measure.MeasurementError("an effect lies a period or more after its cause")
    return spans


def duty_after(time, voltage, level, start):
    """Mean duty cycle of the whole periods from start on."""
    return measure.duty(*after(time, voltage, start), level, skip=0)


def spacing_errors(edges, period):
    """For each phase k, the mean delay from its rising edges to those of phase k + 1, less period / 8.

    edges holds the rising edges of the eight phases in order; the last phase is followed by the first.
    """
    if len(edges) != PHASES:
        raise measure.MeasurementError(f"spacing needs {PHASES} phases, got {len(edges)}")
    if not (np.isfinite(period) and period > 0):
        raise measure.MeasurementError("the period must be positive")
    errors = []
    for phase in range(PHASES):
        this = np.asarray(edges[phase], dtype=float)
        following = np.asarray(edges[(phase + 1) % PHASES], dtype=float)
        if this.size < 2 or following.size < 2:
            raise measure.MeasurementError(f"phase {phase} or the next has fewer than two edges")
        index = np.searchsorted(following, this, side="right")
        inside = index < following.size
        if not np.any(inside):
            raise measure.MeasurementError(f"no edge of phase {(phase + 1) % PHASES} follows phase {phase}")
        errors.append(float(np.mean(following[index[inside]] - this[inside])) - period / PHASES)
    return np.array(errors)


def worst(values):
    """The value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError("worst needs finite values")
    return float(values[np.argmax(np.abs(values))])


def mean_power(time, current, vdd, start, stop):
    """Power drawn from a supply whose source current is current, averaged from start to stop."""
    time, current = measure._checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    points = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return -vdd * float(np.trapezoid(np.interp(points, time, current), points)) / (stop - start)


# decks

class Bench:
    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.corner = corner
        self.header = ngspice.signoff_header() or ngspice.header(corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or ngspice.corners()[corner]["vdd"])

    def deck(self, name, **params):
        return ngspice.bench_deck(BENCHES / name, self.header, **params)

    def run(self, name, tag, **params):
        folder = self.folder / tag
        log = ngspice.run(self.deck(name, **params), folder, "run")
        written = re.search(r"^write\s+(\S+)", (BENCHES / name).read_text(), re.M)
        if not written:
            raise RuntimeError(f"{name} writes no raw file")
        return log, rawfile.read(folder / written[1])


# stand-in pair

def standin(bench):
    """Duty cycle and delay of every output, and the buffers' power, at both stand-in frequencies."""
    _, data = bench.run(STANDIN, "standin")
    time = vector(data, "time")
    figures = {}
    for label, (pair, period) in STANDIN_PAIRS.items():
        start = time[-1] - int((time[-1] - STANDIN_SETTLE) / period) * period
        for output, (plus, minus) in STANDIN_OUTPUTS.items():
            voltage = vector(data, f"v({pair}{output})")
            inputs = vector(data, f"v({pair}{plus})"), vector(data, f"v({pair}{minus})")
            rising = delays(crossings(time, *inputs), measure.edges(*after(time, voltage, start), bench.vdd / 2), period)
            falling = delays(crossings(time, *inputs, rising=False),
                             measure.edges(*after(time, voltage, start), bench.vdd / 2, rising=False), period)
            figures[f"standin_{label}_{output}_duty_pct"] = 100 * duty_after(time, voltage, bench.vdd / 2, start)
            figures[f"standin_{label}_{output}_rise_delay_ps"] = 1e12 * float(np.mean(rising))
            figures[f"standin_{label}_{output}_fall_delay_ps"] = 1e12 * float(np.mean(falling))
        buffers = mean_power(time, vector(data, f"i(vbuf{pair})"), bench.vdd, start, time[-1])
        divider = mean_power(time, vector(data, f"i(vdiv{pair})"), bench.vdd, start, time[-1])
        figures[f"standin_{label}_phase_buf_power_uw"] = 1e6 * buffers / 2
        figures[f"standin_{label}_div_buf_power_uw"] = 1e6 * divider
    return figures


# ring

def ring_figures(data, vdd, start):
    """Frequency, duty of every buffered phase, spacing errors at the buffers and at the ring, and buffer delays."""
    full = vector(data, "time")
    keep = full >= start
    time = full[keep]
    outputs = [vector(data, f"v(out{phase})")[keep] for phase in range(PHASES)]
    nodes = [vector(data, f"v(ph{phase})")[keep] for phase in range(PHASES)]
    rising = [measure.edges(time, output, vdd / 2) for output in outputs]
    period = float(np.mean(measure.periods(rising[0])))
    crossing = [crossings(time, nodes[phase], nodes[(phase + 4) % PHASES]) for phase in range(PHASES)]
    delay = [float(np.mean(delays(crossing[phase], rising[phase], period))) for phase in range(PHASES)]
    duties = [measure.duty(time, output, vdd / 2, skip=0) for output in outputs]
    stop = start + int((time[-1] - start) / period) * period
    return {
        "frequency_ghz": 1e-9 / period,
        "duty_min_pct": 100 * min(duties),
        "duty_max_pct": 100 * max(duties),
        "spacing_error_ps": 1e12 * abs(worst(spacing_errors(rising, period))),
        "ring_spacing_error_ps": 1e12 * abs(worst(spacing_errors(crossing, period))),
        "buffer_delay_ps": 1e12 * float(np.mean(delay)),
        "buffer_delay_spread_ps": 1e12 * (max(delay) - min(delay)),
        "phase_buf_power_mw": 1e3 * mean_power(full, vector(data, "i(vbuf)"), vdd, start, stop),
        "div_buf_power_mw": 1e3 * mean_power(full, vector(data, "i(vdiv)"), vdd, start, stop),
        "ring_power_mw": 1e3 * mean_power(full, vector(data, "i(vring)"), vdd, start, stop),
    }


def ring(bench, label, band, control):
    """Figures at the target frequency, the control current stepped by f ~ I**GAMMA for a bounded number of runs."""
    target = TARGETS[label]
    for attempt in range(TUNE_RUNS):
        _, data = bench.run(RING, f"ring_{label}_{attempt}", band=band, control=f"{control:.6e}", tstop=f"{RING_STOP:.3e}")
        figures = ring_figures(data, bench.vdd, RING_SETTLE)
        error = figures["frequency_ghz"] * 1e9 / target - 1
        if abs(error) <= TUNE_TOLERANCE:
            break
        control *= (1 + error) ** (-1 / GAMMA)
    else:
        raise RuntimeError(f"the ring missed {target / 1e9:g} GHz by {100 * error:.1f}% after {TUNE_RUNS} runs")
    figures["control_ma"] = 1e3 * control
    return {f"{label}_{name}": value for name, value in figures.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "/tmp/nelqa_phases")
    parser.add_argument("--part", choices=["standin", "ring", "all"], default="all")
    args = parser.parse_args()
    bench = Bench(Path(args.folder) / args.corner, args.corner)
    figures = {}
    if args.part in ("standin", "all"):
        figures |= standin(bench)
    if args.part in ("ring", "all"):
        for label, (band, control) in START.items():
            figures |= ring(bench, label, band, control)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError, ngspice.SimulationFailed) as failure:
        print(f"phases bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
