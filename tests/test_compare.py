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


def test_a_point_reads_its_log(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("energy_pct = 28.1\nenergy_pj = 4.05\nload_pf = 9.9994\n")
    assert compare.read_point(f"tt={log}") == {"corner": "tt", "cl_pf": 9.9994, "energy_pj": 4.05}
    assert compare.read_point(f"tt={log}@20")["cl_pf"] == 20.0


def test_garbled_points_fail(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("energy_pct = 28.1\n")
    done = run(str(tmp_path), FOUR, FOUR, FOUR, FOUR, f"tt={log}")
    assert done.returncode == 1
    assert "no energy_pj" in done.stderr
    done = run(str(tmp_path), FOUR, FOUR, FOUR, FOUR, "tt")
    assert done.returncode == 1
