"""Shared test fixtures."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Import the package from this tree, also under a bare pytest command
sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    # Name each test as it runs
    config.option.verbose = max(config.option.verbose, 1)


def run_ngspice(deck, folder):
    """Run one deck of tests/cases in batch mode inside folder."""
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / deck)],
        cwd=folder,
        capture_output=True,
        text=True,
        timeout=120,
    )
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}"
    return Path(folder)


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck of tests/cases in this test's own folder."""
    return lambda deck: run_ngspice(deck, tmp_path)
