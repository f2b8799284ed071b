# Kit PCell export

import os
import sys

import pya

# Set by klayout -rd
device = globals()["device"]
params = globals()["params"]
out = globals()["out"]

# Load the kit's PCell library
kit_python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, kit_python)
sys.path.insert(0, os.path.join(kit_python, "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401

# Read the request
parameters = dict(item.split("=", 1) for item in params.split(","))
print(f"pcells: {device} {parameters} -> {out}", flush=True)

# Draw one variant
source = pya.Layout()
source.dbu = 0.001
variant = source.create_cell(device, "SG13_dev", parameters)
if variant is None:
    raise RuntimeError(f"pcells: SG13_dev has no PCell {device}")
if variant.bbox().empty():
    raise RuntimeError(f"pcells: {device} {parameters} drew nothing")

# Copy it flat into a fresh layout, which drops KLayout's context cell
target = pya.Layout()
target.dbu = 0.001
name = os.path.splitext(os.path.basename(out))[0]
cell = target.create_cell(name)
cell.copy_tree(variant)
cell.flatten(True)
target.write(out)
box = cell.bbox()
print(f"pcells: wrote {name}, {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um", flush=True)
