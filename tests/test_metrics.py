# ============================================================================
# test_metrics.py   Hamming distance, weight, flips and worst-of
# ============================================================================

import pytest

from pufrise import metrics


def test_distance_of_known_strings():
    assert metrics.fractional_hd("0010", "0110") == 0.25


def test_distance_in_both_orders():
    assert metrics.fractional_hd("0110", "0010") == 0.25
    assert metrics.fractional_hd("11110000", "00000000") == metrics.fractional_hd("00000000", "11110000") == 0.5


def test_distance_of_sequences_equals_strings():
    assert metrics.fractional_hd([0, 0, 1, 0], [0, 1, 1, 0]) == 0.25


def test_weight_of_known_string():
    assert metrics.fractional_hw("0010") == 0.25
    assert metrics.fractional_hw("1110") == 0.75


@pytest.mark.parametrize("first, second", [("0010", "011"), ("011", "0010"), ("", "")])
def test_unequal_or_empty_responses_raise(first, second):
    with pytest.raises(ValueError):
        metrics.fractional_hd(first, second)


@pytest.mark.parametrize("garbled", ["0120", "01 0", "x", [0, 2, 1], [[0, 1]]])
def test_garbled_responses_raise(garbled):
    with pytest.raises(ValueError):
        metrics.bits(garbled)


def test_inter_distance_of_three():
    # pairs: 1/4, 2/4, 1/4
    assert metrics.mean_inter_hd(["0000", "1000", "1100"]) == pytest.approx(1 / 3)


def test_inter_distance_needs_two():
    with pytest.raises(ValueError):
        metrics.mean_inter_hd(["0101"])


def test_flips_are_a_union_over_extremes():
    found = metrics.flipped("0000", ["1000", "0001", "1000"])
    assert found.tolist() == [True, False, False, True]


def test_flips_refuse_other_lengths():
    with pytest.raises(ValueError):
        metrics.flipped("0000", ["000"])


def test_worst_picks_the_largest_in_both_orders():
    assert metrics.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert metrics.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)


def test_worst_picks_the_smallest_when_asked_in_both_orders():
    assert metrics.worst({"a": 1.0, "b": 3.0}, higher_is_worse=False) == ("a", 1.0)
    assert metrics.worst({"b": 3.0, "a": 1.0}, higher_is_worse=False) == ("a", 1.0)
