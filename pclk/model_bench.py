"""Block simulations that give the charger model its parameters, and the model's transistor check.

    python3 -m pclk.model_bench blocks    block simulations and the model
    python3 -m pclk.model_bench model     the same, then the core on transistors from the model's tanks
    python3 -m pclk.model_bench blocks8   both for the 8-step variant
    python3 -m pclk.model_bench model8

Both run as signoff command benches: the decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so
the core is the extracted one wherever signoff has its layout, and run in $SIGNOFF_DIR.
"""

import json
import os
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from pclk import model
from pclk.measure import (MeasureError, charge_between, crossings, geometric_fit, read_raw,
                          value_at)

STEP = 25e-9                # one count of the 40 MHz clock
PERIOD = 16 * STEP
FIRST_START = 125e-9        # c = 0 of the first period in bench/pclk_enables.spice
STEP_PERIODS = 3            # the block run measures its last period
CHECK_PERIODS = 12          # transistor periods from the model's tank levels
FIT_FIRST = 2               # periods left out of the fit while the switches' own transient dies
PRESET_TIME = 76 * STEP     # pre lasts 76 clock cycles
INJECTION_GUARD = 0.2e-9    # a step's end is read this long before its enable falls
SETTLED_VDD = 1e-6          # residual read as complete settling
OPEN_GUARD = 2e-9           # an open span is read from this long after its enable falls
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TANK_F = 33e-12             # each tank at the typical corner
CAP_FACTORS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}  # cap_carea of the kit's cap corners


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    """What the block simulations need to know of one charger."""
    steps: int
    power: str                  # power half's file and subcircuit
    power_cell: str
    enables: str                # bench enables' file and subcircuit
    enables_cell: str
    first_start: float          # c = 0 of the first period in the bench enables
    tank_f: float               # each tank at the typical corner
    ideal: tuple                # tanks' steady levels with ideal switches, / VDD, T1 upward
    gates: tuple                # main gate of S1 to S(n+1) and whether it rises to close
    tank_drift: bool            # model each tank's drift while open as tank_charge
    settled_vdd: float          # residual read as complete settling, / VDD

    @property
    def period(self):
        return 4 * self.steps * STEP

    @property
    def tanks(self):
        return range(1, self.steps)

    @property
    def gate_names(self):
        return [name for name, _ in self.gates]


FOUR_STEP = Design(4, "ip/pclk_power.spice", "pclk_power", "bench/pclk_enables.spice",
                   "pclk_enables", FIRST_START, TANK_F, (0.3028, 0.5352, 0.7676),
                   (("g1", True), ("g2", True), ("g3", True), ("g4b", False), ("g5b", False)),
                   False, SETTLED_VDD)
# T1 to T4 are nMOS-led and T5 to T7 pMOS-led. A settled step of the variant at ff_hot ends a
# couple of microvolts past its tank, where the open switches' leakage flows through the closed
# one, so its floor is 1e-5 VDD.
EIGHT_STEP = Design(8, "ip/pclk8_power.spice", "pclk8_power", "bench/pclk8_enables.spice",
                    "pclk8_enables", 225e-9, 14.1e-12,
                    (0.196, 0.311, 0.426, 0.541, 0.656, 0.770, 0.885),
                    (("g1", True), ("g2", True), ("g3", True), ("g4", True), ("g5", True),
                     ("g6b", False), ("g7b", False), ("g8b", False), ("g9b", False)),
                    True, 1e-5)


def nodes(design):
    tanks = " ".join(f"t{k}" for k in design.tanks)
    enables = " ".join(f"en{k}" for k in range(1, design.steps + 2))
    return tanks, enables


def tank_levels(design):
    return " ".join(f"v(t{k})={{{level}*vdd}}" for k, level in zip(design.tanks, design.ideal))


# DECKS

def integrator(name, source, sign):
    """A current integrated into 1 F by the simulator's own method, held at zero for the
    operating point; v(name) is then the charge in coulombs."""
    return (f"f{name} 0 {name} {source} {sign}\nc{name} {name} 0 1\nr{name} {name} 0 1e15\n"
            f".ic v({name})=0\n")


def circuit(root, header, netlist, design=FOUR_STEP):
    """Core, tanks and load as in the core bench, with pc's load current sensed."""
    tanks, enables = nodes(design)
    return f"""
.include {header}
.include {netlist}
.include {root}/{design.power}
.option method=gear reltol=1e-4

* SUPPLIES
vsup vdd 0 {{vdd}}
vlogic_supply vlogic 0 {{vlogic}}

* CORE, TANKS AND LOAD
* The PFAL gate's inputs are held at a = b = 1, as in the core bench.
xpower pc {tanks} {enables} pre vdd 0 {design.power_cell}
vload pc pcl 0
vhigh high 0 {{vdd}}
ra high a 1k
rb high b 1k
rab 0 ab 1k
rbb 0 bb 1k
xload pcl a ab b bb y yb 0 pclk_load

* CHARGE FROM THE SUPPLY AND INTO THE LOAD
{integrator("qvdd", "vsup", -1)}{integrator("qload", "vload", 1)}"""


def steps_deck(root, header, netlist, design=FOUR_STEP):
    stop = design.first_start + STEP_PERIODS * design.period + 5e-9
    tanks, enables = nodes(design)
    gates = design.gate_names
    saved = " ".join(f"v({name})" for name in ["pc"] + tanks.split() + enables.split())
    probes = " ".join(f"v(xpower.xcore.{gate})" for gate in gates)
    lets = "\n".join(f"let {gate} = v(xpower.xcore.{gate})" for gate in gates)
    written = " ".join(["vdd qvdd qload pc"] + tanks.split() + enables.split() + gates + ["qcl"])
    return f"""Charger model parameters: steps, drive energy and capacitors at this corner
{circuit(root, header, netlist, design)}
.include {root}/{design.enables}
xenables {enables} vlogic 0 {design.enables_cell}
vpre presrc 0 0
rpre presrc pre 1k

* LOAD CAPACITOR REPLICA
* Charged once by a ramp to vdd.
vcl ncl 0 pwl(0 0 100n {{vdd}})
xcl1 ncl 0 cap_cmim w=57.68u l=57.68u
xcl2 ncl 0 cap_cmim w=57.68u l=57.68u
{integrator("qcl", "vcl", -1)}
.ic {tank_levels(design)} v(pc)=0

.save v(vdd) v(qvdd) v(qload) {saved}
+ {probes} v(qcl)

.control
set filetype=binary
tran 1n {stop * 1e9:.0f}n
{lets}
write steps.raw {written}
.endc
.end
"""


def preset_deck(root, header, netlist, design=FOUR_STEP):
    tanks, _ = nodes(design)
    held = "\n".join(f"ren{k} en{k} 0 1k" for k in range(2, design.steps + 2))
    empty = " ".join(f"v(t{k})=0" for k in design.tanks)
    saved = " ".join(f"v(t{k})" for k in design.tanks)
    return f"""Charger model parameters: tank preset and sleep leakage at this corner
{circuit(root, header, netlist, design)}
* SLEEP ENABLES
* S1 closed and every other switch open, as the sequencer holds them in sleep and precharge.
ven1 en1src 0 {{vlogic}}
ren1 en1src en1 1k
{held}

* PRECHARGE FROM EMPTY TANKS
vpre presrc 0 pwl(0 0 100n 0 100.1n {{vlogic}} {(100e-9 + PRESET_TIME) * 1e9:.1f}n {{vlogic}}
+ {(100.1e-9 + PRESET_TIME) * 1e9:.1f}n 0)
rpre presrc pre 1k
.ic {empty} v(pc)=0

.save v(vdd) v(qvdd) v(pre) {saved}

.control
set filetype=binary
tran 2n 5000n
write preset.raw vdd qvdd pre {tanks}
.endc
.end
"""


def capacitance_deck(root, header, netlist, design=FOUR_STEP):
    tanks, _ = nodes(design)
    held = " ".join(["en"] * (design.steps + 1))
    sources = "\n".join(f"vt{k} t{k} 0 {{{level}*vdd}}" for k, level in zip(design.tanks, design.ideal))
    runs = []
    for k in design.tanks:
        before = "alter vpc acmag = 0\nalter vcl acmag = 0" if k == 1 else f"alter vt{k - 1} acmag = 0"
        runs.append(f"""{before}
alter vt{k} acmag = 1
ac lin 1 1meg 1meg
let tank{k}_f = abs(imag(i(vt{k})))/(2*pi*1e6)
echo "tank{k}_f = $&tank{k}_f\"""")
    tank_runs = "\n".join(runs)
    return f"""Charger model parameters: capacitance on pc besides the load capacitor, and the tanks
.include {header}
.include {netlist}
.include {root}/{design.power}

* AT REST
* Every switch open, the tanks at their steady levels and pc at mid-rail, where its junctions
* sit near their mean bias over a period. The PFAL gate's inputs are held at a = b = 1.
vsup vdd 0 {{vdd}}
ven en 0 0
vpre pre 0 0
xpower pc {tanks} {held} pre vdd 0 {design.power_cell}
{sources}
vhigh high 0 {{vdd}}
xload pc high 0 high 0 y yb 0 pclk_load
vpc pcsrc 0 dc {{0.5*vdd}} ac 1
rpc pcsrc pc 10

* LOAD CAPACITOR REPLICA AT THE SAME BIAS
vcl clsrc 0 dc {{0.5*vdd}} ac 1
rcl clsrc ncl 10
xcl1 ncl 0 cap_cmim w=57.68u l=57.68u
xcl2 ncl 0 cap_cmim w=57.68u l=57.68u

.control
ac lin 1 1meg 1meg
let total_f = abs(imag(i(vpc)))/(2*pi*1e6)
let load_f = abs(imag(i(vcl)))/(2*pi*1e6)
echo "pc_total_f = $&total_f"
echo "pc_load_f = $&load_f"

* TANKS OF THE POWER HALF
* Each tank's source in turn, at its steady level, with pc and the other tanks held.
{tank_runs}
.endc
.end
"""


def check_deck(root, header, netlist, tanks, design=FOUR_STEP):
    stop = design.first_start + CHECK_PERIODS * design.period + 5e-9
    names, enables = nodes(design)
    levels = " ".join(f"v(t{k})={level:.6g}" for k, level in zip(design.tanks, tanks))
    saved = " ".join(f"v({name})" for name in ["pc"] + names.split() + enables.split())
    return f"""Charger model check: the core on transistors from the model's tank levels
{circuit(root, header, netlist, design)}
.include {root}/{design.enables}
xenables {enables} vlogic 0 {design.enables_cell}
vpre presrc 0 0
rpre presrc pre 1k

.ic {levels} v(pc)=0

.save v(vdd) v(qvdd) {saved}

.control
set filetype=binary
tran 1n {stop * 1e9:.0f}n
write check.raw vdd qvdd pc {names} {enables}
.endc
.end
"""


# RUNNING NGSPICE

def run_deck(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    result = subprocess.run(["ngspice", "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        output = handle.read()
    if result.returncode != 0 or "error" in output.lower().replace("reltol", ""):
        failed = [line for line in output.splitlines() if "rror" in line][:5]
        raise BenchError(f"ngspice failed on {name}.sp: {'; '.join(failed) or result.returncode}")
    return output


def write_spiceinit(folder):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(kit, name)}" for name in OSDI]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def echoed(output, name):
    for line in output.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1])
            except ValueError:
                break
    raise BenchError(f"ngspice printed no {name}")


# PARAMETERS FROM THE BLOCK RUNS

def replica_capacitance(vectors, name, node_level, until):
    """Charge that a replica's ramp source delivered by `until`, over its final voltage."""
    return charge_between(vectors, name, vectors["time"][0], until) / node_level


def period_starts(vectors, vdd, count, period=PERIOD):
    """Starts of the whole periods in a record, at the falling edges of en1."""
    starts = crossings(vectors["time"], vectors["en1"], 0.5 * vdd, rising=False)
    starts = starts[starts + period <= vectors["time"][-1]]
    if len(starts) != count:
        raise MeasureError(f"{len(starts)} periods found, {count} expected")
    return starts


def step_parameters(vectors, vdd, design=FOUR_STEP):
    """Dead time and settling ratio of each step in the last period of the steps run.

    The settling ratio is the pc-to-target difference left after the conduction time (the step
    time less the dead time) over the difference when the switch turns on. The dead time is the
    mean time from one enable falling to the next switch's main gate crossing 0.3 V from its off
    rail.
    """
    n = design.steps
    needed = (["time", "pc"] + [f"t{k}" for k in design.tanks]
              + [f"en{k}" for k in range(1, n + 2)] + design.gate_names)
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise MeasureError(f"record lacks {', '.join(missing)}")
    time = vectors["time"]
    half = 0.5 * vdd
    start = period_starts(vectors, vdd, STEP_PERIODS, design.period)[-1]
    stop = start + design.period

    def falls(name):
        found = crossings(time, vectors[name], half, rising=False)
        return list(found[(found > start - 1e-9) & (found < stop + 1e-9)])

    en_falls = {k: falls(f"en{k}") for k in range(1, n + 2)}
    for k, edges in en_falls.items():
        count = 1 if k == n + 1 else 2
        if len(edges) != count:
            raise MeasureError(f"en{k} falls {len(edges)} times in the measured period")
    s1_off = en_falls[1][0]
    top_off = en_falls[n + 1][0]
    up_off = [en_falls[k][0] for k in range(2, n + 1)]          # S2 .. Sn on the up ramp
    down_off = [en_falls[k][1] for k in range(n, 1, -1)]        # Sn .. S2 on the down ramp

    # gate-on times, each the main device of its switch
    def gate_on(switch, after):
        name, rising = design.gates[switch - 1]
        level = 0.3 if rising else vdd - 0.3
        found = crossings(time, vectors[name], level, rising)
        found = found[found > after]
        if len(found) == 0:
            raise MeasureError(f"{name} never turns its switch on after {after * 1e9:.1f} ns")
        return float(found[0])

    offs_up = [s1_off] + up_off
    offs_down = [top_off] + down_off
    ons_up = [gate_on(switch, off) for switch, off in zip(range(2, n + 2), offs_up)]
    ons_down = [gate_on(switch, off) for switch, off in zip(range(n, 0, -1), offs_down)]
    dead = [on - off for on, off in zip(ons_up + ons_down, offs_up + offs_down)]
    dead_time = float(np.mean(dead))
    if not 0.0 < dead_time < 0.5 * STEP:
        raise MeasureError(f"dead time reads {dead_time * 1e9:.2f} ns")
    conduction = STEP - dead_time

    # Each difference is read from the gate turning on to just before the enable falls, ahead of
    # the charge that the opening switch injects. A rail's is read over one conduction time.
    def ratio(target, begin, end):
        first = value_at(time, vectors["pc"], begin) - target(begin)
        last = value_at(time, vectors["pc"], end) - target(end)
        if abs(first) < 0.01 * vdd:
            raise MeasureError(f"the step from {begin * 1e9:.1f} ns starts at its target")
        if abs(last) < design.settled_vdd * vdd:
            return design.settled_vdd * vdd / abs(first)
        if not 0.0 < last / first < 1.0:
            raise MeasureError(f"the step from {begin * 1e9:.1f} ns does not settle toward its target")
        return last / first

    def tank(name):
        return lambda instant: value_at(time, vectors[name], instant)

    def rail(level):
        return lambda instant: level

    targets_up = [tank(f"t{k}") for k in design.tanks] + [rail(vdd)]
    targets_down = [tank(f"t{k}") for k in reversed(design.tanks)] + [rail(0.0)]
    ends_up = up_off + [None]
    ends_down = down_off + [None]
    ratios_up, ratios_down = [], []
    for targets, ons, ends, ratios in ((targets_up, ons_up, ends_up, ratios_up),
                                        (targets_down, ons_down, ends_down, ratios_down)):
        for target, on, end in zip(targets, ons, ends):
            if end is None:
                ratios.append(ratio(target, on, on + conduction))
            else:
                # settling over the whole conduction time, scaled from what was read
                read = ratio(target, on, end - INJECTION_GUARD)
                ratios.append(read ** (conduction / (end - INJECTION_GUARD - on)))
    return dead_time, ratios_up, ratios_down


def open_drift(vectors, vdd, design):
    """Each tank's voltage change a period while its switch is open, T1 upward.

    The two open spans before the end of the last whole period are read, each from the enable's
    fall plus OPEN_GUARD, once the switch has opened and its injected charge has arrived, to the
    enable's next rise. Leakage through the open switches and the off taps of the ladder, and
    the charge that a switch injects into its tank as it opens, are all in the figure.
    """
    time = vectors["time"]
    half = 0.5 * vdd
    stop = period_starts(vectors, vdd, STEP_PERIODS, design.period)[-1] + design.period
    drift = []
    for k in design.tanks:
        enable = vectors[f"en{k + 1}"]
        falls = crossings(time, enable, half, rising=False)
        rises = crossings(time, enable, half, rising=True)
        spans = []
        for fall in falls:
            later = rises[rises > fall]
            if len(later) and later[0] <= stop:
                spans.append((fall + OPEN_GUARD, float(later[0])))
        if len(spans) < 2:
            raise MeasureError(f"T{k} has {len(spans)} whole open spans in the record")
        tank = vectors[f"t{k}"]
        drift.append(sum(value_at(time, tank, end) - value_at(time, tank, begin)
                         for begin, end in spans[-2:]))
    return drift


def block_parameters(folder, root, header, netlist, vdd, design=FOUR_STEP):
    steps = read_raw_after(run_deck, folder, "steps", steps_deck(root, header, netlist, design))
    preset = read_raw_after(run_deck, folder, "preset", preset_deck(root, header, netlist, design))
    output = run_deck(folder, "capacitance", capacitance_deck(root, header, netlist, design))
    period = design.period

    # capacitors at the corner
    cl = replica_capacitance(steps, "qcl", vdd, 100e-9 + 20e-9)
    tanks = [echoed(output, f"tank{k}_f") for k in design.tanks]
    pc_total = echoed(output, "pc_total_f")
    pc_load = echoed(output, "pc_load_f")
    cpc = pc_total - pc_load
    if not (1e-12 < cl < 100e-12 and all(3e-12 < c < 300e-12 for c in tanks) and 0 < cpc < cl):
        raise MeasureError("a capacitor replica reads out of range")

    # steps
    dead_time, ratios_up, ratios_down = step_parameters(steps, vdd, design)
    conduction = STEP - dead_time
    pc_cap = cl + cpc

    def resistance(settle_ratio, tank_cap):
        series = pc_cap if tank_cap is None else pc_cap * tank_cap / (pc_cap + tank_cap)
        return conduction / (series * np.log(1.0 / settle_ratio))

    r_up = [resistance(r, c) for r, c in zip(ratios_up, tanks + [None])]
    r_down = [resistance(r, c) for r, c in zip(ratios_down, tanks[::-1] + [None])]

    # drive energy: the supply's energy in the measured period, less what the top switch passed
    # to pc and less the leakage, both measured separately
    starts = period_starts(steps, vdd, STEP_PERIODS, period)
    start = starts[-1]
    supply = vdd * charge_between(steps, "qvdd", start, start + period)
    time = steps["time"]
    last = f"en{design.steps}"
    last_falls = crossings(time, steps[last], 0.5 * vdd, rising=False)
    last_falls = last_falls[(last_falls > start) & (last_falls < start + period)]
    last_rises = crossings(time, steps[last], 0.5 * vdd, rising=True)
    last_rises = last_rises[(last_rises > last_falls[0]) & (last_rises < start + period)]
    top_charge = charge_between(steps, "qload", last_falls[0], last_rises[0])

    preset_time = preset["time"]
    pre_end = crossings(preset_time, preset["pre"], 0.5 * vdd, rising=False)
    if len(pre_end) != 1:
        raise MeasureError("the precharge pulse has no single end")
    levels = [value_at(preset_time, preset[f"t{k}"], pre_end[0] + STEP) for k in design.tanks]
    leak_start = pre_end[0] + 1e-6
    leak_stop = preset_time[-1]
    leakage = charge_between(preset, "qvdd", leak_start, leak_stop) / (leak_stop - leak_start)
    drive = supply - vdd * top_charge - vdd * leakage * period
    if drive <= 0.0:
        raise MeasureError(f"drive energy reads {drive * 1e12:.3f} pJ")

    mapping = {
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "vdd": vdd, "step_time": STEP, "dead_time": dead_time, "cl": cl, "cpc": cpc,
        "tanks": tanks, "r_up": r_up, "r_down": r_down, "driver_energy": drive,
        "leakage_current": leakage, "preset": levels,
    }
    if design.tank_drift:
        drift = open_drift(steps, vdd, design)
        mapping["tank_charge"] = [tank * moved for tank, moved in zip(tanks, drift)]
    return mapping


def tank_error_pct(tanks, cap_corner, nominal_f=TANK_F, count=3):
    """Largest distance of a tank from nominal_f at the kit's cap corner, in percent."""
    if cap_corner not in CAP_FACTORS:
        raise MeasureError(f"cap corner {cap_corner!r} is none of {', '.join(CAP_FACTORS)}")
    if len(tanks) != count or not all(np.isfinite(value) and value > 0.0 for value in tanks):
        raise MeasureError(f"{count} positive tank capacitances are needed, not {tanks}")
    nominal = nominal_f * CAP_FACTORS[cap_corner]
    return max(100.0 * abs(value / nominal - 1.0) for value in tanks)


def read_raw_after(runner, folder, name, text):
    runner(folder, name, text)
    return read_raw(os.path.join(folder, f"{name}.raw"))


# TRANSISTOR CHECK

def fitted_limit(energies):
    """Limit of energies[k] = limit + amplitude * ratio**k by least squares over a ratio grid.

    The ratio is searched from 0 to 0.98. Returns the limit and how far the last value is from
    it, as a fraction of the limit.
    """
    values = np.asarray(energies, dtype=float)
    if len(values) < 5:
        raise MeasureError("five periods are needed for the fit")
    fits = [geometric_fit(values, ratio) for ratio in np.linspace(0.0, 0.98, 981)]
    limit = min(fits, key=lambda fit: fit[2])[0]
    return limit, abs(values[-1] - limit) / abs(limit)


def transistor_energy(vectors, vdd, design=FOUR_STEP):
    starts = period_starts(vectors, vdd, CHECK_PERIODS, design.period)
    return [vdd * charge_between(vectors, "qvdd", start, start + design.period) for start in starts]


# COMMAND LINE

MODES = {"blocks": (FOUR_STEP, False), "model": (FOUR_STEP, True),
         "blocks8": (EIGHT_STEP, False), "model8": (EIGHT_STEP, True)}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: python3 -m pclk.model_bench {'|'.join(MODES)}", file=sys.stderr)
        return 2
    design, check = MODES[argv[1]]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        os.environ["PDK_ROOT"]
    except (KeyError, ValueError):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and PDK_ROOT "
              "must be set", file=sys.stderr)
        return 1
    root = os.getcwd()
    write_spiceinit(folder)

    try:
        mapping = block_parameters(folder, root, header, netlist, vdd, design)
        with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
            json.dump(mapping, handle, indent=2)
        result = model.simulate(model.Parameters.from_mapping(mapping))
        tank_error = tank_error_pct(mapping["tanks"], os.environ.get("SIGNOFF_CAP", ""),
                                    design.tank_f, design.steps - 1)
    except (BenchError, MeasureError, model.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {
        "cl_pf": mapping["cl"] * 1e12,
        "cpc_pf": mapping["cpc"] * 1e12,
        "tank_min_pf": min(mapping["tanks"]) * 1e12,
        "tank_max_pf": max(mapping["tanks"]) * 1e12,
        "dead_ns": mapping["dead_time"] * 1e9,
        "leakage_na": mapping["leakage_current"] * 1e9,
        "tank_err_pct": tank_error,
    }
    n = design.steps
    if n == 4:
        for name, ohms in zip(("s2_up", "s3_up", "s4_up", "s5"), mapping["r_up"]):
            figures[f"ron_{name}_ohm"] = ohms
        for name, ohms in zip(("s4_down", "s3_down", "s2_down", "s1"), mapping["r_down"]):
            figures[f"ron_{name}_ohm"] = ohms
    else:
        up_names = [f"s{k}_up" for k in range(2, n + 1)] + [f"s{n + 1}"]
        down_names = [f"s{k}_down" for k in range(n, 1, -1)] + ["s1"]
        for name, ohms in zip(up_names + down_names, mapping["r_up"] + mapping["r_down"]):
            figures[f"ron_{name}_ohm"] = ohms
        # each tank step's settled part in the model, as the settling row defines it
        for step in model.schedule(result.params):
            if 0 < step.level < n:
                figures[f"settle_{step.ramp}_t{step.level}"] = 1.0 - step.left
        figures["settle_min"] = min(1.0 - step.left for step in model.schedule(result.params)
                                    if 0 < step.level < n)
        for k, charge in enumerate(mapping["tank_charge"], 1):
            figures[f"tank{k}_charge_fc"] = charge * 1e15
        figures["tank_charge_max_fc"] = max(abs(charge) for charge in mapping["tank_charge"]) * 1e15
    figures.update(result.figures())

    if check:
        try:
            text = check_deck(root, header, netlist, result.tanks, design)
            vectors = read_raw_after(run_deck, folder, "check", text)
            energies = transistor_energy(vectors, vdd, design)
            limit, remaining = fitted_limit(energies[FIT_FIRST:])
        except (BenchError, MeasureError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        figures["transistor_pj"] = limit * 1e12
        figures["fit_rem_pct"] = 100.0 * remaining
        figures["error_pct"] = 100.0 * abs(result.energy - limit) / limit

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
