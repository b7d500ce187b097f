"""Synthetic whole-macro records with known figures."""

import numpy as np

VDD = 1.2
LENGTH = 400e-9
STEP = LENGTH / 16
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
                 wrong_period=None, sleep_current=0.0, sleep_periods=SLEEP_PERIODS, drift=None):
        self.energy = energy or (lambda n: 5e-12 * (1.0 + 0.2 * 0.8 ** n))
        self.plateau = plateau or [0.0] * 6
        self.presets = presets or [0.0, 0.0, 0.0]
        pattern = [(1, 1), (0, 0), (0, 1), (1, 0)] * 4
        self.bits = bits or pattern
        self.outputs_high = outputs_high
        self.wrong_period = wrong_period
        self.sleep_current = sleep_current
        self.drift = drift or [0.0, 0.0, 0.0]   # each tank's slope in sleep, VDD per us
        first = FIRST_WAKE + LATENCY
        self.starts = [first + n * LENGTH for n in range(30)]
        self.starts.append(first + sleep_periods * LENGTH)
        self.starts.append(self.starts[-1] + LENGTH)
        self.wakes = [FIRST_WAKE, FIRST_WAKE + sleep_periods * LENGTH]

    def grid(self):
        pieces = [np.arange(0.0, FIRST_WAKE + LATENCY - LENGTH, 5e-9)]
        for start in self.starts:
            pieces.append(np.arange(start - LENGTH, start + LENGTH, 0.25e-9))
        pieces.append(np.arange(self.starts[29] + LENGTH, self.starts[30] - LENGTH, 50e-9))
        pieces.append([self.starts[-1] + LENGTH + 20e-9])
        return np.unique(np.concatenate(pieces))

    def vectors(self):
        time = self.grid()
        vectors = {"time": time, "vdd": np.full_like(time, VDD)}
        cycling = self.starts[:31]

        def steps(first, last, delay=0.0):
            return [(s + first * STEP + delay, s + (last + 1) * STEP + delay) for s in cycling]

        vectors["en2"] = pulses(time, steps(0, 0) + steps(10, 10))
        vectors["en3"] = pulses(time, steps(1, 1) + steps(9, 9))
        vectors["en4"] = pulses(time, steps(2, 2) + steps(8, 8))
        vectors["en5"] = pulses(time, steps(3, 7))
        low = [(s, s + 11 * STEP) for s in cycling] + [(self.starts[31], self.starts[31] + 11 * STEP)]
        vectors["en1"] = VDD - pulses(time, low)

        levels = [VDD / 4, VDD / 2, 3 * VDD / 4, VDD, 3 * VDD / 4, VDD / 2, VDD / 4]
        steps_of = [0, 1, 2, 3, 8, 9, 10]
        pc = np.zeros_like(time)
        for index, (step, level) in enumerate(zip(steps_of, levels)):
            error = 0.0 if step == 3 else self.plateau[[0, 1, 2, None, 3, 4, 5][index]]
            last = 7 if step == 3 else step
            pc += pulses(time, steps(step, last, 1e-9), level + error * VDD)
        vectors["pc"] = pc

        # Supply charge, the running integral of the current that S5 and the sleep draw
        current = np.zeros_like(time)
        for n, start in enumerate(self.starts[:31]):
            number = n + 1
            level = self.energy(number) / (VDD * (STEP - EDGE))
            current += pulses(time, [(start + 3 * STEP, start + 4 * STEP)], level)
        current += pulses(time, [(self.starts[29] + LENGTH, self.wakes[1])], self.sleep_current)
        vectors["qvdd"] = running_integral(time, current)

        wake_windows = [(self.wakes[0], self.starts[29] + 2 * STEP),
                        (self.wakes[1], time[-1] + 1e-9)]
        vectors["wake"] = pulses(time, wake_windows)
        vectors["pre"] = pulses(time, [(w + 60e-9, w + LATENCY - 40e-9) for w in self.wakes])
        down = self.starts[29] + LENGTH
        asleep = (time > down) & (time < self.wakes[1])
        for tank in range(3):
            level = np.full_like(time, (tank + 1) * VDD / 4 + self.presets[tank] * VDD)
            level[asleep] += self.drift[tank] * VDD * (time[asleep] - down) * 1e6
            vectors[f"t{tank + 1}"] = level

        for name in ("a", "ab", "b", "bb", "y", "yb"):
            vectors[name] = np.zeros_like(time)
        for n, start in enumerate(cycling):
            number = n + 1
            if 13 <= number <= 28:
                a, b = self.bits[number - 13]
            else:
                a, b = 1, 1
            window = [(start - 90e-9, start + 110e-9)]
            vectors["a" if a else "ab"] += pulses(time, window)
            vectors["b" if b else "bb"] += pulses(time, window)
            y = a & b
            if number == self.wrong_period:
                y = 1 - y
            hold = [(start + 3 * STEP, start + 8 * STEP + 2e-9)]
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
