import glob
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass, replace

from pclk.model import ModelError, load_parameters, simulate

CORNERS = ("tt", "ss_cold", "ff_hot")
PLATEAU_LIMIT = 0.06
PLATEAU_GUARD = 0.0015      # kept below the limit at every corner for the drawn tanks
SETTLING_FLOOR = {"s2": 0.999, "s3": 0.985, "s4": 0.999}
# The scaled settling is an extrapolation from one width, so a candidate must leave at most this
# part of the residue that its floor allows.
SETTLING_MARGIN = 0.8

# Each searched switch: its main device in the schematic, the gate nets whose charge scales with
# it, and the model's up and down steps that pass through it.
SWITCHES = {
    "s2": ("xm2n", ("q_g2_fc",), 0, 2),
    "s3": ("xm3n", ("q_g3_fc",), 1, 1),
    "s4": ("xm4p", ("q_g4b_fc",), 2, 0),
}
GRID = {
    "s2": [w / 2 for w in range(12, 33)],         # 6 to 16 um
    "s3": [float(w) for w in range(20, 41)],
    "s4": [float(w) for w in range(24, 65, 2)],
}


class SizingError(Exception):
    pass


# INPUTS

def printed_figures(path):
    """Every "name = number" line of a run's log; the last value of a name wins."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error}") from error
    figures = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SizingError(f"{where}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def widths_in(netlist):
    """Width in um of each searched switch's main device in the switch bank's schematic."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise SizingError(f"cannot read {netlist}: {error}") from error
    widths = {}
    for switch, (device, _, _, _) in SWITCHES.items():
        match = re.search(rf"^{device}\s.*\sw=([0-9.]+)u\s", text, re.MULTILINE)
        if not match:
            raise SizingError(f"{netlist}: no width for {device}")
        widths[switch] = float(match.group(1))
    return widths


def one_file(pattern):
    found = sorted(glob.glob(pattern, recursive=True))
    if len(found) != 1:
        raise SizingError(f"{len(found)} files match {pattern}, one expected")
    return found[0]


@dataclass
class Corner:
    name: str
    params: object              # model parameters of the design in the checkout
    plateau_model: float        # / VDD
    plateau_transistors: float  # / VDD, the core bench on the extracted core
    charge_per_um: dict         # C a period for each um of a searched switch's main device

    @property
    def offset(self):
        return self.plateau_transistors - self.plateau_model


def read_corner(folder, name, widths):
    params = load_parameters(one_file(f"{folder}/model_blocks/{name}/**/model_parameters.json"))
    plateau_model = simulate(params).figures()["plateau_err_vdd"]
    core = printed_figures(one_file(f"{folder}/core/{name}/**/{name}/post.log"))
    (plateau_transistors,) = need(core, ["plateau_err_vdd"], f"core at {name}")
    split = printed_figures(one_file(f"{folder}/drive_split/{name}/**/{name}/run.log"))
    charge = {}
    for switch, (_, nets, _, _) in SWITCHES.items():
        total = sum(need(split, list(nets), f"drive_split at {name}"))
        if total <= 0:
            raise SizingError(f"drive_split at {name}: gate charge of {switch} reads {total}")
        charge[switch] = total * 1e-15 / widths[switch]
    return Corner(name, params, plateau_model, plateau_transistors, charge)


def read_settling(folder):
    figures = printed_figures(one_file(f"{folder}/switch_ron/ss_cold/**/ss_cold/run.log"))
    values = need(figures, [f"settle_{switch}" for switch in SWITCHES], "switch_ron at ss_cold")
    for switch, value in zip(SWITCHES, values):
        if not 0.0 < value < 1.0:
            raise SizingError(f"switch_ron at ss_cold: settle_{switch} reads {value}")
    return dict(zip(SWITCHES, values))


# SCALING

def scaled(corner, widths, candidate):
    """Model parameters with each searched switch at its candidate width.

    The main device's conductance scales with its width and the rest of its switch is left out,
    so a narrower switch reads slow. Its gate charge scales with width; the chains stay as drawn.
    """
    r_up, r_down = list(corner.params.r_up), list(corner.params.r_down)
    drive = corner.params.driver_energy
    for switch, (_, _, up, down) in SWITCHES.items():
        ratio = widths[switch] / candidate[switch]
        r_up[up] *= ratio
        r_down[down] *= ratio
        drive -= corner.params.vdd * corner.charge_per_um[switch] * (widths[switch] - candidate[switch])
    if drive <= 0:
        raise SizingError(f"{corner.name}: drive energy would read {drive:.3g} J")
    return replace(corner.params, r_up=tuple(r_up), r_down=tuple(r_down), driver_energy=drive)


def settling(measured, widths, candidate):
    """Settling at ss_cold with the time constant scaled by width: left ** (w0 / w) becomes left."""
    return {switch: 1.0 - (1.0 - measured[switch]) ** (candidate[switch] / widths[switch])
            for switch in SWITCHES}


@dataclass
class Point:
    widths: dict
    energy: dict                # % of CL VDD^2 by corner, model
    plateau: dict               # / VDD by corner, model plus the corner's measured offset
    settle: dict                # at ss_cold
    allowed: bool

    @property
    def worst_energy(self):
        return max(self.energy.values())


def evaluate(corners, measured, widths, candidate):
    energy, plateau = {}, {}
    for corner in corners:
        figures = simulate(scaled(corner, widths, candidate)).figures()
        energy[corner.name] = figures["energy_pct"]
        plateau[corner.name] = figures["plateau_err_vdd"] + corner.offset
    settle = settling(measured, widths, candidate)
    allowed = (all(value <= PLATEAU_LIMIT - PLATEAU_GUARD for value in plateau.values())
               and all(1.0 - settle[switch] <= SETTLING_MARGIN * (1.0 - SETTLING_FLOOR[switch])
                       for switch in SWITCHES))
    return Point(dict(candidate), energy, plateau, settle, allowed)


def search(corners, measured, widths, grid=GRID):
    """The allowed point with the lowest worst-corner energy; ties go to the smaller gates."""
    best = None
    for values in itertools.product(*(grid[switch] for switch in SWITCHES)):
        point = evaluate(corners, measured, widths, dict(zip(SWITCHES, values)))
        if not point.allowed:
            continue
        key = (round(point.worst_energy, 6), sum(values))
        if best is None or key < best[0]:
            best = (key, point)
    if best is None:
        raise SizingError("no width in the grid meets the settling and plateau bounds")
    return best[1]


# TABLE

def table(corners, measured, widths, chosen):
    lines = ["| Corner | model plateau | core plateau | offset | model energy, % | "
             "energy at the chosen widths, % | plateau at the chosen widths, model + offset |",
             "|---|---|---|---|---|---|---|"]
    present = evaluate(corners, measured, widths, widths)
    for corner in corners:
        lines.append(f"| {corner.name} | {corner.plateau_model:.5f} | "
                     f"{corner.plateau_transistors:.5f} | {corner.offset:.5f} | "
                     f"{present.energy[corner.name]:.2f} | {chosen.energy[corner.name]:.2f} | "
                     f"{chosen.plateau[corner.name]:.5f} |")
    lines += ["", "| Switch | width now, um | chosen, um | settling at ss_cold now | chosen | floor |",
              "|---|---|---|---|---|---|"]
    for switch, (device, _, _, _) in SWITCHES.items():
        lines.append(f"| {switch.upper()} ({device}) | {widths[switch]:g} | "
                     f"{chosen.widths[switch]:g} | {measured[switch]:.5f} | "
                     f"{chosen.settle[switch]:.5f} | {SETTLING_FLOOR[switch]} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m pclk.sizing RUNS_FOLDER TABLE.md", file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]
    try:
        widths = widths_in("ip/pclk_switch.spice")
        corners = [read_corner(folder, name, widths) for name in CORNERS]
        measured = read_settling(folder)
        chosen = search(corners, measured, widths)
        text = table(corners, measured, widths, chosen)
    except (SizingError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write("<!-- Generated by make sizing (pclk/sizing.py). -->\n\n" + text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
