import argparse
import sys
import time

import numpy as np

from . import check, fast
from .population import Population

COMMAND = "python -m kelbit.rtn.bench"
DISTURBS = (16, 10000, 10 ** 13)

# the q0 lobe at tt and 1.2 V from make mc, and the accelerated margin of the Markov check
MARGINS = {"nominal": (216.1, 12.5), "accelerated": (check.MEAN, check.SIGMA)}


def sampled(population, mean, sigma, cells, seed, disturbs=DISTURBS):
    """Seconds to draw the cells and to settle each N, with the fail counts."""
    generator = np.random.default_rng(seed)
    timing = {"draw": 0.0, **{value: 0.0 for value in disturbs}}
    fails = {value: 0 for value in disturbs}
    searched = {value: 0 for value in disturbs}
    done = 0
    while done < cells:
        size = min(fast.CHUNK, cells - done)
        start = time.perf_counter()
        draw = fast.draw(population, mean, sigma, size, generator)
        most = fast.reach(draw, population)
        timing["draw"] += time.perf_counter() - start
        for value in disturbs:
            start = time.perf_counter()
            decision = fast.decide(draw, population, value, 0.5, most=most)
            timing[value] += time.perf_counter() - start
            fails[value] += int(decision.fails.sum())
            searched[value] += decision.searched
        done += size
    return timing, fails, searched


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="cells a second of the sampled fast method, not a test")
    parser.add_argument("--cells", type=int, default=10 ** 6)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.cells < 1:
        print(f"{COMMAND}: --cells must be at least 1", file=sys.stderr)
        return 1

    base = check.setting()
    population = Population(base.devices, base.traps, base.amplitude, base.pulse, base.interval, max(DISTURBS)).check()
    print(f"{COMMAND} --cells {arguments.cells} --seed {arguments.seed}: one process, one thread, "
          f"{population.ratio:.2f} times the measured window, {sum(population.mean_count(device) for device in population.devices):.1f} traps a cell")
    print("| margin | mean (mV) | sigma (mV) | draw (s) | " + " | ".join(f"N = {value:.3g} (s)" for value in DISTURBS)
          + " | total (s) | cells a second | FBC at each N | searched at each N |")
    print("|---" * (8 + len(DISTURBS)) + "|")
    for name, (mean, sigma) in MARGINS.items():
        timing, fails, searched = sampled(population, mean, sigma, arguments.cells, arguments.seed)
        total = sum(timing.values())
        print(f"| {name} | {mean:g} | {sigma:g} | {timing['draw']:.1f} | " + " | ".join(f"{timing[value]:.1f}" for value in DISTURBS)
              + f" | {total:.1f} | {arguments.cells / total:.0f} | " + ", ".join(str(fails[value]) for value in DISTURBS)
              + " | " + ", ".join(str(searched[value]) for value in DISTURBS) + " |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
