"""Strict readers of what ngspice writes."""

import math
from pathlib import Path

import numpy as np


class SimulatorOutputError(ValueError):
    """Raised when a simulator file is missing, truncated or garbled."""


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
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulatorOutputError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulatorOutputError(f"{path}:{number}: a value is not finite")
        data.append(values)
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
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise SimulatorOutputError(f"{tag}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulatorOutputError(f"{tag}: a value is not finite in {line!r}")
        found.append(values)
    if len(found) != rows:
        raise SimulatorOutputError(f"{tag}: {len(found)} rows, {rows} expected")
    return found


def read_wrdata(path, count, rows=None):
    """Read count vectors from a wrdata file written without wr_vecnames.

    This is ngspice's default form, also without wr_singlescale. Each vector
    takes a scale column followed by its value (real vectors) or by its real
    and imaginary parts (complex vectors), so a line holds 2 * count or
    3 * count numbers. Every vector must be of one kind and share the scale.
    Returns the scale and an array of shape (count, rows), complex for
    complex vectors.
    """
    path = Path(path)
    if count < 1:
        raise ValueError("count must be at least 1")
    if not path.is_file():
        raise SimulatorOutputError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SimulatorOutputError(f"{path}: empty")
    if not text.endswith("\n"):
        raise SimulatorOutputError(f"{path}: last line is cut off")

    # Tell real from complex by the width of the first line
    lines = [line for line in text.splitlines() if line.strip()]
    width = len(lines[0].split())
    if width == 2 * count:
        step = 2
    elif width == 3 * count:
        step = 3
    else:
        raise SimulatorOutputError(f"{path}:1: {width} fields, {2 * count} or {3 * count} expected for {count} vectors")

    # Parse every line
    data = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != width:
            raise SimulatorOutputError(f"{path}:{number}: {len(fields)} fields, {width} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulatorOutputError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise SimulatorOutputError(f"{path}:{number}: a value is not finite")
        if any(values[column] != values[0] for column in range(0, width, step)):
            raise SimulatorOutputError(f"{path}:{number}: the vectors disagree on the scale")
        data.append(values)
    if rows is not None and len(data) != rows:
        raise SimulatorOutputError(f"{path}: {len(data)} rows, {rows} expected")

    # Split into scale and vectors
    array = np.array(data)
    scale = array[:, 0]
    if step == 2:
        vectors = array[:, 1::2].T
    else:
        vectors = (array[:, 1::3] + 1j * array[:, 2::3]).T
    return scale, vectors
