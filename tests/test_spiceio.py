"""Simulator output reader tests."""

import shutil

import numpy as np
import pytest

from conftest import run_ngspice
from haclna.spiceio import SimulatorOutputError, read_rows, read_table

ROWS = 5


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """Files that ngspice writes from formats.sp."""
    return run_ngspice("formats.sp", tmp_path_factory.mktemp("formats"))


def garble(folder, tmp_path, name, change):
    """Copy one written file with a change applied to its text."""
    path = tmp_path / name
    text = (folder / name).read_text()
    path.write_text(change(text))
    return path


def test_table_reads_named_columns(written):
    table = read_table(written / "table.txt", ["frequency", "mag(v(out))"], rows=ROWS)
    assert table["mag(v(out))"] == pytest.approx(1 / np.abs(1 + 2j * np.pi * table["frequency"] * 1e-9), rel=1e-6)


def change_line(text, number, change):
    """Apply change to the fields of one line."""
    lines = text.splitlines()
    lines[number] = " ".join(change(lines[number].split()))
    return "\n".join(lines) + "\n"


CHANGES = {
    "cut mid-line": lambda text: text[: text.rindex("e") - 3],
    "word for a number": lambda text: change_line(text, 3, lambda fields: fields[:1] + ["abc"] + fields[2:]),
    "missing column": lambda text: "".join(" ".join(line.split()[:-1]) + "\n" for line in text.splitlines()),
    "short line": lambda text: change_line(text, 2, lambda fields: fields[:-1]),
    "row missing": lambda text: "".join(text.splitlines(keepends=True)[:-1]),
    "row added": lambda text: text + text.splitlines(keepends=True)[-1],
    "not finite": lambda text: change_line(text, 1, lambda fields: fields[:-1] + ["nan"]),
    "empty": lambda text: "",
}


@pytest.mark.parametrize("change", CHANGES.values(), ids=CHANGES.keys())
def test_table_fails_on_garbled_file(written, tmp_path, change):
    path = garble(written, tmp_path, "table.txt", change)
    with pytest.raises(SimulatorOutputError):
        read_table(path, ["frequency", "mag(v(out))", "ph(v(out))"], rows=ROWS)


def test_table_fails_on_missing_file(tmp_path):
    with pytest.raises(SimulatorOutputError, match="no such file"):
        read_table(tmp_path / "absent.txt", ["frequency"])


def test_table_fails_on_missing_name(written, tmp_path):
    with pytest.raises(SimulatorOutputError, match="no column"):
        read_table(written / "table.txt", ["frequency", "db(v(out))"])
    path = tmp_path / "table.txt"
    shutil.copy(written / "table.txt", path)
    path.write_text(path.read_text().splitlines(keepends=True)[0])
    with pytest.raises(SimulatorOutputError, match="no data"):
        read_table(path, ["frequency"])


def test_rows_fail_on_garbled_log():
    log = "gmid_row 0.1 2.0 3.0\nother 1\ngmid_row 0.2 2.5 3.5\n"
    assert read_rows(log, "gmid_row", 3, 2) == [[0.1, 2.0, 3.0], [0.2, 2.5, 3.5]]
    with pytest.raises(SimulatorOutputError):
        read_rows(log, "gmid_row", 3, 3)
    with pytest.raises(SimulatorOutputError):
        read_rows(log.replace("2.5", "x"), "gmid_row", 3, 2)
    with pytest.raises(SimulatorOutputError):
        read_rows(log.replace(" 3.5", ""), "gmid_row", 3, 2)
    with pytest.raises(SimulatorOutputError):
        read_rows(log.replace("3.5", "inf"), "gmid_row", 3, 2)
    with pytest.raises(SimulatorOutputError):
        read_rows("", "gmid_row", 3, 2)
