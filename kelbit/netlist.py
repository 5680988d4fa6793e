import argparse
import os
import subprocess
import sys
from pathlib import Path

from . import spice, stop
from .cell import DesignPointError, design_point_text, load_design_point

ROOT = Path(__file__).resolve().parent.parent
RULES = "xschem/netlist.mk"
CELLS = ("bitcell", "bitcell_tap")

# a hang guard for xschem, not a limit
HANG_SECONDS = 300


class NetlistError(RuntimeError):
    pass


def writable(folder):
    try:
        spice.writable(folder)
    except spice.SpiceError as error:
        raise NetlistError(str(error)) from None


def build(design, folder, cells=("bitcell",)):
    """Netlist a design point file into folder/netlist through the rules of xschem/netlist.mk, as make does."""
    design, folder = Path(design).resolve(), Path(folder).resolve()
    try:
        load_design_point(design)
    except DesignPointError as error:
        raise NetlistError(str(error)) from None
    unknown = sorted(set(cells) - set(CELLS))
    if unknown:
        raise NetlistError(f"no schematic for {', '.join(unknown)}")
    writable(folder)

    targets = [folder / "netlist" / f"{cell}.spice" for cell in cells]
    make(design, folder, "BITCELL_DESIGN", targets)
    return targets[0] if len(targets) == 1 else targets


def make(design, folder, variable, targets):
    """Run the rules of xschem/netlist.mk for targets under folder, with the design point file given as variable."""
    command = ["make", "-s", "-C", str(ROOT), "-f", RULES, f"BUILD={folder}", f"{variable}={design}",
               f"PYTHON={sys.executable}", *map(str, targets)]
    environment = os.environ.copy()
    environment.setdefault("HOME", str(folder))
    try:
        done = stop.call(command, HANG_SECONDS, errors="replace", env=environment)
    except FileNotFoundError:
        raise NetlistError("make is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise NetlistError(f"netlisting {design} had not finished after {HANG_SECONDS} s") from None
    if done.returncode != 0:
        reason = (done.stderr.strip() or done.stdout.strip()).split("\n")[-3:]
        raise NetlistError(f"netlisting {design} failed: {' / '.join(reason)}")
    for target in targets:
        if not target.is_file():
            raise NetlistError(f"netlisting {design} wrote no {target}")


def build_point(point, folder, cells=("bitcell",)):
    """Write a design point as folder/cell.json, then netlist it."""
    folder = Path(folder)
    writable(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        design = folder / "cell.json"
        design.write_text(design_point_text(point))
    except OSError as error:
        raise NetlistError(f"cannot write {folder}: {error.strerror or error}") from None
    return build(design, folder, cells)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kelbit.netlist", description="netlist the cells of a design point")
    parser.add_argument("design")
    parser.add_argument("-o", "--folder", default="build")
    parser.add_argument("--cells", default="bitcell", help="comma-separated, of " + ", ".join(CELLS))
    arguments = parser.parse_args(argv)
    try:
        found = build(arguments.design, arguments.folder, tuple(filter(None, arguments.cells.split(","))))
    except NetlistError as error:
        print(f"python -m kelbit.netlist: {error}", file=sys.stderr)
        return 1
    for path in found if isinstance(found, list) else [found]:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
