"""Jitter transfer of the sampled loop, linearised about lock, with the RTL's delays."""

import math

import numpy as np

from model.loop import ModelError

SIGN_GAIN = math.sqrt(2 / math.pi)
POINTS = 20001


def integral_coefficient(k, gamma, ceq, sigma, tref):
    """Phase correction a cycle, per second of phase error, of the bang-bang integral path.

    A decision steps the code by 2^k LSB, one LSB moves fb by tref·gamma/ceq a cycle, and the
    linearised sign gain is sqrt(2/pi)/sigma.
    """
    if not (sigma > 0 and ceq > 0 and tref > 0):
        raise ModelError(f"sigma {sigma}, Ceq {ceq} and Tref {tref} must be positive")
    return tref * gamma * 2.0 ** k * SIGN_GAIN / (ceq * sigma)


def closed_loop(gp, ki, frequencies, fref):
    """|H| of fb phase against reference phase.

    e(n+1) = (1 - gp)·e(n) - ki·(sum of e up to n - 1): the pump acts within the cycle, and a
    decision reaches the DAC code at the next rising edge after its reference edge (retimed on the
    falling edge, and the sigma-delta takes the accumulator's next value).
    """
    z = np.exp(2j * np.pi * np.asarray(frequencies, dtype=float) / fref)
    open_loop = (gp + ki / (z - 1)) / (z - 1)
    return np.abs(open_loop / (1 + open_loop))


def stable(gp, ki):
    """True when every root of the characteristic polynomial lies inside the unit circle."""
    # (z - 1)^2 + gp·(z - 1) + ki = 0, whose root at 1 cancels when there is no integral path
    if ki == 0:
        return abs(1.0 - gp) < 1.0
    roots = np.roots([1.0, gp - 2.0, 1.0 - gp + ki])
    return bool(np.all(np.abs(roots) < 1.0))


def response(gp, ki, fref):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop."""
    if not (0 < gp < 2 and ki >= 0 and fref > 0):
        raise ModelError(f"gp {gp}, ki {ki} or fref {fref} is out of range")
    if not stable(gp, ki):
        raise ModelError(f"the loop with gp {gp:.4f} and ki {ki:.3g} is unstable")
    frequencies = np.linspace(fref * 1e-6, fref / 2, POINTS)
    gain = closed_loop(gp, ki, frequencies, fref)
    peak = float(np.max(gain))
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the closed loop does not fall through -3 dB inside the Nyquist band")
    index = below[0]
    low, high = gain[index - 1], gain[index]
    share = (low - 1 / math.sqrt(2)) / (low - high)
    bandwidth = float(frequencies[index - 1] + share * (frequencies[index] - frequencies[index - 1]))
    return bandwidth, 20 * math.log10(max(peak, 1.0))
