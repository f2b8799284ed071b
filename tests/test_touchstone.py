"""S-parameter tables into Touchstone files."""

import numpy as np
import pytest
import skrf

from haclna import touchstone
from haclna.spiceio import SimulatorOutputError

HEADER = " frequency real(S_1_1) imag(S_1_1) real(S_1_2) imag(S_1_2) real(S_2_1) imag(S_2_1) real(S_2_2) imag(S_2_2)\n"

# every entry different, so a swapped column shows
ROWS = [
    (1e9, 0.1, -0.2, 0.01, 0.02, 3.0, -4.0, 0.5, 0.6),
    (2e9, 0.2, -0.3, 0.02, 0.03, 2.0, -3.0, 0.4, 0.5),
]


def write(path, rows, header=HEADER):
    path.write_text(header + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


def test_matched_6db_pad_from_ngspice(ngspice):
    folder = ngspice("pad_6db_sp.sp")
    network = touchstone.read_network(folder / "sparam_pad.txt", points=5)
    assert network.f == pytest.approx([1e9, 5.75e9, 10.5e9, 15.25e9, 20e9])
    assert np.all(network.z0 == 50.0)
    assert network.s_db[:, 1, 0] == pytest.approx(-6.0, abs=1e-4)
    assert network.s_db[:, 0, 1] == pytest.approx(-6.0, abs=1e-4)
    assert np.abs(network.s[:, 0, 0]) == pytest.approx(0.0, abs=1e-5)
    assert np.abs(network.s[:, 1, 1]) == pytest.approx(0.0, abs=1e-5)


def test_columns_land_on_their_entries(tmp_path):
    network = touchstone.read_network(write(tmp_path / "sparam_high.txt", ROWS), points=2)
    assert network.s[0] == pytest.approx(np.array([[0.1 - 0.2j, 0.01 + 0.02j], [3.0 - 4.0j, 0.5 + 0.6j]]))
    assert network.s[1, 1, 0] == pytest.approx(2.0 - 3.0j)


def test_written_file_reads_back_with_its_comment(tmp_path):
    network = touchstone.read_network(write(tmp_path / "sparam_high.txt", ROWS), points=2)
    written = touchstone.write_network(network, tmp_path / "out" / "haclna_high_tt.s2p", " high range, tt, extracted core")
    assert written.name == "haclna_high_tt.s2p"
    assert "! high range, tt, extracted core" in written.read_text(encoding="latin-1")
    back = skrf.Network(str(written))
    assert back.f == pytest.approx([1e9, 2e9])
    assert back.s == pytest.approx(network.s)
    assert np.all(back.z0 == 50.0)


@pytest.mark.parametrize("text", [
    HEADER + " 1e9 0.1 -0.2 0.01 0.02 3.0 -4.0 0.5 0.6\n 2e9 0.2 -0.3 0.02",
    HEADER + " 1e9 0.1 -0.2 0.01 0.02 3.0 -4.0 0.5 0.6\n 2e9 0.2 -0.3 0.02\n",
    HEADER + " 1e9 0.1 -0.2 0.01 0.02 3.0 -4.0 0.5 0.6\n 2e9 0.2 -0.3 0.02 0.03 nan -3.0 0.4 0.5\n",
    HEADER + " 1e9 0.1 -0.2 0.01 0.02 3.0 -4.0 0.5 0.6\n 2e9 0.2 -0.3 0.02 0.03 2.0 -3.0 0.4 O.5\n",
    HEADER.replace("real(S_2_1)", "real(S_2_0)") + " 1e9 0.1 -0.2 0.01 0.02 3.0 -4.0 0.5 0.6\n 2e9 0.2 -0.3 0.02 0.03 2.0 -3.0 0.4 0.5\n",
    HEADER + " 1e9 0.1 -0.2 0.01 0.02 3.0 -4.0 0.5 0.6\n 1e9 0.2 -0.3 0.02 0.03 2.0 -3.0 0.4 0.5\n",
])
def test_truncated_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "sparam_high.txt"
    path.write_text(text)
    with pytest.raises(SimulatorOutputError):
        touchstone.read_network(path, points=2)


def test_short_sweep_fails(tmp_path):
    with pytest.raises(SimulatorOutputError):
        touchstone.read_network(write(tmp_path / "sparam_high.txt", ROWS))


def test_missing_corner_writes_nothing(tmp_path):
    runs = tmp_path / "runs"
    folder = runs / "spec" / "sparams" / "tt"
    folder.mkdir(parents=True)
    sweep = [(1e9 + 1e8 * index,) + ROWS[0][1:] for index in range(touchstone.POINTS)]
    for label in touchstone.RANGES:
        write(folder / f"sparam_{label}.txt", sweep)
    with pytest.raises(SystemExit, match="ss/sparam_high.txt: no such file"):
        touchstone.main([str(runs), str(tmp_path / "out"), "tt", "ss"])
    assert not (tmp_path / "out").exists()
