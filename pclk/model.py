import json
import math
import numbers
import sys
from dataclasses import dataclass, fields, replace

import numpy as np

STARTUP_PERIOD = 5          # the start-up row reads this period after the preset
TOLERANCE = 1e-9            # estimated remaining change of the state, / VDD
PERIOD_LIMIT = 100000
SETTLED_PERIODS = 3         # periods in a row that must meet the tolerance
ROUNDING = 1e-14            # a change this small, / VDD, is rounding


class ModelError(Exception):
    pass


# PARAMETERS

# Allowed range of each field in SI units, and whether its lower end is allowed. The upper ends
# only catch a value given in the wrong unit (10 for 10 pF, 25 for 25 ns).
RANGES = {
    "vdd": (0.0, 100.0, False),
    "step_time": (0.0, 1.0, False),
    "dead_time": (0.0, 1.0, True),
    "cl": (0.0, 1.0, False),
    "cpc": (0.0, 1.0, True),
    "tanks": (0.0, 1.0, False),
    "r_up": (0.0, 1e12, True),
    "r_down": (0.0, 1e12, True),
    "driver_energy": (0.0, 1.0, True),
    "leakage_current": (0.0, 1.0, True),
    "preset": (0.0, 100.0, True),
    "tank_charge": (-1e-9, 1e-9, True),
}
LISTS = ("tanks", "r_up", "r_down", "preset", "tank_charge")
OPTIONAL = ("corner",)      # read by the sweep, ignored by the model
DEFAULTED = ("tank_charge",)


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    low, high, low_allowed = RANGES[name.split("[")[0]]
    if value > high or value < low or (value == low and not low_allowed):
        raise ModelError(f"{name} = {value:g} is out of range")
    return value


@dataclass(frozen=True)
class Parameters:
    vdd: float                  # V
    step_time: float            # s
    dead_time: float            # s, at the start of every closing
    cl: float                   # F, the load capacitor
    cpc: float                  # F, everything else on pc
    tanks: tuple                # F, T1 upward
    r_up: tuple                 # ohm, up steps to T1 .. T(n-1), then the top rail
    r_down: tuple               # ohm, down steps to T(n-1) .. T1, then the bottom rail
    driver_energy: float        # J a period
    leakage_current: float      # A from vdd
    preset: tuple               # V, T1 upward
    tank_charge: tuple = ()     # C a period into each tank from gates stepped through it, T1 upward

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in LISTS:
                if not isinstance(value, (list, tuple)):
                    raise ModelError(f"{field.name} must be a list, not {value!r}")
                value = tuple(number(f"{field.name}[{index}]", item)
                              for index, item in enumerate(value))
            else:
                value = number(field.name, value)
            object.__setattr__(self, field.name, value)

        # Every list implies a step count, and the odd one out is named
        implied = {"tanks": len(self.tanks) + 1, "preset": len(self.preset) + 1,
                   "r_up": len(self.r_up), "r_down": len(self.r_down)}
        if self.tank_charge:
            implied["tank_charge"] = len(self.tank_charge) + 1
        counts = list(implied.values())
        steps = max(set(counts), key=lambda count: (counts.count(count), count))
        wrong = [name for name, count in implied.items() if count != steps]
        if wrong:
            raise ModelError(f"{', '.join(wrong)}: wrong number of values for {steps} steps "
                             f"(tanks and preset need {steps - 1}, r_up and r_down {steps})")
        if steps < 2:
            raise ModelError(f"tanks: at least one tank is needed, {len(self.tanks)} given")
        if self.dead_time >= self.step_time:
            raise ModelError(f"dead_time {self.dead_time:g} s leaves no conduction in a step "
                             f"of {self.step_time:g} s")
        for index, level in enumerate(self.preset):
            if level > self.vdd:
                raise ModelError(f"preset[{index}] = {level:g} V is above vdd")

    @classmethod
    def from_mapping(cls, mapping):
        if not isinstance(mapping, dict):
            raise ModelError("parameters must be a mapping of names to values")
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in mapping and name not in DEFAULTED]
        if missing:
            raise ModelError(f"missing parameter {', '.join(missing)}")
        unknown = [name for name in mapping if name not in names and name not in OPTIONAL]
        if unknown:
            raise ModelError(f"unknown parameter {', '.join(sorted(unknown))}")
        return cls(**{name: mapping[name] for name in names if name in mapping})

    @property
    def steps(self):
        return len(self.r_up)

    @property
    def period(self):
        return 4 * self.steps * self.step_time

    @property
    def pc_capacitance(self):
        return self.cl + self.cpc


def read_mapping(path):
    """The JSON mapping of names to values in a parameter file."""
    try:
        with open(path) as handle:
            mapping = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise ModelError(f"{path}: not valid JSON: {error}") from error
    if not isinstance(mapping, dict):
        raise ModelError(f"{path}: parameters must be a mapping of names to values")
    return mapping


def load_parameters(path):
    return Parameters.from_mapping(read_mapping(path))


# SCHEDULE

@dataclass(frozen=True)
class Step:
    count: int                  # c when the switch closes
    level: int                  # 0 ground, n VDD, the tanks between
    ramp: str                   # "up" or "down"
    closed: int                 # step times the switch stays closed
    resistance: float
    capacitance: float          # in series with the switch
    left: float                 # part of the starting difference left when it opens


def conduction_time(params, closed):
    return closed * params.step_time - params.dead_time


def series_capacitance(params, level):
    if level in (0, params.steps):
        return params.pc_capacitance
    tank = params.tanks[level - 1]
    return params.pc_capacitance * tank / (params.pc_capacitance + tank)


def left_after(time, resistance, capacitance):
    if resistance == 0.0:
        return 0.0
    return math.exp(-time / (resistance * capacitance))


def schedule(params):
    """One period's switch closings from c = 0."""
    n = params.steps
    closings = []
    for level in range(1, n):
        closings.append((level - 1, level, "up", 1, params.r_up[level - 1]))
    closings.append((n - 1, n, "up", n + 1, params.r_up[n - 1]))
    for index, level in enumerate(range(n - 1, 0, -1)):
        closings.append((2 * n + index, level, "down", 1, params.r_down[index]))
    closings.append((3 * n - 1, 0, "down", n + 1, params.r_down[n - 1]))

    steps = []
    for count, level, ramp, closed, resistance in closings:
        capacitance = series_capacitance(params, level)
        left = left_after(conduction_time(params, closed), resistance, capacitance)
        steps.append(Step(count, level, ramp, closed, resistance, capacitance, left))
    return steps


def settling_resistance(fraction, time, capacitance):
    """On-resistance that settles fraction = 1 - exp(-time / tau) of a step."""
    if not 0.0 < fraction <= 1.0:
        raise ModelError(f"settling fraction {fraction!r} is outside (0, 1]")
    if fraction == 1.0:
        return 0.0
    return time / (capacitance * -math.log1p(-fraction))


def with_settling(params, up, down):
    """Parameters whose switches settle the given fractions, in the order of r_up and r_down."""
    n = params.steps
    if len(up) != n or len(down) != n:
        raise ModelError(f"settling fractions: {n} up and {n} down are needed")
    r_up, r_down = [], []
    for step in schedule(params):
        time = conduction_time(params, step.closed)
        if step.ramp == "up":
            r_up.append(settling_resistance(up[len(r_up)], time, step.capacitance))
        else:
            r_down.append(settling_resistance(down[len(r_down)], time, step.capacitance))
    return replace(params, r_up=tuple(r_up), r_down=tuple(r_down))


# ONE PERIOD

def share(pc, tank, c_pc, c_tank, left):
    """pc and a tank after charge sharing through a switch; the charge on both is kept."""
    mean = (c_pc * pc + c_tank * tank) / (c_pc + c_tank)
    gap = (pc - tank) * left
    return mean + c_tank / (c_pc + c_tank) * gap, mean - c_pc / (c_pc + c_tank) * gap


def run_period(params, steps, pc, tanks):
    """The state after one period, the charge drawn through the top rail and the plateau ends."""
    n = params.steps
    tanks = list(tanks)
    for k, charge in enumerate(params.tank_charge):
        tanks[k] += charge / params.tanks[k]
    top_charge = 0.0
    ends = []
    for step in steps:
        if step.level == n:
            settled = params.vdd + (pc - params.vdd) * step.left
            top_charge += params.pc_capacitance * (settled - pc)
            pc = settled
        elif step.level == 0:
            pc = pc * step.left
        else:
            k = step.level - 1
            pc, tanks[k] = share(pc, tanks[k], params.pc_capacitance, params.tanks[k], step.left)
            ends.append(pc / params.vdd - step.level / n)
    return pc, tanks, top_charge, ends


# STEADY STATE AND START-UP

@dataclass
class Result:
    params: Parameters
    energies: list              # J, every period from the preset
    recursion: float            # J a period in steady state, through the top rail
    drive: float
    leakage: float
    ends: list                  # / VDD, up ramp T1 upward, then down ramp T(n-1) downward
    tanks: list                 # V at c = 0 in steady state
    periods: int

    @property
    def energy(self):
        return self.recursion + self.drive + self.leakage

    def startup_errors(self):
        """Signed error of each period's energy against steady state, %."""
        return [100.0 * (energy - self.energy) / self.energy for energy in self.energies]

    def figures(self):
        unit = self.params.cl * self.params.vdd ** 2
        errors = self.startup_errors()
        figures = {
            "energy_pct": 100.0 * self.energy / unit,
            "energy_pj": 1e12 * self.energy,
            "plateau_err_vdd": worst(self.ends),
            "startup_err_pct": abs(errors[STARTUP_PERIOD - 1]),
            "wake_err_pct": abs(errors[0]),
            "recursion_pct": 100.0 * self.recursion / unit,
            "drive_pct": 100.0 * self.drive / unit,
            "leakage_pct": 100.0 * self.leakage / unit,
        }
        for index, level in enumerate(self.tanks):
            figures[f"tank{index + 1}_vdd"] = level / self.params.vdd
        return figures


def worst(ends):
    if not ends:
        raise ModelError("no plateau ends")
    return max(abs(end) for end in ends)


def simulate(params, periods=None, tolerance=TOLERANCE, limit=PERIOD_LIMIT):
    """Periods from the preset tank levels with pc at ground, until steady state.

    With periods given, exactly that many run and the last is taken as steady state. Otherwise
    the run stops once the change of the state over a period, divided by 1 - r with r the ratio
    of the last two changes, has stayed under tolerance for SETTLED_PERIODS periods. That bounds
    the distance left if the slowest mode decays geometrically. The run fails after limit periods.
    """
    if periods is not None and periods < STARTUP_PERIOD:
        raise ModelError(f"at least {STARTUP_PERIOD} periods are needed, {periods} asked")
    steps = schedule(params)
    drive = params.driver_energy
    leakage = params.vdd * params.leakage_current * params.period

    pc, tanks = 0.0, list(params.preset)
    energies = []
    change = None
    settled = 0
    while True:
        state = np.array([pc] + tanks)
        pc, tanks, top_charge, ends = run_period(params, steps, pc, tanks)
        energies.append(params.vdd * top_charge + drive + leakage)
        count = len(energies)
        if periods is not None:
            if count == periods:
                break
            continue

        previous, change = change, float(np.max(np.abs(np.array([pc] + tanks) - state)))
        change /= params.vdd
        ratio = change / previous if previous else 0.0
        if change <= ROUNDING or (ratio < 1.0 and change <= tolerance * (1.0 - ratio)):
            settled += 1
        else:
            settled = 0
        if settled >= SETTLED_PERIODS and count >= STARTUP_PERIOD:
            break
        if count >= limit:
            raise ModelError(f"no steady state after {limit} periods "
                             f"(last change {change:.3g} VDD, ratio {ratio:.6f})")

    return Result(params=params, energies=energies, recursion=params.vdd * top_charge,
                  drive=drive, leakage=leakage, ends=ends, tanks=tanks, periods=len(energies))


# COMMAND LINE

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m pclk.model PARAMS.json", file=sys.stderr)
        return 2
    try:
        figures = simulate(load_parameters(argv[1])).figures()
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
