import argparse
import dataclasses
import fcntl
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from . import stop

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bitcell.limits.toml"
KIT = "ihp-sg13g2"
LOCK = ".lock"

# a hang guard, not a limit, and a run that reaches it raises
HANG_SECONDS = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I)

# ngspice messages after which a run's numbers can't be trusted
TROUBLE = ("error", "fatal", "timestep too small", "no such command", "could not find a valid modelname",
           "unable to open input file", "undefined parameter", "too few parameters", "too many parameters", "ic on non-existent node",
           "warning: upper limit", "warning: lower limit", "warning from checkvalid")
ERROR = re.compile(r"^\s*(?:" + "|".join(map(re.escape, TROUBLE)) + r")\b(?!\s*=)|simulation\(s\) aborted|is not a valid .* line, ignored|interrupted due to error", re.I)
FOLLOW_ON = re.compile(r"^undefined parameter \[(\w+)\]", re.I)


class SpiceError(RuntimeError):
    pass


# the kit's resistor model sections, and the subcircuits that need them
RESISTOR_CORNERS = ("typ", "wcs", "bcs")
RESISTOR = re.compile(r"(?im)^\s*x\S*\s[^*;]*?\b(?:rppd|rhigh|rsil)\b")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"


@dataclasses.dataclass
class Run:
    folder: Path
    deck: Path
    log: str
    values: dict

    def file(self, name):
        return self.folder / name

    def figure(self, name):
        value = self.values.get(name.lower())
        if value is None or not math.isfinite(value):
            raise SpiceError(f"{self.deck.name} printed no finite {name} (see {self.folder})")
        return value


def limits(path=LIMITS):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def corners(path=LIMITS):
    found = []
    for entry in limits(path).get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), str(entry.get("res", "typ"))))
        except KeyError as missing:
            raise SpiceError(f"{path}: a [[corner]] lacks {missing}") from None
    if not found:
        raise SpiceError(f"{path} has no [[corner]] entry")
    return found


def corner(name, path=LIMITS):
    for one in corners(path):
        if one.name == name:
            return one
    raise SpiceError(f"no corner {name!r} in {path}")


def kit_folder(kit):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    folder = root / kit / "libs.tech" / "ngspice"
    if not (folder / "models").is_dir() or not (folder / "osdi").is_dir():
        raise SpiceError(f"kit {kit!r} has no ngspice models or OSDI folder under {root}")
    return folder


def spiceinit(kit=KIT):
    models = sorted((kit_folder(kit) / "osdi").glob("*.osdi"))
    if not models:
        raise SpiceError(f"kit {kit!r} has no OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in models)]
    return "\n".join(lines) + "\n"


def header(corner, seed=None, mismatch=None, kit=KIT, resistors=False):
    if mismatch is None:
        mismatch = seed is not None
    suffix = "_mismatch" if mismatch else ""
    sections = [("cornerMOSlv.lib", f"mos_{corner.process}{suffix}")]
    if resistors:
        if corner.res not in RESISTOR_CORNERS:
            raise SpiceError(f"corner {corner.name} has the resistor corner {corner.res!r}, not one of {', '.join(RESISTOR_CORNERS)}")
        sections.append(("cornerRES.lib", f"res_{corner.res}{suffix}"))
    lines = []
    for name, section in sections:
        library = kit_folder(kit) / "models" / name
        if not library.is_file():
            raise SpiceError(f"kit {kit!r} has no {library.name}")
        lines.append(f".lib {library} {section}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    if seed is not None:
        lines.append(f".options seed={int(seed)}")
    return "\n".join(lines) + "\n"


def body(deck):
    lines = deck.split("\n")
    title, rest = lines[0], lines[1:]
    if title.lstrip().startswith("."):
        raise SpiceError(f"the deck's first line is the card {title.strip().split()[0]}, not a title")
    kept = []
    for line in rest:
        word = line.strip().split(maxsplit=1)[0].lower() if line.strip() else ""
        if word in (".lib", ".temp"):
            raise SpiceError(f"the deck holds its own {word} line; the corner supplies it")
        if word == ".end":
            break
        kept.append(line)
    return title, "\n".join(kept)


def values(log):
    found = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if match and match[3].strip() != "bytes.":
            number = re.fullmatch(NUMBER, match[2])
            found[match[1].lower()] = float(match[2]) if number else math.nan
    return found


def failed_measures(log):
    names = [(match[1] or match[2]).lower() for match in map(FAILED_MEASURE.match, log.split("\n")) if match]
    names += [name.lower() for name in re.findall(r"(?m)^\s*(\w+)\s*=\s*failed\s*$", log)]
    return list(dict.fromkeys(names))


def errors(log):
    failed = set(failed_measures(log))
    found = []
    for line in log.split("\n"):
        if not ERROR.search(line) or FAILED_MEASURE.match(line):
            continue
        follow = FOLLOW_ON.match(line.strip())
        if follow and follow[1].lower() in failed:
            continue
        found.append(line.strip())
    return found


def problems(log, returncode, corner, may_fail=()):
    found = list(dict.fromkeys(errors(log)))[:3]
    if returncode != 0:
        found.append(f"exit code {returncode}")

    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    furthest = max(temperatures, key=lambda value: abs(value - corner.temp), default=None)
    if furthest is None:
        found.append("no analysis ran")
    elif abs(furthest - corner.temp) > 0.01:
        found.append(f"an analysis ran at {furthest:g} C, not {corner.temp:g} C")

    allowed = {item.lower() for item in may_fail}
    failed = [measure for measure in failed_measures(log) if measure not in allowed]
    if failed:
        found.append("failed measures: " + ", ".join(failed))
    return found


def require_empty(folder):
    folder = Path(folder)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        raise SpiceError(f"{folder} already holds files; give an absent or empty folder, so that no old result is read")


def writable(path, folder=True):
    """Refuse in one line, before a run, a folder (or with folder=False a file) that the run could not write."""
    path = Path(path)
    if not folder and path.is_dir():
        raise SpiceError(f"cannot write {path}: it is a folder")
    nearest = next(place for place in ((path, *path.parents) if folder else path.parents) if place.exists())
    if not nearest.is_dir():
        raise SpiceError(f"cannot write {path}: {nearest} is a file, not a folder")
    if not os.access(nearest, os.W_OK | os.X_OK):
        raise SpiceError(f"cannot write {path}: {nearest} is not writable")


def made_by(folder, command):
    marker = Path(folder) / ".made_by"
    try:
        return marker.is_file() and marker.read_text().strip() == command
    except OSError:
        return False


def start(folder, command):
    """The folder a run writes into, <folder>.partial beside its output folder, locked for the run's life.

    The output folder keeps the last good results until publish() moves the new ones in place, so a run
    that fails or is stopped leaves them as they were, and its own files stay in the partial folder.
    A partial folder that another run holds is refused, and one that a finished or killed run left is cleared.
    """
    folder = Path(folder)
    partial = folder.with_name(folder.name + ".partial")
    for path in (folder, partial):
        if path.exists() and not path.is_dir():
            raise SpiceError(f"{path} is a file, not a folder; give an absent or empty folder")
        if path.exists() and not made_by(path, command) and any(item.name != LOCK for item in path.iterdir()):
            raise SpiceError(f"{path} already holds files that {command} did not write; give an absent or empty folder")
    try:
        hold(partial, command)
        for path in partial.iterdir():
            if path.name in (LOCK, ".made_by"):
                continue
            if path.is_dir() and not path.is_symlink():
                shutil.rmtree(path)
            else:
                path.unlink()
        (partial / ".made_by").write_text(command + "\n")
    except OSError as error:
        raise SpiceError(f"cannot write {partial}: {error.strerror or error}") from None
    stop.record(folder, partial)
    return partial


# the lock of each partial folder that this process holds, by its resolved path
held = {}


def hold(partial, command):
    """Lock partial/.lock with flock, which the kernel releases when the holder ends, however it ends."""
    release(partial)
    for _ in range(3):
        partial.mkdir(parents=True, exist_ok=True)
        path = partial / LOCK
        descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            holder = os.pread(descriptor, 32, 0).decode(errors="replace").strip() or "unknown"
            os.close(descriptor)
            raise SpiceError(f"{partial} is in use by another run of {command} (pid {holder}), so this one does not start") from None

        # a run that publishes moves its lock file away, so a lock taken on it as it goes holds nothing
        try:
            same = os.path.samestat(os.fstat(descriptor), os.stat(path))
        except FileNotFoundError:
            same = False
        if same:
            os.ftruncate(descriptor, 0)
            os.pwrite(descriptor, f"{os.getpid()}\n".encode(), 0)
            held[partial.resolve()] = descriptor
            return
        os.close(descriptor)
    raise SpiceError(f"cannot lock {partial}: another run kept replacing it")


def release(partial):
    descriptor = held.pop(Path(partial).resolve(), None)
    if descriptor is not None:
        os.close(descriptor)


def forked():
    # a forked pool worker closes its copy of each lock, so that the lock ends with the run and not with the last worker
    for descriptor in held.values():
        os.close(descriptor)
    held.clear()


os.register_at_fork(after_in_child=forked)


def publish(partial, folder):
    """Move a finished run's partial folder in place of the output folder."""
    partial, folder = Path(partial), Path(folder)
    old = folder.with_name(folder.name + ".old")
    command = (partial / ".made_by").read_text().strip() if (partial / ".made_by").is_file() else None
    if command is None or (old.exists() and not made_by(old, command)):
        raise SpiceError(f"cannot move {partial} to {folder}: {old if command else partial} was not written by this command")
    with stop.deferred():
        try:
            if old.exists():
                shutil.rmtree(old)
            if folder.exists():
                folder.rename(old)
            key = partial.resolve()
            partial.rename(folder)
        except OSError as error:
            if old.exists() and not folder.exists():
                old.rename(folder)
            raise SpiceError(f"cannot move {partial} to {folder}: {error.strerror or error}") from None
        shutil.rmtree(old, ignore_errors=True)

        # the lock moved with the folder and is given up only now, so no other run could take the partial folder before the move
        (folder / LOCK).unlink(missing_ok=True)
        release(key)
    return folder


def param_lines(params, *texts):
    """.param lines for params, each of which the deck or its netlist must define already."""
    lines = []
    for name, value in (params or {}).items():
        if not re.fullmatch(r"[A-Za-z_]\w*", str(name)):
            raise SpiceError(f"{name!r} is not a parameter name")
        if not any(re.search(rf"(?im)^\s*\.param\b.*\b{name}\s*=", text) for text in texts):
            raise SpiceError(f"neither the deck nor the netlist defines the parameter {name}, so setting it would change nothing")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpiceError(f"parameter {name} = {value!r} is not a finite number")
        if str(name).lower() == "vdd":
            raise SpiceError("vdd comes from the corner, not from params")
        lines.append(f".param {name}={value:.9g}\n")
    return "".join(lines)


def run(deck, netlist, corner, folder=None, seed=None, mismatch=None, kit=KIT, may_fail=(), params=None):
    if isinstance(deck, Path) or "\n" not in str(deck):
        path = Path(deck)
        if not path.is_file():
            raise SpiceError(f"no deck at {path}")
        name, text = path.stem, path.read_text()
    else:
        name, text = "deck", str(deck)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise SpiceError(f"no netlist at {netlist}")
    init = spiceinit(kit)
    netlist_text = netlist.read_text(errors="replace")
    top = header(corner, seed, mismatch, kit, resistors=bool(RESISTOR.search(netlist_text + "\n" + text)))
    title, rest = body(text)
    extra = param_lines(params, rest, netlist_text)

    if folder is None:
        base = ROOT / "build" / "spice"
        base.mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{name}_{corner.name}_", dir=base))
    folder = Path(folder)
    require_empty(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)

    # a path relative to the deck stays good when the partial folder moves in place as a whole
    include = os.path.relpath(netlist, folder.resolve())

    # the deck may carry a default vdd, so the corner's is given again after it, and params after that
    script = folder / f"{name}.sp"
    script.write_text(f"{title}\n{top}.include \"{include}\"\n{rest}\n.param vdd={corner.vdd:g}\n{extra}.end\n")

    environment = os.environ | {"OMP_NUM_THREADS": "1", "PDK": kit, "SPICE_USERINIT_DIR": str(folder)}
    try:
        done = stop.call(["ngspice", "-b", script.name], HANG_SECONDS, cwd=folder, env=environment, errors="replace")
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice had not finished {script} after {HANG_SECONDS} s") from None
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    log = done.stdout + "\n" + done.stderr
    (folder / f"{name}.log").write_text(log)

    found = problems(log, done.returncode, corner, may_fail)
    if found:
        raise SpiceError(f"ngspice failed on {name} at {corner.name}: {'; '.join(found)} (see {folder / (name + '.log')})")
    return Run(folder, script, log, values(log))


def post(command, run, corner, seed=None):
    # one thread a post as a run: numpy's thread pool would take every core
    environment = os.environ | {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "SIGNOFF_DIR": str(run.folder), "SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process,
                                "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_SEED": "" if seed is None else str(seed)}
    done = stop.call(["bash", "-e", "-o", "pipefail", "-c", command], HANG_SECONDS, cwd=ROOT, env=environment)
    if done.returncode != 0:
        raise SpiceError(f"post '{command}' exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    return values(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kelbit.spice")
    parser.add_argument("deck")
    parser.add_argument("--netlist", default="build/netlist/bitcell.spice")
    parser.add_argument("--corner", default="all", help="a corner of the limits, or all")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--post", help="command run after the deck in the project root, as signoff runs a bench's post")
    arguments = parser.parse_args(argv)

    chosen = corners() if arguments.corner == "all" else [corner(arguments.corner)]
    try:
        for one in chosen:
            done = run(arguments.deck, arguments.netlist, one, seed=arguments.seed)
            found = done.values | (post(arguments.post, done, one, arguments.seed) if arguments.post else {})
            shown = ", ".join(f"{name} = {value:.6g}" for name, value in found.items())
            print(f"{one.name}: {shown}  ({done.folder.relative_to(ROOT) if done.folder.is_relative_to(ROOT) else done.folder})")
    except SpiceError as error:
        print(f"python -m kelbit.spice: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
