"""Noise figure over the band from the noise bench."""

import sys

from haclna import rf, worst
from haclna.post import report, run_folder
from haclna.spiceio import read_table


def main():
    table = read_table(run_folder() / "noise.txt", ["frequency", "inoise_spectrum"], rows=21)
    nf = rf.noise_figure_db(table["inoise_spectrum"])
    value, frequency = worst.greatest(nf, at=table["frequency"])
    report("nf_db", value)
    report("nf_worst_ghz", frequency / 1e9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
