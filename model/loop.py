"""The loop per reference cycle: phase error, proportional kick, bang-bang integral path, DAC and ring.

A reference cycle n starts at reference edge n. The phase error e at that edge is the time of the
nearest fb edge less the time of the reference edge, so e is positive when fb lags. The logic
takes the bang-bang decision on the falling edge of the reference clock and updates the accumulator
and the DAC code on the next rising edge, as rtl/integral.sv does, so a decision at edge n sets the
ring's frequency from edge n + 1 and first moves the error at edge n + 2.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

FRACTION_BITS = 12
FINE_BITS = 5
UNIT_LINES = 31

# kinds of a DAC code change, named by the highest line it switches
KICK_KINDS = ("toggle", "fine1", "fine2", "fine3", "fine4", "unit", "middle")


class ModelError(ValueError):
    pass


def change_kind(old, new, code_bits=10):
    """Kind of the change from code old to code new, or None when they are equal.

    The highest bit in which the codes differ names it: bit 0 alone is the low-bit toggle, bits 1 to 4
    a carry into that fine bit, bits 5 up to code_bits - 2 a carry into a unit line, and the top bit
    the change across mid-code (511 to 512). For a change of one code this is exactly the kind that
    the DAC bench measures; a change of several codes takes the kind of its highest line.
    """
    old, new = int(old), int(new)
    if old == new:
        return None
    top = (old ^ new).bit_length() - 1
    if top >= code_bits:
        raise ModelError(f"codes {old} and {new} do not fit {code_bits} bits")
    if top == 0:
        return "toggle"
    if top < FINE_BITS:
        return f"fine{top}"
    return "middle" if top == code_bits - 1 else "unit"


def kick_table(kicks):
    """{kind: (up, down)} in coulombs, every kind present and every charge finite."""
    if not isinstance(kicks, dict):
        raise ModelError(f"the DAC's kicks must be a table by kind, not {kicks!r}")
    missing = [kind for kind in KICK_KINDS if kind not in kicks]
    unknown = [kind for kind in kicks if kind not in KICK_KINDS]
    if missing or unknown:
        raise ModelError(f"the DAC's kicks lack {missing} or hold unknown kinds {unknown}")
    table = {}
    for kind in KICK_KINDS:
        try:
            up, down = (float(value) for value in kicks[kind])
        except (TypeError, ValueError):
            raise ModelError(f"the DAC's {kind} kick must be two charges, not {kicks[kind]!r}") from None
        if not (math.isfinite(up) and math.isfinite(down)):
            raise ModelError(f"the DAC's {kind} kick is not finite: {up}, {down}")
        table[kind] = (up, down)
    return table


@dataclass(frozen=True)
class RingLaw:
    """Ring frequency of one band against the current of the ring's diode.

    ln f = a + b·x + c·x², with x = ln(I / current).
    """

    current: float
    coefficients: tuple

    def __post_init__(self):
        if not (self.current > 0 and len(self.coefficients) == 3 and all(map(math.isfinite, self.coefficients))):
            raise ModelError(f"a ring law needs a positive current and three finite coefficients, not "
                             f"{self.current} and {self.coefficients}")

    def frequency(self, current):
        if not current > 0:
            raise ModelError(f"the ring's diode current must be positive, not {current}")
        x = math.log(current / self.current)
        a, b, c = self.coefficients
        return math.exp(a + b * x + c * x * x)

    def gamma(self, current):
        """d ln f / d ln I at the given current."""
        _, b, c = self.coefficients
        return b + 2 * c * math.log(current / self.current)

    @classmethod
    def fit(cls, currents, frequencies):
        """Law through two points (c = 0) or the least-squares quadratic through three or more."""
        currents = np.asarray(currents, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if currents.shape != frequencies.shape or currents.size < 2:
            raise ModelError("a ring law needs at least two points of current and frequency")
        if np.any(currents <= 0) or np.any(frequencies <= 0):
            raise ModelError("currents and frequencies of a ring law must be positive")
        if np.any(np.diff(np.sort(currents)) <= 0):
            raise ModelError("a ring law needs distinct currents")
        reference = float(np.exp(np.mean(np.log(currents))))
        x = np.log(currents / reference)
        y = np.log(frequencies)
        if currents.size == 2:
            b = (y[1] - y[0]) / (x[1] - x[0])
            a = y[0] - b * x[0]
            return cls(reference, (float(a), float(b), 0.0))
        c, b, a = np.polyfit(x, y, 2)
        return cls(reference, (float(a), float(b), float(c)))


@dataclass(frozen=True)
class CellCurrents:
    """One seed's current into vctl from each cell of the segmented DAC, at one operating point.

    base flows at every code, fine[j] with bit j of the code, and unit[k] once the code reaches
    32·(k + 1). The replica lines feed irep alone and carry no current into vctl.
    """

    base: float
    fine: tuple
    unit: tuple

    def __post_init__(self):
        values = (self.base, *self.fine, *self.unit)
        if len(self.fine) != FINE_BITS or len(self.unit) != UNIT_LINES:
            raise ModelError(f"the DAC has {FINE_BITS} fine and {UNIT_LINES} unit cells, not {len(self.fine)} and "
                             f"{len(self.unit)}")
        if not all(isinstance(value, float) and math.isfinite(value) for value in values):
            raise ModelError("every cell current must be a finite number")
        if self.base < 0 or min(*self.fine, *self.unit) <= 0:
            raise ModelError("the base current must not be negative, nor any cell's current zero or below")

    @classmethod
    def of(cls, base, fine, unit):
        try:
            return cls(float(base), tuple(float(value) for value in fine), tuple(float(value) for value in unit))
        except (TypeError, ValueError):
            raise ModelError(f"cell currents must be numbers: base {base!r}, fine {fine!r}, unit {unit!r}") from None

    def table(self):
        """Ictl at every code from 0 up, the cells' currents summed."""
        codes = np.arange((UNIT_LINES + 1) << FINE_BITS)
        current = np.full(codes.shape, self.base)
        for bit, value in enumerate(self.fine):
            current += value * ((codes >> bit) & 1)
        for line, value in enumerate(self.unit):
            current += value * (codes >= (line + 1) << FINE_BITS)
        return current

    def to_json(self):
        return {"base": self.base, "fine": list(self.fine), "unit": list(self.unit)}

    @classmethod
    def from_json(cls, body):
        if not isinstance(body, dict):
            raise ModelError(f"a seed's cell currents must be a table, not {body!r}")
        return cls.of(body["base"], body["fine"], body["unit"])


@dataclass
class Parameters:
    """What the loop model needs of one corner, as model/fit.py measures it.

    ictl holds the DAC's current into vctl for the codes from first_code up, rings the law of each
    fitted band, and pump the change of the ring's diode current with UP or DN held, as a share of
    Ictl (beta_up, beta_dn), for each measured pump code. ratio is the divider's count. bb_offset is
    the phase error at which the bang-bang decision flips, drift_per_kelvin and drift_per_volt the
    ring's relative frequency change a kelvin and a volt of supply at a fixed band and code, and
    temperature and vdd the corner's own; each is None where it was not measured.

    kicks holds the DAC's charge at a code change by kind (see change_kind): the charge through the
    ring's diode beyond an ideal step of the static current, for a rising (up) and a falling (down)
    change, positive when the diode carries more, so the ring gains phase. cells holds each seed's
    CellCurrents. Both are None where they were not measured, and notes says so for a file that
    lacks them. A band, code or pump code outside what was measured raises ModelError.
    """

    corner: str
    tref: float
    ratio: int
    ictl: list
    rings: dict
    pump: dict
    code_bits: int = 10
    first_code: int = 0
    bb_offset: float | None = None
    drift_per_kelvin: float | None = None
    generated: str = ""
    runs: dict = field(default_factory=dict)
    drift_per_volt: float | None = None
    temperature: float | None = None
    vdd: float | None = None
    kicks: dict | None = None
    cells: dict | None = None
    notes: list = field(default_factory=list)

    def __post_init__(self):
        if not self.tref > 0 or int(self.ratio) != self.ratio or self.ratio < 2:
            raise ModelError(f"tref {self.tref} or ratio {self.ratio} is not usable")
        if len(self.ictl) < 2 or self.first_code < 0 or self.first_code + len(self.ictl) > 2 ** self.code_bits:
            raise ModelError(f"a DAC table of {len(self.ictl)} codes from {self.first_code} does not fit "
                             f"{self.code_bits} bits")
        if not all(value > 0 and math.isfinite(value) for value in self.ictl):
            raise ModelError("every DAC current must be positive and finite")
        if not self.rings or not all(isinstance(law, RingLaw) for law in self.rings.values()):
            raise ModelError("at least one band needs a ring law")
        for code, (up, down) in self.pump.items():
            if not (0 < up < 1 and 0 < down < 1):
                raise ModelError(f"pump code {code}: beta_up {up} and beta_dn {down} must lie between 0 and 1")
        if self.kicks is not None:
            self.kicks = kick_table(self.kicks)
        if self.cells is not None:
            if not self.cells or not all(isinstance(cells, CellCurrents) for cells in self.cells.values()):
                raise ModelError("the DAC's cell currents must be CellCurrents for at least one seed")

    # tables
    @property
    def last_code(self):
        return self.first_code + len(self.ictl) - 1

    def current(self, code):
        if not self.first_code <= code <= self.last_code or int(code) != code:
            raise ModelError(f"code {code} lies outside the measured {self.first_code} to {self.last_code}")
        return self.ictl[int(code) - self.first_code]

    def law(self, band):
        if band not in self.rings:
            raise ModelError(f"band {band} was not fitted at {self.corner} (fitted: {sorted(self.rings)})")
        return self.rings[band]

    def frequency(self, band, code, current=None):
        """Ring frequency at a band and code, or at a given diode current."""
        return self.law(band).frequency(self.current(code) if current is None else current)

    def betas(self, pcode):
        if pcode not in self.pump:
            raise ModelError(f"pump code {pcode} was not measured at {self.corner} (measured: {sorted(self.pump)})")
        return self.pump[pcode]

    def gamma(self, band, code):
        return self.law(band).gamma(self.current(code))

    def ceq(self, code):
        """Ictl over the mean LSB of the codes either side."""
        low, high = max(code - 1, self.first_code), min(code + 1, self.last_code)
        lsb = (self.current(high) - self.current(low)) / (high - low)
        if not lsb > 0:
            raise ModelError(f"the DAC does not rise around code {code}")
        return self.current(code) / lsb

    def kick_charge(self, old, new):
        """The DAC's charge (C) at a change from code old to code new, 0 without kicks."""
        kind = change_kind(old, new, self.code_bits)
        if kind is None or self.kicks is None:
            return 0.0
        up, down = self.kicks[kind]
        return up if new > old else down

    def kick_phase(self, band, old, new):
        """Phase (s) the ring gains from the DAC's charge at a code change, gamma·Q/Ictl at the new code."""
        charge = self.kick_charge(old, new)
        if charge == 0.0:
            return 0.0
        current = self.current(new)
        return self.law(band).gamma(current) * charge / current

    def effective_ceq(self, code):
        """Ceq the integral path sees at a fractional code, the DAC's kicks folded in.

        The static LSB is that of ceq at the nearest code. The sigma-delta toggles between the codes
        either side, at most once each way a cycle, so its kicks add (up + down) times min(x, 1 - x) a
        cycle at a fraction x: they add (up + down)/Tref to the LSB's current below half a code and
        take it away above.
        """
        nearest = int(round(code))
        if not self.kicks:
            return self.ceq(nearest)
        low = min(max(int(math.floor(code)), self.first_code), self.last_code - 1)
        kind = change_kind(low, low + 1, self.code_bits)
        up, down = self.kicks[kind]
        sign = 1.0 if code - low < 0.5 else -1.0
        current = self.current(nearest)
        lsb = current / self.ceq(nearest) + sign * (up + down) / self.tref
        if not lsb > 0:
            raise ModelError(f"at code {code:.3f} the DAC's {kind} kicks reverse the integral path's step")
        return current / lsb

    def span(self):
        """The DAC's span, its top current less its bottom one, over the current at mid-code."""
        middle = 2 ** (self.code_bits - 1)
        return (self.current(self.last_code) - self.current(self.first_code)) / self.current(middle)

    def gp(self, band, code, pcode):
        """Proportional gain for a lagging and for a leading fb edge.

        The pump's pulse lasts |e| and its charge reaches the ring through the time constant of
        vctl, tens of ps, so the ring gains (f_up/f - 1)·e of phase for a lagging edge and loses
        (1 - f_dn/f)·|e| for a leading one, whether the pulse ends before the current has risen
        or not.
        """
        up, down = self.betas(pcode)
        current = self.current(code)
        base = self.frequency(band, code)
        return (self.frequency(band, code, current * (1 + up)) / base - 1,
                1 - self.frequency(band, code, current * (1 - down)) / base)

    def lock_code(self, band, ratio=None):
        """Fractional code at which the ring runs at ratio·fref, by interpolation in ln f."""
        target = (ratio or self.ratio) / self.tref
        codes = np.arange(self.first_code, self.last_code + 1)
        logs = np.log([self.frequency(band, code) for code in codes])
        if np.any(np.diff(logs) <= 0):
            raise ModelError(f"the ring's frequency does not rise with every code in band {band}")
        if not logs[0] <= math.log(target) <= logs[-1]:
            raise ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz")
        return float(np.interp(math.log(target), logs, codes))

    # file
    def to_json(self, command):
        body = {"generated": f"generated by `{command}`, do not edit",
                "corner": self.corner, "tref": self.tref, "ratio": self.ratio,
                "code_bits": self.code_bits, "first_code": self.first_code, "ictl": list(self.ictl),
                "rings": {str(band): {"current": law.current, "coefficients": list(law.coefficients)}
                          for band, law in sorted(self.rings.items())},
                "pump": {str(code): {"beta_up": up, "beta_dn": down} for code, (up, down) in sorted(self.pump.items())},
                "bb_offset": self.bb_offset, "drift_per_kelvin": self.drift_per_kelvin,
                "drift_per_volt": self.drift_per_volt, "temperature": self.temperature, "vdd": self.vdd,
                "runs": self.runs}
        # a DAC whose kicks or cells were not measured leaves its key out, as a file that predates them
        if self.kicks is not None:
            body["dac_kicks"] = {kind: {"up": up, "down": down} for kind, (up, down) in self.kicks.items()}
        if self.cells is not None:
            body["dac_cells"] = {str(seed): cells.to_json() for seed, cells in sorted(self.cells.items())}
        return json.dumps(body, indent=1) + "\n"

    def save(self, path, command):
        Path(path).write_text(self.to_json(command))

    @classmethod
    def from_json(cls, text):
        try:
            body = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"the parameter file is not JSON: {error}") from None
        if not isinstance(body, dict) or not str(next(iter(body), "")) == "generated":
            raise ModelError("the parameter file must begin with its 'generated' key")
        try:
            rings = {int(band): RingLaw(float(law["current"]), tuple(float(value) for value in law["coefficients"]))
                     for band, law in body["rings"].items()}
            pump = {int(code): (float(betas["beta_up"]), float(betas["beta_dn"]))
                    for code, betas in body["pump"].items()}
            optional = {name: None if body[name] is None else float(body[name])
                        for name in ("bb_offset", "drift_per_kelvin")}
            later, notes = later_keys(body)
            return cls(corner=str(body["corner"]), tref=float(body["tref"]), ratio=int(body["ratio"]),
                       ictl=[float(value) for value in body["ictl"]], rings=rings, pump=pump,
                       code_bits=int(body["code_bits"]), first_code=int(body["first_code"]),
                       generated=str(body["generated"]), runs=dict(body.get("runs", {})), notes=notes,
                       **optional, **later)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise ModelError(f"the parameter file lacks or garbles {error}") from None

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"no parameter file at {path}")
        return cls.from_json(path.read_text())


def later_keys(body):
    """The keys that later fits add, and a note for each that the file lacks.

    A file that predates the supply drift, the corner's conditions or the DAC's kicks and cells
    loads without them. The corner's temperature and supply then come from its 'fitted' figures,
    the lock code's reach says that it follows temperature alone, and the plant runs without
    kicks. A key that is present must be whole.
    """
    later, notes = {}, []
    fitted = body.get("fitted") or {}
    for name in ("temperature", "vdd"):
        value = body.get(name, fitted.get(name))
        later[name] = None if value is None else float(value)
    value = body.get("drift_per_volt")
    later["drift_per_volt"] = None if value is None else float(value)
    if "dac_kicks" in body:
        kicks = body["dac_kicks"]
        if not isinstance(kicks, dict):
            raise ModelError(f"dac_kicks must be a table by kind, not {kicks!r}")
        later["kicks"] = {kind: (entry["up"], entry["down"]) for kind, entry in kicks.items()}
    else:
        notes.append("the parameter file holds no dac_kicks, so the plant runs without the DAC's charge at a "
                     "code change")
    if "dac_cells" in body:
        later["cells"] = {int(seed): CellCurrents.from_json(entry) for seed, entry in body["dac_cells"].items()}
    else:
        notes.append("the parameter file holds no dac_cells, so the DAC's steps come from its nominal table alone")
    return later, notes


@dataclass(frozen=True)
class CycleResult:
    bb: int
    fb_edges: int
    phase_error: float


class Plant:
    """Ring, DAC, pump and divider, advanced one reference cycle at a time.

    The state is the ring's phase since the last fb edge, in ring cycles, so a ratio change takes
    effect at the divider's next terminal count and any frequency error shows as extra or missing
    fb edges. At each change of the DAC code the ring gains the phase of the DAC's charge at that
    kind of change (Parameters.kick_phase). Noise and drift are off unless asked for: jitter is the
    sigma of a random period error of fb in seconds a cycle, drift a relative change of the ring's
    frequency a cycle.
    """

    def __init__(self, parameters, seed=None, phase_error=0.0, jitter=0.0, drift=0.0):
        self.parameters = parameters
        self.random = np.random.default_rng(seed)
        self.jitter = float(jitter)
        self.drift = float(drift)
        self.start_error = float(phase_error)
        self.offset = 0.0
        self.since = None
        self.active = parameters.ratio
        self.pending_slip = 0
        self.code = None

    def temperature_ramp(self, kelvin_per_second):
        """Drift a cycle for a temperature ramp, through the ring's measured drift."""
        if self.parameters.drift_per_kelvin is None:
            raise ModelError(f"the ring's drift against temperature was not measured at {self.parameters.corner}")
        self.drift = self.parameters.drift_per_kelvin * kelvin_per_second * self.parameters.tref

    def slip(self, count=1):
        """Add count fb edges (or remove them, for a negative count) in the next cycle."""
        self.pending_slip += int(count)

    def error(self, frequency):
        """Phase error at the present reference edge, from the nearest fb edge."""
        ahead = self.active - self.since
        return ahead / frequency if ahead <= self.since else -self.since / frequency

    def cycle(self, band, code, pcode=0, pen=True, ratio=None):
        """Advance from this reference edge to the next, with code and pump in force for the cycle.

        pen is the pump enable around this edge, so the PFD compares fb with this reference edge
        when it is true. Returns the decision at this edge (1 when fb lags), the fb edges in the
        cycle and the phase error at this edge in seconds.
        """
        parameters = self.parameters
        ratio = ratio or parameters.ratio
        tref = parameters.tref
        current = parameters.current(code)
        law = parameters.law(band)
        scale = 1 + self.offset
        frequency = law.frequency(current) * scale
        if self.since is None:
            start = self.start_error * frequency
            self.since = self.active - start if start >= 0 else -start

        error = self.error(frequency)
        offset = parameters.bb_offset or 0.0
        decision = int(error > offset)

        advance = tref * frequency
        if pen:
            up, down = parameters.betas(pcode)
            if error > 0:
                fast = law.frequency(current * (1 + up)) * scale
                width = min(error, tref)
                advance = width * fast + (tref - width) * frequency
            elif error < 0:
                slow = law.frequency(current * (1 - down)) * scale
                self.since -= min(-error, tref) * (frequency - slow)
        if self.code is not None and code != self.code:
            advance += parameters.kick_phase(band, self.code, code) * frequency
        self.code = code
        if self.jitter:
            advance -= self.random.normal(0.0, self.jitter) * frequency
        advance += self.pending_slip * self.active
        self.pending_slip = 0

        self.since += advance
        edges = 0
        while self.since >= self.active:
            self.since -= self.active
            self.active = ratio
            edges += 1
        while self.since < 0:
            self.since += self.active
            edges -= 1
        self.offset += self.drift
        return CycleResult(decision, edges, error)


class IntegralPath:
    """rtl/integral.sv with the hold and step gearing of benches/loop_logic.sv, edge by edge.

    acc is 10.12 fixed point in raw units. The step is 2^k integer LSBs, starting at k_start and
    halved at each change of the retimed decision down to k. After reset the path holds the
    preset for hold rising edges, and the pump and integral start at the falling edge after them.
    The jitter estimator starts once k has reached its end, or meter_after rising edges after the
    start if that comes first, and the gearing stops when it starts.
    """

    def __init__(self, preset, k, k_start=None, hold=1, code_bits=10, meter_after=0):
        self.width = code_bits + FRACTION_BITS
        self.top = (1 << self.width) - 1
        if not 0 <= preset <= self.top:
            raise ModelError(f"preset {preset} does not fit {self.width} bits")
        if not -12 <= k <= 2 or not -12 <= (k if k_start is None else k_start) <= 2 or hold < 1:
            raise ModelError("k and k_start must lie in -12 to +2 and hold must be at least 1")
        self.preset = int(preset)
        self.k_final = int(k)
        self.k = int(k if k_start is None else k_start)
        self.hold = int(hold)
        self.code_bits = code_bits
        self.acc = self.preset
        self.code = self.preset >> FRACTION_BITS
        self.residue = 0
        self.bb_late = 0
        self.held = 0
        self.due = False
        self.run = False
        self.seen = False
        self.last = 0
        self.meter_after = int(meter_after)
        self.ran = 0
        self.metering = False

    def step(self):
        return 1 << (self.k + FRACTION_BITS)

    def posedge(self):
        """Rising edge of the reference clock; returns the code in force after it."""
        step = self.step()
        if not self.run:
            following = self.preset
        elif self.bb_late:
            following = min(self.acc + step, self.top)
        else:
            following = max(self.acc - step, 0)

        fraction = (1 << FRACTION_BITS) - 1
        total = self.residue + (following & fraction)
        code = (following >> FRACTION_BITS) + (total >> FRACTION_BITS)
        self.residue = total & fraction
        self.code = min(code, (1 << self.code_bits) - 1)

        if self.run:
            stop = self.metering or self.k == self.k_final or self.ran == self.meter_after - 1
            if not stop and self.seen and self.bb_late != self.last:
                self.k -= 1
            self.seen = True
            self.last = self.bb_late
            self.metering = stop
            self.ran = min(self.ran + 1, 255)
        if not self.due:
            self.held += 1
            self.due = self.held == self.hold
        self.acc = following
        return self.code

    def negedge(self, bb):
        """Falling edge: the decision of this cycle is retimed and the hold may end."""
        self.bb_late = int(bb)
        self.run = self.due


def step_response(parameters, band, preset, k, cycles, phase_error, k_start=None, hold=1, pcode=0, ratio=None,
                  plant=None, meter_after=0):
    """Run the integral path and the plant from reset, and return arrays from the first compared edge.

    phase_error is the error at the first edge that the PFD compares. Through the hold the pump is
    off and only the bang-bang decisions matter, which are taken from the same error less one
    period's offset. Returned: errors (s), bb, code in force, acc and k, one entry for each compared
    reference edge, cycles of them.
    """
    logic = IntegralPath(preset, k, k_start, hold, parameters.code_bits, meter_after)
    plant = plant or Plant(parameters, phase_error=phase_error)
    offset = parameters.bb_offset or 0.0
    records = []
    while len(records) < cycles:
        code = logic.posedge()
        state = (logic.acc, logic.k)
        if not logic.run:
            slip = (ratio or parameters.ratio) / parameters.frequency(band, code) - parameters.tref
            logic.negedge(int(phase_error - slip > offset))
            continue
        result = plant.cycle(band, code, pcode, True, ratio)
        logic.negedge(result.bb)
        records.append((result.phase_error, result.bb, code, *state))
    errors, decisions, codes, accumulators, steps = (np.array(column) for column in zip(*records))
    return {"errors": errors, "bb": decisions, "code": codes, "acc": accumulators, "k": steps}


def linear_step(gp, ki, cycles, delay=1, error=1.0):
    """Linear loop: e(n+1) = (1 - gp)·e(n) - ki·(sum of e up to n - delay)."""
    errors = [float(error)]
    for n in range(cycles):
        integral = sum(errors[:max(n - delay + 1, 0)])
        errors.append((1 - gp) * errors[-1] - ki * integral)
    return np.array(errors)

