"""Phase noise and integrated jitter of the locked loop, an estimate from charge kicks and .noise, since ngspice
has no periodic noise analysis and its devices are silent in transient."""

import argparse
import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benchlib import measure, ngspice, rawfile
from benches import noise_decks

from . import transfer
from .loop import ModelError

FREF = 250e6
TARGET = 4.0e9
BAND = (10e3, 100e6)
STEP = 1.999e-12
FALLBACK_STEPS = (1.499e-12, 0.999e-12)
PHASES = 8
# 12 kicks read jitter_ps within 1.2% of 20 at tt, ss and ff in two thirds of the CPU; 10 hit only
# five phases, and with 8 the kicks of one sign leave a quarter cycle open
KICKS = 12
KICK_SPACING = 1.5
KICK_SETTLE = 1.0
KICK_WIDTH = 4e-12
NOISE_POINTS = 12
PULSE = 35e-12
DELAY = transfer.DELAY
FLICKER_SCALE = 10
BLOCKS = ["ref_rx", "pfd", "cpump", "bbpd", "idac", "bias", "ring", "phase_buf", "div_buf", "presc23", "swallow"]


class NoiseError(RuntimeError):
    pass


# the loop

def sampled_loop(gp, integral, fref=FREF, delay=DELAY):
    """The loop's transfer functions from model/transfer.py, refused as NoiseError when unstable."""
    try:
        return transfer.SampledLoop(gp, integral, fref, delay)
    except ModelError as failure:
        raise NoiseError(str(failure)) from None


# spectra

def integrated_jitter(frequencies, spectrum, band=BAND):
    """rms timing in seconds of a one-sided timing spectrum (s^2/Hz) over band, trapezoids in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != spectrum.shape or frequencies.size < 2:
        raise NoiseError("a spectrum needs matching one-dimensional frequency and density arrays")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(spectrum))):
        raise NoiseError("the spectrum holds a value that is not finite")
    if np.any(np.diff(frequencies) <= 0) or np.any(spectrum < 0):
        raise NoiseError("frequencies must rise and densities must not be negative")
    low, high = band
    if frequencies[0] > low * (1 + 1e-9) or frequencies[-1] < high * (1 - 1e-9):
        raise NoiseError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    inside = (frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))
    return math.sqrt(float(np.trapezoid(spectrum[inside], frequencies[inside])))


def phase_noise_dbc(spectrum, carrier):
    """Single-sideband phase noise in dBc/Hz of a one-sided timing spectrum at the carrier frequency."""
    spectrum = np.asarray(spectrum, dtype=float)
    return 10 * np.log10((2 * np.pi * carrier) ** 2 * spectrum / 2)


def free_running(frequencies, rate_spectrum):
    """Timing spectrum of an oscillator whose timing rate dτ/dt has the one-sided spectrum given."""
    frequencies = np.asarray(frequencies, dtype=float)
    return np.asarray(rate_spectrum, dtype=float) / (2 * np.pi * frequencies) ** 2


# impulse sensitivity from charge kicks

def crossings(time, waveforms, phases=PHASES):
    """Rising and falling zero crossings of each complementary pair (ph k, ph k+4): times and their phase in the cycle."""
    times, positions = [], []
    half = phases // 2
    for index in range(half):
        difference = waveforms[index] - waveforms[index + half]
        for falling in (False, True):
            found = measure.edges(time, difference, 0.0, rising=not falling)
            times.append(found)
            positions.append(np.full(found.size, index / phases + 0.5 * falling))
    times = np.concatenate(times)
    positions = np.concatenate(positions)
    order = np.argsort(times)
    return times[order], positions[order]


def rough_period(times, positions):
    """Period from a few edges at their nominal positions, for a band search; needs half a cycle of edges."""
    times = np.asarray(times, dtype=float)
    positions = np.asarray(positions, dtype=float)
    if times.size < 4 or times.shape != positions.shape or not np.all(np.isfinite(times)):
        raise NoiseError("a period needs at least four edges, each with a position")
    guess = PHASES * float(np.median(np.diff(times)))
    turns = np.round((times - times[0]) / guess - positions + positions[0]) + positions
    if np.ptp(turns) < 0.5:
        raise NoiseError("the edges span less than half a cycle")
    return float(np.polyfit(turns, times, 1)[0])


@dataclass
class KickResult:
    period: float
    phases: np.ndarray
    shifts: np.ndarray
    residual: float


def kick_response(times, positions, kicks=(), settle=KICK_SETTLE, start=None, drift=True):
    """Period and the timing shift of each kick from edges of known position in the cycle.

    Every edge is t0 + (n + position) T + offset(position) + the shifts of the kicks before it. Edges within
    settle periods after a kick are left out while the ring recovers its amplitude. Positive shifts are later
    edges, and a kick's phase is taken from the last ph0 rising crossing before it.
    """
    times = np.asarray(times, dtype=float)
    positions = np.asarray(positions, dtype=float)
    kicks = np.sort(np.asarray(kicks, dtype=float))
    if times.ndim != 1 or times.shape != positions.shape or times.size < 8:
        raise NoiseError("a kick response needs at least eight edges, each with a position")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(kicks))):
        raise NoiseError("an edge or kick time is not finite")
    if start is not None:
        times, positions = times[times >= start], positions[times >= start]
    zero = times[np.isclose(positions, 0.0)]
    labels = np.round(positions * 2 * PHASES).astype(int)
    repeats = [np.diff(times[labels == label]) for label in set(labels)]
    repeats = [gap for gap in repeats if gap.size]
    if not repeats:
        raise NoiseError("no edge position repeats, so there is no period")
    guess = float(np.median(np.concatenate(repeats)))
    keep = np.ones(times.size, dtype=bool)
    for kick in kicks:
        keep &= ~((times > kick - 0.05 * guess) & (times < kick + settle * guess))
    used, where = times[keep], positions[keep]
    if kicks.size and (used.size == 0 or used[0] > kicks[0]):
        raise NoiseError("no edge precedes the first kick")
    boundaries = np.concatenate([kicks, [np.inf]])
    for before, after in zip(boundaries[:-1], boundaries[1:]):
        if np.count_nonzero((used > before) & (used < after)) < 2:
            raise NoiseError("kicks lie too close for their shifts to be read")
    cycle = np.round((used - used[0]) / guess - where + where[0])
    labels = np.round(where * 2 * PHASES).astype(int)
    columns = [cycle] + [(labels == label).astype(float) for label in sorted(set(labels))]
    # a slow drift of the ring's frequency (the bias filter settles over hundreds of ns) would pass for kick
    # shifts, so the fit takes a quadratic and a cubic in time as well
    if kicks.size and drift:
        span = max(used[-1] - used[0], guess)
        columns += [((used - used[0]) / span) ** power for power in (2, 3)]
    count = len(columns)
    columns += [(used > kick).astype(float) for kick in kicks]
    matrix = np.array(columns).T
    solution, _, rank, _ = np.linalg.lstsq(matrix, used, rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("the edges do not determine every kick's shift")
    residual = used - matrix @ solution
    period = float(solution[0])
    phases = []
    for kick in kicks:
        earlier = zero[zero <= kick]
        if earlier.size == 0:
            raise NoiseError("a kick comes before the first ph0 rising crossing")
        phases.append(((kick - earlier[-1]) / period) % 1.0)
    return KickResult(period, np.array(phases), solution[count:], float(np.sqrt(np.mean(residual ** 2))))


class Sensitivity:
    """Timing shift per unit charge (s/C) against phase in the cycle, periodic, linear between samples."""

    def __init__(self, phases, values):
        phases = np.asarray(phases, dtype=float) % 1.0
        values = np.asarray(values, dtype=float)
        if phases.shape != values.shape or phases.size < 4:
            raise NoiseError("a sensitivity needs at least four samples")
        if not np.all(np.isfinite(values)):
            raise NoiseError("a sensitivity sample is not finite")
        order = np.argsort(phases)
        self.phases, self.values = phases[order], values[order]
        gaps = np.diff(np.concatenate([self.phases, [self.phases[0] + 1]]))
        if gaps.max() > 0.25:
            raise NoiseError(f"the samples leave a gap of {gaps.max():.2f} of a cycle")

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float) % 1.0
        extended = np.concatenate([self.phases - 1, self.phases, self.phases + 1])
        values = np.tile(self.values, 3)
        return np.interp(phase, extended, values)

    def mean(self):
        grid = np.arange(1024) / 1024
        return float(np.mean(self(grid)))

    def rms(self):
        grid = np.arange(1024) / 1024
        return float(np.sqrt(np.mean(self(grid) ** 2)))


# device noise from .noise

SUFFIX = re.compile(r"^onoise_(?!spectrum$|total)")


def device_spectra(data):
    """{device: one-sided density in V^2/Hz} of the per-device totals in a .noise spectrum plot."""
    if "frequency" not in data or "onoise_spectrum" not in data:
        raise NoiseError("the noise plot has no frequency or output spectrum")
    names = [name for name in data if SUFFIX.match(name)]
    totals = [name for name in names if any(other.startswith(name + "_") for other in names)]
    if not totals:
        raise NoiseError("the noise plot holds no per-device contributions")
    spectra = {name[len("onoise_"):]: np.asarray(data[name], dtype=float) ** 2 for name in totals}
    total = np.asarray(data["onoise_spectrum"], dtype=float) ** 2
    summed = sum(spectra.values())
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        raise NoiseError("the device contributions do not add up to the output spectrum")
    return np.asarray(data["frequency"], dtype=float), spectra


def device_flicker(data):
    """{device: one-sided density in V^2/Hz} of the 1/f part of each device that has one in a .noise plot."""
    frequencies, totals = device_spectra(data)
    flicker = {device: np.asarray(data[f"onoise_{device}_1overf"], dtype=float) ** 2 for device in totals
               if f"onoise_{device}_1overf" in data}
    if not flicker:
        raise NoiseError("the noise plot holds no flicker contribution of any device")
    for device, spectrum in flicker.items():
        if np.any(spectrum > totals[device] * (1 + 1e-6)):
            raise NoiseError(f"the flicker part of {device} exceeds its total")
    return flicker


def split_flicker(frequencies, spectrum, top):
    """(flicker, white) of density = flicker / f + white, fitted at the frequencies up to top."""
    frequencies = np.asarray(frequencies, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    use = frequencies <= top
    if np.count_nonzero(use) < 2:
        raise NoiseError("a flicker fit needs two frequencies")
    weights = 1 / np.maximum(spectrum[use], 1e-300)
    matrix = np.array([1 / frequencies[use], np.ones(np.count_nonzero(use))]).T * weights[:, None]
    solution = np.linalg.lstsq(matrix, spectrum[use] * weights, rcond=None)[0]
    return max(float(solution[0]), 0.0), max(float(solution[1]), 0.0)


# simulation runs

def children_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


class Runner:
    """Decks of one corner in one folder, with the blocks written once."""

    def __init__(self, header, netlist, folder):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "blocks.spice").write_text(netlist)
        self.blocks = noise_decks.Oscillator(netlist)
        found = re.search(r"(?im)^\s*\.param\s+.*\bvdd\s*=\s*([0-9.eE+-]+)", header)
        supply = os.environ.get("SIGNOFF_VDD") or (found[1] if found else None)
        if supply is None:
            raise NoiseError("the corner header sets no vdd and SIGNOFF_VDD is not set")
        self.vdd = float(supply)
        self.step = STEP
        self.notes = []
        self.cpu = {}

    def run(self, name, title, lines, control):
        deck = noise_decks.prelude(title, self.header) + lines + [".control"] + control + [".endc", ".end"]
        start = children_cpu()
        try:
            return ngspice.run("\n".join(deck) + "\n", self.folder, name)
        finally:
            self.cpu[name] = self.cpu.get(name, 0.0) + children_cpu() - start

    def transient(self, name, title, lines, stop, vectors, initial=True):
        extra = [noise_decks.running_state()] if initial else []
        control = ["run", f"write {name}.raw {' '.join(vectors)}"]
        # at ff and -20 C the ring with its phase buffers stops with "timestep too small" at a 1.999 ps step,
        # so a failed run is repeated at a smaller step and the rest of the corner keeps it
        while True:
            try:
                self.run(name, title, lines + extra + [".option klu", f".tran {self.step} {stop:.6e} 0 {self.step}"],
                         control)
                break
            except ngspice.SimulationFailed as failure:
                smaller = [step for step in FALLBACK_STEPS if step < self.step]
                if "Timestep too small" not in str(failure) or not smaller:
                    raise
                self.notes.append(f"{name} stopped with timestep too small at a {self.step * 1e12:.3f} ps step "
                                  f"and was run again at {smaller[0] * 1e12:.3f} ps")
                self.step = smaller[0]
        data = rawfile.read(self.folder / f"{name}.raw")
        missing = [vector for vector in vectors if vector.lower() not in data]
        if missing:
            raise NoiseError(f"{name}: the raw file lacks {', '.join(missing)}")
        return data


PHASE_VECTORS = [f"v(ph{index})" for index in range(PHASES)]


def ring_edges(data, start, stop):
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    waveforms = [data[f"v(ph{index})"][inside] for index in range(PHASES)]
    return crossings(time[inside], waveforms)


def mean_over(data, vector, start, stop):
    time = data["time"]
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise NoiseError(f"no samples of {vector} between {start:g} and {stop:g} s")
    return float(np.trapezoid(data[vector][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


@dataclass
class Setting:
    band: int
    code: int
    predicted: float
    table: dict


# the slowest band at ss with doubled wire loads runs near 1.7 GHz, where a 0.35 ns window can hold less
# than half its period
SEARCH_SEGMENT = 0.6e-9
SEARCH_FIRST = 0.7e-9
SEARCH_MEASURE = 0.45e-9


def find_setting(runner, target=TARGET):
    """Band nearest mid-code for target and its code, from one transient that steps band and code."""
    blocks = runner.blocks
    last = blocks.band_count - 1
    mid = blocks.code_count // 2
    probes = sorted({0, round(last / 2), last})
    step_band = probes[len(probes) // 2]
    points = [(band, mid) for band in probes] + [(step_band, mid + blocks.code_count // 4)]
    ends = [SEARCH_FIRST + SEARCH_SEGMENT * index for index in range(len(points))]
    lines = blocks.lines([band for band, _ in points], [code for _, code in points], ends[:-1], ends[:-1])
    data = runner.transient("search", "ring band and code search", lines, ends[-1], PHASE_VECTORS)
    table = {}
    for point, end in zip(points, ends):
        times, positions = ring_edges(data, end - SEARCH_MEASURE, end)
        table[point] = 1 / rough_period(times, positions)

    # 1/f is near linear in the bank capacitance, so a parabola through the probes places every band
    inverse = np.polyfit(probes, [1 / table[band, mid] for band in probes], len(probes) - 1)
    slope = math.log(table[points[-1]] / table[step_band, mid]) / (blocks.code_count // 4)
    if slope <= 0:
        raise NoiseError("the ring does not speed up with the dac code")
    best = None
    for band in range(blocks.band_count):
        frequency = 1 / np.polyval(inverse, band)
        code = mid + math.log(target / frequency) / slope
        if 0 <= code <= blocks.code_count - 1 and (best is None or abs(code - mid) < abs(best[1] - mid)):
            best = (band, code, frequency)
    if best is None:
        raise NoiseError(f"no band reaches {target / 1e9:.2f} GHz within the dac's codes")
    band, code, frequency = best
    code = int(round(code))
    return Setting(band, code, frequency * math.exp(slope * (code - mid)), table)


@dataclass
class RingRun:
    sensitivity: Sensitivity
    period: float
    residual: float
    asymmetry: float
    gamma: float
    ictl: float
    lsb: float
    voltages: np.ndarray
    control: np.ndarray
    kicks: KickResult
    charges: np.ndarray


KICK_CHARGE = 2e-15
CLEAN_START = 0.75e-9
GAMMA_SETTLE = 0.3e-9
GAMMA_MEASURE = 0.5e-9


def kick_source(node, times, charges, width=KICK_WIDTH, name="ikick"):
    """Triangular current pulses into node, each carrying its charge."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / width
        points += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6e}", f"{time + width:.6e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def ring_sensitivity(runner, setting, kicks=KICKS, spacing=KICK_SPACING, charge=KICK_CHARGE):
    """The ring's timing sensitivity to charge on ph0 from kicks spread over its cycle, in one transient.

    The run also gives the bias point of a clean cycle, and at its end a lower code for gamma and the dac step.
    """
    blocks = runner.blocks
    period = 1 / setting.predicted
    clean_end = CLEAN_START + 2.1 * period
    # phases rise by 1/kicks from one kick to the next, so no two kicks come closer than spacing periods
    times = clean_end + period * (spacing + 1 / kicks) * np.arange(kicks)
    charges = np.array([charge if index % 2 == 0 else -charge for index in range(kicks)])
    kicked_end = times[-1] + spacing * period
    lower = max(setting.code - blocks.code_count // 16, 0)
    if lower == setting.code:
        raise NoiseError("no lower code for gamma")
    stop = kicked_end + GAMMA_SETTLE + GAMMA_MEASURE
    lines = blocks.lines(setting.band, [setting.code, lower], code_times=[kicked_end])
    lines.append(kick_source("ph0", times, charges))
    vectors = PHASE_VECTORS + ["v(vctl)", "i(vsense)"]
    data = runner.transient("kicks", "ring impulse sensitivity", lines, stop, vectors)

    edges, positions = ring_edges(data, CLEAN_START, kicked_end)
    result = kick_response(edges, positions, times)
    values = result.shifts / charges
    sensitivity = Sensitivity(result.phases, values)
    positive = Sensitivity(result.phases[charges > 0], values[charges > 0])
    negative = Sensitivity(result.phases[charges < 0], values[charges < 0])
    grid = np.arange(256) / 256
    asymmetry = float(np.sqrt(np.mean((positive(grid) - negative(grid)) ** 2)) / sensitivity.rms())

    # bias point of one clean cycle from a ph0 rising crossing
    zero = edges[np.isclose(positions, 0.0)]
    zero = zero[zero < times[0] - result.period]
    if zero.size == 0:
        raise NoiseError("no clean cycle before the first kick")
    start = zero[-1]
    instants = start + result.period * np.arange(NOISE_POINTS) / NOISE_POINTS
    time = data["time"]
    voltages = np.array([[np.interp(instant, time, data[f"v(ph{index})"]) for index in range(PHASES)]
                         for instant in instants])
    control = np.array([np.interp(instant, time, data["v(vctl)"]) for instant in instants])
    ictl = mean_over(data, "i(vsense)", start, start + result.period)

    # gamma and the dac step from the lower code at the end
    tail_start = stop - GAMMA_MEASURE
    tail_edges, tail_positions = ring_edges(data, tail_start, stop)
    tail = kick_response(tail_edges, tail_positions)
    tail_zero = tail_edges[np.isclose(tail_positions, 0.0)]
    ictl_lower = mean_over(data, "i(vsense)", tail_zero[0], tail_zero[-1])
    if not ictl > ictl_lower > 0:
        raise NoiseError(f"ictl does not fall with the code ({ictl:g} and {ictl_lower:g} A)")
    gamma = math.log(tail.period / result.period) / math.log(ictl / ictl_lower)
    lsb = (ictl - ictl_lower) / (setting.code - lower)
    return RingRun(sensitivity, result.period, result.residual, asymmetry, gamma, ictl, lsb, voltages, control,
                   result, charges)


def ring_noise(runner, setting, ring, pump_code=0):
    """Device noise of the ring at points of its cycle, weighted by the sensitivity of each phase, and the
    noise current into vctl from bias, dac and diode, and from the pump while it is on."""
    blocks = runner.blocks
    carrier = 1 / ring.period
    low = carrier * 1e-6
    weights = np.array([[ring.sensitivity(index / NOISE_POINTS - phase / PHASES) for phase in range(PHASES)]
                        for index in range(NOISE_POINTS)])
    lines = noise_decks.ring_fixture(blocks, setting.band, setting.code, pump_code, ring.voltages[0],
                                     ring.control[0], weights[0])
    control = []
    analyses = 0
    for index in range(NOISE_POINTS):
        for phase in range(PHASES):
            control.append(f"alter vhold{phase} dc={ring.voltages[index][phase]:.6f}")
            control.append(f"alter hw{phase} gain={weights[index][phase]:.6e}")
        control.append(f"alter vhold_ctl dc={ring.control[index]:.6f}")
        control.append(f"noise v(wsum) vprobe dec 1 {low:.6e} {carrier * 1.0001:.6e} 1")
        analyses += 1
        control += [f"setplot noise{2 * analyses - 1}", f"write ring{index}.raw all"]
    control.append(f"noise v(ctl) vprobe dec 5 1e3 1e9 1")
    analyses += 1
    control += [f"setplot noise{2 * analyses - 1}", "write control.raw all", f"alter vpulse dc={runner.vdd}"]
    control.append(f"noise v(ctl) vprobe dec 5 1e3 1e9 1")
    analyses += 1
    control += [f"setplot noise{2 * analyses - 1}", "write pump.raw all"]
    runner.run("ringnoise", "ring noise with its phases held", lines, control)

    # flicker and white parts of each device at each point
    mapping = {f"n.xring.{name}": phase for name, phase in noise_decks.phase_of_devices(runner.netlist, blocks.phases).items()}
    flicker, white = {}, np.zeros(NOISE_POINTS)
    for index in range(NOISE_POINTS):
        frequencies, spectra = device_spectra(rawfile.read(runner.folder / f"ring{index}.raw"))
        if frequencies.size != 7 or not math.isclose(frequencies[-1], carrier, rel_tol=1e-3):
            raise NoiseError(f"the ring noise sweep at point {index} has frequencies {frequencies}")
        for device, spectrum in spectra.items():
            a, _ = split_flicker(frequencies, spectrum, carrier * 0.011)
            white[index] += max(spectrum[-1] - a / frequencies[-1], 0.0)
            flicker.setdefault(device, np.zeros(NOISE_POINTS))[index] = a

    # a device that reaches one phase keeps the sign of that phase's sensitivity through the cycle, and the
    # others are taken at their rms, an upper bound
    signed = {}
    phases = np.arange(NOISE_POINTS) / NOISE_POINTS
    for device, values in flicker.items():
        if device in mapping:
            sign = np.sign(ring.sensitivity(phases - mapping[device] / PHASES))
            signed[device] = float(np.mean(sign * np.sqrt(values))) ** 2
        else:
            signed[device] = float(np.mean(values))
    ring_white = float(np.mean(white))
    ring_flicker = sum(signed.values())
    ranking = sorted(signed.items(), key=lambda item: -item[1])

    control_data = rawfile.read(runner.folder / "control.raw")
    pump_data = rawfile.read(runner.folder / "pump.raw")
    frequencies, control_spectra = device_spectra(control_data)
    _, pump_spectra = device_spectra(pump_data)
    pump = sum(spectrum for device, spectrum in pump_spectra.items() if device.startswith("n.xcp."))
    if not isinstance(pump, np.ndarray):
        raise NoiseError("the pump noise run holds no pump device")
    pump_flicker = np.zeros(frequencies.size)
    for device, spectrum in device_flicker(pump_data).items():
        if device.startswith("n.xcp."):
            pump_flicker += spectrum
    return {"ring_white": ring_white, "ring_flicker": ring_flicker, "ranking": ranking,
            "control": (frequencies, sum(control_spectra.values()), sum(device_flicker(control_data).values())),
            "pump": (frequencies, pump, pump_flicker)}


# the reference path gives under 0.1% of the jitter's variance, so a few kicks and instants do
RECEIVER_KICKS = 3
RECEIVER_CHARGE = 0.02e-15
RECEIVER_WIDTH = 2e-12
RECEIVER_POINTS = 5


def _transition(time, voltage, start, vdd):
    """Start and mid-supply crossing of the first transition after start."""
    after = time >= start
    time, voltage = time[after], voltage[after]
    moved = np.nonzero(np.abs(voltage - voltage[0]) > 0.05 * vdd)[0]
    if moved.size == 0:
        raise NoiseError("a receiver node does not switch")
    rising = voltage[moved[0]] > voltage[0]
    crossing = measure.edges(time, voltage, vdd / 2, rising=rising)
    if crossing.size == 0:
        raise NoiseError("a receiver node does not cross mid-supply")
    return float(time[moved[0]]), float(crossing[0])


def receiver_noise(runner):
    """Edge jitter of clk_ref from the receiver's device noise, by kicks on its switching nodes and .noise."""
    delay, period = noise_decks.REFERENCE_DELAY, noise_decks.REFERENCE_PERIOD
    nodes = [f"xrx.{node}" for node in noise_decks.internal_drains(runner.netlist, "ref_rx")] + ["clk_ref"]
    held = ["ref_in"] + nodes + ["clk_log"]
    vectors = [f"v({node})" for node in held]
    clean = runner.transient("receiver", "reference receiver edge", noise_decks.receiver(runner.netlist),
                             delay + period, vectors, initial=False)
    time = clean["time"]
    windows = {node: _transition(time, clean[f"v({node})"], delay, runner.vdd) for node in nodes}
    output = windows["clk_ref"][1]

    # one kick an edge, on each node from before it moves until clk_ref has crossed
    plan = []
    for node in nodes:
        for offset in np.linspace(windows[node][0] - 3e-12, output, RECEIVER_KICKS):
            plan.append((node, offset - delay))
    edges = len(plan) + 2
    lines = noise_decks.receiver(runner.netlist)
    for index, node in enumerate(nodes):
        chosen = [(number + 1, offset) for number, (name, offset) in enumerate(plan) if name == node]
        instants = [delay + number * period + offset for number, offset in chosen]
        lines.append(kick_source(node, instants, [RECEIVER_CHARGE] * len(instants), RECEIVER_WIDTH, f"ikick{index}"))
    kicked = runner.transient("receiverkicks", "reference receiver kicks", lines, delay + edges * period,
                              ["v(clk_ref)"], initial=False)
    rising = measure.edges(kicked["time"], kicked["v(clk_ref)"], runner.vdd / 2)
    if rising.size != edges:
        raise NoiseError(f"clk_ref rose {rising.size} times in {edges} reference edges")
    shifts = rising - rising[0] - period * np.arange(edges)
    if abs(shifts[-1]) > 1e-14:
        raise NoiseError(f"the unkicked edges differ by {shifts[-1] * 1e15:.1f} fs")
    sensitivity = {}
    for node in nodes:
        pairs = [(offset, shifts[number + 1] / RECEIVER_CHARGE) for number, (name, offset) in enumerate(plan) if name == node]
        sensitivity[node] = np.array(pairs)

    # held-node noise at points through the edge
    instants = np.linspace(min(start for start, _ in windows.values()) - 3e-12, output, RECEIVER_POINTS)
    control, analyses = [], 0
    for index, instant in enumerate(instants):
        for number, node in enumerate(held):
            control.append(f"alter vhold{number} dc={np.interp(instant, time, clean[f'v({node})']):.6f}")
        for number, node in enumerate(held):
            if node in sensitivity:
                samples = sensitivity[node]
                weight = np.interp(instant - delay, samples[:, 0], samples[:, 1], left=0.0, right=0.0)
            else:
                weight = 0.0
            control.append(f"alter hw{number} gain={weight:.6e}")
        control.append("noise v(wsum) vprobe dec 1 1e3 1e9 1")
        analyses += 1
        control += [f"setplot noise{2 * analyses - 1}", f"write receiver{index}.raw all"]
    first = {node: float(np.interp(instants[0], time, clean[f"v({node})"])) for node in held}
    runner.run("receivernoise", "reference receiver noise with its nodes held",
               noise_decks.receiver(runner.netlist, first, {node: 0.0 for node in held}), control)

    white, flicker = np.zeros(RECEIVER_POINTS), {}
    for index in range(RECEIVER_POINTS):
        frequencies, spectra = device_spectra(rawfile.read(runner.folder / f"receiver{index}.raw"))
        for device, spectrum in spectra.items():
            a, _ = split_flicker(frequencies, spectrum, 1.1e8)
            white[index] += max(spectrum[-1] - a / frequencies[-1], 0.0)
            flicker.setdefault(device, np.zeros(RECEIVER_POINTS))[index] = a
    variance = float(np.trapezoid(white / 2, instants))
    # one device switches an edge, so its slow noise moves the edge with one sign
    coefficient = sum(float(np.trapezoid(np.sqrt(values), instants)) ** 2 for values in flicker.values())
    return {"sigma": math.sqrt(variance), "flicker": coefficient, "sensitivity": sensitivity,
            "delay": output - delay}


# the loop around the sources

def grid(fref=FREF, band=BAND):
    top = 0.995 * fref / 2
    return np.unique(np.concatenate([np.logspace(3, math.log10(top), 600), band]))


def log_interpolate(frequencies, known, values):
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(frequencies), np.log(known), np.log(values)))


@dataclass
class Budget:
    frequencies: np.ndarray
    output: dict
    jitter: dict
    total: float
    sigma_e: float


def combine(sources, gp, integral, fref=FREF, delay=DELAY, band=BAND, sigma_delta=None):
    """Output timing spectrum of each source through the loop, the rms over band, and the tracking error σe.

    sources maps a name to (kind, spectrum on grid): kind 'rate' is the one-sided spectrum of an oscillator
    timing rate dτ/dt, 'reference' that of the reference edge timing. sigma_delta is the timing a dac lsb adds
    in one cycle, for the sigma-delta's shaped quantization. The bang-bang decision's quantization, which
    scales with σe, is solved with it.
    """
    loop = sampled_loop(gp, integral, fref, delay)
    frequencies = grid(fref, band)
    oscillator = np.abs(loop.oscillator(frequencies)) ** 2
    reference = np.abs(loop.reference(frequencies)) ** 2
    increment = np.abs(loop.increment(frequencies)) ** 2
    decision = np.abs(loop.decision(frequencies)) ** 2
    output, error = {}, {}
    for name, (kind, spectrum) in sources.items():
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != frequencies.shape or np.any(spectrum < 0) or not np.all(np.isfinite(spectrum)):
            raise NoiseError(f"the spectrum of {name} is not a density on the frequency grid")
        if kind == "rate":
            output[name] = free_running(frequencies, spectrum) * oscillator
            error[name] = spectrum / fref ** 2 * increment
        elif kind == "reference":
            output[name] = spectrum * reference
            error[name] = spectrum * oscillator
        else:
            raise NoiseError(f"{name} has the unknown kind {kind}")
    if sigma_delta is not None:
        # first-order shaping, 1 - 1/z
        steps = 2 / fref * sigma_delta ** 2 / 12 * (2 * np.sin(np.pi * frequencies / fref)) ** 2
        output["sigma-delta"] = steps * increment
        error["sigma-delta"] = steps * increment

    # σe² = A + c σe², with the decision's quantization (π/2 - 1) σe² spread flat over the band
    others = sum(float(np.trapezoid(value, frequencies)) for value in error.values())
    share = float(np.trapezoid(2 * (math.pi / 2 - 1) / fref * decision, frequencies))
    if share >= 1:
        raise NoiseError("the bang-bang quantization alone exceeds the tracking error; the loop has no noise floor")
    sigma_e = math.sqrt(others / (1 - share))
    output["bang-bang"] = 2 * (math.pi / 2 - 1) * sigma_e ** 2 / fref * decision
    jitter = {name: integrated_jitter(frequencies, value, band) for name, value in output.items()}
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return Budget(frequencies, output, jitter, total, sigma_e)


def sources_from(ring, ringside, receiver, fref=FREF, pulse=PULSE, flicker=1.0):
    """Spectra of every source on the loop's frequency grid, with every device's 1/f noise times flicker."""
    frequencies = grid(fref)
    scale = (ring.gamma / ring.ictl) ** 2
    control_frequencies, control, control_flicker = ringside["control"]
    pump_frequencies, pump, pump_flicker = ringside["pump"]
    control = control + (flicker - 1) * control_flicker
    pump = pump + (flicker - 1) * pump_flicker
    duty = pulse * fref
    floor = float(pump[-1])
    gated = duty * floor + duty ** 2 * np.maximum(pump - floor, 0.0)
    return {
        "ring thermal": ("rate", np.full(frequencies.size, ringside["ring_white"])),
        "ring flicker": ("rate", flicker * ringside["ring_flicker"] / frequencies),
        "bias and dac": ("rate", scale * log_interpolate(frequencies, control_frequencies, control)),
        "pump": ("rate", scale * log_interpolate(frequencies, pump_frequencies, gated)),
        "reference path": ("reference", 2 * receiver["sigma"] ** 2 / fref + flicker * receiver["flicker"] / frequencies),
    }


def estimate(header, netlist, gp, integral, fref=FREF, folder=None, pump_code=0, pulse=PULSE, delay=DELAY,
             target=TARGET, kicks=KICKS, setting=None):
    """Jitter estimate of the locked loop at one corner: runs the ring, receiver and fixtures, then the loop.

    header and netlist are signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST texts (or benchlib.ngspice.header and
    the block files); gp and integral are the loop's proportional gain and integral coefficient. Without a
    setting (band, code and predicted frequency) a search run finds the band and code for target.
    """
    sampled_loop(gp, integral, fref, delay)
    runner = Runner(header, netlist, folder or ngspice.ROOT / "build" / "noise")
    setting = setting or find_setting(runner, target)
    ring = ring_sensitivity(runner, setting, kicks)
    return _finish(runner, setting, ring, gp, integral, pump_code, fref, pulse, delay)


def trimmed_estimate(folder, parameters, setting, spent=None):
    """Estimate at the model's trimmed setting for the model bench: the result of estimate().

    setting holds the band, mean code, k, pump code and tracking error sigma of the model's run at
    4.0 GHz; gp and the integral coefficient follow from the fitted parameters there. The ring runs at
    that band and code, so no search run is needed. spent, a dict, receives the CPU seconds of each run.
    """
    header = ngspice.signoff_header() or ngspice.header(parameters.corner)
    given = os.environ.get("SIGNOFF_NETLIST")
    netlist = Path(given).read_text() if given else "\n".join(
        (ngspice.ROOT / "spice" / f"{block}.sp").read_text() for block in BLOCKS)
    band, code, pcode = setting["band"], int(round(setting["code"])), setting["pcode"]
    gp = sum(parameters.gp(band, code, pcode)) / 2
    integral = transfer.integral_coefficient(setting["k"], parameters.gamma(band, code),
                                             parameters.effective_ceq(setting["code"]), setting["sigma"],
                                             parameters.tref)
    ring = Setting(band, code, parameters.frequency(band, code), {})
    result = estimate(header, netlist, gp, integral, fref=1 / parameters.tref, folder=Path(folder) / "noise",
                      pump_code=pcode, setting=ring)
    if spent is not None:
        spent.update(result.get("cpu", {}))
    for note in result["notes"]:
        print(note)
    print(f"noise estimate: gp {gp:.4f}, integral coefficient {integral:.3e}, ring at "
          f"{result['carrier'] / 1e9:.4f} GHz, tracking error {result['budget'].sigma_e * 1e12:.3f} ps; "
          + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value, _ in result["table"]))
    print(f"with every device's 1/f noise x{FLICKER_SCALE} (the same runs rescaled): "
          + ", ".join(f"{name} {value * 1e12:.3f} ps" for name, value in
                      sorted(result["louder"].jitter.items(), key=lambda item: -item[1])))
    return result


# report

def label(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def plot_title(result, corner, run):
    """Three lines: the corner and loop setting, the run, and what the estimate rests on."""
    setting = result["setting"]
    return (f"phase noise at {corner}, {result['carrier'] / 1e9:.3f} GHz: band {setting.band}, code {setting.code}, "
            f"pump code {result['pump_code']}, gp {result['gp']:.3f}, ki {result['integral']:.2e}\n{run}\n"
            ".noise and impulse sensitivity on the schematic, BSIM-CMG's default flicker")


def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    budget = result["budget"]
    carrier = result["carrier"]
    inside = (budget.frequencies >= BAND[0]) & (budget.frequencies <= BAND[1])
    frequencies = budget.frequencies[inside]
    figure, axes = plt.subplots(figsize=(6.4, 4.6), dpi=100)
    for name, _, _ in result["table"]:
        axes.semilogx(frequencies, phase_noise_dbc(budget.output[name][inside] + 1e-300, carrier), linewidth=1,
                      label=f"{name} ({budget.jitter[name] * 1e12:.2f} ps)")
    total = sum(budget.output.values())[inside]
    axes.semilogx(frequencies, phase_noise_dbc(total, carrier), "k", linewidth=1.6,
                  label=f"total ({result['jitter_ps']:.2f} ps)")
    louder = sum(result["louder"].output.values())[inside]
    axes.semilogx(frequencies, phase_noise_dbc(louder, carrier), "k--", linewidth=1,
                  label=f"total, flicker x{FLICKER_SCALE} ({result['jitter_flicker10_ps']:.2f} ps)")
    axes.set_ylim(max(phase_noise_dbc(total, carrier).min() - 40, -200), phase_noise_dbc(louder, carrier).max() + 10)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="jitter estimate of the locked loop at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or "")
    parser.add_argument("--gp", type=float, default=None, help="proportional gain; default gamma times --beta")
    parser.add_argument("--beta", type=float, default=0.211, help="pump current over ictl at the pump code")
    parser.add_argument("--integral", type=float, default=None, help="integral coefficient; default from --zeta")
    parser.add_argument("--zeta", type=float, default=2.0, help="damping that sets the integral coefficient")
    parser.add_argument("--pump-code", type=int, default=0)
    parser.add_argument("--kicks", type=int, default=KICKS)
    parser.add_argument("--top-beta", type=float, default=0.303, help="beta of the highest pump code, also reported")
    parser.add_argument("--plot", default="")
    args = parser.parse_args()

    header = ngspice.signoff_header() or ngspice.header(args.corner)
    given = os.environ.get("SIGNOFF_NETLIST")
    netlist = Path(given).read_text() if given else "\n".join(
        (ngspice.ROOT / "spice" / f"{block}.sp").read_text() for block in BLOCKS)
    folder = Path(args.folder) if args.folder else ngspice.ROOT / "build" / "noise" / args.corner

    # without a given gp or integral coefficient, the ring run's gamma sets them
    gp, integral = args.gp, args.integral
    if gp is None or integral is None:
        runner = Runner(header, netlist, folder)
        setting = find_setting(runner)
        ring = ring_sensitivity(runner, setting, args.kicks)
        gp = gp if gp is not None else ring.gamma * args.beta
        integral = integral if integral is not None else (gp / (2 * args.zeta)) ** 2
        result = _finish(runner, setting, ring, gp, integral, args.pump_code)
    else:
        result = estimate(header, netlist, gp, integral, folder=folder, pump_code=args.pump_code, kicks=args.kicks)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    ring, setting, receiver = result["ring"], result["setting"], result["receiver"]
    print(f"jitter estimate at {args.corner} from .noise and impulse sensitivity on the schematic, with BSIM-CMG's "
          "default flicker because the kit's model cards set no noise parameters; ngspice has no periodic noise "
          "analysis")
    print(f"ring at band {setting.band}, code {setting.code}: {result['carrier'] / 1e9:.4f} GHz, "
          f"gamma {ring.gamma:.3f}, ictl {ring.ictl * 1e3:.3f} mA, dac lsb {ring.lsb * 1e9:.1f} nA")
    print(f"impulse sensitivity of ph0 from {ring.kicks.shifts.size} kicks of {KICK_CHARGE * 1e15:.0f} fC: "
          f"mean {ring.sensitivity.mean():.4g} s/C, rms {ring.sensitivity.rms():.4g} s/C, fit residual "
          f"{ring.residual * 1e15:.2f} fs, difference of positive and negative kicks {100 * ring.asymmetry:.1f}% of rms")
    for note in result["notes"]:
        print(note)
    print(f"loop: gp {gp:.4f}, integral coefficient {integral:.3e}, tracking error {result['budget'].sigma_e * 1e12:.3f} ps")
    print(f"reference receiver: {receiver['sigma'] * 1e15:.1f} fs white edge jitter, delay {receiver['delay'] * 1e12:.1f} ps")
    print("| source | jitter (ps rms) | share of variance (%) |")
    print("|---|---|---|")
    for name, value, share in result["table"]:
        print(f"| {name} | {value * 1e12:.3f} | {share:.1f} |")
    if args.gp is None:
        top = ring.gamma * args.top_beta
        other = combine(result["sources"], top, (top / (2 * args.zeta)) ** 2, FREF, DELAY, BAND,
                        ring.gamma * ring.lsb / ring.ictl / FREF)
        print(f"at the highest pump code (beta {args.top_beta}, gp {top:.4f}) the same sources give "
              f"{other.total * 1e12:.3f} ps, of which bias and dac {other.jitter['bias and dac'] * 1e12:.3f} ps")
    print("largest ring flicker sources: " + ", ".join(f"{device} {value:.3g}" for device, value in
                                                        result["ringside"]["ranking"][:4]))
    for name, value, _ in result["table"]:
        print(f"jitter_{label(name)}_ps = {value * 1e12:.4f}")
    print(f"sigma_e_ps = {result['budget'].sigma_e * 1e12:.4f}")
    print(f"noise_frequency_ghz = {result['carrier'] / 1e9:.4f}")
    print(f"jitter_ps = {result['jitter_ps']:.4f}")
    print(f"jitter_flicker10_ps = {result['jitter_flicker10_ps']:.4f}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    if args.plot:
        run = f"python3 -m model.noise --corner {args.corner}, " + (
            f"gp {args.gp} and ki {args.integral} given" if args.gp is not None and args.integral is not None
            else f"the search's band and code, beta {args.beta}, zeta {args.zeta}")
        plot(result, Path(args.plot), plot_title(result, args.corner, run))


def _finish(runner, setting, ring, gp, integral, pump_code, fref=FREF, pulse=PULSE, delay=DELAY):
    sampled_loop(gp, integral, fref, delay)
    ringside = ring_noise(runner, setting, ring, pump_code)
    receiver = receiver_noise(runner)
    sources = sources_from(ring, ringside, receiver, fref, pulse)
    budget = combine(sources, gp, integral, fref, delay, BAND, ring.gamma * ring.lsb / ring.ictl / fref)
    # the kit's cards set no noise parameters, so the same runs are taken again with every 1/f part ten times
    # larger: no simulation, only the spectra rescaled
    louder = combine(sources_from(ring, ringside, receiver, fref, pulse, FLICKER_SCALE), gp, integral, fref, delay,
                     BAND, ring.gamma * ring.lsb / ring.ictl / fref)
    table = [(name, value, 100 * value ** 2 / budget.total ** 2) for name, value in
             sorted(budget.jitter.items(), key=lambda item: -item[1])]
    return {"jitter_ps": budget.total * 1e12, "jitter_flicker10_ps": louder.total * 1e12, "table": table,
            "budget": budget, "louder": louder, "setting": setting, "ring": ring, "ringside": ringside,
            "receiver": receiver, "carrier": 1 / ring.period, "sources": sources, "notes": runner.notes,
            "cpu": dict(runner.cpu), "gp": gp, "integral": integral, "pump_code": pump_code}


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, ModelError, noise_decks.DeckError, measure.MeasurementError, rawfile.RawFileError,
            ngspice.SimulationFailed) as failure:
        print(f"noise estimate stopped: {failure}", file=sys.stderr)
        sys.exit(1)
