"""Router benchmark tests"""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def script(name):
    spec = importlib.util.spec_from_file_location(f"benchmark_{name}", ROOT / "benchmarks" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


benchmark, descent = script("router"), script("descent")


@pytest.mark.parametrize("points", [
    [(1, 2.0), (2, 8.0), (4, 32.0)],
    [(4, 32.0), (1, 2.0), (2, 8.0)],    # the same points in another order
])
def test_power_fit_recovers_a_square_law(points):
    # By hand: t = 2 f^2 passes through every point
    scale, power = benchmark.power_fit(points)
    assert scale == pytest.approx(2.0, rel=1e-9) and power == pytest.approx(2.0, rel=1e-9)


def test_power_fit_of_scattered_points_against_a_hand_calculation():
    # By hand: log f of 0, 1 and 2 against log t of 0, 2 and 3 give a slope of 1.5 and an intercept of 1/6
    scale, power = benchmark.power_fit([(1, 1.0), (math.e, math.e ** 2), (math.e ** 2, math.e ** 3)])
    assert power == pytest.approx(1.5) and scale == pytest.approx(math.exp(1 / 6))


@pytest.mark.parametrize("points", [[(1, 2.0), (1, 3.0)], [(1, 2.0), (2, 0.0)], [(0, 2.0), (2, 3.0)], []])
def test_power_fit_refuses_points_it_cannot_fit(points):
    with pytest.raises(ValueError):
        benchmark.power_fit(points)


@pytest.mark.parametrize("totals, choice", [
    ({"linear": 5, "bisect": 3}, "bisect"),
    ({"linear": 3, "bisect": 5}, "linear"),     # the same counts the other way round
    ({"bisect": 4, "linear": 4}, "bisect"),     # a tie keeps the order listed first
])
def test_cheaper_descent_is_the_least_total(totals, choice):
    assert descent.cheaper(totals) == choice


def test_cheaper_descent_of_nothing_is_an_error():
    with pytest.raises(ValueError):
        descent.cheaper({})
