"""Edge times, periods, duty cycle and per-cycle phase error from sampled waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise MeasurementError("time and voltage must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, voltage


def edges(time, voltage, level, rising=True):
    """Times where voltage crosses level in the given direction, linearly interpolated."""
    time, voltage = _checked(time, voltage)
    above = voltage > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(times):
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise MeasurementError("a period needs two edges")
    return np.diff(times)


def frequency(time, voltage, level, skip=2):
    """Mean frequency from rising edges, after skipping the first few."""
    rising = edges(time, voltage, level)[skip:]
    if rising.size < 3:
        raise MeasurementError("too few edges for a frequency")
    return (rising.size - 1) / (rising[-1] - rising[0])


def duty(time, voltage, level, skip=2):
    """Mean share of each period spent above level, from whole periods only."""
    rising = edges(time, voltage, level, rising=True)[skip:]
    falling = edges(time, voltage, level, rising=False)
    if rising.size < 2:
        raise MeasurementError("too few edges for a duty cycle")
    shares = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise MeasurementError("a period holds no falling edge or more than one")
        shares.append((inside[0] - start) / (stop - start))
    return float(np.mean(shares))


def phase_errors(reference, feedback):
    """For each reference edge, the feedback edge nearest to it minus the reference edge.

    Positive means the feedback lags. Reference edges with no feedback edge within half a
    reference period are dropped, so the result may be shorter than reference.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasurementError("phase error needs two reference edges and one feedback edge")
    half = 0.5 * float(np.median(np.diff(reference)))
    pairs = []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) < half:
            pairs.append((edge, nearest - edge))
    if not pairs:
        raise MeasurementError("no feedback edge lies near any reference edge")
    return np.array(pairs)


def counts_between(feedback, clock):
    """Clock edges in each interval between successive feedback edges."""
    feedback = np.asarray(feedback, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if feedback.size < 2:
        raise MeasurementError("a count needs two feedback edges")
    return np.array([np.count_nonzero((clock > start) & (clock <= stop)) for start, stop in zip(feedback[:-1], feedback[1:])])


def lock_verdict(errors, counts, ratio, window=32, tolerance=10e-12):
    """1 when the last window of cycles all count ratio and lie within tolerance, else 0."""
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if errors.size < window or counts.size < window:
        return 0
    return int(np.all(counts[-window:] == ratio) and np.all(np.abs(errors[-window:]) <= tolerance))


def settle_cycle(errors, tolerance=10e-12):
    """Index of the first cycle from which every later error lies within tolerance, or None."""
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if outside.size == 0:
        return 0
    first = int(outside[-1]) + 1
    return first if first < errors.size else None
