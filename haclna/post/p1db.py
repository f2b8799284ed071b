"""Input 1 dB compression point against the deck's own ac gain."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from haclna import rf
from haclna.post import report, run_folder
from haclna.spiceio import SimulatorOutputError, read_table

FREQUENCY = 5.7e9
SOURCE_OHM = 50.0

# tone of benches/p1db.sp and p1db_high.sp: a settling level, then STEPS levels of DWELL_PERIODS
SETTLE_PERIODS = 24
DWELL_PERIODS = 10
READ_PERIODS = 2
STEPS = 10
STEP_DB = 2.0
LEVELS_DBM = {"low": (-40.0, -26.0), "high": (-42.0, -28.0), "lowest": (-36.0, -22.0)}

# The settling level must read the ac gain within this, or the transient is not trusted.
SETTLED_DB = 0.2
LEVEL_DB = 0.01


def step_levels(label):
    """Source power of the settling level and of each step, in dBm."""
    small, start = LEVELS_DBM[label]
    return small, start + STEP_DB * np.arange(STEPS)


def read_ac_gain(path):
    """Gain of the deck's .ac at the tone's frequency, in dB."""
    table = read_table(path, ["frequency", "h_re", "h_im"])
    if table["frequency"].size != 1 or not math.isclose(table["frequency"][0], FREQUENCY, rel_tol=1e-9):
        raise SimulatorOutputError(f"{path}: the ac is not one point at {FREQUENCY:g} Hz")
    magnitude = abs(complex(table["h_re"][0], table["h_im"][0]))
    if not magnitude > 0:
        raise SimulatorOutputError(f"{path}: the ac gain is zero")

    # h is taken against the open-circuit source, half of which reaches a matched input
    return 20 * math.log10(2 * magnitude)


def read_window(table, stop):
    """Source power in dBm and gain in dB over the READ_PERIODS periods before stop."""
    start = stop - READ_PERIODS / FREQUENCY
    source, gain = rf.tone_gain(table["time"], table["v(src)"], table["v(rfout)"], FREQUENCY, start, stop)
    return 10 * math.log10(source**2 / (8 * SOURCE_OHM) / 1e-3), gain


def read_steps(path, label="low"):
    """Settling level's gain, and the power and gain of each step."""
    table = read_table(path, ["time", "v(src)", "v(rfout)"])
    ends = (SETTLE_PERIODS + DWELL_PERIODS * np.arange(STEPS + 1)) / FREQUENCY
    if table["time"][-1] < ends[-1] * 0.999:
        raise SimulatorOutputError(f"{path}: the transient stops at {table['time'][-1]:.4g} s, short of {STEPS} steps")
    small_dbm, levels = step_levels(label)
    readings = [read_window(table, stop) for stop in ends]

    # check the deck's levels against the script's
    pin = np.array([power for power, _ in readings])
    wrong = np.flatnonzero(np.abs(pin - np.concatenate(([small_dbm], levels))) > LEVEL_DB)
    if wrong.size:
        raise SimulatorOutputError(f"{path}: level {wrong[0]} reads {pin[wrong[0]]:.3f} dBm, not the one in haclna.post.p1db")
    gain = np.array([value for _, value in readings])
    return gain[0], pin[1:], gain[1:]


# files of each range's run in one deck
FILES = {"low": ("ac.txt", "tone.txt"), "high": ("ac.txt", "tone.txt"), "lowest": ("ac_lowest.txt", "tone_lowest.txt")}


def compression(folder, label):
    """Report one range's compression point, or print why it cannot be read and return False."""
    ac_name, tone_name = FILES[label]
    try:
        ac_db = read_ac_gain(folder / ac_name)
        small_db, pin, gain = read_steps(folder / tone_name, label)
    except (SimulatorOutputError, ValueError) as error:
        print(f"p1db: {error}", file=sys.stderr, flush=True)
        return False
    report(f"gain_{label}_ac_db", ac_db)
    report(f"settled_offset_{label}_db", small_db - ac_db)

    # refuse a transient that does not reproduce the small-signal gain
    if not abs(small_db - ac_db) <= SETTLED_DB:
        print(f"p1db: the {label} range's settling level reads {small_db - ac_db:+.3f} dB from the ac gain, "
              f"beyond {SETTLED_DB:g} dB", file=sys.stderr, flush=True)
        return False
    try:
        point = rf.p1db_dbm(pin, gain, reference_db=ac_db)
    except ValueError as error:
        print(f"p1db: {label} range: {error}", file=sys.stderr, flush=True)
        return False
    report("p1db_dbm" if label == "low" else f"p1db_{label}_dbm", point)
    report(f"compression_last_{label}_db", ac_db - gain[-1])
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--range", choices=sorted(LEVELS_DBM), nargs="+", default=["low", "lowest"],
                        help="gain ranges that the deck ran")
    labels = parser.parse_args(argv).range
    folder = run_folder()
    passed = [compression(folder, label) for label in labels]
    return 0 if all(passed) else 1


if __name__ == "__main__":
    sys.exit(main())
