"""Phases bench: spacing and duty cycle of the eight buffered phases on the ring, under threshold mismatch."""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from benchlib import measure, mismatch, ngspice, rawfile

ROOT = ngspice.ROOT
CELLS = ["ring", "idac", "bias", "phase_buf", "div_buf", "presc23", "cpump"]
PHASES = 8
STEP = 1.999e-12
WIRE = "{0.15f*wscale}"
PHASE_LOAD = "30f"
# clock gates of presc23 (20 fins) on each dummy, and of the swallow counter (twelve gates) on pout
PRESCALER_CLOCK = "1f"
COUNTER_CLOCK = "2f"
SOURCE_OHMS = 200

# a running state, ph k lagging ph0 by k times 45 degrees, so every run starts the ring alike
RUNNING = (0.415, 0.356, 0.215, 0.074, 0.015, 0.074, 0.215, 0.356)

TUNE_SETTLE_CYCLES = 1
TUNE_CYCLES = 2.2
TUNE_RUNS = 7
TUNE_TOLERANCE = 0.004
# the slowest band's frequency as a share of the target, for the length of its tuning run
SLOWEST = 0.6
SEED_SETTLE_CYCLES = 1
SEED_CYCLES = 2.1


class BenchError(RuntimeError):
    pass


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


def pair_frequency(data, start):
    """Frequency of the crossings of ph0 and ph4 from start on."""
    time = vector(data, "time")
    keep = time >= start
    upward = crossings(time[keep], vector(data, "v(ph0)")[keep], vector(data, "v(ph4)")[keep])
    if upward.size < 2:
        raise measure.MeasurementError("the ring made no whole period")
    return (upward.size - 1) / (upward[-1] - upward[0])


def phase_figures(data, vdd, start):
    """Frequency, duty extremes and spacing of the buffered phases, and the ring's own spacing."""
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
    return {
        "frequency_ghz": 1e-9 / period,
        "duty_min_pct": 100 * min(duties),
        "duty_max_pct": 100 * max(duties),
        "spacing_error_ps": 1e12 * abs(worst(spacing_errors(rising, period))),
        "ring_spacing_error_ps": 1e12 * abs(worst(spacing_errors(crossing, period))),
        "buffer_delay_ps": 1e12 * float(np.mean(delay)),
        "buffer_delay_spread_ps": 1e12 * (max(delay) - min(delay)),
    }


# blocks and decks

def bits(value, width):
    return [(int(value) >> index) & 1 for index in range(width)]


def subckt_ports(netlist, cell):
    """Ports of a cell in the order of its .subckt line."""
    found = re.search(rf"(?im)^\s*\.subckt\s+{cell}\s+([^\n]*)$", netlist)
    if not found:
        raise BenchError(f"the netlist holds no subckt {cell}")
    return [port.lower() for port in found[1].split() if "=" not in port]


def numbered(ports, stem):
    """Ports stem0, stem1, ... in bit order; a gap or a missing bit 0 raises."""
    found = sorted(int(port[len(stem):]) for port in ports if re.fullmatch(rf"{stem}\d+", port))
    if not found or found != list(range(len(found))):
        raise BenchError(f"the ports {stem}N are missing or not numbered from 0")
    return [f"{stem}{index}" for index in found]


class Blocks:
    """The cells' netlist (signoff's, or the block files by hand) and the widths of the ring's and dac's codes."""

    def __init__(self, cells=CELLS):
        given = os.environ.get("SIGNOFF_NETLIST")
        if given:
            self.text = Path(given).read_text()
        else:
            self.text = "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)
        self.ring_ports = subckt_ports(self.text, "ring")
        self.band_bits = len(numbered(self.ring_ports, "band"))
        self.code_bits = len(numbered(subckt_ports(self.text, "idac"), "code"))
        for port in ["vdd", "vss", "vctl"] + [f"ph{phase}" for phase in range(PHASES)]:
            if port not in self.ring_ports:
                raise BenchError(f"the ring has no port {port}")

    @property
    def bands(self):
        return 1 << self.band_bits

    @property
    def codes(self):
        return 1 << self.code_bits

    def ring_line(self, supply):
        nets = {"vdd": supply, "vss": "0"}
        return "xring " + " ".join(nets.get(port, port) for port in self.ring_ports) + " ring"


def wires(nets):
    return [f"cw_{net} {net} 0 {WIRE}" for net in nets]


def oscillator(blocks):
    """Bias, dac, idle pump and ring, each on its own supply."""
    codes = " ".join(f"code{index}" for index in range(blocks.code_bits))
    lines = ["vring vddring 0 {vdd}",
             "vdac vdddac 0 {vdd}",
             "xbias vdddac 0 vdddac 0 nbias bias",
             f"xdac vdddac 0 nbias vctl irep {codes} idac",
             "xcp vdddac 0 up dn pen irep vctl pcode0 pcode1 pcode2 cpump",
             blocks.ring_line("vddring")]
    return lines + wires(["nbias", "vctl", "irep"] + [f"ph{phase}" for phase in range(PHASES)])


def loads():
    """Eight phase buffers into the PHY's 30 fF, div_buf into the prescaler, and three dummies."""
    lines = ["vbuf vddbuf 0 {vdd}", "vdiv vdddiv 0 {vdd}"]
    for phase in range(PHASES):
        lines += [f"xbuf{phase} vddbuf 0 ph{phase} ph{(phase + 4) % PHASES} out{phase} phase_buf",
                  f"cout{phase} out{phase} 0 {PHASE_LOAD}"]
    lines += ["xdiv vdddiv 0 ph0 ph4 dclk div_buf",
              "xpre vdddiv 0 dclk mc pout presc23",
              f"cpout pout 0 {COUNTER_CLOCK}"]
    for pair in (1, 2, 3):
        lines += [f"xdummy{pair} vdddiv 0 ph{pair} ph{pair + 4} dummy{pair} div_buf",
                  f"cdummy{pair} dummy{pair} 0 {PRESCALER_CLOCK}"]
    nets = [f"out{phase}" for phase in range(PHASES)] + ["dclk", "pout", "mc", "dummy1", "dummy2", "dummy3"]
    return lines + wires(nets)


def static_inputs(name, value, width):
    """Code bits held at CMOS levels."""
    return [f"v{name}{index} {name}{index} 0 {{{level}*vdd}}" for index, level in enumerate(bits(value, width))]


def fixed_controls(blocks, band, code):
    """Band and dac codes held, pump disabled, prescaler dividing by two."""
    lines = static_inputs("band", band, blocks.band_bits) + static_inputs("code", code, blocks.code_bits)
    lines += static_inputs("pcode", 0, 3)
    lines += ["vup up 0 0", "vdn dn 0 0", "vpen pen 0 0", "vmc mc 0 0"]
    nets = [f"band{index}" for index in range(blocks.band_bits)] + [f"code{index}" for index in range(blocks.code_bits)]
    return lines + wires(nets + ["pcode0", "pcode1", "pcode2", "up", "dn", "pen"])


def running_start():
    return [".ic " + " ".join(f"v(ph{phase})={level}" for phase, level in enumerate(RUNNING))]


def driven(body):
    """Nets held by a voltage source in body."""
    return {line.split()[1].lower() for line in body if line[:1].lower() == "v"}


def state_start(state, body):
    """.ic lines that restart every free net of a run at its state."""
    held = driven(body) | {"0"}
    values = [f"v({net})={value:.6g}" for net, value in sorted(state.items()) if net not in held]
    if not values:
        raise BenchError("the state to start from holds no free net")
    return [".ic " + " ".join(values[index:index + 8]) for index in range(0, len(values), 8)]


def final_state(data):
    """Voltage of every net at the last time point of a run, the devices' internal nodes left out."""
    state = {}
    for name, values in data.items():
        found = re.fullmatch(r"v\(([^()#]+)\)", name)
        if found:
            state[found[1]] = float(values[-1])
    if not state:
        raise BenchError("the run saved no net to start the next one from")
    return state


def deck(title, header, netlist_file, body, stop, saved, raw, state=None):
    """A whole deck: header, blocks, body, and a transient that writes the saved vectors (every net when saved is None).

    With a state the run skips the operating point and starts from that state; otherwise the operating point is
    solved with the ring held in a running state.
    """
    start = running_start() if state is None else state_start(state, body)
    lines = [f"* {title}", header.rstrip(), f".include {netlist_file}", *body, *start,
             # the tspc nodes of the prescaler float at dc
             ".option method=trap klu rshunt=1e9",
             f".tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}" + ("" if state is None else " uic")]
    if saved is not None:
        lines.append(f".save {' '.join(saved)}")
    lines += [".control", "run", f"write {raw}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def setting(name, default, kind=float):
    """A bench setting from signoff's environment, else from the corner's defaults."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    return kind(value) if value not in (None, "") else kind(default)


class Bench:
    def __init__(self, folder, corner, wscale=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        entry = ngspice.corners()[corner]
        changes = {} if wscale is None else {"wscale": wscale}
        self.header = ngspice.signoff_header() or ngspice.header(corner, **changes)
        self.vdd = setting("vdd", entry["vdd"])
        self.sigma = setting("vth_sigma", entry["params"]["vth_sigma"])
        self.seeds = setting("seeds", entry["params"]["seeds"], int)
        self.blocks = Blocks()
        # paths relative to the run folder, since ngspice may lower the case of a line
        (self.folder / "blocks.spice").write_text(self.blocks.text)
        self.state = None
        self.last = None

    def body(self, band, code):
        return oscillator(self.blocks) + loads() + fixed_controls(self.blocks, band, code)

    def simulate(self, name, body, stop, saved=None, seed=None, state=None):
        """One run, every net saved when saved is None; with a seed, every device gets its threshold draw."""
        header, netlist = self.header, "blocks.spice"
        if seed is not None:
            header = mismatch.header(self.header, seed)
            netlist = f"blocks_seed{seed}.spice"
            (self.folder / netlist).write_text(mismatch.netlist(self.blocks.text, self.sigma))
        text = deck(name, header, netlist, body, stop, saved, f"{name}.raw", state)
        ngspice.run(text, self.folder, name)
        raw = self.folder / f"{name}.raw"
        data = rawfile.read(raw)
        raw.unlink()
        return data

    def frequency(self, band, code, expected):
        """Ring frequency at a band and code without mismatch, started from the previous run where there is one.

        The run lasts a number of periods at the expected frequency. It keeps its final state for the next run,
        and its waveforms for the tuned setting's figures.
        """
        period = 1 / expected
        start = TUNE_SETTLE_CYCLES * period
        stop = start + TUNE_CYCLES * period
        data = self.simulate(f"tune_b{band}_c{code}", self.body(band, code), stop, state=self.state)
        self.state = final_state(data)
        self.last = data, start
        found = pair_frequency(data, start)
        print(f"tuning run: band {band}, code {code}, {found / 1e9:.4f} GHz")
        return found

    def nominal(self):
        """Figures and supply power of the last tuning run."""
        data, start = self.last
        figures = phase_figures(data, self.vdd, start)
        time = vector(data, "time")
        period = 1e-9 / figures["frequency_ghz"]
        stop = start + int((time[-1] - start) / period) * period
        for name, source in (("ring_power_mw", "vring"), ("phase_buf_power_mw", "vbuf"), ("div_buf_power_mw", "vdiv")):
            figures[name] = 1e3 * mean_power(time, vector(data, f"i({source})"), self.vdd, start, stop)
        return figures

    def seed_figures(self, band, code, target, seed):
        """Figures of one seed, started from the tuned run's state."""
        period = 1 / target
        start = SEED_SETTLE_CYCLES * period
        stop = start + SEED_CYCLES * period
        saved = [f"v(ph{phase})" for phase in range(PHASES)] + [f"v(out{phase})" for phase in range(PHASES)]
        data = self.simulate(f"seed{seed}", self.body(band, code), stop, saved, seed=seed, state=self.state)
        return phase_figures(data, self.vdd, start)


# tuning

def band_step(periods):
    """Period added by one band step, from the periods at the two end bands taken as linear in the band."""
    (low, low_period), (high, high_period) = sorted(periods.items())
    if low == high or low_period == high_period:
        raise BenchError("two different bands with different periods are needed")
    return (high_period - low_period) / (high - low)


def code_for(points, target, codes):
    """Dac code for target by the secant of ln f through the two points nearest target, clipped to the dac."""
    if len(points) < 2:
        raise BenchError("a code needs two points")
    one, two = sorted(sorted(points, key=lambda code: abs(math.log(points[code] / target)))[:2])
    if points[two] <= points[one]:
        raise BenchError(f"the frequency does not rise from code {one} to code {two}")
    slope = math.log(points[two] / points[one]) / (two - one)
    code = one + math.log(target / points[one]) / slope
    return int(round(min(max(code, 0), codes - 1)))


def tune(bench, target):
    """Band nearest target at mid-code, then the dac code within the tolerance, in at most TUNE_RUNS runs.

    The last run is always at the setting returned, so the bench can start the seeds from its state.
    """
    blocks = bench.blocks
    middle = blocks.codes // 2
    slowest = blocks.bands - 1
    runs = []

    def run(band, code, expected=target):
        if len(runs) >= TUNE_RUNS:
            raise BenchError(f"the ring did not reach {target / 1e9:g} GHz in {TUNE_RUNS} tuning runs")
        runs.append((band, code))
        return bench.frequency(band, code, expected)

    # band, code 0 being the fastest
    ends = {0: 1 / run(0, middle), slowest: 1 / run(slowest, middle, SLOWEST * target)}
    step = band_step(ends)
    band = int(round((1 / target - ends[0]) / step))
    if not 0 <= band <= slowest:
        raise BenchError(f"no band reaches {target / 1e9:g} GHz at mid-code (ends at {1e-9 / ends[0]:.3f} and "
                         f"{1e-9 / ends[slowest]:.3f} GHz)")
    found = run(band, middle)
    better = band + int(round((1 / target - 1 / found) / step))
    if better != band and 0 <= better <= slowest:
        band = better
        found = run(band, middle)

    # code
    points = {middle: found}
    code = middle
    if abs(found / target - 1) > TUNE_TOLERANCE:
        second = middle + (blocks.codes // 4 if found < target else -blocks.codes // 4)
        points[second] = run(band, second)
        while True:
            code = code_for(points, target, blocks.codes)
            if code in points:
                raise BenchError(f"band {band} reaches {target / 1e9:g} GHz only outside the dac's range")
            points[code] = run(band, code)
            if abs(points[code] / target - 1) <= TUNE_TOLERANCE:
                break
    if runs[-1] != (band, code):
        points[code] = run(band, code)
    return band, code, points[code]


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--fghz", type=float, default=setting("fghz", 4.0))
    parser.add_argument("--wscale", type=float, default=None, help="by hand only; signoff's header sets it")
    parser.add_argument("--seeds", type=int, default=None, help="run seeds 1 to N instead of the corner's")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    folder = args.folder or ROOT / "build" / "phases" / f"{args.corner}_{args.fghz:g}ghz"
    bench = Bench(folder, args.corner, args.wscale)
    seeds = args.seeds or bench.seeds
    target = args.fghz * 1e9

    band, code, found = tune(bench, target)
    print(f"tuned without mismatch: band {band}, code {code}, {found / 1e9:.4f} GHz")
    for name, value in bench.nominal().items():
        print(f"nominal_{name} = {value:.4f}")

    figures = {}
    for seed in range(1, seeds + 1):
        figures[seed] = bench.seed_figures(band, code, target, seed)
        row = figures[seed]
        print(f"seed {seed}: {row['frequency_ghz']:.4f} GHz, spacing {row['spacing_error_ps']:.3f} ps "
              f"(ring alone {row['ring_spacing_error_ps']:.3f} ps), duty {row['duty_min_pct']:.3f} to "
              f"{row['duty_max_pct']:.3f} %, buffer delay {row['buffer_delay_ps']:.2f} ps, "
              f"spread {row['buffer_delay_spread_ps']:.3f} ps")
    for name in ("spacing_error_ps", "duty_min_pct", "duty_max_pct"):
        for seed in sorted(figures):
            print(f"{name} = {figures[seed][name]:.4f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, ngspice.SimulationFailed, rawfile.RawFileError, ValueError) as failure:
        print(f"phases bench stopped: {failure}", file=sys.stderr)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        sys.exit(1)
