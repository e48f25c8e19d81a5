"""The engine against ngspice AC runs of random leaky trees, each segment a ladder of pi sections."""

import numpy as np
import pytest

from test_admittance import random_leaky_tree
from wurc import spice
from wurc.admittance import upstream
from wurc.elmore import downstream
from wurc.lumped import load_model

AC_SEEDS = range(12)
SECTIONS = 1000
POINTS_PER_DECADE = 20
FIT_TOP = 0.1
SLOPE_DECADE_START = 0.05


# ladder deck

def electrical_names(tree):
    # a segment without resistance joins its node to the parent's
    names = []
    for node in range(len(tree.nodes)):
        joined = node and tree.r[node] == 0
        names.append(names[tree.parent[node]] if joined else f"n{node}")
    return names


def ladder_lines(tree, names):
    lines = []
    for node in range(1, len(tree.nodes)):
        r, c, top, bottom = tree.r[node], tree.c[node], names[tree.parent[node]], names[node]
        if r == 0 and c > 0:
            lines.append(f"cw{node} {bottom} 0 {c:.17g}")
        elif r > 0 and c == 0:
            lines.append(f"rw{node} {top} {bottom} {r:.17g}")
        elif r > 0:
            lines += pi_ladder(f"{node}", top, bottom, r, c)
    return lines


def pi_ladder(label, top, bottom, r, c):
    points = [top] + [f"x{label}_{k}" for k in range(1, SECTIONS)] + [bottom]
    lines = [f"r{label}_{k} {points[k]} {points[k + 1]} {r / SECTIONS:.17g}" for k in range(SECTIONS)]
    for k, point in enumerate(points):
        share = 0.5 if k in (0, SECTIONS) else 1.0
        lines.append(f"c{label}_{k} {point} 0 {share * c / SECTIONS:.17g}")
    return lines


def lumped_lines(tree, names):
    lines = []
    for node in range(len(tree.nodes)):
        if tree.g_node[node] > 0:
            lines.append(f"rg{node} {names[node]} 0 {1 / tree.g_node[node]:.17g}")
        if tree.c_node[node] > 0:
            lines.append(f"cg{node} {names[node]} 0 {tree.c_node[node]:.17g}")
    return lines


def ladder_deck(tree):
    names = electrical_names(tree)
    lines = ["* leaky tree as pi ladders", f"vsrc {names[0]} 0 dc 0 ac 1"]
    return "\n".join(lines + ladder_lines(tree, names) + lumped_lines(tree, names)) + "\n"


def time_scale(tree):
    # R C1 of the order-3 model, near the slowest pole, so the series converge well below 1 / time_scale
    y = upstream(tree).driving_point
    return y[3] / abs(y[2])


def run_ac(tree, seed, root):
    names = electrical_names(tree)
    vectors = ["i(vsrc)"] + [f"v({names[node]})" for _, node in tree.loads]
    scale = time_scale(tree)
    analysis = f"ac dec {POINTS_PER_DECADE} {1e-4 / scale:.6g} {10 / scale:.6g}"
    jobs = [spice.Job(f"tree{seed}", {})]
    data = spice.run(ladder_deck(tree), jobs, includes=[], analysis=analysis, vectors=vectors,
                     batch=f"engine_ac_{seed}", root=root, workers=1)[f"tree{seed}"]
    omega = 2 * np.pi * data[:, 0]
    columns = data[:, 1::2] + 1j * data[:, 2::2]
    return omega, -columns[:, 0], columns[:, 1:]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("engine_ac")
    return {seed: (random_leaky_tree(seed), *run_ac(random_leaky_tree(seed), seed, root)) for seed in AC_SEEDS}


# low-frequency fits

def even_odd_fit(omega, values, terms, limit):
    """Coefficients c0..c(2 terms - 1) of values = sum c_k (j omega)^k, from points below limit."""
    keep = omega <= limit
    u = (omega[keep] / limit) ** 2
    basis = np.column_stack([(-u) ** k for k in range(terms)])
    even = np.linalg.lstsq(basis, values[keep].real, rcond=None)[0]
    odd = np.linalg.lstsq(basis, values[keep].imag / (omega[keep] / limit), rcond=None)[0]
    coefficients = np.empty(2 * terms)
    coefficients[0::2] = even * limit ** -(2 * np.arange(terms))
    coefficients[1::2] = odd * limit ** -(2 * np.arange(terms) + 1)
    return coefficients


def fitted_moments(omega, admittance, scale):
    return even_odd_fit(omega, admittance, 4, FIT_TOP / scale)[:4]


# checks

@pytest.mark.parametrize("seed", AC_SEEDS)
def test_admittance_coefficients_match_ngspice(runs, seed):
    tree, omega, admittance, _ = runs[seed]
    engine = upstream(tree).driving_point
    fitted = fitted_moments(omega, admittance, time_scale(tree))
    assert fitted == pytest.approx(engine, rel=1e-3, abs=0)


@pytest.mark.parametrize("seed", AC_SEEDS)
def test_load_transfers_match_ngspice(runs, seed):
    tree, omega, _, voltages = runs[seed]
    ab = downstream(tree, upstream(tree))
    scale = time_scale(tree)
    for (_, node), voltage in zip(tree.loads, voltages.T):
        a, b = even_odd_fit(omega, 1 / voltage, 3, FIT_TOP / scale)[:2]
        assert a == pytest.approx(ab[node, 0], rel=1e-3, abs=0)
        # a load with no resistance on its path has B = 0
        assert b == pytest.approx(ab[node, 1], rel=1e-3, abs=1e-6 * scale * a)


def error_slope(tree, omega, admittance, order, low):
    model = load_model(upstream(tree).driving_point, order)
    error = np.abs(model.admittance(1j * omega) - admittance)
    ends = [np.argmin(np.abs(np.log(omega / edge))) for edge in (low, 10 * low)]
    return np.log(error[ends[1]] / error[ends[0]]) / np.log(omega[ends[1]] / omega[ends[0]])


@pytest.mark.parametrize("order", [1, 2, 3])
@pytest.mark.parametrize("seed", AC_SEEDS)
def test_model_error_falls_as_power_of_frequency(runs, seed, order):
    tree, omega, admittance, _ = runs[seed]
    slope = error_slope(tree, omega, admittance, order, SLOPE_DECADE_START / time_scale(tree))
    assert slope == pytest.approx(order + 1, abs=0.3)
