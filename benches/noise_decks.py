"""Deck text for the noise estimate: the ring with its real loads, its .noise fixtures, the pump and the receiver."""

import re

WIRE = "{0.15f*wscale}"
PHASE_LOAD = "30f"
DUMMY_LOAD = "2f"
COUNTER_LOAD = "1f"
EDGE = 20e-12
PHASES = 8


class DeckError(RuntimeError):
    pass


def subckt_ports(netlist, name):
    """Ports of .subckt name in netlist text, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.findall(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if len(found) != 1:
        raise DeckError(f"the netlist holds {len(found)} definitions of .subckt {name}")
    ports = [token for token in found[0].split() if "=" not in token]
    if not ports:
        raise DeckError(f".subckt {name} has no ports")
    return [port.lower() for port in ports]


def numbered(ports, stem):
    """Ports stem0, stem1, ... in index order; the indices must run from 0 without a gap."""
    found = {}
    for port in ports:
        match = re.fullmatch(rf"{stem}(\d+)", port)
        if match:
            found[int(match[1])] = port
    if sorted(found) != list(range(len(found))):
        raise DeckError(f"the ports {stem}N do not run from 0 without a gap: {sorted(found)}")
    return [found[index] for index in range(len(found))]


def bits(value, width):
    return [(int(value) >> index) & 1 for index in range(width)]


def level_source(name, node, levels, times=()):
    """A static CMOS level, or a PWL that steps through levels at the given times with 20 ps edges."""
    if not times:
        return f"{name} {node} 0 {{{levels[0]}*vdd}}"
    points = [f"0 {{{levels[0]}*vdd}}"]
    for time, before, after in zip(times, levels, levels[1:]):
        points.append(f"{time:.6e} {{{before}*vdd}} {time + EDGE:.6e} {{{after}*vdd}}")
    return f"{name} {node} 0 pwl({' '.join(points)})"


class Oscillator:
    """The ring at a band and dac code with its real loads: phase buffers into the PHY load, the divider
    buffer and its dummies, the prescaler, the dac and bias, and the idle pump.

    The swallow counter is left out to save a sixth of the run time. The prescaler drives 1 fF in its place,
    the gate load of the counter's twelve clock inputs (18 fins) and their wire.
    """

    def __init__(self, netlist):
        self.netlist = netlist
        ring = subckt_ports(netlist, "ring")
        self.bands = numbered(ring, "band")
        self.phases = numbered(ring, "ph")
        if not self.bands or len(self.phases) != PHASES:
            raise DeckError(f"the ring's ports {ring} lack band bits or eight phases")
        self.ring_ports = ring
        dac = subckt_ports(netlist, "idac")
        self.codes = numbered(dac, "code")
        if not self.codes:
            raise DeckError("the dac has no code ports")
        self.dac_ports = dac
        self.bias_ports = subckt_ports(netlist, "bias")
        unknown = set(self.bias_ports) - {"vdd", "vss", "en", "fast", "nbias"}
        if unknown:
            raise DeckError(f"the bias has ports this deck cannot drive: {sorted(unknown)}")
        self.pump_ports = subckt_ports(netlist, "cpump")
        self.pump_codes = numbered(self.pump_ports, "pcode")

    @property
    def band_count(self):
        return 2 ** len(self.bands)

    @property
    def code_count(self):
        return 2 ** len(self.codes)

    def instance(self, name, cell, ports, connections):
        return instance(name, cell, ports, connections)

    def lines(self, band, code, band_times=(), code_times=(), vctl="vctl", sense=True):
        """Top-level lines; band and code are a value or a list of values stepped at the given times."""
        bands = band if isinstance(band, (list, tuple)) else [band]
        codes = code if isinstance(code, (list, tuple)) else [code]
        if len(bands) != len(band_times) + 1 or len(codes) != len(code_times) + 1:
            raise DeckError("each band or code step needs a time")
        for value in bands:
            if not 0 <= value < self.band_count:
                raise DeckError(f"band {value} is outside the ring's {self.band_count} bands")
        for value in codes:
            if not 0 <= value < self.code_count:
                raise DeckError(f"code {value} is outside the dac's {self.code_count} codes")
        nets = {"nbias", "irep", vctl, "dclk", "pout"}
        lines = ["vdda vdda 0 {vdd}", "ven en 0 {vdd}", "vfast fast 0 0"]

        # dac output through a sense source so that ictl can be read
        dac_out = "ictl" if sense else vctl
        if sense:
            lines.append(f"vsense {vctl} ictl 0")
            nets.add("ictl")
        lines.append(self.instance("xbias", "bias", self.bias_ports,
                                   {"vdd": "vdda", "vss": "0", "en": "en", "fast": "fast", "nbias": "nbias"}))
        connections = {"vdd": "vdda", "vss": "0", "nbias": "nbias", "vctl": dac_out, "irep": "irep"}
        connections |= {port: f"c{index}" for index, port in enumerate(self.codes)}
        lines.append(self.instance("xdac", "idac", self.dac_ports, connections))
        for index, port in enumerate(self.codes):
            lines.append(level_source(f"vc{index}", f"c{index}", [bits(value, len(self.codes))[index] for value in codes],
                                      code_times))
            nets.add(f"c{index}")

        connections = {"vdd": "vdda", "vss": "0", "vctl": vctl}
        connections |= {port: f"b{index}" for index, port in enumerate(self.bands)}
        connections |= {port: port for port in self.phases}
        lines.append(self.instance("xring", "ring", self.ring_ports, connections))
        for index, port in enumerate(self.bands):
            lines.append(level_source(f"vb{index}", f"b{index}", [bits(value, len(self.bands))[index] for value in bands],
                                      band_times))
            nets.add(f"b{index}")

        # phase buffers into the phy load, divider buffer on (ph0, ph4) and equal dummies on the other pairs
        for index in range(PHASES):
            pair = (index + PHASES // 2) % PHASES
            lines += [f"xpb{index} vdda 0 ph{index} ph{pair} out{index} phase_buf", f"cload{index} out{index} 0 {PHASE_LOAD}"]
            nets |= {f"ph{index}", f"out{index}"}
        lines.append("xdb vdda 0 ph0 ph4 dclk div_buf")
        for index in (1, 2, 3):
            lines += [f"xdummy{index} vdda 0 ph{index} ph{index + 4} dummy{index} div_buf",
                      f"cdummy{index} dummy{index} 0 {DUMMY_LOAD}"]
            nets.add(f"dummy{index}")

        # prescaler dividing by two into the counter's clock gates, the pump idle on vctl
        lines += ["xpre vdda 0 dclk 0 pout presc23", f"ccounter pout 0 {COUNTER_LOAD}"]
        connections = {"vdd": "vdda", "vss": "0", "up": "0", "dn": "0", "pen": "0", "irep": "irep", "vctl": vctl}
        connections |= {port: "0" for port in self.pump_codes}
        lines.append(self.instance("xcp", "cpump", self.pump_ports, connections))

        lines += [f"cw_{net} {net} 0 {WIRE}" for net in sorted(nets)]
        return lines


def instance(name, cell, ports, connections):
    missing = [port for port in ports if port not in connections]
    if missing:
        raise DeckError(f"{cell} has ports this deck does not connect: {missing}")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


def running_state(phases=PHASES):
    """Initial voltages of a running ring, ph k lagging ph0 by k times 45 degrees."""
    values = [0.415, 0.356, 0.215, 0.074, 0.015, 0.074, 0.215, 0.356]
    return ".ic " + " ".join(f"v(ph{index})={value}" for index, value in enumerate(values[:phases]))


def prelude(title, header):
    # the dynamic nodes of the divider float at dc
    return [f"* {title}", header.rstrip(), ".include blocks.spice", ".option method=trap rshunt=1e9"]


def ring_fixture(blocks, band, code, pump_code, ring_voltages, control_voltage, weights):
    """The ring, dac, bias and pump with the phases and vctl held; .noise reads the held currents.

    An oscillator has no dc state at a point of its cycle, so each phase is held by a source at its voltage
    in the transient, and the noise current into each source is read. wsum is the sum of those currents
    weighted by the timing sensitivity of each phase; ctl is the current into vctl.
    """
    lines = ["vdda vdda 0 {vdd}", "ven en 0 {vdd}", "vfast fast 0 0", "vhold_ctl vctl 0 " + f"{control_voltage:.6f}"]
    lines.append(blocks.instance("xbias", "bias", blocks.bias_ports,
                                 {"vdd": "vdda", "vss": "0", "en": "en", "fast": "fast", "nbias": "nbias"}))
    connections = {"vdd": "vdda", "vss": "0", "nbias": "nbias", "vctl": "vctl", "irep": "irep"}
    connections |= {port: f"c{index}" for index, port in enumerate(blocks.codes)}
    lines.append(blocks.instance("xdac", "idac", blocks.dac_ports, connections))
    lines += [level_source(f"vc{index}", f"c{index}", [bit]) for index, bit in enumerate(bits(code, len(blocks.codes)))]
    connections = {"vdd": "vdda", "vss": "0", "vctl": "vctl"}
    connections |= {port: f"b{index}" for index, port in enumerate(blocks.bands)}
    connections |= {port: port for port in blocks.phases}
    lines.append(blocks.instance("xring", "ring", blocks.ring_ports, connections))
    lines += [level_source(f"vb{index}", f"b{index}", [bit]) for index, bit in enumerate(bits(band, len(blocks.bands)))]
    connections = {"vdd": "vdda", "vss": "0", "up": "pulse", "dn": "pulse", "pen": "pulse", "irep": "irep", "vctl": "vctl"}
    connections |= {port: f"pc{index}" for index, port in enumerate(blocks.pump_codes)}
    lines.append(blocks.instance("xcp", "cpump", blocks.pump_ports, connections))
    lines += [level_source(f"vpc{index}", f"pc{index}", [bit])
              for index, bit in enumerate(bits(pump_code, len(blocks.pump_codes)))]
    lines.append("vpulse pulse 0 0")
    lines += [f"vhold{index} ph{index} 0 {voltage:.6f}" for index, voltage in enumerate(ring_voltages)]
    previous = "0"
    for index, weight in enumerate(weights):
        node = "wsum" if index == len(weights) - 1 else f"w{index}"
        lines.append(f"hw{index} {node} {previous} vhold{index} {weight:.6e}")
        previous = node
    lines += ["hctl ctl 0 vhold_ctl 1", "vprobe probe 0 dc 0 ac 1", "rprobe probe 0 1k"]
    nets = {"nbias", "irep", "pulse"} | {f"c{index}" for index in range(len(blocks.codes))}
    nets |= {f"b{index}" for index in range(len(blocks.bands))} | {f"pc{index}" for index in range(len(blocks.pump_codes))}
    lines += [f"cw_{net} {net} 0 {WIRE}" for net in sorted(nets)]
    return lines


def subckt_body(netlist, name):
    """Element lines of .subckt name, continuation lines joined and comments dropped."""
    text = re.sub(r"\n\+", " ", netlist)
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\s*\.ends\b", text)
    if not found:
        raise DeckError(f"the netlist holds no body of .subckt {name}")
    lines = []
    for line in found[1].split("\n"):
        line = line.split("$")[0].strip().lower()
        if line and not line.startswith("*") and not line.startswith("."):
            lines.append(line)
    return lines


def phase_of_devices(netlist, phases):
    """{device: index of the phase its channel current reaches} for the FinFETs of the ring.

    A device whose drain or source is a phase reaches that phase; one on a node that a capacitor ties to a
    phase (a band switch) reaches that phase; others (header, diode) are left out.
    """
    body = subckt_body(netlist, "ring")
    index = {name: number for number, name in enumerate(phases)}
    coupled = {}
    for line in body:
        tokens = line.split()
        if tokens[0].startswith("c") and len(tokens) >= 3:
            first, second = tokens[1], tokens[2]
            if first in index and second not in index:
                coupled[second] = index[first]
            elif second in index and first not in index:
                coupled[first] = index[second]
    found = {}
    for line in body:
        tokens = line.split()
        if not tokens[0].startswith("n") or len(tokens) < 5:
            continue
        drain, source = tokens[1], tokens[3]
        for node in (drain, source):
            if node in index:
                found[tokens[0]] = index[node]
                break
        else:
            for node in (drain, source):
                if node in coupled:
                    found[tokens[0]] = coupled[node]
                    break
    return found


def internal_drains(netlist, name):
    """Nodes of .subckt name that are no port and that a FinFET drives with its drain."""
    ports = set(subckt_ports(netlist, name))
    nodes = []
    for line in subckt_body(netlist, name):
        tokens = line.split()
        if tokens[0].startswith("n") and len(tokens) >= 5 and tokens[1] not in ports and tokens[1] not in nodes:
            nodes.append(tokens[1])
    return nodes


REFERENCE_PERIOD = 0.3e-9
REFERENCE_DELAY = 0.2e-9
LOGIC_CLOCK_LOAD = "10f"


def receiver(netlist, holds=None, weights=None, edges=1):
    """ref_rx driven through 200 ohm with 25 ps edges, loaded by the pfd and bbpd and the logic's clock input.

    The edges come every 0.3 ns rather than every 4 ns, since the receiver has settled long before the next one.
    With holds, the given nodes are held at their voltages and wsum is their currents weighted as given.
    """
    ports = subckt_ports(netlist, "ref_rx")
    lines = ["vdda vdda 0 {vdd}"]
    if holds is None:
        high = REFERENCE_PERIOD / 2 - 25e-12
        lines += [f"vref refsource 0 pulse(0 {{vdd}} {REFERENCE_DELAY:.6e} 25e-12 25e-12 {high:.6e} {REFERENCE_PERIOD:.6e})",
                  "rref refsource ref_in {200*rscale}"]
    else:
        lines += ["vref refsource 0 0", "rref refsource ref_in {200*rscale}"]
    line = instance("xrx", "ref_rx", ports,
                                   {"vdd": "vdda", "vss": "0", "ref_in": "ref_in", "clk_ref": "clk_ref", "clk_log": "clk_log"})
    lines += [line, "xpfd vdda 0 clk_ref fbin prst up dn pfd", "xbb vdda 0 clk_ref fbin bb bbpd",
              "vfb fbin 0 0", "vprst prst 0 0", f"clog clk_log 0 {LOGIC_CLOCK_LOAD}"]
    lines += [f"cw_{net} {net} 0 {WIRE}" for net in ("ref_in", "clk_ref", "clk_log", "fbin", "prst", "up", "dn", "bb")]
    if holds is not None:
        for index, (node, voltage) in enumerate(holds.items()):
            lines.append(f"vhold{index} {node} 0 {voltage:.6f}")
        previous = "0"
        names = list(holds)
        for index, node in enumerate(names):
            output = "wsum" if index == len(names) - 1 else f"w{index}"
            lines.append(f"hw{index} {output} {previous} vhold{index} {weights.get(node, 0.0):.6e}")
            previous = output
        lines += ["vprobe probe 0 dc 0 ac 1", "rprobe probe 0 1k"]
    return lines
