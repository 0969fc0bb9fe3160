"""Divider bench. presc23 and swallow run from a buffered clock, and every fb period is counted in clock cycles."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benchlib import measure, ngspice, rawfile

ROOT = ngspice.ROOT
DECK = ROOT / "benches" / "divider.sp"
SWAP_DECK = ROOT / "benches" / "divider_swap.sp"
RATIOS = range(12, 17)
NOMINAL = 4.0e9
FASTEST = 5.8e9
START_PERIODS = 2
COUNTED_PERIODS = 8
SWAP_RATIOS = (12, 16)
SWAP_HOLD = 8.53e-9
SWAP_STOP = 120e-9
PARALLEL = 2

# unused counter states, each with the prescaler's unused state a = b = 1
UNUSED_STATES = ("000", "111")
START_RATIO = 13

# s2 steps from 4 to 0 near the instant the s latch closes, the offset narrowed down to the edge
# between taking effect at once and a cycle later
CLOSING_BRACKET = (-60e-12, 20e-12)
CLOSING_ROUNDS = 4
CLOSING_PERIOD = 3


class DividerError(measure.MeasurementError):
    pass


# measurements
def period_counts(fb_rising, clock_rising):
    """Clock cycles in each fb period."""
    return measure.counts_between(fb_rising, clock_rising)


def settled_period(counts, ratio):
    """Index of the first fb period from which every period counts ratio, or None."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise DividerError("no fb period to judge")
    wrong = np.nonzero(counts != ratio)[0]
    if wrong.size == 0:
        return 0
    first = int(wrong[-1]) + 1
    return first if first < counts.size else None


def miscounts(counts, ratio, skip=START_PERIODS, needed=COUNTED_PERIODS):
    """Periods after the first skip whose length is not ratio."""
    counts = np.asarray(counts)
    judged = counts[skip:]
    if judged.size < needed:
        raise DividerError(f"only {judged.size} fb periods after start-up, {needed} needed")
    return int(np.count_nonzero(judged != ratio))


def foreign_periods(counts, allowed, skip=START_PERIODS, needed=COUNTED_PERIODS):
    """Periods after the first skip whose length is none of the allowed ratios."""
    counts = np.asarray(counts)
    judged = counts[skip:]
    if judged.size < needed:
        raise DividerError(f"only {judged.size} fb periods after start-up, {needed} needed")
    return int(np.count_nonzero(~np.isin(judged, list(allowed))))


def high_low_times(rising, falling):
    """Shortest high and shortest low time from interleaved rising and falling edges."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size < 2 or falling.size < 2:
        raise DividerError("high and low times need two rising and two falling edges")
    highs, lows = [], []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise DividerError("an fb period holds no falling edge or more than one")
        highs.append(inside[0] - start)
        lows.append(stop - inside[0])
    return min(highs), min(lows)


def edge_delays(cause, effect):
    """For each effect edge, the time since the last cause edge before it."""
    cause = np.asarray(cause, dtype=float)
    effect = np.asarray(effect, dtype=float)
    if cause.size == 0 or effect.size == 0:
        raise DividerError("a delay needs edges on both signals")
    index = np.searchsorted(cause, effect) - 1
    if np.any(index < 0):
        raise DividerError("an effect edge comes before every cause edge")
    return effect - cause[index]


def switch_offsets(switches, closings):
    """Time from each switch of s to the nearest closing of the s latch, negative when the switch is earlier."""
    switches = np.asarray(switches, dtype=float)
    closings = np.asarray(closings, dtype=float)
    if closings.size == 0:
        raise DividerError("the s latch never closed")
    nearest = closings[np.argmin(np.abs(closings[None, :] - switches[:, None]), axis=1)]
    return switches - nearest


# decks
def build_deck(template, corner, params, raw, extra=()):
    """The bench deck with the corner's header, the block files by absolute path, the given parameters
    and extra lines ahead of the options."""
    header = ngspice.signoff_header() or ngspice.header(corner)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    lines = template.read_text().splitlines()
    out = [lines[0], header.rstrip("\n")]
    for line in lines[1:]:
        if line.startswith((".include /", ".temp", ".param vdd")):
            continue
        if line.startswith(".include ../spice/"):
            if netlist:
                line = f".include {netlist}"
                if line in out:
                    continue
            else:
                line = ".include " + str(ROOT / "spice" / Path(line.split()[1]).name)
        if line.startswith(".param") and "tstop" in line:
            for name, value in params.items():
                line, found = re.subn(rf"\b{name}=\S+", f"{name}={value:.6g}", line)
                if not found:
                    raise DividerError(f"{template.name} has no parameter {name}")
        if line.startswith("write "):
            line = f"write {raw}"
        if line.startswith(".option"):
            out += list(extra)
        out.append(line)
    return "\n".join(out) + "\n"


def simulate(template, corner, params, folder, name, extra=()):
    """Run one deck and return its vectors and the simulator's own analysis time in seconds."""
    log = ngspice.run(build_deck(template, corner, params, f"{name}.raw", extra), folder, name)
    found = re.search(r"Total analysis time \(seconds\) = ([\d.eE+-]+)", log)
    if not found:
        raise DividerError(f"{name}: the log gives no analysis time")
    return rawfile.read(Path(folder) / f"{name}.raw"), float(found[1])


def stop_time(ratio, frequency):
    return (START_PERIODS + COUNTED_PERIODS + 2) * ratio / frequency


# one setting
def require(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise DividerError(f"the run saved no {', '.join(missing)}")


def judge(data, vdd, ratio):
    """Counts, start-up, fb high and low times, clock-to-fb delay and supply current of one run."""
    require(data, ("time", "v(dclk)", "v(pout)", "v(fb)", "i(vdiv)"))
    time = data["time"]
    half = vdd / 2
    clock = measure.edges(time, data["v(dclk)"], half)
    out = measure.edges(time, data["v(pout)"], half)
    fb_rising = measure.edges(time, data["v(fb)"], half)
    fb_falling = measure.edges(time, data["v(fb)"], half, rising=False)
    counts = period_counts(fb_rising, clock)
    settled = settled_period(counts, ratio)
    judged = fb_rising[START_PERIODS:]
    high, low = high_low_times(judged, fb_falling)
    to_out = edge_delays(clock, out)
    to_fb = edge_delays(out, judged)
    delay = to_fb + to_out[np.searchsorted(out, judged) - 1]
    window = (time >= judged[0]) & (time <= judged[-1])
    current = -np.trapezoid(data["i(vdiv)"][window], time[window]) / (judged[-1] - judged[0])
    closings = measure.edges(time, data["v(xsw.en)"], half, rising=False) if "v(xsw.en)" in data else np.array([])
    return {"counts": counts, "settled": settled, "miscounts": miscounts(counts, ratio), "high": high, "low": low,
            "delay": float(np.mean(delay)), "delay_max": float(np.max(delay)), "current": current,
            "power": current * vdd, "closings": closings}


def start_lines(state, vdd):
    """An .ic line that holds the counter in state (q0 q1 q2) and the prescaler at a = b = 1 through the
    operating point."""
    if len(state) != 3 or set(state) - {"0", "1"}:
        raise DividerError(f"{state!r} is no counter state")
    levels = [f"v(xsw.q{index})={vdd * int(bit):g}" for index, bit in enumerate(state)]
    return [".ic " + " ".join(levels + [f"v(xpre.a)={vdd:g}", f"v(xpre.b)={vdd:g}"])]


def run_setting(corner, folder, vdd, frequency, ratio, start=None):
    """One clock and ratio, from the operating point or, given start, from that counter state."""
    name = f"divider_{frequency / 1e9:.1f}ghz_n{ratio}".replace(".", "p")
    extra = ()
    if start is not None:
        name += f"_from_{start}"
        extra = start_lines(start, vdd)
    params = {"period": 1 / frequency, "sfirst": ratio - 12, "ssecond": ratio - 12,
              "tswap": 1.0, "tstop": stop_time(ratio, frequency)}
    data, cpu = simulate(DECK, corner, params, folder, name, extra)
    result = judge(data, vdd, ratio)
    result["cpu"] = cpu
    return result


def run_swap(corner, folder, vdd, frequency):
    """s2 stepping s between 4 and 0 at times that walk across the counter's cycle."""
    name = f"divider_swap_{frequency / 1e9:.1f}ghz".replace(".", "p")
    params = {"period": 1 / frequency, "hold": SWAP_HOLD, "tstop": SWAP_STOP}
    data, cpu = simulate(SWAP_DECK, corner, params, folder, name)
    require(data, ("time", "v(dclk)", "v(fb)", "v(s2)", "v(xsw.en)"))
    time = data["time"]
    half = vdd / 2
    clock = measure.edges(time, data["v(dclk)"], half)
    fb_rising = measure.edges(time, data["v(fb)"], half)
    counts = period_counts(fb_rising, clock)
    falls = measure.edges(time, data["v(s2)"], half, rising=False)
    rises = measure.edges(time, data["v(s2)"], half)
    closings = measure.edges(time, data["v(xsw.en)"], half, rising=False)
    return {"counts": counts, "foreign": foreign_periods(counts, SWAP_RATIOS), "falls": falls.size,
            "rises": rises.size, "offsets": np.sort(switch_offsets(np.concatenate([falls, rises]), closings)),
            "cpu": cpu}


def run_closing(corner, folder, vdd, frequency, closing, offset):
    """One step of s from 4 to 0 placed offset from a known closing of the s latch."""
    name = f"divider_closing_{offset * 1e15:+.0f}fs".replace("+", "plus").replace("-", "minus")
    edge = 25e-12
    params = {"period": 1 / frequency, "sfirst": 4, "ssecond": 0, "tswap": closing + offset - edge / 2,
              "tstop": closing + (CLOSING_PERIOD + 0.5) * 16 / frequency}
    data, cpu = simulate(DECK, corner, params, folder, name)
    require(data, ("time", "v(dclk)", "v(fb)"))
    time = data["time"]
    clock = measure.edges(time, data["v(dclk)"], vdd / 2)
    fb_rising = measure.edges(time, data["v(fb)"], vdd / 2)
    counts = period_counts(fb_rising, clock)
    first = settled_period(counts, 12)
    switched = None if first is None else fb_rising[first] - (closing + offset)
    return {"offset": offset, "counts": counts, "foreign": foreign_periods(counts, SWAP_RATIOS, needed=3),
            "switched": switched, "at_once": switched is not None and switched < 16 / frequency, "cpu": cpu}


def closing_search(pool, run, bracket=CLOSING_BRACKET, rounds=CLOSING_ROUNDS):
    """Runs at both ends of bracket, then rounds of two runs that cut the interval where the step stops
    taking effect at once to a third. Returns every run in the order made."""
    early, late = pool.map(run, bracket)
    done = [early, late]
    if not early["at_once"] or late["at_once"]:
        return done
    low, high = bracket
    for _ in range(rounds):
        inner = [low + (high - low) * share for share in (1 / 3, 2 / 3)]
        results = list(pool.map(run, inner))
        done += results
        edges = [low, *inner, high]
        flags = [True, *(result["at_once"] for result in results), False]
        cut = next(index for index in range(3) if flags[index] and not flags[index + 1])
        low, high = edges[cut], edges[cut + 1]
    return done


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "divider"))
    parser.add_argument("--fastest", type=float, default=FASTEST, help="clock frequency of the fastest case, Hz")
    args = parser.parse_args()

    folder = ngspice.prepare(args.folder)
    vdd = float(os.environ.get("SIGNOFF_VDD") or ngspice.corners()[args.corner]["vdd"])
    settings = [(frequency, ratio, None) for frequency in (NOMINAL, args.fastest) for ratio in RATIOS]
    settings += [(args.fastest, START_RATIO, start) for start in UNUSED_STATES]
    with ThreadPoolExecutor(PARALLEL) as pool:
        swap = pool.submit(run_swap, args.corner, folder, vdd, NOMINAL)
        results = list(pool.map(lambda setting: run_setting(args.corner, folder, vdd, *setting), settings))
        reference = results[settings.index((NOMINAL, 16, None))]["closings"]
        if reference.size <= CLOSING_PERIOD:
            raise DividerError("the reference run closed the s latch too few times")
        closings = closing_search(pool, lambda offset: run_closing(args.corner, folder, vdd, NOMINAL,
                                                                  reference[CLOSING_PERIOD], offset))
        swap = swap.result()

    total = 0
    print("clock_ghz ratio start settled_by miscounts high_ps low_ps delay_ps cpu_s counts")
    for (frequency, ratio, start), result in zip(settings, results):
        total += result["miscounts"]
        settled = result["settled"] if result["settled"] is not None else -1
        print(f"{frequency / 1e9:.1f} {ratio} {start or 'op'} {settled} {result['miscounts']} "
              f"{result['high'] * 1e12:.0f} "
              f"{result['low'] * 1e12:.0f} {result['delay'] * 1e12:.1f} {result['cpu']:.0f} "
              f"{' '.join(str(count) for count in result['counts'])}")
    print(f"s stepping 4, 0, 4 at 4.0 GHz: {swap['falls']} falls and {swap['rises']} rises of s2, "
          f"{swap['foreign']} periods outside 12 and 16, cpu {swap['cpu']:.0f} s")
    print("  offsets from the latch closing (ps): " + " ".join(f"{value * 1e12:.0f}" for value in swap["offsets"]))
    print("  counts: " + " ".join(str(count) for count in swap["counts"]))
    print("s from 4 to 0 near the latch closing at 4.0 GHz: offset_ps foreign first_12_after_ps cpu_s counts")
    for result in sorted(closings, key=lambda one: one["offset"]):
        switched = f"{result['switched'] * 1e12:.0f}" if result["switched"] is not None else "none"
        print(f"  {result['offset'] * 1e12:+.2f} {result['foreign']} {switched} {result['cpu']:.0f} "
              f"{' '.join(str(count) for count in result['counts'])}")
    ordered = sorted(closings, key=lambda one: one["offset"])
    edge = [(one["offset"], two["offset"]) for one, two in zip(ordered, ordered[1:])
            if one["at_once"] and not two["at_once"]]
    if len(edge) != 1 or not ordered[0]["at_once"] or ordered[-1]["at_once"]:
        raise DividerError("the step of s near the latch closing did not split into early and late runs")
    print(f"  a step of s takes effect at once up to {edge[0][0] * 1e12:+.2f} ps and a cycle later from "
          f"{edge[0][1] * 1e12:+.2f} ps")

    nominal = [result for (frequency, _, _), result in zip(settings, results) if frequency == NOMINAL]
    settled = [result["settled"] for result in results]
    foreign = swap["foreign"] + sum(result["foreign"] for result in closings)
    unswitched = sum(result["switched"] is None for result in closings)
    print(f"miscounts = {total + foreign + unswitched}")
    print(f"settled_periods = {-1 if None in settled else max(settled)}")
    print(f"fb_high_min_ps = {min(result['high'] for result in results) * 1e12:.1f}")
    print(f"fb_low_min_ps = {min(result['low'] for result in results) * 1e12:.1f}")
    print(f"clock_to_fb_ps = {max(result['delay_max'] for result in results) * 1e12:.1f}")
    print(f"current_ua = {max(result['current'] for result in nominal) * 1e6:.1f}")
    print(f"power_mw = {max(result['power'] for result in nominal) * 1e3:.3f}")
    cpu = sum(result["cpu"] for result in results + closings) + swap["cpu"]
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, ngspice.SimulationFailed, rawfile.RawFileError, subprocess.SubprocessError) as failure:
        print(f"divider bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
