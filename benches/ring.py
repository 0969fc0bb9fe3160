"""Ring bench: band cover and overlap, hold margin against drift, and start from rest, with the real loads."""

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benchlib import measure, mismatch, ngspice, rawfile

ROOT = ngspice.ROOT
OSCILLATOR = ROOT / "benches" / "ring.sp"
DAC = ROOT / "benches" / "idac.sp"
CELLS = ["ring", "idac", "bias", "phase_buf", "div_buf", "presc23", "cpump"]
WORKERS = 2

BANDS = 16
CODE_BITS = 10
MID_CODE = 512
TOP_CODE = 1023
WINDOW_GHZ = (3.0, 4.0)
TEMPERATURES = (-20, 105)
SUPPLY_RANGE = (0.665, 0.735)
STEP = "1.999p"
FALLBACK_STEP = "1.499p"

# the search counts fb over 64 cycles and compares with 66; the count reads one either side of the truth
COUNT_TRIP = (65 / 64, 66 / 64)
# cover is measured past both ends of the window by this share
SPARE = 0.03

# dwell of one band and code setting, in predicted periods: the period settles to 0.01% within half a period
# of a band step or a fall of the code, and 1.1 periods after that give some of the eight pair crossings a
# whole one
SETTLE_PERIODS = 0.5
FIRST_SETTLE_PERIODS = 2.5
MEASURE_PERIODS = 1.1
DWELL_MARGIN = 1.15
FIRST_DWELL = 1.2e-9
FIRST_SETTING = (8, MID_CODE)
EDGE = 25e-12

# band code to frequency relative to band 8 at mid-code, tt and 25 C, used only to place dwells and bands
BAND_RATIO = [1.66, 1.55, 1.45, 1.36, 1.28, 1.20, 1.13, 1.06, 1.00, 0.95, 0.90, 0.86, 0.82, 0.78, 0.75, 0.72]
GAMMA_GUESS = 0.55

# start from rest
# Every start is at band 0 and mid-code, where the ring is fastest. The bank loads every node alike, so the
# band scales the escape time but not whether a static state (ph k = ph k+4) is stable.
START_SETTING = (0, MID_CODE)
START_STATES = ("ramp", "even high", "even low")
# The high half starts a little under the rail. Held above it, or left free, the operating point failed at
# some seeds at ss.
STATIC_HIGH = 0.6
BUFFERS = {"phase_buf": [f"xbuffer{k}" for k in range(8)], "div_buf": ["xdivider", "xdummy1", "xdummy2", "xdummy3"]}
START_LIMIT = 5e-9
# seeds of the start sweep that CI runs at each corner and temperature end; make ring-starts runs them all
CI_START_SEEDS = 3
BIAS_WAIT = 256e-9
QUIET_STEP = "99.99p"
LEAVES_REST = 0.02
STEADY_PERIODS = 3
STEADY_SPREAD = 0.02
STEADY_SWING = 0.15
RUNNING_SWING = 0.1

# A start run stops at the first 50 ps mark at which every pair has passed +-50 mV and crossed zero at least
# this many times each way, which is where its check first passed on the fixed-length start runs kept from
# before. The check is still judged on the run. A run that fails it there runs again to the next counts, and
# then to the limit. Some static starts at ss cross zero once or twice while they leave the static state,
# which the second counts allow for.
EVENT_LEVEL = 0.05
EVENT_CHECK = 50e-12
STEADY_COUNTS = ((4, 5), (6, 7), None)
RUNNING_COUNTS = ((2, 2), (3, 3), None)

# The start decks leave out the prescaler and the idle pump. The prescaler sits behind div_buf's output stage,
# and the pump with pen low only hangs its off devices on vctl, so neither bears on whether the ring starts.
# The pump's mirror diode stays on irep, as in the dac deck.
START_LEAVES_OUT = {"vpen", "rpen", "vup", "rup", "vdn", "rdn", "vpcode", "rpcode0", "rpcode1", "rpcode2", "xpump",
                    "cwpen", "cwup", "cwdn", "cwpcode0", "cwpcode1", "cwpcode2",
                    "vmc", "rmc", "xprescaler", "ccounter", "cwmc", "cwprescaled"}


class BenchError(RuntimeError):
    pass


# measurement

def bits(value, width):
    return [(int(value) >> index) & 1 for index in range(width)]


def pair_crossings(time, phases, rising=True):
    """Crossing times of each complementary pair (ph k, ph k+4), k = 0 to 3."""
    if len(phases) != 8:
        raise BenchError(f"a ring has eight phases, not {len(phases)}")
    return [measure.edges(time, np.asarray(phases[k]) - np.asarray(phases[k + 4]), 0.0, rising) for k in range(4)]


def window_frequency(crossings, start, stop):
    """Mean frequency from every pair and direction with two crossings inside start to stop."""
    periods = []
    for times in crossings:
        inside = np.sort(times[(times >= start) & (times <= stop)])
        periods += list(np.diff(inside))
    if not periods:
        raise BenchError(f"no whole period between {start:.4g} and {stop:.4g} s")
    periods = np.array(periods)
    if np.max(periods) > 1.05 * np.min(periods):
        raise BenchError(f"periods between {start:.4g} and {stop:.4g} s spread from {np.min(periods):.4g} to "
                         f"{np.max(periods):.4g} s")
    return 1 / np.mean(periods)


def band_ranges(table):
    """{band: (low, high)} in GHz from {(band, code): GHz}, for bands measured at codes 0 and 1023."""
    ranges = {}
    for band in sorted({band for band, _ in table}):
        if (band, 0) not in table or (band, TOP_CODE) not in table:
            continue
        low, high = table[band, 0], table[band, TOP_CODE]
        if not 0 < low < high:
            raise BenchError(f"band {band} does not rise with the dac code ({low} to {high} GHz)")
        ranges[band] = (low, high)
    if not ranges:
        raise BenchError("no band was measured at both ends of the dac")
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


def gamma(frequencies, currents):
    """d ln f / d ln I from two points."""
    (f1, f2), (i1, i2) = frequencies, currents
    if min(f1, f2, i1, i2) <= 0 or i1 == i2:
        raise BenchError("gamma needs two positive frequencies at two different positive currents")
    return math.log(f2 / f1) / math.log(i2 / i1)


def landing(mids, band, window=WINDOW_GHZ, trip=COUNT_TRIP):
    """Span of ln(target / f mid) over the targets in window that the search can leave in band, or None.

    The search keeps a band when its faster neighbour counts at least 66 and it does not, so a target
    lies between f mid / trip[1] and f faster / trip[0]; the fastest band has no upper bound of its own.
    """
    middle = mids[band]
    low = middle / trip[1]
    high = mids[band - 1] / trip[0] if band - 1 in mids else math.inf
    if band - 1 not in mids and band != 0:
        raise BenchError(f"band {band} has no measured faster neighbour")
    low, high = max(low, window[0]), min(high, window[1])
    if low > high:
        return None
    return math.log(low / middle), math.log(high / middle)


def hold_margins(mids, reach, drifts, window=WINDOW_GHZ):
    """{band: (up %, down %)} of dac reach beyond the landing offset and drift, worst over the hold conditions.

    mids {band: GHz at mid-code}; reach {band: {hold: (up, down)}} in ln f; drifts {band: {hold: ln f ratio}}.
    """
    margins = {}
    for band in sorted(drifts):
        span = landing(mids, band, window)
        if span is None:
            continue
        up = down = math.inf
        for hold, drift in drifts[band].items():
            reach_up, reach_down = reach[band][hold]
            up = min(up, 100 * math.expm1(reach_up - (span[1] - drift)))
            down = min(down, 100 * math.expm1(reach_down - (drift - span[0])))
        margins[band] = (up, down)
    if not margins:
        raise BenchError("no band holds a target of the window")
    return margins


def steady(time, phases, stop, periods=STEADY_PERIODS, spread=STEADY_SPREAD, swing=STEADY_SWING):
    """True when the last periods of every pair agree within spread and the pairs swing past swing volts."""
    time = np.asarray(time, dtype=float)
    keep = time <= stop
    crossings = pair_crossings(time[keep], [np.asarray(phase)[keep] for phase in phases])
    for pair, times in enumerate(crossings):
        if times.size < periods + 1:
            return False
        last = np.diff(times[-(periods + 1):])
        if np.max(last) > (1 + spread) * np.min(last):
            return False
        window = time[keep] >= times[-(periods + 1)]
        difference = np.asarray(phases[pair])[keep][window] - np.asarray(phases[pair + 4])[keep][window]
        if np.min(difference) > -swing or np.max(difference) < swing:
            return False
    return True


def running(time, phases, swing=RUNNING_SWING):
    """True when every pair has crossed both ways twice, and its last whole cycle swings past swing volts."""
    time = np.asarray(time, dtype=float)
    rises = pair_crossings(time, phases)
    falls = pair_crossings(time, phases, rising=False)
    for pair in range(4):
        if rises[pair].size < 2 or falls[pair].size < 2:
            return False
        window = time >= rises[pair][-2]
        difference = np.asarray(phases[pair])[window] - np.asarray(phases[pair + 4])[window]
        if np.min(difference) > -swing or np.max(difference) < swing:
            return False
    return True


def dac_lines(log):
    """{code: (dac, irep, diode)} in A and {pump state: diode} from the lines of the dac deck."""
    codes, pump = {}, {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("dac", "pump"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"garbled dac line: {line}") from None
        if words[0] == "dac" and len(values) == 4:
            code = int(values[0])
            if code in codes or not 0 <= code <= TOP_CODE:
                raise BenchError(f"the dac log repeats code {code} or holds one outside 0 to {TOP_CODE}")
            codes[code] = tuple(values[1:])
        elif words[0] == "pump" and len(values) == 2:
            pump[int(values[0])] = values[1]
        else:
            raise BenchError(f"garbled dac line: {line}")
    if not codes:
        raise BenchError("the dac log holds no code line")
    return codes, pump


def dac_figures(codes):
    """Span, lsb and the smallest and largest step between adjacent codes, in lsb."""
    for code in (0, MID_CODE, TOP_CODE):
        if code not in codes:
            raise BenchError(f"the dac log lacks code {code}")
    lsb = (codes[TOP_CODE][0] - codes[0][0]) / TOP_CODE
    if lsb <= 0:
        raise BenchError("the dac current does not rise from code 0 to code 1023")
    steps = [(codes[code + 1][0] - codes[code][0]) / lsb for code in sorted(codes) if code + 1 in codes]
    return {"lsb": lsb, "span": (codes[TOP_CODE][0] - codes[0][0]) / codes[MID_CODE][0],
            "ceq": codes[MID_CODE][0] / lsb, "step_min": min(steps) if steps else math.nan,
            "step_max": max(steps) if steps else math.nan, "replica": abs(codes[MID_CODE][0] / codes[MID_CODE][1])}


def operating_point(log):
    """{node: volts} from the initial transient solution printed in an ngspice log."""
    if "Initial Transient Solution" not in log:
        raise BenchError("the log holds no initial transient solution")
    nodes = {}
    for line in log.split("Initial Transient Solution", 1)[1].splitlines():
        words = line.split()
        if nodes and not words:
            break
        if len(words) != 2 or words[0] in ("Node", "----"):
            continue
        try:
            value = float(words[1])
        except ValueError:
            raise BenchError(f"garbled operating point line: {line}") from None
        if not math.isfinite(value):
            raise BenchError(f"operating point line without a finite value: {line}")
        if "#" not in words[0]:
            nodes[words[0]] = value
    if not nodes:
        raise BenchError("the initial transient solution lists no node")
    return nodes


def oscillator_guide(nodes):
    """Nodeset for the later oscillator decks from the first one's operating point.

    The phases keep their .ic, and the band and code nodes, which differ from deck to deck, are left free.
    """
    return {node: value for node, value in nodes.items() if not re.match(r"(ph\d|band\d|code\d|.*_source$)", node)}


def event_control(step, stop, events, crossings, level=EVENT_LEVEL, every=EVENT_CHECK):
    """Control lines that run a transient until every pair has crossed zero crossings times and passed +-level
    events times, each way. The counts are checked every so often, and the run goes on to stop when they are
    never reached."""
    lines = [f"let next = {every:.6g}", "stop when time > $&next", f"tran {step} {stop:.6g} 0 {step}", "let last = -1",
             "while 1", "let fewest = 1e9", "let fewest_crossings = 1e9"]
    for k in range(4):
        lines += [f"let difference = v(ph{k}) - v(ph{k + 4})", "let points = length(difference)"]
        for count, least, relation in (("ups", "fewest", f"gt {level:g}"), ("downs", "fewest", f"lt {-level:g}"),
                                       ("rises", "fewest_crossings", "ge 0"), ("falls", "fewest_crossings", "le 0")):
            lines += [f"let past = difference {relation}",
                      f"let {count} = mean(past[1,points-1] gt past[0,points-2]) * (points - 1)",
                      f"if {count} lt {least}", f"let {least} = {count}", "end"]
    # a transient that stopped on an error leaves time where it was, so the loop ends and the log tells why
    lines += ["let now = time[length(time)-1]", f"if fewest ge {events - 0.5} and fewest_crossings ge {crossings - 0.5}",
              "break", "end", f"if now ge {stop - 1e-12:.6g}", "break", "end", "if now le last", "break", "end",
              "let last = now", "delete all",
              f"let next = now + {every:.6g}", "stop when time > $&next", "resume", "end"]
    return "\n".join(lines)


# decks

@dataclass(frozen=True)
class Condition:
    name: str
    temp: float
    vdd: float


def tag(condition):
    """A file name part for a condition: search, m20c, 105c, 0p665v."""
    if condition.name == "search":
        return "search"
    return condition.name.lower().replace("-", "m").replace(".", "p").replace(" ", "")


class Bench:
    def __init__(self, corner, temp, folder, header=None, netlist=None, vdd=None, seeds=0, sigma=0.0):
        self.corner = corner
        self.folder = ngspice.prepare(folder)
        self.base_header = header or ngspice.header(corner, temp=temp)
        self.netlist = netlist or "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in CELLS)
        nominal = float(vdd if vdd is not None else ngspice.corners()[corner]["vdd"])
        self.condition = Condition("search", float(temp), nominal)
        self.seeds = seeds
        self.sigma = sigma
        (self.folder / "cells.spice").write_text(self.netlist)
        self.lock = threading.Lock()
        self.quiet_state = None
        self.nodesets = {}
        self.guide = None
        self.stopped = set()

    def header(self, condition, seed=None):
        text = re.sub(r"(?m)^\.temp\s+\S+", f".temp {condition.temp:g}", self.base_header)
        text, count = re.subn(r"(?m)^\.param\s+vdd=\S+", f".param vdd={condition.vdd:g}", text)
        if count != 1 or not re.search(r"(?m)^\.temp ", text):
            raise BenchError("the corner header has no single .temp and .param vdd line")
        return mismatch.header(text, seed) if seed else text

    def holds(self):
        """Conditions the ring must hold at after a search at this one: the other temperature end and the
        ends of the supply range."""
        here = self.condition
        other = [temp for temp in TEMPERATURES if temp != here.temp]
        conditions = [Condition(f"{temp:g} C", temp, here.vdd) for temp in other[:1]]
        conditions += [Condition(f"{vdd:g} V", here.temp, vdd) for vdd in SUPPLY_RANGE if abs(vdd - here.vdd) > 1e-6]
        return conditions

    def run(self, deck, name, header):
        (self.folder / f"{name}.header.spice").write_text(header)
        deck = deck.replace(".include header.spice", f".include {name}.header.spice")
        return ngspice.run(deck, self.folder, name)

    def device(self, cell, name):
        """A device line of a cell, renamed for the top level."""
        body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", self.netlist)
        found = body and re.search(rf"(?m)^{name}\s+([^$\n]*)", body[0])
        if not found:
            raise BenchError(f"the {cell} subcircuit has no device {name}")
        return f"n{cell}{name[1:]} {found[1].strip()}"

    # dc currents
    def dac(self, condition, codes):
        """{code: (dac, irep, diode)} in A, with the ring's diode on vctl and the pump's on irep."""
        lines = []
        for code in codes:
            for bit, level in enumerate(bits(code, CODE_BITS)):
                lines.append(f"alter vcode{bit} dc = {level * condition.vdd}")
            lines += ["op", f"echo \"dac {code} $&i(vdac) $&i(vrep) $&@nringdiode[ids]\""]
        pump = self.device("cpump", "npdiode").replace("irep irep", "pump_irep pump_irep", 1)
        deck = DAC.read_text().replace("STEPS", "\n".join(lines)).replace("* DIODE", self.device("ring", "ndiode"))
        deck = deck.replace("* PUMP", pump)
        return dac_lines(self.run(deck, f"dac_{tag(condition)}", self.header(condition)))[0]

    def pump(self, condition):
        """{(direction, pump code): beta} with the pump held on into the ring's diode at mid-code."""
        lines = [f"alter vcode{bit} dc = {level * condition.vdd}" for bit, level in enumerate(bits(MID_CODE, CODE_BITS))]
        lines += ["op", "echo \"dac 512 $&i(vdac) $&i(vrep) $&@nringdiode[ids]\"", f"alter vpen dc = {condition.vdd}"]
        for state, (up, down) in {1: (1, 0), 2: (0, 1)}.items():
            for pcode in (0, 7):
                lines += [f"alter vup dc = {up * condition.vdd}", f"alter vdn dc = {down * condition.vdd}"]
                lines += [f"alter vpcode{bit} dc = {level * condition.vdd}" for bit, level in enumerate(bits(pcode, 3))]
                lines += ["op", f"echo \"pump {10 * state + pcode} $&@nringdiode[ids]\""]
        deck = DAC.read_text().replace("STEPS", "\n".join(lines)).replace("* DIODE", self.device("ring", "ndiode"))
        deck = deck.replace("* PUMP", "xpump vdd 0 up dn pen pump_irep vctl pcode0 pcode1 pcode2 cpump")
        codes, states = dac_lines(self.run(deck, "pump", self.header(condition)))
        if len(states) != 4:
            raise BenchError("the pump deck gave no diode current for some pump state")
        dac, _, diode = codes[MID_CODE]
        return {("up" if key // 10 == 1 else "down", key % 10): abs(value - diode) / dac for key, value in states.items()}

    # oscillator with band and code stepped
    def fallback(self, temp, name):
        """The shorter step at the search temperature once a search deck there has stopped at the longer one.

        The stop comes from the buffers' dummy inverters, so the later decks at that temperature would mostly stop
        too. Only the search decks, which run one at a time, set it, so that the step of a deck does not hang on
        the order of the decks that run side by side.
        """
        with self.lock:
            if temp not in self.stopped:
                return STEP
        print(f"{name}: run at {FALLBACK_STEP}, since a search deck at {temp:g} C stopped at {STEP}")
        return FALLBACK_STEP

    def stopped_at(self, temp):
        with self.lock:
            self.stopped.add(temp)

    def oscillator(self, condition, settings, dwells, name, step=None, first_settle=0.0):
        step = step or self.fallback(condition.temp, name)
        starts = np.concatenate([[0.0], np.cumsum(dwells)])
        lines = []
        for source, width, pick in (("band", 4, 0), ("code", CODE_BITS, 1)):
            for bit in range(width):
                levels = [bits(setting[pick], width)[bit] for setting in settings]
                points = [f"0 {{{levels[0]}*vdd}}"]
                for index in range(1, len(settings)):
                    if levels[index] != levels[index - 1]:
                        points.append(f"{starts[index]:.6g} {{{levels[index - 1]}*vdd}} "
                                      f"{starts[index] + EDGE:.6g} {{{levels[index]}*vdd}}")
                lines += [f"v{source}{bit} {source}{bit}_source 0 pwl({' '.join(points)})",
                          f"r{source}{bit} {source}{bit}_source {source}{bit} 200"]
        deck = OSCILLATOR.read_text().replace("* STEPS", "\n".join(lines))
        deck = deck.replace("tran STEP STOP 0 STEP", f"tran {step} {starts[-1]:.6g} 0 {step}")
        deck = deck.replace("write ring.raw", f"write {name}.raw")
        if self.guide:
            deck = deck.replace(".control", ".nodeset " + " ".join(f"v({node})={value:.6g}"
                                                                  for node, value in self.guide.items()) + "\n.control", 1)
        try:
            log = self.run(deck, name, self.header(condition))
        except ngspice.SimulationFailed as error:
            if "Timestep too small" not in str(error) or step == FALLBACK_STEP:
                raise
            print(f"{name}: ngspice stopped on too small a step at {step}, run again at {FALLBACK_STEP}")
            if condition.name == "search":
                self.stopped_at(condition.temp)
            return self.oscillator(condition, settings, dwells, name, FALLBACK_STEP, first_settle)
        if self.guide is None:
            self.guide = oscillator_guide(operating_point(log))
        data = rawfile.read(self.folder / f"{name}.raw")
        phases = [data.get(f"v(ph{k})") for k in range(8)]
        if any(phase is None for phase in phases):
            raise BenchError(f"{name} saved no ring phases")
        crossings = pair_crossings(data["time"], phases) + pair_crossings(data["time"], phases, rising=False)
        found = {}
        for index, setting in enumerate(settings):
            extra = first_settle if index == 0 else 0.0
            period = dwells[index] / ((SETTLE_PERIODS + MEASURE_PERIODS) * DWELL_MARGIN + extra)
            settle = starts[index] + (SETTLE_PERIODS + extra) * period
            found[setting] = window_frequency(crossings, settle, starts[index + 1]) / 1e9
        return found

    def measure(self, condition, settings, predicted, name):
        """{setting: GHz}, each setting given its dwell from predicted {setting: GHz}.

        Settings run from code 1023 down, so that no step raises the code: after a rise the lsb branch of the
        dac takes several periods to recover, after a fall or a band step under half a period. The first
        setting also waits for the ring to settle from its initial state.
        """
        settings = sorted(settings, key=lambda setting: (-setting[1], setting[0]))
        periods = (SETTLE_PERIODS + MEASURE_PERIODS) * DWELL_MARGIN
        dwells = [periods / (predicted[setting] * 1e9) for setting in settings]
        dwells[0] += FIRST_SETTLE_PERIODS / (predicted[settings[0]] * 1e9)
        return self.oscillator(condition, settings, dwells, name, first_settle=FIRST_SETTLE_PERIODS)

    # start from rest
    def start_deck(self, seed, setting, name, stop, step=STEP, enable=None, initial=None, probe=False, events=None,
                   nodeset=None):
        """Deck of one start with the bypass held: enable given as a pwl, or high; ring nodes from initial.

        With events (passes of the event level, zero crossings), the run stops once every pair has reached both.
        """
        deck = "\n".join(line for line in OSCILLATOR.read_text().split("\n")
                         if not (line.split() and line.split()[0] in START_LEAVES_OUT))
        lines = [self.device("cpump", "npdiode")]
        for source, width, value in (("band", 4, setting[0]), ("code", CODE_BITS, setting[1])):
            for bit, level in enumerate(bits(value, width)):
                lines += [f"v{source}{bit} {source}{bit}_source 0 {{{level}*vdd}}",
                          f"r{source}{bit} {source}{bit}_source {source}{bit} 200"]
        deck = deck.replace("* STEPS", "\n".join(lines))
        deck = deck.replace("vfast fast_source 0 0", "vfast fast_source 0 {vdd}")
        if enable:
            deck = deck.replace("venable enable_source 0 {vdd}", f"venable enable_source 0 {enable}")
        running = re.search(r"(?m)^\.ic .*$", deck)[0]
        held = ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()) if initial else ""
        if nodeset:
            held += "\n.nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in nodeset.items()
                                             if not initial or node not in initial)
        deck = deck.replace(running, held)
        control = f"tran {step} {stop:.6g} 0 {step}"
        if probe:
            # a probe on no net of the ring, to stop the quiet part of the ramp once any pair parts
            deck = deck.replace(".control", "bprobe probe 0 v=max(max(abs(v(ph0)-v(ph4)),abs(v(ph1)-v(ph5))),"
                                "max(abs(v(ph2)-v(ph6)),abs(v(ph3)-v(ph7))))\n.control")
            control = f"stop when v(probe) > {LEAVES_REST}\n{control}"
            deck = deck.replace("save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)", "save all")
        elif events:
            control = event_control(step, stop, *events)
        deck = deck.replace("tran STEP STOP 0 STEP", control)
        phases = " ".join(f"v(ph{k})" for k in range(8))
        deck = deck.replace("write ring.raw", f"write {name}.raw {phases}" if events and not probe else f"write {name}.raw")
        if seed is None:
            return deck
        cells = self.folder / f"cells_{seed}.spice"
        with self.lock:
            if not cells.exists():
                cells.write_text(mismatch.netlist(self.netlist, self.sigma))
        return deck.replace(".include cells.spice", f".include {cells.name}")

    def start_run(self, seed, setting, name, stop, **options):
        options.setdefault("step", self.fallback(self.condition.temp, name))
        try:
            log = self.run(self.start_deck(seed, setting, name, stop, **options), name,
                           self.header(self.condition, seed))
        except ngspice.SimulationFailed as error:
            if "Timestep too small" not in str(error) or options["step"] != STEP:
                raise
            print(f"{name}: ngspice stopped on too small a step at {STEP}, run again at {FALLBACK_STEP}")
            options["step"] = FALLBACK_STEP
            log = self.run(self.start_deck(seed, setting, name, stop, **options), name,
                           self.header(self.condition, seed))
        data = rawfile.read(self.folder / f"{name}.raw")
        phases = [data.get(f"v(ph{k})") for k in range(8)]
        if any(phase is None for phase in phases):
            raise BenchError(f"{name} saved no ring phases")
        return data, phases, log

    def buffer_latches(self):
        """Initial levels for the buffers' latches, which sit at their balance point when ph k = ph k+4.

        Left free there, the operating point failed at some seeds.
        """
        nodes = {}
        for cell, instances in BUFFERS.items():
            body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", self.netlist)
            if not body or not all(re.search(rf"\b{node}\b", body[0]) for node in ("latchp", "latchn")):
                raise BenchError(f"the {cell} subcircuit has no latchp and latchn to start from")
            for instance in instances:
                nodes[f"{instance}.latchp"] = 0.0
                nodes[f"{instance}.latchn"] = self.condition.vdd
        return nodes

    def static_start(self, seed, state):
        """Time to steady oscillation from a static state, or None when it is not steady within the limit.

        The first seed's operating point of each state is given to the others as a nodeset. It only guides
        the solution, which is the seed's own, and spares the gmin stepping that took about 300 iterations.
        """
        high = {k for k in range(8) if k % 2 == (0 if state == "even high" else 1)}
        level = STATIC_HIGH * self.condition.vdd
        initial = {f"ph{k}": level if k in high else 0.0 for k in range(8)}
        initial.update(self.buffer_latches())
        name = f"start_{state.replace(' ', '_')}_{seed}"
        for counts in STEADY_COUNTS:
            nodeset = self.nodesets.get(state)
            data, phases, log = self.start_run(seed, START_SETTING, name, START_LIMIT, initial=initial, events=counts,
                                               nodeset=nodeset)
            if nodeset is None:
                self.nodesets[state] = operating_point(log)
            stop = float(data["time"][-1])
            if steady(data["time"], phases, stop):
                return stop
            if stop >= START_LIMIT * (1 - 1e-3):
                return None
        return None

    def quiet(self):
        """Node voltages where the ramp from zero first parts a pair by 20 mV, and its time, or None.

        This part runs once without mismatch at a 99.99 ps step, since the ring is at rest and only the bias
        moves; ngspice fails at steps above 2 ps once the buffers switch.
        """
        with self.lock:
            if self.quiet_state is None:
                enable = f"pwl(0 0 100p 0 {100e-12 + EDGE:.4g} {{vdd}})"
                deck = self.start_deck(None, START_SETTING, "ramp_quiet", BIAS_WAIT, step=QUIET_STEP, enable=enable,
                                       probe=True)
                self.run(deck, "ramp_quiet", self.header(self.condition))
                path = self.folder / "ramp_quiet.raw"
                data = rawfile.read(path)
                path.unlink()
                parted = float(data["time"][-1])
                if data["v(probe)"][-1] <= LEAVES_REST:
                    self.quiet_state = (None, parted)
                else:
                    self.quiet_state = ({key[2:-1]: float(values[-1]) for key, values in data.items()
                                         if key.startswith("v(") and "#" not in key
                                         and not key[2:-1].endswith("_source") and key[2:-1] not in ("vdd", "probe")},
                                        parted)
            return self.quiet_state

    def ramp_start(self, seed):
        """Time at which the ring runs after the bias is enabled from zero with the bypass held, or None."""
        initial, parted = self.quiet()
        if initial is None:
            return None
        limit = min(START_LIMIT, BIAS_WAIT - parted)
        for counts in RUNNING_COUNTS:
            data, phases, _ = self.start_run(seed, START_SETTING, f"ramp_{seed}", limit, initial=initial, events=counts)
            stop = float(data["time"][-1])
            if running(data["time"], phases):
                return parted + stop
            if stop >= limit * (1 - 1e-3):
                return None
        return None


# the run

def predicted_table(anchor, currents):
    """{(band, code): GHz} from the frequency at band 8 and mid-code and the dac currents."""
    return {(band, code): anchor * BAND_RATIO[band] / BAND_RATIO[FIRST_SETTING[0]]
            * (currents[code] / currents[MID_CODE]) ** GAMMA_GUESS
            for band in range(BANDS) for code in (0, MID_CODE, TOP_CODE)}


def wanted(table, window=WINDOW_GHZ, spare=SPARE, trip=COUNT_TRIP, mids=True):
    """Settings still needed: both ends of every band whose range reaches into the window with its spare or
    whose pair with a neighbour touches the window, and with mids the mid-code of every band the search can
    keep, with the faster neighbour that bounds it. table holds measured or predicted {(band, code): GHz}."""
    low, high = window[0] / (1 + spare), window[1] * (1 + spare)
    ends = {band for band in range(BANDS) if table[band, 0] <= high and table[band, TOP_CODE] >= low}
    if not ends:
        raise BenchError(f"no band reaches into {low:.3f} to {high:.3f} GHz")
    fastest, slowest = min(ends), max(ends)
    if fastest > 0 and (table[fastest, TOP_CODE] < high or table[fastest, 0] <= window[1]):
        ends.add(fastest - 1)
    if slowest < BANDS - 1 and (table[slowest, 0] > low or table[slowest, TOP_CODE] >= window[0]):
        ends.add(slowest + 1)
    settings = {(band, code) for band in ends for code in (0, TOP_CODE)}
    if not mids:
        return sorted(settings)
    kept = set()
    for band in range(BANDS):
        faster = table[band - 1, MID_CODE] / trip[0] if band > 0 else math.inf
        if table[band, MID_CODE] / trip[1] <= window[1] and faster >= window[0]:
            kept.add(band)
            if band > 0:
                kept.add(band - 1)
    settings |= {(band, MID_CODE) for band in kept}
    return sorted(settings)


def tune(bench, mids=True):
    """Measured {(band, code): GHz} at the search condition, and its dac currents; without mids only the band
    ends."""
    here = bench.condition
    codes = bench.dac(here, (0, 1, 31, 32, 255, 256, 511, MID_CODE, 767, 768, TOP_CODE))
    currents = {code: values[0] for code, values in codes.items()}
    anchor = bench.oscillator(here, [FIRST_SETTING], [FIRST_DWELL], "anchor")[FIRST_SETTING]
    predicted = predicted_table(anchor, currents)
    # the anchor only places dwells: it runs from the initial state and is not settled to 0.1%
    table = {}
    for round in range(3):
        merged = dict(predicted)
        merged.update(table)
        measured = [(band, code) for band, code in table if code == MID_CODE] or sorted(table)
        for band in range(BANDS) if measured else ():
            near = min(measured, key=lambda setting: abs(setting[0] - band))
            scale = table[near] / predicted[near]
            for code in (0, MID_CODE, TOP_CODE):
                if (band, code) not in table:
                    merged[band, code] = predicted[band, code] * scale
        missing = [setting for setting in wanted(merged, mids=mids) if setting not in table]
        if not missing:
            return table, codes
        table.update(bench.measure(here, missing, merged, f"tuning{round}"))
    raise BenchError("the bands needed were still changing after three rounds")


def hold(bench, table, codes):
    """Margins {band: (up %, down %)}, and the drift of each band at each hold condition."""
    mids = {band: f for (band, code), f in table.items() if code == MID_CODE}
    currents = {code: values[0] for code, values in codes.items()}
    chosen = [band for band in sorted(mids) if (band == 0 or band - 1 in mids) and landing(mids, band) is not None]
    if not chosen:
        raise BenchError("the search leaves no measured band for a target of the window")
    gammas = {}
    for band in chosen:
        up = gamma((table[band, MID_CODE], table[band, TOP_CODE]), (currents[MID_CODE], currents[TOP_CODE]))
        down = gamma((table[band, 0], table[band, MID_CODE]), (currents[0], currents[MID_CODE]))
        gammas[band] = (up, down)
    reach = {band: {"search": (math.log(table[band, TOP_CODE] / mids[band]),
                               math.log(mids[band] / table[band, 0]))} for band in chosen}
    drifts = {band: {"search": 0.0} for band in chosen}
    settings = [(band, MID_CODE) for band in chosen]

    def one(condition):
        held = bench.dac(condition, (0, MID_CODE, TOP_CODE))
        return condition, held, bench.measure(condition, settings, table, f"hold_{tag(condition)}")

    with ThreadPoolExecutor(WORKERS) as pool:
        for condition, held, found in pool.map(one, bench.holds()):
            for band in chosen:
                drifts[band][condition.name] = math.log(found[band, MID_CODE] / mids[band])
                up = gammas[band][0] * math.log(held[TOP_CODE][0] / held[MID_CODE][0])
                down = gammas[band][1] * math.log(held[MID_CODE][0] / held[0][0])
                reach[band][condition.name] = (up, down)
    return hold_margins(mids, reach, drifts), drifts, gammas


def start_seeds(corner, temp, seeds, every=False):
    """Seeds whose starts run here: all of 1 to seeds, or the share of the sweep that CI runs.

    CI runs CI_START_SEEDS seeds at each corner and temperature end, each condition the next ones in turn, so
    that the six conditions of tt, ss and ff together run every seed at least once.
    """
    if seeds < 1:
        return []
    if every or seeds <= CI_START_SEEDS:
        return list(range(1, seeds + 1))
    conditions = [(name, end) for name in ("tt", "ss", "ff") for end in TEMPERATURES]
    index = conditions.index((corner, temp)) if (corner, temp) in conditions else 0
    return [(CI_START_SEEDS * index + offset) % seeds + 1 for offset in range(CI_START_SEEDS)]


def starts(bench, seeds):
    """{seed: 1 or 0}, {(seed, start): time at which the ring ran, or None}, and CPU seconds of the ramp and
    static starts."""
    if not seeds:
        raise BenchError("no seed to start from rest")
    times = {}
    before = children_cpu()
    with ThreadPoolExecutor(WORKERS) as pool:
        times.update(zip([(seed, "ramp") for seed in seeds], pool.map(bench.ramp_start, seeds)))
    ramp_cpu = children_cpu() - before

    # the first seed goes alone, since its operating points become the nodesets of the others
    statics = [(seed, state) for seed in seeds for state in START_STATES if state != "ramp"]
    first = [job for job in statics if job[0] == seeds[0]]
    rest = [job for job in statics if job[0] != seeds[0]]
    with ThreadPoolExecutor(WORKERS) as pool:
        for group in (first, rest):
            times.update(zip(group, pool.map(lambda job: bench.static_start(*job), group)))
    results = {seed: int(all(times[seed, state] is not None for state in START_STATES)) for seed in seeds}
    return results, times, (ramp_cpu, children_cpu() - before - ramp_cpu)


def write_points(folder, condition, corner, table):
    path = Path(folder) / "ring_tuning_points.csv"
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "temp", "vdd", "band", "code", "ghz"])
        for (band, code), value in sorted(table.items()):
            writer.writerow([corner, f"{condition.temp:g}", f"{condition.vdd:g}", band, code, f"{value:.5f}"])
    return path


def plot(point_files, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = []
    for point_file in point_files:
        with open(point_file) as stream:
            rows += list(csv.DictReader(stream))
    if not rows:
        raise BenchError("no measured points to plot")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=110)
    axes.axhspan(*WINDOW_GHZ, color="0.9", label="3.0 to 4.0 GHz")
    styles = {0: "v", MID_CODE: "o", TOP_CODE: "^"}
    colours = {"-20": "tab:blue", "105": "tab:red"}
    for temp in sorted({row["temp"] for row in rows}, key=float):
        for code, marker in styles.items():
            chosen = sorted((int(row["band"]), float(row["ghz"])) for row in rows
                            if row["temp"] == temp and int(row["code"]) == code)
            if chosen:
                axes.plot(*zip(*chosen), marker=marker, linestyle="-", markersize=3.5, linewidth=0.8,
                          color=colours.get(temp, "k"), label=f"{temp} °C, code {code}")
    axes.set_yscale("log")
    axes.set_yticks([2.5, 3, 3.5, 4, 4.5, 5])
    axes.set_yticklabels(["2.5", "3", "3.5", "4", "4.5", "5"])
    axes.set_xticks(range(BANDS))
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def children_cpu_minutes():
    return children_cpu() / 60


def start_line(times, seed):
    return ", ".join(f"{state} {'did not run' if times[seed, state] is None else f'ran by {times[seed, state] * 1e9:.2f} ns'}"
                     for state in START_STATES)


def print_split(split):
    print("cpu split (minutes): " + ", ".join(f"{name} {value / 60:.2f}" for name, value in split.items()))


def sweep_starts(document, folder, corners=("tt", "ss", "ff")):
    """Starts from rest at every seed of every corner and temperature end, printed and written to document.

    Returns True when every condition ran and every seed started.
    """
    rows, summary, passed = [], [], True
    commit = head_commit()
    for corner in corners:
        params = ngspice.corners()[corner].get("params", {})
        seeds = int(params.get("seeds", 16))
        for temp in TEMPERATURES:
            name = f"{corner}, {temp:g} °C"
            before = children_cpu()
            try:
                bench = Bench(corner, temp, folder / f"{corner}_{temp:g}", seeds=seeds,
                              sigma=float(params.get("vth_sigma", 0.015)))
                results, times, _ = starts(bench, list(range(1, seeds + 1)))
            except (BenchError, ngspice.SimulationFailed, measure.MeasurementError, rawfile.RawFileError) as error:
                print(f"{name}: stopped: {error}")
                summary.append((name, "stopped", f"stopped: {error}", children_cpu() - before))
                passed = False
                continue
            cpu = children_cpu() - before
            for seed in results:
                print(f"{name}, seed {seed}: {start_line(times, seed)}")
                rows.append([corner, f"{temp:g}", seed] + [times[seed, state] for state in START_STATES]
                            + [results[seed]])
            failing = [seed for seed, result in results.items() if not result]
            passed = passed and not failing
            statics = [times[seed, state] for seed in results for state in START_STATES[1:] if times[seed, state]]
            note = (f"seed{'s' if len(failing) > 1 else ''} {', '.join(map(str, failing))} did not start" if failing else
                    f"slowest static start {max(statics) * 1e9:.2f} ns")
            summary.append((name, f"{sum(results.values())} of {len(results)}", note, cpu))
            print(f"{name}: {summary[-1][1]} seeds started, {note}, {cpu / 60:.2f} CPU minutes")
    document.write_text(starts_document(rows, summary, commit))
    print(f"wrote {document}")
    return passed


def head_commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"


def starts_document(rows, summary, commit="an unknown commit"):
    def cell(value):
        if value is None:
            return "did not run"
        return f"{value * 1e9:.2f}" if isinstance(value, float) else str(value)

    lines = [".. Generated by make ring-starts (python3 -m benches.ring --starts-sweep); run it again rather than "
             "editing.", "", "Ring starts from rest at every seed", "===================================", "",
             "The ring bench's starts from rest at band 0 and code 512, run for seeds 1 to 16 of the fixed-seed "
             "mismatch at tt, ss and ff at -20 and 105 °C, schematic (transistors), by ``make ring-starts`` on "
             f"commit {commit}. A start from the bias ramp passes once every pair runs, a start from a static "
             "state once every pair oscillates steadily, within 5 ns in both cases. CI runs three of the seeds at "
             "each corner and temperature end, as the ring bench prints, so that the six conditions together run "
             "every seed at least once.", "",
             ".. list-table:: Seeds started and CPU by condition", "   :header-rows: 1", "",
             "   * - Condition", "     - Seeds started", "     - Note", "     - CPU minutes"]
    for name, started, note, cpu in summary:
        lines += [f"   * - {name}", f"     - {started}", f"     - {note}", f"     - {cpu / 60:.2f}"]
    lines += ["", ".. csv-table:: Time at which the ring ran (ns from the enable or the static state)",
              "   :header: Corner, °C, Seed, Ramp, Even high, Even low, starts_from_rest", ""]
    lines += ["   " + ", ".join(cell(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "nan")))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seeds", type=int, default=int(float(os.environ.get("SIGNOFF_SEEDS") or 0)))
    parser.add_argument("--wscale", type=float, help="wire load scale of a run by hand (signoff gives its own)")
    parser.add_argument("--plot", nargs="+", metavar="POINTS", help="draw the tuning curves of these point files")
    parser.add_argument("--output", help="picture written by --plot")
    parser.add_argument("--title", default="ring tuning")
    parser.add_argument("--every-seed", action="store_true", help="start from rest at every seed, not CI's share")
    parser.add_argument("--starts-sweep", metavar="DOCUMENT",
                        help="start from rest at every seed, corner and temperature end, written to this document")
    args = parser.parse_args()

    if args.plot:
        plot(args.plot, args.output, args.title)
        return
    if args.starts_sweep:
        if not sweep_starts(Path(args.starts_sweep), ROOT / "build" / "ring-starts"):
            raise SystemExit("failed: a condition of the start sweep did not start or did not run")
        return

    corner = args.corner
    temp = args.temp if math.isfinite(args.temp) else ngspice.corners()[corner]["temp"]
    folder = Path(args.folder or ROOT / "build" / "ring" / f"{corner}_{temp:g}")
    header = ngspice.signoff_header()
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    netlist = Path(netlist_path).read_text() if netlist_path else None
    params = ngspice.corners()[corner].get("params", {})
    sigma = float(os.environ.get("SIGNOFF_VTH_SIGMA") or params.get("vth_sigma", 0.015))
    wscale = float(os.environ.get("SIGNOFF_WSCALE") or args.wscale or params.get("wscale", 1.0))
    if header is None and args.wscale:
        header = ngspice.header(corner, temp=temp, wscale=args.wscale)
    vdd = os.environ.get("SIGNOFF_VDD")
    bench = Bench(corner, temp, folder, header, netlist, float(vdd) if vdd else None, args.seeds, sigma)
    here = bench.condition
    print(f"ring bench at {corner}, {here.temp:g} C, {here.vdd:g} V, wscale {wscale:g}, schematic (transistors)")
    failed = []

    before = children_cpu()
    table, codes = tune(bench, mids=wscale == 1)
    split = {"tuning": children_cpu() - before}
    figures = dac_figures(codes)
    print(f"dac: {codes[0][0] * 1e3:.4f}, {codes[MID_CODE][0] * 1e3:.4f} and {codes[TOP_CODE][0] * 1e3:.4f} mA at codes "
          f"0, 512 and 1023, span {100 * figures['span']:.1f}% of code 512, lsb {figures['lsb'] * 1e6:.4f} uA, "
          f"Ceq {figures['ceq']:.0f}, steps {figures['step_min']:.2f} to {figures['step_max']:.2f} lsb, "
          f"ictl over irep {figures['replica']:.3f}")
    if not figures["step_min"] > 0:
        failed.append("the dac is not monotonic")

    ranges = band_ranges(table)
    pairs = overlaps_pct(ranges)
    print("f (GHz) by band and dac code, band 0 fastest")
    print("| band | code 0 | code 512 | code 1023 | overlap with next (%) |")
    print("|---|---|---|---|---|")
    for band in sorted({band for band, _ in table}):
        cells = " | ".join(f"{table[band, code]:.3f}" if (band, code) in table else "" for code in (0, MID_CODE, TOP_CODE))
        overlap = f"{pairs[band, band + 1]:.1f}" if (band, band + 1) in pairs else ""
        print(f"| {band} | {cells} | {overlap} |")
    low, high = coverage(ranges)
    overlap = overlap_in_window(ranges)
    print(f"cover_low_ghz = {low:.4f}")
    print(f"cover_high_ghz = {high:.4f}")
    print(f"overlap_min_pct = {overlap:.3f}")
    write_points(folder, here, corner, table)

    # the doubled wire load has rows for band cover and overlap only
    if wscale != 1:
        print(f"mid-codes, hold margin, pump beta and starts from rest not run, since no row asks for them at wscale "
              f"{wscale:g}")
        print_split(split)
        print(f"cpu_minutes = {children_cpu_minutes():.2f}")
        if failed:
            raise SystemExit("failed: " + ", ".join(failed))
        return

    before = children_cpu()
    pump = bench.pump(here)
    split["pump"] = children_cpu() - before
    print("pump held on into the ring's diode at code 512: beta " + ", ".join(
        f"{direction} at code {pcode} {value:.4f}" for (direction, pcode), value in sorted(pump.items())))
    before = children_cpu()
    margins, drifts, gammas = hold(bench, table, codes)
    split["hold"] = children_cpu() - before
    print("hold after a search here, margins in % of frequency beyond landing and drift")
    print("| band | gamma up | gamma down | " + " | ".join(f"drift {name} (%)" for name in next(iter(drifts.values()))
                                                          if name != "search") + " | up | down |")
    for band, (up, down) in margins.items():
        drift_cells = " | ".join(f"{100 * math.expm1(value):+.2f}" for name, value in drifts[band].items() if name != "search")
        print(f"| {band} | {gammas[band][0]:.3f} | {gammas[band][1]:.3f} | {drift_cells} | {up:.2f} | {down:.2f} |")
    margin = min(min(pair) for pair in margins.values())
    print(f"drift_margin_pct = {margin:.3f}")
    target = WINDOW_GHZ[1]
    band = min(gammas, key=lambda b: abs(math.log(target / table[b, MID_CODE])))
    print(f"at {target:g} GHz, band {band} ({table[band, MID_CODE]:.3f} GHz at code 512): gamma {gammas[band][0]:.3f} "
          f"up and {gammas[band][1]:.3f} down, Ceq {figures['ceq']:.0f}, gp from {gammas[band][0] * pump['up', 0]:.3f} "
          f"to {gammas[band][0] * pump['up', 7]:.3f} at pump codes 0 and 7")

    seeds = start_seeds(corner, here.temp, bench.seeds, args.every_seed)
    if seeds:
        if len(seeds) < bench.seeds:
            print(f"starts from rest at seeds {', '.join(map(str, seeds))} of 1 to {bench.seeds}, CI's share here; "
                  f"make ring-starts runs every seed at every corner and temperature end")
        results, times, (split["ramp starts"], split["static starts"]) = starts(bench, seeds)
        for seed, result in results.items():
            print(f"seed {seed}: {start_line(times, seed)}")
            print(f"starts_from_rest = {result}")
    else:
        print("no seeds given, so no start from rest was run")

    print_split(split)
    print(f"cpu_minutes = {children_cpu_minutes():.2f}")
    if failed:
        raise SystemExit("failed: " + ", ".join(failed))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ngspice.SimulationFailed, measure.MeasurementError, rawfile.RawFileError) as error:
        print(f"ring bench stopped: {error}", file=sys.stderr)
        sys.exit(1)
