"""Rules 1 to 3 against exact series of distributed segments.

The random trees and the exact series here are also used by the Elmore, load model and ngspice tests.
"""

from fractions import Fraction

import numpy as np
import pytest
import sympy as sp

from wurc import admittance
from wurc.admittance import across_segment, add_conductance, in_parallel, upstream
from wurc.tree import tree_from_arrays

TREE_SEEDS = range(20)
TERMS = 4


# random leaky trees

def log_uniform(rng, low, high):
    return float(np.exp(rng.uniform(np.log(low), np.log(high))))


def sometimes(rng, share, low, high):
    return log_uniform(rng, low, high) if rng.uniform() < share else 0.0


def random_leaky_tree(seed):
    rng = np.random.default_rng(seed)
    count = int(rng.integers(3, 13))
    parent = [-1] + [int(rng.integers(0, node)) for node in range(1, count + 1)]
    r = [0.0] + [sometimes(rng, 0.85, 10.0, 5e4) for _ in range(count)]
    c = [0.0] + [sometimes(rng, 0.85, 1e-15, 5e-13) for _ in range(count)]
    c_node = [sometimes(rng, 0.3, 5e-16, 2e-14) for _ in range(count + 1)]
    g_node = [sometimes(rng, 0.3, 1e-5, 1e-3) for _ in range(count + 1)]
    leaves = [node for node in range(count + 1) if node not in parent]
    if not any(g_node):
        g_node[int(rng.choice(leaves))] = log_uniform(rng, 1e-5, 1e-3)
    nodes = ["B"] + [f"N{node}" for node in range(1, count + 1)]
    loads = [(f"{nodes[node]}/load", node) for node in leaves]
    return tree_from_arrays(nodes, parent, r, c, g_node, c_node, loads)


# exact truncated series in s, held as Fractions

def series_in_z(function, terms=TERMS):
    """Coefficients of function(w) in powers of z = w^2, for an even function."""
    w = sp.Symbol("w")
    expansion = sp.series(function(w), w, 0, 2 * terms).removeO()
    return [Fraction(str(expansion.coeff(w, 2 * k))) for k in range(terms)]


TANH_OVER = series_in_z(lambda w: sp.tanh(w) / w, TERMS + 1)
SINH_OVER = series_in_z(lambda w: sp.sinh(w) / w)
COSH = series_in_z(sp.cosh)


def times(a, b):
    size = min(len(a), len(b))
    return [sum(a[i] * b[k - i] for i in range(k + 1)) for k in range(size)]


def reciprocal(a):
    out = [1 / a[0]]
    for k in range(1, len(a)):
        out.append(-sum(a[i] * out[k - i] for i in range(1, k + 1)) / a[0])
    return out


def plus(a, b):
    return [x + y for x, y in zip(a, b)]


def at_s_rc(coefficients, r, c, terms):
    return [coefficients[k] * (r * c) ** k for k in range(terms)]


def exact_segment(y_down, r, c):
    """Y_U = (Y_D + s C T) / (1 + R T Y_D), T = tanh(sqrt(sRC)) / sqrt(sRC)."""
    terms = len(y_down)
    t = at_s_rc(TANH_OVER, r, c, terms)
    s_c_t = [Fraction(0)] + [c * value for value in t[:terms - 1]]
    denominator = plus([Fraction(1)] + [Fraction(0)] * (terms - 1), [r * value for value in times(t, y_down)])
    return times(plus(y_down, s_c_t), reciprocal(denominator))


def exact_moments(tree, terms=TERMS):
    """Exact y_node and y_above of every node, children before parents."""
    size = len(tree.nodes)
    y_node = [[Fraction(tree.g_node[n]), Fraction(tree.c_node[n])] + [Fraction(0)] * (terms - 2)
              for n in range(size)]
    y_above = [None] * size
    for node in range(size - 1, 0, -1):
        y_above[node] = exact_segment(y_node[node], Fraction(tree.r[node]), Fraction(tree.c[node]))
        y_node[tree.parent[node]] = plus(y_node[tree.parent[node]], y_above[node])
    return y_node, y_above


def exact_inverse_transfer(tree, y_node):
    """First two coefficients of 1/H at every node, the product of cosh + (Y_D / Y0) sinh along the path."""
    inverse = [[Fraction(1), Fraction(0)]]
    for node in range(1, len(tree.nodes)):
        r, c = Fraction(tree.r[node]), Fraction(tree.c[node])
        factor = plus(at_s_rc(COSH, r, c, 2), [r * v for v in times(at_s_rc(SINH_OVER, r, c, 2), y_node[node])])
        inverse.append(times(inverse[tree.parent[node]], factor))
    return inverse


def assert_close(engine, exact, relative=1e-9):
    for got, want in zip(engine, exact):
        assert abs(Fraction(float(got)) - want) <= relative * abs(want), (float(got), float(want))


# symbolic checks of the rules

def test_rule_2_matches_exact_distributed_segment():
    s, r, c = sp.symbols("s R C", positive=True)
    y_down = sp.symbols("yd0:4")
    theta, y_zero = sp.sqrt(s * r * c), sp.sqrt(s * c / r)
    admittance_down = sum(value * s**k for k, value in enumerate(y_down))
    exact = y_zero * (admittance_down + y_zero * sp.tanh(theta)) / (y_zero + admittance_down * sp.tanh(theta))
    expansion = sp.expand(sp.series(exact, s, 0, 4).removeO())
    rule = across_segment(y_down, r, c)
    for k in range(4):
        assert sp.simplify(expansion.coeff(s, k) - rule[k]) == 0, k


def test_rule_2_reduces_to_identity_for_empty_segment():
    y = (1e-4, 2e-13, -3e-23, 4e-33)
    assert across_segment(y, 0.0, 0.0) == pytest.approx(y, rel=1e-15, abs=0)


def test_rule_2_with_zero_resistance_adds_capacitance():
    y = (1e-4, 2e-13, -3e-23, 4e-33)
    expected = (1e-4, 2.05e-13, -3e-23, 4e-33)
    assert across_segment(y, 0.0, 5e-15) == pytest.approx(expected, rel=1e-15, abs=0)


def test_rule_1_adds_conductance_to_y0_only():
    assert add_conductance((1.0, 2.0, 3.0, 4.0), 0.5) == (1.5, 2.0, 3.0, 4.0)


def test_rule_3_adds_branches_term_by_term():
    assert in_parallel((1, 2, 3, 4), (10, 20, 30, 40)) == (11, 22, 33, 44)


# whole trees

@pytest.mark.parametrize("seed", TREE_SEEDS)
def test_random_leaky_tree_matches_exact_series(seed):
    tree = random_leaky_tree(seed)
    moments = upstream(tree)
    y_node, y_above = exact_moments(tree)
    for node in range(len(tree.nodes)):
        assert_close(moments.y_node[node], y_node[node])
        if node:
            assert_close(moments.y_above[node], y_above[node])


def test_random_trees_carry_leaks_through_resistance():
    x = []
    for seed in TREE_SEEDS:
        tree = random_leaky_tree(seed)
        x.extend(tree.r * upstream(tree).y_below[:, 0])
    assert max(x) > 1.0 and sum(value > 0.01 for value in x) > 20


def test_below_is_node_and_above_is_after_rule_2():
    tree = random_leaky_tree(3)
    moments = upstream(tree)
    for node in range(1, len(tree.nodes)):
        below = moments.y_below[node]
        expected = across_segment(below, tree.r[node], tree.c[node])
        assert moments.y_above[node] == pytest.approx(expected, rel=1e-12, abs=0)


def chain_tree(count, r_total, c_total, g_end):
    parent = np.arange(-1, count)
    r = np.full(count + 1, r_total / count)
    c = np.full(count + 1, c_total / count)
    r[0] = c[0] = 0.0
    g_node = np.zeros(count + 1)
    g_node[-1] = g_end
    nodes = ["B"] + [f"N{node}" for node in range(1, count + 1)]
    return tree_from_arrays(nodes, parent, r, c, g_node, np.zeros(count + 1), [("end", count)])


def test_chain_of_100000_nodes_equals_one_segment():
    tree = chain_tree(100_000, 2e4, 4e-13, 5e-5)
    one = across_segment((5e-5, 0.0, 0.0, 0.0), 2e4, 4e-13)
    assert upstream(tree).driving_point == pytest.approx(one, rel=1e-9, abs=0)


def test_wide_tree_is_swept_once_a_level(monkeypatch):
    count = 100_000
    parent = [-1] + [(node - 1) // 2 for node in range(1, count)]
    tree = tree_from_arrays([f"N{node}" for node in range(count)], parent, np.full(count, 10.0),
                            np.full(count, 1e-16), np.full(count, 1e-9), np.zeros(count), [])
    calls = []
    real = admittance.across_segment
    monkeypatch.setattr(admittance, "across_segment", lambda *args: calls.append(1) or real(*args))
    upstream(tree)
    assert len(tree.levels) == 17

    # every level over SMALL_LEVEL nodes is one call, and the smaller ones go node by node in plain floats
    sizes = [len(level) for level in tree.levels[1:]]
    assert sum(size > admittance.SMALL_LEVEL for size in sizes) == 12
    assert len(calls) == sum(1 if size > admittance.SMALL_LEVEL else size for size in sizes)


def test_small_and_wide_levels_sweep_alike(monkeypatch):
    rng = np.random.default_rng(3)
    count = 200
    parent = [-1] + [int(rng.integers(0, node)) // 4 for node in range(1, count)]
    tree = tree_from_arrays([f"N{node}" for node in range(count)], parent, rng.uniform(0, 500, count),
                            rng.uniform(0, 5e-15, count), rng.uniform(0, 2e-5, count), rng.uniform(0, 1e-15, count),
                            [])
    assert max(len(level) for level in tree.levels) > admittance.SMALL_LEVEL
    wide = upstream(tree)
    monkeypatch.setattr(admittance, "SMALL_LEVEL", count)
    small = upstream(tree)
    assert np.allclose(small.y_node, wide.y_node, rtol=1e-12, atol=0)
    assert np.allclose(small.y_above, wide.y_above, rtol=1e-12, atol=0)
