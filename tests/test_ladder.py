"""The ladder's section count, from the tree's own R, C and G."""

import inspect
from pathlib import Path

import numpy as np
import pytest
import sympy as sp
from test_admittance import random_leaky_tree

from wurc import admittance, elmore, linear, lumped, references, response, tree
from wurc.accuracy import KNEE

CASES = Path(__file__).parent / "cases"
SAMPLE = CASES / "nets"

PIN_C = 2e-15
INACTIVE_GC = (4.36e-12, 2.357e-15)
POLY_C = 1e-15
VDD = 1.8


# leaks: poly at about 1 kOhm a um of length plus 1 kOhm of heads, and the held-off ebufn_2
def sample_tree(net):
    leaks = {k: INACTIVE_GC if leak.kind == "inactive_driver" else (1.0 / (1000.0 * leak.l_um + 1000.0), POLY_C)
             for k, leak in enumerate(net.leaks)}
    return tree.build_tree(net, {(load.cell, load.pin): PIN_C for load in net.loads}, leaks)


def sample_trees():
    return [(net.name, sample_tree(net)) for net in map(tree.read_net, sorted(SAMPLE.glob("*.toml")))]


def one_count(built):
    y, h = references.ladder_moments(built, [1])
    return y[0], h[0]


def close(found, expected, relative=1e-10):
    found, expected = np.asarray(found, dtype=float), np.asarray(expected, dtype=float)
    assert np.all(np.abs(found - expected) <= relative * np.abs(expected)), (found, expected)


# exact series from the nodal equations

def rational(value):
    return sp.Rational(repr(float(value)))


def exact_series(parent, r, g, c, terms=4):
    """Y into B and the transfer from B to every node of a lumped tree, as series in s, from its nodal equations
    solved exactly with B held at 1 V."""
    s = sp.Symbol("s")
    size = len(parent)
    matrix, drive = sp.zeros(size, size), sp.zeros(size, 1)
    matrix[0, 0], drive[0] = 1, 1
    for node in range(1, size):
        matrix[node, node] += rational(g[node]) + s * rational(c[node])
        conductance = 1 / rational(r[node])
        up = parent[node]
        matrix[node, node] += conductance
        matrix[node, up] -= conductance
        if up:
            matrix[up, up] += conductance
            matrix[up, node] -= conductance
    volts = matrix.LUsolve(drive)
    into_b = rational(g[0]) + s * rational(c[0]) + sum(
        (1 - volts[node]) / rational(r[node]) for node in range(1, size) if parent[node] == 0)
    return power_series(into_b, s, terms), [power_series(volts[node], s, terms) for node in range(size)]


def power_series(expression, s, terms):
    # long division of the exact polynomials, far quicker than sympy's series on coefficients this long
    top, bottom = (sp.Poly(part, s) for part in sp.fraction(sp.together(expression)))
    top = [top.coeff_monomial(s ** power) for power in range(terms)]
    bottom = [bottom.coeff_monomial(s ** power) for power in range(terms)]
    found = []
    for power in range(terms):
        found.append((top[power] - sum(found[k] * bottom[power - k] for k in range(power))) / bottom[0])
    return [float(value) for value in found]


def lumped_tree(parent, r, g, c):
    nodes = ["B", *(f"N{node}" for node in range(1, len(parent)))]
    return tree.tree_from_arrays(nodes, parent, r, np.zeros(len(parent)), g, c, [])


# hand cases

def test_one_resistor_into_a_capacitor():
    r, c = 2.2e3, 7e-15
    y, h = one_count(tree.tree_from_arrays(["B", "C"], [-1, 0], [0.0, r], [0.0, 0.0], [0.0, 0.0], [0.0, c],
                                           [("C", 1)]))
    close(y[1:], [c, -r * c * c, r * r * c ** 3])
    assert y[0] == 0.0
    close(h[1, :3], [1.0, -r * c, r * r * c * c])


def test_resistor_into_a_leak_and_capacitor_against_sympy():
    r, g, c = 3.3e3, 1 / 24e3, 5e-15
    y, h = one_count(lumped_tree([-1, 0], [0.0, r], [0.0, g], [0.0, c]))
    s = sp.Symbol("s")
    load = rational(g) + s * rational(c)
    for found, exact in ((y, load / (1 + rational(r) * load)), (h[1], 1 / (1 + rational(r) * load))):
        expansion = sp.series(exact, s, 0, 4).removeO()
        close(found, [float(expansion.coeff(s, power)) for power in range(4)])

    # the leak takes its share at DC
    assert h[1, 0] == pytest.approx(1 / (1 + r * g), rel=1e-14)


BRANCH = ([-1, 0, 1, 1, 3], [0.0, 800.0, 2e3, 1.5e3, 600.0], [0.0, 1e-4, 0.0, 5e-5, 2e-5],
          [1e-15, 3e-15, 2e-15, 4e-15, 1.5e-15])


@pytest.fixture(scope="module")
def branch_series():
    return exact_series(*BRANCH)


def test_two_level_branch_against_sympy(branch_series):
    y, h = one_count(lumped_tree(*BRANCH))
    exact_y, exact_h = branch_series
    close(y, exact_y)
    for node, exact in enumerate(exact_h):
        close(h[node], exact)


# the sums against a plain node-by-node recursion on the discretised tree

def nodal_moments(built):
    """Y into B (y0..y3) and h0..h2 at every node of a lumped tree, one node at a time.

    Y above a resistor is the series of Y / (1 + R Y). Moment k of the transfer comes from the currents the
    capacitors draw at moment k - 1, summed below each resistor and times that resistor, as in RICE; the leaks
    take a share, so each sum below a resistor passes up as J / (1 + R y0) and each voltage comes down as
    (m_parent - R J) / (1 + R y0).
    """
    assert not np.any(built.c), "a distributed segment; discretise the tree first"
    parent, r = built.parent.tolist(), built.r.tolist()
    c, size = built.c_node.tolist(), len(built.nodes)
    y = [[g, cap, 0.0, 0.0] for g, cap in zip(built.g_node.tolist(), c)]
    for node in range(size - 1, 0, -1):
        below, resistance = y[node], r[node]
        ratio = [1.0 + resistance * below[0], *(resistance * term for term in below[1:])]
        above = []
        for power in range(4):
            rest = below[power] - sum(above[k] * ratio[power - k] for k in range(power))
            above.append(rest / ratio[0])
        y[parent[node]] = [total + term for total, term in zip(y[parent[node]], above)]

    # DC gain, the leaks included
    gain = [1.0 + r[node] * y[node][0] for node in range(size)]
    dc = [1.0] * size
    for node in range(1, size):
        dc[node] = dc[parent[node]] / gain[node]

    moments = [dc]
    for _ in range(2):
        previous = moments[-1]
        drawn = [cap * value for cap, value in zip(c, previous)]
        for node in range(size - 1, 0, -1):
            drawn[parent[node]] += drawn[node] / gain[node]
        found = [0.0] * size
        for node in range(1, size):
            found[node] = (found[parent[node]] - r[node] * drawn[node]) / gain[node]
        moments.append(found)
    return np.array(y[0]), np.array(moments).T


@pytest.mark.parametrize("seed", range(20))
def test_ladder_sums_match_a_nodal_recursion_on_the_discretised_tree(seed):
    built = random_leaky_tree(seed)
    counts = [1, 2, 5, 64]
    y, h = references.ladder_moments(built, counts)
    for k, count in enumerate(counts):
        ladder = references.discretise(built, count)
        expected_y, expected_h = nodal_moments(ladder)
        close(y[k], expected_y, 1e-9)
        at = [ladder.nodes.index(name) for name in built.nodes]
        for power in range(3):
            scale = np.abs(expected_h[at, power]).max()
            assert np.allclose(h[k, :, power], expected_h[at, power], rtol=1e-9, atol=1e-12 * scale), (count, power)


def test_the_nodal_recursion_matches_sympy(branch_series):
    y, h = nodal_moments(lumped_tree(*BRANCH))
    exact_y, exact_h = branch_series
    close(y, exact_y)
    for node, exact in enumerate(exact_h):
        close(h[node], exact[:3])


# the sample nets

def test_a_long_wire_takes_more_than_one_section():
    net = tree.read_net(SAMPLE / "wired_plain_l4000.toml")
    built = tree.build_tree(net, {(load.cell, load.pin): PIN_C for load in net.loads}, {})
    assert 1 < references.sections_of(built) <= references.MAX_SECTIONS

    # one section already has the DC gain and the Elmore delay, so only the higher moments tell them apart
    _, h = references.ladder_moments(built, [1, references.MAX_SECTIONS])
    far = built.nodes.index("C")
    assert h[0, far, 0] == h[1, far, 0] == 1.0
    assert h[0, far, 1] == pytest.approx(h[1, far, 1], rel=1e-12)
    assert abs(h[0, far, 2] / h[1, far, 2] - 1) > 0.01


def figures_on(built, count):
    ladder = references.discretise(built, count)
    y, h = nodal_moments(ladder)
    return np.array([y[2], y[3], *(h[index, 2] for _, index in ladder.loads)])


def settled(built, count):
    coarse, fine = figures_on(built, count), figures_on(built, 2 * count)
    return all(abs(b - a) < 0.001 * abs(a) or a == b == 0.0 for a, b in zip(coarse, fine))


# on wired_plain_l0 and fanout4_long a load's h2 sets the count, elsewhere y2 at B
@pytest.mark.parametrize("name", ["wired_plain_l4000", "wired_plain_l0", "fanout4_long", "wired_ebufn_l1000",
                                  "fanout3_poly", "dlxtp_1_fanout2_poly", "stub_li1_x10_l0"])
def test_the_count_is_the_first_that_settles_on_the_discretised_tree(name):
    built = sample_tree(tree.read_net(SAMPLE / f"{name}.toml"))
    count = references.sections_of(built)
    assert settled(built, count)
    assert not any(settled(built, fewer) for fewer in range(1, count))


def test_a_zero_length_segment_is_its_parent_node():
    net = tree.read_net(SAMPLE / "wired_plain_l0.toml")
    built = sample_tree(net)
    end, stub = built.nodes.index("E"), built.nodes.index("C")
    assert built.r[stub] == built.c[stub] == 0.0
    _, h = references.ladder_moments(built, np.arange(1, 9))
    assert np.array_equal(h[:, stub], h[:, end])

    # the same tree with the load on E itself
    folded = tree.tree_from_arrays(["B", "E", "D"], [-1, 0, 1], [0.0, built.r[end], built.r[built.nodes.index("D")]],
                                   [0.0, built.c[end], built.c[built.nodes.index("D")]], [0.0] * 3,
                                   [0.0, PIN_C, 0.0], [("E", 1)])
    assert references.sections_of(built) == references.sections_of(folded) > 1


def test_segments_without_c_are_one_section():
    built = tree.tree_from_arrays(["B", "E", "C"], [-1, 0, 1], [0.0, 300.0, 1e3], [0.0, 0.0, 0.0],
                                  [0.0, 0.0, 1e-5], [0.0, 5e-15, 2e-15], [("C", 2)])
    # 107 sections of 1/107 add up to just under 1 in floating point, so a split segment would show here
    y, h = references.ladder_moments(built, [1, 107])
    assert np.array_equal(y[0], y[1])
    assert np.array_equal(h[0], h[1])
    assert references.sections_of(built) == 1


def test_a_tree_without_resistance_is_one_section():
    g, c_wire, c_node = 2e-5, [0.0, 4e-15, 9e-15], [1e-15, 2e-15, 3e-15]
    built = tree.tree_from_arrays(["B", "E", "C"], [-1, 0, 1], [0.0, 0.0, 0.0], c_wire, [0.0, g, 0.0], c_node,
                                  [("C", 2)])
    y, h = references.ladder_moments(built, [1, 107])
    assert np.all(y[:, 0] == g)
    assert y[0, 1] == y[1, 1] == pytest.approx(sum(c_wire) + sum(c_node), rel=1e-14)
    assert np.all(y[:, 2:] == 0.0)
    assert np.array_equal(h[:, 2], [[1.0, 0.0, 0.0, 0.0]] * 2)
    assert references.sections_of(built) == 1


def test_no_code_of_the_method_is_called(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("the section count called the method's code")

    for module in (admittance, elmore, lumped, response, linear):
        for name, value in list(vars(module).items()):
            if inspect.isfunction(value) and value.__module__ == module.__name__:
                monkeypatch.setattr(module, name, refuse)
            elif inspect.isclass(value) and value.__module__ == module.__name__:
                for method, member in list(vars(value).items()):
                    if inspect.isfunction(member) and not method.startswith("__"):
                        monkeypatch.setattr(value, method, refuse)
    references.unit_sections.cache_clear()
    for _, built in sample_trees():
        assert 1 <= references.sections_of(built) <= references.MAX_SECTIONS


# the former count, chosen on the engine's order-3 delays

def engine_delays(built, driver, vdd):
    """Order-3 T_AB and every T_BC of one tree."""
    moments = admittance.upstream(built)
    transfers = elmore.downstream(built, moments)
    pairs = [(float(transfers[index, 0]), float(transfers[index, 1])) for _, index in built.loads]
    figures = driver.predict(lumped.load_model(moments.y_node[0], 3), pairs, vdd)
    return np.array([figures.t_ab, *figures.t_bc])


def sections_for(built, driver, vdd):
    """Smallest N up to MAX_SECTIONS whose ladder delays lie within 0.1% (or of 40 ps) of the distributed tree's."""
    exact = engine_delays(built, driver, vdd)
    scale = np.maximum(np.abs(exact), KNEE)
    for count in range(1, references.MAX_SECTIONS + 1):
        delays = engine_delays(references.discretise(built, count), driver, vdd)
        if np.all(np.abs(delays - exact) <= references.LADDER_SHARE * scale):
            return count
    return references.MAX_SECTIONS


def made_up_driver():
    """A rising current-source driver on a made-up inverting output pair that saturates near 1 mA on either rail."""
    gate, v = np.meshgrid(np.linspace(0.0, 1.8, 37), np.round(np.arange(-0.2, 2.0 + 0.005, 0.01), 9), indexing="ij")
    up = 0.62e-3 * (0.05 * np.logaddexp(0.0, (1.8 - gate - 0.4) / 0.05)) ** 2 * np.tanh((1.8 - v) / 0.5)
    down = 0.5e-3 * (0.05 * np.logaddexp(0.0, (gate - 0.45) / 0.05)) ** 2 * np.tanh(v / 0.4)
    stage = response.OutputStage(v[0], gate[:, 0], up - down, 3e-15)
    return response.CurrentDriver(100e-12, 80e-12, True, 1.8, stage, c_miller=2e-15)


def test_sections_on_a_tiny_segment_settle_at_once():
    net = tree.read_net(CASES / "ladder" / "tiny_segment.toml")
    built = tree.build_tree(net, {("sky130_fd_sc_hd__dfxtp_1", "D"): 2e-15}, {})
    assert sections_for(built, made_up_driver(), VDD) == 1


def test_sections_grow_on_a_long_resistive_segment():
    net = tree.read_net(SAMPLE / "stub_li1_x10_l4000.toml")
    built = tree.build_tree(net, {("sky130_fd_sc_hd__dfxtp_1", "D"): 2e-15}, {0: (1 / 20e3, 0.5e-15)})
    count = sections_for(built, made_up_driver(), VDD)
    assert 1 < count <= references.MAX_SECTIONS


def test_new_count_against_the_driver_count_on_the_sample():
    # sections_for chooses on a thevenin driver's order-3 delays
    driver = linear.RampDriver(100e-12, 80e-12, 2000.0, True, VDD, 3e-15)
    rows = []
    for name, built in sample_trees():
        new, old = references.sections_of(built), sections_for(built, driver, VDD)
        assert 1 <= new <= references.MAX_SECTIONS
        if new == old:
            continue
        on_new, on_old = (engine_delays(references.discretise(built, count), driver, VDD) for count in (new, old))
        moved = 100.0 * (on_new - on_old) / on_old
        rows.append((name, new, old, moved[0], moved[1:][np.argmax(np.abs(moved[1:]))]))

    print(f"\n{len(rows)} sample nets whose section count moves (T_BC: the load that moves most)")
    print(f"{'net':36} {'new N':>6} {'old N':>6} {'T_AB %':>8} {'T_BC %':>8}")
    for name, new, old, t_ab, t_bc in rows:
        print(f"{name:36} {new:6d} {old:6d} {t_ab:+8.4f} {t_bc:+8.4f}")

    # both counts sit close to the distributed tree, so their delays barely differ
    assert all(abs(t_ab) < 0.5 and abs(t_bc) < 0.5 for *_, t_ab, t_bc in rows)
