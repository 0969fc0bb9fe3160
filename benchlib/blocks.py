"""Ports of the blocks' subcircuits, and wrappers that hold their static inputs at a code."""

import os
import re
from pathlib import Path

from benchlib import ngspice

WIRE = "{0.15f*wscale}"


class BlockError(RuntimeError):
    pass


def netlist(cells):
    """signoff's netlist, or the block files of cells when run by hand."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given).read_text()
    return "\n".join((ngspice.ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)


def _joined(text):
    return re.sub(r"\n\s*\+", " ", text)


def subckt(text, name):
    """Ports and body lines of the subcircuit name."""
    text = _joined(text)
    found = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}[ \t]+([^\n]*)$", text, re.I | re.M)
    if not found:
        raise BlockError(f"the netlist holds no subcircuit {name}")
    end = re.compile(r"^[ \t]*\.ends\b", re.I | re.M).search(text, found.end())
    if not end:
        raise BlockError(f"the subcircuit {name} has no .ends")
    ports = [word for word in found[1].split() if "=" not in word]
    return [port.lower() for port in ports], text[found.end():end.start()].strip("\n").split("\n")


def bus(ports, stem):
    """The ports stem0, stem1, ... in order; they must be numbered from 0 without a gap."""
    numbered = {}
    for port in ports:
        found = re.fullmatch(rf"{re.escape(stem)}(\d+)", port)
        if found:
            numbered[int(found[1])] = port
    if not numbered:
        raise BlockError(f"no port {stem}0")
    if sorted(numbered) != list(range(len(numbered))):
        raise BlockError(f"the ports {stem}N are not numbered from 0 without a gap")
    return [numbered[index] for index in range(len(numbered))]


def connect(name, ports, known, buses=None):
    """Nodes for each port: a known port by name, a bus bit by the bus's code; any other port is an error."""
    buses = buses or {}
    nodes = {}
    for stem, (code, one, zero) in buses.items():
        bits = bus(ports, stem)
        if not 0 <= code < 2 ** len(bits):
            raise BlockError(f"code {code} does not fit the {len(bits)} bits of {name}'s {stem}")
        for index, port in enumerate(bits):
            nodes[port] = one if (code >> index) & 1 else zero
    for port in ports:
        if port in known:
            nodes[port] = known[port]
        elif port not in nodes:
            raise BlockError(f"the bench does not know how to drive port {port} of {name}")
    return [nodes[port] for port in ports]


def dac_side(text, code):
    """.subckt dac_side vdd vss vctl irep: bias enabled with its filter in use, and idac at code."""
    bias_ports, _ = subckt(text, "bias")
    dac_ports, _ = subckt(text, "idac")
    bias = connect("bias", bias_ports, {"vdd": "vdd", "vss": "vss", "en": "vdd", "fast": "vss", "nbias": "nbias"})
    dac = connect("idac", dac_ports, {"vdd": "vdd", "vss": "vss", "nbias": "nbias", "vctl": "vctl", "irep": "irep"},
                  {"code": (code, "vdd", "vss")})
    return "\n".join([".subckt dac_side vdd vss vctl irep",
                      f"xbias {' '.join(bias)} bias",
                      f"xidac {' '.join(dac)} idac",
                      f"cwnbias nbias vss {WIRE}",
                      ".ends dac_side"])


def dac_bits(text):
    return len(bus(subckt(text, "idac")[0], "code"))


def band_bits(text):
    return len(bus(subckt(text, "ring")[0], "band"))


def ring_band(text, band):
    """.subckt ring_band vdd vss vctl ph0 ... ph7: the ring at a band code, core instance xcore."""
    ports, _ = subckt(text, "ring")
    phases = bus(ports, "ph")
    nodes = connect("ring", ports, {"vdd": "vdd", "vss": "vss", "vctl": "vctl", **{port: port for port in phases}},
                    {"band": (band, "vdd", "vss")})
    return "\n".join([f".subckt ring_band vdd vss vctl {' '.join(phases)}",
                      f"xcore {' '.join(nodes)} ring",
                      ".ends ring_band"])


def device_nodes(line):
    """Drain, gate, source and bulk of a FinFET instance line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not re.fullmatch(r"n\S*", words[0], re.I) or "=" in "".join(words[1:5]):
        return None
    return [word.lower() for word in words[1:5]]


def ring_vctl(text, load_ohms):
    """.subckt ring_vctl vdd vss vctl: the ring's devices gated by vctl, exactly as in the ring, with the node
    they feed (the ring's supply rail) loaded by load_ohms to vss. Returns the text and the rail's name."""
    ports, body = subckt(text, "ring")
    vdd, vss, vctl = ports[0], ports[1], "vctl"
    if vctl not in ports:
        raise BlockError("the ring has no port vctl")
    kept, other = [], set()
    for line in body:
        nodes = device_nodes(line)
        if nodes and nodes[1] == vctl:
            kept.append(line)
            other |= set(nodes) - {vdd, vss, vctl}
    if not kept:
        raise BlockError("no device of the ring is gated by vctl")
    if len(other) != 1:
        raise BlockError(f"the ring's vctl devices reach {len(other)} inner nodes, where the bench expects one rail")
    rail = other.pop()
    if not load_ohms > 0:
        raise BlockError("the rail's load must be a positive resistance")
    wires = [line for line in body if re.match(rf"\s*c\S*\s+{re.escape(rail)}\s", line, re.I)]
    lines = [f".subckt ring_vctl {vdd} {vss} vctl", *kept, *wires, f"rload {rail} {vss} {load_ohms:.6g}",
             ".ends ring_vctl"]
    return "\n".join(lines), rail


def input_load(text, name, inputs):
    """.subckt name vdd vss in: the devices that inputs (pairs of cell and port) gate, exactly as in their
    cells, each cell's inner nodes kept apart by a suffix and carrying their wire loads."""
    lines = []
    for cell, port in inputs:
        ports, body = subckt(text, cell)
        if port not in ports:
            raise BlockError(f"{cell} has no port {port}")
        rename = {ports[0]: "vdd", ports[1]: "vss", port: "in"}
        inner = set()
        for line in body:
            nodes = device_nodes(line)
            if nodes and nodes[1] == port:
                words = line.split()
                inner |= {node for node in nodes if node not in rename}
                lines.append(" ".join([f"{words[0]}_{cell}", *(rename.get(node, f"{node}_{cell}") for node in nodes),
                                       *words[5:]]))
        if not inner:
            raise BlockError(f"no device of {cell} is gated by {port}")
        for line in body:
            words = line.split()
            if len(words) >= 4 and re.fullmatch(r"c\S*", words[0], re.I) and words[1].lower() in inner:
                lines.append(" ".join([f"{words[0]}_{cell}", f"{words[1].lower()}_{cell}",
                                       rename.get(words[2].lower(), f"{words[2].lower()}_{cell}"), *words[3:]]))
    return "\n".join([f".subckt {name} vdd vss in", *lines, f".ends {name}"])
