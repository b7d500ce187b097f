import math

import pytest

from pclk import model_bench
from pclk.measure import MeasureError


def test_tank_error_known_answer():
    tanks = [33.0e-12, 33.66e-12, 32.67e-12]
    assert model_bench.tank_error_pct(tanks, "typ") == pytest.approx(2.0)


def test_tank_error_uses_the_cap_corner():
    tanks = [29.7e-12, 29.7e-12, 30.3e-12]
    assert model_bench.tank_error_pct(tanks, "bcs") == pytest.approx(2.0202, abs=1e-3)
    assert model_bench.tank_error_pct([36.3e-12] * 3, "wcs") == pytest.approx(0.0, abs=1e-9)
    assert model_bench.tank_error_pct([36.3e-12] * 3, "typ") == pytest.approx(10.0)


def test_tank_error_picks_the_worst_in_either_order():
    low_first = [31.35e-12, 33.33e-12, 33.0e-12]
    high_first = list(reversed(low_first))
    assert model_bench.tank_error_pct(low_first, "typ") == pytest.approx(5.0)
    assert model_bench.tank_error_pct(high_first, "typ") == pytest.approx(5.0)


def test_tanks_doubled_read_as_a_hundred_percent():
    assert model_bench.tank_error_pct([66.0e-12] * 3, "typ") == pytest.approx(100.0)


@pytest.mark.parametrize("tanks, corner", [
    ([33e-12, 33e-12, 33e-12], ""),
    ([33e-12, 33e-12, 33e-12], "nominal"),
    ([33e-12, 33e-12], "typ"),
    ([33e-12, math.nan, 33e-12], "typ"),
    ([33e-12, -33e-12, 33e-12], "typ"),
])
def test_tank_error_refuses_missing_or_garbled_input(tanks, corner):
    with pytest.raises(MeasureError):
        model_bench.tank_error_pct(tanks, corner)
