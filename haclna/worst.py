"""Worst-case picks over a sweep."""

import numpy as np


def _pick(values, at, greatest):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("values must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold a number that is not finite")
    worst = values.max() if greatest else values.min()
    if at is None:
        return float(worst)

    at = np.asarray(at, dtype=float)
    if at.shape != values.shape:
        raise ValueError(f"at has shape {at.shape}, {values.shape} expected")
    if not np.all(np.isfinite(at)):
        raise ValueError("at holds a number that is not finite")

    # Break a tie at the lowest position to keep the pick independent of input order
    return float(worst), float(at[values == worst].min())


def least(values, at=None):
    """Smallest value, or (value, position) when at is given."""
    return _pick(values, at, greatest=False)


def greatest(values, at=None):
    """Largest value, or (value, position) when at is given."""
    return _pick(values, at, greatest=True)
