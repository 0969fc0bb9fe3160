"""Model bench: fit the blocks at the corner, then run the model with the logic for the loop's rows."""

import argparse
import importlib
import json
import math
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benchlib import measure, ngspice, rawfile

from . import dac, transfer
from .closed import SETTLE_HOLD, SETTLE_TOLERANCE, ClosedLoop
from .fit import CornerFit, FitError, dac_figures, search_band
from .logic import RATIO, STATES, LogicError
from .loop import ModelError, Parameters
from .phy import file_digest

ROOT = ngspice.ROOT
REFERENCE = 250e6
TREF = 1 / REFERENCE
RATIOS = range(12, 17)
PUMP_CODES = range(8)

# ring-side period jitter a cycle, the trim tables' design point, until model/noise.py gives the sources
PERIOD_JITTER = 0.77e-12
RAMP_KELVIN_PER_SECOND = 1e4
TARGETS = 32
TARGET_RATIO = 16
START_SPREAD = 2e-9

LOCK_LIMIT = 4000
TRIM_LIMIT = 12000
SIGMA_CYCLES = 8192
COLD_LIMIT = 2500
RELOCK_LIMIT = 2500


class NoiseEstimateMissing(RuntimeError):
    pass


def microseconds(cycles):
    return cycles * TREF * 1e6


def jitter_estimate(folder, parameters, setting, spent=None):
    """The estimate of model/noise.py, which runs its own .noise and ISF decks: a dict with jitter_ps,
    jitter_flicker10_ps and the budgets behind them."""
    name = f"{__package__}.noise"
    try:
        noise = importlib.import_module(name)
    except ModuleNotFoundError as missing:
        if missing.name != name:
            raise
        raise NoiseEstimateMissing("model/noise.py is not in this tree, so there is no jitter estimate") from None
    if not hasattr(noise, "trimmed_estimate"):
        raise NoiseEstimateMissing("model/noise.py has no trimmed_estimate(folder, parameters, setting)")
    try:
        return noise.trimmed_estimate(folder, parameters, setting, spent)
    except (noise.NoiseError, noise.noise_decks.DeckError) as failure:
        raise ModelError(f"the noise estimate stopped: {failure}") from None


@dataclass
class TrimRun:
    ratio: int
    lock: int | None
    trim: int | None
    band: int
    code: float
    k: int
    pcode: int
    at_limit: int
    sigma: float
    estimate: float
    held: bool


def trim_run(parameters, ratio, seed, jitter=PERIOD_JITTER, ramp=RAMP_KELVIN_PER_SECOND, tables=None):
    """Cold start at a ratio, lock, the first trim, then SIGMA_CYCLES at the trimmed setting under the ramp."""
    start = np.random.default_rng(seed).uniform(-START_SPREAD, START_SPREAD)
    loop = ClosedLoop(parameters, seed=seed, jitter=jitter, phase_error=start, tables=tables)
    if ramp:
        loop.plant.temperature_ramp(ramp)
    if ratio != loop.logic.registers.ratio:
        loop.write(RATIO, ratio)
    lock = loop.until(lambda step: step.outputs.lock, LOCK_LIMIT)
    trim = loop.until(lambda step: step.outputs.trim_done, TRIM_LIMIT) if lock else None
    record = loop.run(SIGMA_CYCLES)
    errors = record["phase_error"]
    final = loop.last.outputs
    return TrimRun(ratio=ratio, lock=lock, trim=trim, band=final.band, code=float(np.mean(record["code"])),
                   k=final.k, pcode=final.pcode, at_limit=final.trim_at_limit, sigma=float(np.std(errors)),
                   estimate=loop.logic.sigma, held=bool(np.all(record["lock"])))


def loop_response(parameters, run, pcode):
    """Bandwidth (Hz) and peaking (dB) at a pump code, with the run's band, code, k and sigma_e."""
    code = int(round(run.code))
    lagging, leading = parameters.gp(run.band, code, pcode)
    ki = transfer.integral_coefficient(run.k, parameters.gamma(run.band, code), parameters.effective_ceq(run.code),
                                       run.sigma, parameters.tref)
    return transfer.response((lagging + leading) / 2, ki, 1 / parameters.tref)


def largest_step_response(parameters, run, pcode, step):
    """Bandwidth (Hz) and peaking (dB) with the run's k and sigma_e, the loop sitting on a step of the DAC.

    gp and gamma are those of the step's band and code, and Ceq is Ictl there over the step's current.
    """
    lagging, leading = parameters.gp(step.band, step.code, pcode)
    ceq = parameters.current(step.code) / step.current
    ki = transfer.integral_coefficient(run.k, parameters.gamma(step.band, step.code), ceq, run.sigma,
                                       parameters.tref)
    return transfer.response((lagging + leading) / 2, ki, 1 / parameters.tref)


@dataclass
class DacSteps:
    ratio: int
    reach: dac.Reach
    lock: dac.Step
    largest: dac.Step


def dac_steps(parameters, runs):
    """Per run: the lock code's reach, the effective step beside the lock code and the largest in reach."""
    tables = dac.seed_tables(parameters)
    found = []
    for run in runs:
        reach = dac.lock_reach(parameters, run.ratio)
        steps = reach.steps(parameters.first_code, parameters.last_code)
        largest = dac.largest_step(tables, parameters.kicks, parameters.tref, steps, parameters.code_bits)
        found.append(DacSteps(run.ratio, reach, dac.lock_step(parameters, run.code), largest))
    return found


def print_dac(parameters, runs, steps):
    """What the DAC's steps rest on, and per ratio the reach, the step beside the lock code and the largest."""
    for note in parameters.notes:
        print(f"dac: {note}")
    tables = dac.seed_tables(parameters)
    seeds = sorted(tables)
    source = (f"the cell currents of seeds {seeds[0]} to {seeds[-1]}" if parameters.cells
              else "the nominal table alone (seed 0)")
    worst = dac.step_error(tables, parameters.kicks, parameters.tref, parameters.code_bits)
    print(f"dac steps from {source}: worst deviation of an effective step from one LSB {worst.value:.3f} at code "
          f"{worst.code} to {worst.code + 1}, seed {worst.seed} (the dac bench's step_error_lsb, no row of this bench)")
    if parameters.kicks:
        band, code = runs[-1].band, int(round(runs[-1].code))
        scale = parameters.gamma(band, code) / parameters.current(code) * 1e12
        print(f"dac kicks up/down in ps of phase at band {band}, code {code} (ratio {runs[-1].ratio}): "
              + ", ".join(f"{kind} {up * scale:+.4f}/{down * scale:+.4f}" for kind, (up, down)
                          in parameters.kicks.items()))
    for note in steps[0].reach.notes:
        print(f"dac: {note}")
    for found in steps:
        low, high = found.reach.drift
        bands = ", ".join(f"band {band} codes {first:.1f} to {last:.1f}" for band, (first, last)
                          in sorted(found.reach.bands.items()))
        largest = found.largest
        print(f"ratio {found.ratio}: temperature and supply move the ring {math.expm1(low) * 100:+.2f} to "
              f"{math.expm1(high) * 100:+.2f}%, so the lock code can reach {bands}; effective step beside the "
              f"lock code {found.lock.value:.3f} LSB (code {found.lock.code} to {found.lock.code + 1}), largest "
              f"in reach {largest.value:.3f} LSB at code {largest.code} to {largest.code + 1}, seed {largest.seed}, "
              f"band {largest.band}")


def target_offsets(parameters, band, count=TARGETS):
    """Relative ring offsets that move the target evenly through one band step, faster each time."""
    faster = band - 1 if band > 0 else band + 1
    step = abs(math.log(parameters.frequency(faster, 512) / parameters.frequency(band, 512)))
    return [math.expm1(step * (index + 0.5) / count) for index in range(count)]


def cold_start(parameters, offset, seed, jitter=PERIOD_JITTER, tables=None):
    """Cycles from reset release to the first of 32 cycles within 10 ps, or None."""
    start = np.random.default_rng(seed).uniform(-START_SPREAD, START_SPREAD)
    loop = ClosedLoop(parameters, seed=seed, jitter=jitter, phase_error=start, offset=offset, tables=tables)
    if TARGET_RATIO != loop.logic.registers.ratio:
        loop.write(RATIO, TARGET_RATIO)
    return loop.settle(COLD_LIMIT), loop.last.outputs


def relock(parameters, old, new, seed, jitter=PERIOD_JITTER, tables=None):
    """Cycles from the write of a new ratio to the first of 32 cycles within 10 ps, once locked at the old one.

    None when the loop does not lock at the old ratio or does not settle at the new one.
    """
    start = np.random.default_rng(seed).uniform(-START_SPREAD, START_SPREAD)
    loop = ClosedLoop(parameters, seed=seed, jitter=jitter, phase_error=start, tables=tables)
    if old != loop.logic.registers.ratio:
        loop.write(RATIO, old)
    if loop.until(lambda step: step.outputs.lock and step.outputs.ratio == old, LOCK_LIMIT) is None:
        return None, "no lock at the old ratio"
    loop.write(RATIO, new)
    settled = loop.settle(RELOCK_LIMIT)
    return settled, None if settled is not None else f"not settled within {RELOCK_LIMIT} cycles"


def fit(corner, folder):
    result = CornerFit(folder, corner).fit_corner()
    parameters, extras = result.parameters, result.extras
    band, lock = extras["search_band"], extras["lock_code"]
    print(f"fit at {corner}: {len(parameters.rings)} bands at mid-code, "
          + " ".join(f"{value / 1e9:.3f}" for value in extras["mid_code_hz"]) + " GHz")
    if lock is None:
        print(f"fit: ratio {TARGET_RATIO} lies outside band {band}, the band the search picks at mid-code")
    else:
        values = dac_figures(parameters, band, lock)
        print(f"fit: ratio {TARGET_RATIO} in band {band} at code {lock:.1f}, gamma {values['gamma']:.3f}, "
              f"Ceq {values['ceq']:.0f}, DAC span {values['span'] * 100:.1f}% of Ictl at mid-code")
    print("fit: beta up and dn by pump code " + ", ".join(f"{up:.4f}/{down:.4f}" for up, down in
                                                           parameters.pump.values()))
    print(f"fit: bb offset from the pfd's balance {parameters.bb_offset * 1e12:.3f} ps, pfd minimum pulse "
          f"{extras['pfd_min_pulse'] * 1e12:.1f} ps, drift {parameters.drift_per_kelvin * 100:.4f} % a kelvin and "
          f"{parameters.drift_per_volt * 100:.2f} % a volt")
    print("fit: cpu seconds " + ", ".join(f"{stage} {seconds}" for stage, seconds in extras["cpu_seconds"].items()))
    if "tightened" in parameters.runs:
        print(f"fit: {parameters.runs['tightened']}")
    return parameters, extras


class Clock:
    """Python's own CPU and wall time, which cpu_minutes (ngspice children alone) leaves out."""

    def __init__(self):
        self.cpu = 0.0
        self.wall = 0.0

    def __enter__(self):
        self.started = (time.process_time(), time.perf_counter())
        return self

    def __exit__(self, *failure):
        self.cpu += time.process_time() - self.started[0]
        self.wall += time.perf_counter() - self.started[1]


def report(parameters, folder, seed=1, wire_load_run=False, spent=None, noise_plot=None, noise_record=None):
    """Model runs and the noise estimate.

    A run at doubled wire loads feeds only the rows bandwidth_w2 and jitter_w2, so it prints bw_mhz and
    the jitter figures alone and leaves out the cold starts and relocks. noise_plot is a path and the run's
    name for the phase noise plot of the estimate, noise_record the path of the jitter record and that of
    the parameter file the model ran on.
    """
    corner = parameters.corner
    spent = {} if spent is None else spent
    clock = Clock()
    print(f"model runs at {corner}: the sampled loop with the logic of model/logic.py, ring-side period jitter "
          f"{PERIOD_JITTER * 1e12:.2f} ps a cycle, no detector-side noise")

    print(f"trim and peaking runs: a ramp of {RAMP_KELVIN_PER_SECOND / 1e3:.0f} C a millisecond from reset, "
          f"sigma_e over {SIGMA_CYCLES} cycles after trim_done")
    with clock:
        runs = [trim_run(parameters, ratio, seed + ratio) for ratio in RATIOS]
    for run in runs:
        limit = "set" if run.at_limit else "clear"
        print(f"ratio {run.ratio}: lock flag after {run.lock} cycles, trim_done {run.trim} cycles later, band "
              f"{run.band} code {run.code:.1f}, trimmed k {run.k} pump code {run.pcode}, trim_at_limit {limit}, "
              f"sigma_e {run.sigma * 1e12:.3f} ps in the model and {run.estimate * 1e12:.3f} ps self-measured, "
              f"lock {'held' if run.held else 'lost'}")
    if not wire_load_run:
        for run in runs:
            if run.lock is None or run.trim is None:
                print(f"ratio {run.ratio}: no trim within the run, so trim_us is the run's length")
                print(f"trim_us = {microseconds(LOCK_LIMIT + TRIM_LIMIT):.2f}")
            else:
                print(f"trim_us = {microseconds(run.trim):.2f}")
    steps = dac_steps(parameters, runs)
    print_dac(parameters, runs, steps)
    for run, found in zip(runs, steps):
        largest = found.largest
        for pcode in PUMP_CODES:
            print(f"ratio {run.ratio}, pump code {pcode}, k {run.k}, sigma_e {run.sigma * 1e12:.3f} ps, beside the "
                  f"lock code ({found.lock.value:.3f} LSB)")
            print_response(*loop_response(parameters, run, pcode), wire_load_run)
            print(f"ratio {run.ratio}, pump code {pcode}, k {run.k}, sigma_e {run.sigma * 1e12:.3f} ps, on the largest "
                  f"step in reach ({largest.value:.3f} LSB at code {largest.code}, seed {largest.seed}, band "
                  f"{largest.band})")
            print_response(*largest_step_response(parameters, run, pcode, largest), wire_load_run)

    if wire_load_run:
        print("wire loads off the corner's own: cold start and relock are not run, their rows being judged at the "
              "corner's own loads")
    else:
        with clock:
            cold_starts(parameters, seed)
            relocks(parameters, seed)

    top = runs[-1]
    try:
        estimate = jitter_estimate(folder, parameters, {"band": top.band, "code": top.code, "k": top.k,
                                                        "pcode": top.pcode, "sigma": top.sigma}, spent)
    except NoiseEstimateMissing as missing:
        print(f"jitter_ps is not printed: {missing}", file=sys.stderr)
        print(f"jitter_ps is not printed: {missing}")
    else:
        print(f"jitter at {TARGET_RATIO * REFERENCE / 1e9:.1f} GHz from model/noise.py at the trimmed setting of ratio "
              f"{TARGET_RATIO}, an estimate with BSIM-CMG's default flicker, because the kit's model cards set no "
              "noise parameters")
        print(f"jitter_ps = {estimate['jitter_ps']:.3f}")
        print("the same estimate with every device's flicker noise ten times larger, from the same runs (no row)")
        print(f"jitter_flicker10_ps = {estimate['jitter_flicker10_ps']:.3f}")
        if noise_plot:
            path, run = noise_plot
            noise = importlib.import_module(f"{__package__}.noise")
            title = noise.plot_title(estimate, corner, f"{run}, trimmed run at ratio {TARGET_RATIO} (k {top.k}, "
                                                       f"σe {top.sigma * 1e12:.2f} ps)")
            noise.plot(estimate, Path(path), title)
            print(f"phase noise drawn in {path}")
        if noise_record:
            path, source = noise_record
            Path(path).write_text(jitter_record(path, source, corner, estimate, top))
            print(f"jitter record written to {path}")
    return clock


def print_response(bandwidth, peaking, wire_load_run):
    print(f"bw_mhz = {bandwidth / 1e6:.3f}")
    if not wire_load_run:
        print(f"peaking_db = {peaking:.3f}")


def jitter_record(path, source, corner, estimate, run):
    """The jitter record that model/phy.py prints beside a parameter file, tied to that file by its digest."""
    body = {"generated": f"generated by `python3 -m model.bench --corner {corner} --parameters {source} "
                         f"--noise-record {path}`, do not edit",
            "corner": corner, "parameters": str(source), "parameters_sha256": file_digest(source),
            "setting": {"ratio": run.ratio, "band": run.band, "code": run.code, "k": run.k, "pcode": run.pcode,
                        "sigma_s": run.sigma},
            "gp": estimate["gp"], "ki": estimate["integral"], "carrier_hz": estimate["carrier"],
            "tracking_error_s": estimate["budget"].sigma_e,
            "jitter_ps": estimate["jitter_ps"], "jitter_flicker10_ps": estimate["jitter_flicker10_ps"],
            "sources_ps": {name: value * 1e12 for name, value in estimate["budget"].jitter.items()},
            "sources_flicker10_ps": {name: value * 1e12 for name, value in estimate["louder"].jitter.items()}}
    return json.dumps(body, indent=1) + "\n"


def cold_starts(parameters, seed):
    band = search_band([parameters.frequency(each, 512) for each in sorted(parameters.rings)],
                       TARGET_RATIO * REFERENCE)
    offsets = target_offsets(parameters, band)
    print(f"cold starts at ratio {TARGET_RATIO}: {len(offsets)} target positions through one band step "
          f"(ring faster by {offsets[0] * 100:.2f} to {offsets[-1] * 100:.2f}%), within "
          f"{SETTLE_TOLERANCE * 1e12:.0f} ps for {SETTLE_HOLD} cycles")
    for index, offset in enumerate(offsets):
        settled, outputs = cold_start(parameters, offset, seed + 100 + index)
        if settled is None:
            print(f"target {index}: ring +{offset * 100:.2f}%, not settled within {COLD_LIMIT} cycles "
                  f"(state {STATES[outputs.state]}, band {outputs.band}, code {outputs.code}), printed as the "
                  "run's length")
            print(f"coldstart_us = {microseconds(COLD_LIMIT):.3f}")
        else:
            print(f"target {index}: ring +{offset * 100:.2f}%, band {outputs.band}, code {outputs.code}")
            print(f"coldstart_us = {microseconds(settled):.3f}")


def relocks(parameters, seed):
    print("relock: every ordered pair of ratios, each from a cold start locked at the first ratio")
    for index, (old, new) in enumerate((old, new) for old in RATIOS for new in RATIOS if old != new):
        settled, reason = relock(parameters, old, new, seed + 200 + index)
        if settled is None:
            print(f"ratio {old} to {new}: {reason}, printed as the run's length")
            print(f"relock_us = {microseconds(RELOCK_LIMIT):.3f}")
        else:
            print(f"ratio {old} to {new}")
            print(f"relock_us = {microseconds(settled):.3f}")


def cpu_split(fitted, noise, clock):
    """One line of ngspice CPU minutes by part, and Python's own time in the model runs."""
    kicks = noise.get("kicks", 0.0)
    decks = {name: seconds for name, seconds in noise.items() if name != "kicks"}
    parts = [f"fit {name} {seconds / 60:.2f}" for name, seconds in fitted.items()]
    parts += [f"noise decks {sum(decks.values()) / 60:.2f} ("
              + ", ".join(f"{name} {seconds / 60:.2f}" for name, seconds in decks.items()) + ")",
              f"impulse-sensitivity kicks {kicks / 60:.2f}",
              f"model loop runs 0 (no ngspice; Python {clock.cpu / 60:.2f} CPU and {clock.wall / 60:.2f} wall minutes, "
              "not in cpu_minutes)"]
    print("cpu split (minutes): " + ", ".join(parts))


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--parameters", help="run the model on a parameter file instead of fitting the blocks")
    parser.add_argument("--noise-plot", help="draw the phase noise of the jitter estimate into this file")
    parser.add_argument("--noise-record", help="write the jitter figures for model/phy.py into this file (needs "
                                               "--parameters)")
    args = parser.parse_args()
    if args.noise_record and not args.parameters:
        parser.error("--noise-record ties its figures to a parameter file, so it needs --parameters")
    folder = Path(args.folder or ROOT / "build" / "model" / args.corner)

    if args.parameters:
        parameters = Parameters.load(args.parameters)
        print(f"no fit: the model runs on {args.parameters} ({parameters.generated})")
        fitted, wscale = {}, float(os.environ.get("SIGNOFF_WSCALE") or own_wscale(args.corner))
    else:
        parameters, extras = fit(args.corner, folder / "fit")
        fitted, wscale = extras["cpu_seconds"], extras["wscale"]
    wire_load_run = not math.isclose(wscale, own_wscale(args.corner))
    if wire_load_run:
        print(f"wire loads at {wscale:g} times the corner's own: this run prints the figures of bandwidth_w2 and "
              "jitter_w2 alone")
    noise = {}
    run = f"model bench on {args.parameters}" if args.parameters else f"model bench with its own fit at {args.corner}"
    clock = report(parameters, folder, wire_load_run=wire_load_run, spent=noise,
                   noise_plot=(args.noise_plot, run) if args.noise_plot else None,
                   noise_record=(args.noise_record, args.parameters) if args.noise_record else None)
    cpu_split(fitted, noise, clock)
    print(f"cpu_minutes = {cpu() / 60:.2f}")


def own_wscale(corner):
    return float(ngspice.corners()[corner].get("params", {}).get("wscale", 1.0))


if __name__ == "__main__":
    try:
        main()
    except (FitError, ModelError, LogicError, measure.MeasurementError, ngspice.SimulationFailed,
            rawfile.RawFileError) as failure:
        print(f"model bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
