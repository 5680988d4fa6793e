import dataclasses
import math
import numbers

import numpy as np

# trap means of the chapter's 40 nm array, an example input only
EXAMPLE_TRAPS = {"n": 0.52, "p": 1.90}

# gate area in um2 of the devices that the trap means are taken to count, that of a 0.30/0.13 um lv
# device, an example input only
EXAMPLE_TRAP_AREA = 0.039

# example amplitude scale in mV um2: q / Cox of a 0.039 um2 lv device (2.24 nm oxide) is near 0.27 mV,
# and measured single-trap shifts run a few times above that
EXAMPLE_AMPLITUDE = 0.04

# the measured window: sampled every second for 1e4 s, both states seen at least 1 % of the time
WINDOW = (1.0, 1e4, math.log(99.0))

PULSE = 1e-9

# the chapter's 30000 disturbs a second, so that 1e13 reads span about ten years
INTERVAL = 1.0 / 30000

# the rectangle's energy edge leaves a trap beyond it this much chance a read of being bad
EDGE = 1e-3

NAMES = ("pg1", "pu1", "pd1", "pu2", "pd2", "pg2")
KINDS = {"pg1": "n", "pu1": "p", "pd1": "n", "pu2": "p", "pd2": "n", "pg2": "n"}
ROLES = {"pg1": "pg", "pu1": "pu", "pd1": "pd", "pu2": "pu", "pd2": "pd", "pg2": "pg"}


class PopulationError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    coefficient: float

    @property
    def area(self):
        return self.w * self.l


@dataclasses.dataclass(frozen=True)
class Population:
    """The stated distributions of S2 to S4, energies in kT, times in seconds and areas in um2.

    The trap means count the traps of a device of trap_area in the measured window, and a device's
    own mean scales with its gate area.
    """
    devices: tuple
    traps: dict
    amplitude: float
    pulse: float
    interval: float
    longest: float
    window: tuple = WINDOW
    trap_area: float = EXAMPLE_TRAP_AREA

    @property
    def tau_low(self):
        return self.pulse

    @property
    def tau_high(self):
        return 100.0 * self.longest * self.interval

    @property
    def energy(self):
        return math.log(self.longest / EDGE)

    @property
    def decades(self):
        return math.log10(self.tau_high / self.tau_low)

    @property
    def ratio(self):
        low, high, energy = self.window
        return (2 * self.energy * self.decades) / (2 * energy * math.log10(high / low))

    def mean_count(self, device):
        return self.traps[device.kind] * self.ratio * device.area / self.trap_area

    def mean_amplitude(self, device):
        return self.amplitude / device.area

    def fraction_bad(self, above=False):
        """Fraction of traps that start bad, over the rectangle or over its half above the Fermi level."""
        if not above:
            return 0.5
        return (math.log(2.0) - math.log1p(math.exp(-self.energy))) / self.energy

    def check(self):
        if len(self.devices) != len(NAMES) or [device.name for device in self.devices] != list(NAMES):
            raise PopulationError(f"the six devices must be {', '.join(NAMES)} in that order")
        for device in self.devices:
            if not (device.w > 0 and device.l > 0) or not all(map(math.isfinite, (device.w, device.l, device.coefficient))):
                raise PopulationError(f"{device.name}: sizes must be positive and the coefficient finite")
        for kind in ("n", "p"):
            value = self.traps.get(kind)
            if value is None or not math.isfinite(value) or value < 0:
                raise PopulationError(f"the trap mean of the {kind} devices must be a number of at least 0")
        low, high, energy = self.window
        if not (0 < low < high and energy > 0):
            raise PopulationError(f"the measured window {self.window} is not tau_low < tau_high with a positive energy")
        for name in ("amplitude", "pulse", "interval", "longest", "trap_area"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (math.isfinite(value) and value > 0):
                raise PopulationError(f"{name} must be a positive number, not {value!r}")
        if self.pulse >= self.interval:
            raise PopulationError(f"the read pulse ({self.pulse:g} s) must be shorter than the read interval ({self.interval:g} s)")
        return self


def devices(design, coefficients):
    """The six devices of a design point, with a coefficient in mV of margin per mV of threshold each."""
    found = []
    for name in NAMES:
        size = design[ROLES[name]]
        if name not in coefficients:
            raise PopulationError(f"no coefficient for {name}")
        found.append(Device(name, KINDS[name], float(size["w"]), float(size["l"]), float(coefficients[name])))
    return tuple(found)


def occupancy(energy):
    """Equation 8: the fraction of time in the bad state for a trap at energy E - EF, in kT."""
    with np.errstate(over="ignore"):
        return 1.0 / (1.0 + np.exp(np.asarray(energy, dtype=float)))


def time_constants(tau, energy):
    """Equation 10: tau0 and tau1 from the effective tau and E - EF in kT."""
    return tau * (1.0 + np.exp(energy)), tau * (1.0 + np.exp(-energy))
