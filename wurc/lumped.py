"""Lumped load models at B, equations (2) to (4) of "Efficient On-Chip Delay Estimation for Leaky Models
of Multiple-Source Nets", Section 2.1."""

import math
from dataclasses import dataclass

ORDER1_FALLBACK = "order 1, because y2 = y3 = 0"


class LoadModelError(ValueError):
    pass


# every order is one circuit, G parallel c_near parallel (r in series with c_far)
@dataclass(frozen=True)
class LoadModel:
    order: int
    g: float
    c_near: float
    r: float
    c_far: float
    fallback: str | None = None

    def admittance(self, s):
        return self.g + s * self.c_near + s * self.c_far / (1 + s * self.r * self.c_far)


def first_order(y):
    return y[0], y[1], 0.0, 0.0  # (2)


def second_order(y):
    return y[0], 0.0, -y[2] / y[1] ** 2, y[1]  # (3)


def third_order(y):
    c1 = y[2] ** 2 / y[3]  # (4)
    c2 = y[1] - c1
    r = -y[3] ** 2 / y[2] ** 3
    return y[0], c2, r, c1


def load_model(y, order) -> LoadModel:
    y = tuple(float(value) for value in y)
    if order not in (1, 2, 3):
        raise LoadModelError(f"order {order} is not 1, 2 or 3")
    if len(y) != 4 or not all(math.isfinite(value) for value in y):
        raise LoadModelError(f"need four finite coefficients, got y = {y}")
    if order > 1 and y[2] == 0 and y[3] == 0:
        return LoadModel(order, *first_order(y), fallback=ORDER1_FALLBACK)
    _check_divisors(y, order)
    parameters = (first_order, second_order, third_order)[order - 1](y)
    _check_signs(y, order, parameters)
    return LoadModel(order, *parameters)


def _check_divisors(y, order):
    for index in {1: (), 2: (1,), 3: (2, 3)}[order]:
        if y[index] == 0:
            raise LoadModelError(f"order {order} needs y{index} other than zero, y = {_listed(y)}")


def _check_signs(y, order, parameters):
    names = ("G", "C", "R", "C") if order < 3 else ("G", "C2", "R", "C1")
    for name, value in zip(names, parameters):
        if value < 0:
            raise LoadModelError(f"order {order} gives negative {name} = {value:.6g}, y = {_listed(y)}")


def _listed(y):
    return "(" + ", ".join(f"{value:.6g}" for value in y) + ")"
