"""Detector bench: bang-bang flip point and the pump's UP and DN charge under mismatch, PFD pulse, and the
pump's beta on the ring's own vctl."""

import argparse
import os
import re
import resource
import sys

import numpy as np

from benchlib import blocks, measure, mismatch, ngspice, rawfile

ROOT = ngspice.ROOT
BENCHES = ROOT / "benches"
EDGE_DECK = "detector.sp"
HELD_DECK = "detector_held.sp"
RING_DECK = "ring_loaded.sp"
CELLS = ("ref_rx", "pfd", "cpump", "bbpd", "idac", "bias", "ring", "phase_buf", "div_buf", "presc23")
PUMP_PULSES = {0: (5e-12, 20e-12, 50e-12, 100e-12), 7: (5e-12, 20e-12, 100e-12)}
START = 30e-12
RING_STOP = 0.75e-9
RING_SETTLE = 0.15e-9
SETTLED = 0.1
# an operating point found by source stepping alone takes a fifth of the iterations and matches the
# one found by gmin stepping
SOURCE_STEPPING = "noopiter gminsteps=0"
# at tt source stepping alone misses the ring deck's operating point, so a deck that fails with it is
# run once more with gmin stepping
GMIN_STEPPING = "noopiter"
# the ring deck stops with 'timestep too small' at ff with a 1.999 ps step
RING_STEP = "0.999p"
# decision runs end this long after the later source edge, when bb has settled and the pfd has reset
DECISION_TAIL = 80e-12
# decision runs end this long after bb and the pfd settled in the runs without mismatch so far; skew and the
# seeds move the ends of the pfd's pulses by about 2 ps at tt
SETTLE_MARGIN = 15e-12
# a wire load other than the corner's own judges the static phase error alone, which needs the pump's
# charge only around its balance point
ZERO_PULSES = (5e-12,)
# pump runs end this long after the later edge, when the pfd has reset and the switches are off
PUMP_TAIL = 0.15e-9
# a pulse train takes every pulse of every code in one transient, each pulse this long after the later
# source edge of the one before
TRAIN_GAP = 200e-12
# both sources fall this long after the later edge, once the pfd has reset
TRAIN_HOLD = 80e-12
# the pump code changes this long ahead of the first pulse at the new code
CODE_SETTLE = 300e-12
# source edges, as in the edge deck
SOURCE_EDGE = 25e-12
# a 5 ps pulse's charge is the difference of two charges some 30 times larger, and a 1.999 ps step
# leaves 2 to 4% of error in it
TRAIN_STEP = "0.999p"
# charge windows open this long before a pulse's earlier source edge
WINDOW_LEAD = 20e-12


class BenchError(RuntimeError):
    pass


def simulate(text, folder):
    """Log of one run of text in folder, retried with gmin stepping where source stepping alone fails."""
    try:
        return ngspice.run(text, folder, "run")
    except ngspice.SimulationFailed:
        if SOURCE_STEPPING not in text:
            raise
        return ngspice.run(text.replace(SOURCE_STEPPING, GMIN_STEPPING), folder, "run")


# measurement

def vector(data, name):
    if name not in data:
        raise measure.MeasurementError(f"the run saved no {name}")
    return np.asarray(data[name], dtype=float)


def first_edge(time, voltage, level, after, rising=True):
    """First crossing of level after the given time."""
    found = measure.edges(time, voltage, level, rising)
    found = found[found > after]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise measure.MeasurementError(f"no {direction} crossing of {level:g} after {after:g} s")
    return float(found[0])


def crossing(time, voltage, level, after, rising=True):
    """First crossing of level after the given time, on the cubic through the four samples around it.

    A straight line between samples 2 ps apart misplaces a 10 ps edge by up to 0.1 ps, which is
    the resolution the flip point needs.
    """
    time, voltage = measure._checked(time, voltage)
    above = voltage > level
    change = (~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:])
    for index in np.nonzero(change & (time[1:] > after))[0]:
        low, high = max(index - 1, 0), min(index + 3, time.size)
        span = time[index + 1] - time[index]
        x = (time[low:high] - time[index]) / span
        roots = np.roots(np.polyfit(x, voltage[low:high] - level, x.size - 1))
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= 0) & (roots.real <= 1)].real
        v0, v1 = voltage[index] - level, voltage[index + 1] - level
        linear = -v0 / (v1 - v0)
        share = roots[np.argmin(np.abs(roots - linear))] if roots.size else linear
        found = float(time[index] + share * span)
        if found > after:
            return found
    direction = "rising" if rising else "falling"
    raise measure.MeasurementError(f"no {direction} crossing of {level:g} after {after:g} s")


def pulse(time, voltage, level, after):
    """Start and width of the first high pulse that begins after the given time."""
    start = first_edge(time, voltage, level, after)
    stop = first_edge(time, voltage, level, start, rising=False)
    return start, stop - start


def _window(time, signal, start, stop):
    time, signal = measure._checked(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return points, np.interp(points, time, signal)


def window_mean(time, signal, start, stop):
    """Time average of signal from start to stop."""
    points, values = _window(time, signal, start, stop)
    return float(np.trapezoid(values, points) / (stop - start))


def settle_time(time, voltage, vdd):
    """First time from which a logic voltage stays within SETTLED·vdd of its last value."""
    time, voltage = measure._checked(time, voltage)
    away = np.nonzero(np.abs(voltage - voltage[-1]) > SETTLED * vdd)[0]
    return float(time[0] if away.size == 0 else time[away[-1] + 1])


def logic_level(voltage, vdd):
    """1 or 0 for a settled logic voltage; anything between the rails' margins is an error."""
    if not np.isfinite(voltage) or vdd <= 0:
        raise measure.MeasurementError("the logic level or the supply is not a finite positive number")
    if voltage > (1 - SETTLED) * vdd:
        return 1
    if voltage < SETTLED * vdd:
        return 0
    raise measure.MeasurementError(f"{voltage:.3f} V is not a settled logic level at {vdd:g} V")


def zero_crossing(skews, values):
    """Skew where values, linear between the given points, cross zero; the points must bracket one crossing."""
    skews = np.asarray(skews, dtype=float)
    values = np.asarray(values, dtype=float)
    if skews.ndim != 1 or skews.shape != values.shape or skews.size < 2:
        raise measure.MeasurementError("skews and values must be equal lists of two or more")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(values))):
        raise measure.MeasurementError("a skew or a value is not finite")
    order = np.argsort(skews)
    skews, values = skews[order], values[order]
    signs = np.sign(values)
    changes = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if changes.size != 1:
        raise measure.MeasurementError("the values do not cross zero exactly once")
    index = changes[0]
    x0, x1, y0, y1 = skews[index], skews[index + 1], values[index], values[index + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0)) if y1 != y0 else float(x0)


def flip_search(decide, centre, half_width, runs, widenings=3):
    """Skew where decide(skew) turns from 0 to 1, and the width of the bracket around it.

    The search halves the bracket centre ± half_width runs times, so the bracket ends 2·half_width / 2**runs
    wide. An end of the bracket that no decision has confirmed is tried at the end. Where the flip lies beyond
    it, the search steps outward by half_width, doubling at most widenings times, and halves the step that
    holds the flip down to the same width.
    """
    if not (half_width > 0 and runs >= 1):
        raise measure.MeasurementError("the search needs a positive width and at least one run")
    width = 2 * half_width / 2 ** runs
    low, high = centre - half_width, centre + half_width
    seen_low = seen_high = False

    def halve(low, high, seen_low, seen_high):
        while high - low > 1.5 * width:
            middle = 0.5 * (low + high)
            if decide(middle):
                high, seen_high = middle, True
            else:
                low, seen_low = middle, True
        return low, high, seen_low, seen_high

    low, high, seen_low, seen_high = halve(low, high, seen_low, seen_high)
    if not seen_low and decide(low):
        step = half_width
        for _ in range(widenings):
            if not decide(low - step):
                return _bracket(halve(low - step, low, True, True))
            low, step = low - step, 2 * step
        raise measure.MeasurementError("the decision did not flip inside the widest bracket")
    if not seen_high and not decide(high):
        step = half_width
        for _ in range(widenings):
            if decide(high + step):
                return _bracket(halve(high, high + step, True, True))
            high, step = high + step, 2 * step
        raise measure.MeasurementError("the decision did not flip inside the widest bracket")
    return 0.5 * (low + high), high - low


def _bracket(found):
    low, high = found[:2]
    return 0.5 * (low + high), high - low


def balance_point(skews, differences):
    """Skew where the UP pulse outlasts the DN pulse by nothing, from a straight line through the runs.

    The difference must grow with skew at a slope near one, as a working PFD's does.
    """
    skews = np.asarray(skews, dtype=float)
    differences = np.asarray(differences, dtype=float)
    if skews.ndim != 1 or skews.shape != differences.shape or skews.size < 2 or np.ptp(skews) <= 0:
        raise measure.MeasurementError("a balance point needs two or more runs at different skews")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(differences))):
        raise measure.MeasurementError("a skew or a pulse width is not finite")
    slope, intercept = np.polyfit(skews, differences, 1)
    if not 0.5 < slope < 2:
        raise measure.MeasurementError(f"the UP and DN pulses differ by {slope:.2f} times the skew")
    return float(-intercept / slope)


def train(pulses, offset, start=START, gap=TRAIN_GAP):
    """Pulses of one transient and its stop time.

    pulses maps each pump code to its pulse sizes; every size is taken with both signs and at zero, and
    its source skew is the size less the offset from source to port skew. Each pulse is a dict of code,
    size, source skew, its earlier source edge (start) and the end of its charge window (stop). The code
    changes CODE_SETTLE ahead of the first pulse at a new code.
    """
    if not gap > TRAIN_HOLD + SOURCE_EDGE + WINDOW_LEAD:
        raise measure.MeasurementError("the gap between pulses is shorter than the sources' high time")
    if not pulses:
        raise measure.MeasurementError("a pulse train needs at least one code")
    events, time = [], start
    for number, (code, sizes) in enumerate(pulses.items()):
        if number:
            time += CODE_SETTLE
        for size in signed(sizes):
            skew = size - offset
            events.append({"code": code, "size": size, "skew": skew, "start": time})
            time += abs(skew) + gap
    for event, after in zip(events, events[1:]):
        settle = CODE_SETTLE if after["code"] != event["code"] else 0.0
        event["stop"] = after["start"] - settle - WINDOW_LEAD
    events[-1]["stop"] = time
    return events, time


def train_sources(events, vdd="{vdd}"):
    """Piecewise-linear points of the reference and fb sources, and of each pump code bit, for a train."""
    ref, fb = [(0.0, 0)], [(0.0, 0)]
    for event in events:
        rise_ref = event["start"] + max(-event["skew"], 0.0)
        rise_fb = event["start"] + max(event["skew"], 0.0)
        fall = max(rise_ref, rise_fb) + TRAIN_HOLD
        for points, rise in ((ref, rise_ref), (fb, rise_fb)):
            points += [(rise, 0), (rise + SOURCE_EDGE, vdd), (fall, vdd), (fall + SOURCE_EDGE, 0)]
    codes = []
    for bit in range(3):
        level = lambda code: vdd if (code >> bit) & 1 else 0
        points = [(0.0, level(events[0]["code"]))]
        for event, before in zip(events[1:], events):
            if event["code"] != before["code"]:
                change = event["start"] - CODE_SETTLE
                points += [(change, level(before["code"])), (change + SOURCE_EDGE, level(event["code"]))]
        codes.append(points)
    return ref, fb, codes


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9e} {value}" for time, value in points) + ")"


def with_sources(text, sources):
    """text with each named source's line replaced by a piecewise-linear source between the same nodes."""
    for name, points in sources.items():
        line = re.compile(rf"^{re.escape(name)}\s+(\S+)\s+(\S+)\s+.*$", re.M | re.I)
        found = line.findall(text)
        if len(found) != 1:
            raise BenchError(f"the deck has {len(found)} lines of source {name}, where one was expected")
        plus, minus = found[0]
        text = line.sub(lambda _: f"{name} {plus} {minus} {pwl(points)}", text)
    return text


def train_charges(data, events, vdd):
    """{(code, size): port skew, charge into vctl net of the quiescent current, and the UP and DN pulse
    widths} of each pulse of a train run."""
    time, half = vector(data, "time"), vdd / 2
    current = vector(data, "i(vmeas)")
    current = current - current[0]
    found = {}
    for event in events:
        start, stop = event["start"] - WINDOW_LEAD, event["stop"]
        # the deck's stop time is written to nine digits
        if 0 < stop - time[-1] < 1e-16:
            stop = float(time[-1])
        points, values = _window(time, current, start, stop)
        peak = float(np.max(np.abs(values)))
        # trap integration makes the current alternate from step to step, so its mean is judged
        residue = window_mean(time, current, stop - 50e-12, stop)
        if not abs(residue) <= 0.01 * peak:
            raise BenchError(f"the pump current had not settled {(stop - event['start']) * 1e12:.0f} ps after the "
                             f"pulse of {event['size'] * 1e12:+.0f} ps at code {event['code']}")
        ref = crossing(time, vector(data, "v(clk_ref)"), half, start)
        fb = crossing(time, vector(data, "v(fb)"), half, start)
        if not (ref < stop and fb < stop):
            raise measure.MeasurementError(f"the pulse of {event['size'] * 1e12:+.0f} ps at code {event['code']} "
                                           "has no clk_ref or fb edge in its window")
        found[event["code"], event["size"]] = {
            "skew": fb - ref, "charge": float(np.trapezoid(values, points)),
            "up": pulse(time, vector(data, "v(up)"), half, start)[1],
            "down": pulse(time, vector(data, "v(dn)"), half, start)[1]}
    return found


def charge_ratio(up, down):
    """Magnitude of the UP charge over that of the DN charge; they must be finite and of opposite sign."""
    if not (np.isfinite(up) and np.isfinite(down)) or up * down >= 0:
        raise measure.MeasurementError("UP and DN charges must be finite and of opposite sign")
    return abs(up) / abs(down)


# decks

class Bench:
    def __init__(self, folder, corner):
        self.folder = ngspice.prepare(folder)
        self.header = ngspice.signoff_header() or ngspice.header(corner)
        entry = ngspice.corners()[corner]
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or entry["vdd"])
        self.sigma = float(os.environ.get("SIGNOFF_VTH_SIGMA") or entry["params"]["vth_sigma"])
        self.seeds = int(os.environ.get("SIGNOFF_SEEDS") or entry["params"]["seeds"])
        self.netlist = blocks.netlist(CELLS)
        self.dac_code = 2 ** (blocks.dac_bits(self.netlist) - 1)
        self.band = 0
        self.wscale = float(os.environ.get("SIGNOFF_WSCALE") or entry["params"]["wscale"])
        self.own_wires = self.wscale == float(entry["params"]["wscale"])
        self.rail_load = None
        self.nodeset = None
        self.settled = {}

    def blocks_file(self, seed):
        """The blocks of one seed (0 for none) with their wrappers, written once beside the run folders.
        Until the ring has been measured the ring's vctl side is left out."""
        stub = self.rail_load is not None
        path = self.folder / (f"blocks_seed{seed}.spice" if stub else "blocks_ring.spice")
        if not path.exists():
            text = self.netlist if seed == 0 else mismatch.netlist(self.netlist, self.sigma)
            parts = [text, blocks.dac_side(text, self.dac_code), blocks.ring_band(text, self.band)]
            if stub:
                parts.append(blocks.ring_vctl(text, self.rail_load)[0])
            path.write_text("\n".join(parts) + "\n")
        return path

    def run(self, deck, tag, seed=0, rail="rail", **params):
        """Log and saved vectors of one run of deck."""
        header = mismatch.header(self.header, seed) if seed else self.header
        text = ngspice.bench_deck(BENCHES / deck, header, **params).replace("xcore.rail)", f"xcore.{rail})")
        text = text.replace(".include blocks.spice", f".include ../{self.blocks_file(seed).name}")
        log = simulate(text, self.folder / tag)
        written = re.search(r"^write\s+(\S+)", text, re.M)
        return log, (rawfile.read(self.folder / tag / written[1]) if written else None)

    def edge_deck(self, seed, **params):
        header = mismatch.header(self.header, seed) if seed else self.header
        return ngspice.bench_deck(BENCHES / EDGE_DECK, header, **params)

    # the ring with its loads

    def ring(self):
        """Mean control voltage, rail voltage, header current and frequency of the running ring."""
        _, rail = blocks.ring_vctl(self.netlist, 1.0)
        _, data = self.run(RING_DECK, "ring", rail=rail, tstop=f"{RING_STOP:.6e}", step=RING_STEP)
        name = f"v(xring.xcore.{rail})"
        time = vector(data, "time")
        crossings = measure.edges(time, vector(data, "v(ph0)") - vector(data, "v(ph4)"), 0.0)
        crossings = crossings[crossings > RING_SETTLE]
        # whole pairs of periods, since the prescaler loads every other one
        crossings = crossings[:1 + 2 * ((crossings.size - 1) // 2)]
        if crossings.size < 3:
            raise BenchError("the ring gave fewer than two periods after settling")
        start, stop = crossings[0], crossings[-1]
        mean = {key: window_mean(time, vector(data, key), start, stop)
                for key in ("v(vctl)", name, "i(vring)", "i(vsense)")}
        header = -mean["i(vring)"] - mean["i(vsense)"]
        if not header > 0:
            raise BenchError("the ring's header carries no current")
        return {"vctl": mean["v(vctl)"], "rail": mean[name], "header": header, "ictl": mean["i(vsense)"],
                "frequency": (crossings.size - 1) / (stop - start)}

    # one reference edge

    def nodesets(self):
        """.nodeset lines of the edge deck's operating point for each prior decision, without mismatch.

        From these the operating point of any run converges in a few iterations instead of a few hundred.
        """
        found = {}
        for prior in (0, 1):
            text = self.edge_deck(0, prior=prior, tstop="4e-12")
            text = re.sub(r"(?m)^\.save .*$", "", text).replace("write detector.raw", "write detector.raw all")
            text = text.replace(".option method=trap klu", ".option method=trap klu " + SOURCE_STEPPING)
            text = text.replace(".include blocks.spice", f".include ../{self.blocks_file(0).name}")
            simulate(text, self.folder / f"op_prior{prior}")
            data = rawfile.read(self.folder / f"op_prior{prior}" / "detector.raw")
            nodes = {key[2:-1]: values[0] for key, values in data.items()
                     if key.startswith("v(") and "#" not in key}
            found[prior] = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(nodes.items()))
        return found

    def edge(self, tag, seed, skew, prior=0, tail=DECISION_TAIL, **params):
        """One reference edge with fb lagging by skew at the sources, run to tail after the later edge."""
        start = START + max(-skew, 0.0)
        stop = start + max(skew, 0.0) + 40e-12 + tail
        text = self.edge_deck(seed, skew=f"{skew:.9e}", prior=prior, start=f"{start:.6e}", tstop=f"{stop:.6e}",
                              **params)
        text = text.replace(".include blocks.spice", f".include ../{self.blocks_file(seed).name}\n"
                            + self.nodeset[prior])
        ngspice.run(text, self.folder / tag, "run")
        return rawfile.read(self.folder / tag / "detector.raw")

    def pins(self, data):
        """clk_ref and fb edges at the detectors' inputs."""
        time, half = vector(data, "time"), self.vdd / 2
        return crossing(time, vector(data, "v(clk_ref)"), half, 0.0), crossing(time, vector(data, "v(fb)"), half, 0.0)

    def tails(self, prior):
        """Decision tails to try in turn, the first from the settling time of the runs without mismatch so far."""
        tails = [DECISION_TAIL, 4 * DECISION_TAIL]
        if prior in self.settled:
            learned = self.settled[prior] + SETTLE_MARGIN - 40e-12
            tails = [learned] + [tail for tail in tails if tail > learned]
        return tails

    def decision(self, seed, prior, skew):
        """Port skew and bb after one fb edge, with bb set to prior before it.

        Runs without mismatch keep the latest time after the later source edge at which bb and the pfd's
        pulses settled.
        """
        tag = f"seed{seed}_prior{prior}_{skew * 1e12:+.5f}ps"
        for tail in self.tails(prior):
            data = self.edge(tag, seed, skew, prior, tail)
            ref, fb = self.pins(data)
            time, half, earlier = vector(data, "time"), self.vdd / 2, min(ref, fb) - 20e-12
            # the pfd's pulses can outlast the short tail at ss with doubled wire load
            try:
                bb = vector(data, "v(bb)")
                decided = logic_level(bb[-1], self.vdd)
                up = pulse(time, vector(data, "v(up)"), half, earlier)
                down = pulse(time, vector(data, "v(dn)"), half, earlier)
            except measure.MeasurementError:
                continue
            if not seed:
                later = START + abs(skew)
                settled = max(settle_time(time, bb, self.vdd), sum(up), sum(down)) - later
                self.settled[prior] = max(self.settled.get(prior, settled), settled)
            return fb - ref, decided, up[1] - down[1]
        raise BenchError(f"bb or the pfd's pulses did not settle after {tag}")

    def flip(self, seed, prior, centre, half_width, runs):
        """Source skew and port skew where bb flips after a decision of prior, the bracket's width, and
        the port skew where the pfd's UP and DN pulses are equally wide."""
        ports, widths, offsets = [], [], []

        def decide(skew):
            port, value, width = self.decision(seed, prior, skew)
            ports.append(port)
            widths.append(width)
            offsets.append(port - skew)
            return value

        skew, bracket = flip_search(decide, centre, half_width, runs)
        return skew, skew + float(np.mean(offsets)), bracket, balance_point(ports, widths)

    # pump

    def held(self):
        """{code: (beta with up held, beta with dn held)}, the idle vctl and Ictl, from operating points."""
        log, _ = self.run(HELD_DECK, "held")
        rows = re.findall(r"(?m)^held (\d) (\d) (\S+) (\S+) (\S+)\s*$", log)
        table = {(int(code), int(state)): (float(pump), float(control), float(level))
                 for code, state, pump, control, level in rows}
        if sorted(table) != [(0, 0)] + [(code, state) for code in range(8) for state in (1, 2)]:
            raise BenchError("the held-pump deck printed an incomplete table")
        idle, control, level = table[0, 0]
        betas = {code: ((idle - table[code, 1][0]) / control, (table[code, 2][0] - idle) / control)
                 for code in range(8)}
        return betas, level, control

    def pump_train(self, seed, pulses, offset):
        """Port skew, charge and pulse widths of every pulse of pulses (a dict of pump code to pulse sizes)
        under the mismatch of seed, from one transient; a train whose current had not settled between its
        pulses is run once more with twice the gap."""
        for gap in (TRAIN_GAP, 2 * TRAIN_GAP):
            events, stop = train(pulses, offset, gap=gap)
            ref, fb, codes = train_sources(events)
            text = self.edge_deck(seed, pcode=events[0]["code"], tstop=f"{stop:.9e}", step=TRAIN_STEP)
            text = with_sources(text, {"vsref": ref, "vsfb": fb,
                                       **{f"vspcode{bit}": points for bit, points in enumerate(codes)}})
            text = text.replace(".include blocks.spice", f".include ../{self.blocks_file(seed).name}\n"
                                + self.nodeset[0])
            tag = f"train_seed{seed}_codes{''.join(str(code) for code in pulses)}_gap{gap * 1e12:.0f}ps"
            ngspice.run(text, self.folder / tag, "run")
            try:
                return train_charges(rawfile.read(self.folder / tag / "detector.raw"), events, self.vdd)
            except BenchError as failure:
                unsettled = failure
        raise unsettled

    def pump(self, code, skew, enabled=1):
        """Pulse widths, port skew and the charge into vctl of one edge, net of the quiescent current."""
        tag = f"pump_code{code}_enabled{enabled}_{skew * 1e12:+.3f}ps"
        # the pulses can outlast the short tail at ss with doubled wire load
        for tail in (PUMP_TAIL, 2 * PUMP_TAIL):
            data = self.edge(tag, 0, skew, 0, tail, pcode=code, enabled=enabled)
            time, half = vector(data, "time"), self.vdd / 2
            current = vector(data, "i(vmeas)")
            ref, fb = self.pins(data)
            earlier = min(ref, fb) - 20e-12
            result = {"skew": fb - ref, "charge": float(np.trapezoid(current - current[0], time))}
            if not enabled:
                return result
            result["up"] = pulse(time, vector(data, "v(up)"), half, earlier)[1]
            result["down"] = pulse(time, vector(data, "v(dn)"), half, earlier)[1]
            # the switches must be off well before the run ends; trap integration makes the current
            # alternate from step to step, so its mean is judged
            residue = window_mean(time, current, time[-1] - 50e-12, time[-1]) - current[0]
            if abs(residue) <= 0.01 * np.max(np.abs(current - current[0])):
                return result
        raise BenchError(f"the pump current had not settled at the end of {tag}")


def balance_skew(cycles):
    """Port skew where the code-0 pump charge crosses zero, from the code-0 runs of cycles."""
    sizes = sorted(size for code, size in cycles if code == 0)
    return zero_crossing([cycles[0, size]["skew"] for size in sizes], [cycles[0, size]["charge"] for size in sizes])


def signed(sizes):
    """Zero and each size with both signs, in order."""
    return sorted({sign * size for size in [0.0, *sizes] for sign in (1, -1)})


def charge_rows(cycles, codes, sizes):
    """(code, pulse, UP charge, DN charge, ratio), each charge less the charge at zero skew."""
    rows = []
    for code in codes:
        zero = cycles[code, 0.0]["charge"]
        for size in sizes:
            up = cycles[code, size]["charge"] - zero
            down = cycles[code, -size]["charge"] - zero
            rows.append((code, size, up, down, charge_ratio(up, down)))
    return rows


def departure(row):
    """UP over DN charge of a row of charge_rows, or its inverse where that is larger."""
    return max(row[4], 1 / row[4])


def balance_error_pct(rows):
    """Largest departure of UP from DN charge, in % of the smaller, over the rows of charge_rows."""
    if not rows:
        raise measure.MeasurementError("no pump charge to judge")
    return 100 * (max(departure(row) for row in rows) - 1)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


STOPS = (BenchError, blocks.BlockError, measure.MeasurementError, ngspice.SimulationFailed, rawfile.RawFileError)


def pump_rows(cycles):
    return [row for code, sizes in PUMP_PULSES.items() for row in charge_rows(cycles, [code], sizes)]


def worst_row(rows):
    """The row of charge_rows whose UP and DN charge differ most."""
    if not rows:
        raise measure.MeasurementError("no pump charge to judge")
    return max(rows, key=departure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "detector"))
    parser.add_argument("--seeds", type=int, default=None, help="how many seeds, by default the corner's")
    parser.add_argument("--first-seed", type=int, default=1, help="the first seed, 1 unless a sweep asks for more")
    args = parser.parse_args()
    bench = Bench(args.folder, args.corner)
    count = args.seeds if args.seeds is not None else bench.seeds
    if args.first_seed < 1 or count < 0:
        parser.error("seeds count from 1")
    seeds = range(args.first_seed, args.first_seed + count)
    stopped = {}

    # the ring's operating point, which the vctl side of the other runs copies
    spent = {"start": cpu_seconds()}
    ring = bench.ring()
    spent["ring"] = cpu_seconds()
    bench.rail_load = ring["rail"] / ring["header"]
    bench.nodeset = bench.nodesets()

    # flip points without mismatch after either decision, then after a 0 under each seed's mismatch
    nominal = {0: bench.flip(0, 0, 0.0, 4e-12, 6)}
    nominal[1] = bench.flip(0, 1, nominal[0][0], 1e-12, 4)
    spent["flip without mismatch"] = cpu_seconds()
    offset = float(np.mean([nominal[prior][1] - nominal[prior][0] for prior in (0, 1)]))
    flips = {}
    for seed in seeds:
        try:
            flips[seed] = bench.flip(seed, 0, nominal[0][0], 1e-12, 3)
        except STOPS as failure:
            stopped.setdefault(seed, []).append(f"in the flip search: {failure}")
    spent["flip per seed"] = cpu_seconds()

    # pump charge without mismatch for phase differences at the ports, and with pen low
    cycles = bench.pump_train(0, PUMP_PULSES if bench.own_wires else {0: ZERO_PULSES}, offset)
    try:
        pump_zero = balance_skew(cycles)
    except measure.MeasurementError:
        if bench.own_wires:
            raise
        cycles = bench.pump_train(0, {0: PUMP_PULSES[0]}, offset)
        pump_zero = balance_skew(cycles)
    if bench.own_wires:
        disabled = bench.pump(0, PUMP_PULSES[0][-1] - offset, enabled=0)
    spent["pump without mismatch"] = cpu_seconds()

    # every pulse of every code under each seed's mismatch
    balances = {}
    if bench.own_wires:
        for seed in seeds:
            try:
                balances[seed] = worst_row(pump_rows(bench.pump_train(seed, PUMP_PULSES, offset)))
            except STOPS as failure:
                stopped.setdefault(seed, []).append(f"in the pump train: {failure}")
        spent["pump per seed"] = cpu_seconds()
        betas, vctl, ictl = bench.held()
        spent["pump held"] = cpu_seconds()

    flip_nominal = 0.5 * (nominal[0][1] + nominal[1][1])
    skew = pump_zero - flip_nominal
    # each seed's flip after a 0 moved by half the hysteresis to the loop's mean, and bounded by its bracket
    hysteresis = nominal[1][1] - nominal[0][1]
    errors = {seed: abs(found[1] + hysteresis / 2) + found[2] / 2 + abs(skew) for seed, found in flips.items()}

    print(f"ring at band {bench.band} and dac code {bench.dac_code}: {ring['frequency'] / 1e9:.4f} GHz, "
          f"vctl {ring['vctl']:.4f} V, rail {ring['rail']:.4f} V at {ring['header'] * 1e3:.3f} mA, "
          f"Ictl {ring['ictl'] * 1e3:.4f} mA")
    if bench.own_wires:
        rows = pump_rows(cycles)
        print(f"bench vctl side: vctl {vctl:.4f} V, Ictl {ictl * 1e3:.4f} mA, rail load {bench.rail_load:.2f} ohm")
        print("pump beta (Ip/Ictl) with up or dn held")
        print("code  beta_up  beta_dn  up/dn")
        for code, (up, down) in betas.items():
            print(f"{code:4d}  {up:7.4f}  {down:7.4f}  {up / down:5.3f}")
        print("pump charge for a phase difference at the ports, less the charge at zero, without mismatch")
        print("code  pulse_ps  port_skew_ps  up_fc  dn_fc  up/dn")
        for code, size, up, down, ratio in rows:
            print(f"{code:4d}  {size * 1e12:8.0f}  {cycles[code, size]['skew'] * 1e12:12.3f}  {-up * 1e15:5.2f}"
                  f"  {down * 1e15:5.2f}  {ratio:5.3f}")
        print("largest difference of UP and DN charge under each seed's mismatch")
        for seed, (code, size, up, down, ratio) in balances.items():
            print(f"seed {seed}: up/dn {ratio:5.3f} at code {code}, {size * 1e12:.0f} ps (up {-up * 1e15:.2f} fC, "
                  f"dn {down * 1e15:.2f} fC)")
    else:
        print(f"wire load {bench.wscale:g} times the corner's: the pump's balance and beta are left to the corner's "
              f"own wire load, and its charge is taken at {len([key for key in cycles if key[0] == 0])} skews "
              "around its balance point")
    print("port skews in ps with fb lagging clk_ref: bang-bang flip, and where the pfd's pulses are equal")
    print(f"no mismatch, after a 0: {nominal[0][1] * 1e12:+.3f} {nominal[0][3] * 1e12:+.3f}, after a 1: "
          f"{nominal[1][1] * 1e12:+.3f} {nominal[1][3] * 1e12:+.3f}, pump charge balanced at {pump_zero * 1e12:+.3f}")
    for seed, found in flips.items():
        print(f"seed {seed}: {found[1] * 1e12:+.3f} {found[3] * 1e12:+.3f}, bracket {found[2] * 1e12:.3f}")
    if errors:
        print(f"worst static phase error at seed {max(errors, key=errors.get)}")
    if balances:
        print(f"worst pump balance at seed {max(balances, key=lambda seed: departure(balances[seed]))}")
    for seed, reasons in stopped.items():
        print(f"seed {seed} stopped " + "; ".join(reasons))

    for seed in flips:
        print(f"static_phase_error_ps = {errors[seed] * 1e12:.3f}")
    for seed in balances:
        print(f"updn_error_pct = {balance_error_pct([balances[seed]]):.2f}")
    if bench.own_wires:
        print(f"updn_error_nominal_pct = {balance_error_pct(rows):.2f}")
    print(f"bbpd_offset_ps = {abs(flip_nominal) * 1e12:.3f}")
    print(f"bbpd_hysteresis_ps = {abs(hysteresis) * 1e12:.3f}")
    if len(flips) > 1:
        print(f"bbpd_mismatch_sigma_ps = {float(np.std([found[1] for found in flips.values()], ddof=1)) * 1e12:.3f}")
        print(f"pfd_mismatch_sigma_ps = {float(np.std([found[3] for found in flips.values()], ddof=1)) * 1e12:.3f}")
    print(f"detector_skew_ps = {abs(skew) * 1e12:.3f}")
    print(f"pfd_min_up_ps = {cycles[0, 0.0]['up'] * 1e12:.2f}")
    print(f"pfd_min_dn_ps = {cycles[0, 0.0]['down'] * 1e12:.2f}")
    print(f"charge_at_zero_fc = {abs(cycles[0, 0.0]['charge']) * 1e15:.3f}")
    if bench.own_wires:
        print(f"charge_pen_low_fc = {abs(disabled['charge']) * 1e15:.4f}")
        for code, sizes in PUMP_PULSES.items():
            sunk = cycles[code, 0.0]["charge"] - cycles[code, sizes[-1]]["charge"]
            print(f"beta_pulsed_code{code} = {sunk / sizes[-1] / ictl:.4f}")
        for code, (up, down) in betas.items():
            print(f"beta_code{code} = {0.5 * (up + down):.4f}")
        print(f"vctl_v = {vctl:.4f}")
    print(f"ring_vctl_v = {ring['vctl']:.4f}")
    steps = list(spent.items())
    print("cpu split (minutes): " + ", ".join(f"{name} {(stop - start) / 60:.2f}"
                                              for (_, start), (name, stop) in zip(steps, steps[1:])))
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    if stopped:
        raise BenchError(f"{len(stopped)} of {len(seeds)} seeds stopped: " + ", ".join(map(str, stopped)))


if __name__ == "__main__":
    try:
        main()
    except STOPS as failure:
        print(f"detector bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
