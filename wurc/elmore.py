"""Elmore transfer H(s) = 1 / (A + s B) from B to every node, equation (13) of "Efficient On-Chip Delay
Estimation for Leaky Models of Multiple-Source Nets", Section 3."""

import numpy as np

from wurc.admittance import SMALL_LEVEL, Moments
from wurc.tree import Tree, sweep_groups


def transfer_across_segment(a_up, b_up, y0, y1, r, c):
    gain = 1 + r * y0
    a_down = a_up * gain  # (13)
    b_down = a_up * r * (y1 + c * (1 + r * y0 / 3) / 2) + b_up * gain  # (13)
    return a_down, b_down


def downstream(tree: Tree, moments: Moments) -> np.ndarray:
    ab = np.zeros((len(tree.nodes), 2))
    ab[0] = 1.0, 0.0
    for is_chain, nodes in sweep_groups(tree.levels):
        sweep = _down_chain if is_chain else _down_level
        sweep(tree, moments.y_node, nodes, ab)
    return ab


def _down_level(tree, y_node, nodes, ab):
    if len(nodes) <= SMALL_LEVEL:
        up = ab[tree.parent[nodes]].tolist()
        y0, y1 = y_node[nodes, 0].tolist(), y_node[nodes, 1].tolist()
        r, c = tree.r[nodes].tolist(), tree.c[nodes].tolist()
        ab[nodes] = [transfer_across_segment(*up[k], y0[k], y1[k], r[k], c[k]) for k in range(len(nodes))]
        return
    up = ab[tree.parent[nodes]]
    ab[nodes] = np.column_stack(transfer_across_segment(
        up[:, 0], up[:, 1], y_node[nodes, 0], y_node[nodes, 1], tree.r[nodes], tree.c[nodes]))


def _down_chain(tree, y_node, nodes, ab):
    # one node a level, so plain floats are far cheaper than numpy calls of length one
    y0, y1 = y_node[nodes, 0].tolist(), y_node[nodes, 1].tolist()
    r, c = tree.r[nodes].tolist(), tree.c[nodes].tolist()
    a, b = ab[tree.parent[nodes[0]]].tolist()
    chain = []
    for position in range(len(nodes)):
        a, b = transfer_across_segment(a, b, y0[position], y1[position], r[position], c[position])
        chain.append((a, b))
    ab[nodes] = chain
