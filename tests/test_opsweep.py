"""Operating-point sweep log reader tests."""

import subprocess

import pytest

from haclna import opsweep

# a supply into a divider, converged by the direct op
DIVIDER = ["Vsup vdd 0 1", "R1 vdd mid 1k", "R2 mid 0 1k"]

# a current source into a capacitor alone has no DC solution
STUCK = ["Vsup vdd 0 1", "R1 vdd 0 1k", "I1 0 island 1m", "C1 island 0 1p"]


def simulate(circuit, folder):
    """Run a circuit with the sweep's own control block and return its log."""
    deck = folder / "op.sp"
    deck.write_text("\n".join(["operating point reader test", *circuit, *opsweep.control_lines()]) + "\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def test_converged_log_gives_the_direct_path_and_the_current(tmp_path):
    result = opsweep.read_log(simulate(DIVIDER, tmp_path))
    assert result.path == "direct"
    assert result.idd_ma == pytest.approx(0.5, rel=1e-6)


def test_failed_log_gives_no_current(tmp_path):
    log = simulate(STUCK, tmp_path)
    assert "Transient op started" not in log
    result = opsweep.read_log(log)
    assert result.path == "failed"
    assert result.idd_ma is None
    assert not result.converged


def test_truncated_log_is_incomplete(tmp_path):
    log = simulate(DIVIDER, tmp_path)
    result = opsweep.read_log(log[: log.index(opsweep.END)])
    assert result.path == "incomplete"
    assert result.idd_ma is None


def test_stepping_notes_name_the_path():
    tail = "opsweep_idd_ma = 6.01\nopsweep_end\n"
    gmin = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    source = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert opsweep.read_log(gmin + tail) == opsweep.Result("gmin", 6.01)
    assert opsweep.read_log(source + tail) == opsweep.Result("source", 6.01)


def test_combinations_cover_every_corner_once():
    names = [combination.name for combination in opsweep.combinations()]
    assert len(names) == len(set(names)) == 48
    assert "ss_m40C_0v9_rbcs_cbcs" in names
