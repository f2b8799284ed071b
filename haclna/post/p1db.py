"""Input 1 dB compression point from the stepped-tone transient."""

import argparse
import sys
from pathlib import Path

import numpy as np

from haclna import rf
from haclna.post import report, run_folder
from haclna.spiceio import SimulatorOutputError, read_table

FREQUENCY = 5.7e9
DWELL = 8 / FREQUENCY
READ_PERIODS = 2
SOURCE_OHM = 50.0

# steps of the bench's tone, the first one included: count, first level and rise (dBm, dB)
STEPS = 9
FIRST_DBM = -28.0
STEP_DB = 2.5


def read_steps(path, steps=STEPS):
    """Input power and gain of each step that the P1dB is read from."""
    table = read_table(path, ["time", "v(src)", "v(rfout)"])
    if table["time"][-1] < steps * DWELL * 0.999:
        raise SimulatorOutputError(f"{path}: the transient stops at {table['time'][-1]:.3e} s, short of {steps} steps")
    pin, gain = [], []

    # Skip the first step, because it starts the tanks from rest.
    for step in range(1, steps):

        # read the last periods of each step
        stop = (step + 1) * DWELL
        start = stop - READ_PERIODS / FREQUENCY
        source = rf.tone_amplitude(table["time"], table["v(src)"], FREQUENCY, start, stop)
        output = rf.tone_amplitude(table["time"], table["v(rfout)"], FREQUENCY, start, stop)
        pin.append(10 * np.log10(source**2 / (8 * SOURCE_OHM) / 1e-3))
        gain.append(20 * np.log10(output / (source / 2)))
    return np.array(pin), np.array(gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", choices=("low",), default="low", help="gain range of the tone")
    args = parser.parse_args(argv)
    pin, gain = read_steps(Path(run_folder()) / "tone.txt")
    report("p1db_dbm" if args.range == "low" else "p1db_lowest_dbm", rf.p1db_dbm(pin, gain))
    report(f"gain_{args.range}_ss_db", float(np.mean(gain[:3])))
    report(f"pin_last_{args.range}_dbm", pin[-1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
