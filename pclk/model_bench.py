"""Block simulations that give the charger model its parameters, and the model's transistor check.

    python3 -m pclk.model_bench blocks    block simulations and the model
    python3 -m pclk.model_bench model     the same, then the core on transistors from the model's tanks

Both run as signoff command benches: the decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so
the core is the extracted one wherever signoff has its layout, and run in $SIGNOFF_DIR.
"""

import json
import os
import subprocess
import sys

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
STEP_SIGNALS = ["time", "pc", "t1", "t2", "t3", "en1", "en2", "en3", "en4", "en5",
                "g1", "g2", "g3", "g4b", "g5b"]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TANK_F = 33e-12             # each tank at the typical corner
CAP_FACTORS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}  # cap_carea of the kit's cap corners


class BenchError(Exception):
    pass


# DECKS

def integrator(name, source, sign):
    """A current integrated into 1 F by the simulator's own method, held at zero for the
    operating point; v(name) is then the charge in coulombs."""
    return (f"f{name} 0 {name} {source} {sign}\nc{name} {name} 0 1\nr{name} {name} 0 1e15\n"
            f".ic v({name})=0\n")


def circuit(root, header, netlist):
    """Core, tanks and load as in the core bench, with pc's load current sensed."""
    return f"""
.include {header}
.include {netlist}
.include {root}/ip/pclk_power.spice
.option method=gear reltol=1e-4

* SUPPLIES
vsup vdd 0 {{vdd}}
vlogic_supply vlogic 0 {{vlogic}}

* CORE, TANKS AND LOAD
* The PFAL gate's inputs are held at a = b = 1, as in the core bench.
xpower pc t1 t2 t3 en1 en2 en3 en4 en5 pre vdd 0 pclk_power
vload pc pcl 0
vhigh high 0 {{vdd}}
ra high a 1k
rb high b 1k
rab 0 ab 1k
rbb 0 bb 1k
xload pcl a ab b bb y yb 0 pclk_load

* CHARGE FROM THE SUPPLY AND INTO THE LOAD
{integrator("qvdd", "vsup", -1)}{integrator("qload", "vload", 1)}"""


def steps_deck(root, header, netlist):
    stop = FIRST_START + STEP_PERIODS * PERIOD + 5e-9
    return f"""Charger model parameters: steps, drive energy and capacitors at this corner
{circuit(root, header, netlist)}
.include {root}/bench/pclk_enables.spice
xenables en1 en2 en3 en4 en5 vlogic 0 pclk_enables
vpre presrc 0 0
rpre presrc pre 1k

* LOAD CAPACITOR REPLICA
* Charged once by a ramp to vdd.
vcl ncl 0 pwl(0 0 100n {{vdd}})
xcl1 ncl 0 cap_cmim w=57.68u l=57.68u
xcl2 ncl 0 cap_cmim w=57.68u l=57.68u
{integrator("qcl", "vcl", -1)}
.ic v(t1)={{0.3028*vdd}} v(t2)={{0.5352*vdd}} v(t3)={{0.7676*vdd}} v(pc)=0

.save v(vdd) v(qvdd) v(qload) v(pc) v(t1) v(t2) v(t3) v(en1) v(en2) v(en3) v(en4) v(en5)
+ v(xpower.xcore.g1) v(xpower.xcore.g2) v(xpower.xcore.g3) v(xpower.xcore.g4b)
+ v(xpower.xcore.g5b) v(qcl)

.control
set filetype=binary
tran 1n {stop * 1e9:.0f}n
let g1 = v(xpower.xcore.g1)
let g2 = v(xpower.xcore.g2)
let g3 = v(xpower.xcore.g3)
let g4b = v(xpower.xcore.g4b)
let g5b = v(xpower.xcore.g5b)
write steps.raw vdd qvdd qload pc t1 t2 t3 en1 en2 en3 en4 en5 g1 g2 g3 g4b g5b qcl
.endc
.end
"""


def preset_deck(root, header, netlist):
    return f"""Charger model parameters: tank preset and sleep leakage at this corner
{circuit(root, header, netlist)}
* SLEEP ENABLES
* S1 closed and every other switch open, as the sequencer holds them in sleep and precharge.
ven1 en1src 0 {{vlogic}}
ren1 en1src en1 1k
ren2 en2 0 1k
ren3 en3 0 1k
ren4 en4 0 1k
ren5 en5 0 1k

* PRECHARGE FROM EMPTY TANKS
vpre presrc 0 pwl(0 0 100n 0 100.1n {{vlogic}} {(100e-9 + PRESET_TIME) * 1e9:.1f}n {{vlogic}}
+ {(100.1e-9 + PRESET_TIME) * 1e9:.1f}n 0)
rpre presrc pre 1k
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(pc)=0

.save v(vdd) v(qvdd) v(pre) v(t1) v(t2) v(t3)

.control
set filetype=binary
tran 2n 5000n
write preset.raw vdd qvdd pre t1 t2 t3
.endc
.end
"""


def capacitance_deck(root, header, netlist):
    return f"""Charger model parameters: capacitance on pc besides the load capacitor, and the tanks
.include {header}
.include {netlist}
.include {root}/ip/pclk_power.spice

* AT REST
* Every switch open, the tanks at their steady levels and pc at mid-rail, where its junctions
* sit near their mean bias over a period. The PFAL gate's inputs are held at a = b = 1.
vsup vdd 0 {{vdd}}
ven en 0 0
vpre pre 0 0
xpower pc t1 t2 t3 en en en en en pre vdd 0 pclk_power
vt1 t1 0 {{0.3028*vdd}}
vt2 t2 0 {{0.5352*vdd}}
vt3 t3 0 {{0.7676*vdd}}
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
alter vpc acmag = 0
alter vcl acmag = 0
alter vt1 acmag = 1
ac lin 1 1meg 1meg
let tank1_f = abs(imag(i(vt1)))/(2*pi*1e6)
echo "tank1_f = $&tank1_f"
alter vt1 acmag = 0
alter vt2 acmag = 1
ac lin 1 1meg 1meg
let tank2_f = abs(imag(i(vt2)))/(2*pi*1e6)
echo "tank2_f = $&tank2_f"
alter vt2 acmag = 0
alter vt3 acmag = 1
ac lin 1 1meg 1meg
let tank3_f = abs(imag(i(vt3)))/(2*pi*1e6)
echo "tank3_f = $&tank3_f"
.endc
.end
"""


def check_deck(root, header, netlist, tanks):
    stop = FIRST_START + CHECK_PERIODS * PERIOD + 5e-9
    return f"""Charger model check: the core on transistors from the model's tank levels
{circuit(root, header, netlist)}
.include {root}/bench/pclk_enables.spice
xenables en1 en2 en3 en4 en5 vlogic 0 pclk_enables
vpre presrc 0 0
rpre presrc pre 1k

.ic v(t1)={tanks[0]:.6g} v(t2)={tanks[1]:.6g} v(t3)={tanks[2]:.6g} v(pc)=0

.save v(vdd) v(qvdd) v(pc) v(t1) v(t2) v(t3) v(en1) v(en2) v(en3) v(en4) v(en5)

.control
set filetype=binary
tran 1n {stop * 1e9:.0f}n
write check.raw vdd qvdd pc t1 t2 t3 en1 en2 en3 en4 en5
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


def period_starts(vectors, vdd, count):
    """Starts of the whole periods in a record, at the falling edges of en1."""
    starts = crossings(vectors["time"], vectors["en1"], 0.5 * vdd, rising=False)
    starts = starts[starts + PERIOD <= vectors["time"][-1]]
    if len(starts) != count:
        raise MeasureError(f"{len(starts)} periods found, {count} expected")
    return starts


def step_parameters(vectors, vdd):
    """Dead time and settling ratio of each step in the last period of the steps run.

    The settling ratio is the pc-to-target difference left after the conduction time (the step
    time less the dead time) over the difference when the switch turns on. The dead time is the
    mean time from one enable falling to the next switch's main gate crossing 0.3 V from its off
    rail.
    """
    missing = [name for name in STEP_SIGNALS if name not in vectors]
    if missing:
        raise MeasureError(f"record lacks {', '.join(missing)}")
    time = vectors["time"]
    half = 0.5 * vdd
    start = period_starts(vectors, vdd, STEP_PERIODS)[-1]
    stop = start + PERIOD

    def falls(name):
        found = crossings(time, vectors[name], half, rising=False)
        return list(found[(found > start - 1e-9) & (found < stop + 1e-9)])

    en_falls = {name: falls(name) for name in ("en1", "en2", "en3", "en4", "en5")}
    counts = {"en1": 2, "en2": 2, "en3": 2, "en4": 2, "en5": 1}
    for name, count in counts.items():
        if len(en_falls[name]) != count:
            raise MeasureError(f"{name} falls {len(en_falls[name])} times in the measured period")
    s1_off = en_falls["en1"][0]
    s2_up, s2_down = en_falls["en2"]
    s3_up, s3_down = en_falls["en3"]
    s4_up, s4_down = en_falls["en4"]
    s5_off = en_falls["en5"][0]

    # gate-on times, each the main device of its switch
    def gate_on(name, after, rising):
        level = 0.3 if rising else vdd - 0.3
        found = crossings(time, vectors[name], level, rising)
        found = found[found > after]
        if len(found) == 0:
            raise MeasureError(f"{name} never turns its switch on after {after * 1e9:.1f} ns")
        return float(found[0])

    ons_up = [gate_on("g2", s1_off, True), gate_on("g3", s2_up, True),
              gate_on("g4b", s3_up, False), gate_on("g5b", s4_up, False)]
    ons_down = [gate_on("g4b", s5_off, False), gate_on("g3", s4_down, True),
                gate_on("g2", s3_down, True), gate_on("g1", s2_down, True)]
    offs_up = [s1_off, s2_up, s3_up, s4_up]
    offs_down = [s5_off, s4_down, s3_down, s2_down]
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
        if abs(last) < SETTLED_VDD * vdd:
            return SETTLED_VDD * vdd / abs(first)
        if not 0.0 < last / first < 1.0:
            raise MeasureError(f"the step from {begin * 1e9:.1f} ns does not settle toward its target")
        return last / first

    def tank(name):
        return lambda instant: value_at(time, vectors[name], instant)

    def rail(level):
        return lambda instant: level

    targets_up = [tank("t1"), tank("t2"), tank("t3"), rail(vdd)]
    targets_down = [tank("t3"), tank("t2"), tank("t1"), rail(0.0)]
    ends_up = [s2_up, s3_up, s4_up, None]
    ends_down = [s4_down, s3_down, s2_down, None]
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


def block_parameters(folder, root, header, netlist, vdd):
    steps = read_raw_after(run_deck, folder, "steps", steps_deck(root, header, netlist))
    preset = read_raw_after(run_deck, folder, "preset", preset_deck(root, header, netlist))
    output = run_deck(folder, "capacitance", capacitance_deck(root, header, netlist))

    # capacitors at the corner
    cl = replica_capacitance(steps, "qcl", vdd, 100e-9 + 20e-9)
    tanks = [echoed(output, f"tank{k}_f") for k in (1, 2, 3)]
    pc_total = echoed(output, "pc_total_f")
    pc_load = echoed(output, "pc_load_f")
    cpc = pc_total - pc_load
    if not (1e-12 < cl < 100e-12 and all(10e-12 < c < 300e-12 for c in tanks) and 0 < cpc < cl):
        raise MeasureError("a capacitor replica reads out of range")

    # steps
    dead_time, ratios_up, ratios_down = step_parameters(steps, vdd)
    conduction = STEP - dead_time
    pc_cap = cl + cpc

    def resistance(settle_ratio, tank_cap):
        series = pc_cap if tank_cap is None else pc_cap * tank_cap / (pc_cap + tank_cap)
        return conduction / (series * np.log(1.0 / settle_ratio))

    r_up = [resistance(r, c) for r, c in zip(ratios_up, tanks + [None])]
    r_down = [resistance(r, c) for r, c in zip(ratios_down, tanks[::-1] + [None])]

    # drive energy: the supply's energy in the measured period, less what S5 passed to pc and
    # less the leakage, both measured separately
    starts = period_starts(steps, vdd, STEP_PERIODS)
    start = starts[-1]
    supply = vdd * charge_between(steps, "qvdd", start, start + PERIOD)
    time = steps["time"]
    s4_falls = crossings(time, steps["en4"], 0.5 * vdd, rising=False)
    s4_falls = s4_falls[(s4_falls > start) & (s4_falls < start + PERIOD)]
    s4_rises = crossings(time, steps["en4"], 0.5 * vdd, rising=True)
    s4_rises = s4_rises[(s4_rises > s4_falls[0]) & (s4_rises < start + PERIOD)]
    top_charge = charge_between(steps, "qload", s4_falls[0], s4_rises[0])

    preset_time = preset["time"]
    pre_end = crossings(preset_time, preset["pre"], 0.5 * vdd, rising=False)
    if len(pre_end) != 1:
        raise MeasureError("the precharge pulse has no single end")
    levels = [value_at(preset_time, preset[f"t{k}"], pre_end[0] + STEP) for k in (1, 2, 3)]
    leak_start = pre_end[0] + 1e-6
    leak_stop = preset_time[-1]
    leakage = charge_between(preset, "qvdd", leak_start, leak_stop) / (leak_stop - leak_start)
    drive = supply - vdd * top_charge - vdd * leakage * PERIOD
    if drive <= 0.0:
        raise MeasureError(f"drive energy reads {drive * 1e12:.3f} pJ")

    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
        "vdd": vdd, "step_time": STEP, "dead_time": dead_time, "cl": cl, "cpc": cpc,
        "tanks": tanks, "r_up": r_up, "r_down": r_down, "driver_energy": drive,
        "leakage_current": leakage, "preset": levels,
    }


def tank_error_pct(tanks, cap_corner):
    """Largest distance of a tank from TANK_F at the kit's cap corner, in percent."""
    if cap_corner not in CAP_FACTORS:
        raise MeasureError(f"cap corner {cap_corner!r} is none of {', '.join(CAP_FACTORS)}")
    if len(tanks) != 3 or not all(np.isfinite(value) and value > 0.0 for value in tanks):
        raise MeasureError(f"three positive tank capacitances are needed, not {tanks}")
    nominal = TANK_F * CAP_FACTORS[cap_corner]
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


def transistor_energy(vectors, vdd):
    starts = period_starts(vectors, vdd, CHECK_PERIODS)
    return [vdd * charge_between(vectors, "qvdd", start, start + PERIOD) for start in starts]


# COMMAND LINE

def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "model"):
        print("usage: python3 -m pclk.model_bench blocks|model", file=sys.stderr)
        return 2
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
        mapping = block_parameters(folder, root, header, netlist, vdd)
        with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
            json.dump(mapping, handle, indent=2)
        result = model.simulate(model.Parameters.from_mapping(mapping))
        tank_error = tank_error_pct(mapping["tanks"], os.environ.get("SIGNOFF_CAP", ""))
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
    for name, ohms in zip(("s2_up", "s3_up", "s4_up", "s5"), mapping["r_up"]):
        figures[f"ron_{name}_ohm"] = ohms
    for name, ohms in zip(("s4_down", "s3_down", "s2_down", "s1"), mapping["r_down"]):
        figures[f"ron_{name}_ohm"] = ohms
    figures.update(result.figures())

    if argv[1] == "model":
        try:
            text = check_deck(root, header, netlist, result.tanks)
            vectors = read_raw_after(run_deck, folder, "check", text)
            energies = transistor_energy(vectors, vdd)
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
