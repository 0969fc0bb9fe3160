"""Stand-in for the loop model's per-cycle plant, model.loop.Plant.

This is not the loop model. It has the interface that the logic bench is written against,
with simple physics and made-up corner parameters, so that the bench runs until the fitted
model replaces it.
"""

import math
import random
from collections import namedtuple

Cycle = namedtuple("Cycle", "bb fb_edges phase_error")

TREF = 4e-9

CORNERS = {
    "tt": {"band_top": 5.2e9, "band_step": 1.07, "gamma": 0.60, "ceq": 2200.0, "offset": 0.3e-12},
    "ss": {"band_top": 4.6e9, "band_step": 1.065, "gamma": 0.58, "ceq": 2200.0, "offset": -0.5e-12},
    "ff": {"band_top": 5.9e9, "band_step": 1.075, "gamma": 0.62, "ceq": 2200.0, "offset": 0.8e-12},
}

COMMON = {
    "tref": TREF,
    "beta_low": 0.233,
    "beta_step": 1.0545,
    "period_jitter": 0.75e-12,
    "detector_noise": 0.0,
    "drift": 0.0,
}


def parameters(corner):
    """Parameters of a corner, as the generated file of the model will give them."""
    if corner not in CORNERS:
        raise KeyError(f"no stand-in parameters for corner {corner}")
    return {**COMMON, **CORNERS[corner]}


class Plant:
    def __init__(self, parameters, seed=1):
        self.parameters = dict(parameters)
        self.random = random.Random(seed)
        self.period_jitter = self.parameters["period_jitter"]
        self.detector_noise = self.parameters["detector_noise"]
        self.drift = self.parameters["drift"]
        self.error = 0.0
        self.next_edge = self.parameters["tref"]
        self.time = 0.0
        self.missing = 0

    def frequency(self, band, code):
        p = self.parameters
        band_frequency = p["band_top"] / p["band_step"] ** band
        return band_frequency * (1.0 + (code - 512) / p["ceq"]) ** p["gamma"] * (1.0 + self.drift * self.time)

    def slip(self, edges=1):
        """Swallow fb edges, as a disturbance that the loop does not correct would."""
        self.missing += edges

    def cycle(self, band, code, pcode, pen, ratio):
        """One reference period: fb edges within half a period of the coming reference edge are counted,
        and the phase error is the lag of the last of them (or of the next edge when none came)."""
        p = self.parameters
        tref = p["tref"]
        period = ratio / self.frequency(band, code)

        # the pump's kick from the last phase error moves the next fb edge
        if pen:
            kick = p["gamma"] * p["beta_low"] * p["beta_step"] ** pcode * self.error
            self.next_edge -= max(-tref / 2, min(tref / 2, kick))

        edges = 0
        error = None
        while self.next_edge <= 1.5 * tref:
            if self.missing:
                self.missing -= 1
            else:
                edges += 1
                error = self.next_edge - tref
            self.next_edge += period + (self.random.gauss(0.0, self.period_jitter) if self.period_jitter else 0.0)
        if error is None:
            error = self.next_edge - tref
        self.next_edge -= tref

        decision = error + p["offset"]
        if self.detector_noise:
            decision += self.random.gauss(0.0, self.detector_noise)
        self.error = error
        self.time += tref
        return Cycle(bb=int(decision > 0.0), fb_edges=edges, phase_error=error)


def lock_code(parameters, band, ratio):
    """DAC code, as a real number, at which the ring runs at ratio times the reference."""
    p = parameters
    band_frequency = p["band_top"] / p["band_step"] ** band
    return 512 + p["ceq"] * ((ratio / p["tref"] / band_frequency) ** (1.0 / p["gamma"]) - 1.0)


def tracking_sigma(parameters, pcode):
    """Phase error sigma that the period jitter alone gives at a pump code."""
    p = parameters
    gp = p["gamma"] * p["beta_low"] * p["beta_step"] ** pcode
    return p["period_jitter"] / math.sqrt(gp * (2.0 - gp))
