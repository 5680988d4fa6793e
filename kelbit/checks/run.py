import argparse
import sys
from pathlib import Path

from . import CheckError, latchup, open_cell, wide_space

LAYOUTS = ("array8x8", "bitcell_strip", "dac6")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kelbit.checks.run", description="run the latch-up and wide-metal checks on the array, the strip and dac6")
    parser.add_argument("folder", help="folder with array8x8.gds, bitcell_strip.gds and dac6.gds")
    args = parser.parse_args(argv)

    passed = True
    for name in LAYOUTS:
        try:
            layout, cell = open_cell(Path(args.folder) / f"{name}.gds", name)
        except CheckError as error:
            print(f"kelbit.checks.run: {error}", file=sys.stderr)
            passed = False
            continue
        for check in (latchup.check, wide_space.check):
            good, lines = check(layout, cell)
            passed = passed and good
            print("\n".join(f"{name}  {line}" for line in lines))
    print("bitcell  not checked, because the lone bitcell carries no substrate tie by design")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
