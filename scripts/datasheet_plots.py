#!/usr/bin/env python3
"""Draw the datasheet's plots from the records of one `signoff run signoff/pclk.toml`.

    python3 scripts/datasheet_plots.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is the run's folder (build/signoff/pclk), whose spec/cycle/CORNER/ holds each
corner's cycle.raw and post.log and spec/model/CORNER/ the model bench's command.log. It also
prints the energy of a wake at each corner for the datasheet.
"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from pclk.measure import (MeasureError, STEADY_PERIOD, charge_between, crossings,  # noqa: E402
                          periods, read_raw)

CORNERS = [("tt", 1.2), ("ss_cold", 1.08), ("ff_hot", 1.32)]
ENERGY_LIMIT = 45.0
ENERGY_STRETCH = 35.0


def figures(path):
    """The "name = number" lines of a bench's log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path} is missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) == 2:
                try:
                    found[fields[0].strip()] = float(fields[1])
                except ValueError:
                    pass
    return found


def period_energies(vectors, vdd):
    starts, length = periods(vectors, vdd)
    supply = float(np.mean(vectors["vdd"]))
    energies = [supply * charge_between(vectors, "qvdd", start, start + length) for start in starts]
    return starts, length, energies


# PLOTS

def steady_period(run, out):
    vectors = read_raw(os.path.join(run, "spec", "cycle", "tt", "cycle.raw"))
    starts, length, _ = period_energies(vectors, 1.2)
    start = starts[STEADY_PERIOD - 1]
    time = vectors["time"]
    window = (time >= start) & (time <= start + length)
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for name, label in (("pc", "pc"), ("t1", "T1"), ("t2", "T2"), ("t3", "T3")):
        axis.plot(1e9 * (time[window] - start), vectors[name][window], label=label)
    for edge, phase in zip(range(4), ("evaluate", "hold", "recover", "wait")):
        axis.axvline(100 * edge, color="0.8", lw=0.8)
        axis.text(100 * edge + 50, 1.25, phase, ha="center", fontsize=8)
    axis.set_xlim(0, 1e9 * length)
    axis.set_ylim(-0.05, 1.32)
    axis.set_xlabel("time in period 30, ns")
    axis.set_ylabel("V")
    axis.set_title("Steady period at tt, extracted core (cycle bench)", fontsize=10)
    axis.legend(loc="center right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "pclk_period.png"), dpi=90)


def energy_periods(run, out):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for corner, vdd in CORNERS:
        vectors = read_raw(os.path.join(run, "spec", "cycle", corner, "cycle.raw"))
        load = figures(os.path.join(run, "spec", "cycle", corner, "post.log"))["load_pf"] * 1e-12
        _, _, energies = period_energies(vectors, vdd)
        percent = 100.0 * np.array(energies) / (load * vdd ** 2)
        count = np.arange(1, STEADY_PERIOD + 1)
        line, = axis.plot(count, percent[:STEADY_PERIOD], marker=".", label=corner)
        axis.plot([STEADY_PERIOD + 1], [percent[STEADY_PERIOD]], marker="s", color=line.get_color(),
                  ls="none")
    axis.axvline(STEADY_PERIOD + 0.5, color="0.6", ls="--", lw=0.8)
    axis.text(STEADY_PERIOD + 0.6, axis.get_ylim()[1], "wake", va="top", fontsize=8)
    axis.set_xlabel("period after the preset (squares: first period after a 100 us sleep)")
    axis.set_ylabel("supply energy, % of CL·VDD²")
    axis.set_title("Energy per period from start-up, extracted core (cycle bench)", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "pclk_energy_periods.png"), dpi=90)


def energy_corners(run, out):
    names = [corner for corner, _ in CORNERS]
    transistors = [figures(os.path.join(run, "spec", "cycle", c, "post.log"))["energy_pct"]
                   for c in names]
    modelled = [figures(os.path.join(run, "spec", "model", c, "command.log"))["energy_pct"]
                for c in names]
    position = np.arange(len(names))
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    axis.bar(position - 0.18, transistors, 0.36, label="transistors (cycle)")
    axis.bar(position + 0.18, modelled, 0.36, label="model (model bench)")
    axis.axhline(ENERGY_LIMIT, color="r", lw=1, label="limit 45%")
    axis.axhline(ENERGY_STRETCH, color="r", lw=1, ls="--", label="stretch 35%")
    axis.set_xticks(position, names)
    axis.set_ylim(0, 60)
    axis.set_ylabel("supply energy, % of CL·VDD²")
    axis.set_title("Steady-state energy against corner", fontsize=10)
    axis.legend(fontsize=8, loc="upper center", ncol=2)
    axis.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "pclk_energy_corners.png"), dpi=90)


# WAKE ENERGY

def wake_energy(run):
    """Energy of the second wake's preset and gap cycle, and the shortest power-down it pays for."""
    lines = []
    for corner, vdd in CORNERS:
        vectors = read_raw(os.path.join(run, "spec", "cycle", corner, "cycle.raw"))
        logged = figures(os.path.join(run, "spec", "cycle", corner, "post.log"))
        starts, length, energies = period_energies(vectors, vdd)
        time = vectors["time"]
        wake = crossings(time, vectors["wake"], 0.5 * vdd, rising=True)
        wake = wake[wake > starts[STEADY_PERIOD - 1]]
        if len(wake) == 0:
            raise MeasureError(f"{corner}: no second wake")
        supply = float(np.mean(vectors["vdd"]))
        preset = supply * charge_between(vectors, "qvdd", wake[0], starts[STEADY_PERIOD])
        steady = energies[STEADY_PERIOD - 1]
        first_excess = energies[STEADY_PERIOD] - steady
        saving = steady / length - supply * logged["sleep_na"] * 1e-9
        shortest = (preset + first_excess) / saving
        lines.append(f"{corner}: preset_pj = {preset * 1e12:.2f}, preset_periods = "
                     f"{preset / steady:.2f}, first_excess_pj = {first_excess * 1e12:.3f}, "
                     f"shortest_sleep_us = {shortest * 1e6:.2f}")
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, out = argv[1], argv[2]
    try:
        steady_period(run, out)
        energy_periods(run, out)
        energy_corners(run, out)
        for line in wake_energy(run):
            print(line)
    except (MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
