import numpy as np
import pytest

from pclk import measure
from synthetic import EDGE, VDD, pulses

PERIOD = 400e-9
STEP = PERIOD / 16
FIRST = 125e-9              # first fall of en1, the start of c = 0
CURRENT = 1e-3              # drawn from vdd while S5 is closed

# Plateau ends as (step, phase): S2, S3 and S4, each at the end of evaluate and of recover
ENDS = [(1, "up"), (1, "down"), (2, "up"), (2, "down"), (3, "up"), (3, "down")]


def core_record(final, amplitude=None, ratio=0.7, periods=measure.CORE_PERIODS):
    """A core bench record whose plateau end i in period n is k/4 + final[i] + amplitude[i] * ratio**n.

    pc moves to a step's level 5 ns after its switch closes, so a reading at the closing edge
    sees the level of the step before."""
    amplitude = amplitude if amplitude is not None else [0.0] * 6
    time = np.arange(0.0, FIRST + periods * PERIOD - 25e-9, 0.25e-9)
    en = {k: np.zeros_like(time) for k in range(1, 6)}
    pc = np.zeros_like(time)
    ivdd = np.zeros_like(time)
    en[1] += pulses(time, [(-PERIOD, FIRST)])
    for n in range(periods):
        start = FIRST + n * PERIOD
        offset = [final[i] + amplitude[i] * ratio ** n for i in range(6)]
        steps = [(2, 0, 0.25 + offset[0]), (3, 1, 0.50 + offset[2]), (4, 2, 0.75 + offset[4]),
                 (5, 3, 1.0), (4, 8, 0.75 + offset[5]), (3, 9, 0.50 + offset[3]),
                 (2, 10, 0.25 + offset[1]), (1, 11, 0.0)]
        for index, (switch, count, level) in enumerate(steps):
            close = start + count * STEP
            length = (5 if switch in (1, 5) else 1) * STEP
            en[switch] += pulses(time, [(close, close + length)])
            previous = steps[index - 1][2] if index else 0.0
            ramp = np.clip((time - close) / 5e-9, 0.0, 1.0)
            inside = (time >= close) & (time < close + length)
            pc[inside] = VDD * (previous + (level - previous) * ramp[inside])
        hold = (time >= start + 3 * STEP) & (time < start + 8 * STEP)
        ivdd[hold] = -CURRENT
    vectors = {"time": time, "vdd": np.full_like(time, VDD), "ivdd": ivdd, "pc": pc}
    vectors.update({f"en{k}": en[k] for k in range(1, 6)})
    return vectors


FINAL = [-0.017, 0.054, -0.033, 0.037, -0.056, 0.015]


def test_plateau_is_the_worst_end_of_the_last_period():
    figures = measure.core_figures(core_record(FINAL), VDD)
    assert figures["plateau_err_vdd"] == pytest.approx(0.056, abs=1e-6)


@pytest.mark.parametrize("worst", [1, 4])
def test_plateau_picks_the_worst_in_either_place(worst):
    final = [0.01] * 6
    final[worst] = -0.058
    final[5 - worst] = 0.057
    assert measure.core_figures(core_record(final), VDD)["plateau_err_vdd"] == pytest.approx(0.058, abs=1e-6)


def test_plateau_is_read_as_the_switch_opens():
    # Read at the closing edge, every end would be the level of the step before.
    final = [0.0, 0.0, 0.0, 0.0, 0.0, 0.03]
    assert measure.core_figures(core_record(final), VDD)["plateau_err_vdd"] == pytest.approx(0.03, abs=1e-6)


def test_remaining_drift_of_a_decaying_end():
    amplitude = [0.0, 0.0, 0.0, 0.0, 0.004, 0.0]
    figures = measure.core_figures(core_record(FINAL, amplitude, ratio=0.7), VDD)
    expected = 0.004 * 0.7 ** (measure.CORE_PERIODS - 1)
    assert figures["plateau_rem_vdd"] == pytest.approx(expected, rel=0.05)
    assert figures["plateau_err_vdd"] == pytest.approx(0.056 - expected, abs=1e-6)


def test_slow_drift_reads_as_a_failed_row_and_not_an_error():
    amplitude = [0.0, 0.0, 0.0, 0.05, 0.0, 0.0]
    figures = measure.core_figures(core_record(FINAL, amplitude, ratio=0.99), VDD)
    assert figures["plateau_rem_vdd"] > 0.002       # ten times the row's limit


def test_energy_of_a_period():
    figures = measure.core_figures(core_record(FINAL), VDD)
    assert figures["energy_pj"] == pytest.approx(1e12 * VDD * CURRENT * 5 * STEP, rel=1e-3)


def test_missing_signal_fails():
    vectors = core_record(FINAL)
    del vectors["en3"]
    with pytest.raises(measure.MeasureError, match="lacks en3"):
        measure.core_figures(vectors, VDD)


def test_short_record_fails():
    with pytest.raises(measure.MeasureError, match="periods found"):
        measure.core_figures(core_record(FINAL, periods=measure.CORE_PERIODS - 3), VDD)
