import argparse
import os
import sys
import time

import numpy as np

from . import check, fast, integrated, markov
from .population import Population

COMMAND = "python -m kelbit.rtn.bench"
DISTURBS = (16, 10000, 10 ** 13)
PARTS = ("sampled", "integrated", "markov")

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


def weighted(population, mean, sigma, cells, seed, disturbs=DISTURBS):
    """Seconds to draw the weighted cells and to bracket FBR at each N, with M and the cells searched."""
    start = time.perf_counter()
    drawn = integrated.draw(population, mean, sigma, cells, np.random.default_rng([seed, 1]), max(disturbs), 0.5)
    timing = {"draw": time.perf_counter() - start}
    margins, searched = {}, {}
    for value in disturbs:
        start = time.perf_counter()
        found = integrated.estimate(drawn, population, mean, sigma, value, 0.5)
        timing[value] = time.perf_counter() - start
        margins[value], searched[value] = found.margin, found.searched
    return timing, margins, searched


def chain(cells, seed, disturbs=10 ** 4):
    """The Markov chain of the check against the sampled form on the same setting, both to N = 1e4."""
    population = check.setting()
    coefficients = [device.coefficient for device in population.devices]
    start = time.perf_counter()
    drawn = markov.draw(population, check.MEAN, check.SIGMA, cells, seed)
    exposure = np.bincount(drawn.cell, weights=np.where(drawn.start_bad, 0.0, np.abs(coefficients)[drawn.device] * drawn.amplitude),
                           minlength=cells)
    stepped = int(np.sum((drawn.margins >= 0) & (drawn.margins - exposure < 0)))
    drawing = time.perf_counter() - start
    start = time.perf_counter()
    first = markov.first_fails(*drawn, coefficients, population.interval, disturbs, seed=seed)
    stepping = time.perf_counter() - start
    chain_fails = int(markov.fail_counts(first, [disturbs], disturbs)[0])
    timing, fails, searched = sampled(population, check.MEAN, check.SIGMA, cells, seed, (disturbs,))
    return {"markov": (drawing, stepping, chain_fails, stepped), "fast": (timing["draw"], timing[disturbs], fails[disturbs], searched[disturbs])}


def pin(cpu):
    allowed = sorted(os.sched_getaffinity(0))
    chosen = allowed[0] if cpu is None else cpu
    if chosen not in allowed:
        raise ValueError(f"cpu {chosen} is not among those this process may use ({allowed})")
    os.sched_setaffinity(0, {chosen})
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="cells a second of the sampled and integrated forms and of the Markov chain, not a test")
    parser.add_argument("--cells", type=int, default=10 ** 6)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--parts", default=",".join(PARTS), help="which of sampled, integrated and markov to run")
    parser.add_argument("--cpu", type=int, help="the one cpu to run on (default the first this process may use)")
    arguments = parser.parse_args(argv)
    parts = [part.strip() for part in arguments.parts.split(",")]
    if arguments.cells < 1 or arguments.seed < 0 or any(part not in PARTS for part in parts):
        print(f"{COMMAND}: --cells must be at least 1, --seed at least 0 and --parts drawn from {', '.join(PARTS)}", file=sys.stderr)
        return 1
    try:
        cpu = pin(arguments.cpu)
    except (ValueError, OSError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1

    base = check.setting()
    population = Population(base.devices, base.traps, base.amplitude, base.pulse, base.interval, max(DISTURBS), base.window, base.trap_area).check()
    cells = arguments.cells
    print(f"{COMMAND} --cells {cells} --seed {arguments.seed} --parts {','.join(parts)}: one process on cpu {cpu}, "
          f"{population.ratio:.2f} times the measured window, {sum(population.mean_count(device) for device in population.devices):.1f} traps a cell")
    print("| form | margin | mean (mV) | sigma (mV) | draw (s) | " + " | ".join(f"N = {value:.3g} (s)" for value in DISTURBS)
          + " | total (s) | cells a second | result at each N | searched at each N |")
    print("|---" * (9 + len(DISTURBS)) + "|", flush=True)
    if "sampled" in parts:
        for name, (mean, sigma) in MARGINS.items():
            timing, fails, searched = sampled(population, mean, sigma, cells, arguments.seed)
            row(timing, cells, "sampled", name, mean, sigma, ", ".join(f"FBC {fails[value]}" for value in DISTURBS), searched)
    if "integrated" in parts:
        mean, sigma = MARGINS["nominal"]
        timing, margins, searched = weighted(population, mean, sigma, cells, arguments.seed)
        row(timing, cells, "integrated", "nominal", mean, sigma, ", ".join(f"M {margins[value]:.4f}" for value in DISTURBS), searched)

    if "markov" in parts:
        found = chain(cells, arguments.seed)
        drawing, stepping, chain_fails, stepped = found["markov"]
        fast_draw, fast_settle, fast_fails, fast_searched = found["fast"]
        chain_rate, fast_rate = cells / (drawing + stepping), cells / (fast_draw + fast_settle)
        print()
        print(f"Markov chain of equation 7 against the sampled form on the check's setting (margin {check.MEAN:g} mV, sigma {check.SIGMA:g} mV, "
              f"rectangle of N = 1e4), {cells} cells each, to N = 1e4:")
        print("| method | draw (s) | settle or step (s) | total (s) | cells a second | cells stepped or searched | FBC at 1e4 |")
        print("|---|---|---|---|---|---|---|")
        print(f"| Markov chain | {drawing:.1f} | {stepping:.1f} | {drawing + stepping:.1f} | {chain_rate:.0f} | {stepped} | {chain_fails} |")
        print(f"| sampled form | {fast_draw:.1f} | {fast_settle:.1f} | {fast_draw + fast_settle:.1f} | {fast_rate:.0f} | {fast_searched} | {fast_fails} |")
        print(f"The sampled form settles {fast_rate / chain_rate:.1f} times as many cells a second as the chain.")
    return 0


def row(timing, cells, form, name, mean, sigma, results, searched):
    total = sum(timing.values())
    print(f"| {form} | {name} | {mean:g} | {sigma:g} | {timing['draw']:.1f} | " + " | ".join(f"{timing[value]:.1f}" for value in DISTURBS)
          + f" | {total:.1f} | {cells / total:.0f} | {results} | " + ", ".join(str(searched[value]) for value in DISTURBS) + " |", flush=True)


if __name__ == "__main__":
    sys.exit(main())
