"""Tables of the bandwidth trim, written as a SystemVerilog include for rtl/trim.sv."""

import argparse
import functools
import math
import random
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "rtl" / "trim_tables.svh"
PARAMETERS = (ROOT / "model" / "corners" / "tt.json",)

TREF = 4e-9
BETA_LOW = 0.233
BETA_STEP = 1.0545
CODES = 8
GAMMA = 0.6
CEQ = 2200.0
RATIOS = range(12, 17)

# detector-side noise from the jitter budget, pump and PFD 1.0 ps and reference path 0.8 ps of
# output jitter at the middle pump code
DETECTOR_JITTER = math.hypot(1.0e-12, 0.8e-12)

# tau_c is measured on the loop equations at the trim's two operating points, with period jitter that
# puts sigma_e in the middle of the table: the first window at k = -5 in 2048-cycle segments, and the
# trimmed loop at zeta = 2.38 (k gives 2 to 2.83) in the background's 16384-cycle segments
K_FIRST = -5
ZETA_TRIMMED = 2.38
PERIOD_JITTER = 0.77e-12
SETTLE_CYCLES = 4000
SIMULATED_CYCLES = 131072
FIRST_SEGMENT = 2048
BACKGROUND_SEGMENT = 16384
SEED = 1

SIGN_GAIN = math.sqrt(2.0 / math.pi)
SIGMA_FRACTION = 16
REFER_FRACTION = 14
GAIN_FRACTION = 32
J_FRACTION = 8


def beta(code):
    """The pump's design beta, which jitter_meter.sv divides by when it forms J."""
    return BETA_LOW * BETA_STEP ** code


NOMINAL = tuple(beta(code) for code in range(CODES))


def measured(paths=PARAMETERS):
    """gamma, Ceq and beta by pump code, geometric means over the given corners' parameter files.

    The tables take tt alone by default. Its gamma and Ceq lie between those of ss and ff, so the
    estimate's error from a corner's own gamma and Ceq splits either way (about +19% at ss and -19%
    at ff), where the geometric mean of the three corners, pulled by the Ceq of ss, left ff at -22%.
    """
    values = [corner_values(path) for path in paths]
    if not values:
        raise ValueError("no parameter file to measure on")
    gamma = math.exp(np.mean([math.log(gamma) for gamma, _, _ in values]))
    ceq = math.exp(np.mean([math.log(ceq) for _, ceq, _ in values]))
    betas = tuple(math.exp(value) for value in np.mean([np.log(betas) for _, _, betas in values], axis=0))
    return gamma, ceq, betas


def corner_values(path):
    """gamma, Ceq and beta by pump code from one corner's parameter file.

    gamma and Ceq are means over the lock codes of ratios 12 to 16 in the bands the search picks. Ceq
    is the one the integral path sees at each lock code: Ictl over the LSB beside it, with the DAC's
    kicks at the sigma-delta's toggle folded in where the file holds them. beta is the mean of the
    pulsed UP and DN shares.
    """
    from model.fit import search_band
    from model.loop import ModelError, Parameters

    try:
        parameters = Parameters.load(path)
        middles = [parameters.frequency(band, 2 ** (parameters.code_bits - 1)) for band in sorted(parameters.rings)]
        gammas, ceqs = [], []
        for ratio in RATIOS:
            band = search_band(middles, ratio / parameters.tref)
            code = parameters.lock_code(band, ratio)
            gammas.append(parameters.gamma(band, int(round(code))))
            ceqs.append(parameters.effective_ceq(code))
        betas = tuple(0.5 * sum(parameters.betas(code)) for code in range(CODES))
    except ModelError as error:
        raise ValueError(f"{path}: {error}") from None
    return float(np.mean(gammas)), float(np.mean(ceqs)), betas


def sign_correlation(gp, tolerance=1e-12):
    """Sum of the autocorrelation of the signs of a first-order phase error with pole 1 - gp."""
    if not 0.0 < gp < 1.0:
        raise ValueError(f"gp {gp} outside (0, 1)")
    total = 1.0
    lag = 1
    while True:
        term = 2.0 / math.pi * math.asin((1.0 - gp) ** lag)
        total += 2.0 * term
        if term < tolerance:
            return total
        lag += 1


def residual_variance(values):
    """Variance about the least-squares line of one segment."""
    length = len(values)
    middle = (length - 1) / 2.0
    mean = sum(values) / length
    slope = sum((x - middle) * (y - mean) for x, y in enumerate(values)) / (length * (length * length - 1) / 12.0)
    return sum((y - mean - slope * (x - middle)) ** 2 for x, y in enumerate(values)) / length


def trimmed_step(gp, gamma=GAMMA, ceq=CEQ):
    """Integral step at which zeta = ZETA_TRIMMED for the period jitter of the simulation."""
    sigma = PERIOD_JITTER / math.sqrt(gp * (2.0 - gp))
    return gp * sigma * (gp / gamma) * ceq / (4.0 * ZETA_TRIMMED ** 2 * SIGN_GAIN * TREF)


def simulate(gp, step=2.0 ** K_FIRST, segment=FIRST_SEGMENT, gamma=GAMMA, ceq=CEQ, cycles=SIMULATED_CYCLES,
             seed=SEED):
    """tau_c, and sigma_e over the period jitter, of the loop equations run per cycle.

    tau_c is the value that makes Var(A) = tau_c 2^k beta Ceq sigma_e / (2 sqrt(2/pi) Tref) hold. It
    lies within 2% of the closed form for the proportional path alone, while sigma_e lies 7 to 10%
    above that path's own in the first window and falls to within 2% of it once the integral path
    damps at zeta = 2. The loop here is the proportional path as a pole at 1 - gp, the accumulator
    stepping 2^k with its shift of Tref gamma / Ceq a cycle per LSB, and one cycle of delay on the
    integral path, as in rtl/integral.sv: a decision is retimed on the falling edge and reaches the
    DAC code at the next rising edge, so it moves the error one reference edge later.
    """
    if not 0.0 < gp < 1.0:
        raise ValueError(f"gp {gp} outside (0, 1)")
    noise = random.Random(seed)
    shift = TREF * gamma / ceq
    error = accumulator = 0.0
    late = False
    values, errors = [], []
    for cycle in range(SETTLE_CYCLES + cycles):
        error = (1.0 - gp) * error + noise.gauss(0.0, PERIOD_JITTER) - accumulator * shift
        accumulator += step if late else -step
        late = error > 0.0
        if cycle >= SETTLE_CYCLES:
            values.append(accumulator)
            errors.append(error)
    variance = sum(residual_variance(values[start:start + segment])
                   for start in range(0, cycles, segment)) / (cycles // segment)
    mean = sum(errors) / cycles
    sigma = math.sqrt(sum((e - mean) ** 2 for e in errors) / cycles)
    tau = variance * 2.0 * SIGN_GAIN * TREF / (step * (gp / gamma) * ceq * sigma)
    return tau, sigma / PERIOD_JITTER


def tau_c(gp, **options):
    return simulate(gp, **options)[0]


def tracking_factor(gp):
    """Variance of the phase error over the variance of the white period jitter that drives it."""
    return 1.0 / (gp * (2.0 - gp))


def output_variance(gp, period_sigma, detector_sigma):
    return period_sigma ** 2 * tracking_factor(gp) + detector_sigma ** 2 * gp / (2.0 - gp)


def detector_sigma(gamma, betas=NOMINAL):
    """White detector-side noise a cycle that gives the budget's share at the middle code."""
    middle = gamma * math.sqrt(betas[CODES // 2 - 1] * betas[CODES // 2])
    return DETECTOR_JITTER / math.sqrt(middle / (2.0 - middle))


@functools.lru_cache(maxsize=4)
def tables(gamma=GAMMA, ceq=CEQ, betas=NOMINAL):
    if not 0.0 < gamma < 1.5 or ceq <= 0.0:
        raise ValueError(f"gamma {gamma} or Ceq {ceq} out of range")
    if len(betas) != CODES or not all(0.0 < value < 1.0 for value in betas):
        raise ValueError(f"beta needs {CODES} values between 0 and 1, not {betas}")
    if any(high <= low for low, high in zip(betas, betas[1:])):
        raise ValueError(f"beta must rise with the pump code: {betas}")
    gains = [gamma * value for value in betas]
    sigma_r = detector_sigma(gamma, betas)

    # sigma_e in fs from j_code at each code, J = tau_c * Ceq * sigma_e / (2 sqrt(2/pi) Tref); the RTL
    # divides by the design beta, so the pump's own beta comes in through their ratio
    first = [simulate(gp, gamma=gamma, ceq=ceq) for gp in gains]
    trimmed = [simulate(gp, trimmed_step(gp, gamma, ceq), BACKGROUND_SEGMENT, gamma, ceq) for gp in gains]
    scale = 2.0 * SIGN_GAIN * TREF * 1e15 / 2 ** J_FRACTION / ceq
    sigma_scale = [scale / tau * beta(code) / betas[code] for code, (tau, _) in enumerate(first)]
    trimmed_scale = [scale / tau * beta(code) / betas[code] for code, (tau, _) in enumerate(trimmed)]

    # sigma_e referred to the preset code in the first window, through the period jitter that
    # both have in common
    to_preset = first[0][1]
    refer = [to_preset / ratio for _, ratio in first]
    trimmed_refer = [to_preset / ratio for _, ratio in trimmed]

    # best code: output jitter equal at neighbouring codes, as sigma_e at the preset code
    limits = []
    for low, high in zip(gains, gains[1:]):
        weight = tracking_factor(low) - tracking_factor(high)
        rise = high / (2.0 - high) - low / (2.0 - low)
        limits.append(sigma_r * math.sqrt(rise / weight) * to_preset)

    # range in which the optimum gp = sigma_p sqrt(1 - gp) / sigma_r lies inside the codes; outside it
    # the trim takes the end code, so the range is reported but not written to the RTL
    sigma_low = sigma_r * gains[0] / math.sqrt(1.0 - gains[0]) * to_preset
    sigma_high = sigma_r * gains[-1] / math.sqrt(1.0 - gains[-1]) * to_preset

    # zeta >= 2 at code c: 2^k <= gamma beta^2 Ceq sigma_e / (16 sqrt(2/pi) Tref), sigma_e at that code trimmed
    k_gain = [gamma * betas[code] ** 2 * ceq / (16.0 * SIGN_GAIN * TREF) / trimmed_refer[code] * 1e-15
              for code in range(CODES)]

    return {
        "gamma": gamma,
        "ceq": ceq,
        "betas": betas,
        "sigma_r": sigma_r,
        "tau_c": [tau for tau, _ in first],
        "tau_c_trimmed": [tau for tau, _ in trimmed],
        "sigma_scale": sigma_scale,
        "trimmed_scale": trimmed_scale,
        "refer": refer,
        "trimmed_refer": trimmed_refer,
        "limits": [limit * 1e15 for limit in limits],
        "sigma_low": sigma_low * 1e15,
        "sigma_high": sigma_high * 1e15,
        "k_gain": k_gain,
    }


def case_function(name, width, values, comment):
    lines = [f"  // {comment}",
             f"  function automatic logic [{width - 1}:0] {name}(input logic [2:0] code);",
             "    case (code)"]
    for code, value in enumerate(values):
        if value >= 2 ** width or value < 0:
            raise ValueError(f"{name}[{code}] = {value} does not fit {width} bits")
        label = f"3'd{code}" if code < len(values) - 1 else "default"
        lines.append(f"      {label + ':':9} return {width}'d{value};")
    lines += ["    endcase", "  endfunction", ""]
    return lines


def render(table, source=None):
    scale = [round(value * 2 ** SIGMA_FRACTION) for value in table["sigma_scale"]]
    trimmed = [round(value * 2 ** SIGMA_FRACTION) for value in table["trimmed_scale"]]
    refer = [round(value * 2 ** REFER_FRACTION) for value in table["refer"]]
    trimmed_refer = [round(value * 2 ** REFER_FRACTION) for value in table["trimmed_refer"]]
    gain = [round(value * 2 ** GAIN_FRACTION) for value in table["k_gain"]]
    limits = [round(value) for value in table["limits"]] + [2 ** 20 - 1]
    lines = [
        "// generated by tools/trim_tables.py; change the generator and run it again rather than editing",
        *([f"// measured on {source}"] if source else []),
        f"// gamma {table['gamma']:.4f}, Ceq {table['ceq']:.0f}, beta {' '.join(f'{value:.4f}' for value in table['betas'])},"
        f" detector noise {table['sigma_r'] * 1e12:.3f} ps a cycle,"
        f" tau_c {' '.join(f'{value:.3f}' for value in table['tau_c'])},"
        f" trimmed {' '.join(f'{value:.3f}' for value in table['tau_c_trimmed'])}",
        "",
    ]
    lines += case_function("sigma_scale", 18, scale, "fs of sigma_e per j_code unit in the first window, Q.16")
    lines += case_function("trimmed_scale", 18, trimmed, "the same in a background window at the trimmed setting")
    lines += case_function("refer_scale", 16, refer, "sigma_e at a code in the first window to the preset code, Q.14")
    lines += case_function("trimmed_refer", 16, trimmed_refer, "the same from a code at the trimmed setting")
    lines += case_function("code_limit", 20, limits, "highest sigma_e at the preset code, fs, for which a code is best")
    lines += case_function("k_gain", 20, gain, "2^k allowed per fs of sigma_e at the preset code, Q.32")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, nargs="+", default=list(PARAMETERS),
                        help="corner parameter files that give gamma, Ceq and beta")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--check", action="store_true", help="fail if the output file differs")
    args = parser.parse_args(argv)
    gamma, ceq, betas = measured(args.parameters)
    names = []
    for path in args.parameters:
        try:
            names.append(path.resolve().relative_to(ROOT).as_posix())
        except ValueError:
            names.append(path.as_posix())
    text = render(tables(gamma, ceq, betas), ", ".join(names))
    if args.check:
        if not args.output.exists() or args.output.read_text() != text:
            print(f"{args.output} is not what the generator writes")
            return 1
        return 0
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
