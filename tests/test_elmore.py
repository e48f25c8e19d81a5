"""Equation (13) against exact series of 1/H."""

import numpy as np
import pytest
import sympy as sp

from test_admittance import (TREE_SEEDS, assert_close, chain_tree, exact_inverse_transfer, exact_moments,
                             random_leaky_tree)
from wurc import elmore
from wurc.admittance import upstream
from wurc.elmore import downstream, transfer_across_segment
from wurc.tree import tree_from_arrays


def test_equation_13_matches_exact_segment_to_first_order():
    s, r, c = sp.symbols("s R C", positive=True)
    a_up, b_up = sp.symbols("A_U B_U")
    y_down = sp.symbols("yd0:4")
    theta, y_zero = sp.sqrt(s * r * c), sp.sqrt(s * c / r)
    admittance_down = sum(value * s**k for k, value in enumerate(y_down))
    exact = (a_up + s * b_up) * (sp.cosh(theta) + admittance_down / y_zero * sp.sinh(theta))
    expansion = sp.expand(sp.series(exact, s, 0, 2).removeO())
    a_down, b_down = transfer_across_segment(a_up, b_up, y_down[0], y_down[1], r, c)
    assert sp.simplify(expansion.coeff(s, 0) - a_down) == 0
    assert sp.simplify(expansion.coeff(s, 1) - b_down) == 0


def test_lumped_rc_gives_rc_time_constant():
    tree = tree_from_arrays(["B", "C"], [-1, 0], [0.0, 1e3], [0.0, 0.0], [0.0, 0.0], [0.0, 1e-13], [])
    assert downstream(tree, upstream(tree))[1] == pytest.approx((1.0, 1e-10), rel=1e-15, abs=0)


def test_leaky_divider_gain_and_time_constant():
    # 1 kOhm into 1 kOhm to ground beside 100 fF: gain 1/2, time constant 50 ps
    tree = tree_from_arrays(["B", "C"], [-1, 0], [0.0, 1e3], [0.0, 0.0], [0.0, 1e-3], [0.0, 1e-13], [])
    a, b = downstream(tree, upstream(tree))[1]
    assert (1 / a, b / a) == pytest.approx((0.5, 5e-11), rel=1e-15, abs=0)


@pytest.mark.parametrize("seed", TREE_SEEDS)
def test_random_leaky_tree_matches_exact_transfer(seed):
    tree = random_leaky_tree(seed)
    ab = downstream(tree, upstream(tree))
    y_node, _ = exact_moments(tree)
    inverse = exact_inverse_transfer(tree, y_node)
    for node in range(len(tree.nodes)):
        assert_close(ab[node], inverse[node])


def test_chain_of_100000_nodes_equals_one_segment():
    tree = chain_tree(100_000, 2e4, 4e-13, 5e-5)
    ab = downstream(tree, upstream(tree))
    one = transfer_across_segment(1.0, 0.0, 5e-5, 0.0, 2e4, 4e-13)
    assert ab[-1] == pytest.approx(one, rel=1e-9, abs=0)


def test_wide_tree_is_swept_once_a_level(monkeypatch):
    count = 100_000
    parent = [-1] + [(node - 1) // 2 for node in range(1, count)]
    tree = tree_from_arrays([f"N{node}" for node in range(count)], parent, [10.0] * count, [1e-16] * count,
                            [1e-9] * count, [0.0] * count, [])
    moments = upstream(tree)
    calls = []
    real = elmore.transfer_across_segment
    monkeypatch.setattr(elmore, "transfer_across_segment", lambda *args: calls.append(1) or real(*args))
    downstream(tree, moments)

    # every level over SMALL_LEVEL nodes is one call, and the smaller ones go node by node in plain floats
    sizes = [len(level) for level in tree.levels[1:]]
    assert len(sizes) == 16 and sum(size > elmore.SMALL_LEVEL for size in sizes) == 12
    assert len(calls) == sum(1 if size > elmore.SMALL_LEVEL else size for size in sizes)


def test_small_and_wide_levels_sweep_alike(monkeypatch):
    rng = np.random.default_rng(4)
    count = 200
    parent = [-1] + [int(rng.integers(0, node)) // 4 for node in range(1, count)]
    tree = tree_from_arrays([f"N{node}" for node in range(count)], parent, rng.uniform(0, 500, count),
                            rng.uniform(0, 5e-15, count), rng.uniform(0, 2e-5, count), rng.uniform(0, 1e-15, count),
                            [])
    assert max(len(level) for level in tree.levels) > elmore.SMALL_LEVEL
    moments = upstream(tree)
    wide = downstream(tree, moments)
    monkeypatch.setattr(elmore, "SMALL_LEVEL", count)
    assert np.allclose(downstream(tree, moments), wide, rtol=1e-12, atol=0)
