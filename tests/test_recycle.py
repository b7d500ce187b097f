import os

import pytest

from pclk import recycle
from pclk.model import load_parameters, simulate
from pclk.sizing import SizingError, printed_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def params():
    return load_parameters(os.path.join(CASES, "model", "ff_hot.json"))


def test_recycled_parameters_known_answer():
    figures = printed_figures(os.path.join(CASES, "sizing", "recycle.log"))
    base = params()
    stepped = recycle.recycled(base, figures)
    assert base.driver_energy - stepped.driver_energy == pytest.approx(100e-15)
    assert stepped.tank_charge == pytest.approx((10e-15, 0.0, -30e-15))


def test_exchange_over_the_limit_is_flagged():
    figures = {"saving_fj": 0.0, "exchange_t1_fc": 0.0, "exchange_t3_fc": 30.0}
    result = recycle.compare(params(), figures)
    assert result["exchange_max_pc"] == pytest.approx(0.03)
    assert result["exchange_allowed"] == 0.0
    figures["exchange_t3_fc"] = 15.0
    assert recycle.compare(params(), figures)["exchange_allowed"] == 1.0


def test_saving_alone_lowers_the_energy():
    figures = {"saving_fj": 200.0, "exchange_t1_fc": 0.0, "exchange_t3_fc": 0.0}
    result = recycle.compare(params(), figures)
    base = params()
    unit = base.cl * base.vdd ** 2
    assert result["energy_plain_pct"] - result["energy_recycled_pct"] == pytest.approx(
        100 * 200e-15 / unit)
    assert result["plateau_recycled_vdd"] == pytest.approx(result["plateau_plain_vdd"])


def test_missing_figure_fails():
    with pytest.raises(SizingError, match="no exchange_t3_fc"):
        recycle.recycled(params(), {"saving_fj": 1.0, "exchange_t1_fc": 0.0})
