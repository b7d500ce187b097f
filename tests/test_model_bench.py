import math

import numpy as np
import pytest

from pclk import model_bench
from pclk.measure import MeasureError

VDD = 1.2
STEP = model_bench.STEP
DEAD = 1.0e-9
RESOLUTION = 0.05e-9

# Time constants of the synthetic steps, each one different so that a swapped step or direction
# shows: S2, S3, S4 and S5 on the way up, then S4, S3, S2 and S1 on the way down.
TAU_UP = [2.0e-9, 5.0e-9, 3.0e-9, 4.0e-9]
TAU_DOWN = [2.5e-9, 6.0e-9, 3.5e-9, 4.5e-9]
TANKS = [0.3 * VDD, 0.54 * VDD, 0.77 * VDD]


# SYNTHETIC STEPS RECORD

def schedule():
    """(enable, gate, gate rises, target, tau, start count, counts) for each step of a period."""
    up = [("en2", "g2", True, TANKS[0], TAU_UP[0], 0, 1), ("en3", "g3", True, TANKS[1], TAU_UP[1], 1, 1),
          ("en4", "g4b", False, TANKS[2], TAU_UP[2], 2, 1), ("en5", "g5b", False, VDD, TAU_UP[3], 3, 5)]
    down = [("en4", "g4b", False, TANKS[2], TAU_DOWN[0], 8, 1), ("en3", "g3", True, TANKS[1], TAU_DOWN[1], 9, 1),
            ("en2", "g2", True, TANKS[0], TAU_DOWN[2], 10, 1), ("en1", "g1", True, 0.0, TAU_DOWN[3], 11, 5)]
    return up + down


def steps_record(periods=model_bench.STEP_PERIODS, drop=None):
    stop = model_bench.FIRST_START + periods * model_bench.PERIOD + 5e-9
    time = np.arange(0.0, stop, RESOLUTION)
    names = ["en1", "en2", "en3", "en4", "en5", "g1", "g2", "g3", "g4b", "g5b"]
    vectors = {name: np.zeros_like(time) for name in names}
    vectors["g4b"][:] = VDD
    vectors["g5b"][:] = VDD
    pc = np.zeros_like(time)

    # before the first period: S1 closed through the wait phase
    vectors["en1"][time < model_bench.FIRST_START] = VDD
    vectors["g1"][time < model_bench.FIRST_START] = VDD

    level = 0.0
    for period in range(periods):
        start = model_bench.FIRST_START + period * model_bench.PERIOD
        for enable, gate, rises, target, tau, first, counts in schedule():
            begin = start + first * STEP
            end = begin + counts * STEP
            closed = (time >= begin) & (time < end)
            vectors[enable][closed] = VDD
            on = (time >= begin + DEAD) & (time < end)
            vectors[gate][on] = VDD if rises else 0.0
            floating = (time >= begin) & (time < begin + DEAD)
            pc[floating] = level
            pc[on] = target + (level - target) * np.exp(-(time[on] - begin - DEAD) / tau)
            level = target + (level - target) * math.exp(-(end - begin - DEAD) / tau)
    pc[time >= model_bench.FIRST_START + periods * model_bench.PERIOD] = level
    vectors["pc"] = pc
    for index, value in enumerate(TANKS):
        vectors[f"t{index + 1}"] = np.full_like(time, value)
    vectors["time"] = time
    if drop:
        del vectors[drop]
    return vectors


# STEP PARAMETERS

def test_steps_give_dead_time_and_each_settling_ratio():
    dead, ratios_up, ratios_down = model_bench.step_parameters(steps_record(), VDD)
    conduction = STEP - DEAD
    assert dead == pytest.approx(DEAD, abs=2 * RESOLUTION)
    for ratio, tau in zip(ratios_up, TAU_UP):
        assert ratio == pytest.approx(math.exp(-conduction / tau), rel=0.05)
    for ratio, tau in zip(ratios_down, TAU_DOWN):
        assert ratio == pytest.approx(math.exp(-conduction / tau), rel=0.05)


def test_up_and_down_steps_are_not_swapped():
    _, ratios_up, ratios_down = model_bench.step_parameters(steps_record(), VDD)
    # S3 is faster up than down, S4 slower
    assert ratios_up[1] < ratios_down[1]
    assert ratios_up[2] > ratios_down[0]


def test_a_record_without_a_gate_fails():
    with pytest.raises(MeasureError, match="g3"):
        model_bench.step_parameters(steps_record(drop="g3"), VDD)


def test_a_record_one_period_short_fails():
    with pytest.raises(MeasureError, match="periods found"):
        model_bench.step_parameters(steps_record(periods=2), VDD)


# FIT OF THE TRANSISTOR PERIODS

@pytest.mark.parametrize("amplitude", [0.3, -0.3])
def test_fit_finds_the_limit_from_either_side(amplitude):
    values = [5.0 + amplitude * 0.6 ** k for k in range(10)]
    limit, remaining = model_bench.fitted_limit(values)
    assert limit == pytest.approx(5.0, rel=1e-6)
    assert remaining == pytest.approx(abs(amplitude) * 0.6 ** 9 / 5.0, rel=1e-3)


def test_fit_of_a_slow_sequence_reports_a_large_remainder():
    values = [5.0 + 0.5 * 0.9 ** k for k in range(10)]
    limit, remaining = model_bench.fitted_limit(values)
    assert limit == pytest.approx(5.0, rel=1e-6)
    assert remaining > 0.03


def test_fit_needs_five_periods():
    with pytest.raises(MeasureError):
        model_bench.fitted_limit([1.0, 1.1, 1.2, 1.3])


# NGSPICE OUTPUT

def test_echoed_figure_is_read():
    assert model_bench.echoed("x\npc_total_f = 1.0e-11\n", "pc_total_f") == pytest.approx(1e-11)


@pytest.mark.parametrize("output", ["nothing here\n", "pc_total_f = nan-ish\n"])
def test_missing_or_garbled_echo_fails(output):
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed(output, "pc_total_f")
