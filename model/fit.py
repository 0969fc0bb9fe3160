"""Measure the loop model's parameters at a corner on the transistor blocks.

Run by hand: python3 -m model.fit --corner tt --out model/corners/tt.json
Under signoff the header and netlist come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
"""

import argparse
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
from model.loop import ModelError, Parameters, RingLaw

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
        # an lsb is about 2e-4 of ictl, far below the default tolerance; the pump's switch nodes
        # do not converge below 1e-5
        tolerance = "reltol=1e-5" if pump else "reltol=1e-7 abstol=1e-14 vntol=1e-9"
        lines = [self.prelude(title), f".option {tolerance}",
                 "vdda vdda 0 {vdd}", "xbias vdda 0 vdda 0 nbias bias",
                 f"xdac vdda 0 nbias vctl irep {self.names('code', self.code_bits)} idac",
                 *self.front.lines("vdda", "vctl", source, "ringrail"),
                 f"vsense vdda {source} 0",
                 "rrail ringrail 0 100",
                 *(["xcp vdda 0 up dn pen irep vctl pc0 pc1 pc2 cpump"] if pump else self.replica_load("vdda", "irep")),
                 "vcodein codein 0 0", "vup up 0 0", "vdn dn 0 0", "vpen pen 0 {vdd}"]
        lines += self.levels("pc", self.pcode, 3)
        for index in range(self.code_bits):
            lines.append(f"bcode{index} code{index} 0 v={{vdd}}*(floor(v(codein)/{2 ** index})"
                         f"-2*floor(v(codein)/{2 ** (index + 1)}))")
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

    def dac_table(self, first, last):
        """Ictl at every code from first to last, by a DC sweep of the code."""
        deck = self.control_deck(f"dac current into the ring's diode, codes {first} to {last}",
                                 [f"dc vcodein {first + 0.5} {last + 0.5} 1", "wrdata dac.txt i(vsense)"], pump=False)
        ngspice.run(deck, self.folder, "dac")
        try:
            table = np.loadtxt(self.folder / "dac.txt", ndmin=2)
        except (OSError, ValueError) as error:
            raise FitError(f"the dac table cannot be read: {error}") from None
        if table.shape[0] != last - first + 1 or table.shape[1] < 2:
            raise FitError(f"the dac table holds {table.shape[0]} codes, not {last - first + 1}")
        if not np.array_equal(np.round(table[:, 0] - 0.5), np.arange(first, last + 1)):
            raise FitError(f"the dac table's codes are not {first} to {last} in steps of one")
        current = table[:, 1]
        if np.any(current <= 0) or np.any(np.diff(current) <= 0):
            raise FitError("the dac current is not positive and rising at every code")
        return current

    def dac_points(self, codes):
        """Ictl at a few codes, one operating point each."""
        analysis = []
        for code in codes:
            analysis += [f"alter vcodein dc={code + 0.5}", "op", "print i(vsense)"]
        deck = self.control_deck(f"dac current at codes {codes}", analysis, pump=False)
        log = ngspice.run(deck, self.folder, "dac_points")
        values = [float(value) for value in re.findall(r"(?m)^i\(vsense\)\s*=\s*([-+0-9.eE]+)\s*$", log)]
        if len(values) != len(codes) or not all(value > 0 for value in values):
            raise FitError(f"the dac deck printed {len(values)} positive currents for {len(codes)} codes")
        return dict(zip(codes, values))

    def pump(self, code):
        """Diode current with the pump idle, UP held and DN held, at one code.

        UP and DN are raised by DC sweeps from the idle operating point, because a fresh operating
        point with either held fails to converge at ss.
        """
        steps = 7
        analysis = [f"alter vcodein dc={code + 0.5}", "op", "print i(vsense)",
                    f"dc vup 0 {self.vdd} {self.vdd / steps}", "wrdata pump_up.txt i(vsense)",
                    f"dc vdn 0 {self.vdd} {self.vdd / steps}", "wrdata pump_dn.txt i(vsense)"]
        deck = self.control_deck(f"pump held on at code {code}", analysis)
        for name in ("pump_up.txt", "pump_dn.txt"):
            (self.folder / name).unlink(missing_ok=True)
        log = ngspice.run(deck, self.folder, "pump")
        idle = [float(value) for value in re.findall(r"(?m)^i\(vsense\)\s*=\s*([-+0-9.eE]+)\s*$", log)]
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--pcode", type=int, default=0)
    parser.add_argument("--drift", action="store_true", help="also measure the ring's drift against temperature")
    parser.add_argument("--folder", default=str(ROOT / "build" / "fit"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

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
