"""Closed-loop bench: a settle run with the fitted behavioural ring and divider, then phase steps on transistors."""

import argparse
import copy
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benchlib import blocks, measure, ngspice, rawfile
from model.fit import Fit, FitError, RUNNING, STEP, TREF, bits, output_stage, stage_lines
from model.loop import FRACTION_BITS, IntegralPath, ModelError, step_response

ROOT = ngspice.ROOT
RATIO = 16
SWALLOW = RATIO - 12
PCODE = 7
REFERENCE_START = 0.7e-9
LOCK_WINDOW = 32
LOCK_TOLERANCE = 10e-12

SETTLE_OFFSET = -0.005
SETTLE_ERROR = 60e-12
SETTLE_K_START = 2
SETTLE_K = -5
SETTLE_MARGIN = 8
SETTLE_WINDOW_LOG2 = 4
# The gearing stops this many cycles before the settle run ends at the latest, so that the last cycles
# run at one k. The meter's first result comes 74 to 78 cycles after its first 16-cycle window, so
# a settle run of 80 to 100 cycles ends before it and prints no estimator figure.
SETTLE_METER = 24
# The settle run has no transistor ring, and since the bbpd's tail carries its diffusion it runs at
# 2.999 ps at tt and ss. At ff the tail still falls about 0.2 V within one step when fb samples a low
# reference, and the next step fails at any length, so the run there steps at most 1.499 ps. The
# behavioural ring's law does not depend on the step.
SETTLE_STEP = 2.999e-12
SETTLE_STEPS = {"ff": 1.499e-12}

STEP_ERROR = 100e-12
STEP_CYCLES = 10
STEP_KS = range(2, -6, -1)
STEP_MARGIN = 0.02
AGREEMENT = 0.2
# Placement of the settle run's first edge: ref_rx's delay from the source's midpoint, as the
# probe measured it at tt, and the behavioural divider's fb edge, which the first settle runs at tt
# found 8 ps ahead of the phase at which it is placed.
RECEIVER = 10.7e-12
FB_DELAY = -8e-12
PROBE_STOP = 9e-9
PROBE_FIRST = 4.75e-9

FULL_K = -6
FULL_CYCLES = 64
FULL_ERROR = 60e-12

# counter state 100 and prescaler a = b = 1 held through the operating point
DIVIDER_STATE = ".ic v(xsw.q0)={vdd} v(xsw.q1)=0 v(xsw.q2)=0 v(xpre.a)={vdd} v(xpre.b)={vdd}"

# the logic's DAC lines in loop_logic's port order
DAC_GROUPS = ("fine", "unit", "replica")
FINE_BITS = 5
LOGIC_SOURCES = ("benches/loop_logic.sv", "rtl/integral.sv", "rtl/dac_decoder.sv", "rtl/multiplier.sv",
                 "rtl/jitter_meter.sv")

PHASE_LOAD = "30f"
DUMMY_LOAD = "2f"
WORKERS = 2


class BenchError(RuntimeError):
    pass


# measurements
def compared_errors(reference, feedback, first, count):
    """Phase errors at reference edges first to first + count - 1, positive when fb lags."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < first + count:
        raise BenchError(f"the run gave {reference.size} reference edges, fewer than {first + count}")
    pairs = measure.phase_errors(reference[first:first + count], feedback)
    if len(pairs) != count:
        raise BenchError(f"{count - len(pairs)} of {count} compared reference edges have no fb edge within "
                         "half a period")
    return pairs[:, 1]


def edges_around(reference, feedback):
    """fb edges within half a reference period either side of each reference edge."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < 2:
        raise BenchError("counting fb edges needs two reference edges")
    half = float(np.median(np.diff(reference))) / 2
    return np.array([np.count_nonzero((feedback > edge - half) & (feedback <= edge + half)) for edge in reference])


def half_difference(lagging, leading):
    """Half the difference of the lagging and leading runs' errors, which cancels a shared drift."""
    lagging, leading = np.asarray(lagging, dtype=float), np.asarray(leading, dtype=float)
    if lagging.shape != leading.shape or lagging.size < 3:
        raise BenchError("the two step runs must give equal numbers of errors, at least three")
    if not (lagging[0] > 0 > leading[0]):
        raise BenchError(f"the steps start at {lagging[0] * 1e12:.1f} and {leading[0] * 1e12:.1f} ps, not lagging "
                         "and leading")
    return (lagging - leading) / 2


def shrinks(difference):
    """1 when the half difference stays positive and falls in every cycle."""
    difference = np.asarray(difference, dtype=float)
    return int(bool(np.all(difference > 0) and np.all(np.diff(difference) < 0)))


def loop_coefficients(difference, codes):
    """gp and the integral coefficient (s a code) of d(n+1) - d(n) = -gp·d(n) - ki·(c(n) - c(0)).

    codes is the half difference of the two runs' codes in force in each cycle.
    """
    difference = np.asarray(difference, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if difference.shape != codes.shape or difference.size < 3:
        raise BenchError("the response and the codes must be equal in length, at least three cycles")
    moved = codes - codes[0]
    if not np.any(moved[:-1]):
        # a frozen integral path: the coefficient is zero and gp is fitted alone
        (gp,), *_ = np.linalg.lstsq(-difference[:-1, None], np.diff(difference), rcond=None)
        return float(gp), 0.0
    matrix = np.column_stack([-difference[:-1], -moved[:-1]])
    (gp, ki), *_ = np.linalg.lstsq(matrix, np.diff(difference), rcond=None)
    return float(gp), float(ki)


def agreement(measured, modelled):
    """rms difference of two responses as a share of the modelled response's rms, in %."""
    measured, modelled = np.asarray(measured, dtype=float), np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.size == 0:
        raise BenchError("the responses to compare differ in length or are empty")
    scale = math.sqrt(np.mean(modelled ** 2))
    if scale == 0:
        raise BenchError("the modelled response is zero")
    return 100 * math.sqrt(np.mean((measured - modelled) ** 2)) / scale


def event_values(log, first_node):
    """[(time, value)] of the bus whose eprint table starts with first_node, MSB first."""
    for block in log.split("**** Results Data ****")[1:]:
        tokens = block.split("**** Messages ****")[0].split()
        names = tokens[3:]
        count = next((index for index, token in enumerate(names) if re.fullmatch(r"[-+0-9.eE]+", token)), None)
        if count is None or not names or names[0] != first_node:
            continue
        names, cells = names[:count], names[count:]
        width = count + 1
        return [(float(cells[index]), int("".join(cell[0] for cell in cells[index + 1:index + width]), 2))
                for index in range(0, len(cells), width)]
    raise BenchError(f"the simulator log holds no event table for {first_node}")


def value_at(events, time):
    """Value of an event table in force at a time."""
    earlier = [value for when, value in events if when <= time]
    if not earlier:
        raise BenchError(f"no event before {time * 1e9:.3f} ns")
    return earlier[-1]


def plot(errors, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(np.arange(len(errors)), np.asarray(errors) * 1e12, "o-", markersize=3)
    axes.axhspan(-LOCK_TOLERANCE * 1e12, LOCK_TOLERANCE * 1e12, color="0.9")
    axes.set_xlabel("reference cycle after the pump is enabled")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# decks
class Loop:
    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.corner = corner
        self.header = ngspice.signoff_header() or ngspice.header(corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or ngspice.corners()[corner]["vdd"])
        self.fit = Fit(self.folder / "fit", corner, RATIO, PCODE)
        self.netlist = self.fit.netlist
        (self.folder / "blocks.spice").write_text(self.netlist)
        shutil.copy(ROOT / "benches" / "loop_parts.sp", self.folder / "loop_parts.sp")
        shutil.copy(ROOT / "benches" / "behavioural" / "ring_fitted.sp", self.folder / "ring_fitted.sp")
        self.code_bits = self.fit.code_bits
        self.band_bits = self.fit.band_bits
        if self.code_bits != 10:
            raise BenchError(f"the DAC has {self.code_bits} code bits and rtl/integral.sv drives 10")
        self.dac_ports, _ = blocks.subckt(self.netlist, "idac")
        if self.dac_ports[:5] != ["vdd", "vss", "nbias", "vctl", "irep"]:
            raise BenchError(f"idac's ports begin {self.dac_ports[:5]}, not vdd vss nbias vctl irep")
        # the binary first-cut DAC takes the code itself, the steered DAC the decoded lines
        self.binary = "code0" in self.dac_ports
        groups = ("code",) if self.binary else DAC_GROUPS
        self.dac = {group: blocks.bus(self.dac_ports, group) for group in groups}
        self.dac_lines = {line for group in self.dac.values() for line in group}
        if len(self.dac_lines) != len(self.dac_ports) - 5:
            raise BenchError("idac has ports beyond its supplies, outputs and DAC lines")
        self.wired = []
        self.settle_step = SETTLE_STEPS.get(corner, SETTLE_STEP)
        self.period = TREF

    def net(self, *names):
        """Top nets, each given its wire load once."""
        self.wired += [name for name in names if name not in self.wired]
        return names[0] if len(names) == 1 else names

    def prelude(self, title):
        self.wired = []
        return "\n".join([f"* {title}", self.header.rstrip(), ".include blocks.spice", ".include loop_parts.sp",
                          # the dynamic nodes of the divider float at DC
                          ".option klu method=trap rshunt=1e9"])

    def logic(self, name, preset, k, k_start, hold, window_log2=5, meter_after=0):
        """Compiled loop_logic for one run, and its d_cosim, bridge and driver lines."""
        code = (preset >> FRACTION_BITS) & (2 ** self.code_bits - 1)
        rest = self.dac_levels(code)
        image = f"{name}.vvp"
        parameters = {"PRESET": preset, "K": k, "K_START": k_start, "FINE_BITS": FINE_BITS, "PCODE": PCODE,
                      "HOLD_CYCLES": hold, "WINDOW_LOG2": window_log2, "SEGMENT_LOG2": window_log2,
                      "METER_AFTER": meter_after, "FLIP": self.code_flip(preset)}
        if not self.binary:
            for group in DAC_GROUPS:
                parameters[f"FLIP_{group.upper()}"] = sum(rest[line] << index
                                                          for index, line in enumerate(self.dac[group]))
        command = ["iverilog", "-g2012", "-o", str(self.folder / image), "-s", "loop_logic"]
        command += [f"-Ploop_logic.{key}={value}" for key, value in parameters.items()]
        command += [str(ROOT / path) for path in LOGIC_SOURCES]
        subprocess.run(command, check=True)

        # d_cosim takes each bus MSB first, in the module's port order
        units = 2 ** (self.code_bits - FINE_BITS) - 1
        decoded = [f"fine{index}" for index in range(FINE_BITS - 1, -1, -1)] \
            + [f"unit{index}" for index in range(units - 1, -1, -1)] \
            + [f"replica{index}" for index in range(self.code_bits - FINE_BITS - 1, -1, -1)]
        codes = [f"code{index}" for index in range(self.code_bits - 1, -1, -1)]
        controls = (codes if self.binary else decoded) + ["pen", "prst"]
        outputs = codes + decoded + ["pen", "prst", "fast"] + [f"jcode{index}" for index in range(23, -1, -1)] \
            + [f"var{index}" for index in range(23, -1, -1)] + ["valid"] + [f"acc{index}" for index in range(21, -1, -1)]
        # a control whose analog level at rest must be high is bridged without the digital inverter,
        # since loop_driver inverts once more
        rest_high = {line for line, level in rest.items() if level} | {"prst"}
        lines = [
            "vrstn rstn 0 pwl(0 {vdd} 50e-12 {vdd} 60e-12 0 0.5e-9 0 0.51e-9 {vdd})",
            "adigin [clk_log bb rstn] [d_clk d_bb d_rstn] logicin",
            ".model logicin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
            f"alogic [d_clk d_bb d_rstn] [{' '.join('d_' + output for output in outputs)}] logiccore",
            f'.model logiccore d_cosim simulation="ivlng" sim_args=["{image}"] delay=50e-12',
            ".model logicinvert d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
            ".model logicout dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)",
        ]
        for control in controls:
            source = f"d_{control}"
            if control not in rest_high:
                lines.append(f"ainvert_{control} d_{control} n_{control} logicinvert")
                source = f"n_{control}"
            lines += [f"abridge_{control} [{source}] [{self.net('a_' + control)}] logicout",
                      f"xdrive_{control} a_{control} {self.net(control)} vddl 0 loop_driver"]
        self.net("clk_log", "bb", "rstn")
        return lines

    def code_flip(self, preset):
        """loop_logic's FLIP: the preset code's bits where the code itself is bridged to the DAC."""
        return (preset >> FRACTION_BITS) & (2 ** self.code_bits - 1) if self.binary else 0

    def dac_levels(self, code):
        """{line: 0 or 1} of the DAC's lines at a code."""
        if self.binary:
            return {line: (code >> index) & 1 for index, line in enumerate(self.dac["code"])}
        levels = blocks.dac_lines(self.dac_ports, code)
        return {port: int(level == "vdd") for port, level in levels.items()}

    def common(self, delay, single=False):
        """Reference, detectors, pump, bias and DAC, every one of them transistors."""
        width, period = (1.0, 2.0) if single else (self.period / 2 - 25e-12, self.period)
        dac = " ".join(self.net(port) for port in self.dac_ports[5:])
        lines = ["vddl vddl 0 {vdd}", "vdda vdda 0 {vdd}",
                 f"vref refsource 0 pulse(0 {{vdd}} {delay:.6e} 25e-12 25e-12 {width:.6e} {period:.6e})",
                 "rref refsource ref_in {200*rscale}",
                 "xrx vdda 0 ref_in clk_ref clk_log ref_rx",
                 "xpfd vdda 0 clk_ref fb prst up dn pfd",
                 "xbb vdda 0 clk_ref fb bb bbpd",
                 "xcp vdda 0 up dn pen irep vctl pc0 pc1 pc2 cpump",
                 # the run starts after the bias wait, with the filter settled and its bypass open
                 "xbias vdda 0 vdda 0 nbias bias",
                 f"xdac vdda 0 nbias vctl irep {dac} idac"]
        lines += [f"vpc{index} pc{index} 0 {{{level}*vdd}}" for index, level in enumerate(bits(PCODE, 3))]
        self.net("ref_in", "clk_ref", "clk_log", "fb", "prst", "up", "dn", "bb", "pen", "irep", "vctl", "nbias",
                 "pc0", "pc1", "pc2")
        return lines

    def transistor_lines(self, band):
        phases = [f"ph{index}" for index in range(8)]
        lines = [f"xring vdda 0 vctl {' '.join(self.net(*[f'b{index}' for index in range(self.band_bits)]))} "
                 f"{' '.join(self.net(*phases))} ring"]
        lines += [f"vb{index} b{index} 0 {{{level}*vdd}}" for index, level in enumerate(bits(band, self.band_bits))]
        for index in range(8):
            lines += [f"xpb{index} vdda 0 ph{index} ph{(index + 4) % 8} {self.net(f'out{index}')} phase_buf",
                      f"cload{index} out{index} 0 {PHASE_LOAD}"]
        lines.append(f"xdb vdda 0 ph0 ph4 {self.net('dclk')} div_buf")
        for index in (1, 2, 3):
            lines += [f"xdummy{index} vdda 0 ph{index} ph{index + 4} {self.net(f'dummy{index}')} div_buf",
                      f"cdummy{index} dummy{index} 0 {DUMMY_LOAD}"]
        lines += [f"xpre vdda 0 dclk {self.net('mc')} {self.net('pout')} presc23",
                  f"xsw vdda 0 pout {' '.join(self.net('s0', 's1', 's2'))} fb mc swallow"]
        lines += [f"vs{index} s{index} 0 {{{level}*vdd}}" for index, level in enumerate(bits(SWALLOW, 3))]
        return lines

    def behavioural_lines(self, fitted, ratio, start):
        law = fitted.parameters.law(fitted.band)
        a, b, c = law.coefficients
        stage, vdd, vss = output_stage(self.netlist)
        lines = fitted.front_end.lines("vdda", "vctl", self.net("ringsource"), self.net("ringrail"))
        lines += [f"rrail ringrail 0 {fitted.rail_resistance:.6e}",
                  f"xfit vdda ringsource 0 {self.net('fbdrive')} ring_fitted current={law.current:.9e} law_a={a:.12e} "
                  f"law_b={b:.12e} law_c={c:.12e} ratio={ratio} start={start:.12f} swing={{vdd}}"]
        lines += stage_lines(stage, vdd, vss, "vdda", "0", "fbdrive", "fb")
        return lines

    def finish(self, lines, stop, name, vectors, events, step=STEP):
        lines += [f"cw_{net} {net} 0 {{0.15f*wscale}}" for net in self.wired]
        lines += [".control", f"save {' '.join(vectors)}", f"tran {STEP} {stop:.6e} 0 {step}",
                  f"write {name}.raw {' '.join(vectors)}"]
        lines += [f"eprint {' '.join(group)}" for group in events]
        lines += ["rusage totiter", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def events(self):
        return [["d_valid"], [f"d_jcode{index}" for index in range(23, -1, -1)],
                [f"d_acc{index}" for index in range(21, -1, -1)],
                [f"d_code{index}" for index in range(self.code_bits - 1, -1, -1)]]

    def settle_deck(self, fitted, ratio, preset, delay, start, cycles, name):
        lines = [self.prelude(f"settle run at {self.corner}, behavioural ring and divider"), ".include ring_fitted.sp"]
        lines += self.common(delay)
        lines += self.behavioural_lines(fitted, ratio, start)
        lines += self.logic(name, preset, SETTLE_K, SETTLE_K_START, 1, SETTLE_WINDOW_LOG2, cycles - SETTLE_METER)
        stop = delay + (cycles + 1.5) * TREF
        return self.finish(lines, stop, name, ["v(clk_ref)", "v(fb)"], self.events(), self.settle_step)

    def transistor_deck(self, band, preset, k, hold, delay, stop, name, single=False):
        lines = [self.prelude(f"{name} at {self.corner}, every block on transistors")]
        lines += self.common(delay, single)
        lines += self.transistor_lines(band)
        lines += self.logic(name, preset, k, k, hold)
        # The TSPC nodes of the divider hold no DC level. At 105 C their leakage matches the 1 Gohm
        # shunt, they sit near mid-supply, and the prescaler and counter loop then has no operating
        # point, so the counter's state is held through it as the ring's running state is.
        lines += [RUNNING, DIVIDER_STATE]
        return self.finish(lines, stop, name, ["v(clk_ref)", "v(fb)", "v(dclk)", "i(vdda)"], self.events())

    def run(self, deck, name):
        log = ngspice.run(deck, self.folder, name)
        data = rawfile.read(self.folder / f"{name}.raw")
        time = data["time"]
        half = self.vdd / 2
        result = {"time": time, "log": log, "ref": measure.edges(time, data["v(clk_ref)"], half),
                  "fb": measure.edges(time, data["v(fb)"], half)}
        if "v(dclk)" in data:
            result["clock"] = measure.edges(time, data["v(dclk)"], half)
        if "i(vdda)" in data:
            result["supply"] = -data["i(vdda)"]
        return result


def model_code(parameters, band, frequency):
    """Fractional code at which the model's ring runs at a frequency."""
    codes = np.arange(parameters.first_code, parameters.last_code + 1)
    logs = np.log([parameters.frequency(band, code) for code in codes])
    if not logs[0] <= math.log(frequency) <= logs[-1]:
        raise BenchError(f"{frequency / 1e9:.4f} GHz lies outside the fitted codes")
    return float(np.interp(math.log(frequency), logs, codes))


def model_frequency(parameters, band, code):
    """The model's ring frequency at a fractional code, interpolated in ln f."""
    low = min(math.floor(code), parameters.last_code - 1)
    share = code - low
    return parameters.frequency(band, low) ** (1 - share) * parameters.frequency(band, low + 1) ** share


def settle_start(parameters, band, preset, delay, receiver, fb_delay, error, ratio):
    """Phase of the behavioural divider at time 0 that puts fb error late at the first compared edge."""
    logic = IntegralPath(preset, SETTLE_K, SETTLE_K_START, 1, parameters.code_bits)
    reference = [delay + receiver + TREF * index for index in range(2)]
    code_before = logic.code
    code_first = logic.posedge()
    code_second = logic.posedge()
    cycles = (reference[0] * parameters.frequency(band, code_before)
              + TREF * parameters.frequency(band, code_first)
              + (error - fb_delay) * parameters.frequency(band, code_second)) / ratio
    return math.ceil(cycles) - cycles


def choose_step_k(parameters, band, preset, ratio):
    """Largest k whose modelled half difference, with a pump 20% stronger, shrinks every cycle and keeps a margin."""
    stronger = copy.deepcopy(parameters)
    stronger.pump = {code: (up * (1 + AGREEMENT), down * (1 + AGREEMENT)) for code, (up, down) in parameters.pump.items()}
    for k in STEP_KS:
        responses = [step_response(stronger, band, preset, k, STEP_CYCLES + 1, sign * STEP_ERROR, pcode=PCODE,
                                   ratio=ratio) for sign in (1, -1)]
        difference = (responses[0]["errors"] - responses[1]["errors"]) / 2
        if shrinks(difference) and difference.min() > STEP_MARGIN * STEP_ERROR:
            return k
    raise BenchError("no integral step keeps the modelled step response from overshooting")


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def probe(loop, fitted, preset, name="probe"):
    """Whole transistor deck with the pump held off: fb edges, the divider's count and the ring's frequency."""
    # The reference rises once and stays high. At ff an fb edge that sampled a low reference stopped
    # the probe with "timestep too small" in the bbpd, and with the pump off fb does not depend on it.
    deck = loop.transistor_deck(fitted.band, preset, 0, 1000, REFERENCE_START, PROBE_STOP, name, single=True)
    run = loop.run(deck, name)
    fb, clock = run["fb"], run["clock"]
    if fb.size < 3 or fb[-1] < PROBE_FIRST:
        raise BenchError(f"the probe gave {fb.size} fb edges in {PROBE_STOP * 1e9:g} ns")
    # the divider starts from its operating point, so its first period is partial
    counts = measure.counts_between(fb, clock)[1:]
    if np.any(counts != RATIO):
        raise BenchError(f"the divider counted {counts.tolist()} ring cycles between fb edges, not {RATIO}")
    steady = clock[clock > fb[0]]
    frequency = (steady.size - 1) / (steady[-1] - steady[0])
    receiver = run["ref"][0] - (REFERENCE_START + 12.5e-12)
    return {"fb": fb, "ratio": int(counts[0]), "frequency": frequency, "receiver": receiver,
            "code": preset / 2 ** FRACTION_BITS}


def settle_cycles(parameters, band, preset, ratio):
    """Cycles of the settle run: the model's settling from the same start, 32 held and a margin."""
    cycles = 160
    model = step_response(parameters, band, preset, SETTLE_K, cycles, SETTLE_ERROR, k_start=SETTLE_K_START,
                          pcode=PCODE, ratio=ratio, meter_after=cycles - SETTLE_METER)
    settled = measure.settle_cycle(model["errors"], LOCK_TOLERANCE)
    if settled is None or settled > cycles - LOCK_WINDOW - SETTLE_MARGIN:
        raise BenchError(f"the model does not settle within {cycles - LOCK_WINDOW - SETTLE_MARGIN} cycles")
    return settled + LOCK_WINDOW + SETTLE_MARGIN


def settle(loop, fitted, ratio, receiver, cycles=None):
    parameters, band = fitted.parameters, fitted.band
    target = ratio / TREF
    preset_code = model_code(parameters, band, target * (1 + SETTLE_OFFSET))
    preset = round(preset_code * 2 ** FRACTION_BITS)
    cycles = cycles or settle_cycles(parameters, band, preset, ratio)
    start = settle_start(parameters, band, preset, REFERENCE_START, receiver, FB_DELAY, SETTLE_ERROR, ratio)
    name = "settle"
    run = loop.run(loop.settle_deck(fitted, ratio, preset, REFERENCE_START, start, cycles, name), name)
    errors = compared_errors(run["ref"], run["fb"], 1, cycles)
    counts = edges_around(run["ref"][1:cycles + 1], run["fb"])
    locked = int(measure.lock_verdict(errors, counts, 1, LOCK_WINDOW, LOCK_TOLERANCE))
    accumulator = event_values(run["log"], "d_acc21")
    valid = sum(value for _, value in event_values(run["log"], "d_valid"))
    j_estimate = event_values(run["log"], "d_jcode23")[-1][1] / 256 if valid else None
    model = step_response(parameters, band, preset, SETTLE_K, cycles, errors[0], k_start=SETTLE_K_START, pcode=PCODE,
                          ratio=ratio, meter_after=cycles - SETTLE_METER)
    return {"errors": errors, "locked": locked, "static": abs(float(np.mean(errors[-LOCK_WINDOW:]))),
            "final": accumulator[-1][1], "preset": preset, "j": j_estimate, "model": model["errors"],
            "settle": measure.settle_cycle(errors, LOCK_TOLERANCE)}


def step_runs(loop, fitted, probed, preset, k):
    """The lagging and leading runs, in parallel, from the probe's fb edges scaled to the preset's frequency."""
    parameters, band = fitted.parameters, fitted.band
    scale = model_frequency(parameters, band, probed["code"]) / model_frequency(parameters, band,
                                                                                preset / 2 ** FRACTION_BITS)
    edges = probed["fb"] * scale
    anchor = edges[edges > PROBE_FIRST][0]
    runs = {}

    def one(sign):
        name = "lagging" if sign > 0 else "leading"
        first = anchor - sign * STEP_ERROR
        delay = first - loop.period - probed["receiver"] - 12.5e-12
        stop = first + (STEP_CYCLES + 0.5) * loop.period
        deck = loop.transistor_deck(band, preset, k, 1, delay, stop, name)
        return name, loop.run(deck, name)

    with ThreadPoolExecutor(WORKERS) as pool:
        for name, run in pool.map(one, (1, -1)):
            runs[name] = run
    return runs


def step_figures(loop, fitted, runs, preset, k, ratio):
    parameters, band = fitted.parameters, fitted.band
    cycles = STEP_CYCLES + 1
    errors, codes, counts = {}, {}, {}
    for name, run in runs.items():
        errors[name] = compared_errors(run["ref"], run["fb"], 1, cycles)
        table = event_values(run["log"], f"d_code{loop.code_bits - 1}")
        flip = loop.code_flip(preset)
        codes[name] = np.array([value_at(table, edge + 0.5 * loop.period) ^ flip
                                for edge in run["ref"][1:cycles + 1]])
        fb = run["fb"][(run["fb"] > run["ref"][1] - loop.period / 2) & (run["fb"] < run["ref"][cycles] + loop.period / 2)]
        counts[name] = measure.counts_between(fb, run["clock"])
    difference = half_difference(errors["lagging"], errors["leading"])
    moved = (codes["lagging"] - codes["leading"]) / 2

    model = {name: step_response(parameters, band, preset, k, cycles, errors[name][0], pcode=PCODE, ratio=ratio)
             for name in ("lagging", "leading")}
    model_difference = half_difference(model["lagging"]["errors"], model["leading"]["errors"])
    model_moved = (model["lagging"]["code"] - model["leading"]["code"]) / 2

    gp, ki = loop_coefficients(difference, moved)
    model_gp, model_ki = loop_coefficients(model_difference, model_moved)
    window = {}
    for name, run in runs.items():
        time = run["time"]
        inside = (time >= run["ref"][1]) & (time <= run["ref"][cycles - 1])
        window[name] = np.trapezoid(run["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return {"difference": difference, "model_difference": model_difference, "gp": gp, "ki": ki,
            "model_gp": model_gp, "model_ki": model_ki, "counts": counts, "errors": errors,
            "shrinks": shrinks(difference), "power": loop.vdd * float(np.mean(list(window.values()))),
            "agreement": agreement(difference, model_difference)}


def two_run(loop, args):
    start = cpu()
    fitted = loop.fit.run()
    parameters, band = fitted.parameters, fitted.band
    command = f"python3 -m benches.loop --corner {loop.corner}"
    parameters.generated = command
    parameters.save(loop.folder / "parameters.json", command)
    code = fitted.lock_code
    up, down = parameters.betas(PCODE)
    print(f"fit: band {band}, predicted lock code {code:.2f}, gamma {parameters.gamma(band, round(code)):.3f}, "
          f"ceq {parameters.ceq(round(code)):.0f}, beta up {up:.4f} dn {down:.4f}")
    fit_cpu = cpu() - start

    start = cpu()
    settled = settle(loop, fitted, RATIO, RECEIVER, args.cycles)
    settle_cpu = cpu() - start
    errors = settled["errors"]
    plot(errors, loop.folder / "loop_settle.png",
         f"settle run at {loop.corner}, behavioural ring and divider")
    print(f"settle: preset code {settled['preset'] / 4096:.2f}, first error {errors[0] * 1e12:.1f} ps, "
          f"settled after {settled['settle']} cycles, final code {settled['final'] / 4096:.3f}")
    print("settle: errors of the last cycles (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors[-8:]))
    model_settle = measure.settle_cycle(settled["model"], LOCK_TOLERANCE)
    print(f"settle: the model settles after {model_settle} cycles from the same start")
    print(f"settle: locked {settled['locked']}, static phase error {settled['static'] * 1e12:.3f} ps")
    if settled["j"] is None:
        print("settle: the jitter meter completed no window before the run ended, so estimator_j is not printed")

    # probe at the predicted lock code, pump held off
    start = cpu()
    probed = probe(loop, fitted, round(code * 2 ** FRACTION_BITS))
    ratio = probed["ratio"]
    print(f"probe: divider counts {ratio}, ring at {probed['frequency'] / 1e9:.5f} GHz on transistors against "
          f"{model_frequency(parameters, band, probed['code']) / 1e9:.5f} GHz in the model at code {code:.2f}")
    probe_cpu = cpu() - start

    start = cpu()
    k = choose_step_k(parameters, band, settled["final"], ratio)
    runs = step_runs(loop, fitted, probed, settled["final"], k)
    figures = step_figures(loop, fitted, runs, settled["final"], k, ratio)
    step_cpu = cpu() - start
    print(f"transistors: steps of ±{STEP_ERROR * 1e12:.0f} ps at k = {k}, half difference (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in figures["difference"]))
    print("transistors: model's half difference (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in figures["model_difference"]))
    print(f"transistors: gp {figures['gp']:.4f} against {figures['model_gp']:.4f} in the model, integral "
          f"coefficient {figures['ki'] * 1e12:.4f} against {figures['model_ki'] * 1e12:.4f} ps a code")
    counted = {name: sorted(set(counts.tolist())) for name, counts in figures["counts"].items()}
    print(f"transistors: ring cycles between fb edges {counted}")

    settle_locked = settled["locked"]
    counts_right = all(np.all(counts == ratio) and counts.size >= STEP_CYCLES for counts in figures["counts"].values())
    within = (abs(figures["gp"] / figures["model_gp"] - 1) <= AGREEMENT
              and abs(figures["ki"] / figures["model_ki"] - 1) <= AGREEMENT)
    transistors_locked = int(counts_right and figures["shrinks"] and within)
    print(f"settle run locked {settle_locked}; transistor runs: counts {int(counts_right)}, correction shrinks "
          f"{figures['shrinks']}, coefficients within 20% {int(within)}")
    print("the settle run makes static_phase_error_ps (and estimator_j when the meter completes a window), the "
          "transistor runs power_mw and "
          "agreement_pct, and locked needs both")
    print("the runs are noiseless, so estimator_j shows the deterministic limit cycle of the bang-bang path, "
          "not random jitter")
    print(f"cpu split (minutes): fit {fit_cpu / 60:.2f}, probe {probe_cpu / 60:.2f}, settle {settle_cpu / 60:.2f}, "
          f"transistor runs {step_cpu / 60:.2f}")
    print(f"locked = {int(settle_locked and transistors_locked)}")
    print(f"static_phase_error_ps = {settled['static'] * 1e12:.3f}")
    if settled["j"] is not None:
        print(f"estimator_j = {settled['j']:.4f}")
    print(f"power_mw = {figures['power'] * 1e3:.3f}")
    print(f"agreement_pct = {figures['agreement']:.2f}")


def full(loop, args):
    """Old all-transistor loop: lock code from the fit and the probe, then a long run from a 60 ps lag."""
    fitted = loop.fit.run()
    parameters, band = fitted.parameters, fitted.band
    code = fitted.lock_code
    probed = probe(loop, fitted, round(code * 2 ** FRACTION_BITS))
    ratio = probed["ratio"]
    code += math.log(ratio / TREF / probed["frequency"]) / math.log(
        parameters.frequency(band, round(code) + 1) / parameters.frequency(band, round(code)))
    preset = round(code * 2 ** FRACTION_BITS)
    print(f"full: lock code {code:.2f} after the probe at {probed['frequency'] / 1e9:.5f} GHz")
    anchor = probed["fb"][probed["fb"] > PROBE_FIRST][0]
    first = anchor - FULL_ERROR
    delay = first - TREF - probed["receiver"] - 12.5e-12
    stop = first + (args.cycles + 0.5) * TREF
    name = "full"
    run = loop.run(loop.transistor_deck(band, preset, FULL_K, 1, delay, stop, name), name)
    errors = compared_errors(run["ref"], run["fb"], 1, args.cycles)
    fb = run["fb"][(run["fb"] > run["ref"][1] - TREF / 2)]
    counts = measure.counts_between(fb, run["clock"])[:args.cycles - 1]
    locked = measure.lock_verdict(errors, counts, ratio, LOCK_WINDOW, LOCK_TOLERANCE)
    time = run["time"]
    inside = time >= run["ref"][args.cycles - LOCK_WINDOW]
    power = loop.vdd * np.trapezoid(run["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    plot(errors, loop.folder / "loop_full_phase_error.png", f"whole loop on transistors at {loop.corner}")
    print(f"full: first error {errors[0] * 1e12:.1f} ps, settled after {measure.settle_cycle(errors)} cycles")
    print("full: errors of the last cycles (ps): " + " ".join(f"{value * 1e12:.1f}" for value in errors[-8:]))
    print("the full run makes every figure below, with every block on transistors")
    print(f"locked = {locked}")
    print(f"static_phase_error_ps = {abs(float(np.mean(errors[-LOCK_WINDOW:]))) * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")


def carry(loop, args):
    """Phase steps on transistors with the lock code on a carry of the DAC, the reference moved to suit."""
    start = cpu()
    fitted = loop.fit.run()
    parameters, band = fitted.parameters, fitted.band
    if not parameters.first_code < args.carry <= parameters.last_code:
        raise BenchError(f"code {args.carry} lies outside the fitted codes {parameters.first_code} to "
                         f"{parameters.last_code}")
    # half an LSB below the carry, so the sigma-delta toggles across it in every cycle
    preset = round((args.carry - 0.5) * 2 ** FRACTION_BITS)
    probed = probe(loop, fitted, preset)
    ratio = probed["ratio"]
    loop.period = ratio / probed["frequency"]
    parameters = copy.deepcopy(parameters)
    parameters.tref = loop.period
    print(f"carry: band {band}, code {args.carry - 0.5:.1f}, ring at {probed['frequency'] / 1e9:.5f} GHz on "
          f"transistors, reference period {loop.period * 1e9:.6f} ns ({(loop.period / TREF - 1) * 100:+.3f}%)")
    fitted.parameters = parameters
    k = choose_step_k(parameters, band, preset, ratio)
    runs = step_runs(loop, fitted, probed, preset, k)
    figures = step_figures(loop, fitted, runs, preset, k, ratio)
    print(f"carry: steps of ±{STEP_ERROR * 1e12:.0f} ps at k = {k}, half difference (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in figures["difference"]))
    print("carry: model's half difference (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in figures["model_difference"]))
    print(f"carry: gp {figures['gp']:.4f} against {figures['model_gp']:.4f} in the model, integral coefficient "
          f"{figures['ki'] * 1e12:.4f} against {figures['model_ki'] * 1e12:.4f} ps a code")
    counts_right = all(np.all(counts == ratio) for counts in figures["counts"].values())
    within = (abs(figures["gp"] / figures["model_gp"] - 1) <= AGREEMENT
              and abs(figures["ki"] / figures["model_ki"] - 1) <= AGREEMENT)
    print(f"carry: counts {int(counts_right)}, correction shrinks {figures['shrinks']}, coefficients within 20% "
          f"{int(within)}, agreement {figures['agreement']:.2f}%, {(cpu() - start) / 60:.2f} CPU minutes")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "loop"))
    parser.add_argument("--full", action="store_true", help="the whole loop on transistors, one long run")
    parser.add_argument("--cycles", type=int, default=None, help="reference cycles of the settle or full run")
    parser.add_argument("--carry", type=int, default=None,
                        help="phase steps on transistors with the lock code half an LSB below this code")
    args = parser.parse_args()
    if args.full:
        args.cycles = args.cycles or FULL_CYCLES

    loop = Loop(args.folder, args.corner)
    (full if args.full else carry if args.carry is not None else two_run)(loop, args)
    print(f"cpu_minutes = {cpu() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, ModelError, measure.MeasurementError, ngspice.SimulationFailed,
            rawfile.RawFileError, subprocess.CalledProcessError) as failure:
        print(f"loop bench stopped: {failure}", file=sys.stderr)
        print(f"cpu_minutes = {cpu() / 60:.2f}")
        sys.exit(1)
