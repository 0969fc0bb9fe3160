"""Reference cycles a second of the model against the transistor loop's cost for the same response."""

import argparse
import time

from .phy import Loop

# the loop bench's two ten-cycle transistor runs at tt, clean-clone CI run of commit 33e3d96
# (doc/loop_bringup.rst, Results)
MEASURED_MINUTES = 26.82
MEASURED_CYCLES = 20
MEASURED_RUN = "the loop bench's two ten-cycle transistor runs at tt, clean-clone CI run of commit 33e3d96"
STEP_CYCLES = 11


def measure(corner, cycles, repeats):
    best = None
    for seed in range(1, repeats + 1):
        loop = Loop(corner, seed=seed)
        start = time.process_time()
        loop.run(cycles)
        spent = time.process_time() - start
        best = spent if best is None else min(best, spent)
    return cycles / best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cycles", type=int, default=20000)
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--transistor-seconds", type=float, default=None,
                        help="CPU seconds a reference cycle of the transistor loop, in place of the measured "
                             f"{MEASURED_MINUTES * 60 / MEASURED_CYCLES:.1f}")
    args = parser.parse_args(argv)

    rate = measure(args.corner, args.cycles, args.repeats)
    if args.transistor_seconds is None:
        seconds = MEASURED_MINUTES * 60 / MEASURED_CYCLES
        source = f"{MEASURED_RUN} ({MEASURED_MINUTES} CPU minutes for {MEASURED_CYCLES} cycles)"
    else:
        seconds = args.transistor_seconds
        source = "given on the command line"
    print(f"model at {args.corner}: {rate:.0f} reference cycles a CPU second (best of {args.repeats} runs of "
          f"{args.cycles} cycles from reset, logic included)")
    print(f"transistor loop: {seconds:.1f} CPU seconds a reference cycle at a 1.999 ps step, {source}")
    print(f"a phase step response of {STEP_CYCLES} cycles: {STEP_CYCLES / rate * 1e3:.2f} ms in the model, "
          f"{STEP_CYCLES * seconds / 60:.1f} CPU minutes on transistors, {rate * seconds:.0f} times faster")


if __name__ == "__main__":
    main()
