"""Gain of each tone burst in the whole-circuit transient."""

import sys

import numpy as np

from haclna import rf
from haclna.post import report, run_folder
from haclna.spiceio import read_table

FREQUENCY = 5.7e9
STEPS_PER_PERIOD = 30

# bursts of 3 ns in the high, low and lowest range, and in the high range again 107 ns after the last toggle
BURSTS = {
    "gain_first_high_db": (3.097e-6, 3.10e-6),
    "gain_low_db": (3.197e-6, 3.20e-6),
    "gain_lowest_db": (3.297e-6, 3.30e-6),
    "gain_high_db": (3.407e-6, 3.41e-6),
}
READ_SECONDS = 1.5e-9

# Allow 1 fs on steps and burst ends for rounding of the written time.
EDGE_SECONDS = 1e-15


def longest_step(time, start, stop):
    """Longest step between time points that overlaps the burst [start, stop]."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise ValueError(f"the time points do not cover the burst {start:.4e}..{stop:.4e} s")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise ValueError("time runs backwards")
    overlap = (time[1:] > start + EDGE_SECONDS) & (time[:-1] < stop - EDGE_SECONDS)
    return float(steps[overlap].max())


def check_steps(time, bursts=BURSTS, frequency=FREQUENCY, steps_per_period=STEPS_PER_PERIOD):
    """Refuse a burst whose longest step is over 1/steps_per_period of a period."""
    limit = 1 / (frequency * steps_per_period)
    for start, stop in bursts.values():
        longest = longest_step(time, start, stop)
        print(f"burst at {start * 1e6:.3f} us: longest step {longest * 1e12:.3f} ps, T/{1 / (frequency * longest):.1f}", flush=True)
        if longest > limit + EDGE_SECONDS:
            raise ValueError(f"the burst at {start * 1e6:.3f} us has a step of {longest * 1e12:.3f} ps, "
                             f"over T/{steps_per_period} ({limit * 1e12:.3f} ps)")


def burst_gains(table, bursts=BURSTS, frequency=FREQUENCY):
    """Gain of each burst in dB, output over half the source voltage, read over its last 1.5 ns."""
    gains = {}
    for name, (start, stop) in bursts.items():
        _, gains[name] = rf.tone_gain(table["time"], table["v(src)"], table["v(rfout)"], frequency,
                                      stop - READ_SECONDS, stop)
    return gains


def range_figures(gains):
    """Both steps between the bursts, and the change of the high range across the toggles."""
    return {
        "step_db": gains["gain_first_high_db"] - gains["gain_low_db"],
        "step2_db": gains["gain_low_db"] - gains["gain_lowest_db"],
        "high_change_db": abs(gains["gain_first_high_db"] - gains["gain_high_db"]),
    }


def main():
    try:
        table = read_table(run_folder() / "tone.txt", ["time", "v(src)", "v(rfout)"])
        check_steps(table["time"])
        gains = burst_gains(table)
    except ValueError as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    for name, value in gains.items():
        report(name, value)
    for name, value in range_figures(gains).items():
        report(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
