import json
import math
import os
import random

import cocotb
from cocotb.triggers import Timer

from loop import (ACQUIRE, BIAS, CODE_HIGH, CODE_LOW, CODE_NOW_LOW, CONTROL, IDLE, K, K_NOW, LOCKED, OVERRIDE, PCODE,
                  PCODE_NOW, RATIO, SEARCH, SIGMA_HIGH, SIGMA_LOW, SIGMA_MIDDLE, STATUS, WALK, BAND, Checks, Loop,
                  decode, load, plant)

RATIOS = range(12, 17)
REFERENCE = 250e6
COLD_START_CYCLES = 1000
RELOCK_CYCLES = 1000
TRIM_CYCLES = 10000
LOCK_CYCLES = 250_000
RAMP_CYCLES = 70_000
RAMP = 10.0 / 1e-3
K_RANGE = range(-10, 3)
PERIOD_JITTER = 0.77e-12

LOSS_BIT, TRIM_LIMIT_BIT, RATIO_ERROR, K_ERROR, VALUE_ERROR = 0x02, 0x08, 0x10, 0x20, 0x40


async def start(dut, corner="tt", seed=1, jitter=PERIOD_JITTER, shadow=False, registers=False):
    loop = Loop(dut, plant(corner, seed, jitter=jitter), shadow=shadow, registers=registers)
    dut.rst_n.value = 1
    await Timer(1, "ns")
    await loop.reset()
    return loop


def shadow_check(loop, check, name):
    """model/logic.py beside the RTL: every cycle's outputs must agree."""
    check(loop.differences == 0, f"{name}: model/logic.py differs from the RTL in {loop.differences} cycles, "
                                 f"first (cycle, RTL, model) {loop.first_difference}")


def search_bands(corner, ratio):
    """Bands that the search can choose: the fastest with a count under 66, or its neighbour
    where a count lies within one of the threshold."""
    parameters = load(corner).parameters
    bands = sorted(parameters.rings)
    counts = [64 * parameters.frequency(band, 512) / (ratio * REFERENCE) for band in bands]
    chosen = next((band for band, count in enumerate(counts) if count < 66), bands[-1])
    bands = {chosen}
    if chosen > 0 and counts[chosen - 1] < 67:
        bands.add(chosen - 1)
    if counts[chosen] >= 65:
        bands.add(min(chosen + 1, bands_top(corner)))
    return bands


def bands_top(corner):
    return max(load(corner).parameters.rings)


async def read_signed(loop, address):
    value = await loop.read(address)
    return value - 256 if value >= 128 else value


async def read_sigma(loop):
    low = await loop.read(SIGMA_LOW)
    middle = await loop.read(SIGMA_MIDDLE)
    high = await loop.read(SIGMA_HIGH)
    return (high << 16 | middle << 8 | low) * 1e-15


async def cold_start(loop, check, corner, limit=3000, label=None):
    """From reset release to lock and settled phase, with the bias wait and the search checked."""
    name = label or corner
    fast = 0
    pen_in_bias = 0
    band = None
    lock_at = None
    settled_at = None
    inside = 0
    previous = None
    for cycle in range(1, limit + 1):
        observed = decode(await loop.step())
        fast += observed.fast
        pen_in_bias += observed.fast and observed.pen
        if previous == SEARCH and observed.state == ACQUIRE:
            band = observed.band
        if observed.lock and lock_at is None:
            lock_at = cycle
        if observed.state in (ACQUIRE, LOCKED) and abs(loop.result.phase_error) < 10e-12:
            inside += 1
            if inside >= 32 and settled_at is None:
                settled_at = cycle - 31
        else:
            inside = 0
        previous = observed.state
        if lock_at and settled_at:
            break

    loop.dut._log.info("%s: band %s, lock flag after %s cycles, within 10 ps after %s cycles", name, band, lock_at,
                       settled_at)
    check(fast == 64, f"{name}: fast high for {fast} cycles, 64 expected")
    check(pen_in_bias == 0, f"{name}: pump on in {pen_in_bias} cycles of the bias wait")
    check(band in search_bands(corner, 16), f"{name}: search chose band {band}, expected {search_bands(corner, 16)}")
    check(settled_at is not None and settled_at <= COLD_START_CYCLES,
          f"{name}: within 10 ps after {settled_at} cycles, {COLD_START_CYCLES} allowed")
    check(lock_at is not None, f"{name}: no lock flag in {limit} cycles")
    return lock_at


async def trim_after_lock(loop, check, name, normal=True):
    """Run to trim_done; the setting in force, and the plant's phase error sigma over the first window."""
    errors = []
    taken = None
    for cycle in range(1, TRIM_CYCLES + 1):
        observed = decode(await loop.step())
        errors.append(loop.result.phase_error)
        if observed.trim_done:
            taken = cycle
            break
    check(taken is not None, f"{name}: trim_done within {TRIM_CYCLES} cycles of lock, after {taken}")
    observed = loop.observed
    k = await read_signed(loop, K_NOW)
    pcode = await loop.read(PCODE_NOW)
    sigma = await read_sigma(loop)
    window = errors[-2048:]
    mean = sum(window) / len(window)
    plant_sigma = math.sqrt(sum((e - mean) ** 2 for e in window) / len(window))
    loop.dut._log.info("%s: trim after %s cycles, pcode %d, k %d, sigma %.3f ps, plant %.3f ps, limit %d",
                       name, taken, pcode, k, sigma * 1e12, plant_sigma * 1e12, observed.trim_at_limit)
    check(k in K_RANGE and 0 <= pcode <= 7, f"{name}: setting pcode {pcode} k {k} outside its ranges")
    check(observed.lock and not observed.loss_of_lock, f"{name}: lock lost during the trim")
    if normal:
        check(not observed.trim_at_limit, f"{name}: trim_at_limit set with normal noise")
        check(abs(sigma / plant_sigma - 1.0) < 0.25,
              f"{name}: self-measured sigma {sigma * 1e12:.3f} ps against {plant_sigma * 1e12:.3f} ps in the plant")
    return taken


def pump_check(loop, check, name):
    count = int(loop.dut.pump_on_while_counting.value) - loop.pump_before
    check(count == 0, f"{name}: pump on in {count} cycles of a counting window")
    lines = int(loop.dut.lines_off_code.value) - loop.lines_before
    check(lines == 0, f"{name}: DAC lines off the binary code in {lines} cycles")


@cocotb.test()
async def start_up_tt(dut):
    await start_up(dut, "tt")


@cocotb.test()
async def start_up_ss(dut):
    await start_up(dut, "ss")


@cocotb.test()
async def start_up_ff(dut):
    await start_up(dut, "ff")


async def start_up(dut, corner):
    check = Checks(f"start_up_{corner}", dut._log)
    loop = await start(dut, corner, shadow=True)
    if await cold_start(loop, check, corner):
        await trim_after_lock(loop, check, corner)
    pump_check(loop, check, corner)
    shadow_check(loop, check, corner)
    check.finish()


def ratio_tour():
    """Every ordered pair of ratios once, as one walk through them starting from 16."""
    remaining = {ratio: [other for other in RATIOS if other != ratio] for ratio in RATIOS}
    stack, tour = [16], []
    while stack:
        here = stack[-1]
        if remaining[here]:
            stack.append(remaining[here].pop())
        else:
            tour.append(stack.pop())
    return tour[::-1]


@cocotb.test()
async def relock_every_ratio_pair(dut):
    check = Checks("relock_every_ratio_pair", dut._log)
    loop = await start(dut, "tt", seed=2, shadow=True)
    await cold_start(loop, check, "tt")
    tour = ratio_tour()
    check(len(tour) == 21, f"ratio tour of {len(tour)} ratios")
    parameters = loop.plant.parameters
    for old, new in zip(tour, tour[1:]):
        name = f"ratio {old} to {new}"
        loop.write(RATIO, new)
        faster = new > old
        bands = []
        settled = None
        locked = None
        inside = 0
        for cycle in range(1, 3000):
            observed = decode(await loop.step())
            if observed.state == WALK and (not bands or observed.band != bands[-1]):
                bands.append(observed.band)
            if observed.state in (ACQUIRE, LOCKED) and abs(loop.result.phase_error) < 10e-12:
                inside += 1
                if inside >= 32 and settled is None:
                    settled = cycle - 31
            else:
                inside = 0
            if observed.lock and observed.ratio == new and locked is None and cycle > 5:
                locked = cycle
            if settled and locked:
                break
        steps = [later - earlier for earlier, later in zip(bands, bands[1:])]
        check(all(step == (-1 if faster else 1) for step in steps), f"{name}: walk through bands {bands}")
        check(settled is not None and settled <= RELOCK_CYCLES,
              f"{name}: within 10 ps after {settled} cycles, {RELOCK_CYCLES} allowed")
        check(locked is not None, f"{name}: no lock flag")
        check(not loop.observed.loss_of_lock, f"{name}: loss of lock flagged")
        final = loop.observed.band
        check(abs(final - min(search_bands("tt", new))) <= 1,
              f"{name}: band {final} more than one from the search's {sorted(search_bands('tt', new))}")
        dut._log.info("%s: bands %s, settled after %s cycles, code %d, f %.4f GHz", name, bands, settled,
                      loop.observed.code, parameters.frequency(final, loop.observed.code) / 1e9)
    pump_check(loop, check, "relock")
    shadow_check(loop, check, "relock")
    check.finish()


@cocotb.test()
async def temperature_ramp(dut):
    check = Checks("temperature_ramp", dut._log)
    loop = await start(dut, "tt", seed=3)
    if not await cold_start(loop, check, "tt") or not await trim_after_lock(loop, check, "ramp"):
        check.finish()
    meter = dut.dut.jitter_meter.done_count
    windows = meter.value.to_unsigned()
    loop.plant.temperature_ramp(RAMP)
    unlocked = 0
    worst = 0.0
    errors = []
    for _ in range(RAMP_CYCLES):
        observed = decode(await loop.step())
        unlocked += not observed.lock
        worst = max(worst, abs(loop.result.phase_error))
        errors.append(loop.result.phase_error)
    observed = loop.observed
    k = await read_signed(loop, K_NOW)
    pcode = await loop.read(PCODE_NOW)
    sigma = await read_sigma(loop)
    window = errors[-65536:]
    mean = sum(window) / len(window)
    plant_sigma = math.sqrt(sum((e - mean) ** 2 for e in window) / len(window))
    dut._log.info("ramp: %.2f C, worst error %.2f ps, pcode %d, k %d, code %d, background windows %d, "
                  "sigma %.3f ps, plant %.3f ps", RAMP_CYCLES * 4e-9 * 1e4, worst * 1e12, pcode, k, observed.code,
                  meter.value.to_unsigned() - windows, sigma * 1e12, plant_sigma * 1e12)
    check(abs(sigma / plant_sigma - 1.0) < 0.25,
          f"ramp: background sigma {sigma * 1e12:.3f} ps against {plant_sigma * 1e12:.3f} ps in the plant")
    check(unlocked == 0 and not observed.loss_of_lock, f"ramp: lock down in {unlocked} cycles")
    check(observed.trim_done and not observed.trim_at_limit, "ramp: trim no longer done, or at a limit")
    check(k in K_RANGE and 0 <= pcode <= 7, f"ramp: setting pcode {pcode} k {k} outside its ranges")
    check(meter.value.to_unsigned() > windows, "ramp: no background window completed")
    check(worst < 20e-12, f"ramp: phase error reached {worst * 1e12:.1f} ps")
    check.finish()


@cocotb.test()
async def calibration_cannot_succeed(dut):
    check = Checks("calibration_cannot_succeed", dut._log)
    loop = await start(dut, "tt", seed=4, jitter=0.0)
    if await cold_start(loop, check, "tt", label="noiseless"):
        await trim_after_lock(loop, check, "noiseless", normal=False)
        check(loop.observed.trim_at_limit, "noiseless: trim_at_limit clear")
        unlocked = 0
        for _ in range(3000):
            observed = decode(await loop.step())
            unlocked += not observed.lock
        check(unlocked == 0 and not loop.observed.loss_of_lock, f"noiseless: lock down in {unlocked} cycles")
    check.finish()


@cocotb.test()
async def lock_one_millisecond(dut):
    check = Checks("lock_one_millisecond", dut._log)
    loop = await start(dut, "tt", seed=5)
    if not await cold_start(loop, check, "tt") or not await trim_after_lock(loop, check, "long"):
        check.finish()
    unlocked = 0
    for _ in range(LOCK_CYCLES):
        observed = decode(await loop.step())
        unlocked += not observed.lock
    check(unlocked == 0 and not loop.observed.loss_of_lock,
          f"long: lock down in {unlocked} of {LOCK_CYCLES} cycles, loss {loop.observed.loss_of_lock}")

    # a slip of one count that holds is flagged within a few cycles, as one of two is at once, and
    # each starts a new search that ends in lock
    for count, within in ((1, 9), (-1, 9), (2, 6)):
        name = f"slip of {count} count{'s' if abs(count) > 1 else ''}"
        loop.write(STATUS, LOSS_BIT)
        await loop.settle_writes()
        await loop.until(lambda observed: observed.lock, 3000)
        await loop.run(300)
        loop.plant.slip(count)
        flagged = await loop.until(lambda observed: observed.loss_of_lock, 10)
        check(flagged is not None and flagged <= within, f"{name}: flagged after {flagged} cycles, {within} allowed")
        check(loop.observed.state == SEARCH, f"{name}: state {loop.observed.state} after the flag, not a search")
        relocked = await loop.until(lambda observed: observed.lock, 3000)
        check(relocked is not None, f"{name}: no lock after the slip")
        dut._log.info("%s: flagged after %s cycles, lock again after %s", name, flagged, relocked)
    status = await loop.read(STATUS)
    check(status & LOSS_BIT, "loss of lock not sticky")
    loop.write(STATUS, LOSS_BIT)
    await loop.settle_writes()
    check(not loop.observed.loss_of_lock, "loss of lock not cleared")
    check.finish()


@cocotb.test()
async def band_override_through_the_search(dut):
    """Band 15 forced during the search and released in acquisition must end in lock or a flag."""
    check = Checks("band_override_through_the_search", dut._log)
    loop = await start(dut, "tt", seed=8, shadow=True)
    check(await loop.until(lambda observed: observed.state == SEARCH, 200) is not None, "no search")
    await loop.run(100)
    loop.write(BAND, 15)
    loop.write(OVERRIDE, 0x01)
    entered = await loop.until(lambda observed: observed.state == ACQUIRE, 10)
    check(entered is not None and loop.observed.band == 15,
          f"override in the search: state {loop.observed.state}, band {loop.observed.band}")
    await loop.run(300)
    check(loop.observed.band == 15 and loop.observed.state in (ACQUIRE, LOCKED), "acquisition left its band")
    loop.write(OVERRIDE, 0x00)
    searched = await loop.until(lambda observed: observed.state == SEARCH, 10)
    check(searched is not None, "clearing the override started no search")
    ended = await loop.until(lambda observed: observed.lock or observed.loss_of_lock, 6000)
    check(ended is not None, "neither lock nor loss_of_lock within 6000 cycles of the release")
    observed = loop.observed
    if observed.lock:
        check(observed.band in search_bands("tt", 16), f"locked on band {observed.band}")
    dut._log.info("override: lock %d, loss_of_lock %d, band %d after %s cycles", observed.lock,
                  observed.loss_of_lock, observed.band, ended)
    pump_check(loop, check, "override")
    shadow_check(loop, check, "override")
    check.finish()


@cocotb.test()
async def acquisition_time_out(dut):
    """A band far too fast keeps the loop slipping near mid-code until the time-out flags it."""
    check = Checks("acquisition_time_out", dut._log)
    loop = await start(dut, "tt", seed=9, shadow=True)
    loop.write(BAND, 0)
    loop.write(OVERRIDE, 0x01)
    entered = await loop.until(lambda observed: observed.state == ACQUIRE, 200)
    check(entered is not None, "no acquisition on the overridden band")
    codes = []
    flagged = None
    for cycle in range(1, 2200):
        observed = decode(await loop.step())
        codes.append(observed.code)
        if observed.loss_of_lock:
            flagged = cycle
            break
    check(flagged is not None and 2048 <= flagged <= 2052,
          f"loss of lock flagged {flagged} cycles into acquisition, 2048 to 2052 expected")
    check(min(codes) > 0 and max(codes) < 1023, f"codes {min(codes)} to {max(codes)} reached a DAC end")
    check(await loop.until(lambda observed: observed.state == ACQUIRE, 4) is not None,
          "acquisition not started again on the overridden band")
    loop.write(STATUS, LOSS_BIT)
    loop.write(OVERRIDE, 0x00)
    locked = await loop.until(lambda observed: observed.lock, 3000)
    check(locked is not None, "no lock after the override was cleared")
    check(not loop.observed.loss_of_lock, "loss of lock flagged after the release")
    dut._log.info("time-out: flagged after %s cycles at codes %d to %d, lock %s cycles after release", flagged,
                  min(codes), max(codes), locked)
    pump_check(loop, check, "time-out")
    shadow_check(loop, check, "time-out")
    check.finish()


@cocotb.test()
async def run_toggled_through_the_search(dut):
    """run cleared at each offset into a search and set the next cycle: only the new search counts."""
    check = Checks("run_toggled_through_the_search", dut._log)
    loop = await start(dut, "tt", seed=10, shadow=True)
    offsets = sorted(set(range(0, 292, 4)) | set(range(215, 226)))
    late = []
    for number, offset in enumerate(offsets):
        name = f"offset {offset}"
        if number:
            loop.write(CONTROL, 0x06)
            loop.write(CONTROL, 0x07)
        check(await loop.until(lambda observed: observed.state == SEARCH, 400) is not None, f"{name}: no search")
        await loop.run(offset)
        loop.write(CONTROL, 0x06)
        loop.write(CONTROL, 0x07)
        await loop.until(lambda observed: observed.state == IDLE, 10)
        check(await loop.until(lambda observed: observed.state == SEARCH, 100) is not None, f"{name}: no new search")
        searching = 1 + (await loop.until(lambda observed: observed.state != SEARCH, 400) or 400)
        check(loop.observed.state == ACQUIRE and 287 <= searching <= 291,
              f"{name}: search ended after {searching} cycles in state {loop.observed.state}")
        band = loop.observed.band
        steps = counting = 0
        for _ in range(40):
            observed = decode(await loop.step())
            steps += observed.band != band
            counting += observed.counting
        check(steps == 0 and counting == 0, f"{name}: {steps} band steps and {counting} counting cycles in acquisition")
        if not 287 <= searching <= 291:
            late.append(offset)
    locked = await loop.until(lambda observed: observed.lock, 3000)
    check(locked is not None, "no lock after the last toggle")
    dut._log.info("run toggles: %d offsets, searches of another length at %s", len(offsets), late)
    pump_check(loop, check, "toggles")
    shadow_check(loop, check, "toggles")
    check.finish()


@cocotb.test()
async def code_override_across_a_byte(dut):
    """The override moves from CODE_HIGH's write, up and down across the byte boundary."""
    check = Checks("code_override_across_a_byte", dut._log)
    loop = await start(dut, "tt", seed=11, shadow=True)
    await loop.until(lambda observed: observed.lock, 3000)
    loop.write(CODE_LOW, 0xFF)
    loop.write(CODE_HIGH, 0x01)
    loop.write(OVERRIDE, 0x02)
    await loop.settle_writes()
    check(loop.observed.code == 0x1FF, f"override of 0x1ff reads {loop.observed.code:#x}")
    for low, high, old, new in ((0x00, 0x02, 0x1FF, 0x200), (0xFF, 0x01, 0x200, 0x1FF),
                                (0x00, 0x03, 0x1FF, 0x300), (0xFF, 0x02, 0x300, 0x2FF)):
        name = f"{old:#x} to {new:#x}"
        loop.write(CODE_LOW, low)
        codes = []
        for _ in range(6):
            codes.append(decode(await loop.step()).code)
        check(set(codes) == {old}, f"{name}: CODE_LOW alone moved the code through {sorted(set(codes))}")
        loop.write(CODE_HIGH, high)
        codes = []
        for _ in range(6):
            codes.append(decode(await loop.step()).code)
        changes = [later for earlier, later in zip([old] + codes, codes) if later != earlier]
        check(changes == [new], f"{name}: codes after CODE_HIGH {codes}")
        check(await loop.read(CODE_NOW_LOW) == new & 0xFF, f"{name}: CODE_NOW_LOW")
    loop.write(OVERRIDE, 0x00)
    await loop.settle_writes()
    relocked = await loop.until(lambda observed: observed.lock, 4000)
    check(relocked is not None or loop.observed.loss_of_lock, "neither lock nor a flag after the override")
    pump_check(loop, check, "code override")
    shadow_check(loop, check, "code override")
    check.finish()


# random register sequences, whose results are figures and never failures
SEQUENCES = 200
SEQUENCE_WRITES = (3, 10)
SEQUENCE_SPAN = 800
QUIET_LIMIT = 6000


def register_sequence(seed):
    """Writes of one random sequence: (cycle, address, data), then run set and the flags cleared."""
    rng = random.Random(seed)
    writes = []
    for _ in range(rng.randint(*SEQUENCE_WRITES)):
        cycle = rng.randrange(SEQUENCE_SPAN)
        choice = rng.random()
        if choice < 0.15:
            address, data = CONTROL, rng.choice([0, 1, 3, 5, 7, 7, 7, 6])
        elif choice < 0.30:
            address, data = RATIO, rng.choice([12, 13, 14, 15, 16, 16, 11, 17, 0])
        elif choice < 0.50:
            address, data = OVERRIDE, rng.choice([0, 0, 1, 2, 4, 8, 1, 3, 12, 15])
        elif choice < 0.60:
            address, data = BAND, rng.randrange(16)
        elif choice < 0.68:
            address, data = CODE_LOW, rng.randrange(256)
        elif choice < 0.76:
            address, data = CODE_HIGH, rng.choice([0, 1, 2, 3, 4])
        elif choice < 0.82:
            address, data = PCODE, rng.randrange(9)
        elif choice < 0.90:
            address, data = K, rng.choice([-12, -10, -8, -6, -5, -3, 0, 2, 3, -13]) & 0xFF
        elif choice < 0.95:
            address, data = STATUS, rng.choice([0x02, 0x7E, 0x70])
        else:
            address, data = rng.randrange(9, 32), rng.randrange(256)
        writes.append((cycle, address, data))
    writes.sort()
    writes.append((SEQUENCE_SPAN, CONTROL, 0x01 | (rng.randrange(4) << 1)))
    writes.append((SEQUENCE_SPAN + 1, STATUS, 0x7E))
    return writes


@cocotb.test()
async def random_register_sequences(dut):
    """Each sequence from reset, closed around the plant, the twin's registers compared in every cycle."""
    log = dut._log
    misses, differing = [], []
    for seed in range(1, SEQUENCES + 1):
        loop = await start(dut, "tt", seed=1000 + seed, shadow=True, registers=True)
        writes = register_sequence(seed)
        cycle = 0
        for when, address, data in writes:
            if when > cycle:
                await loop.run(when - cycle)
                cycle = when
            loop.write(address, data)
        await loop.settle_writes()
        ended = await loop.until(lambda observed: observed.lock or observed.loss_of_lock or observed.trim_at_limit,
                                 QUIET_LIMIT)
        observed = loop.observed
        if ended is None:
            misses.append({"seed": seed, "state": observed.state, "band": observed.band, "code": observed.code})
            log.warning("sequence %d: neither lock nor a flag, state %d band %d code %d", seed, observed.state,
                        observed.band, observed.code)
        if loop.register_differences:
            cycle, register, theirs, mine = loop.first_register
            differing.append({"seed": seed, "cycle": cycle, "register": register, "rtl": theirs, "twin": mine})
            log.warning("sequence %d: the twin's %s differs first at cycle %d (RTL %s, twin %s)", seed, register,
                        cycle, theirs, mine)
    record = {"sequences": SEQUENCES, "misses": misses, "differing": differing}
    path = os.environ.get("LOGIC_FIGURES_FILE")
    if path:
        with open(path, "w") as stream:
            stream.write(json.dumps(record) + "\n")
    log.info("random sequences: %d, misses %d, twin differences %d", SEQUENCES, len(misses), len(differing))


@cocotb.test()
async def illegal_register_writes(dut):
    check = Checks("illegal_register_writes", dut._log)
    loop = await start(dut, "tt", seed=6)
    await cold_start(loop, check, "tt")
    await loop.run(100)

    async def refused(address, value, bit, name, kept):
        loop.write(address, value)
        await loop.settle_writes()
        status = await loop.read(STATUS)
        now = await loop.read(address)
        check(status & bit, f"{name}: not flagged")
        check(now == kept, f"{name}: register reads {now}, {kept} kept")
        check(loop.observed.state == LOCKED and loop.observed.lock, f"{name}: lock or state changed")
        loop.write(STATUS, bit)
        await loop.settle_writes()
        check(not (await loop.read(STATUS)) & bit, f"{name}: flag not cleared")

    for value in (0, 11, 17, 31, 255):
        await refused(RATIO, value, RATIO_ERROR, f"ratio {value}", 16)
    for value in (3, 15, 0x80, 0xF3):
        await refused(K, value, K_ERROR, f"k {value - 256 if value > 127 else value}", 0xFB)
    await refused(PCODE, 8, VALUE_ERROR, "pcode 8", 0)
    await refused(BAND, 16, VALUE_ERROR, "band 16", 0)
    await refused(CODE_HIGH, 4, VALUE_ERROR, "code high 4", 2)
    await refused(OVERRIDE, 0x10, VALUE_ERROR, "override bit 4", 0)
    await refused(CONTROL, 0x08, VALUE_ERROR, "control bit 3", 7)
    check(loop.observed.ratio == 16, f"ratio in force {loop.observed.ratio}")

    # legal writes still act
    loop.write(K, 0xF8)
    loop.write(OVERRIDE, 0x08)
    await loop.settle_writes()
    check(await read_signed(loop, K_NOW) == -8, "k override of -8 not in force")
    loop.write(OVERRIDE, 0x00)
    await loop.settle_writes()
    check(loop.observed.lock and not loop.observed.loss_of_lock, "lock lost during the writes")
    check.finish()


@cocotb.test()
async def reset_in_every_state(dut):
    check = Checks("reset_in_every_state", dut._log)
    loop = await start(dut, "tt", seed=7)
    targets = {IDLE: "idle", BIAS: "bias", SEARCH: "search", ACQUIRE: "acquire", LOCKED: "locked", WALK: "walk"}
    for state, name in targets.items():
        if state == IDLE:
            await loop.until(lambda observed: observed.lock, 3000)
            loop.write(CONTROL, 0x00)
            await loop.settle_writes()
        elif state == WALK:
            await loop.until(lambda observed: observed.lock, 3000)
            loop.write(RATIO, 13)
        reached = await loop.until(lambda observed, state=state: observed.state == state, 3000)
        check(reached is not None, f"{name}: state never reached")
        await loop.run(3)
        await loop.reset(cycles=4, phase_ps=700 + 500 * state)
        value = dut.observed.value
        check(value.is_resolvable, f"{name}: unknown output after reset: {value}")
        if value.is_resolvable:
            observed = decode(value.to_unsigned())
            check(not observed.pen and observed.prst and not observed.lock and not observed.trim_done
                  and observed.code == 512 and observed.ratio == 16,
                  f"{name}: outputs after reset {observed}")
    settled = await loop.settle(3000)
    check(settled is not None, "no settled lock after the last reset")
    check.finish()
