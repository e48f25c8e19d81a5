"""Admittance coefficients y0..y3 of a leaky RC tree, by the rules of "Efficient On-Chip Delay Estimation
for Leaky Models of Multiple-Source Nets", Section 2.2."""

from dataclasses import dataclass

import numpy as np

from wurc.tree import Tree, sweep_groups


@dataclass(frozen=True)
class Moments:
    y_node: np.ndarray
    y_above: np.ndarray

    @property
    def y_below(self) -> np.ndarray:
        return self.y_node

    @property
    def driving_point(self) -> np.ndarray:
        return self.y_node[0]


# Each rule works on plain values, so the same function takes numpy columns, floats and sympy symbols.

def add_conductance(y, g):
    y0, y1, y2, y3 = y
    return y0 + g, y1, y2, y3  # (8)


def across_segment(y, r, c):
    # (9), x taken below the segment; constants stay integer ratios for exact symbolic use
    y0, y1, y2, y3 = y
    x = r * y0
    x2 = x * x
    k = 1 / (1 + x)
    k2 = k * k
    k4 = k2 * k2
    up0 = k * y0
    up1 = k2 * (y1 + c * (1 + x + x2 / 3))
    up2 = k2 * y2 - k2 * k * r * (
        y1 * y1 + c * y1 * (1 + x / 3) + c * c * (1 + x + 2 * x2 / 5 + x2 * x / 15) / 3)
    up3 = (k2 * y3
           - k4 * r * (2 * y1 * y2 * (1 + x) + c * y2 * (1 + 4 * x / 3 + x2 / 3))
           + k4 * r * r * (
               y1 * y1 * y1
               + 4 * c * y1 * y1 * (1 + x / 4) / 3
               + 2 * c * c * y1 * (1 + 3 * x / 5 + x2 / 10) / 3
               + 2 * c * c * c * (1 + 7 * x / 6 + 4 * x2 / 7 + x2 * x / 7 + x2 * x2 / 63) / 15))
    return up0, up1, up2, up3


def in_parallel(y, branch):
    return y[0] + branch[0], y[1] + branch[1], y[2] + branch[2], y[3] + branch[3]  # (10)


def lumped_at_nodes(tree: Tree) -> np.ndarray:
    # a lumped capacitor is a segment with no resistance, which rule 2 carries up as y1 = c alone
    zero = np.zeros(len(tree.nodes))
    return np.column_stack(add_conductance((zero, tree.c_node, zero, zero), tree.g_node))


def upstream(tree: Tree) -> Moments:
    y_node = lumped_at_nodes(tree)
    y_above = np.zeros_like(y_node)
    for is_chain, nodes in reversed(sweep_groups(tree.levels)):
        sweep = _up_chain if is_chain else _up_level
        sweep(tree, nodes, y_node, y_above)
    return Moments(y_node, y_above)


# a level of up to this many nodes is swept in plain floats, which is cheaper than numpy calls this short
SMALL_LEVEL = 16


def _up_level(tree, nodes, y_node, y_above):
    if len(nodes) <= SMALL_LEVEL:
        rows, r, c = y_node[nodes].tolist(), tree.r[nodes].tolist(), tree.c[nodes].tolist()
        above = [across_segment(row, resistance, capacitance) for row, resistance, capacitance in zip(rows, r, c)]
        y_above[nodes] = above
        for parent, branch in zip(tree.parent[nodes].tolist(), above):
            y_node[parent] += branch  # (10)
        return
    above = np.column_stack(across_segment(y_node[nodes].T, tree.r[nodes], tree.c[nodes]))
    y_above[nodes] = above
    np.add.at(y_node, tree.parent[nodes], above)  # (10) at every parent at once


def _up_chain(tree, nodes, y_node, y_above):
    # one node a level, so plain floats are far cheaper than numpy calls of length one
    r, c = tree.r[nodes].tolist(), tree.c[nodes].tolist()
    rows = y_node[nodes].tolist()
    below = tuple(rows[-1])
    chain_node, chain_above = [None] * len(nodes), [None] * len(nodes)
    for position in range(len(nodes) - 1, -1, -1):
        chain_node[position] = below
        above = across_segment(below, r[position], c[position])
        chain_above[position] = above
        if position:
            below = in_parallel(rows[position - 1], above)
    y_node[nodes] = chain_node
    y_above[nodes] = chain_above
    y_node[tree.parent[nodes[0]]] += above
