import pytest

from measure.agreement import largest_difference


def test_largest_difference_either_way():
    assert largest_difference([51, 204, 332], [51, 206, 331]) == 2
    assert largest_difference([51, 206, 331], [51, 204, 332]) == 2
    assert largest_difference([1000, 10], [1003, 10]) == 3


def test_equal_codes():
    assert largest_difference([0, 1023], [0, 1023]) == 0


def test_mismatched_or_garbled_lists_fail():
    with pytest.raises(ValueError):
        largest_difference([1, 2], [1])
    with pytest.raises(ValueError):
        largest_difference([], [])
    with pytest.raises(ValueError):
        largest_difference([1024], [3])
    with pytest.raises(ValueError):
        largest_difference([2.5], [3])
