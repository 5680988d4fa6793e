import argparse
import dataclasses
import math
import os
import re
import shlex
import sys
from pathlib import Path

from . import spice, stop
from .cell import devices, load_design_point
from .netlist import NetlistError, build_point

COMMAND = "python -m kelbit.corners"

# the post runs under this interpreter, since python3 on the PATH may lack numpy
POST = f"{shlex.quote(sys.executable)} -m kelbit.butterfly post"
BENCHES = {
    "snm": ("benches/snm.sp", POST, ["read_snm_mv", "hold_snm_mv", "read_margin_q0_mv", "read_margin_q1_mv"]),
    "write": ("benches/write.sp", None, ["write_trip_mv"]),
    "iread": ("benches/iread.sp", None, ["read_current_ua"]),
}
COLUMNS = [figure for _, _, figures in BENCHES.values() for figure in figures]


def parse_sizes(text):
    sizes = {}
    for part in filter(None, (piece.strip() for piece in text.split(","))):
        match = re.fullmatch(r"(\w+)=([\d.]+)/([\d.]+)", part)
        if not match:
            raise ValueError(f"{part!r} is not DEVICE=W/L in um, such as pd=0.60/0.18")
        sizes[match[1]] = (float(match[2]), float(match[3]))
    return sizes


def one(bench, netlist, corner, folder):
    deck, post, figures = BENCHES[bench]
    done = spice.run(spice.ROOT / deck, netlist, corner, folder=folder)
    printed = spice.post(post, done, corner) if post else {}
    found = {}
    for figure in figures:
        if figure in done.values:
            found[figure] = done.figure(figure)
            continue
        value = printed.get(figure)
        if value is None or not math.isfinite(value):
            raise spice.SpiceError(f"{bench} at {corner.name} {corner.vdd:g} V gave no finite {figure} (see {done.folder})")
        found[figure] = value
    return found


def points(supplies):
    found = []
    for corner in spice.corners():
        # supplies that print alike would share a run folder, so each is run once
        chosen = {}
        for vdd in [corner.vdd, *supplies]:
            chosen.setdefault(f"{vdd:g}", vdd)
        found += [dataclasses.replace(corner, vdd=vdd) for vdd in chosen.values()]
    return found


def workers():
    """A process pool's size: every core that the machine has free, at least one."""
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    busy = int(os.getloadavg()[0] + 0.5)
    return max(1, cores - busy)


def submit(pool, netlist, chosen, folder):
    return {(point, bench): pool.submit(one, bench, netlist, point, Path(folder) / f"{point.name}_{point.vdd:g}V" / bench)
            for point in chosen for bench in BENCHES}


def collect(jobs, chosen):
    """(point, figures) for each point, raising the first failure among its runs."""
    rows = []
    for point in chosen:
        found = {}
        for bench in BENCHES:
            found |= jobs[point, bench].result()
        rows.append((point, found))
    return rows


def table(netlist, supplies, folder, workers, pool=None):
    chosen = points(supplies)
    if pool is not None:
        return collect(submit(pool, netlist, chosen, folder), chosen)
    with stop.pool(workers) as pool:
        return collect(submit(pool, netlist, chosen, folder), chosen)


def markdown(rows, command):
    lines = [f"Made by `{command}`.", "", "| corner | process | vdd (V) | temp (C) | " + " | ".join(COLUMNS) + " |",
             "|---" * (4 + len(COLUMNS)) + "|"]
    for point, found in rows:
        lines.append(f"| {point.name} | {point.process} | {point.vdd:g} | {point.temp:g} | " + " | ".join(f"{found[name]:.1f}" for name in COLUMNS) + " |")
    worst = {name: min(found[name] for _, found in rows) for name in COLUMNS}
    lines += ["", "Least over these runs: " + ", ".join(f"{name} {value:.1f}" for name, value in worst.items()) + "."]
    return "\n".join(lines) + "\n"


@stop.command(COMMAND)
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kelbit.corners", description="the snm, write and iread figures of a netlist at the corners of the limits")
    parser.add_argument("--netlist", default="build/netlist/bitcell.spice")
    parser.add_argument("--supply", default="", help="more supply voltages to run at every corner, such as 1.08,1.32")
    parser.add_argument("--folder", default="build/corners")
    parser.add_argument("--design", default="design/bitcell.json", help="the design point that --sizes changes")
    parser.add_argument("--sizes", default="", help="devices resized from --design and netlisted anew, such as pd=0.60/0.18,pu=0.30/0.18 (W/L in um)")
    parser.add_argument("--workers", type=int, default=workers())
    arguments = parser.parse_args(argv)
    netlist = arguments.netlist
    partial = None
    try:
        supplies = [float(value) for value in arguments.supply.split(",") if value.strip()]
        sizes = parse_sizes(arguments.sizes)
        if sizes:
            point = load_design_point(arguments.design)
            for device, (width, length) in sizes.items():
                if device not in devices:
                    raise ValueError(f"{device} is not a device of the design point ({', '.join(devices)})")
                point[device] = {"w": width, "l": length}

        # the run goes to a partial folder, and the last good results stay in place until it succeeds
        partial = spice.start(arguments.folder, COMMAND)
        if sizes:
            netlist = build_point(point, partial / "resized")
        rows = table(netlist, supplies, partial, arguments.workers)
        spice.publish(partial, arguments.folder)
    except (spice.SpiceError, NetlistError, KeyError, ValueError, OSError) as error:
        kept = f"; {arguments.folder} keeps the last good results, and this run stays in {partial}" if partial and partial.exists() else ""
        print(f"{COMMAND}: {error}{kept}", file=sys.stderr)
        return 1
    command = f"{COMMAND} --netlist " + arguments.netlist + (f" --supply {arguments.supply}" if supplies else "") + (f" --design {arguments.design} --sizes {arguments.sizes}" if sizes else "")
    sys.stdout.write(markdown(rows, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
