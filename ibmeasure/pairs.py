# ---------------------------------------------------------------------------
# pairs.py   Output-to-output differences of one mismatch sample
# ---------------------------------------------------------------------------

"""Pair statistics of the outputs of one sample, relative to their mean."""

import itertools
import math


class PairError(ValueError):
    """Fewer than two outputs, or an output that is not a finite current."""


def _checked(values):
    if len(values) < 2:
        raise PairError(f"{len(values)} outputs, a pair needs two")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PairError(f"output {name} is {value!r}, not a finite current")
    mean = sum(values.values()) / len(values)
    if mean <= 0:
        raise PairError(f"mean output {mean!r} is not positive")
    return mean


def pair_mean_square_pct2(values, pairs=None):
    """Mean over pairs of the squared difference over the mean output, in %2."""
    mean = _checked(values)
    pairs = list(pairs) if pairs is not None else list(itertools.combinations(values, 2))
    if not pairs:
        raise PairError("no pairs")
    squares = [(100 * (values[a] - values[b]) / mean) ** 2 for a, b in pairs]
    return sum(squares) / len(squares)


def pair_rms_pct(values, pairs=None):
    """Root mean square over pairs of the difference over the mean, in %."""
    return math.sqrt(pair_mean_square_pct2(values, pairs))
