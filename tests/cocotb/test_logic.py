import math

import cocotb
from cocotb.triggers import Timer

from loop import (ACQUIRE, BIAS, CODE_HIGH, CONTROL, IDLE, K, K_NOW, LOCKED, OVERRIDE, PCODE, PCODE_NOW, RATIO,
                  SEARCH, SIGMA_HIGH, SIGMA_LOW, SIGMA_MIDDLE, STATUS, WALK, BAND, Checks, Loop, decode, load, plant)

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


async def start(dut, corner="tt", seed=1, jitter=PERIOD_JITTER, shadow=False):
    loop = Loop(dut, plant(corner, seed, jitter=jitter), shadow=shadow)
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
    count = int(loop.dut.pump_on_while_counting.value)
    check(count == 0, f"{name}: pump on in {count} cycles of a counting window")
    lines = int(loop.dut.lines_off_code.value)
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

    # a slip of one count is tolerated, one of two more is flagged and starts a new search
    loop.plant.slip(1)
    await loop.run(200)
    check(loop.observed.lock and not loop.observed.loss_of_lock, "slip of one count flagged")
    loop.plant.slip(2)
    flagged = await loop.until(lambda observed: observed.loss_of_lock, 10)
    check(flagged is not None, "slip of two counts not flagged within 10 cycles")
    check(loop.observed.state == SEARCH, f"after the slip: state {loop.observed.state}, not a search")
    relocked = await loop.until(lambda observed: observed.lock, 3000)
    check(relocked is not None, "no lock after the slip")
    status = await loop.read(STATUS)
    check(status & LOSS_BIT, "loss of lock not sticky")
    loop.write(STATUS, LOSS_BIT)
    await loop.settle_writes()
    check(not loop.observed.loss_of_lock, "loss of lock not cleared")
    check.finish()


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
