# ---------------------------------------------------------------------------
# test_worst.py   Worst-case pick over corners and samples
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ibmeasure.worst import pick_worst


# ---------------------------------------------------------------------------
# Sequences
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, sense, expected", [
    ([1, 3], "max", (1, 3.0)),
    ([3, 1], "max", (0, 3.0)),
    ([1, 3], "min", (0, 1.0)),
    ([3, 1], "min", (1, 1.0)),
    ([-2.5, 7, 0.1, 7], "max", (1, 7.0)),
    ([-2.5, 7, 0.1, -2.5], "min", (0, -2.5)),
    ((4.0,), "min", (0, 4.0)),
])
def test_sequence(values, sense, expected):
    assert pick_worst(values, sense) == expected


def test_numpy_array():
    assert pick_worst(np.array([0.9e-6, 1.3e-6, 1.1e-6]), "max") == (1, 1.3e-6)


def test_infinity_is_a_value():
    assert pick_worst([1.0, math.inf], "max") == (1, math.inf)


# ---------------------------------------------------------------------------
# Mappings
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, sense, expected", [
    ({"tt_27": 1.0e-6, "ff_85": 1.4e-6}, "max", ("ff_85", 1.4e-6)),
    ({"ff_85": 1.4e-6, "tt_27": 1.0e-6}, "max", ("ff_85", 1.4e-6)),
    ({"tt_27": 1.0e-6, "ss_m20": 0.7e-6}, "min", ("ss_m20", 0.7e-6)),
    ({"ss_m20": 0.7e-6, "tt_27": 1.0e-6}, "min", ("ss_m20", 0.7e-6)),
])
def test_mapping(values, sense, expected):
    assert pick_worst(values, sense) == expected


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[1.0, math.nan], {"tt_27": math.nan}, [np.nan]])
@pytest.mark.parametrize("sense", ["max", "min"])
def test_nan_raises(values, sense):
    with pytest.raises(ValueError, match="NaN"):
        pick_worst(values, sense)


@pytest.mark.parametrize("values", [[], {}, ()])
def test_empty_raises(values):
    with pytest.raises(ValueError, match="no values"):
        pick_worst(values, "max")


def test_bad_sense_raises():
    with pytest.raises(ValueError, match="sense"):
        pick_worst([1.0], "largest")


def test_string_raises():
    with pytest.raises(TypeError):
        pick_worst("13", "max")
