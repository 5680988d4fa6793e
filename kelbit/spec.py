import dataclasses
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bitcell.limits.toml"
CONFIG = ROOT / "signoff" / "bitcell.toml"


class SpecError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str

    def miss(self, value, margin=0.0):
        """How far value falls short of the limits tightened by margin, in the row's unit; 0 or less meets them."""
        misses = []
        if self.low is not None:
            misses.append(self.low + margin - value)
        if self.high is not None:
            misses.append(value - (self.high - margin))
        return max(misses)


def read(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None


def rows(benches, limits=LIMITS):
    """The binding single-run rows of the limits whose figure one of the named benches gives."""
    found = []
    for entry in read(limits).get("spec", []):
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench not in benches or entry.get("stretch") or "samples" in entry or "cell" in entry:
            continue
        low, high = entry.get("min"), entry.get("max")
        if low is None and high is None:
            raise SpecError(f"{limits}: row {entry.get('name')} has neither min nor max")
        found.append(Row(entry["name"], bench, figure, low, high, entry.get("unit", "")))
    if not found:
        raise SpecError(f"{limits} has no binding row for the benches {', '.join(benches)}")
    return found


def supplies(config=CONFIG):
    """The supply voltages at which the configuration runs its rows again, in the order first given."""
    found = []
    for entry in read(config).get("spec", []):
        at = entry.get("at", {}).get("vdd", [])
        for value in at if isinstance(at, list) else [at]:
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise SpecError(f"{config}: row {entry.get('name')} has the supply {value!r}")
            if float(value) not in found:
                found.append(float(value))
    return found
