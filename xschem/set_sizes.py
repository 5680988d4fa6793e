import argparse
import re
import sys
from pathlib import Path

here = Path(__file__).resolve().parent

# the checkout's own package first, so that a patched copy of the project sizes its schematics
# with its own loader rather than with the one that the editable install points to
sys.path.insert(0, str(here.parent))

from kelbit import dac  # noqa: E402
from kelbit.cell import DesignPointError, load_design_point  # noqa: E402
from kelbit.layout import tap  # noqa: E402

# instance name to design point device, for each schematic
cells = {
    "bitcell": {
        "pd1": "pd",
        "pd2": "pd",
        "pu1": "pu",
        "pu2": "pu",
        "pg1": "pg",
        "pg2": "pg",
    },
    "bitcell_tap": {"dcap": "tap_decap"},
    "array8x8": {},
    "dac_inv": {"pull_down": "inverter_n", "pull_up": "inverter_p"},
    "dac_tgate": {"pass_n": "switch_n", "pass_p": "switch_p"},
}

dac_cells = {"dac_inv", "dac_tgate"}

instance_start = re.compile(r"^C \{[^}]*\} \S+ \S+ \S+ \S+ \{", re.MULTILINE)


class SizeError(Exception):
    pass


def attribute_spans(text):
    for match in instance_start.finditer(text):
        start = match.end()
        index = start
        while index < len(text):
            if text[index] == "\\":
                index += 2
                continue
            if text[index] == "}":
                break
            index += 1
        else:
            raise SizeError(f"unclosed attribute block at offset {match.start()}")
        yield start, index


def attribute(attributes, key):
    return re.search(rf'(?<!\S){key}=("[^"]*"|\S+)', attributes)


def micron(value):
    return format(round(value, 4), "g") + "u"


def sized(text, devices, point, source):
    found = set()
    pieces = []
    last = 0
    for start, end in attribute_spans(text):
        attributes = text[start:end]
        name = attribute(attributes, "name")
        if name is None or name.group(1) not in devices:
            continue
        name = name.group(1)
        if name in found:
            raise SizeError(f"{source}: device {name} appears more than once")
        found.add(name)

        size = point[devices[name]]
        for key in ("w", "l"):
            match = attribute(attributes, key)
            if match is None:
                raise SizeError(f"{source}: device {name} has no {key} attribute")
            attributes = (
                attributes[: match.start(1)] + micron(size[key]) + attributes[match.end(1) :]
            )
        pieces.append(text[last:start])
        pieces.append(attributes)
        last = end
    pieces.append(text[last:])

    missing = sorted(set(devices) - found)
    if missing:
        raise SizeError(f"{source}: device(s) not found: {', '.join(missing)}")
    return "".join(pieces)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="write the design point's W and L into the cell schematics"
    )
    parser.add_argument("schematics", nargs="*", type=Path,
                        default=[here / f"{cell}.sch" for cell in cells if cell not in dac_cells])
    parser.add_argument("--design", type=Path, default=here.parent / "design" / "bitcell.json")
    parser.add_argument("-o", "--output-dir", type=Path,
                        help="folder for the sized copies (default: rewrite in place)")
    arguments = parser.parse_args(argv)

    try:
        # the DAC's cells take its own design point, so the two blocks are sized in separate calls
        blocks = {schematic.stem in dac_cells for schematic in arguments.schematics}
        if len(blocks) > 1:
            raise SizeError("the DAC's cells and the bitcell's take different design points; size them in separate calls")
        if blocks == {True}:
            point = dac.load_design_point(arguments.design)
        else:
            point = load_design_point(arguments.design)
            point = point | {"tap_decap": tap.decap(point)}

        # every schematic is sized before any is written
        results = []
        for schematic in arguments.schematics:
            devices = cells.get(schematic.stem)
            if devices is None:
                raise SizeError(f"{schematic}: no device list for a cell named {schematic.stem}")
            try:
                text = schematic.read_text()
            except FileNotFoundError:
                raise SizeError(f"{schematic}: schematic not found") from None
            target = schematic
            if arguments.output_dir is not None:
                target = arguments.output_dir / schematic.name
            results.append((target, sized(text, devices, point, schematic)))
    except (SizeError, ValueError) as error:
        print(f"set_sizes: {error}", file=sys.stderr)
        return 1

    if arguments.output_dir is not None:
        arguments.output_dir.mkdir(parents=True, exist_ok=True)
    for target, text in results:
        target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
