import os
import subprocess
import sys

import numpy as np
import pytest

from pclk import measure
from synthetic import LOAD, VDD, Record, write_raw

# A three-point ASCII record as ngspice writes one, and damaged copies of it. They are written
# to a temporary folder by the tests, so that no record is committed.
SMALL_ASCII = """Title: small ASCII record written for the reader test
Date: Tue Dec 22 00:00:00 2026
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tpc\tvoltage
\t2\tivdd\tcurrent
Values:
 0\t0.000000000000000e+00
\t0.000000000000000e+00
\t0.000000000000000e+00
 1\t1.000000000000000e-09
\t6.000000000000000e-01
\t-1.000000000000000e-03
 2\t2.000000000000000e-09
\t1.200000000000000e+00
\t-3.000000000000000e-03
"""
RECORDS = {
    "small_ascii.raw": SMALL_ASCII,
    "wrapped_names.raw": SMALL_ASCII.replace("\tpc\t", "\tv(pc)\t").replace("\tivdd\t", "\ti(ivdd)\t"),
    "garbled_value.raw": SMALL_ASCII.replace("6.000000000000000e-01", "6.0x0000000000000e-01"),
    "short_table.raw": "\n".join(SMALL_ASCII.splitlines()[:17]) + "\n",
    "garbled_header.raw": SMALL_ASCII.replace("Flags: real", "Flags real"),
}


@pytest.fixture
def cases(tmp_path):
    for name, text in RECORDS.items():
        (tmp_path / name).write_text(text)
    return tmp_path
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def figures(record):
    return measure.cycle_figures(record.vectors(), VDD)


# RAW FILE READER

def test_ascii_record_reads_back(cases):
    vectors = measure.read_raw(cases / "small_ascii.raw")
    assert list(vectors) == ["time", "pc", "ivdd"]
    assert vectors["pc"].tolist() == [0.0, 0.6, 1.2]
    assert vectors["ivdd"][2] == pytest.approx(-3e-3)


def test_wrapped_names_are_bare(cases):
    vectors = measure.read_raw(cases / "wrapped_names.raw")
    assert list(vectors) == ["time", "pc", "ivdd"]
    assert vectors["pc"].tolist() == [0.0, 0.6, 1.2]


@pytest.mark.parametrize("name, reason", [("garbled_value.raw", "garbled or short value table"),
                                          ("short_table.raw", "garbled or short value table at point 2"),
                                          ("garbled_header.raw", "garbled header line"),
                                          ("no_such_file.raw", "cannot read")])
def test_bad_record_fails(cases, name, reason):
    # each damaged copy must fail for its own fault, not for a missing file
    with pytest.raises(measure.MeasureError, match=reason):
        measure.read_raw(cases / name)


def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "cycle.raw"
    write_raw(path, {"time": np.arange(4.0), "pc": np.ones(4)})
    data = path.read_bytes()
    path.write_bytes(data[:-8])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_missing_signal_fails():
    vectors = Record().vectors()
    del vectors["wake"]
    with pytest.raises(measure.MeasureError, match="wake"):
        measure.cycle_figures(vectors, VDD)


# WAVEFORM HELPERS

def test_crossings_pick_the_asked_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, value, 0.25, rising=True).tolist() == [0.25]
    assert measure.crossings(time, value, 0.25, rising=False).tolist() == [2.75]


def test_integral_of_a_ramp():
    time = np.linspace(0.0, 1.0, 11)
    assert measure.integral(time, 2.0 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert measure.integral(time, 2.0 * time, 0.5, 1.0) == pytest.approx(0.75)


# REMAINING ERROR

def test_geometric_sequence_limit():
    limit, ratio = 5.0, 0.8
    sequence = [limit + 0.3 * ratio ** n for n in range(30)]
    assert measure.remaining_error(sequence) == pytest.approx(0.3 * ratio ** 29, rel=1e-6)


def test_sequence_not_converged_fails():
    sequence = [5.0 + 0.3 * 0.98 ** n for n in range(30)]
    with pytest.raises(measure.MeasureError, match="converged"):
        measure.remaining_error(sequence)


def test_undamped_alternation_fails():
    with pytest.raises(measure.MeasureError, match="converged"):
        measure.remaining_error([1.0, 1.2, 1.0, 1.2, 1.0, 1.2, 1.0])


def test_scatter_at_the_end_does_not_read_as_divergence():
    # converged at 0.82 a period with 1e-4 of scatter, whose last step is the largest
    scatter = ([1e-4, -1e-4, 0.5e-4, -0.5e-4] * 7)[:26] + [-1e-4, 1e-4, -0.2e-4, 1e-4]
    sequence = [5.0 + 0.3 * 0.82 ** n + scatter[n - 6] for n in range(6, 36)]
    left = measure.remaining_error(sequence)
    assert left == pytest.approx(0.3 * 0.82 ** 35, abs=5e-5)


def test_flat_sequence_has_converged():
    assert measure.remaining_error([5.0] * 30) == 0.0


def test_too_few_periods_fail():
    with pytest.raises(measure.MeasureError, match="five periods"):
        measure.remaining_error([1.0, 1.1, 1.15, 1.17])


def test_geometric_sequence_with_a_negative_ratio():
    sequence = [2.0 + 0.5 * (-0.6) ** n for n in range(12)]
    assert measure.remaining_error(sequence) == pytest.approx(0.5 * 0.6 ** 11, rel=1e-5)


# FIGURES ON A KNOWN RECORD

def test_energy_figures_have_known_answers():
    energy = lambda n: 5e-12 * (1.0 + 0.2 * 0.8 ** n)
    result = figures(Record(energy=energy))
    steady = energy(30)
    assert result["energy_pct"] == pytest.approx(100 * steady / (LOAD * VDD ** 2), rel=2e-3)
    assert result["power_uw"] == pytest.approx(1e6 * steady / 400e-9, rel=2e-3)
    assert result["startup_err_pct"] == pytest.approx(
        100 * (energy(5) - steady) / steady, rel=1e-2)
    assert result["wake_err_pct"] == pytest.approx(100 * abs(energy(31) - steady) / steady, rel=2e-2)
    assert result["load_pf"] == pytest.approx(10.0, rel=1e-3)


def test_wake_period_uses_the_period_after_power_down():
    energy = lambda n: 6e-12 if n == 31 else 5e-12
    assert figures(Record(energy=energy))["wake_err_pct"] == pytest.approx(20.0, rel=1e-3)


def test_sleep_current_has_a_known_answer():
    result = figures(Record(sleep_current=25e-9))
    assert result["sleep_na"] == pytest.approx(25.0, rel=1e-3)
    assert figures(Record())["sleep_na"] == pytest.approx(0.0, abs=1e-6)


def test_sleep_current_without_power_down_fails():
    record = Record(sleep_periods=60)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.sleep_current(record.vectors(), VDD, record.starts[29], 400e-9)
    with pytest.raises(measure.MeasureError, match="power-down"):
        measure.cycle_figures(record.vectors(), VDD)


# TANK RETENTION

# End of period 30 to the second wake, 102 us. The record samples sleep every 50 ns, which
# puts the wake edge up to 25 ns late.
POWER_DOWN_US = (290 - 30) * 0.4 - 2.0


def test_retention_has_a_known_answer():
    # 0.01 VDD lost at 0.002 VDD/us takes 5 us, at 0.0005 VDD/us 20 us
    result = figures(Record(drift=[0.0, -0.002, 0.0005]))
    assert result["powerdown_us"] == pytest.approx(POWER_DOWN_US, abs=0.03)
    assert result["t2_retention_us"] == pytest.approx(5.0, rel=1e-4)
    assert result["t3_retention_us"] == pytest.approx(20.0, rel=1e-4)
    assert result["t2_retention_lower_bound"] == 0
    assert result["t3_retention_lower_bound"] == 0


def test_retention_in_both_orders():
    result = figures(Record(drift=[-0.0005, 0.002, 0.0]))
    assert result["t1_retention_us"] == pytest.approx(20.0, rel=1e-4)
    assert result["t2_retention_us"] == pytest.approx(5.0, rel=1e-4)


def test_tank_that_never_moves_reads_the_whole_power_down():
    # 0.005 VDD over the whole power-down stays inside the 0.01 VDD
    result = figures(Record(drift=[0.0, -0.005 / POWER_DOWN_US, 0.0]))
    for tank in (1, 2, 3):
        assert result[f"t{tank}_retention_us"] == pytest.approx(POWER_DOWN_US, abs=0.03)
        assert result[f"t{tank}_retention_lower_bound"] == 1


@pytest.mark.parametrize("name", ["t1", "t2", "t3"])
def test_retention_without_a_tank_fails(name):
    record = Record(drift=[0.0, -0.002, 0.0])
    vectors = record.vectors()
    del vectors[name]
    with pytest.raises(measure.MeasureError, match=name):
        measure.cycle_figures(vectors, VDD)
    with pytest.raises(measure.MeasureError, match=name):
        measure.retention(vectors, VDD, record.starts[29] + 400e-9, record.wakes[1])


def test_garbled_tank_fails():
    record = Record()
    vectors = record.vectors()
    vectors["t2"] = vectors["t2"].copy()
    asleep = np.nonzero(vectors["time"] > record.starts[29] + 1e-6)[0][0]
    vectors["t2"][asleep] = np.nan
    with pytest.raises(measure.MeasureError, match="t2"):
        measure.retention(vectors, VDD, record.starts[29] + 400e-9, record.wakes[1])


def test_short_power_down_fails():
    record = Record(sleep_periods=60)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.power_down(record.vectors(), VDD, record.starts[29], 400e-9)


# CHARGE INTEGRATORS

@pytest.mark.parametrize("name", ["qvdd", "qcl"])
def test_missing_charge_fails(name):
    vectors = Record().vectors()
    del vectors[name]
    with pytest.raises(measure.MeasureError, match=name):
        measure.cycle_figures(vectors, VDD)


@pytest.mark.parametrize("name", ["qvdd", "qcl"])
def test_charge_of_wrong_sign_fails(name):
    vectors = Record().vectors()
    vectors[name] = -vectors[name]
    with pytest.raises(measure.MeasureError, match="no charge"):
        measure.cycle_figures(vectors, VDD)


@pytest.mark.parametrize("name", ["qvdd", "qcl"])
def test_charge_not_from_zero_fails(name):
    # an integrator that was not held at zero for the operating point
    vectors = Record().vectors()
    vectors[name] = vectors[name] + 1e-3 * vectors[name][-1]
    with pytest.raises(measure.MeasureError, match="not at zero"):
        measure.cycle_figures(vectors, VDD)


@pytest.mark.parametrize("name", ["qvdd", "qcl"])
def test_garbled_charge_fails(name):
    vectors = Record().vectors()
    vectors[name] = vectors[name].copy()
    vectors[name][len(vectors[name]) // 2] = np.nan
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.cycle_figures(vectors, VDD)
    vectors[name] = vectors[name][:-1]
    with pytest.raises(measure.MeasureError, match="points"):
        measure.cycle_figures(vectors, VDD)


def test_moving_supply_fails():
    vectors = Record().vectors()
    vectors["vdd"] = vectors["vdd"] * (1.0 + 0.01 * (vectors["time"] > 10e-6))
    with pytest.raises(measure.MeasureError, match="constant"):
        measure.cycle_figures(vectors, VDD)


def test_energy_is_supply_times_charge():
    # 4.8 pC a period from a 1.2 V supply is 5.76 pJ, or 40% of CL*VDD^2 at 10 pF
    result = figures(Record(energy=lambda n: 5.76e-12))
    assert result["energy_pj"] == pytest.approx(5.76, rel=1e-6)
    assert result["energy_pct"] == pytest.approx(40.0, rel=1e-6)
    assert result["power_uw"] == pytest.approx(14.4, rel=1e-6)
    assert result["load_pf"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("plateau, worst", [
    ([0.03, -0.01, 0.0, 0.0, 0.0, -0.02], 0.03),
    ([0.0, 0.0, 0.01, -0.045, 0.0, 0.02], 0.045),
    ([0.0, 0.0, 0.0, 0.0, 0.0, 0.05], 0.05),
])
def test_plateau_worst_in_both_orders(plateau, worst):
    assert figures(Record(plateau=plateau))["plateau_err_vdd"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("presets", [[0.004, -0.001, 0.0], [0.0, 0.001, -0.004]])
def test_tank_presets(presets):
    result = figures(Record(presets=presets))
    for tank in range(3):
        assert result[f"tank{tank + 1}_err_vdd"] == pytest.approx(abs(presets[tank]), abs=1e-9)
    assert result["preset_end_us"] == pytest.approx(1.96, abs=0.01)


def test_pattern_counts_a_wrong_output():
    assert figures(Record())["errors"] == 0
    assert figures(Record(wrong_period=20))["errors"] == 1
    assert figures(Record(wrong_period=12))["errors"] == 0


def test_lowest_high_output():
    assert figures(Record(outputs_high=0.91))["high_min_vdd"] == pytest.approx(0.91, abs=1e-6)


def test_pattern_missing_a_combination_fails():
    with pytest.raises(measure.MeasureError, match="combinations"):
        figures(Record(bits=[(1, 1), (0, 1), (1, 0)] * 5 + [(1, 1)]))


def test_missing_power_down_fails():
    vectors = Record().vectors()
    record = Record()
    keep = vectors["time"] < record.starts[29] + 500e-9
    with pytest.raises(measure.MeasureError):
        measure.cycle_figures({name: value[keep] for name, value in vectors.items()}, VDD)


# COMMAND LINE

def run(folder, vdd="1.2"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "pclk.measure", "cycle"], env=env,
                          capture_output=True, text=True, cwd=ROOT)


def test_command_prints_every_figure(tmp_path):
    write_raw(tmp_path / "cycle.raw", Record().vectors())
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    for name in ("energy_pct", "plateau_err_vdd", "power_uw", "startup_err_pct",
                 "wake_err_pct", "errors", "high_min_vdd", "steady_rem_pct", "pc_hold_vdd",
                 "sleep_na", "powerdown_us", "t1_retention_us", "t2_retention_us", "t3_retention_us",
                 "t1_retention_lower_bound", "t2_retention_lower_bound", "t3_retention_lower_bound"):
        assert name in names


def test_command_fails_when_not_settled(tmp_path):
    write_raw(tmp_path / "cycle.raw",
              Record(energy=lambda n: 5e-12 * (1.0 + 0.2 * 0.9 ** n)).vectors())
    done = run(tmp_path)
    assert done.returncode == 1
    assert "remaining error" in done.stderr


def test_command_fails_without_record(tmp_path):
    assert run(tmp_path).returncode == 1


def test_charge_of_a_missing_integrator_fails():
    vectors = {"time": np.array([0.0, 1.0]), "qvdd": np.array([0.0, 2.0])}
    assert measure.charge_between(vectors, "qvdd", 0.0, 0.5) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError, match="qload"):
        measure.charge_between(vectors, "qload", 0.0, 1.0)
