"""Measure the loop model's parameters at a corner on the transistor blocks.

Run by hand: python3 -m model.fit --corner tt --write, which writes model/corners/tt.json.
Under signoff the header and netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import argparse
import importlib
import json
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benchlib import measure, ngspice, rawfile
from .dac import SUPPLIES
from .loop import CellCurrents, ModelError, Parameters, RingLaw, kick_table

ROOT = ngspice.ROOT
BLOCKS = ["ref_rx", "pfd", "cpump", "bbpd", "idac", "bias", "ring", "phase_buf", "div_buf", "presc23", "swallow"]
TREF = 4e-9
STEP = 1.999e-12
PHASE_LOAD = "30f"
DUMMY_LOAD = "2f"
RING_STOP = 2.5e-9
RING_SKIP = 1e-9
# the band is chosen from shorter runs, where 0.5% is enough
COARSE_STOP = 2.0e-9
COARSE_SKIP = 0.3e-9
WORKERS = 2
# a running state of the ring, so every run starts it the same way; from its operating point the
# ring leaves the symmetric state only by round-off, which differs between decks
RUNNING = ".ic v(ph0)=0.415 v(ph1)=0.356 v(ph2)=0.215 v(ph3)=0.074 v(ph4)=0.015 v(ph5)=0.074 v(ph6)=0.215 v(ph7)=0.356"
FINE_SPAN = 96
DAC_WINDOW = 128
DAC_SUBSTEP = 0.125
GAMMA_GUESS = 0.6
DRIFT_KELVIN = 10


class FitError(RuntimeError):
    pass


def bits(value, width):
    return [(int(value) >> index) & 1 for index in range(width)]


# netlist reading
def subcircuit(text, name):
    """Ports and body lines of one subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends\b", joined)
    if not found:
        raise FitError(f"the netlist holds no subcircuit {name}")
    ports = [word for word in found.group(1).split() if "=" not in word]
    return ports, found.group(2).split("\n")


def numbered(ports, stem):
    """Ports stem0, stem1 ... in bit order; a gap is an error."""
    found = sorted(int(port[len(stem):]) for port in ports if re.fullmatch(rf"{stem}\d+", port))
    if not found or found != list(range(len(found))):
        raise FitError(f"ports {stem}0 upward are missing or have a gap: {ports}")
    return len(found)


def devices(lines):
    """(line, [drain, gate, source, bulk]) of each FinFET line."""
    result = []
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0][0].lower() == "n" and len(words) >= 6:
            result.append((line, words[1:5]))
    return result


@dataclass
class FrontEnd:
    """The ring's diode and header, the devices that vctl sees, ready to stand at the top of a deck."""

    diode: list
    header: list
    rail: str

    def lines(self, vdd, vctl, source, rail):
        """Device lines with the diode's source on its own node and the header's drain on rail."""
        out = []
        for line, (drain, gate, device_source, bulk) in self.diode:
            name, rest = self._split(line)
            out.append(f"{name}fit {vctl} {vctl} {source} {vdd} {rest}")
        for line, (drain, gate, device_source, bulk) in self.header:
            name, rest = self._split(line)
            out.append(f"{name}fit {rail} {vctl} {vdd} {vdd} {rest}")
        return out

    @staticmethod
    def _split(line):
        words = line.split("$")[0].split()
        return words[0], " ".join(words[5:])


def front_end(netlist):
    ports, lines = subcircuit(netlist, "ring")
    vdd, vctl = ports[0], ports[2]
    diode, header = [], []
    for line, (drain, gate, source, bulk) in devices(lines):
        if gate != vctl:
            continue
        if source != vdd:
            raise FitError(f"a ring device on vctl has its source on {source}, not the supply: {line}")
        (diode if drain == vctl else header).append((line, (drain, gate, source, bulk)))
    rails = {drain for _, (drain, *_) in header}
    if len(diode) != 1 or len(rails) != 1:
        raise FitError(f"the ring should hold one diode on vctl and headers onto one rail, found {len(diode)} "
                       f"diodes and rails {sorted(rails)}")
    return FrontEnd(diode, header, rails.pop())


def output_stage(netlist, block="swallow", port="fb"):
    """Device lines of a block that drive one of its ports, with the net that drives their gates."""
    ports, lines = subcircuit(netlist, block)
    if port not in ports:
        raise FitError(f"{block} has no port {port}")
    vdd, vss = ports[0], ports[1]
    stage = [(line, nodes) for line, nodes in devices(lines) if nodes[0] == port]
    gates = {nodes[1] for _, nodes in stage}
    if len(stage) < 2 or len(gates) != 1 or {nodes[2] for _, nodes in stage} != {vdd, vss}:
        raise FitError(f"{block} does not drive {port} from one inverter")
    return stage, vdd, vss


def stage_lines(stage, vdd, vss, top_vdd, top_vss, gate, output):
    out = []
    for line, (drain, _, source, bulk) in stage:
        words = line.split("$")[0].split()
        rail = {vdd: top_vdd, vss: top_vss}
        out.append(f"{words[0]}fit {output} {gate} {rail[source]} {rail[bulk]} {' '.join(words[5:])}")
    return out


# runs
@dataclass
class Fitted:
    parameters: Parameters
    band: int
    lock_code: float
    rail_resistance: float
    front_end: FrontEnd
    table: dict = field(default_factory=dict)
    cpu: float = 0.0


class Fit:
    """Ring, DAC and pump measurements at one corner, on the corner's netlist and header."""

    def __init__(self, folder, corner="tt", ratio=16, pcode=0, workers=WORKERS):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.ratio = ratio
        self.pcode = pcode
        self.workers = workers
        self.header = ngspice.signoff_header() or ngspice.header(corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or ngspice.corners()[corner]["vdd"])
        given = os.environ.get("SIGNOFF_NETLIST")
        self.netlist = Path(given).read_text() if given else "\n".join(
            (ROOT / "spice" / f"{block}.sp").read_text() for block in BLOCKS)
        (self.folder / "blocks.spice").write_text(self.netlist)
        ring_ports, _ = subcircuit(self.netlist, "ring")
        dac_ports, _ = subcircuit(self.netlist, "idac")
        self.band_bits = numbered(ring_ports, "band")
        self.code_bits = numbered(dac_ports, "code")
        self.front = front_end(self.netlist)
        self.cpu_start = self.cpu()

    @staticmethod
    def cpu():
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        return used.ru_utime + used.ru_stime

    def prelude(self, title, header=None):
        return "\n".join([f"* {title}", (header or self.header).rstrip(), ".include blocks.spice",
                          # the dynamic nodes of the divider float at DC
                          ".option klu method=trap rshunt=1e9"])

    def wires(self, nets):
        return [f"cw{net} {net} 0 {{0.15f*wscale}}" for net in nets]

    def levels(self, stem, value, width):
        return [f"v{stem}{index} {stem}{index} 0 {{{level}*vdd}}" for index, level in enumerate(bits(value, width))]

    def names(self, stem, width):
        return " ".join(f"{stem}{index}" for index in range(width))

    # ring with its real loads
    def ring_deck(self, band, code, name, header=None, stop=RING_STOP):
        phases = [f"ph{index}" for index in range(8)]
        lines = [self.prelude(f"ring at band {band} code {code}", header),
                 "vdda vdda 0 {vdd}", "vring vddring 0 {vdd}",
                 "xbias vdda 0 vdda 0 nbias bias",
                 f"xdac vdda 0 nbias vctl irep {self.names('c', self.code_bits)} idac",
                 f"xring vddring 0 vctl {self.names('b', self.band_bits)} {' '.join(phases)} ring",
                 "xcp vdda 0 0 0 0 irep vctl 0 0 0 cpump"]
        lines += self.levels("b", band, self.band_bits) + self.levels("c", code, self.code_bits)
        loads = []
        for index in range(8):
            lines += [f"xpb{index} vdda 0 ph{index} ph{(index + 4) % 8} out{index} phase_buf",
                      f"cload{index} out{index} 0 {PHASE_LOAD}"]
            loads.append(f"out{index}")
        lines.append("xdb vdda 0 ph0 ph4 dclk div_buf")
        for index in (1, 2, 3):
            lines += [f"xdummy{index} vdda 0 ph{index} ph{index + 4} dummy{index} div_buf",
                      f"cdummy{index} dummy{index} 0 {DUMMY_LOAD}"]
            loads.append(f"dummy{index}")
        lines.append("xpre vdda 0 dclk 0 pout presc23")
        lines += self.wires(phases + loads + ["vctl", "nbias", "irep", "dclk", "pout"])
        rail = f"v(xring.{self.front.rail})"
        lines += [RUNNING, ".control", f"save v(ph0) v(ph4) {rail} i(vring)",
                  f"tran {STEP} {stop} 0 {STEP}", f"write {name}.raw v(ph0) v(ph4) {rail} i(vring)", ".endc",
                  ".end"]
        return "\n".join(lines) + "\n", rail

    def ring(self, band, code, name=None, header=None, stop=RING_STOP, skip=RING_SKIP):
        """Frequency, mean rail voltage and mean ring supply current over whole periods."""
        name = name or f"ring_b{band}_c{code}"
        deck, rail = self.ring_deck(band, code, name, header, stop)
        ngspice.run(deck, self.folder, name)
        data = rawfile.read(self.folder / f"{name}.raw")
        for vector in ("v(ph0)", "v(ph4)", rail.lower(), "i(vring)"):
            if vector not in data:
                raise FitError(f"{name}: the raw file lacks {vector}")
        time = data["time"]
        crossings = measure.edges(time, data["v(ph0)"] - data["v(ph4)"], 0.0)
        crossings = crossings[crossings > skip]
        if crossings.size < 3:
            raise FitError(f"{name}: the ring crossed {crossings.size} times after {skip * 1e9:g} ns")
        frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])
        window = (time >= crossings[0]) & (time <= crossings[-1])
        span = time[window][-1] - time[window][0]
        rail_voltage = np.trapezoid(data[rail.lower()][window], time[window]) / span
        supply = -np.trapezoid(data["i(vring)"][window], time[window]) / span
        return {"frequency": float(frequency), "rail": float(rail_voltage), "supply": float(supply)}

    # dac table and pump, operating points with the ring's diode and header on vctl
    def control_deck(self, title, analysis, pump=True):
        source = "ringsource"
        # an lsb is about 5e-4 of ictl, far below the default tolerance; the pump's switch nodes
        # do not converge below 1e-5, and with the flat-law bias the operating point at code 0 fails
        # at 1e-7 (1e-6 gives the same currents within 2e-7)
        tolerance = "reltol=1e-5" if pump else "reltol=1e-6 abstol=1e-14 vntol=1e-9"
        # with the flat-law bias, KLU leaves about one code in a hundred without an operating point
        # and a DC sweep of the code stops part way, so these decks solve each code afresh on Sparse
        lines = [self.prelude(title).replace(".option klu ", ".option "), f".option {tolerance}",
                 "vdda vdda 0 {vdd}", "xbias vdda 0 vdda 0 nbias bias",
                 f"xdac vdda 0 nbias vctl irep {self.names('code', self.code_bits)} idac",
                 *self.front.lines("vdda", "vctl", source, "ringrail"),
                 f"vsense vdda {source} 0",
                 "rrail ringrail 0 100",
                 *(["xcp vdda 0 up dn pen irep vctl pc0 pc1 pc2 cpump"] if pump else self.replica_load("vdda", "irep")),
                 "vcodein codein 0 0", "vup up 0 0", "vdn dn 0 0", "vpen pen 0 {vdd}"]
        lines += self.levels("pc", self.pcode, 3)
        # Between a code at n + 0.5 and the next at n + 1 the bits ramp from one code to the next, so
        # a fine sweep carries Newton across a carry. A whole-code sweep at ff and -20 C fell back on
        # gmin stepping at most codes and failed outright at some.
        share = "min(max(2*(v(codein)-floor(v(codein)))-1,0),1)"
        for index in range(self.code_bits):
            def bit(code):
                return f"(floor(({code})/{2 ** index})-2*floor(({code})/{2 ** (index + 1)}))"
            low, high = bit("floor(v(codein))"), bit("floor(v(codein))+1")
            lines.append(f"bcode{index} code{index} 0 v={{vdd}}*({low}+({high}-{low})*{share})")
        lines += self.wires(["vctl", "nbias", "irep", "ringrail", source, "up", "dn", "pen"]
                            + [f"code{index}" for index in range(self.code_bits)])
        lines += [".control", *analysis, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def replica_load(self, vdd, irep):
        """The pump's diode on irep alone: the pump's switch nodes have no operating point when it idles."""
        ports, lines = subcircuit(self.netlist, "cpump")
        port = ports[5]
        found = [(line, nodes) for line, nodes in devices(lines) if nodes[0] == nodes[1] == port]
        if len(found) != 1:
            raise FitError(f"cpump should hold one diode on {port}, found {len(found)}")
        words = found[0][0].split("$")[0].split()
        return [f"{words[0]}fit {irep} {irep} {vdd} {vdd} {' '.join(words[5:])}"]

    def dac_currents(self, codes, name):
        """Ictl at each code, one operating point each, appended to a table."""
        analysis = ["set appendwrite"]
        for code in codes:
            analysis += [f"alter vcodein dc={code + 0.5}", "op", f"wrdata {name}.txt v(codein) i(vsense)"]
        deck = self.control_deck(f"dac current into the ring's diode, codes {codes[0]} to {codes[-1]}", analysis,
                                 pump=False)
        (self.folder / f"{name}.txt").unlink(missing_ok=True)
        ngspice.run(deck, self.folder, name)
        try:
            table = np.loadtxt(self.folder / f"{name}.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise FitError(f"the dac table cannot be read: {error}") from None
        if table.shape[0] != len(codes) or table.shape[1] != 4:
            raise FitError(f"the dac table holds {table.shape[0]} codes, not {len(codes)}")
        if not np.array_equal(np.round(table[:, 1] - 0.5), np.asarray(codes)):
            raise FitError(f"the dac table's codes are not those asked for")
        current = table[:, 3]
        if np.any(current <= 0):
            raise FitError("the dac current is not positive at every code")
        return current

    def dac_table(self, first, last):
        """Ictl at every code from first to last, by a DC sweep of the code in eighth-code steps."""
        deck = self.control_deck(f"dac current into the ring's diode, codes {first} to {last}",
                                 [f"dc vcodein {first + 0.5} {last + 0.5 + DAC_SUBSTEP / 2} {DAC_SUBSTEP}",
                                  "wrdata dac.txt i(vsense)"], pump=False)
        ngspice.run(deck, self.folder, "dac")
        try:
            table = np.loadtxt(self.folder / "dac.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise FitError(f"the dac table cannot be read: {error}") from None
        return whole_codes(table, first, last)

    def dac_points(self, codes):
        """Ictl at a few codes."""
        return dict(zip(codes, self.dac_currents(list(codes), "dac_points")))

    def pump(self, code):
        """Diode current with the pump idle, UP held and DN held, at one code.

        UP and DN are raised by DC sweeps from the idle operating point, because a fresh operating
        point with either held fails to converge at ss.
        """
        steps = 7
        analysis = [f"alter vcodein dc={code + 0.5}", "op", "wrdata pump_idle.txt i(vsense)",
                    f"dc vup 0 {self.vdd} {self.vdd / steps}", "wrdata pump_up.txt i(vsense)",
                    f"dc vdn 0 {self.vdd} {self.vdd / steps}", "wrdata pump_dn.txt i(vsense)"]
        deck = self.control_deck(f"pump held on at code {code}", analysis)
        for name in ("pump_idle.txt", "pump_up.txt", "pump_dn.txt"):
            (self.folder / name).unlink(missing_ok=True)
        ngspice.run(deck, self.folder, "pump")
        try:
            idle = np.loadtxt(self.folder / "pump_idle.txt", ndmin=2)[:, -1].tolist()
        except (OSError, ValueError) as error:
            raise FitError(f"the pump's idle current cannot be read: {error}") from None
        ends = []
        for name in ("pump_up.txt", "pump_dn.txt"):
            try:
                table = np.loadtxt(self.folder / name, ndmin=2)
            except (OSError, ValueError) as error:
                raise FitError(f"the pump sweep {name} cannot be read: {error}") from None
            if table.shape[0] != steps + 1 or abs(table[-1, 0] - self.vdd) > 1e-6:
                raise FitError(f"the pump sweep {name} does not end with the pump held on")
            ends.append(float(table[-1, 1]))
        if len(idle) != 1:
            raise FitError(f"the pump deck printed {len(idle)} idle currents, not 1")
        idle, (up, down) = idle[0], ends
        if not (idle > 0 and up > idle > down > 0):
            raise FitError(f"pump currents out of order: idle {idle}, up {up}, dn {down}")
        return up / idle - 1, 1 - down / idle

    # whole fit
    def map(self, function, items):
        with ThreadPoolExecutor(self.workers) as pool:
            return list(pool.map(function, items))

    def run(self, drift=False, window=DAC_WINDOW):
        top_code = 2 ** self.code_bits - 1
        mid = 2 ** (self.code_bits - 1)
        target = self.ratio / TREF
        top_band = 2 ** self.band_bits - 1
        ends = self.dac_points([0, mid, top_code])

        # band nearest the target at mid-code, log f being smooth in the band code
        # A band far above the target can stop with "timestep too small" at the 1.999 ps step (band 0
        # at ff, -20 C); it is left out of the choice, which then rests on the others.
        def coarse_run(band):
            try:
                return self.ring(band, mid, stop=COARSE_STOP, skip=COARSE_SKIP)
            except ngspice.SimulationFailed as failure:
                print(f"fit: ring band {band} code {mid} left out of the band choice: {failure}")
                return None

        tried = sorted({0, top_band // 2, top_band})
        coarse = {band: result for band, result in zip(tried, self.map(coarse_run, tried)) if result}
        if len(coarse) < 2:
            raise FitError(f"only {len(coarse)} of the bands {tried} ran, too few to choose a band")
        coarse_bands = sorted(coarse)
        for band in coarse_bands:
            print(f"fit: ring band {band} code {mid}: {coarse[band]['frequency'] / 1e9:.4f} GHz")
        logs = np.log([coarse[band]["frequency"] for band in coarse_bands])
        curve = np.polyfit(coarse_bands, logs, len(coarse_bands) - 1)
        grid = np.arange(top_band + 1)
        band = int(grid[np.argmin(np.abs(np.polyval(curve, grid) - math.log(target)))])

        # codes around the expected lock code, with a first guess of gamma
        middle = math.exp(np.polyval(curve, band))
        wanted = math.log(ends[mid]) + math.log(target / middle) / GAMMA_GUESS
        expected = float(np.interp(wanted, np.log([ends[0], ends[mid], ends[top_code]]), [0, mid, top_code]))
        first = int(np.clip(round(expected) - window, 0, top_code - 2 * window))
        last = first + 2 * window
        codes = [first + window - FINE_SPAN, first + window, first + window + FINE_SPAN]
        jobs = [("dac", None)] + [("ring", code) for code in codes]
        done = self.map(lambda job: self.dac_table(first, last) if job[0] == "dac" else self.ring(band, job[1]), jobs)
        current, fine = done[0], dict(zip(codes, done[1:]))
        for code, result in fine.items():
            print(f"fit: ring band {band} code {code}: {result['frequency'] / 1e9:.4f} GHz")
        law = RingLaw.fit([current[code - first] for code in codes], [fine[code]["frequency"] for code in codes])

        parameters = Parameters(self.corner, TREF, self.ratio, [float(value) for value in current], {band: law},
                                {self.pcode: (0.5, 0.5)}, code_bits=self.code_bits, first_code=first)
        lock = parameters.lock_code(band)
        if not codes[0] <= lock <= codes[-1]:
            raise FitError(f"the lock code {lock:.1f} lies outside the measured codes {codes}")
        up, down = self.pump(int(round(lock)))
        parameters.pump = {self.pcode: (up, down)}
        if segmented(self.netlist):
            parameters.kicks = kick_table(BenchlibDac(self).kicks())
        else:
            parameters.notes.append(FIRST_CUT_NOTE)

        # the header's load for the behavioural ring, rail voltage over the header's mean current
        nearest = min(codes, key=lambda code: abs(code - lock))
        header_current = fine[nearest]["supply"] - current[nearest - first]
        if not header_current > 0:
            raise FitError("the ring's supply current does not exceed its diode current")
        rail_resistance = fine[nearest]["rail"] / header_current

        if drift:
            parameters.drift_per_kelvin = self.drift(band, nearest, fine[nearest]["frequency"])
        parameters.runs = {"ring": f"{len(fine)} transients of {RING_STOP * 1e9:g} ns at a {STEP * 1e12:.3f} ps "
                                   f"step, ring with its real loads, band chosen from {len(coarse)} shorter ones",
                           "dac": f"DC sweep of the DAC into the ring's diode and header, codes {first} to {last}",
                           "pump": f"operating points with UP and DN held at code {round(lock)}"}
        table = {"coarse": {band: result["frequency"] for band, result in coarse.items()},
                 "fine": {code: result["frequency"] for code, result in fine.items()},
                 "rail": fine[nearest]["rail"], "header_current": header_current}
        return Fitted(parameters, band, lock, rail_resistance, self.front, table, self.cpu() - self.cpu_start)

    def drift(self, band, code, frequency):
        """Relative frequency change a kelvin at a fixed band and code, from a run hotter by DRIFT_KELVIN."""
        temperature = re.search(r"(?m)^\.temp\s+(\S+)", self.header)
        if not temperature:
            raise FitError("the header holds no .temp line")
        hotter = float(temperature.group(1)) + DRIFT_KELVIN
        header = re.sub(r"(?m)^\.temp\s+\S+", f".temp {hotter:g}", self.header)
        result = self.ring(band, code, f"ring_hot_b{band}_c{code}", header)
        return math.log(result["frequency"] / frequency) / DRIFT_KELVIN


# every band, the detectors and the drift, for the corner's parameter file
PERIOD_GUESS = 205e-12
BAND_STEP_GUESS = 0.078
CODE_SPREAD_GUESS = 0.08
FIRST_SETTLE = 0.3e-9
BAND_SETTLE = 0.5
CODE_SETTLE = 0.6
WINDOW = 0.7
GUESS_SLACK = 1.25
SEGMENT_SLACK = 1.05
RETRY_LENGTH = 2.5
CALIBRATION_BANDS = 4
SWITCH_EDGE = 20e-12
DETECTOR_EDGE = 0.12e-9
DETECTOR_STOP = 0.42e-9
DETECTOR_BRACKET = 3e-12
DETECTOR_HALVINGS = 3
PULSE_WINDOW = 6e-12
PUMP_CODES = 8
PUMP_SETTLE = 0.15e-9
PUMP_PULSE = 0.1e-9
PUMP_GAP = 0.2e-9
PUMP_EDGE = 20e-12
PUMP_QUIET = 0.1e-9
PUMP_MEASURE = 0.05e-9
LOWER_BITS = 5
TIGHTER = ("reltol=1e-4", "reltol=1e-4 chgtol=1e-16")
COUNT_CYCLES = 64
SEARCH_THRESHOLD = 66
CORNER_FOLDER = ROOT / "model" / "corners"


def whole_codes(table, first, last):
    """Currents at the middle of every code from first to last, from a sweep with ramps between codes."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2:
        raise FitError("the dac table has no current column")
    table = table[np.abs(table[:, 0] - np.floor(table[:, 0]) - 0.5) < DAC_SUBSTEP / 4]
    if table.shape[0] != last - first + 1:
        raise FitError(f"the dac table holds {table.shape[0]} codes, not {last - first + 1}")
    if not np.array_equal(np.round(table[:, 0] - 0.5), np.arange(first, last + 1)):
        raise FitError(f"the dac table's codes are not {first} to {last} in steps of one")
    current = table[:, 1]
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise FitError("the dac current is not positive and rising at every code")
    return current


def differential_crossings(time, phases):
    """Zero crossings of every complementary pair ph[k] - ph[k+4], both directions, in time order.

    A ring of four differential stages gives eight of them a period.
    """
    if len(phases) != 8:
        raise FitError(f"the ring has eight phases, not {len(phases)}")
    found = []
    for index in range(4):
        difference = np.asarray(phases[index]) - np.asarray(phases[index + 4])
        found.append(measure.edges(time, difference, 0.0, True))
        found.append(measure.edges(time, difference, 0.0, False))
    return np.sort(np.concatenate(found))


def segment_period(crossings, start, stop):
    """Mean period from crossings in start to stop, or None when they span less than half a period.

    Each pair's difference is odd about half a period, so a crossing and the fourth after it lie
    exactly half a period apart once the ring has settled.
    """
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    if inside.size < 5:
        return None
    return float(2 * np.mean(inside[4:] - inside[:-4]))


def search_band(mid_frequencies, target):
    """Band that the search picks with exact counts: the fastest whose count at mid-code is below 66."""
    for band, frequency in enumerate(mid_frequencies):
        if frequency * COUNT_CYCLES / target < SEARCH_THRESHOLD:
            return band
    return len(mid_frequencies) - 1


def shaped_laws(mid_frequencies, shapes, current):
    """Ring law of every band: ln f at mid-code measured, slope and curvature interpolated over the band.

    shapes maps a band to its (b, c) in ln f = a + b·x + c·x², x = ln(I / current), current being
    Ictl at mid-code. Between the shaped bands b and c are linear in the band, and beyond them constant.
    """
    known = sorted(shapes)
    if not known:
        raise FitError("no band has a measured shape")
    laws = {}
    for band, frequency in enumerate(mid_frequencies):
        if not frequency > 0:
            raise FitError(f"band {band} has no mid-code frequency")
        slope = float(np.interp(band, known, [shapes[each][0] for each in known]))
        curvature = float(np.interp(band, known, [shapes[each][1] for each in known]))
        laws[band] = RingLaw(current, (math.log(frequency), slope, curvature))
    return laws


def law_shape(currents, frequencies, current):
    """(b, c) of the quadratic through three points, with x taken about the given current."""
    x = np.log(np.asarray(currents, dtype=float) / current)
    y = np.log(np.asarray(frequencies, dtype=float))
    if x.size != 3 or np.unique(np.round(x, 12)).size != 3:
        raise FitError("a band's shape needs three distinct currents")
    curvature, slope, _ = np.polyfit(x, y, 2)
    return float(slope), float(curvature)


def pulse_width(time, voltage, level, after):
    """Width of the first high pulse that starts after a time, or 0 when none starts."""
    rising = measure.edges(time, voltage, level, True)
    rising = rising[rising > after]
    if rising.size == 0:
        return 0.0
    falling = measure.edges(time, voltage, level, False)
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise FitError("a pulse rises and never falls")
    return float(falling[0] - rising[0])


def flip_bracket(points):
    """Highest skew that gave 0 and lowest that gave 1, from (skew, decision) pairs that rise with skew."""
    zeros = [skew for skew, decision in points if decision == 0]
    ones = [skew for skew, decision in points if decision == 1]
    if not zeros or not ones:
        return None
    low, high = max(zeros), min(ones)
    if low >= high:
        raise FitError(f"the decisions do not rise with skew: 0 at {low * 1e12:.3f} ps, 1 at {high * 1e12:.3f} ps")
    return low, high


@dataclass
class CornerResult:
    parameters: Parameters
    extras: dict
    cpu: float


class CornerFit(Fit):
    """Ring over every band, DAC, pump codes, detectors and drift, one ngspice run at a time."""

    def __init__(self, folder, corner="tt", ratio=16):
        super().__init__(folder, corner, ratio, pcode=0, workers=1)
        temperature = re.search(r"(?m)^\.temp\s+(\S+)", self.header)
        if not temperature:
            raise FitError("the header holds no .temp line")
        self.temperature = float(temperature.group(1))
        self.cscale = self.header_parameter("cscale")
        self.wscale = self.header_parameter("wscale")
        self.rscale = self.header_parameter("rscale")
        self.tightened = []
        self.tolerance = {}

    def simulate(self, deck, name, kind):
        """Run a transient deck, again with tighter tolerances each time the time step collapses.

        At ff the ring's decks stop with 'Timestep too small' at a static node of the bias (enable_n)
        within the first nanoseconds; reltol 1e-4 lets them run at about 20% more time points, and a
        charge tolerance of 1e-16 on top at about twice. Later decks of the same kind start at the
        tolerance that the last one needed.
        """
        levels = ("",) + TIGHTER
        for level in range(self.tolerance.get(kind, 0), len(levels)):
            options = levels[level]
            try:
                log = ngspice.run(deck.replace("rshunt=1e9", f"rshunt=1e9 {options}".rstrip()), self.folder, name)
                self.tolerance[kind] = level
                return log
            except ngspice.SimulationFailed as failure:
                if "Timestep too small" not in str(failure) or level == len(levels) - 1:
                    raise
                self.tightened.append(f"{name} beyond {options or 'the default tolerances'}")

    def header_parameter(self, name):
        found = re.findall(rf"(?mi)^\.param\b.*?\b{name}\s*=\s*([-+0-9.eE]+)", self.header)
        if not found:
            raise FitError(f"the header sets no {name}")
        return float(found[-1])

    def guess(self, band, code):
        top = 2 ** self.code_bits - 1
        period = PERIOD_GUESS * self.cscale * (1 + BAND_STEP_GUESS * band)
        return period * (1 + CODE_SPREAD_GUESS * (top / 2 - code) / (top / 2))

    # ring stepped through bands and codes in one transient
    def sweep_deck(self, segments, name, header=None):
        """segments: (band, code, length, settle); band and code step with real edges at each boundary."""
        phases = [f"ph{index}" for index in range(8)]
        starts = [0.0]
        for _, _, length, _ in segments:
            starts.append(starts[-1] + length)
        starts[1:] = [value + FIRST_SETTLE for value in starts[1:]]

        def source(name_, values):
            points = [(0.0, values[0])]
            for boundary, before, after in zip(starts[1:-1], values, values[1:]):
                if after != before:
                    points += [(boundary, before), (boundary + SWITCH_EDGE, after)]
            text = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
            return f"v{name_} {name_} 0 pwl({text})"

        lines = [self.prelude(f"ring stepped through {len(segments)} bands and codes", header),
                 "vdda vdda 0 {vdd}", "vring vddring 0 {vdd}",
                 "xbias vdda 0 vdda 0 nbias bias",
                 f"xdac vdda 0 nbias vctl irep {self.names('c', self.code_bits)} idac",
                 f"xring vddring 0 vctl {self.names('b', self.band_bits)} {' '.join(phases)} ring",
                 "xcp vdda 0 0 0 0 irep vctl 0 0 0 cpump"]
        lines += [source(f"b{index}", [bits(band, self.band_bits)[index] for band, *_ in segments])
                  for index in range(self.band_bits)]
        lines += [source(f"c{index}", [bits(code, self.code_bits)[index] for _, code, *_ in segments])
                  for index in range(self.code_bits)]
        loads = []
        for index in range(8):
            lines += [f"xpb{index} vdda 0 ph{index} ph{(index + 4) % 8} out{index} phase_buf",
                      f"cload{index} out{index} 0 {PHASE_LOAD}"]
            loads.append(f"out{index}")
        lines.append("xdb vdda 0 ph0 ph4 dclk div_buf")
        for index in (1, 2, 3):
            lines += [f"xdummy{index} vdda 0 ph{index} ph{index + 4} dummy{index} div_buf",
                      f"cdummy{index} dummy{index} 0 {DUMMY_LOAD}"]
            loads.append(f"dummy{index}")
        lines.append("xpre vdda 0 dclk 0 pout presc23")
        lines += self.wires(phases + loads + ["vctl", "nbias", "irep", "dclk", "pout"]
                            + [f"b{index}" for index in range(self.band_bits)]
                            + [f"c{index}" for index in range(self.code_bits)])
        vectors = " ".join(f"v({phase})" for phase in phases)
        lines += [RUNNING, ".control", f"save {vectors}", f"tran {STEP} {starts[-1]:.6e} 0 {STEP}",
                  f"write {name}.raw {vectors}", ".endc", ".end"]
        return "\n".join(lines) + "\n", starts

    def sweep(self, segments, name, header=None):
        """Frequency of each segment, None where the segment held less than half a settled period."""
        deck, starts = self.sweep_deck(segments, name, header)
        self.simulate(deck, name, "ring")
        data = rawfile.read(self.folder / f"{name}.raw")
        for index in range(8):
            if f"v(ph{index})" not in data:
                raise FitError(f"{name}: the raw file lacks v(ph{index})")
        crossings = differential_crossings(data["time"], [data[f"v(ph{index})"] for index in range(8)])
        found = []
        for index, (_, _, _, settle) in enumerate(segments):
            start = starts[index] + (FIRST_SETTLE if index == 0 else settle)
            period = segment_period(crossings, start, starts[index + 1])
            found.append(None if period is None else 1 / period)
        return found

    def sweep_all(self, plan, name, header=None):
        """The sweep, with any segment that came out short run again, longer, in a deck of its own."""
        found = self.sweep(plan, name, header)
        short = [index for index, value in enumerate(found) if value is None]
        if short:
            retry = [(band, code, length * RETRY_LENGTH, settle) for band, code, length, settle in
                     (plan[index] for index in short)]
            for index, value in zip(short, self.sweep(retry, f"{name}_retry", header)):
                if value is None:
                    band, code, *_ = plan[index]
                    raise FitError(f"{name}: band {band} code {code} gave no settled period")
                found[index] = value
        return found

    @staticmethod
    def segment(band, code, period, slack, jump=False):
        """A segment that settles for a share of the period and then spans WINDOW of it, with slack."""
        settle = (CODE_SETTLE if jump else BAND_SETTLE) * period * slack
        return band, code, settle + WINDOW * period * slack, settle

    def bands(self):
        """f at mid-code for every band, and at both DAC ends for the fastest and slowest band.

        A first deck of the fastest bands runs on guessed periods, and the second on periods
        extrapolated from it, so the segments can be short without a guess for every corner.
        """
        top_band = 2 ** self.band_bits - 1
        top_code = 2 ** self.code_bits - 1
        mid = 2 ** (self.code_bits - 1)
        split = min(CALIBRATION_BANDS, top_band)

        plan = [(0, 0), (0, top_code), (0, mid)] + [(band, mid) for band in range(1, split)]
        plan = [self.segment(band, code, self.guess(band, code), GUESS_SLACK, code != mid or band == 0)
                for band, code in plan]
        first = dict(zip([(band, code) for band, code, *_ in plan], self.sweep_all(plan, "bands_fast")))

        periods = [1 / first[band, mid] for band in range(split)]
        line = np.polyfit(np.arange(split), periods, 1)
        ends = {0: first[0, 0] / first[0, mid], top_code: first[0, top_code] / first[0, mid], mid: 1.0}
        plan = [(band, mid) for band in range(split, top_band + 1)] + [(top_band, top_code), (top_band, 0)]
        plan = [self.segment(band, code, float(np.polyval(line, band)) / ends[code], SEGMENT_SLACK, code != mid)
                for band, code in plan]
        second = dict(zip([(band, code) for band, code, *_ in plan], self.sweep_all(plan, "bands_slow")))
        return first | second

    # dac, pump and detectors
    def dac_codes(self):
        """Ictl at every code from the upper codes and the lower bits at mid-code, an operating point each.

        The lower bits come from a mirror of their own, so their steps add to any upper setting
        (within 0.13 LSB over the whole table at tt), and 64 points stand in for 1024.
        """
        low = 2 ** LOWER_BITS
        top = 2 ** self.code_bits - 1
        mid = 2 ** (self.code_bits - 1)
        upper = self.dac_currents(list(range(0, top + 1, low)), "dac_upper")
        lower = self.dac_currents(list(range(mid, mid + low)), "dac_lower")
        current = np.array([upper[code // low] + lower[code % low] - lower[0] for code in range(top + 1)])
        if np.any(current <= 0) or np.any(np.diff(current) <= 0):
            raise FitError("the dac current is not positive and rising at every code")
        return current

    def pump_deck(self, code, name):
        """Every pump code in turn, each with an UP and then a DN pulse, the pump's output current metered."""
        period = PUMP_SETTLE + 2 * (PUMP_PULSE + PUMP_GAP)
        lines = [self.prelude(f"pump pulses at every pump code, DAC code {code}"),
                 "vdda vdda 0 {vdd}", "xbias vdda 0 vdda 0 nbias bias",
                 f"xdac vdda 0 nbias vctl irep {self.names('code', self.code_bits)} idac",
                 *self.front.lines("vdda", "vctl", "ringsource", "ringrail"),
                 "vsense vdda ringsource 0", "rrail ringrail 0 100",
                 "xcp vdda 0 up dn vdda irep pumpout pc0 pc1 pc2 cpump", "vmeter pumpout vctl 0"]
        lines += self.levels("code", code, self.code_bits)

        def edges(level_of):
            points = [(0.0, level_of(0, "start"))]
            for pcode in range(PUMP_CODES):
                base = pcode * period
                for moment, state in ((base, "start"), (base + PUMP_SETTLE, "up"),
                                      (base + PUMP_SETTLE + PUMP_PULSE, "gap"),
                                      (base + PUMP_SETTLE + PUMP_PULSE + PUMP_GAP, "dn"),
                                      (base + PUMP_SETTLE + 2 * PUMP_PULSE + PUMP_GAP, "end")):
                    level = level_of(pcode, state)
                    if level != points[-1][1]:
                        points += [(moment, points[-1][1]), (moment + PUMP_EDGE, level)]
            return " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)

        for index in range(3):
            lines.append(f"vpc{index} pc{index} 0 pwl({edges(lambda pcode, state: bits(pcode, 3)[index])})")
        lines.append(f"vup up 0 pwl({edges(lambda pcode, state: int(state == 'up'))})")
        lines.append(f"vdn dn 0 pwl({edges(lambda pcode, state: int(state == 'dn'))})")
        lines += self.wires(["vctl", "nbias", "irep", "ringrail", "ringsource", "up", "dn", "pumpout", "pc0", "pc1",
                             "pc2"] + [f"code{index}" for index in range(self.code_bits)])
        vectors = "i(vsense) i(vmeter)"
        lines += [".control", f"save {vectors}", f"tran {STEP} {PUMP_CODES * period:.6e} 0 {STEP}",
                  f"write {name}.raw {vectors}", ".endc", ".end"]
        return "\n".join(lines) + "\n", period

    def pump_table(self, code):
        """beta_up and beta_dn of every pump code: the settled pump current of a pulse over Ictl before it.

        A pulse is used rather than an operating point with UP or DN held, because an operating point
        solved from scratch with the pump idle fails at some pump codes.
        """
        deck, period = self.pump_deck(code, "pump")
        self.simulate(deck, "pump", "pump")
        data = rawfile.read(self.folder / "pump.raw")
        for vector in ("i(vsense)", "i(vmeter)"):
            if vector not in data:
                raise FitError(f"pump: the raw file lacks {vector}")
        time = data["time"]

        def mean(vector, start, stop):
            inside = (time >= start) & (time <= stop)
            if np.count_nonzero(inside) < 3:
                raise FitError(f"pump: no samples from {start:.4e} to {stop:.4e} s")
            return float(np.trapezoid(data[vector][inside], time[inside]) / (time[inside][-1] - time[inside][0]))

        table = {}
        for pcode in range(PUMP_CODES):
            base = pcode * period
            up_start = base + PUMP_SETTLE
            down_start = up_start + PUMP_PULSE + PUMP_GAP
            ictl = mean("i(vsense)", up_start - PUMP_QUIET, up_start)
            idle = mean("i(vmeter)", up_start - PUMP_QUIET, up_start)
            up = mean("i(vmeter)", up_start + PUMP_PULSE - PUMP_MEASURE, up_start + PUMP_PULSE) - idle
            down = mean("i(vmeter)", down_start + PUMP_PULSE - PUMP_MEASURE, down_start + PUMP_PULSE) - idle
            # UP sinks from vctl, so the meter's current into vctl falls
            if not (ictl > 0 and -up > 0 and down > 0):
                raise FitError(f"pump code {pcode}: Ictl {ictl}, UP {up} and DN {down} have the wrong signs")
            table[pcode] = (-up / ictl, down / ictl)
        return table

    def detector_deck(self, skew, prior, code, name):
        """Reference and fb edges into ref_rx, pfd and bbpd, with the pump, DAC and ring front end behind them.

        fb reaches the detectors through the swallow counter's output stage, driven from a source behind
        200 ohm whose falling edge comes skew after the reference's rising edge.
        """
        stage, vdd, vss = output_stage(self.netlist)
        lines = [self.prelude(f"detectors at a skew of {skew * 1e12:.4f} ps after a decision of {prior}"),
                 "vdda vdda 0 {vdd}", "xbias vdda 0 vdda 0 nbias bias",
                 f"xdac vdda 0 nbias vctl irep {self.names('code', self.code_bits)} idac",
                 *self.front.lines("vdda", "vctl", "ringsource", "ringrail"),
                 "vsense vdda ringsource 0", "rrail ringrail 0 100",
                 "xcp vdda 0 up dn vdda irep vctl 0 0 0 cpump",
                 f"vref refsource 0 pwl(0 0 {DETECTOR_EDGE:.6e} 0 {DETECTOR_EDGE + 25e-12:.6e} {{vdd}})",
                 "rref refsource ref_in {200*rscale}",
                 f"vfb fbsource 0 pwl(0 {{vdd}} {DETECTOR_EDGE + skew:.6e} {{vdd}} "
                 f"{DETECTOR_EDGE + skew + 25e-12:.6e} 0)",
                 "rfb fbsource fbgate {200*rscale}",
                 *stage_lines(stage, vdd, vss, "vdda", "0", "fbgate", "fb"),
                 "xrx vdda 0 ref_in clk_ref clk_log ref_rx",
                 "xpfd vdda 0 clk_ref fb prst up dn pfd",
                 "xbb vdda 0 clk_ref fb bb bbpd",
                 "vprst prst 0 pwl(0 {vdd} 0.05n {vdd} 0.075n 0)",
                 "clog clk_log 0 10f",
                 # the logic's input gate on bb
                 "npbbload bbload bb vdda vdda pmos_lvt nfin=2",
                 "nnbbload bbload bb 0 0 nmos_lvt nfin=2"]
        lines += self.levels("code", code, self.code_bits)
        lines += self.wires(["vctl", "nbias", "irep", "ringrail", "ringsource", "up", "dn", "ref_in", "clk_ref",
                             "clk_log", "fb", "fbgate", "bb", "bbload", "prst"]
                            + [f"code{index}" for index in range(self.code_bits)])
        vectors = "v(clk_ref) v(fb) v(up) v(dn) v(bb)"
        lines += [f".ic v(xbb.q)={{{prior}*vdd}} v(xbb.qb)={{{1 - prior}*vdd}}",
                  ".control", f"save {vectors}", f"tran {STEP} {DETECTOR_STOP:.6e} 0 {STEP}",
                  f"write {name}.raw {vectors}", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def detect(self, skew, prior, code, name):
        """Port skew, bang-bang decision and the pfd's UP and DN widths for one pair of edges."""
        self.simulate(self.detector_deck(skew, prior, code, name), name, "detector")
        data = rawfile.read(self.folder / f"{name}.raw")
        for vector in ("v(clk_ref)", "v(fb)", "v(up)", "v(dn)", "v(bb)"):
            if vector not in data:
                raise FitError(f"{name}: the raw file lacks {vector}")
        time, half = data["time"], self.vdd / 2
        after = DETECTOR_EDGE - 0.1e-9
        ref = measure.edges(time, data["v(clk_ref)"], half)
        fb = measure.edges(time, data["v(fb)"], half)
        ref, fb = ref[ref > after], fb[fb > after]
        if ref.size != 1 or fb.size != 1:
            raise FitError(f"{name}: {ref.size} reference and {fb.size} fb edges, not one each")
        return {"skew": float(fb[0] - ref[0]), "bb": int(data["v(bb)"][-1] > half),
                "up": pulse_width(time, data["v(up)"], half, after),
                "dn": pulse_width(time, data["v(dn)"], half, after)}

    def detectors(self, code):
        """bb flip point after each prior decision, and the pfd's balance point and minimum pulse."""
        runs = []
        calibration = 0.0

        def search(prior, low, high, halvings, points):
            def run(target):
                result = self.detect(target - calibration, prior, code, f"detector_p{prior}_{len(points)}")
                runs.append(result)
                points.append((result["skew"], result["bb"]))

            for target in (low, high):
                if not any(abs(skew - target) < 0.5e-12 for skew, _ in points):
                    run(target)
            bracket = flip_bracket(points)
            while bracket is None:
                low, high = low - (high - low), high + (high - low)
                if high - low > 16 * DETECTOR_BRACKET:
                    raise FitError(f"bb does not flip between {low * 1e12:.0f} and {high * 1e12:.0f} ps "
                                   f"after a decision of {prior}")
                run(low if all(decision for _, decision in points) else high)
                bracket = flip_bracket(points)
            for _ in range(halvings):
                run(sum(bracket) / 2)
                bracket = flip_bracket(points)
            return sum(bracket) / 2

        first = []
        result = self.detect(0.0, 0, code, "detector_p0_calibration")
        runs.append(result)
        first.append((result["skew"], result["bb"]))
        calibration = result["skew"]
        flips = {0: search(0, -DETECTOR_BRACKET, DETECTOR_BRACKET, DETECTOR_HALVINGS, first)}
        # the latch is isolated from the strong-arm outputs, so the flip after a 1 lies close by
        flips[1] = search(1, flips[0] - DETECTOR_BRACKET / 4, flips[0] + DETECTOR_BRACKET / 4, 1, [])

        near = [result for result in runs if abs(result["skew"]) <= PULSE_WINDOW and result["up"] and result["dn"]]
        if len(near) < 3:
            raise FitError(f"only {len(near)} detector runs lie within {PULSE_WINDOW * 1e12:g} ps with both pulses")
        skews = np.array([result["skew"] for result in near])
        if np.ptp(skews) < 1e-12:
            raise FitError("the detector runs near zero skew span under 1 ps")
        difference = np.polyfit(skews, [result["up"] - result["dn"] for result in near], 1)
        if not difference[0] > 0:
            raise FitError("UP does not lengthen against DN as fb lags further")
        zero = -difference[1] / difference[0]
        width = float(np.polyval(np.polyfit(skews, [(result["up"] + result["dn"]) / 2 for result in near], 1), zero))
        return {"flip_after_0": flips[0], "flip_after_1": flips[1], "pfd_zero": float(zero), "min_pulse": width,
                "runs": len(runs)}

    def drift_at(self, band, code, frequency):
        """Relative frequency change a kelvin, from a run 10 K toward room temperature."""
        step = DRIFT_KELVIN if self.temperature < 60 else -DRIFT_KELVIN
        header = re.sub(r"(?m)^\.temp\s+\S+", f".temp {self.temperature + step:g}", self.header)
        plan = [self.segment(band, code, 1 / frequency, GUESS_SLACK)]
        shifted = self.sweep_all(plan, "drift", header)[0]
        return math.log(shifted / frequency) / step

    def supply_drift_at(self, band, code, frequency):
        """Relative frequency change a volt, from a run at the end of the supply range farther from the corner's."""
        supply = max(SUPPLIES, key=lambda end: abs(end - self.vdd))
        header, count = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={supply:g}", self.header)
        if count != 1:
            raise FitError("the header holds no single .param vdd line")
        plan = [self.segment(band, code, 1 / frequency, GUESS_SLACK)]
        shifted = self.sweep_all(plan, "supply", header)[0]
        return math.log(shifted / frequency) / (supply - self.vdd), supply

    def seeds(self):
        return range(1, int(os.environ.get("SIGNOFF_SEEDS") or self.header_parameter("seeds")) + 1)

    def fit_corner(self):
        """Every measurement of the corner, and the model's parameters from them."""
        top_band = 2 ** self.band_bits - 1
        top_code = 2 ** self.code_bits - 1
        mid = 2 ** (self.code_bits - 1)
        target = self.ratio / TREF

        spent = {}
        mark = self.cpu()

        def account(stage):
            nonlocal mark
            now = self.cpu()
            spent[stage] = round(now - mark, 1)
            mark = now

        dac = segmented_dac(BenchlibDac(self), self.seeds()) if segmented(self.netlist) else None
        ictl = dac.table if dac else self.dac_codes()
        account("dac")
        measured = self.bands()
        account("ring")
        middle = [measured[band, mid] for band in range(top_band + 1)]
        shapes = {band: law_shape([ictl[0], ictl[mid], ictl[top_code]],
                                  [measured[band, 0], measured[band, mid], measured[band, top_code]], ictl[mid])
                  for band in (0, top_band)}
        laws = shaped_laws(middle, shapes, ictl[mid])
        parameters = Parameters(self.corner, TREF, self.ratio, [float(value) for value in ictl], laws,
                                {0: (0.5, 0.5)}, code_bits=self.code_bits, first_code=0)

        band = search_band(middle, target)
        try:
            lock = parameters.lock_code(band)
        except ModelError:
            lock = None
        code = int(round(lock)) if lock is not None else mid
        parameters.pump = self.pump_table(code)
        account("pump")
        detectors = self.detectors(code)
        account("detectors")
        parameters.bb_offset = 0.5 * (detectors["flip_after_0"] + detectors["flip_after_1"]) - detectors["pfd_zero"]
        parameters.drift_per_kelvin = self.drift_at(band, mid, measured[band, mid])
        parameters.drift_per_volt, supply = self.supply_drift_at(band, mid, measured[band, mid])
        parameters.temperature, parameters.vdd = self.temperature, self.vdd
        account("drift")
        if dac:
            parameters.kicks, parameters.cells = dac.kicks, dac.cells
        else:
            parameters.notes.append(FIRST_CUT_NOTE)

        parameters.runs = {
            "dac": f"DC sweep of the DAC into the ring's diode and header, codes 0 to {top_code}",
            "ring": f"two transients at a {STEP * 1e12:.3f} ps step, the ring with its real loads stepped through "
                    f"every band at code {mid} and through codes 0 and {top_code} at bands 0 and {top_band}",
            "pump": f"operating points with UP and DN held at every pump code, DAC code {code}",
            "detectors": f"{detectors['runs']} single-edge transients of ref_rx, pfd, bbpd and the pump, "
                         "bisecting the bang-bang flip after each prior decision",
            "drift": f"band {band} at code {mid}, {DRIFT_KELVIN} K toward 25 C and at {supply:g} V"}
        if dac:
            seeds = self.seeds()
            parameters.runs |= {
                "dac": "an operating point a code at nominal, through the dac bench's measurement code",
                "dac_cells": f"each cell's current at one operating point a seed, seeds {seeds[0]} to {seeds[-1]}",
                "dac_kicks": "one transient at nominal for each kind of code change, rising and falling"}
        if self.tightened:
            parameters.runs["tightened"] = "time step collapsed and run again tighter: " + ", ".join(self.tightened)
        extras = {"vdd": self.vdd, "temperature": self.temperature, "rscale": self.rscale, "cscale": self.cscale,
                  "wscale": self.wscale, "band_bits": self.band_bits,
                  "mid_code_hz": middle,
                  "shape_hz": {str(band): [measured[band, 0], measured[band, mid], measured[band, top_code]]
                               for band in (0, top_band)},
                  "search_band": band, "lock_code": lock,
                  "bb_flip_after_0": detectors["flip_after_0"], "bb_flip_after_1": detectors["flip_after_1"],
                  "pfd_zero": detectors["pfd_zero"], "pfd_min_pulse": detectors["min_pulse"],
                  "cpu_seconds": spent}
        return CornerResult(parameters, extras, self.cpu() - self.cpu_start)


# the segmented DAC, measured through the dac bench's code in benchlib
DAC_MEASUREMENT = "benchlib.dac"
DAC_CALLS = ("code_table", "cell_currents", "code_kicks")
FIRST_CUT_NOTE = ("idac has the first-cut DAC's code lines, which the dac bench's measurement code does not drive, "
                  "so the DAC's kicks and per-seed cell currents were not measured: the plant runs without kicks "
                  "and the steps come from the nominal table alone")


def segmented(netlist):
    """True when idac has the segmented DAC's lines (fine0 up, unit0 up, replica0 up)."""
    ports, _ = subcircuit(netlist, "idac")
    return {"fine0", "unit0", "replica0"} <= set(ports)


class BenchlibDac:
    """The dac bench's measurement code at the fit's corner: the one place the model calls it.

    code_table(folder, header, netlist) gives Ictl into the ring's diode at every code from 0, one
    operating point a code at nominal; cell_currents(folder, header, netlist, seed) a seed's
    {"base", "fine", "unit"} currents into vctl (A) at one operating point; code_kicks(folder, header,
    netlist) {kind: (up, down)}, the charge (C) through the ring's diode beyond an ideal step for
    each kind of Parameters' kicks, from one transient each at nominal.
    """

    def __init__(self, fit):
        try:
            self.module = importlib.import_module(DAC_MEASUREMENT)
        except ModuleNotFoundError as missing:
            if missing.name != DAC_MEASUREMENT:
                raise
            raise FitError(f"idac is the segmented DAC, but there is no {DAC_MEASUREMENT} to measure it with") from None
        absent = [name for name in DAC_CALLS if not callable(getattr(self.module, name, None))]
        if absent:
            raise FitError(f"{DAC_MEASUREMENT} lacks {', '.join(absent)}")
        self.folder = fit.folder / "dac"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist = fit.header, fit.netlist

    def table(self):
        return self.module.code_table(self.folder, self.header, self.netlist)

    def cells(self, seed):
        return self.module.cell_currents(self.folder, self.header, self.netlist, seed)

    def kicks(self):
        return self.module.code_kicks(self.folder, self.header, self.netlist)


@dataclass(frozen=True)
class SegmentedDac:
    table: list
    cells: dict
    kicks: dict


def checked_table(values, code_bits=10):
    """Ictl at every code, positive, finite and rising, or FitError."""
    try:
        table = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError("the DAC table is not a list of currents") from None
    if table.shape != (2 ** code_bits,):
        raise FitError(f"the DAC table holds {table.size} codes, not {2 ** code_bits}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0) or np.any(np.diff(table) <= 0):
        raise FitError("the DAC current is not finite, positive and rising at every code")
    return [float(value) for value in table]


def segmented_dac(source, seeds, code_bits=10):
    """The nominal table, each seed's cell currents and the kicks from source, checked.

    source has table(), cells(seed) and kicks(), as BenchlibDac gives them.
    """
    seeds = list(seeds)
    if not seeds:
        raise FitError("the DAC's cells need at least one seed")
    try:
        table = checked_table(source.table(), code_bits)
        cells = {}
        for seed in seeds:
            found = source.cells(seed)
            if not isinstance(found, dict):
                raise FitError(f"seed {seed}: the cell currents are not a table, but {found!r}")
            cells[seed] = CellCurrents.of(found.get("base"), found.get("fine", ()), found.get("unit", ()))
        kicks = kick_table(source.kicks())
    except ModelError as error:
        raise FitError(f"the DAC's measurement: {error}") from None
    return SegmentedDac(table, cells, kicks)


def dac_figures(parameters, band, code):
    """gamma, the span and Ceq beside a fractional code, the kicks folded into Ceq."""
    nearest = int(round(code))
    return {"gamma": parameters.gamma(band, nearest), "span": parameters.span(),
            "ceq": parameters.effective_ceq(code)}


def corner_text(result, command):
    """The parameter file: Parameters' own JSON with the fit's further figures under 'fitted'."""
    body = json.loads(result.parameters.to_json(command))
    body["fitted"] = result.extras
    return json.dumps(body, indent=1) + "\n"


def write_corner(corner, folder):
    result = CornerFit(folder, corner).fit_corner()
    CORNER_FOLDER.mkdir(parents=True, exist_ok=True)
    path = CORNER_FOLDER / f"{corner}.json"
    path.write_text(corner_text(result, f"python3 -m model.fit --corner {corner} --write"))
    extras = result.extras
    print(f"fit at {corner}: search band {extras['search_band']}, lock code {extras['lock_code']}, "
          f"bb offset {result.parameters.bb_offset * 1e12:.3f} ps, pfd minimum pulse "
          f"{extras['pfd_min_pulse'] * 1e12:.1f} ps, drift {result.parameters.drift_per_kelvin * 100:.4f} %/K and "
          f"{result.parameters.drift_per_volt * 100:.2f} %/V, "
          f"cpu {result.cpu / 60:.2f} min, written to {path}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--pcode", type=int, default=0)
    parser.add_argument("--drift", action="store_true", help="also measure the ring's drift against temperature")
    parser.add_argument("--folder", default=str(ROOT / "build" / "fit"))
    parser.add_argument("--out")
    parser.add_argument("--write", action="store_true",
                        help="fit every band and write the corner's parameter file model/corners/CORNER.json")
    args = parser.parse_args()
    if args.write:
        return write_corner(args.corner, Path(args.folder) / args.corner)
    if not args.out:
        parser.error("give --out or --write")

    fit = Fit(Path(args.folder) / args.corner, args.corner, args.ratio, args.pcode)
    fitted = fit.run(drift=args.drift)
    parameters = fitted.parameters
    command = f"python3 -m model.fit --corner {args.corner} --ratio {args.ratio} --pcode {args.pcode}" \
              + (" --drift" if args.drift else "") + f" --out {args.out}"
    parameters.save(args.out, command)
    up, down = parameters.betas(args.pcode)
    code = int(round(fitted.lock_code))
    print(f"fit at {args.corner}: band {fitted.band}, lock code {fitted.lock_code:.2f}, "
          f"gamma {parameters.gamma(fitted.band, code):.3f}, ceq {parameters.ceq(code):.0f}, "
          f"beta up {up:.4f} dn {down:.4f}, cpu {fitted.cpu / 60:.2f} min")


if __name__ == "__main__":
    try:
        main()
    except (FitError, ModelError, measure.MeasurementError, ngspice.SimulationFailed, rawfile.RawFileError) as failure:
        print(f"fit stopped: {failure}", file=sys.stderr)
        sys.exit(1)
