"""Gain of each tone burst in the whole-circuit transient."""

import sys

import numpy as np

from haclna import rf
from haclna.post import report, run_folder
from haclna.spiceio import read_table

FREQUENCY = 5.7e9

# last 1.5 ns of each 3 ns burst: high, low, then high 100 ns after the second toggle
WINDOWS = {
    "gain_first_high_db": (3.0985e-6, 3.10e-6),
    "gain_low_db": (3.1985e-6, 3.20e-6),
    "gain_high_db": (3.3085e-6, 3.31e-6),
}


def main():
    table = read_table(run_folder() / "tone.txt", ["time", "v(src)", "v(rfout)"])
    if table["time"][-1] < 3.31e-6 * 0.9999:
        raise SystemExit(f"the transient stops at {table['time'][-1]:.4e} s")
    for name, (start, stop) in WINDOWS.items():
        source = rf.tone_amplitude(table["time"], table["v(src)"], FREQUENCY, start, stop)
        output = rf.tone_amplitude(table["time"], table["v(rfout)"], FREQUENCY, start, stop)
        report(name, 20 * np.log10(output / (source / 2)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
