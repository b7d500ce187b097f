import json
import math
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from pclk import model, sweep
from pclk.model import ModelError, Parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
VDD = 1.2
LOAD = 10e-12
UNIT = LOAD * VDD ** 2


def ideal(steps=4, tank=3.3 * LOAD, cpc=0.0, step_time=25e-9, dead_time=0.5e-9):
    return Parameters(vdd=VDD, step_time=step_time, dead_time=dead_time, cl=LOAD, cpc=cpc,
                      tanks=[tank] * (steps - 1), r_up=[0.0] * steps, r_down=[0.0] * steps,
                      driver_energy=0.0, leakage_current=0.0,
                      preset=[k * VDD / steps for k in range(1, steps)])


def settled(params, tanks):
    """The same charger with every tank switch settling the given fractions and ideal rails."""
    fractions = list(tanks) + [1.0]
    return model.with_settling(params, fractions, fractions[-2::-1] + [1.0])


def mapping(path=os.path.join(CASES, "tt.json")):
    with open(path) as handle:
        return json.load(handle)


# SCHEDULE

def test_four_step_schedule():
    params = ideal()
    closings = [(step.count, step.level, step.ramp, step.closed) for step in model.schedule(params)]
    assert closings == [(0, 1, "up", 1), (1, 2, "up", 1), (2, 3, "up", 1), (3, 4, "up", 5),
                        (8, 3, "down", 1), (9, 2, "down", 1), (10, 1, "down", 1), (11, 0, "down", 5)]
    assert params.period == pytest.approx(400e-9)

    named = replace(params, r_up=(1.0, 2.0, 3.0, 4.0), r_down=(5.0, 6.0, 7.0, 8.0))
    resistances = [(step.level, step.resistance) for step in model.schedule(named)]
    assert resistances == [(1, 1.0), (2, 2.0), (3, 3.0), (4, 4.0),
                           (3, 5.0), (2, 6.0), (1, 7.0), (0, 8.0)]
    assert model.conduction_time(params, 1) == pytest.approx(24.5e-9)
    assert model.conduction_time(params, 5) == pytest.approx(124.5e-9)


@pytest.mark.parametrize("steps", range(2, 9))
def test_schedule_fills_the_period(steps):
    schedule = model.schedule(ideal(steps))
    covered = []
    for step in schedule:
        covered += [(step.count + offset) % (4 * steps) for offset in range(step.closed)]
    assert sorted(covered) == list(range(4 * steps))
    assert [step.level for step in schedule] == list(range(1, steps + 1)) + list(range(steps - 1, -1, -1))


# KNOWN ANSWERS

@pytest.mark.parametrize("steps", range(2, 9))
def test_infinite_tanks_give_one_nth(steps):
    # Tanks this large drift by about 1e-8 VDD a period, far too slowly to settle by tolerance,
    # and they start at their levels, so a fixed count of periods is taken.
    result = model.simulate(ideal(steps, tank=1e8 * LOAD), periods=10)
    per_transition = result.recursion / 2
    assert per_transition == pytest.approx(UNIT / (2 * steps), rel=1e-6)
    assert result.figures()["energy_pct"] == pytest.approx(100.0 / steps, rel=1e-6)
    assert result.figures()["plateau_err_vdd"] == pytest.approx(0.0, abs=1e-6)


def test_parasitic_on_pc_is_charged_but_not_normalised():
    result = model.simulate(ideal(4, tank=1e8 * LOAD, cpc=0.03 * LOAD), periods=10)
    assert result.figures()["energy_pct"] == pytest.approx(1.03 * 25.0, rel=1e-6)


def test_ideal_switches_at_ratio_9_9():
    result = model.simulate(ideal())
    figures = result.figures()
    assert figures["energy_pct"] == pytest.approx(30.28, abs=0.01)
    assert figures["plateau_err_vdd"] == pytest.approx(0.0528, abs=5e-5)
    assert [level / VDD for level in result.tanks] == pytest.approx([0.3028, 0.5352, 0.7676],
                                                                    abs=5e-5)

    # Hand check: pc steps by 0.232 VDD between plateaus and 0.303 VDD at each rail
    levels = [0.0] + [end + k / 4 for k, end in zip((1, 2, 3), result.ends[:3])] + [1.0]
    assert np.diff(levels) == pytest.approx([0.2324, 0.2324, 0.2324, 0.3028], abs=5e-5)

    # Worst ends at the top of the up ramp, low, and the bottom of the down ramp, high
    assert result.ends[2] == pytest.approx(-0.0528, abs=5e-5)
    assert result.ends[5] == pytest.approx(+0.0528, abs=5e-5)


def test_rail_step_time_constant():
    # One infinite tank at VDD/2 and ideal tank steps, so pc enters each rail step VDD/2 away.
    # tau = R (CL + Cpc) equal to the rail's conduction time leaves exp(-1) of it.
    params = ideal(2, tank=1e8 * LOAD, cpc=0.05 * LOAD)
    time = model.conduction_time(params, 3)
    resistance = time / params.pc_capacitance
    params = replace(params, r_up=(0.0, resistance), r_down=(0.0, 0.0))
    result = model.simulate(params, periods=10)
    expected = 100.0 * 1.05 * 0.5 * (1.0 - math.exp(-1.0))
    assert result.figures()["energy_pct"] == pytest.approx(expected, rel=1e-6)


def test_tank_step_time_constant():
    # CL and a tank of CL in series make 5 pF, so 1 kohm for 24.5 ns leaves exp(-4.9)
    params = replace(ideal(2, tank=LOAD), r_up=(1000.0, 0.0))
    steps = model.schedule(params)
    _, _, _, ends = model.run_period(params, steps, 0.0, [0.6])
    pc = 0.3 - 0.3 * math.exp(-4.9)
    assert ends[0] == pytest.approx(pc / VDD - 0.5, abs=1e-12)

    # the charge on pc and the tank is kept through the step
    after, tank = model.share(0.0, 0.6, LOAD, LOAD, math.exp(-4.9))
    assert after == pytest.approx(pc, abs=1e-12)
    assert LOAD * after + LOAD * tank == pytest.approx(LOAD * 0.6, rel=1e-12)


def test_settling_fraction_round_trip():
    params = settled(ideal(), [0.999, 0.985, 0.999])
    for step in model.schedule(params):
        fraction = 1.0 if step.level in (0, 4) else (0.985 if step.level == 2 else 0.999)
        assert 1.0 - step.left == pytest.approx(fraction, abs=1e-12)
    assert params.r_up[1] == pytest.approx(
        24.5e-9 / (-math.log(0.015) * LOAD * 3.3 * LOAD / (4.3 * LOAD)))


@pytest.mark.parametrize("fraction", [0.0, 1.5, -0.1])
def test_settling_fraction_out_of_range_fails(fraction):
    with pytest.raises(ModelError, match="settling fraction"):
        model.settling_resistance(fraction, 24.5e-9, 1e-12)


# INCOMPLETE SETTLING
# The figures of the design review hold when every tank step, up and down, settles the stated
# fraction and the rails settle fully. Settling the rails to 98.5% as well gives 0.0610 at
# uniform settling, so the review's "every step" means every tank step.

def test_uniform_settling():
    figures = model.simulate(settled(ideal(), [0.985] * 3)).figures()
    assert figures["plateau_err_vdd"] == pytest.approx(0.0592, abs=5e-5)


def test_uniform_settling_with_rails_reads_otherwise():
    params = model.with_settling(ideal(), [0.985] * 4, [0.985] * 4)
    figures = model.simulate(params).figures()
    assert figures["plateau_err_vdd"] == pytest.approx(0.0610, abs=5e-5)


def test_settling_of_the_budget():
    figures = model.simulate(settled(ideal(), [0.999, 0.985, 0.999])).figures()
    assert figures["plateau_err_vdd"] == pytest.approx(0.0552, abs=5e-5)


@pytest.mark.parametrize("fractions, plateau", [([0.985] * 3, 0.0607),
                                                ([0.999, 0.985, 0.999], 0.0567)])
def test_settling_with_three_percent_on_pc(fractions, plateau):
    params = settled(ideal(cpc=0.03 * LOAD), fractions)
    assert model.simulate(params).figures()["plateau_err_vdd"] == pytest.approx(plateau, abs=5e-5)


# START-UP
# The architecture's 7.0% and 4.4% are what the recursion gives for the settling of its plateau
# budget with 3% of CL on pc. Ideal switches give 7.26% and 4.48%.

def test_startup_with_ideal_switches():
    result = model.simulate(ideal())
    errors = result.startup_errors()
    assert errors[0] == pytest.approx(7.26, abs=0.01)
    assert errors[4] == pytest.approx(4.48, abs=0.01)
    assert all(later < earlier for earlier, later in zip(errors[:10], errors[1:11]))
    figures = result.figures()
    assert figures["wake_err_pct"] == pytest.approx(7.26, abs=0.01)
    assert figures["startup_err_pct"] == pytest.approx(4.48, abs=0.01)


def test_startup_of_the_architecture():
    result = model.simulate(settled(ideal(cpc=0.03 * LOAD), [0.999, 0.985, 0.999]))
    figures = result.figures()
    assert figures["wake_err_pct"] == pytest.approx(7.0, abs=0.05)
    assert figures["startup_err_pct"] == pytest.approx(4.4, abs=0.05)


def test_startup_error_is_signed_against_steady_state():
    # Tanks preset above their steady levels draw less than steady state at first
    params = replace(ideal(), preset=(0.34 * VDD, 0.57 * VDD, 0.80 * VDD))
    result = model.simulate(params)
    assert result.startup_errors()[0] < 0.0
    assert result.figures()["wake_err_pct"] == pytest.approx(-result.startup_errors()[0])


# BUDGET LINES

def test_drive_and_leakage_lines():
    params = replace(ideal(), driver_energy=1.2e-12, leakage_current=1e-6)
    figures = model.simulate(params).figures()
    assert figures["drive_pct"] == pytest.approx(100 * 1.2e-12 / UNIT)
    assert figures["leakage_pct"] == pytest.approx(100 * VDD * 1e-6 * 400e-9 / UNIT)
    assert figures["recursion_pct"] == pytest.approx(30.28, abs=0.01)
    assert figures["energy_pct"] == pytest.approx(
        figures["recursion_pct"] + figures["drive_pct"] + figures["leakage_pct"])
    assert figures["energy_pj"] == pytest.approx(figures["energy_pct"] * UNIT * 1e10)


def test_energy_scales_with_the_corner():
    # CL and VDD both enter CL·VDD², so the percentage stays and the joules follow
    params = replace(ideal(), vdd=1.08, cl=11e-12, tanks=(36.3e-12,) * 3,
                     preset=tuple(k * 0.27 for k in (1, 2, 3)))
    figures = model.simulate(params).figures()
    assert figures["energy_pct"] == pytest.approx(30.28, abs=0.01)
    assert figures["energy_pj"] == pytest.approx(0.3028 * 11 * 1.08 ** 2, rel=2e-4)


# WORST PLATEAU END

@pytest.mark.parametrize("ends, expected", [
    ([-0.03, -0.01, 0.0, 0.01, 0.02, 0.025], 0.03),
    ([0.01, 0.02, 0.025, -0.01, 0.0, -0.04], 0.04),
    ([0.0, 0.0, 0.045, 0.0, -0.02, 0.0], 0.045),
    ([0.0, -0.01, 0.0, 0.05, 0.0, 0.01], 0.05),
])
def test_worst_in_both_orders(ends, expected):
    assert model.worst(ends) == pytest.approx(expected)


def test_worst_on_the_up_ramp():
    # A slow top rail leaves pc short of VDD, so the down ramp starts low and every tank sinks
    params = replace(ideal(), r_up=(0.0, 0.0, 0.0, 5000.0))
    result = model.simulate(params)
    assert result.figures()["plateau_err_vdd"] == pytest.approx(-result.ends[2])
    assert abs(result.ends[2]) > 1.2 * max(abs(end) for end in result.ends[3:])


def test_worst_on_the_down_ramp():
    # A slow bottom rail leaves pc above ground, so every tank rises
    params = replace(ideal(), r_down=(0.0, 0.0, 0.0, 5000.0))
    result = model.simulate(params)
    assert result.figures()["plateau_err_vdd"] == pytest.approx(result.ends[5])
    assert abs(result.ends[5]) > 1.2 * max(abs(end) for end in result.ends[:3])


def test_no_plateau_ends_fail():
    with pytest.raises(ModelError):
        model.worst([])


# STEADY STATE

def test_iteration_reaches_the_fixed_point():
    # The period is an affine map of (pc, tanks), so its fixed point can be solved for directly
    params = model.load_parameters(os.path.join(CASES, "ss_cold.json"))
    steps = model.schedule(params)

    def period(state):
        pc, tanks, _, _ = model.run_period(params, steps, state[0], list(state[1:]))
        return np.array([pc] + tanks)

    offset = period(np.zeros(4))
    matrix = np.column_stack([period(unit) - offset for unit in np.eye(4)])
    fixed = np.linalg.solve(np.eye(4) - matrix, offset)
    result = model.simulate(params)
    assert np.array(result.tanks) == pytest.approx(fixed[1:], abs=1e-8)
    assert result.periods < 1000


def test_no_steady_state_within_the_limit_fails():
    params = replace(ideal(tank=1e3 * LOAD), preset=(0.1, 0.2, 0.3))
    with pytest.raises(ModelError, match="no steady state after 50 periods"):
        model.simulate(params, limit=50)


def test_too_few_fixed_periods_fail():
    with pytest.raises(ModelError, match="at least 5 periods"):
        model.simulate(ideal(), periods=3)


# PARAMETERS

FIELDS = ["vdd", "step_time", "dead_time", "cl", "cpc", "tanks", "r_up", "r_down",
          "driver_energy", "leakage_current", "preset"]


@pytest.mark.parametrize("name", FIELDS)
def test_missing_parameter_fails(name):
    values = mapping()
    del values[name]
    with pytest.raises(ModelError, match=f"missing parameter {name}"):
        Parameters.from_mapping(values)


@pytest.mark.parametrize("name, value, message", [
    ("tanks", [33e-12, 33e-12], "tanks"),
    ("preset", [0.3, 0.6], "preset"),
    ("r_up", [250.0, 640.0, 250.0], "r_up"),
    ("r_down", [250.0, -640.0, 250.0, 150.0], r"r_down\[1\]"),
    ("r_up", [250.0, float("nan"), 250.0, 150.0], r"r_up\[1\] is not finite"),
    ("vdd", float("nan"), "vdd is not finite"),
    ("cl", "10p", "cl must be a number"),
    ("cl", True, "cl must be a number"),
    ("cl", 10.0, "cl = 10 is out of range"),
    ("cpc", -1e-13, "cpc"),
    ("tanks", 33e-12, "tanks must be a list"),
    ("tanks", [33e-12, 0.0, 33e-12], r"tanks\[1\]"),
    ("step_time", 25.0, "step_time"),
    ("dead_time", 25e-9, "dead_time"),
    ("preset", [0.3, 0.6, 1.3], r"preset\[2\]"),
    ("leakage_current", float("inf"), "leakage_current"),
    ("driver_energy", None, "driver_energy"),
])
def test_garbled_parameter_fails(name, value, message):
    values = mapping()
    values[name] = value
    with pytest.raises(ModelError, match=message):
        Parameters.from_mapping(values)


def test_wrong_count_names_the_odd_list():
    values = mapping()
    values["tanks"] = [33e-12] * 4
    with pytest.raises(ModelError, match="^tanks: wrong number of values for 4 steps"):
        Parameters.from_mapping(values)


def test_unknown_parameter_fails():
    values = mapping()
    values["r_upp"] = values["r_up"]
    with pytest.raises(ModelError, match="unknown parameter r_upp"):
        Parameters.from_mapping(values)


def test_bad_files_fail(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.load_parameters(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text('{"vdd": 1.2, "cl": ')
    with pytest.raises(ModelError, match="not valid JSON"):
        model.load_parameters(tmp_path / "cut.json")
    (tmp_path / "list.json").write_text("[1.2, 25e-9]")
    with pytest.raises(ModelError, match="mapping"):
        model.load_parameters(tmp_path / "list.json")


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_case_files_load(corner):
    params = model.load_parameters(os.path.join(CASES, f"{corner}.json"))
    assert params.steps == 4
    assert sum(params.tanks) / params.cl == pytest.approx(9.9)


# COMMAND LINE

def run_model(*arguments):
    return subprocess.run([sys.executable, "-m", "pclk.model", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_prints_the_figures():
    done = run_model(os.path.join(CASES, "tt.json"))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    for name in ["energy_pct", "energy_pj", "plateau_err_vdd", "startup_err_pct", "wake_err_pct",
                 "recursion_pct", "drive_pct", "leakage_pct"]:
        assert math.isfinite(float(printed[name]))
    total = sum(float(printed[name]) for name in ["recursion_pct", "drive_pct", "leakage_pct"])
    assert float(printed["energy_pct"]) == pytest.approx(total, rel=1e-5)


def test_command_line_fails_on_a_bad_file(tmp_path):
    values = mapping()
    values["r_up"] = [250.0, 640.0, "250", 150.0]
    (tmp_path / "bad.json").write_text(json.dumps(values))
    done = run_model(str(tmp_path / "bad.json"))
    assert done.returncode == 1
    assert "r_up[2] must be a number" in done.stderr
    assert done.stdout == ""
    assert run_model().returncode == 2


# SWEEP

def test_four_steps_keep_the_measured_resistances():
    params = model.load_parameters(os.path.join(CASES, "ss_cold.json"))
    same = sweep.variant(params, 4, sum(params.tanks))
    for field in FIELDS:
        assert getattr(same, field) == pytest.approx(getattr(params, field), rel=1e-12)


def test_tank_resistances_follow_the_level():
    measured = [250.0, 640.0, 300.0]           # at VDD/4, VDD/2, 3·VDD/4
    assert sweep.tank_resistances(measured, 2) == pytest.approx([640.0])
    assert sweep.tank_resistances(measured, 8) == pytest.approx(
        [250.0, 250.0, 445.0, 640.0, 470.0, 300.0, 300.0])


def test_eight_step_variant():
    params = model.load_parameters(os.path.join(CASES, "tt.json"))
    params = replace(params, r_up=(250.0, 640.0, 300.0, 150.0), r_down=(310.0, 650.0, 260.0, 140.0))
    eight = sweep.variant(params, 8, sum(params.tanks))
    assert eight.step_time == pytest.approx(12.5e-9)
    assert eight.dead_time == params.dead_time
    assert eight.tanks == pytest.approx([99e-12 / 7] * 7)
    assert eight.r_up == pytest.approx([250.0, 250.0, 445.0, 640.0, 470.0, 300.0, 300.0, 150.0])
    assert eight.r_down == pytest.approx([310.0, 310.0, 480.0, 650.0, 455.0, 260.0, 260.0, 140.0])
    assert eight.preset == pytest.approx([k * 1.2 / 8 for k in range(1, 8)])
    assert eight.driver_energy == pytest.approx(2 * params.driver_energy)


def test_sweep_matches_the_ideal_limit():
    params = replace(ideal(), tanks=(1e8 * LOAD,) * 3)
    for steps in (2, 5, 8):
        result = model.simulate(sweep.variant(params, steps, 3e8 * LOAD), periods=10)
        assert result.figures()["recursion_pct"] == pytest.approx(100.0 / steps, rel=1e-6)


def test_corner_name(tmp_path):
    values = mapping()
    del values["corner"]
    (tmp_path / "slow.json").write_text(json.dumps(values))
    assert sweep.load_corner(str(tmp_path / "slow.json"))[0] == "slow"
    assert sweep.load_corner(os.path.join(CASES, "ff_hot.json"))[0] == "ff_hot"
    values["corner"] = 3
    (tmp_path / "number.json").write_text(json.dumps(values))
    with pytest.raises(ModelError, match="corner must be a name"):
        sweep.load_corner(str(tmp_path / "number.json"))


def test_sweep_fails_on_a_repeated_corner(tmp_path):
    path = os.path.join(CASES, "tt.json")
    assert sweep.main(["sweep", str(tmp_path), path, path]) == 1
    assert not (tmp_path / "sweep.md").exists()


# CHARGE FROM GATES STEPPED THROUGH THE TANKS

@pytest.mark.parametrize("charge", [(0.0, 0.0, 0.0), (20e-15, 0.0, 0.0), (0.0, 0.0, -60e-15),
                                    (-60e-15, 0.0, 20e-15)])
def test_tank_charge_is_conserved(charge):
    params = replace(ideal(), tank_charge=charge)
    result = model.simulate(params)
    bottom = params.pc_capacitance * (result.ends[-1] + 0.25) * VDD
    assert result.recursion / VDD + sum(charge) == pytest.approx(bottom, rel=1e-6)


def test_tank_charge_moves_its_own_tank():
    base = model.simulate(ideal())
    raised = model.simulate(replace(ideal(), tank_charge=(0.0, 0.0, 60e-15)))
    lowered = model.simulate(replace(ideal(), tank_charge=(0.0, 0.0, -60e-15)))
    assert lowered.tanks[2] < base.tanks[2] < raised.tanks[2]
    assert raised.energy < base.energy < lowered.energy


def test_tank_charge_defaults_to_none():
    values = mapping()
    assert "tank_charge" not in values
    assert Parameters.from_mapping(values).tank_charge == ()


def test_tank_charge_wrong_count_fails():
    with pytest.raises(ModelError, match="^tank_charge: wrong number of values"):
        replace(ideal(), tank_charge=(1e-15, 1e-15))
    with pytest.raises(ModelError, match="out of range"):
        replace(ideal(), tank_charge=(1e-6, 0.0, 0.0))
