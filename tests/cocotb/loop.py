"""The logic in Icarus closed around the loop model's plant, one reference cycle a step."""

import json
import os
import sys
from collections import namedtuple
from pathlib import Path

from cocotb.triggers import RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.closed import plant_cycle  # noqa: E402
from model.logic import Logic  # noqa: E402
from model.loop import Plant  # noqa: E402
from model.phy import load  # noqa: E402

import register_map  # noqa: E402

TREF_PS = 4000
PLANT_PS = 1000
RATIO_BASE = 12

STATES = ("idle", "bias", "search", "acquire", "locked", "walk")
IDLE, BIAS, SEARCH, ACQUIRE, LOCKED, WALK = range(6)

# register addresses
CONTROL, RATIO, OVERRIDE, BAND, CODE_LOW, CODE_HIGH, PCODE, K, STATUS = range(9)
STATE, BAND_NOW, CODE_NOW_LOW, CODE_NOW_HIGH, PCODE_NOW, K_NOW = range(9, 15)
SIGMA_LOW, SIGMA_MIDDLE, SIGMA_HIGH = range(15, 18)

Observed = namedtuple(
    "Observed",
    "band code pcode ratio pen prst fast bias_enable lock loss_of_lock trim_done trim_at_limit counting state",
)


def decode(word):
    return Observed(
        band=word & 0xF,
        code=(word >> 4) & 0x3FF,
        pcode=(word >> 14) & 0x7,
        ratio=RATIO_BASE + ((word >> 17) & 0x7),
        pen=(word >> 20) & 1,
        prst=(word >> 21) & 1,
        fast=(word >> 22) & 1,
        bias_enable=(word >> 23) & 1,
        lock=(word >> 24) & 1,
        loss_of_lock=(word >> 25) & 1,
        trim_done=(word >> 26) & 1,
        trim_at_limit=(word >> 27) & 1,
        counting=(word >> 28) & 1,
        state=(word >> 29) & 0x7,
    )


def plant(corner="tt", seed=1, **knobs):
    """The model's plant with the corner's committed parameters."""
    return Plant(load(corner).parameters, seed=seed, **knobs)


class Checks:
    """Named checks of one case; the failed ones are kept for the bench's count."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.count = 0
        self.failed = []

    def __call__(self, ok, message):
        self.count += 1
        if not ok:
            self.failed.append(message)
            self.log.error("check failed: %s", message)
        return ok

    def finish(self):
        record = {"case": self.case, "checks": self.count, "failed": self.failed}
        path = os.environ.get("LOGIC_CHECKS_FILE")
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps(record) + "\n")
        assert not self.failed, f"{len(self.failed)} of {self.count} checks failed: {self.failed}"


class Loop:
    """The plant runs PLANT_PS after each rising edge, on the outputs that edge set.

    With shadow set, model/logic.py runs beside the RTL on the same bb and fb edges, and every
    cycle whose outputs differ is counted; with registers set as well, every module's registers
    are compared in every cycle and the first register to differ is kept.
    """

    def __init__(self, dut, plant, shadow=False, registers=False):
        self.dut = dut
        self.plant = plant
        self.cycles = 0
        self.word = None
        self.result = None
        self.held = False
        self.write_queue = []
        self.writing = False
        self.fb_total = 0
        self.early = 0
        self.shadowed = shadow
        self.shadow = None
        self.differences = 0
        self.first_difference = None
        self.registers = registers
        self.observed_handle = dut.observed._handle
        self.pump_before = int(dut.pump_on_while_counting.value)
        self.lines_before = int(dut.lines_off_code.value)
        self.register_differences = 0
        self.first_register = None
        dut.drive.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0

    @property
    def observed(self):
        return decode(self.word)

    async def tick(self):
        await RisingEdge(self.dut.clk)
        await Timer(PLANT_PS, "ps")

    def compare(self, word):
        outputs = self.shadow.posedge()
        mine = (outputs.band, outputs.code, outputs.pcode, outputs.ratio, outputs.pen, outputs.prst, outputs.fast,
                outputs.bias_enable, outputs.lock, outputs.loss_of_lock, outputs.trim_done, outputs.trim_at_limit,
                outputs.counting, outputs.state)
        theirs = tuple(decode(word))
        if mine != theirs:
            self.differences += 1
            if self.first_difference is None:
                self.first_difference = (self.cycles, theirs, mine)

    def compare_registers(self):
        # the vector is read as a bit string, since a LogicArray of a thousand bits costs a
        # millisecond a cycle to build
        bits = self.dut.registers._handle.get_signal_val_binstr()
        if bits.strip("01"):
            found = ("an unknown register bit", None, None)
        else:
            found = register_map.first_difference(int(bits, 2), self.shadow)
        if found is not None:
            self.register_differences += 1
            if self.first_register is None:
                self.first_register = (self.cycles,) + found

    async def step(self):
        """One reference cycle: read the logic after its rising edge, run the plant, drive bb and fb."""
        await self.tick()
        self.cycles += 1
        bits = self.observed_handle.get_signal_val_binstr()
        if bits.strip("01"):
            self.word = None
            return None
        word = int(bits, 2)
        self.word = word
        if self.shadow is not None:
            self.compare(word)
            if self.registers:
                self.compare_registers()

        if self.writing:
            self.dut.reg_write.value = 0
            self.writing = False
        if self.write_queue:
            address, data = self.write_queue.pop(0)
            self.dut.reg_address.value = address
            self.dut.reg_write_data.value = data
            self.dut.reg_write.value = 1
            self.writing = True
            if self.shadow is not None:
                self.shadow.write(address, data)

        if self.held:
            return word
        observed = decode(word)
        result, early = plant_cycle(self.plant, observed.band, observed.code, observed.pcode, observed.pen,
                                    observed.ratio)
        self.result = result
        late = result.fb_edges - early
        if not (0 <= early <= 3 and 0 <= late <= 3):
            raise ValueError(f"{early} and {late} fb edges in the halves of one cycle do not fit the harness")
        self.dut.drive.value = result.bb | (early << 1) | (late << 3)
        self.early = early
        if self.shadow is not None:
            self.shadow.negedge(result.bb, self.fb_total + early)
        self.fb_total += result.fb_edges
        return word

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def reset(self, cycles=3, phase_ps=1000):
        """Reset asserted asynchronously in mid cycle; the plant runs on."""
        await RisingEdge(self.dut.clk)
        await Timer(phase_ps, "ps")
        self.dut.rst_n.value = 0
        self.shadow = None
        for _ in range(cycles):
            await self.step()
        self.dut.rst_n.value = 1

        # the fb counter restarts at release, just before this cycle's fb edges
        if self.shadowed:
            self.shadow = Logic()
            self.shadow.captured = self.early
            self.fb_total = self.result.fb_edges if self.result else 0

    def write(self, address, data):
        """Queue a register write; it reaches the logic at the next rising edges."""
        self.write_queue.append((address, data & 0xFF))

    async def settle_writes(self):
        while self.write_queue or self.writing:
            await self.step()
        await self.step()

    async def read(self, address):
        self.dut.reg_address.value = address
        await self.step()
        return self.dut.reg_read_data.value.to_unsigned()

    async def until(self, condition, limit):
        """Step until condition(observed) holds; the number of cycles taken, or None at the limit."""
        for taken in range(1, limit + 1):
            word = await self.step()
            if word is not None and condition(decode(word)):
                return taken
        return None

    async def settle(self, limit, tolerance=10e-12, hold=32):
        """Cycles until the phase error has stayed within tolerance for hold cycles, or None."""
        inside = 0
        for taken in range(1, limit + 1):
            await self.step()
            if self.result is not None and abs(self.result.phase_error) < tolerance:
                inside += 1
                if inside >= hold:
                    return taken - hold + 1
            else:
                inside = 0
        return None
