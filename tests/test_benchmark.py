"""Router benchmark tests"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("router_benchmark", ROOT / "benchmarks" / "router.py")
benchmark = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(benchmark)


@pytest.mark.parametrize("points", [
    [(1, 2.0), (2, 8.0), (4, 32.0)],
    [(4, 32.0), (1, 2.0), (2, 8.0)],    # the same points in another order
])
def test_power_fit_recovers_a_square_law(points):
    # By hand: t = 2 f^2 passes through every point
    scale, power = benchmark.power_fit(points)
    assert scale == pytest.approx(2.0, rel=1e-9) and power == pytest.approx(2.0, rel=1e-9)


def test_power_fit_of_scattered_points_against_a_hand_calculation():
    # log t of 1, e^2 at f = 1, e: the slope is 2 and the intercept 0, so t = f^2; a third point at f = e^2
    # and t = e^3 pulls the slope to 1.5 with the intercept at 1/6
    import math
    scale, power = benchmark.power_fit([(1, 1.0), (math.e, math.e ** 2), (math.e ** 2, math.e ** 3)])
    assert power == pytest.approx(1.5) and scale == pytest.approx(math.exp(1 / 6))


@pytest.mark.parametrize("points", [[(1, 2.0), (1, 3.0)], [(1, 2.0), (2, 0.0)], [(0, 2.0), (2, 3.0)], []])
def test_power_fit_refuses_points_it_cannot_fit(points):
    with pytest.raises(ValueError):
        benchmark.power_fit(points)
