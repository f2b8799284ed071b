"""Rollett k tests."""

import numpy as np
import pytest

from haclna import rf

# k = (1 - |S11|^2 - |S22|^2 + |S11 S22 - S12 S21|^2) / (2 |S12 S21|), worked by hand
STABLE = np.array([[0.3 - 0.4j, 0.1j], [-1.2 + 1.6j, 0.24 + 0.32j]])  # |D|^2 = 0.144, k = 0.734 / 0.4
UNSTABLE = np.array([[0.8j, 0.2], [3.0, -0.7]])  # |D|^2 = 0.6736, k = 0.5436 / 1.2
PAD = np.array([[0.0, 0.5**0.5], [0.5**0.5, 0.0]])  # matched 3 dB pad, k = 1.25 / 1.0


def test_known_two_ports_give_their_k():
    frequency = np.array([1e9, 5.7e9, 20e9])
    k = rf.rollett_k(frequency, np.stack([STABLE, UNSTABLE, PAD]))
    assert k == pytest.approx([1.835, 0.453, 1.25], rel=1e-9)


def test_k_does_not_depend_on_port_order():
    swapped = UNSTABLE[::-1, ::-1]
    assert rf.rollett_k([5.7e9], swapped[np.newaxis]) == pytest.approx([0.453], rel=1e-9)


def test_k_rejects_bad_input():
    with pytest.raises(ValueError):
        rf.rollett_k([1e9, 2e9], STABLE[np.newaxis])
    with pytest.raises(ValueError):
        rf.rollett_k([2e9, 1e9], np.stack([STABLE, PAD]))
    with pytest.raises(ValueError):
        rf.rollett_k([1e9], np.array([[[0.1, 0.0], [2.0, 0.1]]]))
    with pytest.raises(ValueError):
        rf.rollett_k([1e9], np.array([[[np.nan, 0.1], [2.0, 0.1]]]))
