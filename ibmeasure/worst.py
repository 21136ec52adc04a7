# ---------------------------------------------------------------------------
# worst.py   Worst case among corner or sample results
# ---------------------------------------------------------------------------

"""Pick of the worst result among named or indexed values."""

import math
from collections.abc import Mapping


SENSES = ("max", "min")


def pick_worst(values, sense):
    """(name or index, value) of the largest or smallest value; ties keep the first."""
    if sense not in SENSES:
        raise ValueError(f"sense must be one of {SENSES}, got {sense!r}")
    if isinstance(values, (str, bytes)):
        raise TypeError("values must be a mapping or a sequence of numbers")

    items = list(values.items() if isinstance(values, Mapping) else enumerate(values))
    if not items:
        raise ValueError("no values to pick from")

    checked = []
    for key, value in items:
        number = float(value)
        if math.isnan(number):
            raise ValueError(f"value for {key!r} is NaN")
        checked.append((key, number))

    worst = checked[0]
    for key, number in checked[1:]:
        if (number > worst[1]) if sense == "max" else (number < worst[1]):
            worst = (key, number)
    return worst
