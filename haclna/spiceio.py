"""Strict readers of what ngspice writes."""

import math
from pathlib import Path

import numpy as np


class SimulatorOutputError(ValueError):
    """Raised when a simulator file is missing, truncated or garbled."""


def _numbers(fields, where):
    """Return the fields as finite floats, or raise SimulatorOutputError."""
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise SimulatorOutputError(f"{where}: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise SimulatorOutputError(f"{where}: a value is not finite")
    return values


def read_table(path, columns, rows=None):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Every line must carry one number a column. A short line, a word where a
    number belongs, a missing column or a count of rows other than the one
    asked for raises SimulatorOutputError.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulatorOutputError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise SimulatorOutputError(f"{path}: last line is cut off")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulatorOutputError(f"{path}: empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise SimulatorOutputError(f"{path}: no column {', '.join(missing)}")
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise SimulatorOutputError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        data.append(_numbers(fields, f"{path}:{number}"))
    if not data:
        raise SimulatorOutputError(f"{path}: header but no data")
    if rows is not None and len(data) != rows:
        raise SimulatorOutputError(f"{path}: {len(data)} rows, {rows} expected")
    array = np.array(data)
    return {name: array[:, header.index(name)] for name in columns}


def read_rows(text, tag, width, rows):
    """Read the lines of simulator output that start with tag.

    Each must carry width numbers, and exactly rows such lines must appear.
    """
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise SimulatorOutputError(f"{tag}: {len(fields) - 1} fields, {width} expected: {line!r}")
        found.append(_numbers(fields[1:], f"{tag}: {line!r}"))
    if len(found) != rows:
        raise SimulatorOutputError(f"{tag}: {len(found)} rows, {rows} expected")
    return found

