"""The sampled loop linearised about lock, with the RTL's delays, as transfer functions in z.

The error at the detector follows

    e(n+1) = (1 - gp)·e(n) - ki·Σ e(m),  m ≤ n - d

so the open loop is A(z) = (gp + ki·z^(1-d)/(z - 1))/(z - 1) and every transfer to output timing
shares the characteristic polynomial

    D(z) = (z - 1)²·z^(d-1) + gp·(z - 1)·z^(d-1) + ki

A decision at edge n is retimed on the falling edge and reaches the DAC code at edge n + d
(d = 1 in rtl/integral.sv), and first moves the error at edge n + d + 1.
"""

import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy import optimize, signal

from .loop import ModelError

SIGN_GAIN = math.sqrt(2 / math.pi)
DELAY = 1
HALF_POWER = 1 / math.sqrt(2)
# coarse grid that brackets the peak and the -3 dB crossing before the solvers refine them
BRACKET_POINTS = 400
LOWEST = 1e-7


def integral_coefficient(k, gamma, ceq, sigma, tref):
    """ki of the bang-bang integral path, in phase correction a cycle per second of error.

    A decision steps the code by 2^k LSB, one LSB moves fb by tref·gamma/ceq a cycle, and the
    linearised sign gain is sqrt(2/pi)/sigma.
    """
    if not (sigma > 0 and ceq > 0 and tref > 0):
        raise ModelError(f"sigma {sigma}, Ceq {ceq} and Tref {tref} must be positive")
    return tref * gamma * 2.0 ** k * SIGN_GAIN / (ceq * sigma)


@dataclass(frozen=True)
class SampledLoop:
    gp: float
    ki: float
    fref: float
    delay: int = DELAY

    def __post_init__(self):
        if not (self.gp > 0 and self.ki >= 0 and self.fref > 0 and self.delay >= 1 and int(self.delay) == self.delay):
            raise ModelError(f"gp {self.gp}, ki {self.ki}, fref {self.fref} or delay {self.delay} is out of range")
        largest = float(np.max(np.abs(self.poles), initial=0.0))
        if largest >= 1:
            raise ModelError(f"the loop with gp {self.gp:.4f}, ki {self.ki:.3g} and {self.delay} cycles of integral "
                             f"delay is unstable (pole at {largest:.3f})")

    # polynomials in z
    @cached_property
    def polynomials(self):
        """Numerators of the transfers to output timing, and D, as numpy.poly1d."""
        z = np.poly1d([1.0, 0.0])
        lag = z ** (self.delay - 1)
        # plain floats, because a numpy scalar times a poly1d gives a bare array
        gp, ki = float(self.gp), float(self.ki)
        numerators = {
            "reference": gp * (z - 1) * lag + ki,
            "oscillator": (z - 1) ** 2 * lag,
            "decision": np.poly1d([-ki]),
            "increment": (z - 1) * lag,
        }
        characteristic = (z - 1) ** 2 * lag + gp * (z - 1) * lag + ki
        if ki == 0:
            # without the integral path its pole at z = 1 cancels against a zero of every numerator
            numerators = {name: np.poly1d(np.polydiv(value, z - 1)[0]) for name, value in numerators.items()}
            characteristic = np.poly1d(np.polydiv(characteristic, z - 1)[0])
        return numerators, characteristic

    @property
    def poles(self):
        return self.polynomials[1].roots

    def system(self, name):
        """scipy.signal.dlti of one transfer: reference, oscillator, decision or increment."""
        numerators, characteristic = self.polynomials
        if name not in numerators:
            raise ModelError(f"no transfer called {name}")
        return signal.dlti(numerators[name].coeffs, characteristic.coeffs, dt=1 / self.fref)

    def response(self, name, frequencies):
        """Complex response of a transfer at frequencies (Hz) between 0 and fref/2."""
        frequencies = np.asarray(frequencies, dtype=float)
        if np.any(frequencies <= 0) or np.any(frequencies > self.fref / 2 * (1 + 1e-12)):
            raise ModelError("transfer functions are taken between 0 and half the reference frequency")
        if name == "decision" and self.ki == 0:
            return np.zeros(frequencies.shape, dtype=complex)
        _, values = signal.dfreqresp(self.system(name), w=np.atleast_1d(2 * np.pi * frequencies / self.fref))
        return values.reshape(frequencies.shape)

    # transfers to output timing
    def reference(self, frequencies):
        """Reference edge timing: A/(1 + A), low-pass with unit gain at dc."""
        return self.response("reference", frequencies)

    def oscillator(self, frequencies):
        """Free-running oscillator timing: 1/(1 + A), high-pass."""
        return self.response("oscillator", frequencies)

    def decision(self, frequencies):
        """An error at the integral path's input: -(ki·z^(1-d)/(z - 1))/((z - 1)(1 + A)) = -ki/D."""
        return self.response("decision", frequencies)

    def increment(self, frequencies):
        """Timing added to the oscillator once a cycle: 1/((z - 1)(1 + A))."""
        return self.response("increment", frequencies)

    # figures of the jitter transfer
    def gain(self, frequency):
        return float(np.abs(self.reference(frequency)))

    @cached_property
    def peak(self):
        """Frequency (Hz) and value of the largest |H|, bracketed on a log grid and refined by a bounded search."""
        grid = np.geomspace(self.fref * LOWEST, self.fref / 2, BRACKET_POINTS)
        gains = np.abs(self.reference(grid))
        index = int(np.argmax(gains))
        low, high = np.log(grid[max(index - 1, 0)]), np.log(grid[min(index + 1, grid.size - 1)])
        found = optimize.minimize_scalar(lambda x: -self.gain(math.exp(x)), bounds=(low, high), method="bounded",
                                         options={"xatol": 1e-9})
        if not found.success or -found.fun < gains[index]:
            return float(grid[index]), float(gains[index])
        return math.exp(found.x), float(-found.fun)

    def bandwidth(self):
        """-3 dB frequency (Hz): the first fall of |H| through 1/sqrt(2), solved by brentq above the peak."""
        start, _ = self.peak
        grid = np.geomspace(start, self.fref / 2, BRACKET_POINTS)
        below = np.nonzero(np.abs(self.reference(grid)) < HALF_POWER)[0]
        if below.size == 0 or below[0] == 0:
            raise ModelError("the closed loop does not fall through -3 dB inside the Nyquist band")
        return optimize.brentq(lambda frequency: self.gain(frequency) - HALF_POWER, grid[below[0] - 1],
                               grid[below[0]], xtol=1e-6, rtol=1e-12)

    def peaking_db(self):
        return 20 * math.log10(max(self.peak[1], 1.0))


def closed_loop(gp, ki, frequencies, fref, delay=DELAY):
    """|H| of fb timing against reference timing."""
    return np.abs(SampledLoop(gp, ki, fref, delay).reference(frequencies))


def stable(gp, ki, delay=DELAY):
    try:
        SampledLoop(gp, ki, 1.0, delay)
    except ModelError:
        return False
    return True


def response(gp, ki, fref, delay=DELAY):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop."""
    loop = SampledLoop(gp, ki, fref, delay)
    return loop.bandwidth(), loop.peaking_db()
