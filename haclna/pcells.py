# Kit PCell export
#
# KLayout runs this script once for the whole layout. Each line on stdin asks
# for one variant, as device<TAB>name=value,...<TAB>out.gds, and the script
# answers with a line that starts with "pcells: drew" or "pcells: failed";
# KLayout may print warnings on other lines before it. Loading the kit's
# PCell library takes about 3 s, so one process for all cells saves that
# time on every cell after the first.

import os
import sys
import traceback

import pya

# Load the kit's PCell library
kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit_python)
sys.path.insert(0, os.path.join(kit_python, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401


def draw(device, params, out):
    """Draw one variant flat into out and return its size in um."""
    parameters = dict(item.split("=", 1) for item in params.split(","))
    source = pya.Layout()
    source.dbu = 0.001
    variant = source.create_cell(device, "SG13_dev", parameters)
    if variant is None:
        raise RuntimeError(f"SG13_dev has no PCell {device}")
    if variant.bbox().empty():
        raise RuntimeError(f"{device} {parameters} drew nothing")

    # Copy it flat into a fresh layout, which drops KLayout's context cell
    target = pya.Layout()
    target.dbu = 0.001
    name = os.path.splitext(os.path.basename(out))[0]
    cell = target.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)
    target.write(out)
    box = cell.bbox()
    return box.width() / 1000, box.height() / 1000


for line in sys.stdin:
    fields = line.rstrip("\n").split("\t")
    if len(fields) != 3:
        print(f"pcells: failed: request has {len(fields)} fields, not 3: {line!r}", flush=True)
        continue
    try:
        width, height = draw(*fields)
    except Exception:  # the caller stops on the answer, with KLayout's message
        print("pcells: failed: " + traceback.format_exc().replace("\n", " | "), flush=True)
        continue
    print(f"pcells: drew {fields[2]}, {width:.3f} x {height:.3f} um", flush=True)
