"""Each block's share of F - 1 at three spot frequencies."""

import re
import sys

from haclna import rf
from haclna.post import report, run_folder
from haclna.spiceio import SimulatorOutputError

BANDWIDTH = 2e6
SPOTS = ("5p6", "5p7", "5p8")

# Device groups by instance path, first match wins
GROUPS = (
    ("m1", r"xinput\.xm1_"),
    ("m2", r"xinput\.xm2_"),
    ("m3", r"xgain\.xm3_"),
    ("ma", r"xgain\.xma_"),
    ("mb", r"xgain\.xmb_"),
    ("rl", r"xgain\.xrl\."),
    ("rb1", r"xinput\.xrb1\."),
    ("rb3", r"xgain\.xrb3\."),
    ("bias", r"xbias\."),
    ("range", r"xrange\."),
    ("lg", r"\.xlg\."),
    ("ls", r"\.xls\."),
    ("ld", r"\.xld\."),
    ("ldown", r"\.xldown\."),
    ("l2", r"\.xl2\."),
    ("lout", r"\.xlout\."),
    ("mixer", r"^rmix$"),
)


def read_summary(path):
    """Return the integrated output noise of each device and the totals."""
    if not path.is_file():
        raise SimulatorOutputError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if " = " not in line:
            continue
        name, text = line.split(" = ", 1)
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise SimulatorOutputError(f"{path}: {line!r}") from None
    for needed in ("onoise_total", "inoise_total"):
        if needed not in values:
            raise SimulatorOutputError(f"{path}: no {needed}")
    return values


def device_totals(values):
    """Keep one total a device, dropping its sub-sources (name_thermal and so on)."""
    names = [name[len("onoise_total_"):] for name in values if name.startswith("onoise_total_")]
    known = set(names)
    totals = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in known for cut in range(1, len(parts))):
            continue
        totals[name] = values["onoise_total_" + name]
    if not totals:
        raise SimulatorOutputError("no device noise in the summary")
    return totals


def shares(values):
    """Return F - 1 and its split over GROUPS (and 'other')."""
    excess = 10 ** (rf.noise_figure_db(values["inoise_total"] / BANDWIDTH ** 0.5) / 10) - 1
    total = values["onoise_total"] ** 2
    split = {name: 0.0 for name, _ in GROUPS}
    split["other"] = 0.0
    for device, noise in device_totals(values).items():
        group = next((name for name, pattern in GROUPS if re.search(pattern, device)), "other")
        split[group] += excess * noise ** 2 / total
    return excess, split


def main():
    folder = run_folder()
    for spot in SPOTS:
        excess, split = shares(read_summary(folder / f"shares_{spot}.txt"))
        report(f"f_minus_1_{spot}", excess)
        for group, value in split.items():
            report(f"{group}_{spot}", value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
