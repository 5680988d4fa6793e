import argparse
import json
import sys
from pathlib import Path

from ..netlist import NetlistError, make, writable
from . import NAME, DesignPointError, load_design_point


def build(design, folder):
    """Netlist a DAC design point file into folder/netlist/dac6.spice through the rules of xschem/netlist.mk."""
    design, folder = Path(design).resolve(), Path(folder).resolve()
    try:
        load_design_point(design)
    except DesignPointError as error:
        raise NetlistError(str(error)) from None
    writable(folder)

    target = folder / "netlist" / f"{NAME}.spice"
    make(design, folder, "DAC_DESIGN", [target])
    return target


def point_text(point):
    # the opened units are left out, because the loader sets them again when it reads the file back
    written = {key: value for key, value in point.items() if key != "open"}
    return json.dumps(written, indent=2) + "\n"


def build_point(point, folder):
    """Write a DAC design point as folder/dac.json, then netlist it."""
    folder = Path(folder)
    writable(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        text = point_text(point)
        design = folder / "dac.json"
        design.write_text(text)
    except (TypeError, ValueError) as error:
        raise NetlistError(f"the design point can't be written as json: {error}") from None
    except OSError as error:
        raise NetlistError(f"cannot write {folder}: {error.strerror or error}") from None
    return build(design, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kelbit.dac.netlist", description="netlist dac6 from a design point")
    parser.add_argument("design")
    parser.add_argument("-o", "--folder", default="build")
    arguments = parser.parse_args(argv)
    try:
        found = build(arguments.design, arguments.folder)
    except NetlistError as error:
        print(f"python -m kelbit.dac.netlist: {error}", file=sys.stderr)
        return 1
    print(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
