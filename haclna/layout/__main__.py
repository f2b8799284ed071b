"""Drawn core of haclna."""

import argparse
from pathlib import Path

import gdstk

from .core import Core
from .parts import ROOT, SPICE, TOP, Kit, flatten, log, read_subckts


def build(out, pcells):
    paths = [ROOT / "spice" / f"{name}.spice" for name in SPICE]
    log(f"reading {', '.join(p.name for p in paths)}")
    devices = flatten(read_subckts(paths))
    log(f"{len(devices)} devices in {TOP}")
    library = gdstk.Library("haclna", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    library.add(top)
    kit = Kit(pcells)
    try:
        core = Core(devices, kit, top)
        core.draw()
    except BaseException:
        kit.stop()
        raise
    kit.close()
    library.add(*top.dependencies(True))
    (x0, y0), (x1, y1) = top.bounding_box()
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    log(f"wrote {out}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / f"{TOP}.gds")
    parser.add_argument("--pcells", type=Path, default=ROOT / "build" / "pcells")
    arguments = parser.parse_args()
    build(arguments.out, arguments.pcells)


if __name__ == "__main__":
    main()
