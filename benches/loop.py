"""Closed-loop bench: find the lock code on the ring, then run the whole loop from it with a phase error."""

import argparse
import math
import re
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benchlib import measure, ngspice, rawfile

ROOT = ngspice.ROOT
BLOCKS = ["ref_rx", "pfd", "cpump", "bbpd", "idac", "bias", "ring", "phase_buf", "div_buf", "presc23", "swallow"]
TREF = 4e-9
RATIO = 16
SWALLOW = RATIO - 12
TARGET = RATIO / TREF
HOLD_CYCLES = 6
RUN_CYCLES = 64
LOCK_WINDOW = 32
START_ERROR = 60e-12
PHASE_LOAD = "30f"
# a running state of the ring, so that every run starts it the same way; from the operating point
# the ring leaves its symmetric state only by round-off, which differs between decks
RUNNING = ".ic v(ph0)=0.415 v(ph1)=0.356 v(ph2)=0.215 v(ph3)=0.074 v(ph4)=0.015 v(ph5)=0.074 v(ph6)=0.215 v(ph7)=0.356"
BANDS = 16


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


class Loop:
    def __init__(self, folder, corner="tt", behavioural=(), k=-3, pcode=0, step=0.999e-12):
        self.folder = Path(folder)
        self.corner = corner
        self.behavioural = set(behavioural)
        self.k = k
        self.pcode = pcode
        self.step = step
        self.header = ngspice.signoff_header() or ngspice.header(corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or ngspice.corners()[corner]["vdd"])
        # written once, before any of the parallel ring runs reads it
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "blocks.spice").write_text(self.cells())
        shutil.copy(ROOT / "benches" / "loop_parts.sp", self.folder / "loop_parts.sp")

    # netlist of the blocks
    def cells(self):
        """signoff's netlist; by hand, the block files, some of them replaced by behavioural stand-ins."""
        given = os.environ.get("SIGNOFF_NETLIST")
        if given and not self.behavioural:
            return Path(given).read_text()
        folders = {block: "benches/behavioural" if block in self.behavioural else "spice" for block in BLOCKS}
        return "\n".join((ROOT / folder / f"{block}.sp").read_text() for block, folder in folders.items())

    def prelude(self, title):
        # paths relative to the run folder, since ngspice may lower the case of a line
        return "\n".join([f"* {title}", self.header.rstrip(), ".include blocks.spice", ".include loop_parts.sp",
                          # the dynamic nodes of the divider float at DC
                          ".option method=trap rshunt=1e9"])

    # oscillator with its real loads
    def oscillator_lines(self, band, code):
        lines = ["vdda vdda 0 {vdd}",
                 "xbias vdda 0 vdda 0 nbias bias",
                 "xdac vdda 0 nbias vctl irep " + " ".join(f"c{index}" for index in range(10)) + " idac",
                 "xring vdda 0 vctl " + " ".join(f"b{index}" for index in range(4)) + " "
                 + " ".join(f"ph{index}" for index in range(8)) + " ring"]
        for index, level in enumerate(bits(band, 4)):
            lines.append(f"vb{index} b{index} 0 {{{level}*vdd}}")
        for index, level in enumerate(bits(int(code), 10)):
            lines.append(f"vc{index} c{index} 0 {{{level}*vdd}}")
        lines += self.load_lines()
        lines += ["xpre vdda 0 dclk 0 pout presc23",
                  "xcp vdda 0 0 0 0 irep vctl 0 0 0 cpump"]
        return lines

    def load_lines(self):
        lines = []
        for index in range(8):
            lines += [f"xpb{index} vdda 0 ph{index} ph{(index + 4) % 8} out{index} phase_buf",
                      f"cload{index} out{index} 0 {PHASE_LOAD}"]
        # div_buf on (ph0, ph4) and equal dummies on the other pairs
        lines.append("xdb vdda 0 ph0 ph4 dclk div_buf")
        for index in (1, 2, 3):
            lines += [f"xdummy{index} vdda 0 ph{index} ph{index + 4} dummy{index} div_buf",
                      f"cdummy{index} dummy{index} 0 2f"]
        return lines

    def ring_frequency(self, band, code, name):
        stop = 3e-9
        deck = "\n".join([self.prelude(f"ring at band {band} code {code}"), *self.oscillator_lines(band, code), RUNNING,
                           f".tran {self.step} {stop} 0 {self.step}", ".control", "run",
                           f"write {name}.raw v(ph0) v(ph4)", ".endc", ".end"]) + "\n"
        ngspice.run(deck, self.folder, name)
        data = self._raw(name)
        time = data["time"]
        keep = time > 1e-9
        difference = data["v(ph0)"][keep] - data["v(ph4)"][keep]
        return measure.frequency(time[keep], difference, 0.0, skip=1)

    def _raw(self, name):
        return rawfile.read(self.folder / f"{name}.raw")

    def find_lock_code(self):
        """Band nearest the target at mid-code, then the code by interpolation in log f."""

        def measure_all(points):
            with ThreadPoolExecutor(len(points)) as pool:
                found = list(pool.map(lambda point: self.ring_frequency(*point, f"ring_b{point[0]}_c{point[1]}"), points))
            for (band, code), frequency in zip(points, found):
                print(f"ring band {band} code {code}: {frequency / 1e9:.4f} GHz")
            return dict(zip(points, found))

        # log f is smooth in the band code, so four bands place the target
        coarse = measure_all([(band, 512) for band in (0, 5, 10, 15)])
        bands = np.array([band for band, _ in coarse])
        logs = np.log([coarse[band, 512] for band in bands])
        fit = np.polyfit(bands, logs, 2)
        grid = np.arange(BANDS)
        band = int(grid[np.argmin(np.abs(np.polyval(fit, grid) - math.log(TARGET)))])
        fine = measure_all([(band, 256), (band, 512), (band, 768)])
        slope = (math.log(fine[band, 768]) - math.log(fine[band, 256])) / 512
        code = 512 + math.log(TARGET / fine[band, 512]) / slope
        if not 16 <= code <= 1007:
            raise RuntimeError(f"band {band} needs code {code:.0f}, outside the DAC's range")
        return band, code, slope

    # whole loop
    def logic_lines(self, preset):
        build = self.folder / "logic"
        build.mkdir(exist_ok=True)
        image = self.folder / "loop_logic.vvp"
        sources = [ROOT / "benches" / "loop_logic.sv", ROOT / "rtl" / "integral.sv", ROOT / "rtl" / "jitter_meter.sv"]
        parameters = {"PRESET": preset, "K": self.k, "PCODE": self.pcode, "HOLD_CYCLES": HOLD_CYCLES}
        command = ["iverilog", "-g2012", "-o", str(image), "-s", "loop_logic"]
        command += [f"-Ploop_logic.{name}={value}" for name, value in parameters.items()]
        subprocess.run(command + [str(path) for path in sources], check=True)

        # every port of loop_logic in order, buses MSB first; only the controls are bridged
        controls = [f"code{index}" for index in range(9, -1, -1)] + ["pen", "prst"]
        estimator = [f"jcode{index}" for index in range(23, -1, -1)] + [f"var{index}" for index in range(23, -1, -1)]
        outputs = controls + ["fast"] + estimator + ["valid"] + [f"acc{index}" for index in range(21, -1, -1)]
        lines = [
            "vrstn rstn 0 pwl(0 {vdd} 50e-12 {vdd} 60e-12 0 0.5e-9 0 0.51e-9 {vdd})",
            "adigin [clk_log bb rstn] [d_clk d_bb d_rstn] logicin",
            ".model logicin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
            f"alogic [d_clk d_bb d_rstn] [{' '.join('d_' + name for name in outputs)}] logiccore",
            '.model logiccore d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=50e-12',
            ".model logicinvert d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
            f"aout [{' '.join('n_' + name for name in controls)}] [{' '.join('a_' + name for name in controls)}] logicout",
            ".model logicout dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)",
        ]
        lines += [f"ainvert_{name} d_{name} n_{name} logicinvert" for name in controls]
        lines += [f"xdrive_{name} a_{name} {name} vddl 0 loop_driver" for name in controls]
        self.estimator_nodes = ["d_" + name for name in estimator[:24]]
        return lines

    def loop_deck(self, band, preset, delay, stop, title):
        lines = [self.prelude(title), "vddl vddl 0 {vdd}",
                 f"vref refsource 0 pulse(0 {{vdd}} {delay:.6e} 25e-12 25e-12 {TREF / 2 - 25e-12:.6e} {TREF:.6e})",
                 "rref refsource ref_in {200*rscale}",
                 "vdda vdda 0 {vdd}",
                 "xrx vdda 0 ref_in clk_ref clk_log ref_rx",
                 "xpfd vdda 0 clk_ref fb prst up dn pfd",
                 "xbb vdda 0 clk_ref fb bb bbpd",
                 "xcp vdda 0 up dn pen irep vctl " + " ".join(f"pc{index}" for index in range(3)) + " cpump",
                 # the run starts after the bias wait, with the filter settled and its bypass open
                 "xbias vdda 0 vdda 0 nbias bias",
                 "xdac vdda 0 nbias vctl irep " + " ".join(f"code{index}" for index in range(10)) + " idac",
                 "xring vdda 0 vctl " + " ".join(f"b{index}" for index in range(4)) + " "
                 + " ".join(f"ph{index}" for index in range(8)) + " ring"]
        lines += self.load_lines()
        lines += ["xpre vdda 0 dclk mc pout presc23",
                  "xsw vdda 0 pout " + " ".join(f"s{index}" for index in range(3)) + " fb mc swallow"]
        for index, level in enumerate(bits(band, 4)):
            lines.append(f"vb{index} b{index} 0 {{{level}*vdd}}")
        for index, level in enumerate(bits(SWALLOW, 3)):
            lines.append(f"vs{index} s{index} 0 {{{level}*vdd}}")
        for index, level in enumerate(bits(self.pcode, 3)):
            lines.append(f"vpc{index} pc{index} 0 {{{level}*vdd}}")
        lines += self.logic_lines(preset)
        lines += [RUNNING, f".tran {self.step} {stop:.6e} 0 {self.step}", ".control", "run",
                  f"write {title}.raw v(clk_ref) v(fb) v(dclk) v(pen) v(vctl) i(vdda)",
                  "eprint d_valid", "eprint " + " ".join(self.estimator_nodes),
                  "eprint " + " ".join(f"d_acc{index}" for index in range(21, -1, -1)), "eprint d_bb", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run_loop(self, band, preset, delay, stop, name):
        ngspice.run(self.loop_deck(band, preset, delay, stop, name), self.folder, name)
        data = self._raw(name)
        time = data["time"]
        half = self.vdd / 2
        return {
            "time": time,
            "ref": measure.edges(time, data["v(clk_ref)"], half),
            "fb": measure.edges(time, data["v(fb)"], half),
            "clock": measure.edges(time, data["v(dclk)"], half),
            "enable": measure.edges(time, data["v(pen)"], half),
            "supply": data["i(vdda)"],
            "log": (self.folder / f"{name}.log").read_text(errors="replace"),
        }


def event_values(log, first_node):
    """[(time, value)] of the bus whose eprint table starts with first_node, MSB first."""
    for block in log.split("**** Results Data ****")[1:]:
        tokens = block.split("**** Messages ****")[0].split()
        names = tokens[3:]
        count = next((index for index, token in enumerate(names) if re.fullmatch(r"[-+0-9.eE]+", token)), None)
        if count is None or names[0] != first_node:
            continue
        names, cells = names[:count], names[count:]
        width = count + 1
        return [(float(cells[index]), int("".join(cell[0] for cell in cells[index + 1:index + width]), 2))
                for index in range(0, len(cells), width)]
    raise RuntimeError(f"the simulator log holds no event table for {first_node}")


def estimator(log):
    """J of the last window the jitter meter completed, or None before the first."""
    windows = sum(value for _, value in event_values(log, "d_valid"))
    if windows == 0:
        return None
    return event_values(log, "d_jcode23")[-1][1] / 256


def plot(errors, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.plot(np.arange(len(errors)), np.asarray(errors) * 1e12, "o-", markersize=3)
    axes.axhspan(-10, 10, color="0.9")
    axes.set_xlabel("reference cycle after the pump is enabled")
    axes.set_ylabel("phase error (ps)")
    axes.set_title("closed loop on transistors, noiseless")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "loop"))
    parser.add_argument("--behavioural", default="", help="blocks to replace by their behavioural stand-ins")
    parser.add_argument("--k", type=int, default=-6)
    parser.add_argument("--pcode", type=int, default=0)
    parser.add_argument("--cycles", type=int, default=RUN_CYCLES)
    parser.add_argument("--lag", type=float, default=START_ERROR, help="starting phase error, positive when fb lags")
    parser.add_argument("--plot", default="")
    args = parser.parse_args()

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    behavioural = BLOCKS if args.behavioural == "all" else [name for name in args.behavioural.split(",") if name]
    loop = Loop(folder, args.corner, behavioural, args.k, args.pcode)

    band, code, slope = loop.find_lock_code()
    print(f"lock estimate from the ring: band {band}, code {code:.2f}")

    # first pass: pump held off, so the fb edges show the loop's own frequency and phase
    first_delay = 1e-9
    first = loop.run_loop(band, round(code * 4096), first_delay, first_delay + (HOLD_CYCLES + 1.7) * TREF, "hold")
    fb, reference = first["fb"], first["ref"]
    if first["enable"].size == 0:
        raise RuntimeError("the pump enable never rose in the first pass")
    active = int(np.nonzero(reference > first["enable"][0])[0][0])
    settled = fb[(fb > first_delay + TREF) & (fb < first["enable"][0])]
    if settled.size < 3:
        raise RuntimeError("the divider gave too few edges in the first pass")
    counts = measure.counts_between(settled, first["clock"])
    frequency = counts.sum() / (settled[-1] - settled[0])
    correction = math.log(TARGET / frequency) / slope
    print(f"first pass: {frequency / 1e9:.5f} GHz at code {code:.2f}, correction {correction:+.2f} codes")
    code += correction

    # second pass from the corrected code; its fb edges come later by the change of period
    aligned = reference[active]
    predicted = fb[np.argmin(np.abs(fb - aligned))] * frequency / TARGET
    delay = first_delay + predicted - aligned - args.lag
    delay -= TREF * math.floor((delay - 0.7e-9) / TREF)
    stop = delay + (active + args.cycles + 0.5) * TREF
    run = loop.run_loop(band, round(code * 4096), delay, stop, "loop")
    active_time = run["ref"][active]

    pairs = measure.phase_errors(run["ref"], run["fb"])
    after = pairs[pairs[:, 0] >= active_time - 1e-12]
    errors = after[:, 1]
    counts = measure.counts_between(run["fb"], run["clock"])[-len(errors):]
    locked = measure.lock_verdict(errors, counts, RATIO, LOCK_WINDOW)
    settle = measure.settle_cycle(errors)
    static = abs(float(np.mean(errors[-LOCK_WINDOW:])))
    time = run["time"]
    window = time >= run["ref"][-LOCK_WINDOW]
    current = np.trapezoid(run["supply"][window], time[window]) / (time[window][-1] - time[window][0])
    power = abs(current) * loop.vdd
    j_estimate = estimator(run["log"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    plot(errors, folder / "loop_phase_error.png")
    if args.plot:
        shutil.copy(folder / "loop_phase_error.png", args.plot)
    print(f"first error {errors[0] * 1e12:.1f} ps, errors of the last cycles (ps): "
          + " ".join(f"{value * 1e12:.1f}" for value in errors[-8:]))
    print(f"lock_band = {band}")
    print(f"lock_code = {code:.2f}")
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settle_cycles = {settle if settle is not None else -1}")
    print(f"locked = {locked}")
    print(f"static_phase_error_ps = {static * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    if j_estimate is None:
        raise RuntimeError("the jitter meter completed no window in the run")
    print(f"estimator_j = {j_estimate:.4f}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError, ngspice.SimulationFailed, subprocess.CalledProcessError) as failure:
        print(f"loop bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
