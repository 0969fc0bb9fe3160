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

# a running state, ph k lagging ph0 by k times 45 degrees, so every run starts the ring alike
RUNNING = (0.415, 0.356, 0.215, 0.074, 0.015, 0.074, 0.215, 0.356)

# with the off bank nodes carried over, spacing and duty move by at most 0.02 ps and 0.01% between a window from
# half a cycle after the operating point and one from two or three cycles (ss and ff, seeds three bands away)
SETTLE_CYCLES = 0.5
MEASURED_CYCLES = 1.2
TUNE_RUNS = 8
TUNE_TOLERANCE = 0.004
# the slowest band's frequency as a share of the fastest band's at mid-code, for the length of its tuning run
# (0.46 at tt, 0.42 at ss)
SLOWEST = 0.35
# d ln f / d code at mid-code, 2.2e-4 to 3.0e-4 over the corners, places the search's second code only
SLOPE_GUESS = 2.6e-4
SEED_RUNS = 5
# a carry gap wider than the tolerance keeps a band's secant off target, so a band gets three runs at most
BAND_RUNS = 3
SEED_TOLERANCE = 0.01
# nets that swing by more than this are held through the next run's operating point
MOVING = 0.1
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|Transient op failed")
# twenty gmin steps find most operating points in a third of the iterations of ngspice's dynamic stepping,
# which still finds some that they miss
GMIN_STEPS = 20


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


def spacing_errors(edges, period):
    """For each phase k, the mean delay from its rising edges to the next ones of phase k + 1, less period / 8.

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
        if this.size == 0 or following.size == 0:
            raise measure.MeasurementError(f"phase {phase} or the next has no edge")
        index = np.searchsorted(following, this, side="right")
        inside = index < following.size
        if not np.any(inside):
            raise measure.MeasurementError(f"no edge of phase {(phase + 1) % PHASES} follows phase {phase}")
        errors.append(float(np.mean(following[index[inside]] - this[inside])) - period / PHASES)
    return np.array(errors)


def high_share(time, voltage, level, period):
    """Mean high time as a share of period, from the whole high pulses, else from the whole low pulses.

    A window of a period and a fifth holds a whole high or a whole low pulse of any clock near 50% duty.
    """
    rising = measure.edges(time, voltage, level)
    falling = measure.edges(time, voltage, level, rising=False)
    for starts, ends, high in ((rising, falling, True), (falling, rising, False)):
        index = np.searchsorted(ends, starts)
        whole = index < ends.size
        if np.any(whole):
            widths = ends[index[whole]] - starts[whole]
            if np.any(widths >= period):
                raise measure.MeasurementError(f"a {'high' if high else 'low'} pulse lasts a period or more")
            share = float(np.mean(widths)) / period
            return share if high else 1 - share
    raise measure.MeasurementError("no whole high or low pulse")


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


def ring_period(time, nodes):
    """Mean period of the ring from the crossings of its four pairs in both directions.

    The eight sequences of crossings lie an eighth of a period apart, so a window of one and a quarter periods
    holds a whole period of at least one of them.
    """
    if len(nodes) != PHASES:
        raise measure.MeasurementError(f"the ring period needs {PHASES} nodes, got {len(nodes)}")
    spans = []
    for pair in range(PHASES // 2):
        for rising in (True, False):
            spans += list(np.diff(crossings(time, nodes[pair], nodes[pair + PHASES // 2], rising)))
    if not spans:
        raise measure.MeasurementError("the ring made no whole period")
    return float(np.mean(spans))


def pair_frequency(data, start):
    """Ring frequency from start on."""
    time = vector(data, "time")
    keep = time >= start
    return 1 / ring_period(time[keep], [vector(data, f"v(ph{phase})")[keep] for phase in range(PHASES)])


def phase_figures(data, vdd, start):
    """Frequency, duty extremes and spacing of the buffered phases, and the ring's own spacing.

    The period is the ring's, so a window of a period and a fifth is enough.
    """
    full = vector(data, "time")
    keep = full >= start
    time = full[keep]
    outputs = [vector(data, f"v(out{phase})")[keep] for phase in range(PHASES)]
    nodes = [vector(data, f"v(ph{phase})")[keep] for phase in range(PHASES)]
    period = ring_period(time, nodes)
    rising = [measure.edges(time, output, vdd / 2) for output in outputs]
    crossing = [crossings(time, nodes[phase], nodes[(phase + 4) % PHASES]) for phase in range(PHASES)]
    delay = [float(np.mean(delays(crossing[phase], rising[phase], period))) for phase in range(PHASES)]
    duties = [high_share(time, output, vdd / 2, period) for output in outputs]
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


def bank_nodes(netlist, bits):
    """{node: (phase, bit)} of the ring's band bank, each node lying between a band switch and a capacitor to a
    phase."""
    found = re.search(r"(?ims)^\s*\.subckt\s+ring\s.*?$(.*?)^\s*\.ends", netlist)
    if not found:
        raise BenchError("the netlist holds no subckt ring")
    lines = [line.split("$")[0].split() for line in found[1].lower().split("\n")]
    switches = {}
    for words in lines:
        if len(words) >= 5 and words[0].startswith("n") and re.fullmatch(r"band\d+", words[2]):
            node = words[1] if words[1] != "vss" else words[3]
            switches[node] = int(words[2][4:])
    banks = {}
    for words in lines:
        if len(words) >= 4 and words[0].startswith("c"):
            for node, other in ((words[1], words[2]), (words[2], words[1])):
                phase = re.fullmatch(r"ph(\d+)", other)
                if node in switches and phase:
                    banks[node] = (int(phase[1]), switches[node])
    if not banks or any(bit >= bits for _, bit in banks.values()):
        raise BenchError("the ring's band switches and bank capacitors were not found")
    return banks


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
        self.banks = bank_nodes(self.text, self.band_bits)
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


def held_start(state, body):
    """.ic lines that hold the given nets, less those a source drives, through the operating point."""
    fixed = driven(body) | {"0"}
    values = [f"v({net})={value:.6g}" for net, value in sorted(state.items()) if net not in fixed]
    if not values:
        raise BenchError("the state to start from holds no free net")
    return [".ic " + " ".join(values[index:index + 8]) for index in range(0, len(values), 8)]


def moving_state(data, swing=MOVING):
    """Voltage at the last time point of every net that swings by more than swing, internal device nodes left out.

    Holding these through the next operating point starts the ring where it was, while the bias, the dac and
    vctl find their own levels.
    """
    state = {}
    for name, values in data.items():
        found = re.fullmatch(r"v\(([^()#]+)\)", name)
        if found and np.ptp(values) > swing:
            state[found[1]] = float(values[-1])
    if not state:
        raise BenchError("no net of the run moved")
    return state


def bank_start(state, band, state_band, banks):
    """The ring's phases and the bank nodes behind the off switches of band, from a state left at state_band.

    A node behind an off switch pumps itself up over many cycles as its phase swings below ground, so its level
    is carried over, from the node itself where its switch was off before too, else as the mean of the same
    phase's nodes that were off. Every capacitor scales with its switch, so these sit at about one level.
    """
    start = {net: value for net, value in state.items() if re.fullmatch(r"ph\d+", net)}
    before = {}
    for node, (phase, bit) in banks.items():
        if not (state_band >> bit) & 1 and f"xring.{node}" in state:
            before.setdefault(phase, {})[bit] = state[f"xring.{node}"]
    for node, (phase, bit) in banks.items():
        if (band >> bit) & 1 or phase not in before:
            continue
        levels = before[phase]
        start[f"xring.{node}"] = levels[bit] if bit in levels else float(np.mean(list(levels.values())))
    return start


def deck(title, header, netlist_file, body, stop, saved, raw, state=None, steps=GMIN_STEPS):
    """A whole deck: header, blocks, body, and a transient that writes the saved vectors (every net when saved is None).

    The operating point is solved with the moving nets held at state, or with the ring in a running state.
    """
    start = running_start() if state is None else held_start(state, body)
    lines = [f"* {title}", header.rstrip(), f".include {netlist_file}", *body, *start,
             # the tspc nodes of the prescaler float at dc
             ".option method=trap klu rshunt=1e9" + (f" gminsteps={steps}" if steps else ""),
             f".tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}"]
    if saved is not None:
        lines.append(f".save {' '.join(saved)}")
    lines += [".control", "run", f"write {raw}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_deck(title, header, netlist_file, code_bits, codes, vdd, vctl, irep):
    """Bias and dac alone, vctl and irep held at their levels in the oscillator, ictl printed for each code.

    bias and idac come first in the oscillator too, so a seed gives them the same threshold draws here.
    """
    names = [f"code{index}" for index in range(code_bits)]
    lines = [f"* {title}", header.rstrip(), f".include {netlist_file}",
             "vdac vdddac 0 {vdd}",
             "xbias vdddac 0 vdddac 0 nbias bias",
             f"xdac vdddac 0 nbias vctl irep {' '.join(names)} idac",
             f"vctl vctl 0 {vctl:.6g}",
             f"virep irep 0 {irep:.6g}"]
    lines += [f"v{name} {name} 0 0" for name in names]
    lines += [".option klu", ".control"]
    for code in codes:
        lines += [f"alter v{name} = {vdd * level:.6g}" for name, level in zip(names, bits(code, code_bits))]
        lines += ["op", f"let ictl{code} = -vctl#branch", f"print ictl{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_currents(log, codes):
    """{code: ictl in A} from the probe's log; the dac sinks from vctl, so the source's current is positive."""
    found = {}
    for code, value in re.findall(r"(?m)^ictl(\d+) = (\S+)\s*$", log):
        try:
            found[int(code)] = float(value)
        except ValueError:
            raise BenchError(f"the probe's current for code {code} reads {value!r}") from None
    missing = [code for code in codes if code not in found]
    if missing:
        raise BenchError(f"the probe gave no current for code {missing[0]}")
    if not all(found[code] > 0 for code in codes):
        raise BenchError("the dac sources current into vctl")
    return {code: found[code] for code in codes}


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
        self.state_band = None
        self.gmin_tries = []
        self.probe_minutes = 0.0
        self.levels = None
        self.last = None

    def body(self, band, code):
        return oscillator(self.blocks) + loads() + fixed_controls(self.blocks, band, code)

    def netlist(self, seed):
        if seed is None:
            return self.header, "blocks.spice"
        name = f"blocks_seed{seed}.spice"
        if not (self.folder / name).exists():
            (self.folder / name).write_text(mismatch.netlist(self.blocks.text, self.sigma))
        return mismatch.header(self.header, seed), name

    def simulate(self, name, body, stop, saved=None, seed=None, state=None, band=None):
        """One run, every net saved when saved is None; with a seed, every device gets its threshold draw.

        The operating point is solved with the ring's phases and, given the band, its off bank nodes held at
        state, else with the phases alone, else with every moving net held, else with the ring in its running
        state, each with twenty gmin steps and with ngspice's own stepping, twenty gmin steps first unless two of
        their last three tries failed.
        Only a failed operating point moves on to the next try.
        """
        header, netlist = self.netlist(seed)
        phases_only = None if state is None else {net: value for net, value in state.items()
                                                  if re.fullmatch(r"ph\d+", net)}
        banks = None
        if state is not None and band is not None and self.state_band is not None:
            banks = bank_start(state, band, self.state_band, self.blocks.banks)
        starts = []
        for start in (banks, phases_only, state):
            if start and start not in starts:
                starts.append(start)
        starts.append(None)
        # a failed operating point can cost four times the transient, so twenty gmin steps lead unless two of
        # their last three tries failed
        order = [GMIN_STEPS, 0] if self.gmin_tries[-3:].count(False) < 2 else [0, GMIN_STEPS]
        tries = [(start, steps) for start in starts for steps in order]
        for index, (start, steps) in enumerate(tries):
            try:
                text = deck(name, header, netlist, body, stop, saved, f"{name}.raw", start, steps)
                ngspice.run(text, self.folder, name)
                if steps:
                    self.gmin_tries.append(True)
                break
            except ngspice.SimulationFailed:
                log = (self.folder / f"{name}.log").read_text(errors="replace")
                if not OPERATING_POINT_FAILED.search(log):
                    raise
                if steps:
                    self.gmin_tries.append(False)
                if index == len(tries) - 1:
                    raise
                print(f"{name}: no operating point from start {index + 1} of {len(tries)}, trying the next")
        raw = self.folder / f"{name}.raw"
        data = rawfile.read(raw)
        raw.unlink()
        return data

    def frequency(self, band, code, expected):
        """Ring frequency at a band and code without mismatch, started where the previous run ended.

        The run lasts a number of periods at the expected frequency. It keeps its moving nets for the next run,
        the levels of vctl and irep for the probe, and its waveforms for the tuned setting's figures.
        """
        period = 1 / expected
        start = SETTLE_CYCLES * period
        stop = start + MEASURED_CYCLES * period
        data = self.simulate(f"tune_b{band}_c{code}", self.body(band, code), stop, state=self.state, band=band)
        self.state = moving_state(data)
        self.state_band = band
        self.levels = {net: float(np.mean(vector(data, f"v({net})"))) for net in ("vctl", "irep")}
        self.last = data, start
        found = pair_frequency(data, start)
        print(f"tuning run: band {band}, code {code}, {found / 1e9:.4f} GHz")
        return found

    def currents(self, codes, seed=None):
        """Dac current at each code, with or without a seed's draws."""
        header, netlist = self.netlist(seed)
        name = "probe" if seed is None else f"probe_seed{seed}"
        text = probe_deck(name, header, netlist, self.blocks.code_bits, codes, self.vdd, **self.levels)
        before = cpu_minutes()
        log = ngspice.run(text, self.folder, name)
        self.probe_minutes += cpu_minutes() - before
        return probe_currents(log, codes)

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

    def seed_run(self, band, code, target, seed, attempt):
        """Figures of one seed at a band and code, started from the tuned run's moving nets."""
        period = 1 / target
        start = SETTLE_CYCLES * period
        stop = start + MEASURED_CYCLES * period
        saved = [f"v(ph{phase})" for phase in range(PHASES)] + [f"v(out{phase})" for phase in range(PHASES)]
        data = self.simulate(f"seed{seed}_{attempt}", self.body(band, code), stop, saved, seed=seed, state=self.state,
                             band=band)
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


class Tuning:
    """The tuned setting without mismatch and what is needed to move it: the period a band step adds, the dac
    current at the tuned code and a code's share of it, and gamma = d ln f / d ln ictl."""

    def __init__(self, band, code, frequency, step, current, lsb, gamma, bands, codes):
        if not (current > 0 and lsb > 0 and gamma > 0):
            raise BenchError(f"the ring's gain is not positive (ictl {current:g} A, lsb {lsb:g} A, gamma {gamma:g})")
        self.band, self.code, self.frequency, self.step = band, code, frequency, step
        self.current, self.lsb, self.gamma, self.bands, self.codes = current, lsb, gamma, bands, codes

    def setting(self, target, scale, excluded=()):
        """(band, code) for target when the dac current is scale times the nominal one, the code nearest mid-code,
        in a band not excluded.

        Every band is assumed to keep gamma, and a band step to add step to the period at a fixed current. Where
        no code of any band reaches target, the code is clipped in the band that comes nearest.
        """
        period = 1 / self.frequency
        best = None
        for band in range(self.bands):
            if band in excluded:
                continue
            shifted = period + self.step * (band - self.band)
            if shifted <= 0:
                continue
            needed = self.current * (target * shifted) ** (1 / self.gamma)
            code = self.code + (needed / scale - self.current) / self.lsb
            clipped = min(max(code, 0), self.codes - 1)
            current = scale * (self.current + (clipped - self.code) * self.lsb)
            miss = abs(math.log(target * shifted) - self.gamma * math.log(max(current, 1e-12) / self.current))
            rank = (round(miss, 9), abs(clipped - self.codes / 2))
            if best is None or rank < best[0]:
                best = (rank, band, clipped)
        if best is None:
            raise BenchError("no band left has a positive period")
        return best[1], int(round(best[2]))


def tune(bench, target):
    """Band nearest target at mid-code, or the end band nearest it, then the dac code within the tolerance, in at
    most TUNE_RUNS runs.

    The last run is always at the setting returned, so the seeds start from its state.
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
    fastest = run(0, middle)
    middles = {0: fastest, slowest: run(slowest, middle, SLOWEST * fastest)}
    step = band_step({band: 1 / found for band, found in middles.items()})
    # past an end band at mid-code the dac may still reach the target, which the code search finds out
    band = min(max(int(round((1 / target - 1 / middles[0]) / step)), 0), slowest)
    if band not in middles:
        middles[band] = run(band, middle)
    better = band + int(round((1 / target - 1 / middles[band]) / step))
    if better != band and 0 <= better <= slowest:
        band = better
        if band not in middles:
            middles[band] = run(band, middle)

    # code, always from two points at least 32 codes apart, so that gamma is known
    found = middles[band]
    points = {middle: found}
    guess = math.log(target / found) / SLOPE_GUESS
    least = 32
    second = middle + int(round(math.copysign(max(abs(guess), least), guess)))
    second = min(max(second, 0), blocks.codes - 1)
    points[second] = run(band, second)
    code = second
    while abs(points[code] / target - 1) > TUNE_TOLERANCE:
        code = code_for(points, target, blocks.codes)
        if code in points:
            raise BenchError(f"band {band} reaches {target / 1e9:g} GHz only outside the dac's range")
        points[code] = run(band, code)
    if runs[-1] != (band, code):
        points[code] = run(band, code)

    # gain through the dac current, leaving out the band's first run where another is left, since it starts with
    # the bank nodes of newly opened switches unsettled
    others = [point for point in points if point != code]
    if len(others) > 1:
        others.remove(middle)
    other = max(others, key=lambda point: abs(point - code))
    currents = bench.currents([code, other])
    gamma = math.log(points[code] / points[other]) / math.log(currents[code] / currents[other])
    lsb = (currents[code] - currents[other]) / (code - other)
    return Tuning(band, code, points[code], step, currents[code], lsb, gamma, blocks.bands, blocks.codes)


def seed_figures(bench, tuning, target, seed):
    """Figures of one seed with the dac reloaded for the seed's own bias current, and run again while the ring
    misses target by more than SEED_TOLERANCE, up to SEED_RUNS runs.

    A second run in a band moves the code by the tuned gain, and a third takes the secant through the seed's own
    runs there, since under mismatch the dac's carry into its top bit can step by tens of LSBs either way. A band
    where the secant makes no progress, or that has had BAND_RUNS runs, is left for the next one the gain gives.
    """
    scale = bench.currents([tuning.code], seed)[tuning.code] / tuning.current
    band, code = tuning.setting(target, scale)
    points, excluded = {}, set()
    for attempt in range(SEED_RUNS):
        runs = attempt + 1
        figures = bench.seed_run(band, code, target, seed, attempt)
        found = figures["frequency_ghz"] * 1e9
        figures |= {"band": band, "code": code, "current_scale": scale}
        if abs(found / target - 1) <= SEED_TOLERANCE:
            return figures
        slowest_end = band == tuning.bands - 1 and code == 0 and found > target
        fastest_end = band == 0 and code == tuning.codes - 1 and found < target
        if slowest_end or fastest_end:
            break
        points.setdefault(band, {})[code] = found
        if len(points[band]) == 1:
            # the ring's own mismatch moves it too, taken here as a further change of current
            scale *= (found / target) ** (1 / tuning.gamma)
            code = tuning.setting(target, scale, set(range(tuning.bands)) - {band})[1]
        else:
            try:
                code = code_for(points[band], target, tuning.codes)
            except BenchError:
                code = None
        if code is not None and code not in points[band] and len(points[band]) < BAND_RUNS:
            continue
        excluded.add(band)
        if len(excluded) == tuning.bands:
            break
        band, code = tuning.setting(target, scale, excluded)
    raise BenchError(f"the ring ran at {figures['frequency_ghz']:.4f} GHz at band {figures['band']}, code "
                     f"{figures['code']} with {figures['current_scale']:.3f} times the nominal dac current, "
                     f"after {runs} runs")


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

    tuning = tune(bench, target)
    tuned = cpu_minutes()
    print(f"tuned without mismatch: band {tuning.band}, code {tuning.code}, {tuning.frequency / 1e9:.4f} GHz, "
          f"ictl {1e3 * tuning.current:.4f} mA, gamma {tuning.gamma:.3f}")
    for name, value in bench.nominal().items():
        print(f"nominal_{name} = {value:.4f}")

    figures, misses = {}, []
    for seed in range(1, seeds + 1):
        try:
            figures[seed] = row = seed_figures(bench, tuning, target, seed)
        except BenchError as miss:
            misses.append(str(miss))
            print(f"seed {seed}: {miss}")
            continue
        print(f"seed {seed}: current scale {row['current_scale']:.3f}, band {row['band']}, code {row['code']}, "
              f"{row['frequency_ghz']:.4f} GHz, spacing {row['spacing_error_ps']:.3f} ps "
              f"(ring alone {row['ring_spacing_error_ps']:.3f} ps), duty {row['duty_min_pct']:.3f} to "
              f"{row['duty_max_pct']:.3f} %, buffer delay {row['buffer_delay_ps']:.2f} ps, "
              f"spread {row['buffer_delay_spread_ps']:.3f} ps")
    seeded = cpu_minutes() - tuned
    print(f"cpu split (minutes): tuning {tuned:.2f}, seed probes {bench.probe_minutes:.2f}, "
          f"seed runs {seeded - bench.probe_minutes:.2f}")
    if misses:
        raise BenchError(f"{len(misses)} of {seeds} seeds missed the target, so no seed's figure is printed")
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
