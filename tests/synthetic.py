"""Synthetic whole-macro records with known figures."""

import numpy as np

from pclk.measure import FOUR_STEP

VDD = 1.2
STEP = 25e-9
LENGTH = 16 * STEP
FIRST_WAKE = 0.2e-6
LATENCY = 2.0e-6            # wake edge to the first period
SLEEP_PERIODS = 290          # second wake this many periods after the first
LOAD = 10e-12
EDGE = 0.5e-9


def pulses(time, windows, level=VDD):
    """Sum of trapezoids, high from start to stop, with EDGE ramps."""
    out = np.zeros_like(time)
    for start, stop in windows:
        rise = np.clip((time - start) / EDGE, 0.0, 1.0)
        fall = np.clip((stop - time) / EDGE, 0.0, 1.0)
        out += level * np.minimum(rise, fall)
    return out


def running_integral(time, value):
    """Trapezoidal integral of value from the first sample, exact for a piecewise linear value."""
    steps = 0.5 * (value[1:] + value[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


class Record:
    def __init__(self, energy=None, plateau=None, presets=None, bits=None, outputs_high=0.95,
                 wrong_period=None, sleep_current=0.0, sleep_periods=None, drift=None,
                 variant=FOUR_STEP):
        n = variant.steps
        self.variant = variant
        self.length = 4 * n * STEP
        self.steady = variant.steady_period
        self.energy = energy or (lambda k: 5e-12 * (1.0 + 0.2 * 0.8 ** k))
        self.plateau = plateau or [0.0] * (2 * n - 2)
        self.presets = presets or [0.0] * (n - 1)
        pattern = [(1, 1), (0, 0), (0, 1), (1, 0)] * 4
        self.bits = bits or pattern
        self.outputs_high = outputs_high
        self.wrong_period = wrong_period
        self.sleep_current = sleep_current
        self.drift = drift or [0.0] * (n - 1)   # each tank's slope in sleep, VDD per us
        if sleep_periods is None:
            sleep_periods = SLEEP_PERIODS * 4 // n
        first = FIRST_WAKE + LATENCY
        self.starts = [first + k * self.length for k in range(self.steady)]
        self.starts.append(first + sleep_periods * self.length)
        self.starts.append(self.starts[-1] + self.length)
        self.wakes = [FIRST_WAKE, FIRST_WAKE + sleep_periods * self.length]

    def grid(self):
        length, steady = self.length, self.steady
        pieces = [np.arange(0.0, FIRST_WAKE + LATENCY - length, 5e-9)]
        for start in self.starts:
            pieces.append(np.arange(start - length, start + length, 0.25e-9))
        pieces.append(np.arange(self.starts[steady - 1] + length, self.starts[steady] - length, 50e-9))
        pieces.append([self.starts[-1] + length + 20e-9])
        return np.unique(np.concatenate(pieces))

    def vectors(self):
        n, length, steady = self.variant.steps, self.length, self.steady
        time = self.grid()
        vectors = {"time": time, "vdd": np.full_like(time, VDD)}
        cycling = self.starts[:steady + 1]

        def steps(first, last, delay=0.0):
            return [(s + first * STEP + delay, s + (last + 1) * STEP + delay) for s in cycling]

        # Counts: T1 upward from c = 0, the top rail from c = n - 1 to 2n - 1, T(n-1) downward
        # from c = 2n, and the bottom rail from c = 3n - 1.
        for tank in range(1, n):
            up, down = tank - 1, 3 * n - 1 - tank
            vectors[f"en{tank + 1}"] = pulses(time, steps(up, up) + steps(down, down))
        vectors[f"en{n + 1}"] = pulses(time, steps(n - 1, 2 * n - 1))
        low = [(s, s + (3 * n - 1) * STEP) for s in cycling]
        low.append((self.starts[steady + 1], self.starts[steady + 1] + (3 * n - 1) * STEP))
        vectors["en1"] = VDD - pulses(time, low)

        pc = pulses(time, steps(n - 1, 2 * n - 1, 1e-9), VDD)
        for tank in range(1, n):
            up, down = tank - 1, 3 * n - 1 - tank
            error_up, error_down = self.plateau[tank - 1], self.plateau[2 * n - 2 - tank]
            pc += pulses(time, steps(up, up, 1e-9), tank * VDD / n + error_up * VDD)
            pc += pulses(time, steps(down, down, 1e-9), tank * VDD / n + error_down * VDD)
        vectors["pc"] = pc

        # Supply charge, the running integral of the current that the top switch and the sleep draw
        current = np.zeros_like(time)
        for k, start in enumerate(cycling):
            level = self.energy(k + 1) / (VDD * (STEP - EDGE))
            current += pulses(time, [(start + (n - 1) * STEP, start + n * STEP)], level)
        current += pulses(time, [(self.starts[steady - 1] + length, self.wakes[1])], self.sleep_current)
        vectors["qvdd"] = running_integral(time, current)

        wake_windows = [(self.wakes[0], self.starts[steady - 1] + 2 * STEP),
                        (self.wakes[1], time[-1] + 1e-9)]
        vectors["wake"] = pulses(time, wake_windows)
        vectors["pre"] = pulses(time, [(w + 60e-9, w + LATENCY - 40e-9) for w in self.wakes])
        down = self.starts[steady - 1] + length
        asleep = (time > down) & (time < self.wakes[1])
        for tank in range(n - 1):
            level = np.full_like(time, (self.variant.presets[tank] + self.presets[tank]) * VDD)
            level[asleep] += self.drift[tank] * VDD * (time[asleep] - down) * 1e6
            vectors[f"t{tank + 1}"] = level

        first = self.variant.pattern_first
        for name in ("a", "ab", "b", "bb", "y", "yb"):
            vectors[name] = np.zeros_like(time)
        for k, start in enumerate(cycling):
            number = k + 1
            if first <= number < first + 16:
                a, b = self.bits[number - first]
            else:
                a, b = 1, 1
            window = [(start - 0.225 * length, start + 0.275 * length)]
            vectors["a" if a else "ab"] += pulses(time, window)
            vectors["b" if b else "bb"] += pulses(time, window)
            y = a & b
            if number == self.wrong_period:
                y = 1 - y
            hold = [(start + (n - 1) * STEP, start + 2 * n * STEP + 2e-9)]
            vectors["y" if y else "yb"] += pulses(time, hold, self.outputs_high * VDD)

        ramp = np.clip(time / 100e-9, 0.0, 1.0)
        vectors["ncl"] = VDD * ramp
        vectors["qcl"] = LOAD * vectors["ncl"]
        return vectors


def write_raw(path, vectors):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names]).astype("<f8")
    lines = ["Title: synthetic record", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(table)}",
             "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.tobytes())
