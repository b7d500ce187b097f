import json
import os
import subprocess
import sys

import pytest

from pclk import compare
from pclk.model import Parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOUR = os.path.join(ROOT, "tests", "cases", "model", "tt.json")


def test_equal_period_keeps_drive_and_settles_more():
    with open(FOUR) as handle:
        params = Parameters.from_mapping(json.load(handle))
    fast, slow = compare.equal_period(params)
    assert slow["period_ns"] == pytest.approx(2 * fast["period_ns"])
    assert slow["recursion_pct"] < fast["recursion_pct"]
    assert slow["drive_pct"] == pytest.approx(fast["drive_pct"])


def test_load_scales_with_the_corner_factor():
    with open(FOUR) as handle:
        params = Parameters.from_mapping(json.load(handle))
    curve = compare.curves(params)
    assert curve[10]["energy_pj"] == pytest.approx(compare.figures(params)["energy_pj"], rel=1e-9)
    assert curve[20]["energy_pj"] > curve[10]["energy_pj"]


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "pclk.compare", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=ROOT))


def test_a_four_step_file_in_the_variant_place_fails(tmp_path):
    done = run(str(tmp_path), FOUR, FOUR, FOUR, FOUR)
    assert done.returncode == 1
    assert "8-step" in done.stderr


def test_garbled_points_fail(tmp_path):
    points = tmp_path / "points.json"
    points.write_text('[{"corner": "tt", "cl_pf": 10}]')
    done = run(str(tmp_path), FOUR, FOUR, FOUR, FOUR, str(points))
    assert done.returncode == 1
    assert "cl_pf and energy_pj" in done.stderr
