"""Least Rollett k from 1 to 20 GHz, in each range."""

import sys

import numpy as np

from haclna import rf, worst
from haclna.post import report, run_folder
from haclna.spiceio import read_table

PARAMETERS = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")
POINTS = 191


def read_sparameters(path):
    """Read one .sp sweep into frequency and an (N, 2, 2) matrix."""
    columns = ["frequency"]
    for name in PARAMETERS:
        columns += [f"real({name})", f"imag({name})"]
    table = read_table(path, columns, rows=POINTS)
    matrix = np.empty((POINTS, 2, 2), dtype=complex)
    for index, name in enumerate(PARAMETERS):
        row, column = divmod(index, 2)
        matrix[:, row, column] = table[f"real({name})"] + 1j * table[f"imag({name})"]
    return table["frequency"], matrix


def main():
    for label in ("high", "low", "lowest"):
        frequency, matrix = read_sparameters(run_folder() / f"sparam_{label}.txt")
        value, where = worst.least(rf.rollett_k(frequency, matrix), at=frequency)
        report("k_min", value)
        report(f"k_min_{label}_ghz", where / 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
