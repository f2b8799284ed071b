"""Worst-case pick tests."""

import numpy as np
import pytest

from haclna import worst

FREQUENCY = np.array([5.60e9, 5.65e9, 5.70e9, 5.75e9, 5.80e9])
NF_DB = np.array([3.1, 2.9, 2.8, 3.4, 3.0])
GAIN_DB = np.array([21.0, 22.5, 23.0, 22.0, 20.5])


def orders(size):
    """Forward, reversed and two shuffled orders."""
    generator = np.random.default_rng(7)
    return [np.arange(size), np.arange(size)[::-1], generator.permutation(size), generator.permutation(size)]


@pytest.mark.parametrize("order", orders(5), ids=["forward", "reversed", "shuffled", "shuffled again"])
def test_picks_hold_in_any_order(order):
    assert worst.greatest(NF_DB[order], at=FREQUENCY[order]) == (3.4, 5.75e9)
    assert worst.least(NF_DB[order], at=FREQUENCY[order]) == (2.8, 5.70e9)
    assert worst.least(GAIN_DB[order], at=FREQUENCY[order]) == (20.5, 5.80e9)
    assert worst.greatest(GAIN_DB[order]) == 23.0
    assert worst.least(list(GAIN_DB[order])) == 20.5


@pytest.mark.parametrize("order", orders(4), ids=["forward", "reversed", "shuffled", "shuffled again"])
def test_tie_goes_to_the_lowest_position(order):
    values = np.array([1.2, 0.9, 1.5, 0.9])
    at = np.array([1e9, 2e9, 3e9, 4e9])
    assert worst.least(values[order], at=at[order]) == (0.9, 2e9)


@pytest.mark.parametrize("pick", [worst.least, worst.greatest])
def test_picks_reject_bad_input(pick):
    with pytest.raises(ValueError):
        pick([])
    with pytest.raises(ValueError):
        pick([1.0, float("nan"), 2.0])
    with pytest.raises(ValueError):
        pick([1.0, float("inf")])
    with pytest.raises(ValueError):
        pick([1.0, 2.0], at=[1e9])
    with pytest.raises(ValueError):
        pick([1.0, 2.0], at=[1e9, float("nan")])
