"""Load models of equations (2) to (4) against exact admittance series."""

import math

import pytest
import sympy as sp

from test_admittance import TREE_SEEDS, exact_moments, random_leaky_tree
from wurc.admittance import upstream
from wurc.lumped import LoadModelError, load_model

HAND = (1.0, 3.0, -2.0, 1.5)


def model_series(model, terms):
    s = sp.Symbol("s")
    expansion = sp.series(model.admittance(s), s, 0, terms).removeO()
    return [float(expansion.coeff(s, k)) for k in range(terms)]


@pytest.mark.parametrize("order", [1, 2, 3])
@pytest.mark.parametrize("seed", TREE_SEEDS)
def test_model_matches_exact_series_to_its_order(seed, order):
    tree = random_leaky_tree(seed)
    exact = [float(value) for value in exact_moments(tree, terms=5)[0][0]]
    model = load_model(upstream(tree).driving_point, order)
    assert model.fallback is None
    got = model_series(model, 5)
    for k in range(order + 1):
        assert got[k] == pytest.approx(exact[k], rel=1e-9, abs=0), k
    assert got[order + 1] != pytest.approx(exact[order + 1], rel=1e-6, abs=0)


def test_order_1_worked_values():
    model = load_model(HAND, 1)
    assert (model.g, model.c_near, model.r, model.c_far) == (1.0, 3.0, 0.0, 0.0)


def test_order_2_worked_values():
    model = load_model(HAND, 2)
    assert (model.g, model.c_near, model.c_far) == (1.0, 0.0, 3.0)
    assert model.r == pytest.approx(2 / 9, rel=1e-15, abs=0)


def test_order_3_worked_values():
    model = load_model(HAND, 3)
    assert model.g == 1.0
    assert model.c_far == pytest.approx(8 / 3, rel=1e-15, abs=0)
    assert model.c_near == pytest.approx(1 / 3, rel=1e-14, abs=0)
    assert model.r == pytest.approx(2.25 / 8, rel=1e-15, abs=0)


@pytest.mark.parametrize("order", [2, 3])
def test_no_series_resistance_falls_back_to_order_1(order):
    model = load_model((1e-4, 2e-13, 0.0, 0.0), order)
    assert (model.order, model.g, model.c_near, model.r, model.c_far) == (order, 1e-4, 2e-13, 0.0, 0.0)
    assert "order 1" in model.fallback


def test_order_1_never_falls_back():
    assert load_model((1e-4, 2e-13, 0.0, 0.0), 1).fallback is None


@pytest.mark.parametrize("y, order, name", [
    ((0.0, -1e-18, 0.0, 0.0), 1, "C"),
    ((0.0, 1.0, 1e-12, 1.0), 2, "R"),
    ((0.0, 1.0, -1.0, -1e-12), 3, "C1"),
    ((0.0, 1.0, -1.0, 1.0 - 1e-12), 3, "C2"),
    ((0.0, 1.0, 1e-12, 1.0), 3, "R"),
    ((-1e-18, 1.0, -1.0, 1.0), 3, "G"),
])
def test_just_negative_element_is_refused_with_values(y, order, name):
    with pytest.raises(LoadModelError, match=rf"order {order} gives negative {name} = .*y = \("):
        load_model(y, order)


@pytest.mark.parametrize("y, order", [
    ((0.0, 0.0, 0.0, 0.0), 1),
    ((0.0, 1.0, -1e-12, 1.0), 2),
    ((0.0, 1.0, -1.0, 1.0 + 1e-12), 3),
    ((0.0, 1.0, -1e-12, 2e-24), 3),
])
def test_just_positive_elements_are_accepted(y, order):
    model = load_model(y, order)
    assert min(model.g, model.c_near, model.r, model.c_far) >= 0


@pytest.mark.parametrize("y, order", [((0.0, 0.0, -1.0, 1.0), 2), ((0.0, 1.0, -1.0, 0.0), 3),
                                      ((0.0, 1.0, 0.0, 1.0), 3)])
def test_zero_divisor_is_refused(y, order):
    with pytest.raises(LoadModelError, match="other than zero"):
        load_model(y, order)


@pytest.mark.parametrize("y", [(0.0, 1.0, -1.0), (0.0, math.nan, -1.0, 1.0), (0.0, 1.0, -1.0, math.inf)])
def test_garbled_coefficients_are_refused(y):
    with pytest.raises(LoadModelError, match="four finite"):
        load_model(y, 3)


@pytest.mark.parametrize("order", [0, 4])
def test_unknown_order_is_refused(order):
    with pytest.raises(LoadModelError, match="not 1, 2 or 3"):
        load_model(HAND, order)


@pytest.mark.parametrize("order", [2, 3])
def test_small_series_resistance_is_no_fallback(order):
    model = load_model((1e-4, 2e-13, -1e-40, 1e-66), order)
    assert model.fallback is None and model.r > 0
