"""Tone amplitudes and the intercept referred to each node of the two-tone."""

import argparse
import sys

import numpy as np

from haclna import rf
from haclna.model.decks import TRANSISTOR_TWO_TONE as TWO_TONE
from haclna.model.fit import intercept_dbm
from haclna.post import report, run_folder
from haclna.spiceio import read_table

# the decks drive the model bench's transistor two-tone
TONES = TWO_TONE.tones
PRODUCTS = TWO_TONE.products
WINDOW = (TWO_TONE.settle, TWO_TONE.settle + TWO_TONE.window)
SOURCE_OHM = 50.0
NODES = ("rfin", "gate1", "s1", "d1", "s2", "d2", "gate3", "x", "d3", "out")
CURRENTS = ("i1", "i2", "i3")


def amplitudes(time, value, frequencies):
    return np.array([rf.tone_amplitude(time, value, frequency, *WINDOW) for frequency in frequencies])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dbm", type=float, default=-40.0, help="available power of each tone")
    parser.add_argument("--currents", action="store_true", help="the deck also wrote M1, M2 and M3's currents")
    args = parser.parse_args(argv)
    source_amplitude = float(np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (args.dbm / 10)))
    currents = CURRENTS if args.currents else ()
    table = read_table(run_folder() / "nodes.txt", ["time", *NODES, *currents])

    # Refer each node's products to the input: the intercept is the tone level plus half the
    # distance in dB between the fundamentals and the products at that node.
    for name in NODES + currents:
        fundamentals = amplitudes(table["time"], table[name], TONES)
        products = amplitudes(table["time"], table[name], PRODUCTS)
        unit, scale = ("ua", 1e6) if name in CURRENTS else ("mv", 1e3)
        report(f"{name}_tone_{unit}", scale * float(np.mean(fundamentals)))
        report(f"{name}_products_dbc", 20 * np.log10(np.mean(products) / np.mean(fundamentals)))
        report(f"{name}_iip3_dbm", intercept_dbm(source_amplitude, fundamentals, products))
    return 0


if __name__ == "__main__":
    sys.exit(main())
