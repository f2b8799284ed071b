"""Post scripts that the benches run on what ngspice wrote."""

import os
from pathlib import Path


def run_folder():
    """Return the folder of the current bench run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def report(name, value):
    """Print one figure in the form the benches use."""
    print(f"{name} = {value:.6g}", flush=True)
