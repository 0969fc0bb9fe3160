"""Every module's registers, as the RTL names them and as model/logic.py holds them.

Each entry is (module, RTL path under the logic's top, width, signed, twin path). The harness reads
them as one vector built from this list, most significant field first, so the two can never fall
out of order.
"""

from operator import attrgetter
from pathlib import Path

FIELDS = [
    # registers
    ("registers", "registers.run", 1, False, "registers.run"),
    ("registers", "registers.trim_enable", 1, False, "registers.trim_enable"),
    ("registers", "registers.background_enable", 1, False, "registers.background_enable"),
    ("registers", "registers.ratio", 5, False, "registers.ratio"),
    ("registers", "registers.ratio_changed", 1, False, "registers.ratio_changed"),
    ("registers", "registers.ratio_up", 1, False, "registers.ratio_up"),
    ("registers", "registers.band_released", 1, False, "registers.band_released"),
    ("registers", "registers.override_band", 1, False, "registers.override_band"),
    ("registers", "registers.override_code", 1, False, "registers.override_code"),
    ("registers", "registers.override_pcode", 1, False, "registers.override_pcode"),
    ("registers", "registers.override_k", 1, False, "registers.override_k"),
    ("registers", "registers.band_value", 4, False, "registers.band_value"),
    ("registers", "registers.code_value", 10, False, "registers.code_value"),
    ("registers", "registers.code_low", 8, False, "registers.code_low"),
    ("registers", "registers.pcode_value", 3, False, "registers.pcode_value"),
    ("registers", "registers.k_value", 5, True, "registers.k_value"),
    ("registers", "registers.loss_of_lock", 1, False, "registers.loss_of_lock"),
    ("registers", "registers.ratio_error", 1, False, "registers.ratio_error"),
    ("registers", "registers.k_error", 1, False, "registers.k_error"),
    ("registers", "registers.value_error", 1, False, "registers.value_error"),
    # sequencer
    ("sequencer", "sequencer.state", 3, False, "sequencer.state"),
    ("sequencer", "sequencer.timer", 11, False, "sequencer.timer"),
    ("sequencer", "sequencer.sign_before", 1, False, "sequencer.sign_before"),
    ("sequencer", "sequencer.walk_end", 1, False, "sequencer.walk_end"),
    ("sequencer", "sequencer.pen", 1, False, "sequencer.pen"),
    ("sequencer", "sequencer.prst", 1, False, "sequencer.prst"),
    ("sequencer", "sequencer.fast", 1, False, "sequencer.fast"),
    ("sequencer", "sequencer.bias_enable", 1, False, "sequencer.bias_enable"),
    ("sequencer", "sequencer.start_search", 1, False, "sequencer.start_search"),
    ("sequencer", "sequencer.start_walk", 1, False, "sequencer.start_walk"),
    ("sequencer", "sequencer.search_enable", 1, False, "sequencer.search_enable"),
    ("sequencer", "sequencer.search_tag", 1, False, "sequencer.search_tag"),
    ("sequencer", "sequencer.walk_up", 1, False, "sequencer.walk_up"),
    ("sequencer", "sequencer.lead", 2, False, "sequencer.lead"),
    ("sequencer", "sequencer.integral_enable", 1, False, "sequencer.integral_enable"),
    ("sequencer", "sequencer.integral_load", 1, False, "sequencer.integral_load"),
    ("sequencer", "sequencer.lock_enable", 1, False, "sequencer.lock_enable"),
    ("sequencer", "sequencer.trim_active", 1, False, "sequencer.trim_active"),
    ("sequencer", "sequencer.expired", 1, False, "sequencer.expired"),
    ("sequencer", "sequencer.k", 5, True, "sequencer.k"),
    # band_search
    ("band_search", "band_search.state", 2, False, "search.state"),
    ("band_search", "band_search.walking", 1, False, "search.walking"),
    ("band_search", "band_search.up", 1, False, "search.up"),
    ("band_search", "band_search.bit_index", 3, False, "search.bit_index"),
    ("band_search", "band_search.result", 4, False, "search.result"),
    ("band_search", "band_search.band", 4, False, "search.band"),
    ("band_search", "band_search.timer", 6, False, "search.timer"),
    ("band_search", "band_search.start_count", 8, False, "search.start_count"),
    ("band_search", "band_search.steps", 2, False, "search.steps"),
    ("band_search", "band_search.reload", 1, False, "search.reload"),
    ("band_search", "band_search.done", 1, False, "search.done"),
    ("band_search", "band_search.done_tag", 1, False, "search.done_tag"),
    # fb_counter, whose Gray capture the twin counts exactly
    ("fb_counter", "fb_counter.count", 8, False, "fb_count"),
    # lock_detect
    ("lock_detect", "lock_detect.previous", 8, False, "lock_detect.previous"),
    ("lock_detect", "lock_detect.difference", 8, True, "lock_detect.difference"),
    ("lock_detect", "lock_detect.window", 6, False, "lock_detect.window"),
    ("lock_detect", "lock_detect.window_changed", 1, False, "lock_detect.window_changed"),
    ("lock_detect", "lock_detect.stable", 2, False, "lock_detect.stable"),
    ("lock_detect", "lock_detect.block", 8, False, "lock_detect.block"),
    ("lock_detect", "lock_detect.ones", 9, False, "lock_detect.ones"),
    ("lock_detect", "lock_detect.share_ok", 1, False, "lock_detect.share_ok"),
    ("lock_detect", "lock_detect.end_cycles", 6, False, "lock_detect.end_cycles"),
    ("lock_detect", "lock_detect.locked_difference", 8, True, "lock_detect.locked_difference"),
    ("lock_detect", "lock_detect.offset_cycles", 2, False, "lock_detect.offset_cycles"),
    ("lock_detect", "lock_detect.lock", 1, False, "lock_detect.lock"),
    ("lock_detect", "lock_detect.loss", 1, False, "lock_detect.loss"),
    # integral
    ("integral", "integral.started", 1, False, "integral.started"),
    ("integral", "integral.acc_reg", 22, False, "integral.acc_reg"),
    ("integral", "integral.residue", 12, False, "integral.residue"),
    ("integral", "integral.code_reg", 10, False, "integral.code_reg"),
    ("integral", "integral.bb_late", 1, False, "integral.bb_late"),
    # dac_decoder and the other output flops
    ("dac_decoder", "dac_decoder.code", 10, False, "decoder.code"),
    ("dac_decoder", "dac_decoder.fine", 5, False, "decoder.fine"),
    ("dac_decoder", "dac_decoder.unit", 31, False, "decoder.unit"),
    ("dac_decoder", "dac_decoder.replica", 5, False, "decoder.replica"),
    ("nelqa_logic", "band", 4, False, "band_out"),
    ("nelqa_logic", "pcode", 3, False, "pcode_out"),
    ("nelqa_logic", "s", 3, False, "s_out"),
    ("nelqa_logic", "bb_late", 1, False, "bb_late"),
    # jitter_meter
    ("jitter_meter", "jitter_meter.started", 1, False, "meter.started"),
    ("jitter_meter", "jitter_meter.win_bits", 5, False, "meter.window_bits"),
    ("jitter_meter", "jitter_meter.seg_bits", 5, False, "meter.segment_bits"),
    ("jitter_meter", "jitter_meter.k_held", 5, True, "meter.k_held"),
    ("jitter_meter", "jitter_meter.pcode_held", 3, False, "meter.pcode_held"),
    ("jitter_meter", "jitter_meter.count", 16, False, "meter.count"),
    ("jitter_meter", "jitter_meter.acc_before", 22, False, "meter.acc_before"),
    ("jitter_meter", "jitter_meter.u", 15, True, "meter.u"),
    ("jitter_meter", "jitter_meter.square", 28, False, "meter.square"),
    ("jitter_meter", "jitter_meter.ones", 15, False, "meter.ones"),
    ("jitter_meter", "jitter_meter.regular_so_far", 1, False, "meter.regular_so_far"),
    ("jitter_meter", "jitter_meter.first_late", 1, False, "meter.first_late"),
    ("jitter_meter", "jitter_meter.last_late", 1, False, "meter.last_late"),
    ("jitter_meter", "jitter_meter.keep_late", 1, False, "meter.keep_late"),
    ("jitter_meter", "jitter_meter.win_first_late", 1, False, "meter.win_first_late"),
    ("jitter_meter", "jitter_meter.win_last_late", 1, False, "meter.win_last_late"),
    ("jitter_meter", "jitter_meter.sum1", 28, True, "meter.sum1"),
    ("jitter_meter", "jitter_meter.sum2", 42, False, "meter.sum2"),
    ("jitter_meter", "jitter_meter.running", 41, True, "meter.running"),
    ("jitter_meter", "jitter_meter.window_whole", 1, False, "meter.window_whole"),
    ("jitter_meter", "jitter_meter.job_full", 1, False, "meter.job_full"),
    ("jitter_meter", "jitter_meter.job_sum1", 27, False, "meter.job_sum1"),
    ("jitter_meter", "jitter_meter.job_negative", 1, False, "meter.job_negative"),
    ("jitter_meter", "jitter_meter.job_sum2", 42, False, "meter.job_sum2"),
    ("jitter_meter", "jitter_meter.job_running", 41, True, "meter.job_running"),
    ("jitter_meter", "jitter_meter.job_keep", 1, False, "meter.job_keep"),
    ("jitter_meter", "jitter_meter.job_first", 1, False, "meter.job_first"),
    ("jitter_meter", "jitter_meter.job_last", 1, False, "meter.job_last"),
    ("jitter_meter", "jitter_meter.job_whole", 1, False, "meter.job_whole"),
    ("jitter_meter", "jitter_meter.state", 4, False, "meter.state"),
    ("jitter_meter", "jitter_meter.multiply", 1, False, "meter.multiply"),
    ("jitter_meter", "jitter_meter.position", 7, False, "meter.position"),
    ("jitter_meter", "jitter_meter.offset", 7, False, "meter.offset"),
    ("jitter_meter", "jitter_meter.square_pending", 1, False, "meter.square_pending"),
    ("jitter_meter", "jitter_meter.trend_borrow", 2, False, "meter.trend_borrow"),
    ("jitter_meter", "jitter_meter.trend_seen", 1, False, "meter.trend_seen"),
    ("jitter_meter", "jitter_meter.trend_negative", 1, False, "meter.trend_negative"),
    ("jitter_meter", "jitter_meter.top_plus", 6, False, "meter.top_plus"),
    ("jitter_meter", "jitter_meter.top_minus", 6, False, "meter.top_minus"),
    ("jitter_meter", "jitter_meter.trend_shift", 5, False, "meter.trend_shift"),
    ("jitter_meter", "jitter_meter.short_plus", 24, False, "meter.short_plus"),
    ("jitter_meter", "jitter_meter.short_minus", 24, False, "meter.short_minus"),
    ("jitter_meter", "jitter_meter.mean_square", 54, False, "meter.mean_square"),
    ("jitter_meter", "jitter_meter.carry", 3, True, "meter.carry"),
    ("jitter_meter", "jitter_meter.window_sum", 68, False, "meter.window_sum"),
    ("jitter_meter", "jitter_meter.window_empty", 1, False, "meter.window_empty"),
    ("jitter_meter", "jitter_meter.kept_count", 13, False, "meter.kept_count"),
    ("jitter_meter", "jitter_meter.remainder", 14, False, "meter.remainder"),
    ("jitter_meter", "jitter_meter.quotient", 39, False, "meter.quotient"),
    ("jitter_meter", "jitter_meter.saturated", 1, False, "meter.saturated"),
    ("jitter_meter", "jitter_meter.variance", 24, False, "meter.variance"),
    ("jitter_meter", "jitter_meter.j_code", 24, False, "meter.j_code"),
    ("jitter_meter", "jitter_meter.kept", 13, False, "meter.kept"),
    ("jitter_meter", "jitter_meter.valid", 1, False, "meter.valid"),
    ("jitter_meter", "jitter_meter.done_count", 8, False, "meter.done_count"),
    # multiplier, whose product the twin forms at once, so it is compared only when ready
    ("multiplier", "multiplier.state", 2, False, "multiplier.state"),
    ("multiplier", "multiplier.owner", 1, False, "multiplier.owner"),
    ("multiplier", "multiplier.index", 4, False, "multiplier.index"),
    ("multiplier", "multiplier.a", 39, False, "multiplier.a"),
    ("multiplier", "multiplier.b", 28, False, "multiplier.b"),
    ("multiplier", "(multiplier.state == 2'd2 ? multiplier.product : 54'd0)", 54, False, "multiplier.ready_product"),
    # trim
    ("trim", "trim.state", 3, False, "trim.state"),
    ("trim", "trim.first_done", 1, False, "trim.first_done"),
    ("trim", "trim.k", 5, True, "trim.k"),
    ("trim", "trim.pcode", 3, False, "trim.pcode"),
    ("trim", "trim.done", 1, False, "trim.done"),
    ("trim", "trim.at_limit", 1, False, "trim.at_limit"),
    ("trim", "trim.sigma", 20, False, "trim.sigma"),
    ("trim", "trim.sigma_preset", 20, False, "trim.sigma_preset"),
    ("trim", "trim.sigma_set", 20, False, "trim.sigma_set"),
    ("trim", "trim.code_try", 3, False, "trim.code_try"),
    ("trim", "trim.multiply", 1, False, "trim.multiply"),
]

WIDTH = sum(width for _, _, width, _, _ in FIELDS)


def include_text(top="dut"):
    """The harness's vector of every register, for the include file written at build time."""
    parts = []
    for _, path, _, _, _ in FIELDS:
        parts.append(path.replace("multiplier.", f"{top}.multiplier.") if path.startswith("(")
                     else f"{top}.{path}")
    body = ",\n  ".join(parts)
    return (f"// written by tests/cocotb/register_map.py at build time\n"
            f"logic [{WIDTH - 1}:0] registers;\n"
            f"assign registers = {{\n  {body}\n}};\n")


def write_include(folder):
    path = Path(folder) / "register_map.svh"
    path.write_text(include_text())
    return path


def decode(word):
    """(module, RTL path) -> value, from the harness's vector."""
    values = {}
    position = WIDTH
    for module, path, width, signed, _ in FIELDS:
        position -= width
        value = (word >> position) & ((1 << width) - 1)
        if signed and value >> (width - 1):
            value -= 1 << width
        values[(module, path)] = value
    return values


def _getter(twin_path):
    if twin_path == "multiplier.ready_product":
        return lambda logic: logic.multiplier.product if logic.multiplier.state == logic.multiplier.DONE else 0
    return attrgetter(twin_path)


def _layout():
    position = WIDTH
    layout = []
    for module, path, width, signed, twin_path in FIELDS:
        position -= width
        layout.append((position, (1 << width) - 1, signed, _getter(twin_path), f"{module}.{path.split('.')[-1]}"))
    return layout


LAYOUT = _layout()


def _packer():
    """One expression packing every register, compiled once, since a loop over the fields costs a
    large share of a cycle of the logic bench."""
    terms = []
    for (position, mask, _, _, _), (_, _, _, _, twin_path) in zip(LAYOUT, FIELDS):
        if twin_path == "multiplier.ready_product":
            value = "(logic.multiplier.product if logic.multiplier.state == logic.multiplier.DONE else 0)"
        else:
            value = f"logic.{twin_path}"
        terms.append(f"((int({value}) & {mask}) << {position})")
    return eval("lambda logic: " + " | ".join(terms))


twin_word = _packer()
twin_word.__doc__ = "The twin's registers packed as the harness packs the RTL's."


def first_difference(word, logic):
    """The first register, in the list's order, whose RTL and twin values differ, or None."""
    mine = twin_word(logic)
    if mine == word:
        return None
    for position, mask, signed, _, name in LAYOUT:
        theirs, ours = (word >> position) & mask, (mine >> position) & mask
        if theirs != ours:
            if signed:
                half = (mask + 1) >> 1
                theirs, ours = (theirs ^ half) - half, (ours ^ half) - half
            return name, theirs, ours
    return None
