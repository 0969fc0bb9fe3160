"""Steps of the segmented DAC with its kicks folded in, and the codes that the lock code can reach.

A step is the change from a code to the next, in LSB of its own table (the table's span over its
codes less one). The sigma-delta toggles between the codes either side of the accumulator, at most
once each way a cycle, so at a fraction x of a code the DAC's charge adds (q_up + q_down)·min(x, 1 - x)
a cycle. The integral path therefore sees the effective step s + Q below half a code and s - Q above,
with Q = (q_up + q_down)/(Tref·LSB) for the kind of change between the two codes.
"""

import math
from dataclasses import dataclass

import numpy as np

from .loop import KICK_KINDS, ModelError, change_kind

TEMPERATURES = (-20.0, 105.0)
SUPPLIES = (0.665, 0.735)
# the search counts fb over 64 cycles and compares with 66, and the count reads one either side of the truth
COUNT_TRIP = (65 / 64, 66 / 64)


@dataclass(frozen=True)
class Step:
    """An effective step in LSB from code to code + 1, its current (A), and where it was found."""

    value: float
    code: int
    seed: int
    current: float
    band: int | None = None


@dataclass(frozen=True)
class Reach:
    """Fractional lock codes by band, and the range of ln f that temperature and supply move the ring by."""

    bands: dict
    drift: tuple
    notes: tuple = ()

    def steps(self, first, last):
        """{band: [codes]} of the steps from each code to the next that the lock code's sigma-delta toggles."""
        found = {}
        for band, (low, high) in sorted(self.bands.items()):
            start = min(max(int(math.floor(low)), first), last - 1)
            stop = min(max(int(math.floor(high)), first), last - 1)
            found[band] = list(range(start, stop + 1))
        return found


def static_steps(table):
    """Steps of a table in LSB of its own mean step, and that LSB (A)."""
    try:
        table = np.asarray(table, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("a DAC table must be a list of currents") from None
    if table.ndim != 1 or table.size < 2 or not np.all(np.isfinite(table)):
        raise ModelError("a DAC table needs at least two finite currents")
    lsb = (table[-1] - table[0]) / (table.size - 1)
    if not lsb > 0:
        raise ModelError("the DAC table does not rise from its first code to its last")
    return np.diff(table) / lsb, float(lsb)


def kick_steps(kicks, lsb, tref, count, first_code=0, code_bits=10):
    """Q of the change from each of count codes to the next, in LSB; zero without kicks."""
    if not (lsb > 0 and tref > 0):
        raise ModelError(f"LSB {lsb} and Tref {tref} must be positive")
    if kicks is None:
        return np.zeros(count)
    sums = {kind: sum(kicks[kind]) / (tref * lsb) for kind in KICK_KINDS}
    return np.array([sums[change_kind(code, code + 1, code_bits)] for code in range(first_code, first_code + count)])


def effective_steps(table, kicks, tref, first_code=0, code_bits=10):
    """(s + Q, s - Q) from each code of the table to the next, in LSB, and the table's LSB (A)."""
    steps, lsb = static_steps(table)
    extra = kick_steps(kicks, lsb, tref, steps.size, first_code, code_bits)
    return steps + extra, steps - extra, lsb


def seed_tables(parameters):
    """{seed: Ictl at every code}: each measured seed's cells summed, or the nominal table as seed 0."""
    full = 2 ** parameters.code_bits
    if parameters.cells:
        tables = {seed: cells.table() for seed, cells in sorted(parameters.cells.items())}
        if any(table.size != full for table in tables.values()):
            raise ModelError(f"the cell currents do not give {full} codes")
        return tables
    if parameters.first_code != 0 or len(parameters.ictl) != full:
        raise ModelError(f"the DAC's steps need its table at every code, not {len(parameters.ictl)} codes from "
                         f"{parameters.first_code}")
    return {0: np.asarray(parameters.ictl, dtype=float)}


def step_error(tables, kicks, tref, code_bits=10):
    """The worst deviation from one LSB of s ± Q over every code and seed, as a Step (value the deviation)."""
    if not tables:
        raise ModelError("no DAC table to take steps from")
    worst = None
    for seed, table in sorted(tables.items()):
        above, below, lsb = effective_steps(table, kicks, tref, code_bits=code_bits)
        deviation = np.maximum(np.abs(above - 1), np.abs(below - 1))
        code = int(np.argmax(deviation))
        if worst is None or deviation[code] > worst.value:
            worst = Step(float(deviation[code]), code, seed, float(deviation[code] * lsb))
    return worst


def largest_step(tables, kicks, tref, steps, code_bits=10):
    """The largest effective step s + |Q| among steps ({band: [codes]}) over every seed's table.

    The first of equal steps is kept, taking seeds, bands and codes in ascending order.
    """
    if not tables:
        raise ModelError("no DAC table to take steps from")
    if not any(steps.values()):
        raise ModelError("the lock code's reach holds no step of the DAC")
    worst = None
    for seed, table in sorted(tables.items()):
        above, below, lsb = effective_steps(table, kicks, tref, code_bits=code_bits)
        largest = np.maximum(above, below)
        for band, codes in sorted(steps.items()):
            for code in codes:
                if not 0 <= code < largest.size:
                    raise ModelError(f"step {code} to {code + 1} lies outside the DAC table")
                if worst is None or largest[code] > worst.value:
                    worst = Step(float(largest[code]), code, seed, float(largest[code] * lsb), band)
    return worst


def lock_step(parameters, code):
    """The effective step (LSB of the nominal table) beside a fractional lock code, as Parameters.effective_ceq sees it."""
    nearest = int(round(code))
    _, lsb = static_steps(parameters.ictl)
    current = parameters.current(nearest) / parameters.effective_ceq(code)
    return Step(current / lsb, int(math.floor(code)), 0, current)


def drift_range(parameters, temperatures=TEMPERATURES, supplies=SUPPLIES):
    """Lowest and highest shift of ln f from the corner's conditions to the corners of the ranges, and notes.

    The ring's drift law is linear: drift_per_kelvin times the change of temperature plus
    drift_per_volt times the change of supply, at a fixed band and code.
    """
    if parameters.drift_per_kelvin is None:
        raise ModelError(f"the ring's drift against temperature was not measured at {parameters.corner}")
    if parameters.temperature is None or parameters.vdd is None:
        raise ModelError(f"the parameters of {parameters.corner} do not say the corner's temperature and supply")
    notes = []
    per_volt = parameters.drift_per_volt
    if per_volt is None:
        per_volt = 0.0
        notes.append("the ring's drift against supply was not measured, so the reach follows temperature alone")
    shifts = [parameters.drift_per_kelvin * (temperature - parameters.temperature)
              + per_volt * (supply - parameters.vdd) for temperature in temperatures for supply in supplies]
    return (min(shifts + [0.0]), max(shifts + [0.0])), tuple(notes)


def lock_reach(parameters, ratio=None, temperatures=TEMPERATURES, supplies=SUPPLIES, trip=COUNT_TRIP):
    """The fractional codes that the lock code of a ratio can occupy, by band.

    Temperature and supply move the ring's frequency at a fixed code by a factor exp(D), with D
    between the drift range's ends, so the lock code sits where the band's frequency at the
    corner's own conditions is the target times exp(-D). The search can keep any band that it
    keeps for such a frequency with the count's trip anywhere from 65/64 to 66/64, and in that band
    the lock code can then take every such D. Codes beyond the DAC's ends are held at the ends.
    """
    target = (ratio or parameters.ratio) / parameters.tref
    (low, high), notes = drift_range(parameters, temperatures, supplies)
    slowest, fastest = target * math.exp(-high), target * math.exp(-low)
    middle = 2 ** (parameters.code_bits - 1)
    bands = sorted(parameters.rings)
    mids = {band: parameters.frequency(band, middle) for band in bands}
    codes = np.arange(parameters.first_code, parameters.last_code + 1)
    found = {}
    for band in bands:
        kept_low = slowest if band == bands[-1] else max(slowest, mids[band] / trip[1])
        kept_high = fastest if band - 1 not in mids else min(fastest, mids[band - 1] / trip[0])
        if kept_low > kept_high:
            continue
        logs = np.log([parameters.frequency(band, code) for code in codes])
        if np.any(np.diff(logs) <= 0):
            raise ModelError(f"the ring's frequency does not rise with every code in band {band}")
        found[band] = (float(np.interp(math.log(slowest), logs, codes)),
                       float(np.interp(math.log(fastest), logs, codes)))
    if not found:
        raise ModelError(f"the search keeps no band for {target / 1e9:.4f} GHz")
    return Reach(found, (low, high), notes)
