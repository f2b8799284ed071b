"""Input 1 dB compression point from the stepped-tone transient."""

import sys

import numpy as np

from haclna import rf
from haclna.post import report, run_folder
from haclna.spiceio import read_table

FREQUENCY = 5.7e9
DWELL = 12 / FREQUENCY
STEPS = 24
SOURCE_OHM = 50.0


def main():
    table = read_table(run_folder() / "tone.txt", ["time", "v(src)", "v(rfout)"])
    if table["time"][-1] < STEPS * DWELL * 0.999:
        raise SystemExit(f"the transient stops at {table['time'][-1]:.3e} s, short of {STEPS} steps")
    pin, gain = [], []
    for step in range(STEPS):

        # read the last half of each step, after the tanks have settled
        start = (step + 0.5) * DWELL
        stop = (step + 1) * DWELL
        source = rf.tone_amplitude(table["time"], table["v(src)"], FREQUENCY, start, stop)
        output = rf.tone_amplitude(table["time"], table["v(rfout)"], FREQUENCY, start, stop)
        pin.append(10 * np.log10(source**2 / (8 * SOURCE_OHM) / 1e-3))
        gain.append(20 * np.log10(output / (source / 2)))
    report("p1db_dbm", rf.p1db_dbm(np.array(pin), np.array(gain)))
    report("gain_low_ss_db", float(np.mean(gain[:3])))
    report("pin_last_dbm", pin[-1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
