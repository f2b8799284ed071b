"""Touchstone files of the amplifier."""

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from haclna.spiceio import SimulatorOutputError, read_table

PARAMETERS = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")
POINTS = 191
RANGES = ("high", "low", "lowest")
Z0_OHM = 50.0


def read_network(path, points=POINTS):
    """Read one sp sweep written by wrdata into a 50 Ohm skrf.Network."""
    columns = ["frequency"]
    for name in PARAMETERS:
        columns += [f"real({name})", f"imag({name})"]
    table = read_table(path, columns, rows=points)
    frequency = table["frequency"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SimulatorOutputError(f"{path}: frequencies are not positive and rising")

    # Fill S row by row, S_1_2 being port 1 driven from port 2
    s = np.empty((points, 2, 2), dtype=complex)
    for index, name in enumerate(PARAMETERS):
        row, column = divmod(index, 2)
        s[:, row, column] = table[f"real({name})"] + 1j * table[f"imag({name})"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0_OHM)


def write_network(network, path, comment):
    """Write network as a two-port Touchstone file with frequencies in GHz."""
    network.comments = comment
    network.frequency.unit = "GHz"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(filename=path.stem, dir=path.parent, form="ri")
    written = path.with_suffix(".s2p")
    if not written.is_file():
        raise RuntimeError(f"{written} was not written")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="output folder of the sparams bench's signoff sim")
    parser.add_argument("out", type=Path, help="folder for the .s2p files")
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args(argv)

    # Read every run before writing anything
    networks = {}
    try:
        for corner in arguments.corners:
            for label in RANGES:
                path = arguments.runs / "spec" / "sparams" / corner / f"sparam_{label}.txt"
                print(f"touchstone: reading {path}", flush=True)
                networks[label, corner] = read_network(path)
    except SimulatorOutputError as error:
        raise SystemExit(f"touchstone: {error}") from None

    # Write one file for each range and corner
    for (label, corner), network in networks.items():
        comment = f" haclna, {label} range, corner {corner}, extracted core, amplifier alone between 50 Ohm ports"
        written = write_network(network, arguments.out / f"haclna_{label}_{corner}.s2p", comment)
        print(f"touchstone: wrote {written}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
