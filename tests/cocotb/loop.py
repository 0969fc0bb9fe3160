"""The logic closed around a per-cycle plant, one reference cycle a step."""

import json
import os
from collections import namedtuple

from cocotb.triggers import FallingEdge, Timer

TREF_PS = 4000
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
    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.edge = FallingEdge(dut.clk)
        self.cycles = 0
        self.word = None
        self.result = None
        self.held = False
        self.write_queue = []
        self.writing = False
        dut.drive.value = (1 << 12) | (TREF_PS // 2)
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0

    @property
    def observed(self):
        return decode(self.word)

    async def step(self):
        """One reference cycle: read the logic at the falling edge, run the plant, drive the inputs."""
        await self.edge
        self.cycles += 1
        value = self.dut.observed.value
        if not value.is_resolvable:
            self.word = None
            return None
        word = value.to_unsigned()
        self.word = word

        if self.writing:
            self.dut.reg_write.value = 0
            self.writing = False
        if self.write_queue:
            address, data = self.write_queue.pop(0)
            self.dut.reg_address.value = address
            self.dut.reg_write_data.value = data
            self.dut.reg_write.value = 1
            self.writing = True

        if self.held:
            return word
        result = self.plant.cycle(band=word & 0xF, code=(word >> 4) & 0x3FF, pcode=(word >> 14) & 0x7,
                                  pen=(word >> 20) & 1, ratio=RATIO_BASE + ((word >> 17) & 0x7))
        self.result = result
        delay = TREF_PS // 2 + round(result.phase_error * 1e12)
        delay = min(max(delay, 20), TREF_PS - 20)
        self.dut.drive.value = (result.bb << 14) | (result.fb_edges << 12) | delay
        return word

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def reset(self, cycles=3, phase_ps=1000):
        """Reset asserted asynchronously in mid cycle; the plant runs on."""
        await self.edge
        await Timer(phase_ps, "ps")
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await self.step()
        self.dut.rst_n.value = 1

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
