"""Seconds spent in each bench of a sign-off run, from its run folders."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

# the file that signoff writes just before it starts a run
STARTS = ("run.log.cmd", "command.log.cmd")


class BudgetError(RuntimeError):
    """Raised when a run folder cannot be read."""


def run_seconds(folder):
    """Seconds from a run's start to its last written file.

    signoff writes the command file just before it starts the run, and the
    run's log and outputs last change as it ends. With no more runs than
    cores, each run keeps a core to itself, so this is its CPU time too. A
    command bench that records the CPU seconds of its own decks
    (cpu_seconds.txt) is counted by those instead, because it may run decks
    side by side.
    """
    folder = Path(folder)
    recorded = sorted(folder.rglob("cpu_seconds.txt"))
    if recorded:
        total = 0.0
        for path in recorded:
            try:
                total += float(path.read_text().strip())
            except ValueError:
                raise BudgetError(f"{path}: not a number") from None
        return total
    start = [folder / name for name in STARTS if (folder / name).is_file()]
    if len(start) != 1:
        raise BudgetError(f"{folder}: expected one of {', '.join(STARTS)}")
    begun = start[0].stat().st_mtime
    files = [path for path in folder.rglob("*") if path.is_file()]
    ended = max(path.stat().st_mtime for path in files)
    if ended < begun:
        raise BudgetError(f"{folder}: files older than the run's start")
    return ended - begun


def bench_of(run, root):
    """Group of a run: its path under root without the run folder, such as spec/ac."""
    parts = run.relative_to(root).parts
    return "/".join(parts[:-1])


def collect(root):
    """Runs and seconds of each group under root."""
    root = Path(root)
    if not root.is_dir():
        raise BudgetError(f"{root}: no such folder")
    runs = sorted({path.parent for name in STARTS for path in root.rglob(name)})
    if not runs:
        raise BudgetError(f"{root}: no run folders")
    table = defaultdict(list)
    for run in runs:
        # command benches keep their decks in folders below their own run
        if any(parent in runs for parent in run.parents):
            continue
        table[bench_of(run, root)].append(run_seconds(run))
    return dict(table)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="a signoff output folder, such as build/signoff/haclna")
    args = parser.parse_args(argv)
    try:
        table = collect(args.root)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'group':48s} {'runs':>5s} {'seconds':>9s} {'each':>7s}")
    for group in sorted(table):
        seconds = sum(table[group])
        total += seconds
        print(f"{group:48s} {len(table[group]):5d} {seconds:9.0f} {seconds / len(table[group]):7.1f}")
    print(f"{'total':48s} {sum(map(len, table.values())):5d} {total:9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
