import numpy as np
import pytest

from pclk import model_bench
from pclk.measure import MeasureError

VDD = 1.2
DESIGN = model_bench.EIGHT_STEP
STEP = model_bench.STEP
RESOLUTION = 0.1e-9
SLOPES = [1e3 * k * (-1) ** k for k in range(1, 8)]    # V/s while open, unequal and of both signs


def enable(time, windows):
    out = np.zeros_like(time)
    for start, stop in windows:
        out[(time >= start) & (time < stop)] = VDD
    return out


def drift_record(periods=model_bench.STEP_PERIODS):
    stop = DESIGN.first_start + periods * DESIGN.period + 5e-9
    time = np.arange(0.0, stop, RESOLUTION)
    starts = [DESIGN.first_start + p * DESIGN.period for p in range(periods + 1)]
    vectors = {"time": time}
    vectors["en1"] = enable(time, [(s - 9 * STEP, s) for s in starts])
    for k in DESIGN.tanks:
        windows = []
        for s in starts:
            windows += [(s + (k - 1) * STEP, s + k * STEP), (s + (23 - k) * STEP, s + (24 - k) * STEP)]
        vectors[f"en{k + 1}"] = enable(time, windows)
        # the tank moves only while its enable is low
        open_ = vectors[f"en{k + 1}"] < 0.5 * VDD
        moved = np.concatenate(([0.0], np.cumsum(open_[1:] * np.diff(time)))) * SLOPES[k - 1]
        vectors[f"t{k}"] = 0.5 + moved
    return vectors


def test_open_drift_has_a_known_answer():
    # two open spans a period, 30 steps in all, each read from 2 ns after its enable falls
    drift = model_bench.open_drift(drift_record(), VDD, DESIGN)
    for k, value in enumerate(drift, 1):
        assert value == pytest.approx(SLOPES[k - 1] * (30 * STEP - 2 * model_bench.OPEN_GUARD),
                                      rel=2e-3)


def test_open_drift_needs_two_whole_spans():
    vectors = drift_record()
    keep = vectors["time"] < DESIGN.first_start + 0.5 * DESIGN.period
    with pytest.raises(MeasureError):
        model_bench.open_drift({name: value[keep] for name, value in vectors.items()}, VDD, DESIGN)


def test_seven_tanks_against_their_own_nominal():
    tanks = [14.1e-12] * 6 + [14.1e-12 * 1.02]
    assert model_bench.tank_error_pct(tanks, "typ", DESIGN.tank_f, 7) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="7 positive"):
        model_bench.tank_error_pct(tanks[:3], "typ", DESIGN.tank_f, 7)


def test_eight_step_decks_name_every_tank_and_enable():
    deck = model_bench.steps_deck("/root", "header", "netlist", DESIGN)
    assert "pclk8_power" in deck and "pclk8_enables" in deck
    for k in range(1, 8):
        assert f"v(t{k})={{{DESIGN.ideal[k - 1]}*vdd}}" in deck
    assert "en9" in deck and "g9b" in deck
    capacitance = model_bench.capacitance_deck("/root", "header", "netlist", DESIGN)
    assert capacitance.count("ac lin 1 1meg 1meg") == 8
    assert 'echo "tank7_f = $&tank7_f"' in capacitance
