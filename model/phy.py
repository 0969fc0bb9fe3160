"""The loop model for the PHY's daily runs: committed corner parameters, no simulator.

    from nelqa import phy                 # from model import phy in the repository

    loop = phy.Loop("tt", seed=3)
    trace = loop.run(4000)                # cold start, lock and the first trim
    print(trace.lock_cycle(), trace.phase_error[-1], trace.code[-1])
    loop.write(phy.RATIO, 12)             # a ratio change, as the PHY would write it
    again = phy.Loop.resume(loop.state(), seed=4).run(2000)

Run as a command it starts the loop cold at tt, prints the lock and trim figures and draws the
lock transient.
"""

import argparse
import copy
import hashlib
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import transfer
from .closed import SETTLE_HOLD, SETTLE_TOLERANCE, ClosedLoop
from .logic import CONTROL, K, OVERRIDE, PCODE, RATIO, STATES, STATUS, LogicError, TrimTables
from .loop import ModelError, Parameters

PACKAGE = Path(__file__).resolve().parent
CORNER_FOLDER = PACKAGE / "corners"
# a link to rtl/trim_tables.svh in the repository, and a copy of it in an installed package
TRIM_TABLES = PACKAGE / "trim_tables.svh"
PERIOD_JITTER = 0.77e-12

__all__ = ["CONTROL", "K", "OVERRIDE", "PCODE", "RATIO", "STATUS", "Corner", "Loop", "Trace", "load"]


class StaleRecord(ModelError):
    pass


@dataclass(frozen=True)
class Corner:
    parameters: Parameters
    fitted: dict
    path: Path

    @property
    def band_bits(self):
        return int(self.fitted.get("band_bits", max(self.parameters.rings).bit_length()))

    @property
    def noise_path(self):
        return self.path.with_name(f"{self.path.stem}_noise.json")

    def jitter(self):
        """The model bench's jitter record of this parameter file, or None when there is none.

        A record made from another version of the parameter file raises StaleRecord, a garbled one
        ModelError.
        """
        if not self.noise_path.is_file():
            return None
        try:
            record = json.loads(self.noise_path.read_text())
            digest, figures = record["parameters_sha256"], (record["jitter_ps"], record["jitter_flicker10_ps"])
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ModelError(f"{self.noise_path} lacks or garbles {error}") from None
        if digest != file_digest(self.path):
            raise StaleRecord(f"{self.noise_path.name} was made from another version of {self.path.name}")
        if not all(isinstance(value, (int, float)) and value > 0 for value in figures):
            raise ModelError(f"{self.noise_path}: the jitter figures are not positive numbers")
        return record


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def load(corner="tt"):
    """A corner's committed parameters, by name (tt, ss, ff) or by the path of a parameter file."""
    path = Path(corner)
    if path.suffix != ".json":
        path = CORNER_FOLDER / f"{corner}.json"
    parameters = Parameters.load(path)
    try:
        fitted = json.loads(path.read_text()).get("fitted", {})
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(fitted, dict):
        raise ModelError(f"{path}: 'fitted' is not a table")
    return Corner(parameters, fitted, path)


@dataclass(frozen=True)
class Trace:
    """One entry a reference cycle: phase error at the reference edge (s, positive when fb lags), and the
    logic's outputs in force over the cycle."""

    phase_error: np.ndarray
    band: np.ndarray
    code: np.ndarray
    pcode: np.ndarray
    k: np.ndarray
    lock: np.ndarray
    trim_done: np.ndarray
    trim_at_limit: np.ndarray
    state: np.ndarray
    pen: np.ndarray
    first_cycle: int
    tref: float

    def time(self):
        return (self.first_cycle + np.arange(self.phase_error.size)) * self.tref

    def first(self, flag):
        """Cycle (counted from reset) at which a flag is first set, or None."""
        found = np.nonzero(getattr(self, flag))[0]
        return None if found.size == 0 else self.first_cycle + int(found[0])

    def lock_cycle(self):
        return self.first("lock")

    def settle_cycle(self, tolerance=SETTLE_TOLERANCE, hold=SETTLE_HOLD):
        """First cycle of hold cycles in a row within tolerance while the loop acquires or holds lock."""
        inside = (np.abs(self.phase_error) < tolerance) & np.isin(self.state, (3, 4))
        run = 0
        for index, value in enumerate(inside):
            run = run + 1 if value else 0
            if run == hold:
                return self.first_cycle + index - hold + 1
        return None


class Loop:
    """Plant and logic of one corner, advanced a reference cycle at a time.

    jitter is the ring-side period jitter a cycle (s), ramp a temperature ramp (kelvin a second)
    through the ring's measured drift, offset a relative shift of the ring's frequency, and
    phase_error the error at the first reference edge.
    """

    def __init__(self, corner="tt", seed=1, jitter=PERIOD_JITTER, ramp=0.0, offset=0.0, phase_error=0.0):
        self.corner = corner if isinstance(corner, Corner) else load(corner)
        self.closed = ClosedLoop(self.corner.parameters, seed=seed, jitter=jitter, phase_error=phase_error,
                                 offset=offset, tables=TrimTables.load(TRIM_TABLES), band_bits=self.corner.band_bits)
        if ramp:
            self.closed.plant.temperature_ramp(ramp)

    @property
    def cycles(self):
        return self.closed.cycles

    @property
    def sigma_estimate(self):
        """The logic's latest self-measured sigma_e (s)."""
        return self.closed.logic.sigma

    def write(self, address, data):
        """Register write through the logic's port, taken at the next rising edge."""
        self.closed.write(address, data)

    def run(self, cycles):
        first = self.closed.cycles + 1
        columns = self.closed.run(cycles)
        return Trace(first_cycle=first, tref=self.corner.parameters.tref, **columns)

    def state(self):
        """A copy of the whole loop, to start other runs from."""
        return copy.deepcopy(self)

    @classmethod
    def resume(cls, state, seed=None):
        """A loop from a saved state, with a fresh noise seed if one is given."""
        loop = copy.deepcopy(state)
        if seed is not None:
            loop.closed.plant.random = np.random.default_rng(seed)
        return loop

    def response(self, cycles=4096):
        """Bandwidth (Hz) and peaking (dB) at the setting in force, sigma_e from the next cycles."""
        trace = self.run(cycles)
        parameters = self.corner.parameters
        outputs = self.closed.last.outputs
        mean = float(np.mean(trace.code))
        code = int(round(mean))
        lagging, leading = parameters.gp(outputs.band, code, outputs.pcode)
        sigma = float(np.std(trace.phase_error))
        ki = transfer.integral_coefficient(outputs.k, parameters.gamma(outputs.band, code),
                                           parameters.effective_ceq(mean), sigma, parameters.tref)
        return (*transfer.response((lagging + leading) / 2, ki, 1 / parameters.tref), sigma)


def plot(trace, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = trace.time() * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(time, np.clip(trace.phase_error * 1e12, -200, 200), linewidth=0.6)
    top.axhspan(-SETTLE_TOLERANCE * 1e12, SETTLE_TOLERANCE * 1e12, color="0.85")
    top.set_ylabel("phase error (ps)")
    top.set_title(title, fontsize=9)
    bottom.plot(time, trace.code, linewidth=0.8, label="DAC code")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time from reset release (µs)")
    for flag, style in (("lock", "--"), ("trim_done", ":")):
        cycle = trace.first(flag)
        if cycle is not None:
            for axes in (top, bottom):
                axes.axvline(cycle * trace.tref * 1e6, color="0.4", linestyle=style, linewidth=0.8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def shown(path):
    path = Path(path)
    return path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path


def main(argv=None):
    parser = argparse.ArgumentParser(description="cold start of the loop model at a corner, from its committed "
                                                 "parameters")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cycles", type=int, default=4000)
    parser.add_argument("--plot", type=Path, default=Path("build") / "model" / "lock_transient.png")
    args = parser.parse_args(argv)

    loop = Loop(args.corner, seed=args.seed, phase_error=1e-9)
    trace = loop.run(args.cycles)
    parameters = loop.corner.parameters
    outputs = loop.closed.last.outputs
    lock, trim, settled = trace.lock_cycle(), trace.first("trim_done"), trace.settle_cycle()
    print(f"model at {args.corner} from {shown(loop.corner.path)}, seed {args.seed}, period jitter "
          f"{PERIOD_JITTER * 1e12:.2f} ps a cycle")
    if lock is None:
        print(f"no lock within {args.cycles} cycles (state {STATES[outputs.state]})")
        return 1
    print(f"within 10 ps after {settled * parameters.tref * 1e6:.2f} µs, lock flag after "
          f"{lock * parameters.tref * 1e6:.2f} µs, band {outputs.band}, code {outputs.code}")
    if trim is None:
        print(f"trim not done within {args.cycles} cycles")
    else:
        print(f"trim done {(trim - lock) * parameters.tref * 1e6:.2f} µs after lock: pump code {outputs.pcode}, "
              f"k {outputs.k}, trim_at_limit {'set' if outputs.trim_at_limit else 'clear'}")
    bandwidth, peaking, sigma = loop.response()
    print(f"bandwidth {bandwidth / 1e6:.2f} MHz, peaking {peaking:.2f} dB at that setting; sigma_e "
          f"{sigma * 1e12:.3f} ps in the model, {loop.sigma_estimate * 1e12:.3f} ps self-measured")
    try:
        record = loop.corner.jitter()
    except StaleRecord as stale:
        record = None
        print(f"integrated jitter: not printed, because {stale} (make noise writes a new record)")
    else:
        if record is None:
            print(f"integrated jitter: no estimate recorded for this parameter file ({shown(loop.corner.noise_path)} "
                  "is written by make noise)")
    if record is not None:
        setting = record["setting"]
        print(f"integrated jitter estimate {record['jitter_ps']:.3f} ps, 10 kHz to 100 MHz, from "
              f"{shown(loop.corner.noise_path)}: .noise and impulse sensitivity on the schematic at the model bench's "
              f"trimmed setting of ratio 16 (band {setting['band']}, code {setting['code']:.0f}, pump code "
              f"{setting['pcode']}, k {setting['k']}), with BSIM-CMG's default flicker because the kit's model cards "
              f"set no noise parameters; {record['jitter_flicker10_ps']:.3f} ps with every device's flicker x10")
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    plot(trace, args.plot, f"cold start at {args.corner} to lock and the first trim, ratio 16, seed {args.seed}\n"
                           f"model with the logic on {shown(loop.corner.path)} (python3 -m model.phy)")
    print(f"lock transient drawn in {args.plot}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, LogicError) as failure:
        print(f"model stopped: {failure}", file=sys.stderr)
        sys.exit(1)
