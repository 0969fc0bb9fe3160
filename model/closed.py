"""The plant of model/loop.py closed around the logic of model/logic.py, one reference cycle a step."""

from dataclasses import dataclass

import numpy as np

from .logic import ACQUIRE, LOCKED, Logic, Outputs
from .loop import ModelError, Plant

SETTLE_TOLERANCE = 10e-12
SETTLE_HOLD = 32


def first_half_edges(since, advance, edges, active, following):
    """fb edges in the first half of a cycle whose ring phase moved evenly by advance.

    since is the phase since the last fb edge at the cycle's start, active the divider's count
    until its next edge and following the count after it (they differ across a ratio change).
    """
    if edges <= 0:
        return 0
    half = since + advance / 2
    count = 0
    threshold = active
    while count < edges and threshold <= half:
        count += 1
        threshold += following
    return count


def plant_cycle(plant, band, code, pcode, pen, ratio):
    """One cycle of the plant, and how many of its fb edges fall before the middle of the cycle."""
    since, active = plant.since, plant.active
    result = plant.cycle(band, code, pcode, bool(pen), ratio)
    if since is None:
        early = result.fb_edges if result.phase_error > 0 else 0
    else:
        advance = plant.since - since + (active if result.fb_edges > 0 else 0) \
            + max(result.fb_edges - 1, 0) * plant.active
        early = first_half_edges(since, advance, result.fb_edges, active, plant.active)
    return result, early


@dataclass(frozen=True)
class Step:
    """One reference cycle: the logic's outputs in force, and what the plant did with them."""

    cycle: int
    outputs: Outputs
    phase_error: float
    bb: int
    fb_edges: int


class ClosedLoop:
    """Plant and logic, with the fb edges passed to the logic as the RTL's fb counter sees them.

    The logic captures its count of fb edges at the falling edge, half a cycle after the reference
    edge, so each fb edge counts in the window centred on its nearest reference edge. The plant
    gives the edges of a whole cycle, so each cycle's edges are split at its middle by the ring's
    phase.
    """

    def __init__(self, parameters, seed=1, jitter=0.0, drift=0.0, phase_error=0.0, offset=0.0, tables=None,
                 band_bits=None):
        self.parameters = parameters
        band_bits = band_bits or max(parameters.rings).bit_length()
        self.plant = Plant(parameters, seed=seed, phase_error=phase_error, jitter=jitter, drift=drift)
        self.plant.offset = float(offset)
        self.logic = Logic(band_bits, tables)
        self.cycles = 0
        self.fb_total = 0
        self.last = None

    def write(self, address, data):
        self.logic.write(address, data)

    def step(self):
        outputs = self.logic.posedge()
        result, early = plant_cycle(self.plant, outputs.band, outputs.code, outputs.pcode, outputs.pen, outputs.ratio)
        self.logic.negedge(result.bb, self.fb_total + early)
        self.fb_total += result.fb_edges
        self.cycles += 1
        self.last = Step(self.cycles, outputs, result.phase_error, result.bb, result.fb_edges)
        return self.last

    def run(self, cycles):
        """Arrays of the phase error (s), band, code, pump code, k, lock, trim_done and state, a cycle each."""
        if cycles < 0:
            raise ModelError(f"cannot run {cycles} cycles")
        names = ("phase_error", "band", "code", "pcode", "k", "lock", "trim_done", "trim_at_limit", "state", "pen")
        columns = {name: [] for name in names}
        for _ in range(cycles):
            step = self.step()
            columns["phase_error"].append(step.phase_error)
            for name in names[1:]:
                columns[name].append(getattr(step.outputs, name))
        return {name: np.array(values) for name, values in columns.items()}

    def until(self, condition, limit):
        """Cycles until condition(step) holds, or None at the limit."""
        for taken in range(1, limit + 1):
            if condition(self.step()):
                return taken
        return None

    def settle(self, limit, tolerance=SETTLE_TOLERANCE, hold=SETTLE_HOLD):
        """Cycles from now to the first of hold cycles in a row within tolerance, in acquisition or lock.

        None when that does not happen within limit cycles.
        """
        inside = 0
        for taken in range(1, limit + 1):
            step = self.step()
            if step.outputs.state in (ACQUIRE, LOCKED) and abs(step.phase_error) < tolerance:
                inside += 1
                if inside >= hold:
                    return taken - hold + 1
            else:
                inside = 0
        return None
