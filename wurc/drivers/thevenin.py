"""The paper's driver model: a source ramping from rail to rail over tr, t0 after the input's 50% crossing, behind a
resistor rd, with the cell's own output capacitance at B."""

from dataclasses import dataclass
from typing import ClassVar

import numpy as np

from wurc import linear
from wurc.drivers.common import DECKS, EDGES, PICO, Edge, placed_starts, search

PLAY_DECK = DECKS / "driver_play_thevenin.sp"

# ramp times (shares of the fit window's span) and resistances (shares of the one that puts the window's span at
# 2.2 time constants of the whole load) tried before the least-squares search. Two starts are needed: one alone
# missed the best fit by up to 17 times its cost on dfxtp_2's fit grid, while a third lowered none by 1e-6.
TR_SHARES = (0.02, 0.1, 0.3, 0.8, 1.5)
RD_SHARES = (0.25, 0.5, 1.0, 2.0)
STARTS = 2

# t0 and tr in ps, rd in kOhm
KILO = 1e3
BOUNDS = ([-1e4, 1e-1, 1e-3], [1e4, 2e4, 1e3])


@dataclass(frozen=True)
class TheveninModel:
    """What every run of one edge shares: the cell's output capacitance at B."""
    c_out: float

    name: ClassVar[str] = "thevenin"
    PARAMETERS: ClassVar[tuple] = ("t0", "tr", "rd")
    POSITIVE: ClassVar[tuple] = ("tr", "rd")

    def driver(self, t0, tr, rd, rising, vdd):
        return linear.RampDriver(t0, tr, rd, rising, vdd, self.c_out)

    def constants(self):
        return {}

    def play_template(self):
        return PLAY_DECK.read_text()

    def play_step(self, driver, load):
        return play_step(driver, load)


def fit_edge(edge: Edge, load, rising, vdd, where, model: TheveninModel):
    """t0, tr and rd of the ramp and resistor that best match the measured window, T_AB and slew; with the rms
    misfit and cost.

    One resistor cannot follow both the saturated part of the edge and the tail, where a leak puts the level, so
    the run's T_AB and slew are fitted beside the window. Each tried shape is placed so that its T_AB is the
    run's, and the best ones start the search.
    """
    def build(t0, tr, rd):
        return model.driver(t0, tr, rd, rising, vdd)

    def make(x):
        return build(x[0] * PICO, x[1] * PICO, x[2] * KILO)

    span = edge.times[-1] - edge.times[0]
    rd = span / (2.2 * (model.c_out + load.c_near + load.c_far))
    low, high = BOUNDS[0][2] * KILO, BOUNDS[1][2] * KILO
    shapes = [(tr_share * span, min(max(rd_share * rd, low), high)) for tr_share in TR_SHARES
              for rd_share in RD_SHARES]
    starts = placed_starts(edge, load, vdd, where, build, make, shapes, (PICO, KILO), STARTS)
    return search(edge, load, vdd, where, make, starts, BOUNDS)


def models_of(table):
    """The thevenin model of each edge from a cell's table in a model file."""
    c_out = float(table["c_out"])
    if not c_out > 0:
        raise ValueError(f"c_out = {c_out}")
    if not isinstance(table["thevenin"], dict):
        raise ValueError("thevenin is not a table")
    return {edge_name: TheveninModel(c_out) for edge_name, _ in EDGES}


def time_constants(driver, load):
    """Time constants of rd, c_out and the lumped load, from the node equations' eigenvalues."""
    c_b = driver.c_out + load.c_near + (load.c_far if load.r == 0 else 0.0)
    far = load.r > 0 and load.c_far > 0
    conductance = np.array([[1 / driver.rd + load.g + (1 / load.r if far else 0.0)]])
    capacitance = np.array([c_b])
    if far:
        conductance = np.array([[conductance[0, 0], -1 / load.r], [-1 / load.r, 1 / load.r]])
        capacitance = np.array([c_b, load.c_far])
    kept = capacitance > 0
    if not np.any(kept):
        return []

    # a node with no capacitance follows the others at once, so it is folded into them
    inner = conductance[np.ix_(kept, kept)]
    if not np.all(kept):
        cut = ~kept
        inner = inner - conductance[np.ix_(kept, cut)] @ np.linalg.solve(conductance[np.ix_(cut, cut)],
                                                                         conductance[np.ix_(cut, kept)])
    rates = np.linalg.eigvals(inner / capacitance[kept][:, None])
    return sorted(float(1 / rate.real) for rate in rates)


def play_step(driver, load):
    """The time scale a playback run must resolve: the ramp, or the fastest time constant where the ramp is
    shorter, but never more than the slowest."""
    taus = time_constants(driver, load)
    if not taus:
        return driver.tr
    return min(max(driver.tr, taus[0]), taus[-1])
