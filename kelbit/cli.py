import importlib
import sys

# commands named in the usage that are not built yet, with their row of signoff/pending
PENDING = {}
BUILT = {
    "size": ("kelbit.size", "main"),
    "butterfly": ("kelbit.butterfly", "command"),
    "mc": ("kelbit.mc", "main"),
    "rtn": ("kelbit.rtn.command", "main"),
    "dac": ("kelbit.dac.command", "main"),
    "layout": ("kelbit.layout.build", "main"),
}
USAGE = "usage: kelbit {size,butterfly,mc,rtn,dac,layout} ..."


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help"):
        print(USAGE)
        return 0 if argv else 2
    command, rest = argv[0], argv[1:]
    if command in BUILT:
        module, function = BUILT[command]
        return getattr(importlib.import_module(module), function)(rest)
    if command in PENDING:
        print(f"kelbit {command} is not built yet; see {PENDING[command]} in signoff/pending", file=sys.stderr)
        return 2
    print(f"kelbit: unknown command {command!r}\n{USAGE}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
