"""Tone amplitudes and the intercept referred to each node of the two-tone."""

import argparse
import sys

import numpy as np

from haclna import rf
from haclna.model.fit import intercept_dbm
from haclna.post import report, run_folder
from haclna.spiceio import read_table

TONES = (5.6e9, 5.7e9)
PRODUCTS = (5.5e9, 5.8e9)
WINDOW = (4e-9, 14e-9)
SOURCE_OHM = 50.0
NODES = ("rfin", "gate1", "s1", "d1", "s2", "d2", "gate3", "x", "d3", "out")
CURRENTS = ("i1", "i2", "i3")


def amplitudes(time, value, frequencies):
    return np.array([rf.tone_amplitude(time, value, frequency, *WINDOW) for frequency in frequencies])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dbm", type=float, default=-40.0, help="available power of each tone")
    args = parser.parse_args(argv)
    source_amplitude = float(np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (args.dbm / 10)))
    path = run_folder() / "nodes.txt"
    table = read_table(path, ["time", *NODES])

    # the drawn core's deck has no device currents
    header = path.read_text(errors="replace").split("\n", 1)[0].split()
    currents = tuple(name for name in CURRENTS if name in header)
    if currents:
        table = read_table(path, ["time", *NODES, *currents])

    # Refer each node's products to the input: the intercept is the tone level plus half the
    # distance in dB between the fundamentals and the products at that node.
    for name in NODES + currents:
        fundamentals = amplitudes(table["time"], table[name], TONES)
        products = amplitudes(table["time"], table[name], PRODUCTS)
        unit = "ua" if name in CURRENTS else "mv"
        report(f"{name}_tone_{unit}", 1e3 * (1e3 if name in CURRENTS else 1) * float(np.mean(fundamentals)))
        report(f"{name}_products_dbc", 20 * np.log10(np.mean(products) / np.mean(fundamentals)))
        report(f"{name}_iip3_dbm", intercept_dbm(source_amplitude, fundamentals, products))
    return 0


if __name__ == "__main__":
    sys.exit(main())
