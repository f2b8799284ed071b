"""Operating point of the extracted core over process, supply, temperature and passives."""

import argparse
import itertools
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from haclna import kit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ac.sp"
PROCESSES = ("tt", "ss", "ff")
SUPPLIES = (0.9, 1.32)
TEMPERATURES = (-40, 125)
PASSIVES = ("bcs", "wcs")

# what ngspice prints as each way to an operating point succeeds
PATHS = (
    ("source", re.compile(r"^Note: Source stepping completed", re.M)),
    ("gmin", re.compile(r"^Note: (Dynamic|True) gmin stepping completed", re.M)),
)
STARTED = re.compile(r"^Note: Starting .*stepping", re.M)
FAILED = re.compile(r"operating point could not be simulated|DC solution failed|Transient op started")
CURRENT = re.compile(r"^opsweep_idd_ma = (\S+)$", re.M)
END = "opsweep_end"


@dataclass(frozen=True)
class Combination:
    process: str
    vdd: float
    temp: int
    res: str
    cap: str

    @property
    def name(self):
        temp = f"m{-self.temp}" if self.temp < 0 else f"{self.temp}"
        vdd = f"{self.vdd:g}".replace(".", "v")
        return f"{self.process}_{temp}C_{vdd}_r{self.res}_c{self.cap}"


@dataclass(frozen=True)
class Result:
    path: str
    idd_ma: float | None

    @property
    def converged(self):
        return self.idd_ma is not None


def combinations():
    """Return the 48 combinations in a fixed order."""
    return [Combination(*values) for values in
            itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES, PASSIVES)]


def control_lines():
    """Return the control block that takes the operating point and prints the supply current."""
    return [
        ".control",
        "set num_threads=1",
        # Skip the transient operating point that ngspice tries once gmin and source stepping
        # have failed. Its end state is no DC solution, and on the extracted core it ran past
        # 30 minutes.
        "optran 1 1 1 0 1u 0",
        "op",
        "let idd = -1000*i(vsup)",
        'echo "opsweep_idd_ma = $&idd"',
        f'echo "{END}"',
        ".endc",
        ".end",
    ]


def bench_circuit(netlist):
    """Return the ac bench's circuit, with the extracted core in place of the schematic."""
    lines = []
    for line in BENCH.read_text().splitlines()[1:]:
        if line.strip().lower().startswith(".control"):
            break
        if "haclna_core.spice" in line:
            line = f".include {Path(netlist).resolve()}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def deck(combination, netlist):
    """Return the operating-point deck of one combination."""
    lines = [f"haclna operating point, {combination.name}"]
    lines += kit.section_lines(combination.process, combination.res, combination.cap, combination.temp)
    lines += [f".param vdd={combination.vdd}", ".options reltol=1e-4",
              f".include {ROOT / 'spice' / 'coil.spice'}"]
    lines += bench_circuit(netlist)
    lines += control_lines()
    return "\n".join(lines) + "\n"


def read_log(text):
    """Return how the operating point was reached and the supply current it gives.

    A log without the end marker is a run that stopped early and counts as
    incomplete. A log whose operating point failed, or that prints no supply
    current, counts as failed.
    """
    if END not in text:
        return Result("incomplete", None)
    current = CURRENT.search(text)
    try:
        idd = float(current.group(1)) if current else None
    except ValueError:
        idd = None
    if FAILED.search(text) or idd is None:
        return Result("failed", None)
    for name, pattern in PATHS:
        if pattern.search(text):
            return Result(name, idd)
    return Result("gmin" if STARTED.search(text) else "direct", idd)


def run(combination, netlist, out):
    """Run one combination in its own folder and read its log."""
    folder = Path(out) / combination.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(kit.spiceinit())
    (folder / "op.sp").write_text(deck(combination, netlist))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "op.log").write_text(log)
    return read_log(log)


def table(rows):
    """Format the results as a plain-text table, a row a combination."""
    lines = [f"{'combination':28s} {'process':7s} {'vdd':>5s} {'temp':>5s} {'res':4s} {'cap':4s} "
             f"{'path':10s} {'idd (mA)':>9s}"]
    for combination, result in rows:
        current = f"{result.idd_ma:9.3f}" if result.converged else f"{'-':>9s}"
        lines.append(f"{combination.name:28s} {combination.process:7s} {combination.vdd:5.2f} "
                     f"{combination.temp:5d} {combination.res:4s} {combination.cap:4s} "
                     f"{result.path:10s} {current}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=ROOT / "build" / "extracted" / "haclna_core.spice", type=Path)
    parser.add_argument("--out", default=ROOT / "build" / "opsweep", type=Path)
    parser.add_argument("--jobs", default=2, type=int)
    args = parser.parse_args(argv)
    if not args.netlist.is_file():
        raise SystemExit(f"op-sweep: no netlist at {args.netlist}")

    # Run the combinations, reporting each as it ends
    todo = combinations()
    print(f"op-sweep: {len(todo)} combinations of {args.netlist} on {args.jobs} workers", flush=True)
    rows = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for combination, result in zip(todo, pool.map(lambda c: run(c, args.netlist, args.out), todo)):
            rows.append((combination, result))
            current = f"{result.idd_ma:.3f} mA" if result.converged else "no current"
            print(f"op-sweep: {combination.name} {result.path}, {current} ({len(rows)}/{len(todo)})",
                  flush=True)

    # Print and keep the table
    text = table(rows)
    converged = sum(result.converged for _, result in rows)
    summary = f"{text}\n\nop-sweep: {converged} of {len(rows)} combinations converged\n"
    (args.out / "summary.txt").write_text(summary)
    print(summary, end="")
    return 0 if converged == len(rows) else 1


if __name__ == "__main__":
    sys.exit(main())
