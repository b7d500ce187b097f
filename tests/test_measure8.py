import os
import subprocess
import sys

import pytest

from pclk import measure
from synthetic import LOAD, VDD, Record, write_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EIGHT = measure.EIGHT_STEP
LENGTH = 800e-9


def figures(**settings):
    return measure.cycle_figures(Record(variant=EIGHT, **settings).vectors(), VDD, EIGHT)


# ENERGY AND PERIOD

def test_energy_figures_have_known_answers():
    energy = lambda n: 3.6e-12 * (1.0 + 0.1 * 0.8 ** n)
    result = figures(energy=energy)
    steady = energy(30)
    assert result["energy_pct"] == pytest.approx(100 * steady / (LOAD * VDD ** 2), rel=2e-3)
    assert result["power_uw"] == pytest.approx(1e6 * steady / LENGTH, rel=2e-3)
    assert result["startup_err_pct"] == pytest.approx(100 * (energy(5) - steady) / steady, rel=1e-2)
    assert result["wake_err_pct"] == pytest.approx(100 * abs(energy(31) - steady) / steady, rel=2e-2)


def test_the_four_step_reader_fails_on_an_eight_step_record():
    vectors = Record(variant=EIGHT).vectors()
    with pytest.raises(measure.MeasureError):
        measure.cycle_figures(vectors, VDD)


# PLATEAUS AND SETTLING

@pytest.mark.parametrize("where, error", [(0, 0.03), (13, -0.045), (6, 0.02), (7, -0.01)])
def test_plateau_reads_against_eighths(where, error):
    plateau = [0.0] * 14
    plateau[where] = error
    plateau[13 - where] = 0.5 * error
    assert figures(plateau=plateau)["plateau_err_vdd"] == pytest.approx(abs(error), abs=1e-6)


# Tanks moved to k/8, where the record's plateaus sit, so that a plateau error is all that is left.
AT_EIGHTHS = [k / 8 - level for k, level in enumerate(EIGHT.presets, 1)]


def test_settling_has_a_known_answer():
    # An up step to T3 that stops 0.002 VDD short has left 0.002 of its 0.125 VDD span.
    plateau = [0.0] * 14
    plateau[2] = -0.002
    result = figures(plateau=plateau, presets=AT_EIGHTHS)
    assert result["settle_up_t3"] == pytest.approx(1 - 0.002 / 0.125, rel=1e-6)
    assert result["settle_down_t3"] == pytest.approx(1.0, abs=1e-9)
    assert result["settle_min"] == pytest.approx(result["settle_up_t3"], abs=1e-9)


@pytest.mark.parametrize("first, second", [(1, 12), (12, 1)])
def test_settling_worst_in_both_orders(first, second):
    # Short of the tank on either ramp: below it going up, above it going down.
    short = lambda index, size: -size if index < 7 else size
    plateau = [0.0] * 14
    plateau[first] = short(first, 0.004)
    plateau[second] = short(second, 0.001)
    result = figures(plateau=plateau, presets=AT_EIGHTHS)
    worst = min(result[name] for name in result if name.startswith("settle_") and "min" not in name)
    assert result["settle_min"] == pytest.approx(worst, abs=1e-12)
    assert result["settle_min"] == pytest.approx(1 - 0.004 / 0.125, rel=1e-6)


# PRESET AND RETENTION

def test_presets_read_against_the_steady_levels():
    presets = [0.0, 0.0, 0.003, 0.0, 0.0, -0.001, 0.0]
    result = figures(presets=presets)
    assert result["tank3_err_vdd"] == pytest.approx(0.003, abs=1e-9)
    assert result["tank6_err_vdd"] == pytest.approx(0.001, abs=1e-9)
    assert result["tank1_err_vdd"] == pytest.approx(0.0, abs=1e-9)


def test_retention_of_seven_tanks():
    drift = [0.0, 0.0, 0.0, -0.002, 0.0, 0.0, 0.0005]
    result = figures(drift=drift)
    assert result["t4_retention_us"] == pytest.approx(5.0, rel=1e-4)
    assert result["t7_retention_us"] == pytest.approx(20.0, rel=1e-4)
    assert result["t1_retention_lower_bound"] == 1


def test_pattern_counts_a_wrong_output():
    assert figures()["errors"] == 0
    assert figures(wrong_period=10)["errors"] == 1
    assert figures(wrong_period=6)["errors"] == 0


@pytest.mark.parametrize("name", ["t7", "en9", "en5"])
def test_missing_signal_fails(name):
    vectors = Record(variant=EIGHT).vectors()
    del vectors[name]
    with pytest.raises(measure.MeasureError, match=name):
        measure.cycle_figures(vectors, VDD, EIGHT)


# COMMAND LINE

def test_command_prints_the_settling(tmp_path):
    energy = lambda n: 3.6e-12 * (1.0 + 0.1 * 0.6 ** n)
    write_raw(tmp_path / "cycle.raw", Record(variant=EIGHT, energy=energy).vectors())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", PYTHONPATH=ROOT)
    done = subprocess.run([sys.executable, "-m", "pclk.measure", "cycle8"], env=env,
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    for name in ("energy_pct", "plateau_err_vdd", "settle_min", "settle_up_t1", "settle_down_t7",
                 "t7_retention_us", "startup_err_pct", "wake_err_pct", "high_min_vdd"):
        assert name in names


def test_remaining_error_fits_from_the_third_period():
    # a start-up decay at 0.86 a period under a small scatter of alternating sign
    sequence = [4.0 * (1.0 + 0.003 * 0.86 ** n) + 2e-5 * (-1) ** n for n in range(30)]
    left = measure.remaining_error(sequence, EIGHT.fit_periods)
    assert left == pytest.approx(4.0 * 0.003 * 0.86 ** 29, rel=0.3)
