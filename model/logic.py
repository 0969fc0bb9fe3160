"""The logic of rtl/ per reference cycle, register for register, to close the model's loop.

Every module keeps the registers of its RTL and computes their next values from the present ones
at the rising edge of clk_ref, so a signal takes as many cycles here as in the RTL. Two parts are
functional: the fb counter counts exactly, with no Gray capture error, and the multiplier forms its
product in one step and holds it ready after as many cycles as the RTL takes.
"""

import re
from dataclasses import dataclass
from pathlib import Path

from .loop import ModelError

# a link to rtl/trim_tables.svh in the repository, and a copy of it in an installed package
TABLES = Path(__file__).resolve().parent / "trim_tables.svh"

FRACTION_BITS = 12
CODE_BITS = 10
ACC_BITS = CODE_BITS + FRACTION_BITS
ACC_TOP = (1 << ACC_BITS) - 1
MID_CODE = 1 << (ACC_BITS - 1)
COUNT_MASK = 0xFF

IDLE, BIAS, SEARCH, ACQUIRE, LOCKED, WALK = range(6)
STATES = ("idle", "bias", "search", "acquire", "locked", "walk")

# register addresses
CONTROL, RATIO, OVERRIDE, BAND, CODE_LOW, CODE_HIGH, PCODE, K, STATUS = range(9)
STATE, BAND_NOW, CODE_NOW_LOW, CODE_NOW_HIGH, PCODE_NOW, K_NOW = range(9, 15)
SIGMA_LOW, SIGMA_MIDDLE, SIGMA_HIGH = range(15, 18)

# 1/beta in Q3.12, beta = 0.233 * 1.0545^pcode, as jitter_meter.sv holds it
INVERSE_BETA = (17579, 16671, 15809, 14992, 14217, 13483, 12786, 12125)

QUOTIENT_BITS = 39


class LogicError(ModelError):
    pass


def signed5(value):
    value &= 0x1F
    return value - 32 if value & 0x10 else value


@dataclass(frozen=True)
class TrimTables:
    sigma_scale: tuple
    trimmed_scale: tuple
    refer_scale: tuple
    trimmed_refer: tuple
    code_limit: tuple
    k_gain: tuple

    @classmethod
    def parse(cls, text):
        """The tables as rtl/trim.sv includes them."""
        values = {}
        for name in ("sigma_scale", "trimmed_scale", "refer_scale", "trimmed_refer", "code_limit", "k_gain"):
            found = re.search(rf"function\s+automatic\s+logic\s*\[\d+:0\]\s*{name}\s*\(.*?\);(.*?)endfunction", text,
                              re.S)
            if not found:
                raise LogicError(f"the trim tables lack the function {name}")
            entries = re.findall(r"(3'd(\d)|default)\s*:\s*return\s+\d+'d(\d+)\s*;", found.group(1))
            table = {}
            for label, index, value in entries:
                table[7 if label == "default" else int(index)] = int(value)
            if sorted(table) != list(range(8)):
                raise LogicError(f"the trim table {name} does not hold exactly eight codes")
            values[name] = tuple(table[code] for code in range(8))
        return cls(**values)

    @classmethod
    def load(cls, path=TABLES):
        path = Path(path)
        if not path.is_file():
            raise LogicError(f"no trim tables at {path}")
        return cls.parse(path.read_text())


class Registers:
    def __init__(self, band_bits):
        self.band_bits = band_bits
        self.run = 1
        self.trim_enable = 1
        self.background_enable = 1
        self.ratio = 16
        self.ratio_changed = 0
        self.ratio_up = 0
        self.band_released = 0
        self.override_band = self.override_code = self.override_pcode = self.override_k = 0
        self.band_value = 0
        self.code_value = 512
        self.code_low = 0
        self.pcode_value = 0
        self.k_value = -5
        self.loss_of_lock = 0
        self.ratio_error = self.k_error = self.value_error = 0

    def posedge(self, write, loss, expired=0):
        """write is (address, data) or None."""
        lost = int(bool(loss or expired))
        self.ratio_changed = 0
        self.band_released = 0
        if lost:
            self.loss_of_lock = 1
        if write is None:
            return
        address, data = write
        data &= 0xFF
        if address == CONTROL:
            if data >> 3:
                self.value_error = 1
            else:
                self.run, self.trim_enable, self.background_enable = data & 1, (data >> 1) & 1, (data >> 2) & 1
        elif address == RATIO:
            if not 12 <= data <= 16:
                self.ratio_error = 1
            elif data != self.ratio:
                self.ratio_up = int(data > self.ratio)
                self.ratio = data
                self.ratio_changed = 1
        elif address == OVERRIDE:
            if data >> 4:
                self.value_error = 1
            else:
                self.band_released = int(self.override_band and not data & 1)
                self.override_band, self.override_code = data & 1, (data >> 1) & 1
                self.override_pcode, self.override_k = (data >> 2) & 1, (data >> 3) & 1
        elif address == BAND:
            if data >> self.band_bits:
                self.value_error = 1
            else:
                self.band_value = data
        elif address == CODE_LOW:
            self.code_low = data
        elif address == CODE_HIGH:
            if data >> 2:
                self.value_error = 1
            else:
                self.code_value = (data << 8) | self.code_low
        elif address == PCODE:
            if data >> 3:
                self.value_error = 1
            else:
                self.pcode_value = data
        elif address == K:
            value = data - 256 if data & 0x80 else data
            if not -12 <= value <= 2:
                self.k_error = 1
            else:
                self.k_value = signed5(data)
        elif address == STATUS:
            if data & 0x02:
                self.loss_of_lock = lost
            if data & 0x10:
                self.ratio_error = 0
            if data & 0x20:
                self.k_error = 0
            if data & 0x40:
                self.value_error = 0
        else:
            self.value_error = 1


class Sequencer:
    def __init__(self, bias_cycles=64, acquire_cycles=2048, k_start=2, k_preset=-5, step_codes=256):
        self.bias_cycles = bias_cycles
        self.acquire_cycles = acquire_cycles
        self.k_start = k_start
        self.k_preset = k_preset
        self.step_codes = step_codes
        self.state = IDLE
        self.timer = 0
        self.sign_before = 0
        self.walk_end = 0
        self.pen = 0
        self.prst = 1
        self.fast = 0
        self.bias_enable = 0
        self.start_search = 0
        self.start_walk = 0
        self.search_enable = 0
        self.search_tag = 0
        self.walk_up = 0
        self.lead = 0
        self.integral_enable = 0
        self.integral_load = 1
        self.lock_enable = 0
        self.trim_active = 0
        self.expired = 0
        self.k = k_start

    def timed_out(self):
        return int(self.state == ACQUIRE and self.timer == self.acquire_cycles - 1)

    def next_state(self, run, ratio_changed, override_band, band_released, found, lock, loss):
        state = self.state
        search_or_acquire = ACQUIRE if override_band else SEARCH
        if not run:
            return IDLE
        if state == IDLE:
            return BIAS
        if state == BIAS:
            return search_or_acquire if self.timer == self.bias_cycles - 1 else BIAS
        if state == SEARCH:
            return ACQUIRE if override_band or (found and not ratio_changed) else SEARCH
        if state in (ACQUIRE, LOCKED):
            if loss or self.timed_out():
                return search_or_acquire
            if band_released:
                return SEARCH
            if ratio_changed:
                return ACQUIRE if override_band else WALK
            return LOCKED if lock else state
        if state == WALK:
            return ACQUIRE if override_band or (self.walk_end and not ratio_changed) else WALK
        return IDLE

    def posedge(self, run, ratio_changed, ratio_up, override_band, band_released, sign, slip, code, search_done,
                done_tag, reload, lock, loss):
        state = self.state
        found = int(search_done and done_tag == self.search_tag)
        timed_out = self.timed_out()
        following = self.next_state(run, ratio_changed, override_band, band_released, found, lock, loss)
        toward = code <= 512 if ratio_up else code >= 512
        far = code > 512 + self.step_codes if ratio_up else code < 512 - self.step_codes
        restart = state in (ACQUIRE, LOCKED) and override_band and ratio_changed
        walk_start = following == WALK and (state != WALK or ratio_changed)
        search_start = following == SEARCH and (state != SEARCH or ratio_changed)
        acquire_start = following == ACQUIRE and (state != ACQUIRE or timed_out or loss or restart)
        relaunch = acquire_start and state in (ACQUIRE, LOCKED)
        running = following in (ACQUIRE, LOCKED)

        k = self.k
        if acquire_start:
            k = self.k_start
        elif following == LOCKED:
            k = self.k_preset
        elif state == ACQUIRE and slip:
            k = min(self.k + 1, self.k_start)
        elif state == ACQUIRE and sign != self.sign_before and self.k > self.k_preset:
            k = self.k - 1

        if following in (IDLE, BIAS, SEARCH):
            load = 1
        elif following == WALK:
            load = int((walk_start and toward) or reload)
        else:
            load = 0

        counting = following == state and state in (BIAS, ACQUIRE) and not acquire_start
        self.timer = self.timer + 1 if counting else 0
        self.expired = int(timed_out and run)
        self.sign_before = sign
        self.pen = int(running)
        self.prst = int(not running)
        self.fast = int(following == BIAS)
        self.bias_enable = int(following != IDLE)
        self.lock_enable = int(running and not relaunch)
        self.trim_active = int(following == LOCKED)
        self.integral_enable = int(running)
        self.start_search = int(search_start)
        self.start_walk = int(walk_start)
        self.search_enable = int(following in (SEARCH, WALK))
        if search_start or walk_start:
            self.search_tag ^= 1
        if walk_start:
            self.walk_up = int(ratio_up)
            self.lead = 0 if toward else 2 if far else 1
        self.walk_end = int(state == WALK and found and not ratio_changed)
        self.integral_load = load
        self.k = k
        self.state = following


class BandSearch:
    IDLE, LEAD, SETTLE, COUNT = range(4)

    def __init__(self, band_bits=4, settle_cycles=8, threshold=66, up_threshold=64):
        self.band_bits = band_bits
        self.slowest = (1 << band_bits) - 1
        self.settle_cycles = settle_cycles
        self.threshold = threshold
        self.up_threshold = up_threshold
        self.state = self.IDLE
        self.walking = 0
        self.up = 0
        self.bit_index = 0
        self.result = 0
        self.band = 0
        self.timer = 0
        self.start_count = 0
        self.steps = 0
        self.reload = 0
        self.done = 0
        self.done_tag = 0

    @property
    def busy(self):
        return self.state != self.IDLE

    def posedge(self, enable, start, walk, walk_up, lead, tag, band_from, fb_count):
        mask = self.slowest
        measured = (fb_count - self.start_count) & COUNT_MASK
        fast = measured >= self.threshold
        result_next = (self.result + (1 << self.bit_index) if fast else self.result) & mask
        self.done = 0
        self.reload = 0
        if not enable:
            self.state = self.IDLE
            self.timer = 0
        elif start:
            self.state = self.SETTLE
            self.walking = 0
            self.bit_index = self.band_bits - 1
            self.result = 0
            self.band = (1 << (self.band_bits - 1)) - 1
            self.timer = 0
            self.done_tag = tag
        elif walk:
            self.state = self.SETTLE if lead == 0 else self.LEAD
            self.walking = 1
            self.up = walk_up
            self.steps = lead
            self.band = band_from
            self.timer = 0
            self.done_tag = tag
        elif self.state == self.LEAD:
            steps = self.steps
            self.steps = (steps - 1) & 3
            if self.up and self.band != 0:
                self.band -= 1
            elif not self.up and self.band != self.slowest:
                self.band += 1
            if steps == 1:
                self.reload = 1
                self.state = self.SETTLE
        elif self.state == self.SETTLE:
            timer = self.timer
            self.timer = (timer + 1) & 0x3F
            if timer == self.settle_cycles - 1:
                self.state = self.COUNT
                self.timer = 0
                self.start_count = fb_count
        elif self.state == self.COUNT:
            timer = self.timer
            self.timer = (timer + 1) & 0x3F
            if timer == 63:
                self.state = self.SETTLE
                self.timer = 0
                if not self.walking:
                    self.result = result_next
                    if self.bit_index == 0:
                        self.band = result_next
                        self.state = self.IDLE
                        self.done = 1
                    else:
                        self.bit_index -= 1
                        self.band = (result_next + (1 << self.bit_index) - 1) & mask
                elif self.up and measured < self.up_threshold and self.band != 0:
                    self.band -= 1
                elif not self.up and fast and self.band != self.slowest:
                    self.band += 1
                else:
                    self.state = self.IDLE
                    self.done = 1
        else:
            self.timer = 0


class LockDetect:
    def __init__(self):
        self.previous = 0
        self.reset_state()

    def reset_state(self):
        self.difference = 0
        self.window = 0
        self.window_changed = 0
        self.stable = 0
        self.block = 0
        self.ones = 0
        self.share_ok = 0
        self.end_cycles = 0
        self.locked_difference = 0
        self.offset_cycles = 0
        self.lock = 0
        self.loss = 0

    def posedge(self, enable, fb_count, sign, at_end):
        delta = (fb_count - self.previous) & COUNT_MASK
        self.previous = fb_count
        if not enable:
            self.reset_state()
            return
        share_ok = self.share_ok
        delta_signed = delta - 256 if delta & 0x80 else delta
        changed = delta != 1
        difference_next = ((self.difference + delta_signed - 1 + 128) & 0xFF) - 128
        drift = ((difference_next - self.locked_difference + 128) & 0xFF) - 128
        ones_next = self.ones + sign

        self.difference = difference_next
        loss = 0
        window = self.window
        self.window = (window + 1) & 0x3F
        if window == 63:
            if self.window_changed or changed:
                stable = 0
            elif self.stable != 2:
                stable = self.stable + 1
            else:
                stable = self.stable
            self.window_changed = 0
        else:
            stable = self.stable
            self.window_changed = int(self.window_changed or changed)

        block = self.block
        self.block = (block + 1) & 0xFF
        if block == 255:
            self.share_ok = int(64 <= ones_next <= 192)
            self.ones = 0
        else:
            self.ones = ones_next

        end_cycles = self.end_cycles
        if not at_end:
            self.end_cycles = 0
        elif end_cycles != 63:
            self.end_cycles = end_cycles + 1

        # a capture error undoes itself the next cycle, an offset of one held three cycles is a slip
        offset = drift in (1, -1)
        offset_cycles = self.offset_cycles
        if not self.lock or not offset:
            self.offset_cycles = 0
        elif offset_cycles != 3:
            self.offset_cycles = offset_cycles + 1

        if not self.lock:
            if self.stable == 2 and share_ok and not changed:
                self.lock = 1
                self.locked_difference = difference_next
            if at_end and end_cycles == 63:
                loss = 1
        elif drift >= 2 or drift <= -2 or (offset and offset_cycles == 2) or (at_end and end_cycles == 63):
            self.lock = 0
            loss = 1
            stable = 0
            self.offset_cycles = 0
        self.stable = stable
        self.loss = loss


class Integral:
    def __init__(self):
        self.started = 0
        self.acc_reg = 0
        self.residue = 0
        self.code_reg = 0
        self.bb_late = 0

    def acc(self, preset=MID_CODE):
        return self.acc_reg if self.started else preset

    def code(self, preset=MID_CODE):
        return self.code_reg if self.started else preset >> FRACTION_BITS

    def posedge(self, enable, load, k, preset=MID_CODE):
        acc = self.acc(preset)
        shift = 0 if k < -12 else 14 if k > 2 else k + 12
        step = 1 << shift
        if load:
            following = preset
        elif not enable:
            following = acc
        elif self.bb_late:
            following = min(acc + step, ACC_TOP)
        else:
            following = 0 if acc < step else acc - step
        # the sigma-delta takes the accumulator's next value, so a decision retimed at the falling
        # edge reaches the code at the next rising edge
        residue_sum = self.residue + (following & ((1 << FRACTION_BITS) - 1))
        code_sum = (following >> FRACTION_BITS) + (residue_sum >> FRACTION_BITS)
        self.started = 1
        self.acc_reg = following
        self.residue = residue_sum & ((1 << FRACTION_BITS) - 1)
        self.code_reg = (1 << CODE_BITS) - 1 if code_sum >> CODE_BITS else code_sum
        return self.code_reg

    def negedge(self, bb):
        self.bb_late = int(bb)


class DacDecoder:
    """dac_decoder.sv: the binary code and each DAC line in a flip-flop of its own."""

    def __init__(self, fine_bits=5, code_bits=CODE_BITS, reset_code=MID_CODE >> FRACTION_BITS):
        self.fine_bits = fine_bits
        self.code_bits = code_bits
        self.units = (1 << (code_bits - fine_bits)) - 1
        self.load(reset_code)

    def load(self, code):
        self.code = code
        self.fine = code & ((1 << self.fine_bits) - 1)
        upper = code >> self.fine_bits
        self.unit = (1 << upper) - 1
        self.replica = upper

    def posedge(self, code_next):
        self.load(code_next)


def segment_value(samples):
    """L^2 times the variance of one segment about its least-squares line, as jitter_meter.sv forms it."""
    length = len(samples)
    bits = length.bit_length() - 1
    base = samples[0]
    offsets = [0] + [max(-(1 << 19), min((1 << 19) - 1, value - base)) for value in samples[1:]]
    sum1 = sum(offsets)
    sum2 = sum(value * value for value in offsets)
    sum_xy = sum(index * value for index, value in enumerate(offsets))
    partial = (sum2 << bits) - sum1 * sum1
    trend = 2 * sum_xy - sum1 * (length - 1)
    magnitude = abs(trend)
    shift = max(magnitude.bit_length() - 24, 0)
    short = magnitude >> shift
    square = (3 * short * short) << (2 * shift)
    slope = (square >> (2 * bits)) + (square >> (4 * bits)) + (square >> (6 * bits))
    return partial - slope if partial > slope else 0


def window_result(samples, signs, segment_bits, k, pcode):
    """(variance, j_code, kept segments, division used) of one window."""
    length = 1 << segment_bits
    total = 0
    kept = 0
    segments = len(samples) // length
    for index in range(segments):
        part = samples[index * length:(index + 1) * length]
        ones = sum(signs[index * length:(index + 1) * length])
        if length <= 4 * ones <= 3 * length:
            total += segment_value(part)
            kept += 1
    divided = 0 < kept < segments
    if kept == 0:
        fine = 0
    elif kept == segments:
        fine = (total >> ((segments.bit_length() - 1) + 2 * segment_bits)) & ((1 << 39) - 1)
    else:
        fine = min((total >> (2 * segment_bits)) // kept, (1 << 39) - 1)
    shift = 16 if k < -12 else 30 if k > 2 else k + 28
    j_code = min((fine * INVERSE_BETA[pcode]) >> shift, (1 << 24) - 1)
    return (fine >> 16) & ((1 << 24) - 1), j_code, kept, divided


class Multiplier:
    """multiplier.sv: radix 4 from the top nonzero digit, client 0 first, the product held while asked for."""

    IDLE, RUN, DONE = range(3)

    def __init__(self):
        self.state = self.IDLE
        self.owner = 0
        self.a = 0
        self.b = 0
        self.index = 0
        self.product = 0

    @property
    def ready0(self):
        return int(self.state == self.DONE and self.owner == 0)

    @property
    def ready1(self):
        return int(self.state == self.DONE and self.owner == 1)

    def posedge(self, request0, operands0, request1, operands1):
        requested = request1 if self.owner else request0
        if self.state == self.IDLE:
            if request0 or request1:
                self.state = self.RUN
                self.owner = 0 if request0 else 1
                self.a, self.b = operands0 if request0 else operands1
                self.index = max(self.b.bit_length() - 1, 0) // 2
                self.product = 0
        elif self.state == self.RUN:
            index = self.index
            self.index = (index - 1) % 16
            if not requested:
                self.state = self.IDLE
            elif index == 0:
                self.state = self.DONE
                self.product = self.a * self.b
        elif not requested:
            self.state = self.IDLE


def pick(value, index):
    """Bit index of value, sign-extended above its width as Python integers are, zero outside 0 to 127."""
    return (value >> index) & 1 if 0 <= index <= 127 else 0


class JitterMeter:
    """jitter_meter.sv register for register: the per-cycle sums, then the segment's arithmetic a bit a cycle."""

    IDLE, TREND, TREND_AGAIN, WAIT_SQUARE, CROSS, SUM, BOOK, DIVIDE, SCALE, JPASS, RESULT = range(11)

    def __init__(self, min_window_log2=6):
        self.min_window_log2 = min_window_log2
        self.started = 0
        self.window_bits = min_window_log2
        self.segment_bits = 4
        self.k_held = 0
        self.pcode_held = 0
        self.count = 0
        self.acc_before = 0
        self.u = 0
        self.square = 0
        self.ones = 0
        self.regular_so_far = 0
        self.first_late = 0
        self.last_late = 0
        self.keep_late = 0
        self.win_first_late = 0
        self.win_last_late = 0
        self.sum1 = 0
        self.sum2 = 0
        self.running = 0
        self.window_whole = 0
        self.state = self.IDLE
        self.multiply = 0
        self.position = 0
        self.offset = 0
        self.square_pending = 0
        self.trend_borrow = 0
        self.trend_seen = 0
        self.trend_negative = 0
        self.top_plus = 0
        self.top_minus = 0
        self.trend_shift = 0
        self.short_plus = 0
        self.short_minus = 0
        self.mean_square = 0
        self.carry = 0
        self.job_full = 0
        self.job_sum1 = 0
        self.job_negative = 0
        self.job_sum2 = 0
        self.job_running = 0
        self.job_keep = 0
        self.job_first = 0
        self.job_last = 0
        self.job_whole = 0
        self.window_sum = 0
        self.window_empty = 1
        self.kept_count = 0
        self.remainder = 0
        self.quotient = 0
        self.saturated = 0
        self.variance = 0
        self.j_code = 0
        self.kept = 0
        self.valid = 0
        self.done_count = 0

    @property
    def shift(self):
        return 0 if self.k_held < -12 else 14 if self.k_held > 2 else self.k_held + 12

    def short(self):
        return self.short_minus if self.trend_negative else self.short_plus

    def operands(self):
        if self.square_pending:
            return self.job_sum1, self.job_sum1
        if self.state in (self.SCALE, self.JPASS):
            return self.quotient, INVERSE_BETA[self.pcode_held]
        short = self.short()
        return 3 * short, short

    def posedge(self, enable, acc, sign, k, pcode, window_log2, segment_log2, ready, product):
        shift, bits = self.shift, self.segment_bits
        step = 1 << shift
        window_mask = (1 << self.window_bits) - 1
        segment_mask = (1 << bits) - 1
        length = 1 << bits
        index = self.count & segment_mask
        segment_first, segment_last = index == 0, index == segment_mask
        window_first, window_last = (self.count >> bits) == 0, self.count == window_mask

        # a step of exactly 0 or +-2^k in steps of 2^k, or the segment is dropped
        delta = (acc - self.acc_before) % (1 << 23)
        up, down = delta == step, delta == (1 << 23) - step
        regular = up or down or delta == 0
        u_next = 0 if segment_first else self.u + (1 if up else -1 if down else 0)
        ones_next = (0 if segment_first else self.ones) + sign
        bound = 1 << (19 - shift)
        in_range = shift < 4 or -bound <= u_next < bound
        regular_next = int(segment_first or (self.regular_so_far and regular and in_range))
        share_ok = length <= 4 * ones_next <= 3 * length
        sum1_next = (0 if self.first_late else self.sum1) + self.u
        sum2_next = (0 if self.first_late else self.sum2) + self.square
        running_next = 0 if self.first_late else self.running + self.sum1
        accepted = not self.job_full
        whole_next = int((1 if self.win_first_late else self.window_whole) and accepted)

        if not enable or not self.started:
            window = min(max(window_log2, self.min_window_log2), 16)
            segment = min(max(segment_log2, 4), 14)
            self.started = 1
            self.window_bits = window
            self.segment_bits = min(segment, window)
            self.k_held = k
            self.pcode_held = pcode

        if not enable:
            self.count = 0
            self.last_late = 0
            self.state = self.IDLE
            self.multiply = 0
            self.square_pending = 0
            self.job_full = 0
            self.valid = 0
            return

        self.count = 0 if window_last else self.count + 1
        if segment_first:
            square = 0
        elif up:
            square = (self.square + 2 * self.u + 1) % (1 << 28)
        elif down:
            square = (self.square - 2 * self.u + 1) % (1 << 28)
        else:
            square = self.square
        self.acc_before = acc
        self.u, self.square, self.ones, self.regular_so_far = u_next, square, ones_next, regular_next
        last_late = self.last_late
        self.first_late, self.last_late = int(segment_first), int(segment_last)
        if segment_last:
            self.keep_late = int(share_ok and regular_next)
            self.win_first_late = int(window_first)
            self.win_last_late = int(window_last)
        self.sum1, self.sum2, self.running = sum1_next, sum2_next, running_next
        if last_late:
            self.window_whole = whole_next
        self.engine(last_late, accepted, sum1_next, sum2_next, running_next, whole_next, ready, product)

    def engine(self, last_late, accepted, sum1_next, sum2_next, running_next, whole_next, ready, product):
        """The segment and window arithmetic at a rising edge, after the sums have taken theirs."""
        shift, bits, state, position = self.shift, self.segment_bits, self.state, self.position
        window_bits = self.window_bits
        all_segments = (1 << (window_bits - bits)) & 0x1FFF
        trend_bits = 3 * bits
        sum_bits = min(window_bits + 3 * bits + 2 * shift, window_bits + bits + 38)
        j_bits = min(sum_bits - 2 * bits + 15, 54)

        # C = (L - 1)*S1 - 2*W a bit a cycle, and |C| beside it
        high = pick(self.job_sum1, position - bits)
        low = pick(self.job_sum1, position)
        twice = pick(self.job_running, position - 1)
        total = (low - high if self.job_negative else high - low) - twice - self.trend_borrow
        trend_bit = total & 1
        trend_abs = trend_bit ^ self.trend_seen
        plus_top = position & 63 if trend_bit else self.top_plus
        minus_top = position & 63 if trend_abs else self.top_minus
        trend_top = minus_top if trend_bit else plus_top

        # the window's sum with the segment's terms
        cross_at = position - 2 * shift - 2 * self.trend_shift + 2 * bits
        product_bit = pick(product, position if state == self.JPASS else cross_at)
        fresh = self.job_first or self.window_empty
        ws_bit = 0 if fresh else pick(self.window_sum, position)
        sum_total = (ws_bit + pick(self.job_sum2, position - bits - 2 * shift)
                     - pick(self.mean_square, position - 2 * shift) - product_bit
                     - pick(product, cross_at + 2 * bits) - pick(product, cross_at + 4 * bits) + self.carry)
        sum_bit = sum_total & 1

        kept_next = ((0 if self.job_first else self.kept_count) + self.job_keep) & 0x1FFF
        window_end = self.job_last and self.job_whole
        remainder_twice = (self.remainder << 1) | pick(self.window_sum, position)
        remainder_less = remainder_twice - self.kept_count
        slot = (position - self.offset) % 128
        slot_valid = position >= self.offset
        if state == self.SUM:
            quotient_write, quotient_bit = self.job_last and slot_valid and slot < 39, sum_bit
        elif state == self.DIVIDE:
            quotient_write, quotient_bit = slot < 39, int(remainder_less >= 0)
        elif state == self.JPASS:
            quotient_write, quotient_bit = slot < 24, product_bit
        else:
            quotient_write, quotient_bit = False, 0

        self.valid = 0
        self.position = (position + 1) % 128
        square_pending = self.square_pending

        if self.square_pending and ready:
            self.mean_square = product
            self.multiply = 0
            self.square_pending = 0

        if state == self.IDLE:
            self.position = 0
            self.offset = 0
            self.trend_borrow = 0
            self.trend_seen = 0
            self.top_plus = 0
            self.top_minus = 0
            self.trend_shift = 0
            self.short_plus = 0
            self.short_minus = 0
            if self.job_full and self.job_keep:
                self.multiply = 1
                self.square_pending = 1
                self.state = self.TREND
            elif self.job_full:
                self.state = self.BOOK
        elif state in (self.TREND, self.TREND_AGAIN):
            self.trend_borrow = -(total >> 1)
            self.trend_seen = int(self.trend_seen or trend_bit)
            if state == self.TREND:
                self.top_plus, self.top_minus = plus_top, minus_top
                if position == trend_bits:
                    self.position = 0
                    self.trend_borrow = 0
                    self.trend_seen = 0
                    self.trend_negative = trend_bit
                    if trend_top > 23:
                        self.trend_shift = trend_top - 23
                        self.offset = trend_top - 23
                        self.state = self.TREND_AGAIN
                    else:
                        self.state = self.WAIT_SQUARE
            elif position == self.trend_shift + 23:
                self.state = self.WAIT_SQUARE
        elif state == self.WAIT_SQUARE:
            if not square_pending:
                self.multiply = 1
                self.state = self.CROSS
        elif state == self.CROSS:
            self.position = 0
            self.offset = window_bits + bits
            self.carry = 0
            if self.job_last:
                self.quotient = 0
            if ready:
                self.state = self.SUM
        elif state == self.SUM:
            self.carry = sum_total >> 1
            self.window_sum = (self.window_sum & ~(1 << position)) | (sum_bit << position)
            if position == sum_bits - 1:
                self.multiply = 0
                self.state = self.BOOK
        elif state == self.BOOK:
            self.kept_count = kept_next
            self.window_empty = int(fresh and not self.job_keep)
            self.job_full = 0
            self.position = (sum_bits - 1) % 128
            self.offset = 2 * bits
            self.remainder = 0
            if not window_end:
                self.state = self.IDLE
            elif kept_next == 0:
                self.variance = 0
                self.j_code = 0
                self.kept = 0
                self.valid = 1
                self.done_count = min(self.done_count + 1, 255)
                self.state = self.IDLE
            elif kept_next == all_segments:
                self.multiply = 1
                self.state = self.SCALE
            else:
                self.quotient = 0
                self.state = self.DIVIDE
        elif state == self.DIVIDE:
            self.position = (position - 1) % 128
            self.remainder = (remainder_less if remainder_less >= 0 else remainder_twice) & 0x3FFF
            if position == self.offset:
                self.state = self.SCALE
        elif state == self.SCALE:
            self.multiply = 1
            self.variance = (self.quotient >> 16) & 0xFFFFFF
            self.position = shift + 16
            self.offset = shift + 16
            self.saturated = 0
            if ready:
                self.quotient = 0
                self.state = self.JPASS
        elif state == self.JPASS:
            if slot >= 24 and product_bit:
                self.saturated = 1
            if position + 1 >= j_bits:
                self.multiply = 0
                self.state = self.RESULT
        elif state == self.RESULT:
            self.j_code = 0xFFFFFF if self.saturated else self.quotient & 0xFFFFFF
            self.kept = self.kept_count
            self.valid = 1
            self.done_count = min(self.done_count + 1, 255)
            self.state = self.IDLE
        else:
            self.state = self.IDLE

        # a finished segment waits in the job registers for the arithmetic
        if last_late and accepted:
            self.job_full = 1
            self.job_sum1 = abs(sum1_next) % (1 << 27)
            self.job_negative = int(sum1_next < 0)
            self.job_sum2 = sum2_next
            self.job_running = running_next
            self.job_keep = self.keep_late
            self.job_first = self.win_first_late
            self.job_last = self.win_last_late
            self.job_whole = whole_next

        if state in (self.TREND, self.TREND_AGAIN) and slot_valid and slot < 24:
            self.short_plus = (self.short_plus & ~(1 << slot)) | (trend_bit << slot)
            self.short_minus = (self.short_minus & ~(1 << slot)) | (trend_abs << slot)
        if quotient_write:
            self.quotient = (self.quotient & ~(1 << slot)) | (quotient_bit << slot)


class Trim:
    IDLE, FIRST, SCALE, REFER, SELECT, SEARCH, RESTART, FOLLOW = range(8)

    def __init__(self, tables, k_preset=-5, k_floor=-10, k_top=2):
        self.tables = tables
        self.k_preset = k_preset
        self.k_floor = k_floor
        self.k_top = k_top
        self.state = self.IDLE
        self.first_done = 0
        self.k = k_preset
        self.pcode = 0
        self.done = 0
        self.at_limit = 0
        self.sigma = 0
        self.sigma_preset = 0
        self.sigma_set = 0
        self.code_try = 0
        self.multiply = 0

    def window_log2(self):
        return 16 if self.first_done else 11

    def segment_log2(self):
        return 14 if self.first_done else 11

    def meter_enable(self, background):
        return int(self.state == self.FIRST or (self.state not in (self.IDLE, self.RESTART) and self.first_done
                                                  and background))

    def operands(self, meter_pcode, j_code):
        tables = self.tables
        if self.state == self.SCALE:
            return j_code, (tables.trimmed_scale if self.first_done else tables.sigma_scale)[meter_pcode]
        if self.state == self.REFER:
            return self.sigma, (tables.trimmed_refer if self.first_done else tables.refer_scale)[meter_pcode]
        return self.sigma_preset, tables.k_gain[self.code_try]

    def posedge(self, active, j_code, kept, meter_valid, meter_pcode, ready, product):
        tables = self.tables
        if not active:
            self.state = self.IDLE
            self.first_done = 0
            self.k = self.k_preset
            self.pcode = 0
            self.done = 0
            self.at_limit = 0
            self.multiply = 0
            return
        low = product & ((1 << 40) - 1)
        k_raw = low.bit_length() - 1 - 32 if low else -64
        best = sum(1 for code in range(7) if self.sigma_preset > tables.code_limit[code])
        moved = 4 * abs(self.sigma_preset - self.sigma_set) > self.sigma_set

        state = self.state
        if state == self.IDLE:
            self.state = self.FIRST
        elif state in (self.FIRST, self.FOLLOW):
            if meter_valid and kept:
                self.state = self.SCALE
        elif state == self.SCALE:
            if not self.multiply:
                self.multiply = 1
            elif ready:
                self.sigma = min(product >> 16, (1 << 20) - 1)
                self.multiply = 0
                self.state = self.REFER
        elif state == self.REFER:
            if not self.multiply:
                self.multiply = 1
            elif ready:
                self.sigma_preset = min(product >> 14, (1 << 20) - 1)
                self.multiply = 0
                self.state = self.SELECT
        elif state == self.SELECT:
            if self.first_done and not moved:
                self.state = self.FOLLOW
            else:
                self.code_try = best
                self.state = self.SEARCH
        elif state == self.SEARCH:
            if not self.multiply:
                self.multiply = 1
            elif ready:
                self.multiply = 0
                if k_raw >= self.k_floor:
                    self.k = min(k_raw, self.k_top)
                    self.at_limit = int(k_raw > self.k_top)
                    self.pcode = self.code_try
                    self.first_done = 1
                    self.state = self.RESTART
                elif self.code_try != 7:
                    self.code_try += 1
                else:
                    self.k = self.k_floor
                    self.at_limit = 1
                    self.pcode = 7
                    self.first_done = 1
                    self.state = self.RESTART
        elif state == self.RESTART:
            self.done = 1
            self.sigma_set = self.sigma_preset
            self.state = self.FOLLOW
        else:
            self.state = self.IDLE


@dataclass(frozen=True)
class Outputs:
    band: int
    code: int
    pcode: int
    ratio: int
    pen: int
    prst: int
    fast: int
    bias_enable: int
    lock: int
    loss_of_lock: int
    trim_done: int
    trim_at_limit: int
    state: int
    k: int
    counting: int
    fine: int = 0
    unit: int = 0
    replica: int = 0


class Logic:
    """nelqa_logic, a rising edge and a falling edge of clk_ref at a time.

    fb edges reach the logic as a running count captured at each falling edge.
    """

    def __init__(self, band_bits=4, tables=None, fine_bits=5, bias_cycles=64):
        self.band_bits = band_bits
        self.tables = tables or TrimTables.load()
        self.registers = Registers(band_bits)
        self.sequencer = Sequencer(bias_cycles=bias_cycles)
        self.search = BandSearch(band_bits)
        self.lock_detect = LockDetect()
        self.integral = Integral()
        self.meter = JitterMeter()
        self.trim = Trim(self.tables)
        self.multiplier = Multiplier()
        self.decoder = DacDecoder(fine_bits)
        self.band_out = 0
        self.pcode_out = 0
        self.s_out = 4
        self.bb_late = 0
        self.captured = 0
        self.fb_count = 0
        self.writes = []

    # settings in force, from the registers as they stand
    @property
    def k(self):
        registers = self.registers
        if registers.override_k:
            return registers.k_value
        return self.trim.k if self.sequencer.state == LOCKED else self.sequencer.k

    @property
    def pcode_now(self):
        return self.registers.pcode_value if self.registers.override_pcode else self.trim.pcode

    # outputs to the analog blocks, each from a flip-flop
    @property
    def pcode(self):
        return self.pcode_out

    @property
    def band(self):
        return self.band_out

    @property
    def code(self):
        return self.decoder.code

    @property
    def acc(self):
        return self.integral.acc()

    @property
    def at_end(self):
        code = self.acc >> FRACTION_BITS
        return int(code in (0, (1 << CODE_BITS) - 1))

    @property
    def sigma(self):
        """Latest sigma_e estimate in seconds."""
        return self.trim.sigma * 1e-15

    def outputs(self):
        sequencer, registers, decoder = self.sequencer, self.registers, self.decoder
        return Outputs(band=self.band, code=self.code, pcode=self.pcode, ratio=12 + self.s_out, pen=sequencer.pen,
                       prst=sequencer.prst, fast=sequencer.fast, bias_enable=sequencer.bias_enable,
                       lock=self.lock_detect.lock, loss_of_lock=registers.loss_of_lock, trim_done=self.trim.done,
                       trim_at_limit=self.trim.at_limit, state=sequencer.state, k=self.k,
                       counting=int(self.search.busy and sequencer.search_enable), fine=decoder.fine, unit=decoder.unit, replica=decoder.replica)

    def write(self, address, data):
        """Queue a register write; one reaches the registers at each rising edge."""
        self.writes.append((address, data))

    def posedge(self):
        """Rising edge of clk_ref: every register takes its next value from the present ones."""
        registers, sequencer, search = self.registers, self.sequencer, self.search
        lock_detect, integral, meter, trim = self.lock_detect, self.integral, self.meter, self.trim

        k, pcode, acc, at_end = self.k, self.pcode_now, self.acc, self.at_end
        run, ratio_changed, ratio_up = registers.run, registers.ratio_changed, registers.ratio_up
        override_band, band_released = registers.override_band, registers.band_released
        band_next = registers.band_value if override_band else search.band
        override_code, code_value = registers.override_code, registers.code_value
        ratio, trim_enable, background = registers.ratio, registers.trim_enable, registers.background_enable
        meter_enable = trim.meter_enable(background)
        window_log2, segment_log2 = trim.window_log2(), trim.segment_log2()
        j_code, kept, valid = meter.j_code, meter.kept, meter.valid
        multiplier = self.multiplier
        meter_request, meter_operands = meter.multiply, meter.operands()
        trim_request, trim_operands = trim.multiply, trim.operands(pcode, j_code)
        meter_ready, trim_ready, product = multiplier.ready0, multiplier.ready1, multiplier.product
        search_done, done_tag, reload = search.done, search.done_tag, search.reload
        lock, loss, expired = lock_detect.lock, lock_detect.loss, sequencer.expired
        start_search, start_walk, search_enable = sequencer.start_search, sequencer.start_walk, sequencer.search_enable
        walk_up, lead, tag = sequencer.walk_up, sequencer.lead, sequencer.search_tag
        integral_enable, integral_load = sequencer.integral_enable, sequencer.integral_load
        lock_enable, trim_active = sequencer.lock_enable, sequencer.trim_active
        fb_count = self.fb_count
        slip = int((fb_count - lock_detect.previous) & COUNT_MASK != 1)

        registers.posedge(self.writes.pop(0) if self.writes else None, loss, expired)
        sequencer.posedge(run, ratio_changed, ratio_up, override_band, band_released, self.bb_late, slip,
                          acc >> FRACTION_BITS, search_done, done_tag, reload, lock, loss)
        search.posedge(search_enable, start_search, start_walk, walk_up, lead, tag, search.band, fb_count)
        lock_detect.posedge(lock_enable, fb_count, self.bb_late, at_end)
        code_next = integral.posedge(integral_enable, integral_load, k)
        self.decoder.posedge(code_value if override_code else code_next)
        meter.posedge(meter_enable, acc, self.bb_late, k, pcode, window_log2, segment_log2, meter_ready, product)
        trim.posedge(trim_active and trim_enable, j_code, kept, valid, pcode, trim_ready, product)
        multiplier.posedge(meter_request, meter_operands, trim_request, trim_operands)
        self.band_out = band_next
        self.pcode_out = pcode
        self.s_out = (ratio - 12) & 7
        self.fb_count = self.captured
        return self.outputs()

    def negedge(self, bb, fb_total):
        """Falling edge: bb is retimed and the fb count captured; fb_total counts every fb edge so far."""
        self.bb_late = int(bb)
        self.integral.negedge(bb)
        self.captured = int(fb_total) & COUNT_MASK
