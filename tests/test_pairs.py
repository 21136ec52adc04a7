# ---------------------------------------------------------------------------
# test_pairs.py   Pair statistics of one mismatch sample
# ---------------------------------------------------------------------------

import itertools
import math

import pytest

from ibmeasure.pairs import PairError, pair_mean_square_pct2, pair_rms_pct


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_equal_outputs_give_zero():
    values = {f"o{n}": 1e-6 for n in range(8)}
    assert pair_mean_square_pct2(values) == 0.0


def test_one_output_high_by_one_percent():
    # eight outputs, one at 1.01: 7 of 28 pairs differ by 0.01 of a mean of 1.00125
    values = {f"o{n}": 1.0 for n in range(8)}
    values["o3"] = 1.01
    expected = 7 / 28 * (1.0 / 1.00125) ** 2
    assert pair_mean_square_pct2(values) == pytest.approx(expected, rel=1e-12)


def test_two_banks_apart():
    # four at 0.99 and four at 1.01: 16 of 28 pairs differ by 2 %
    values = {f"s{n}": 0.99e-6 for n in range(4)} | {f"o{n}": 1.01e-6 for n in range(4)}
    assert pair_mean_square_pct2(values) == pytest.approx(16 / 28 * 4.0, rel=1e-9)
    assert pair_rms_pct(values) == pytest.approx(math.sqrt(16 / 28 * 4.0), rel=1e-9)


def test_unit_free_and_order_free():
    values = {"a": 1.0, "b": 1.02, "c": 0.97}
    scaled = {k: 1e-6 * v for k, v in reversed(values.items())}
    assert pair_mean_square_pct2(scaled) == pytest.approx(pair_mean_square_pct2(values), rel=1e-12)


def test_chosen_pairs():
    values = {"s0": 1.0, "s1": 1.0, "o0": 1.02, "o1": 1.02}
    within = [("s0", "s1"), ("o0", "o1")]
    between = list(itertools.product(["s0", "s1"], ["o0", "o1"]))
    assert pair_rms_pct(values, within) == 0.0
    assert pair_rms_pct(values, between) == pytest.approx(2 / 1.01, rel=1e-12)


def test_sign_of_difference_does_not_matter():
    assert pair_mean_square_pct2({"a": 1.0, "b": 1.1}) == pair_mean_square_pct2({"a": 1.1, "b": 1.0})


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [
    {},
    {"a": 1e-6},
    {"a": 1e-6, "b": float("nan")},
    {"a": 1e-6, "b": float("inf")},
    {"a": 1e-6, "b": "1e-6"},
    {"a": -1e-6, "b": -1e-6},
])
def test_bad_values_fail(values):
    with pytest.raises(PairError):
        pair_mean_square_pct2(values)


def test_no_pairs_fail():
    with pytest.raises(PairError):
        pair_mean_square_pct2({"a": 1.0, "b": 1.0}, [])
