"""Detector bench: PFD pulse, pump charge and beta, bang-bang offset, skew and power of ref_rx, pfd, cpump and bbpd."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benchlib import measure, ngspice, rawfile

ROOT = ngspice.ROOT
BENCHES = ROOT / "benches"
TRANSIENT = "detector.sp"
HELD = "detector_beta.sp"
TREF = 4e-9
FIRST_EDGE = 0.5e-9
ICTL = 1.5e-3
PULSES = [5e-12, 20e-12, 50e-12, 100e-12]
SHORT = [5e-12, 20e-12, 100e-12]
PUMP_CODES = (0, 7)
# ring diode fins that put the idle vctl near 0.21, 0.27 and 0.35 V at tt
RING_FINS = {"low": 100, "typical": 160, "high": 360}
# ends of the dac's span, about 18% of ictl
ICTL_ENDS = (0.91, 1.09)
SWEEP = np.arange(-6, 6.5, 2.0) * 1e-12
REFINEMENTS = 5
SETTLED = 0.1
SUPPLIES = {"ref_rx": "i(vrx)", "pfd": "i(vpfd)", "cpump": "i(vpump)", "bbpd": "i(vbb)"}


# measurement

def first_edge(time, voltage, level, after, rising=True):
    """First crossing of level after the given time."""
    found = measure.edges(time, voltage, level, rising)
    found = found[found > after]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise measure.MeasurementError(f"no {direction} crossing of {level:g} after {after:g} s")
    return float(found[0])


def pulse(time, voltage, level, after):
    """Start and width of the first high pulse that begins after the given time."""
    start = first_edge(time, voltage, level, after)
    stop = first_edge(time, voltage, level, start, rising=False)
    return start, stop - start


def _window(time, signal, start, stop):
    time, signal = measure._checked(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return points, np.interp(points, time, signal)


def window_mean(time, signal, start, stop):
    """Time average of signal from start to stop."""
    points, values = _window(time, signal, start, stop)
    return float(np.trapezoid(values, points) / (stop - start))


def net_charge(time, current, start, stop, quiet):
    """Charge of current from start to stop, less the mean current of the quiet window."""
    baseline = window_mean(time, current, *quiet)
    points, values = _window(time, current, start, stop)
    return float(np.trapezoid(values - baseline, points))


def logic_level(voltage, vdd):
    """1 or 0 for a settled logic voltage; anything between the rails' margins is an error."""
    if not np.isfinite(voltage) or vdd <= 0:
        raise measure.MeasurementError("the logic level or the supply is not a finite positive number")
    if voltage > (1 - SETTLED) * vdd:
        return 1
    if voltage < SETTLED * vdd:
        return 0
    raise measure.MeasurementError(f"{voltage:.3f} V is not a settled logic level at {vdd:g} V")


def flip_point(skews, decisions):
    """Skew where the decisions change from 0 to 1, and the width of the bracket around it.

    Decisions must rise with skew, all zeros below the flip and all ones above it.
    """
    skews = np.asarray(skews, dtype=float)
    decisions = np.asarray(decisions)
    if skews.ndim != 1 or skews.shape != decisions.shape or skews.size < 2:
        raise measure.MeasurementError("skews and decisions must be equal lists of two or more")
    if not np.all(np.isfinite(skews)) or not np.all(np.isin(decisions, (0, 1))):
        raise measure.MeasurementError("a skew is not finite or a decision is neither 0 nor 1")
    order = np.argsort(skews, kind="stable")
    skews, decisions = skews[order], decisions[order]
    if np.any(np.diff(skews) == 0):
        raise measure.MeasurementError("a skew appears twice")
    if np.any(np.diff(decisions) < 0):
        raise measure.MeasurementError("the decisions do not rise with skew")
    ones = np.nonzero(decisions == 1)[0]
    if ones.size == 0 or ones[0] == 0:
        raise measure.MeasurementError("the decisions do not change inside the sweep")
    low, high = skews[ones[0] - 1], skews[ones[0]]
    return 0.5 * (low + high), high - low


def zero_crossing(skews, values):
    """Skew where values, linear between the given points, cross zero; the points must bracket one crossing."""
    skews = np.asarray(skews, dtype=float)
    values = np.asarray(values, dtype=float)
    if skews.ndim != 1 or skews.shape != values.shape or skews.size < 2:
        raise measure.MeasurementError("skews and values must be equal lists of two or more")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(values))):
        raise measure.MeasurementError("a skew or a value is not finite")
    order = np.argsort(skews)
    skews, values = skews[order], values[order]
    signs = np.sign(values)
    changes = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if changes.size != 1:
        raise measure.MeasurementError("the values do not cross zero exactly once")
    index = changes[0]
    x0, x1, y0, y1 = skews[index], skews[index + 1], values[index], values[index + 1]
    return float(x0 - y0 * (x1 - x0) / (y1 - y0)) if y1 != y0 else float(x0)


def charge_ratio(up, down):
    """Magnitude of the UP charge over that of the DN charge; they must be finite and of opposite sign."""
    if not (np.isfinite(up) and np.isfinite(down)) or up * down >= 0:
        raise measure.MeasurementError("UP and DN charges must be finite and of opposite sign")
    return abs(up) / abs(down)


# decks

class Bench:
    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.header = ngspice.signoff_header() or ngspice.header(corner)
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or ngspice.corners()[corner]["vdd"])
        self.calibration = 0.0

    def deck(self, name, **params):
        return ngspice.bench_deck(BENCHES / name, self.header, **params)

    def run(self, name, tag, **params):
        folder = self.folder / tag
        log = ngspice.run(self.deck(name, **params), folder, "run")
        written = re.search(r"^write\s+(\S+)", (BENCHES / name).read_text(), re.M)
        return log, (folder / written[1] if written else None)

    # pump with up or dn held

    def held(self, code, up, down, ring, scale):
        tag = f"held_c{code}_u{up}_d{down}_{ring}_i{scale:.2f}"
        log, _ = self.run(HELD, tag, pcode=code, up=up, dn=down, ictl=f"{ICTL * scale:.6e}", ringfins=RING_FINS[ring])
        found = ngspice.measures(log)
        for name in ("pump_current", "control_voltage"):
            if name not in found:
                raise RuntimeError(f"{tag} printed no {name}")
        return found

    def beta(self, code, ring="typical", scale=1.0):
        """Beta with up held and with dn held, and the idle vctl."""
        idle, up, down = (self.held(code, u, d, ring, scale) for u, d in ((0, 0), (1, 0), (0, 1)))
        ictl = ICTL * scale
        return ((idle["pump_current"] - up["pump_current"]) / ictl,
                (down["pump_current"] - idle["pump_current"]) / ictl, idle["control_voltage"])

    # transient runs

    def transient(self, source_skew, code, stop, ring="typical", **extra):
        tag = f"tran_c{code}_s{source_skew * 1e12:+.4f}ps_{ring}" + "".join(f"_{key}{value}" for key, value in extra.items())
        _, raw = self.run(TRANSIENT, tag, skew=f"{source_skew:.6e}", pcode=code, tstop=f"{stop:.6e}",
                          ringfins=RING_FINS[ring], **extra)
        return rawfile.read(raw)

    def second_cycle(self, skew, code, ring="typical", **extra):
        """Waveforms and the clk_ref and fb edges of the second cycle, fb lagging clk_ref by skew at the ports."""
        edge = FIRST_EDGE + TREF
        data = self.transient(skew - self.calibration, code, edge + TREF - 0.1e-9, ring, **extra)
        time, half = data["time"], self.vdd / 2
        ref = first_edge(time, data["v(clk_ref)"], half, edge - 0.3e-9)
        fb = first_edge(time, data["v(fb)"], half, edge - 0.3e-9)
        return data, ref, fb

    def cycle(self, skew, code, ring="typical"):
        """Pulse widths, pump charge, input delays and block power in the second cycle."""
        data, ref, fb = self.second_cycle(skew, code, ring)
        time, half = data["time"], self.vdd / 2
        earlier = min(ref, fb) - 20e-12
        start, stop = ref - 0.25e-9, ref + 3.7e-9
        result = {
            "skew": fb - ref,
            "up_width": pulse(time, data["v(up)"], half, earlier)[1],
            "down_width": pulse(time, data["v(dn)"], half, earlier)[1],
            "charge": net_charge(time, data["i(vmeas)"], start, ref + 1.2e-9, (ref - 1.4e-9, start)),
            "receiver": ref - first_edge(time, data["v(ref_in)"], half, ref - 0.2e-9),
            "pfd_ref": first_edge(time, data["v(xpfd.refb)"], half, ref - 20e-12, rising=False) - ref,
            "bbpd_ref": first_edge(time, data["v(xbb.refb)"], half, ref - 20e-12, rising=False) - ref,
            "pfd_fb": first_edge(time, data["v(xpfd.fbb)"], half, fb - 20e-12, rising=False) - fb,
            "bbpd_fb": first_edge(time, data["v(xbb.fbb)"], half, fb - 20e-12, rising=False) - fb,
        }
        for block, vector in SUPPLIES.items():
            result[block] = -window_mean(time, data[vector], start, stop) * self.vdd
        return result

    def disabled(self, skew):
        """Pump charge with pen low, and the highest up or dn voltage with prst held, at a skew that asks for UP."""
        data, ref, _ = self.second_cycle(skew, 0, pen=0)
        charge = net_charge(data["time"], data["i(vmeas)"], ref - 0.25e-9, ref + 1.2e-9, (ref - 1.4e-9, ref - 0.25e-9))
        data, ref, _ = self.second_cycle(skew, 0, hold=1)
        inside = data["time"] > FIRST_EDGE - 0.3e-9
        peak = max(float(np.max(data["v(up)"][inside])), float(np.max(data["v(dn)"][inside])))
        return charge, peak

    def decision(self, source_skew, prior):
        """Port skew and bb after the first fb edge, with bb set to prior before it."""
        data = self.transient(source_skew, 0, FIRST_EDGE + 0.3e-9, prior=prior)
        time, half = data["time"], self.vdd / 2
        ref = first_edge(time, data["v(clk_ref)"], half, 0)
        fb = first_edge(time, data["v(fb)"], half, 0)
        return fb - ref, logic_level(data["v(bb)"][-1], self.vdd)

    def offset(self, pool, prior):
        """Port skew where bb flips after a decision of prior, from a sweep in 2 ps steps and then by thirds."""
        found = {}

        def add(sources):
            for source, result in zip(sources, pool.map(lambda source: self.decision(source, prior), sources)):
                found[source] = result

        add([float(skew) - self.calibration for skew in SWEEP])
        for _ in range(REFINEMENTS):
            ports = [found[source][0] for source in sorted(found)]
            middle, _ = flip_point(ports, [found[source][1] for source in sorted(found)])
            low = max(source for source in found if found[source][0] < middle)
            high = min(source for source in found if found[source][0] > middle)
            add([low + (high - low) / 3, low + 2 * (high - low) / 3])
        return flip_point([value[0] for value in found.values()], [value[1] for value in found.values()])


def signed(sizes):
    """Zero and each size with both signs, in order."""
    return sorted({sign * size for size in [0.0, *sizes] for sign in (1, -1)})


def charge_rows(cycles, codes, sizes):
    """(code, pulse, UP charge, DN charge, ratio), each charge less the charge at zero skew."""
    rows = []
    for code in codes:
        zero = cycles[code, 0.0]["charge"]
        for size in sizes:
            up = cycles[code, size]["charge"] - zero
            down = cycles[code, -size]["charge"] - zero
            rows.append((code, size, up, down, charge_ratio(up, down)))
    return rows


def print_charges(rows):
    print("code  pulse_ps  up_fc  dn_fc  up/dn  ip_up_ma  ip_dn_ma")
    for code, size, up, down, ratio in rows:
        print(f"{code:4d}  {size * 1e12:8.0f}  {-up * 1e15:5.2f}  {down * 1e15:5.2f}  {ratio:5.3f}"
              f"  {-up / size * 1e3:8.3f}  {down / size * 1e3:8.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "detector"))
    parser.add_argument("--range", action="store_true", help="also pulse the pump with vctl near 0.21 and 0.35 V")
    args = parser.parse_args()
    bench = Bench(args.folder, args.corner)

    with ThreadPoolExecutor(2) as pool:
        betas = dict(zip(range(8), pool.map(bench.beta, range(8))))
        cases = [(code, ring, 1.0) for code in PUMP_CODES for ring in ("low", "high")]
        cases += [(code, "typical", scale) for code in PUMP_CODES for scale in ICTL_ENDS]
        spread = dict(zip(cases, pool.map(lambda case: bench.beta(*case), cases)))

        # source skew that aligns the detector ports
        bench.calibration = bench.cycle(0.0, 0)["skew"]
        cases = [(skew, 0) for skew in signed([2.5e-12] + PULSES)] + [(skew, 7) for skew in signed(SHORT)]
        cycles = dict(zip([(code, skew) for skew, code in cases], pool.map(lambda case: bench.cycle(*case), cases)))
        pen_charge, reset_peak = bench.disabled(PULSES[-1])
        offsets = {prior: bench.offset(pool, prior) for prior in (0, 1)}
        ranges = {}
        if args.range:
            for ring in ("low", "high"):
                cases = [(skew, code, ring) for code in PUMP_CODES for skew in signed(SHORT)]
                ranges[ring] = dict(zip([(code, skew) for skew, code, _ in cases],
                                        pool.map(lambda case: bench.cycle(*case), cases)))

    print("beta with up or dn held, ring stand-in at 1.5 mA")
    print("code  vctl_v  beta_up  beta_dn  target  up/dn")
    for code, (up, down, vctl) in betas.items():
        print(f"{code:4d}  {vctl:6.3f}  {up:7.4f}  {down:7.4f}  {0.233 * 1.0545 ** code:6.4f}  {up / down:5.3f}")
    print("\nbeta against vctl and ictl")
    print("code  ring     ictl_ma  vctl_v  beta_up  beta_dn  up/dn")
    for (code, ring, scale), (up, down, vctl) in sorted(spread.items()):
        print(f"{code:4d}  {ring:7s}  {ICTL * scale * 1e3:7.3f}  {vctl:6.3f}  {up:7.4f}  {down:7.4f}  {up / down:5.3f}")

    print("\npfd driving the pump, second cycle, charge into vctl net of the quiescent current")
    print("code  skew_ps  port_skew_ps  up_ps  dn_ps  charge_fc")
    for (code, skew), result in sorted(cycles.items()):
        print(f"{code:4d}  {skew * 1e12:7.1f}  {result['skew'] * 1e12:12.3f}  {result['up_width'] * 1e12:5.1f}"
              f"  {result['down_width'] * 1e12:5.1f}  {result['charge'] * 1e15:9.3f}")
    print("\npump charge for a phase difference, less the charge at zero")
    rows = charge_rows(cycles, [0], PULSES) + charge_rows(cycles, [7], SHORT)
    print_charges(rows)
    for ring, found in ranges.items():
        print(f"\nthe same with the ring stand-in at {RING_FINS[ring]} fins, idle vctl {spread[0, ring, 1.0][2]:.3f} V")
        more = charge_rows(found, PUMP_CODES, SHORT)
        print_charges(more)
        rows += more
    worst = max(max(row[4], 1 / row[4]) for row in rows)

    aligned = cycles[0, 0.0]
    near = (-5e-12, -2.5e-12, 0.0, 2.5e-12, 5e-12)
    ports = [cycles[0, skew]["skew"] for skew in near]
    pfd_zero = zero_crossing(ports, [cycles[0, skew]["up_width"] - cycles[0, skew]["down_width"] for skew in near])
    pump_zero = zero_crossing(ports, [cycles[0, skew]["charge"] for skew in near])
    print()
    print(f"pfd_min_up_ps = {aligned['up_width'] * 1e12:.2f}")
    print(f"pfd_min_dn_ps = {aligned['down_width'] * 1e12:.2f}")
    print(f"charge_at_zero_fc = {aligned['charge'] * 1e15:.3f}")
    print(f"charge_ratio_worst = {worst:.3f}")
    print(f"charge_pen_low_fc = {pen_charge * 1e15:.3f}")
    print(f"updn_peak_in_reset_v = {reset_peak:.4f}")
    print(f"beta_code0 = {betas[0][0]:.4f}")
    print(f"beta_code7 = {betas[7][0]:.4f}")
    for code in PUMP_CODES:
        sunk = cycles[code, 0.0]["charge"] - cycles[code, PULSES[-1]]["charge"]
        print(f"beta_pulsed_code{code} = {sunk / PULSES[-1] / ICTL:.4f}")
    offset = 0.5 * (offsets[0][0] + offsets[1][0])
    for prior, (flip, bracket) in offsets.items():
        print(f"bbpd_flip_after_{prior}_ps = {flip * 1e12:.3f}")
    print(f"bbpd_bracket_ps = {max(bracket for _, bracket in offsets.values()) * 1e12:.3f}")
    print(f"bbpd_offset_ps = {offset * 1e12:.3f}")
    print(f"bbpd_hysteresis_ps = {(offsets[1][0] - offsets[0][0]) * 1e12:.3f}")
    print(f"pfd_zero_ps = {pfd_zero * 1e12:.3f}")
    print(f"pump_zero_ps = {pump_zero * 1e12:.3f}")
    print(f"detector_skew_ps = {(pfd_zero - offset) * 1e12:.3f}")
    print(f"receiver_delay_ps = {aligned['receiver'] * 1e12:.2f}")
    print(f"port_calibration_ps = {bench.calibration * 1e12:.3f}")
    for name in ("pfd_ref", "bbpd_ref", "pfd_fb", "bbpd_fb"):
        print(f"{name}_input_delay_ps = {aligned[name] * 1e12:.2f}")
    for block in SUPPLIES:
        print(f"power_{block}_mw = {aligned[block] * 1e3:.4f}")
    print(f"power_cpump_beside_replica_mw = {(aligned['cpump'] - ICTL / 8 * bench.vdd) * 1e3:.4f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasurementError, ngspice.SimulationFailed, rawfile.RawFileError) as failure:
        print(f"detector bench stopped: {failure}", file=sys.stderr)
        sys.exit(1)
