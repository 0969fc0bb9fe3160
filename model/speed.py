"""Reference cycles a second of the model against the transistor loop's cost for the same response."""

import argparse
import time

from model.phy import Loop

# all-transistor loop deck, 59 CPU seconds a cycle measured at a 0.999 ps step, less the 38% that a
# 1.999 ps step saves; no loop bench run has printed its own figure yet
TRANSISTOR_SECONDS = 37.0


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
    parser.add_argument("--transistor-seconds", type=float, default=TRANSISTOR_SECONDS,
                        help="CPU seconds a reference cycle of the transistor loop, from its bench's cpu_minutes")
    args = parser.parse_args(argv)

    rate = measure(args.corner, args.cycles, args.repeats)
    step_cycles = 11
    print(f"model at {args.corner}: {rate:.0f} reference cycles a CPU second (best of {args.repeats} runs of "
          f"{args.cycles} cycles from reset, logic included)")
    print(f"transistor loop: {args.transistor_seconds:.0f} CPU seconds a reference cycle at a 1.999 ps step, "
          "scaled from the loop deck's 59 s at 0.999 ps rather than taken from a loop bench run")
    print(f"a phase step response of {step_cycles} cycles: {step_cycles / rate * 1e3:.2f} ms in the model, "
          f"{step_cycles * args.transistor_seconds / 60:.1f} CPU minutes on transistors, "
          f"{rate * args.transistor_seconds:.0f} times faster")


if __name__ == "__main__":
    main()
