"""Figures of the whole-macro benches, computed from the vectors that a deck writes."""

import os
import sys
from dataclasses import dataclass

import numpy as np

PATTERN_LENGTH = 16
STARTUP_PERIOD = 5
REMAINING_LIMIT_PCT = 0.05  # the bench fails above this estimated remaining error
CONVERGED_RATIO = 0.95

# Sleep current window
# It opens 10 us after the end of the last period, once the gate nets and pc have settled and the
# clock has stopped, and closes 1 us before the second wake edge, ahead of the wake synchroniser
# and the precharge. In cycle.sp that is 24.5 us to 115.5 us.
SLEEP_SETTLE = 10e-6
SLEEP_GUARD = 1e-6
SLEEP_LEAST = 50e-6         # shortest window read as a power-down
RETENTION_LOSS = 0.01       # a tank is lost once it has moved this far, / VDD



@dataclass(frozen=True)
class Variant:
    steps: int                  # steps of a ramp; the period is 4 * steps clock cycles
    steady_period: int          # last period before the power-down
    pattern_first: int          # first period of the PFAL pattern
    presets: tuple              # tank levels that the ladder's taps aim at, / VDD, T1 upward
    core_periods: int           # periods the core bench runs
    core_settling: int          # first periods of the core bench left out of the fit
    fit_periods: int            # last periods before the power-down that the remaining error fits

    @property
    def tanks(self):
        return range(1, self.steps)

    @property
    def signals(self):
        return (["time", "vdd", "qvdd", "pc"] + [f"t{k}" for k in self.tanks]
                + [f"en{k}" for k in range(1, self.steps + 2)]
                + ["pre", "wake", "a", "ab", "b", "bb", "y", "yb", "ncl", "qcl"])


# The 8-step ladder's taps sit at the tanks' steady levels for ideal switches at CTT/CL = 9.9, so
# its start-up moves the energy by only about 0.3% and the PFAL pattern's own scatter is of the
# same size. Its fit therefore takes every period from the third, to see the decay it bounds.
FOUR_STEP = Variant(4, 30, 13, (0.25, 0.5, 0.75), 20, 8, 21)
EIGHT_STEP = Variant(8, 30, 7, (0.196, 0.311, 0.426, 0.541, 0.656, 0.770, 0.885), 10, 3, 28)
STEADY_PERIOD = FOUR_STEP.steady_period
CORE_PERIODS = FOUR_STEP.core_periods

# Charge integrators
# The deck integrates the supply and load replica currents into 1 F capacitors held at zero for
# the operating point, so each charge vector must start at zero. One that starts elsewhere was
# not held, and its resistor then drains the operating point's current for the whole run.
CHARGES = ("qvdd", "qcl")
CHARGE_START = 1e-4         # largest start, as a fraction of the charge at the end
SUPPLY_FLATNESS = 1e-4      # largest spread of vdd over the record, as a fraction


class MeasureError(Exception):
    pass


# RAW FILE

def plain_name(name):
    """ngspice writes a saved node as v(node) and a current as i(name); the figures use the bare name."""
    name = name.lower()
    if len(name) > 3 and name[0] in "vi" and name[1] == "(" and name[-1] == ")":
        return name[2:-1]
    return name


def read_raw(path):
    """Read an ngspice raw file, binary or ASCII, of one real transient plot."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise MeasureError(f"{path}: garbled variable line {fields}")
                names.append(plain_name(fields[1]))
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1]
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
        elif line.strip():
            raise MeasureError(f"{path}: garbled header line {line!r}")

    if "complex" in header.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data is not a transient record")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks the variable or point count") from error
    if count != len(names) or count == 0 or points < 2:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables, {points} points")

    if kind == "Binary":
        need = count * points * 8
        if len(data) - position < need:
            raise MeasureError(f"{path}: {len(data) - position} bytes of data, {need} needed")
        table = np.frombuffer(data, dtype="<f8", count=count * points, offset=position)
        table = table.reshape(points, count)
    else:
        words = data[position:].decode("ascii", "replace").split()
        table = np.empty((points, count))
        index = 0
        try:
            for point in range(points):
                if int(words[index]) != point:
                    raise MeasureError(f"{path}: point {point} is numbered {words[index]}")
                index += 1
                for column in range(count):
                    table[point, column] = float(words[index])
                    index += 1
        except (IndexError, ValueError) as error:
            raise MeasureError(f"{path}: garbled or short value table at point {point}") from error

    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds a value that is not finite")
    if np.any(np.diff(vectors[names[0]]) < 0):
        raise MeasureError(f"{path}: time does not increase")
    return vectors


# WAVEFORM HELPERS

def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"no data at {instant * 1e9:.2f} ns")
    return float(np.interp(instant, time, value))


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"cannot integrate from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside],
                        [value_at(time, value, stop)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


FIT_PERIODS = 21            # the remaining error is fitted over the last 21 periods


def geometric_fit(values, ratio):
    """Least-squares limit and amplitude of values[k] = limit + amplitude * ratio**k, and the misfit."""
    powers = ratio ** np.arange(len(values))
    basis = np.column_stack((np.ones(len(values)), powers))
    (limit, amplitude), *_ = np.linalg.lstsq(basis, values, rcond=None)
    misfit = float(np.sum((basis @ np.array([limit, amplitude]) - values) ** 2))
    return float(limit), float(amplitude), misfit


def remaining_error(energies, fit_periods=None):
    """How far the last value is from its limit, by a geometric sequence fitted to the last values.

    The figure is the fitted decaying part at the last value, so the simulation's scatter from
    period to period, as large as the last differences after 30 periods, does not decide it. The
    ratio is searched over -0.999 to 0.999 and then refined; a ratio of CONVERGED_RATIO or more in
    size means the sequence has not converged.
    """
    values = np.asarray(energies[-(fit_periods or FIT_PERIODS):], dtype=float)
    if len(values) < 5:
        raise MeasureError("five periods are needed to estimate the remaining error")
    scale = max(float(np.max(np.abs(values))), 1e-300)
    values = values / scale
    if np.ptp(values) < 1e-12:
        return 0.0
    grid = np.linspace(-0.999, 0.999, 1999)
    misfits = [geometric_fit(values, ratio)[2] for ratio in grid]
    best = int(np.argmin(misfits))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if geometric_fit(values, first)[2] <= geometric_fit(values, second)[2]:
            high = second
        else:
            low = first
    ratio = 0.5 * (low + high)
    if abs(ratio) >= CONVERGED_RATIO:
        raise MeasureError(f"energy has not converged (ratio {ratio:.3f} a period)")
    _, amplitude, _ = geometric_fit(values, ratio)
    return abs(amplitude * ratio ** (len(values) - 1)) * scale


# PERIODS

def periods(vectors, vdd, variant=FOUR_STEP):
    """Start times and length of the power-clock periods, from the falling edges of en1."""
    time = vectors["time"]
    steady = variant.steady_period
    falls = crossings(time, vectors["en1"], 0.5 * vdd, rising=False)
    if len(falls) < steady + 1:
        raise MeasureError(f"{len(falls)} periods found, {steady + 1} needed")
    spacing = np.diff(falls[:steady])
    length = float(np.median(spacing))
    if np.any(np.abs(spacing - length) > 0.01 * length):
        raise MeasureError("the first periods are not evenly spaced")
    gap = falls[steady] - falls[steady - 1]
    if gap < 100 * length:
        raise MeasureError(f"no power-down after period {steady}")
    if falls[steady] + length > time[-1]:
        raise MeasureError("the record ends before the period after wake is complete")
    return list(falls[:steady + 1]), length


def check_charges(vectors):
    """Fail on a charge vector that is not a charge from zero, or a supply that moves."""
    time = vectors["time"]
    for name in CHARGES:
        charge = vectors[name]
        if len(charge) != len(time):
            raise MeasureError(f"{name} holds {len(charge)} points, time {len(time)}")
        if not np.all(np.isfinite(charge)):
            raise MeasureError(f"{name} holds a value that is not finite")
        if charge[-1] <= 0.0:
            raise MeasureError(f"{name} ends at {charge[-1]:.4g} C, no charge was delivered")
        if abs(charge[0]) > CHARGE_START * charge[-1]:
            raise MeasureError(f"{name} starts at {charge[0]:.4g} C, not at zero")
    supply = vectors["vdd"]
    if np.ptp(supply) > SUPPLY_FLATNESS * abs(np.mean(supply)):
        raise MeasureError("vdd is not constant, so its energy is not VDD times the charge")


def charge_between(vectors, name, start, stop):
    """Charge of the integrator vector name from start to stop."""
    if name not in vectors:
        raise MeasureError(f"record lacks {name}")
    time = vectors["time"]
    return value_at(time, vectors[name], stop) - value_at(time, vectors[name], start)


def edges_in(time, value, level, rising, start, stop):
    found = crossings(time, value, level, rising)
    return found[(found >= start) & (found < stop)]


def sleep_current(vectors, vdd, last_start, length):
    """Mean current from vdd during the power-down that follows the period starting at last_start."""
    time = vectors["time"]
    wakes = crossings(time, vectors["wake"], 0.5 * vdd, rising=True)
    later = wakes[wakes > last_start]
    if len(later) == 0:
        raise MeasureError("no wake edge after the power-down")
    start = last_start + length + SLEEP_SETTLE
    stop = later[0] - SLEEP_GUARD
    if stop - start < SLEEP_LEAST:
        raise MeasureError(f"power-down of {(later[0] - last_start) * 1e6:.2f} us is too short "
                           "to read the sleep current")
    return charge_between(vectors, "qvdd", start, stop) / (stop - start)


def power_down(vectors, vdd, last_start, length):
    """Start and end of the power-down: the end of the last period and the next wake edge."""
    wakes = crossings(vectors["time"], vectors["wake"], 0.5 * vdd, rising=True)
    start = last_start + length
    later = wakes[wakes > start]
    if len(later) == 0:
        raise MeasureError("no wake edge after the power-down")
    if later[0] - start < SLEEP_LEAST:
        raise MeasureError(f"power-down of {(later[0] - start) * 1e6:.2f} us is too short "
                           "to read the tanks' retention")
    return start, float(later[0])


def retention(vectors, vdd, start, stop, tanks=(1, 2, 3)):
    """For each tank, the time from start until it has moved RETENTION_LOSS * vdd from its level
    at start, and whether it never did before stop. The time is then stop - start, a lower bound."""
    time = vectors["time"]
    inside = (time > start) & (time < stop)
    kept = []
    for tank in tanks:
        name = f"t{tank}"
        if name not in vectors:
            raise MeasureError(f"record lacks {name}")
        value = vectors[name]
        if len(value) != len(time) or not np.all(np.isfinite(value[inside])):
            raise MeasureError(f"{name} is not a finite vector on the record's time points")
        level = value_at(time, value, start)
        t = np.concatenate(([start], time[inside], [stop]))
        v = np.concatenate(([level], value[inside], [value_at(time, value, stop)]))
        moved = np.abs(v - level) >= RETENTION_LOSS * vdd
        if not np.any(moved):
            kept.append((stop - start, True))
            continue
        index = int(np.argmax(moved))
        target = level + np.sign(v[index] - level) * RETENTION_LOSS * vdd
        fraction = (target - v[index - 1]) / (v[index] - v[index - 1])
        kept.append((float(t[index - 1] + fraction * (t[index] - t[index - 1]) - start), False))
    return kept


def plateau_ends(vectors, vdd, start, length, steps=4):
    """Signed plateau errors, / VDD, of one period: pc as each tank's switch opens, twice."""
    time = vectors["time"]
    ends = []
    for step in range(1, steps):
        opens = edges_in(time, vectors[f"en{step + 1}"], 0.5 * vdd, False, start, start + length)
        if len(opens) != 2:
            raise MeasureError(f"S{step + 1} opens {len(opens)} times in a period")
        ends += [value_at(time, vectors["pc"], instant) / vdd - step / steps for instant in opens]
    return ends


def settling(vectors, vdd, start, length, steps):
    """Settled part of each tank step in one period, up ramp then down ramp, T1 upward.

    A step runs from its enable's rising edge, while pc still floats on the level before, to its
    falling edge, ahead of the charge that the opening switch injects. Its settled part is
    1 - (pc - tank at the end) / (pc - tank at the start).
    """
    time = vectors["time"]
    half = 0.5 * vdd
    up, down = [], []
    for tank in range(1, steps):
        name = f"en{tank + 1}"
        closes = edges_in(time, vectors[name], half, True, start - 1e-9, start + length)
        opens = edges_in(time, vectors[name], half, False, start, start + length + 1e-9)
        if len(closes) != 2 or len(opens) != 2 or not closes[0] < opens[0] < closes[1] < opens[1]:
            raise MeasureError(f"S{tank + 1} does not close and open twice in the period")
        for close, open_, out in zip(closes, opens, (up, down)):
            first = (value_at(time, vectors["pc"], close)
                     - value_at(time, vectors[f"t{tank}"], close))
            last = (value_at(time, vectors["pc"], open_)
                    - value_at(time, vectors[f"t{tank}"], open_))
            if abs(first) < 0.01 * vdd:
                raise MeasureError(f"the step to T{tank} at {close * 1e9:.1f} ns starts at its tank")
            out.append(1.0 - last / first)
    return up, down


# FIGURES

def cycle_figures(vectors, vdd, variant=FOUR_STEP):
    missing = [name for name in variant.signals if name not in vectors]
    if missing:
        raise MeasureError(f"record lacks {', '.join(missing)}")
    check_charges(vectors)
    time = vectors["time"]
    half = 0.5 * vdd
    starts, length = periods(vectors, vdd, variant)
    steady_period = variant.steady_period
    step = length / (4 * variant.steps)
    top = f"en{variant.steps + 1}"
    figures = {}

    # Energy from vdd, period by period
    supply = float(np.mean(vectors["vdd"]))
    energy = [supply * charge_between(vectors, "qvdd", start, start + length) for start in starts]
    if min(energy) <= 0.0:
        raise MeasureError("a period drew no energy from vdd")
    steady = energy[steady_period - 1]
    remaining = 100.0 * remaining_error(energy[:steady_period], variant.fit_periods) / steady

    # Load capacitance, from the replica's charge once its ramp is over
    charge = charge_between(vectors, "qcl", time[0], starts[0])
    load = charge / value_at(time, vectors["ncl"], starts[0])
    if not 1e-12 < load < 100e-12:
        raise MeasureError(f"load replica reads {load * 1e12:.3f} pF")

    figures["energy_pct"] = 100.0 * steady / (load * vdd ** 2)
    figures["power_uw"] = 1e6 * steady / length
    figures["startup_err_pct"] = 100.0 * abs(energy[STARTUP_PERIOD - 1] - steady) / steady
    figures["wake_err_pct"] = 100.0 * abs(energy[steady_period] - steady) / steady
    figures["steady_rem_pct"] = remaining
    figures["load_pf"] = load * 1e12
    figures["energy_pj"] = steady * 1e12
    figures["sleep_na"] = 1e9 * sleep_current(vectors, vdd, starts[steady_period - 1], length)

    # Tank retention through the power-down
    down, up = power_down(vectors, vdd, starts[steady_period - 1], length)
    figures["powerdown_us"] = (up - down) * 1e6
    kept_tanks = retention(vectors, vdd, down, up, variant.tanks)
    for tank, (kept, whole) in zip(variant.tanks, kept_tanks):
        figures[f"t{tank}_retention_us"] = kept * 1e6
        figures[f"t{tank}_retention_lower_bound"] = int(whole)

    # Plateau ends in the steady period
    ends = plateau_ends(vectors, vdd, starts[steady_period - 1], length, variant.steps)
    figures["plateau_err_vdd"] = float(np.max(np.abs(ends)))
    if variant.steps != 4:
        up, down = settling(vectors, vdd, starts[steady_period - 1], length, variant.steps)
        for tank, (rise, fall) in enumerate(zip(up, down), 1):
            figures[f"settle_up_t{tank}"] = rise
            figures[f"settle_down_t{tank}"] = fall
        figures["settle_min"] = min(up + down)

    # Tank presets, at 2 us after each wake edge or at the end of pre if sooner
    wakes = crossings(time, vectors["wake"], half, rising=True)
    pre_ends = crossings(time, vectors["pre"], half, rising=False)
    if len(wakes) < 2 or len(pre_ends) < 2:
        raise MeasureError("two wakes with their precharge are needed")
    worst_end = 0.0
    tank_errors = [0.0] * len(variant.presets)
    for wake in wakes[:2]:
        later = pre_ends[pre_ends > wake]
        if len(later) == 0:
            raise MeasureError("a wake has no end of precharge")
        worst_end = max(worst_end, later[0] - wake)
        instant = min(wake + 2e-6, later[0])
        for tank, target in enumerate(variant.presets):
            level = value_at(time, vectors[f"t{tank + 1}"], instant)
            tank_errors[tank] = max(tank_errors[tank], abs(level - target * vdd) / vdd)
    for tank in range(len(variant.presets)):
        figures[f"tank{tank + 1}_err_vdd"] = tank_errors[tank]
    figures["preset_end_us"] = worst_end * 1e6

    # pc when hold starts, one step after the top switch closes
    hold_levels = []
    for start in starts:
        closes = edges_in(time, vectors[top], half, True, start, start + length)
        if len(closes) != 1:
            raise MeasureError(f"S{variant.steps + 1} closes {len(closes)} times in a period")
        hold_levels.append(value_at(time, vectors["pc"], closes[0] + step) / vdd)
    figures["pc_hold_vdd"] = min(hold_levels)

    # PFAL pattern, read during hold
    errors = 0
    high_min = float("inf")
    seen = set()
    for period in range(variant.pattern_first, variant.pattern_first + PATTERN_LENGTH):
        start = starts[period - 1]
        closes = edges_in(time, vectors[top], half, True, start, start + length)[0]
        bits = []
        for true_rail, false_rail in (("a", "ab"), ("b", "bb")):
            high = value_at(time, vectors[true_rail], closes) / vdd
            low = value_at(time, vectors[false_rail], closes) / vdd
            if high > 0.8 and low < 0.2:
                bits.append(1)
            elif low > 0.8 and high < 0.2:
                bits.append(0)
            else:
                raise MeasureError(f"inputs of period {period} are not a valid dual-rail pair")
        seen.add(tuple(bits))
        expected = bits[0] & bits[1]
        high_rail, low_rail = ("y", "yb") if expected else ("yb", "y")
        middle = closes + (variant.steps // 2 + 1) * step
        if (value_at(time, vectors[high_rail], middle) < half
                or value_at(time, vectors[low_rail], middle) > half):
            errors += 1
        window = (time >= closes + step) & (time <= closes + (variant.steps + 1) * step)
        if not np.any(window):
            raise MeasureError(f"no samples in the hold of period {period}")
        high_min = min(high_min, float(np.min(vectors[high_rail][window])) / vdd)
    if len(seen) != 4:
        raise MeasureError(f"the pattern holds {len(seen)} of the four input combinations")
    figures["errors"] = errors
    figures["high_min_vdd"] = high_min
    return figures


# CORE BENCH

def core_figures(vectors, vdd, variant=FOUR_STEP):
    needed = ["time", "vdd", "ivdd", "pc"] + [f"en{k}" for k in range(1, variant.steps + 1)]
    if variant.steps != 4:
        needed += [f"t{k}" for k in variant.tanks]
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise MeasureError(f"record lacks {', '.join(missing)}")
    time = vectors["time"]
    half = 0.5 * vdd
    starts = crossings(time, vectors["en1"], half, rising=False)
    if len(starts) != variant.core_periods:
        raise MeasureError(f"{len(starts)} periods found, {variant.core_periods} expected")
    length = float(np.median(np.diff(starts)))

    ends = np.array([plateau_ends(vectors, vdd, start, length, variant.steps) for start in starts])
    figures = {"plateau_err_vdd": float(np.max(np.abs(ends[-1])))}

    # An end that has not converged reads as its whole span over the fit, so its row fails
    # rather than the bench.
    remaining = []
    for column in ends[variant.core_settling:].T:
        try:
            remaining.append(remaining_error(column))
        except MeasureError:
            remaining.append(float(np.ptp(column)))
    figures["plateau_rem_vdd"] = max(remaining)

    if variant.steps != 4:
        up, down = settling(vectors, vdd, starts[-1], length, variant.steps)
        figures["settle_min"] = min(up + down)

    supply_power = -vectors["vdd"] * vectors["ivdd"]
    figures["energy_pj"] = 1e12 * integral(time, supply_power, starts[-2], starts[-1])
    return figures


# COMMAND LINE

def main(argv):
    benches = {"cycle": (cycle_figures, FOUR_STEP, "cycle.raw"),
               "core": (core_figures, FOUR_STEP, "core.raw"),
               "cycle8": (cycle_figures, EIGHT_STEP, "cycle.raw"),
               "core8": (core_figures, EIGHT_STEP, "core.raw")}
    if len(argv) != 2 or argv[1] not in benches:
        print("usage: python3 -m pclk.measure cycle|core|cycle8|core8", file=sys.stderr)
        return 2
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1
    compute, variant, record = benches[argv[1]]
    try:
        figures = compute(read_raw(os.path.join(folder, record)), vdd, variant)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if compute is cycle_figures and figures["steady_rem_pct"] > REMAINING_LIMIT_PCT:
        print(f"error: estimated remaining error {figures['steady_rem_pct']:.3g}% is over "
              f"{REMAINING_LIMIT_PCT}%", file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv))
