import math
import os
from dataclasses import replace

import pytest

from pclk import sizing
from pclk.model import load_parameters, simulate
from pclk.sizing import Corner, SizingError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
WIDTHS = {"s2": 16.0, "s3": 32.0, "s4": 64.0}
CHARGE = {"s2": 4e-15, "s3": 6e-15, "s4": 3.5e-15}


def corner(name, offset=0.002):
    params = load_parameters(os.path.join(CASES, "model", f"{name}.json"))
    plateau = simulate(params).figures()["plateau_err_vdd"]
    return Corner(name, params, plateau, plateau + offset, dict(CHARGE))


# READERS

def test_printed_figures_known_answers():
    figures = sizing.printed_figures(os.path.join(CASES, "sizing", "run.log"))
    assert figures["settle_s2"] == pytest.approx(0.9999)
    assert figures["settle_s3"] == pytest.approx(0.98714)
    assert figures["q_g2_fc"] == 60
    assert "garbled_figure" not in figures


def test_missing_figure_and_file_fail():
    figures = sizing.printed_figures(os.path.join(CASES, "sizing", "run.log"))
    with pytest.raises(SizingError, match="no settle_s4"):
        sizing.need(figures, ["settle_s2", "settle_s4"], "switch_ron")
    with pytest.raises(SizingError, match="cannot read"):
        sizing.printed_figures(os.path.join(CASES, "sizing", "absent.log"))
    with pytest.raises(SizingError, match="0 files match"):
        sizing.one_file(os.path.join(CASES, "sizing", "**", "absent.log"))


def test_widths_from_the_schematic(tmp_path):
    netlist = os.path.join(CASES, "sizing", "switch.spice")
    assert sizing.widths_in(netlist) == {"s2": 12.0, "s3": 24.5, "s4": 30.0}
    garbled = tmp_path / "switch.spice"
    garbled.write_text(open(netlist).read().replace("xm3n", "xm3x"))
    with pytest.raises(SizingError, match="no width for xm3n"):
        sizing.widths_in(str(garbled))


# SCALING

def test_settling_scales_with_width():
    measured = {"s2": 1 - 1e-4, "s3": 0.99, "s4": 1 - 1e-6}
    half = sizing.settling(measured, WIDTHS, {"s2": 8.0, "s3": 64.0, "s4": 64.0})
    assert half["s2"] == pytest.approx(0.99)
    assert half["s3"] == pytest.approx(1 - 1e-4)
    assert half["s4"] == pytest.approx(1 - 1e-6)


def test_scaled_resistance_and_drive():
    tt = corner("tt")
    candidate = {"s2": 8.0, "s3": 32.0, "s4": 32.0}
    params = sizing.scaled(tt, WIDTHS, candidate)
    assert params.r_up[0] == pytest.approx(2 * tt.params.r_up[0])
    assert params.r_down[2] == pytest.approx(2 * tt.params.r_down[2])
    assert params.r_up[1] == pytest.approx(tt.params.r_up[1])
    assert params.r_up[2] == pytest.approx(2 * tt.params.r_up[2])
    assert params.r_down[0] == pytest.approx(2 * tt.params.r_down[0])
    assert params.r_up[3] == tt.params.r_up[3]
    saved = tt.params.vdd * (4e-15 * 8 + 3.5e-15 * 32)
    assert tt.params.driver_energy - params.driver_energy == pytest.approx(saved)


def test_drive_below_zero_fails():
    tt = corner("tt")
    tt.charge_per_um = {"s2": 1e-12, "s3": 1e-12, "s4": 1e-12}
    with pytest.raises(SizingError, match="drive energy"):
        sizing.scaled(tt, WIDTHS, {"s2": 1.0, "s3": 1.0, "s4": 1.0})


# SEARCH

def test_search_takes_the_worst_corner_in_either_order():
    grid = {"s2": [8.0, 16.0], "s3": [24.0, 32.0], "s4": [32.0, 64.0]}
    measured = {"s2": 1 - 1e-5, "s3": 0.995, "s4": 1 - 1e-5}
    corners = [corner("tt"), corner("ff_hot")]
    forward = sizing.search(corners, measured, WIDTHS, grid)
    backward = sizing.search(corners[::-1], measured, WIDTHS, grid)
    assert forward.widths == backward.widths
    assert forward.worst_energy == pytest.approx(forward.energy["ff_hot"])
    points = [sizing.evaluate(corners, measured, WIDTHS, dict(zip(grid, values)))
              for values in [(a, b, c) for a in grid["s2"] for b in grid["s3"] for c in grid["s4"]]]
    allowed = [point.worst_energy for point in points if point.allowed]
    assert forward.worst_energy == pytest.approx(min(allowed))


def test_search_honours_the_settling_floor():
    grid = {"s2": [8.0, 16.0], "s3": [16.0, 32.0], "s4": [64.0]}
    measured = {"s2": 1 - 1e-5, "s3": 0.99, "s4": 1 - 1e-5}
    point = sizing.search([corner("tt")], measured, WIDTHS, grid)
    assert point.widths["s3"] == 32.0


def test_search_with_no_allowed_point_fails():
    grid = {"s2": [1.0], "s3": [32.0], "s4": [64.0]}
    measured = {"s2": 0.999, "s3": 0.99, "s4": 1 - 1e-5}
    with pytest.raises(SizingError, match="no width"):
        sizing.search([corner("tt")], measured, WIDTHS, grid)
    with pytest.raises(SizingError, match="no width"):
        sizing.search([corner("tt", offset=0.01)], {"s2": 1 - 1e-6, "s3": 0.999, "s4": 1 - 1e-6},
                      WIDTHS, {"s2": [16.0], "s3": [32.0], "s4": [64.0]})
