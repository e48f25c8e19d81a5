"""The error of a predicted figure against ngspice, as every bench and report takes it."""

import math
from dataclasses import dataclass

# a bound reads as a share of the ngspice figure, or of this where the figure is smaller
KNEE = 40e-12
MISS_PCT = 100.0


class AccuracyError(RuntimeError):
    pass


def error_pct(predicted, reference, where=""):
    """Predicted minus reference, as a share of the reference or of the knee where that is smaller.

    A prediction that never crossed its threshold (nan) is a miss of the whole figure. A missing reference is
    a failed measurement and stops the bench.
    """
    if reference is None or not math.isfinite(reference):
        raise AccuracyError(f"{where}: reference figure is missing ({reference})")
    if predicted is None or not math.isfinite(predicted):
        return MISS_PCT
    return 100.0 * (predicted - reference) / max(abs(reference), KNEE)


@dataclass(frozen=True)
class Worst:
    value: float
    where: str


def worst(errors):
    """Largest error by magnitude among (where, error_pct) pairs; an empty class is an error."""
    errors = list(errors)
    if not errors:
        raise AccuracyError("no error to take the worst of")
    where, value = max(errors, key=lambda pair: abs(pair[1]))
    return Worst(abs(value), where)
