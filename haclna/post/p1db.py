"""Input 1 dB compression point from the stepped-tone transient."""

import sys
from pathlib import Path

import numpy as np

from haclna import rf
from haclna.post import report, run_folder
from haclna.spiceio import SimulatorOutputError, read_table

FREQUENCY = 5.7e9
DWELL = 12 / FREQUENCY
STEPS = 12
SOURCE_OHM = 50.0


def read_steps(path):
    """Input power and gain of each step that the P1dB is read from."""
    table = read_table(path, ["time", "v(src)", "v(rfout)"])
    if table["time"][-1] < STEPS * DWELL * 0.999:
        raise SimulatorOutputError(f"{path}: the transient stops at {table['time'][-1]:.3e} s, short of {STEPS} steps")
    pin, gain = [], []

    # Skip the first step, because it starts the tanks from rest and reads about 0.5 dB low.
    for step in range(1, STEPS):

        # read the last half of each step, after the tanks have settled
        start = (step + 0.5) * DWELL
        stop = (step + 1) * DWELL
        source = rf.tone_amplitude(table["time"], table["v(src)"], FREQUENCY, start, stop)
        output = rf.tone_amplitude(table["time"], table["v(rfout)"], FREQUENCY, start, stop)
        pin.append(10 * np.log10(source**2 / (8 * SOURCE_OHM) / 1e-3))
        gain.append(20 * np.log10(output / (source / 2)))
    return np.array(pin), np.array(gain)


def main():
    pin, gain = read_steps(Path(run_folder()) / "tone.txt")
    report("p1db_dbm", rf.p1db_dbm(pin, gain))
    report("gain_low_ss_db", float(np.mean(gain[:3])))
    report("pin_last_dbm", pin[-1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
