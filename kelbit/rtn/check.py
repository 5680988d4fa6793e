import argparse
import json
import math
import sys

import numpy as np

from . import fast, markov
from .population import KINDS, NAMES, ROLES, Device, Population, PopulationError

COMMAND = "python -m kelbit.rtn.check"

# the accelerated setting of the check: margin mean over sigma 1.7, so some 4.5 % fail at the first read
MEAN, SIGMA = 17.0, 10.0
CELLS = 40000
DISTURBS = (16, 1000, 10000)
SEED = 1
SIZE = (0.3, 0.13)
COEFFICIENTS = {"pg1": 0.44, "pu1": 0.0, "pd1": -0.37, "pu2": -0.19, "pd2": 0.43, "pg2": 0.0}
TRAPS = {"n": 0.52, "p": 1.90}
TRAP_AREA = 0.039
AMPLITUDE = 0.04

# reads every 1 us, given here rather than taken from the command's default
INTERVAL = 1e-6


def setting(pd=SIZE[0], trap_area=TRAP_AREA):
    """The check's population, every device 0.30/0.13 um but the pull-downs, which are pd um wide."""
    devices = tuple(Device(name, KINDS[name], pd if ROLES[name] == "pd" else SIZE[0], SIZE[1], COEFFICIENTS[name]) for name in NAMES)
    return Population(devices, TRAPS, AMPLITUDE, 1e-9, INTERVAL, max(DISTURBS), trap_area=trap_area).check()


def counts_fast(population, draw, disturbs, confidence):
    most = fast.reach(draw, population)
    return {value: int(fast.decide(draw, population, value, confidence, most=most).fails.sum()) for value in (1, *disturbs)}


def counts_markov(population, cells, disturbs, seed):
    coefficients = [device.coefficient for device in population.devices]
    first = markov.first_fails(*cells, coefficients, population.interval, max(disturbs), seed=seed)
    return dict(zip((1, *disturbs), map(int, markov.fail_counts(first, (1, *disturbs), max(disturbs)))))


def compare(cells=CELLS, seed=SEED, confidence=0.5, disturbs=DISTURBS, mean=MEAN, sigma=SIGMA, pd=SIZE[0], trap_area=TRAP_AREA):
    """FBC of the fast method against the Markov chain, each with its own cells, and the chain on the fast method's cells."""
    population = setting(pd, trap_area)
    draw = fast.draw(population, mean, sigma, cells, np.random.default_rng(seed))
    quick = counts_fast(population, draw, disturbs, confidence)
    chain = counts_markov(population, markov.draw(population, mean, sigma, cells, seed), disturbs, seed)
    lists = markov.Cells(draw.margins, draw.cell, draw.device, draw.amplitude, draw.tau, draw.energy, draw.start_bad)
    same = counts_markov(population, lists, disturbs, seed + 1)
    rows = []
    for value in disturbs:
        rows.append({"disturbs": value,
                     "fast": quick[value], "markov": chain[value], "markov_same_cells": same[value],
                     "fast_increase": quick[value] - quick[1], "markov_increase": chain[value] - chain[1],
                     "markov_same_cells_increase": same[value] - same[1]})
    command = f"{COMMAND} --cells {cells} --seed {seed}"
    if pd != SIZE[0]:
        command += f" --pd {pd:g}"
    if trap_area != TRAP_AREA:
        command += f" --trap-area {trap_area:g}"
    return {"command": command, "cells": cells, "seed": seed, "mean_mv": mean, "sigma_mv": sigma, "confidence": confidence,
            "pd_um": pd, "trap_area_um2": trap_area, "interval_s": population.interval,
            "traps_per_cell": sum(population.mean_count(device) for device in population.devices),
            "first_read": {"fast": quick[1], "markov": chain[1], "markov_same_cells": same[1]}, "rows": rows}


def product_chain(tau, energy, interval, disturbs):
    """The chance that every trap is bad at one of reads 2 .. N, from the joint chain of all of them."""
    joint = np.ones((1, 1))
    for one, level in zip(tau, energy):
        bad, decay = 1.0 / (1.0 + np.exp(level)), np.exp(-interval / one)
        joint = np.kron(joint, [[1 - bad * (1 - decay), bad * (1 - decay)], [(1 - bad) * (1 - decay), bad + (1 - bad) * decay]])
    joint[:, -1] = 0.0
    state = np.zeros(len(joint))
    state[0] = 1.0
    for _ in range(disturbs - 1):
        state = state @ joint
    return 1.0 - state.sum()


def joint(seed=7, trials=200, disturbs=(16, 200, 3000), interval=1e-6):
    """The chance of random sets of 2 to 5 traps against their exact joint chain, where it lies between 0.02 and 0.98."""
    generator = np.random.default_rng(seed)
    rows = []
    for value in disturbs:
        where = fast.grid(value)
        for _ in range(trials):
            size = int(generator.integers(2, 6))
            tau = 10 ** generator.uniform(-9, np.log10(100 * value * interval), size)
            energy = generator.uniform(-4, 8, size)
            exact = product_chain(tau, energy, interval, value)
            if 0.02 < exact < 0.98:
                found = fast.terms(tau, energy, interval, where)
                rows.append((value, exact, float(fast.chance(found, np.arange(size), where))))
    rows = np.array(rows)
    error = rows[:, 2] - rows[:, 1]
    return {"command": f"{COMMAND} --joint --seed {seed}", "sets": len(rows), "rms": float(np.sqrt(np.mean(error ** 2))),
            "largest": float(np.abs(error).max()), "mean": float(error.mean()),
            "flips": int(np.sum((rows[:, 2] >= 0.5) != (rows[:, 1] >= 0.5)))}


def positive(text, option):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{option} {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{option} {text!r} is not a positive number")
    return value


def ratio(first, second):
    return first / second if second else float("inf")


def table(found):
    lines = [f"Made by `{found['command']}`: margin {found['mean_mv']:g} mV, sigma {found['sigma_mv']:g} mV, {found['cells']} cells each, "
             f"pull-downs {found['pd_um']:.2f}/{SIZE[1]:.2f} um and the rest {SIZE[0]:.2f}/{SIZE[1]:.2f} um, trap means on {found['trap_area_um2']:g} um2, "
             f"{found['traps_per_cell']:.1f} traps a cell, reads every {found['interval_s']:g} s.", "",
             "| N | FBC fast | FBC Markov | ratio | increase fast | increase Markov | ratio | Markov on the fast cells, FBC | increase |",
             "|---|---|---|---|---|---|---|---|---|",
             f"| 1 | {found['first_read']['fast']} | {found['first_read']['markov']} | {ratio(found['first_read']['fast'], found['first_read']['markov']):.3f} "
             f"| | | | {found['first_read']['markov_same_cells']} | |"]
    for row in found["rows"]:
        lines.append(f"| {row['disturbs']:g} | {row['fast']} | {row['markov']} | {ratio(row['fast'], row['markov']):.3f} | {row['fast_increase']} "
                     f"| {row['markov_increase']} | {ratio(row['fast_increase'], row['markov_increase']):.3f} | {row['markov_same_cells']} "
                     f"| {row['markov_same_cells_increase']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the fast RTN method against the Markov chain of equation 7")
    parser.add_argument("--cells", type=int, default=CELLS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--json", help="also write the figures here")
    parser.add_argument("--pd", default=f"{SIZE[0]:g}", help="pull-down width in um, the other devices staying 0.30/0.13 um")
    parser.add_argument("--trap-area", default=f"{TRAP_AREA:g}", help="gate area in um2 of the devices the trap means count (an example input)")
    parser.add_argument("--joint", action="store_true", help="the chance of random trap sets against their joint chain instead")
    arguments = parser.parse_args(argv)
    if arguments.cells < 1 or arguments.seed < 0:
        print(f"{COMMAND}: --cells must be at least 1 and --seed at least 0", file=sys.stderr)
        return 1
    try:
        pd, trap_area = positive(arguments.pd, "--pd"), positive(arguments.trap_area, "--trap-area")
        setting(pd, trap_area)
    except (ValueError, PopulationError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 1
    if arguments.joint:
        found = joint(arguments.seed)
        print(f"Made by `{found['command']}`: {found['sets']} sets, error rms {found['rms']:.4f}, largest {found['largest']:.4f}, "
              f"mean {found['mean']:+.4f}, {found['flips']} on the other side of 0.5")
        return 0
    found = compare(arguments.cells, arguments.seed, pd=pd, trap_area=trap_area)
    if arguments.json:
        try:
            with open(arguments.json, "w") as stream:
                json.dump(found, stream, indent=2)
        except OSError as error:
            print(f"{COMMAND}: cannot write {arguments.json}: {error.strerror or error}", file=sys.stderr)
            return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
