"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, simulated in ngspice."""

import argparse
import csv
import itertools
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from haclna import kit
from haclna.spiceio import read_rows

DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.15, 0.2, 0.3, 0.5, 1.0, 2.0, 3.0)
VDS = (0.2, 0.4, 0.6, 1.0)
CORNERS = ("tt_27C_1v2", "ss_125C_0v9", "ss_m40C_0v9", "ff_m40C_1v32")
WIDTH_UM = 10.0
FINGERS = 10
STEP = 0.025
COLUMNS = ("vgs", "id", "gm", "gds", "vdsat", "vth", "cgg", "cgd")


def deck(device, corner, length, vds):
    """Return a deck that sweeps VGS at one VDS and prints one row a point."""
    sign = 1 if device == "nmos" else -1
    inst = "n.xm1.nsg13_lv_" + device
    points = int(round(1.2 / STEP))
    lines = [f"gm/ID sweep {device} {corner} L={length}u VDS={vds}"]
    lines += kit.model_lines(corner)
    lines += [
        f"XM1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng={FINGERS}",
        f"Vd d 0 dc {sign * vds} ac 0",
        "Vg g 0 dc 0 ac 1",
        ".options reltol=1e-5",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"let vgs = vector({points + 1}) * {sign * STEP}",
        "let k = 0",
        f"while k < {points + 1}",
        "  let vnow = vgs[k]",
        "  set vnow = $&vnow",
        "  alter vg dc = $vnow",
        "  op",
        f"  let x_id = abs(@{inst}[ids])",
        f"  let x_vdsat = abs(@{inst}[vdss])",
        f"  let x_vth = abs(@{inst}[vth])",
        f"  set s_op = \"$&x_id $&@{inst}[gm] $&@{inst}[gds] $&x_vdsat $&x_vth\"",
        "  ac lin 1 1e9 1e9",
        "  let x_cgg = -imag(i(vg))/(2*pi*1e9)",
        "  let x_cgd = imag(i(vd))/(2*pi*1e9)",
        f"  echo \"gmid_row $vnow $s_op $&x_cgg $&x_cgd\"",
        "  destroy all",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sweep(device, corner, length, vds):
    """Run one sweep and return its rows, each a dict."""
    with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
        path = Path(folder)
        (path / ".spiceinit").write_text(kit.spiceinit())
        (path / "sweep.sp").write_text(deck(device, corner, length, vds))
        run = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=path,
                             capture_output=True, text=True, timeout=600)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed on {device} {corner} L={length} VDS={vds}:\n"
                               + run.stdout[-2000:] + run.stderr[-2000:])
    sign = 1 if device == "nmos" else -1
    table = read_rows(run.stdout, "gmid_row", len(COLUMNS), int(round(1.2 / STEP)) + 1)
    rows = []
    for values in table:
        row = {"device": device, "corner": corner, "l_um": length, "vds": vds}
        row.update(zip(COLUMNS, values))
        row["vgs"] = sign * row["vgs"]
        row["id_per_um"] = row["id"] / WIDTH_UM
        row["gm_id"] = row["gm"] / row["id"] if row["id"] > 0 else 0.0
        row["ft_ghz"] = row["gm"] / (2 * np.pi * row["cgg"]) / 1e9 if row["cgg"] > 0 else 0.0
        rows.append(row)
    return rows


def build(folder, workers):
    folder.mkdir(parents=True, exist_ok=True)
    jobs = list(itertools.product(DEVICES, CORNERS, LENGTHS_UM, VDS))
    print(f"gmid: {len(jobs)} sweeps on {workers} workers", flush=True)
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for job, rows in zip(jobs, pool.map(lambda j: sweep(*j), jobs)):
            results[job] = rows
    for device in DEVICES:
        path = folder / f"{device}.csv"
        fields = ["device", "corner", "l_um", "vds", *COLUMNS, "id_per_um", "gm_id", "ft_ghz"]
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=fields)
            writer.writeheader()
            for job in jobs:
                if job[0] == device:
                    writer.writerows(results[job])
        print(f"gmid: wrote {path}", flush=True)


def load(path):
    """Read a table written by build() into a dict of numpy columns."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    columns = {}
    for key in rows[0]:
        values = [row[key] for row in rows]
        try:
            columns[key] = np.array([float(v) for v in values])
        except ValueError:
            columns[key] = np.array(values)
    return columns


def lookup(table, corner, length, vds, gm_id, column):
    """Interpolate one column at a gm/ID on the strong-inversion side of the table."""
    pick = (table["corner"] == corner) & np.isclose(table["l_um"], length) & np.isclose(table["vds"], vds)
    if not pick.any():
        raise KeyError(f"no sweep for {corner} L={length} VDS={vds}")
    ratio = table["gm_id"][pick]
    values = table[column][pick]
    peak = int(np.argmax(ratio))
    ratio, values = ratio[peak:], values[peak:]
    order = np.argsort(ratio)
    return float(np.interp(gm_id, ratio[order], values[order]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid", type=Path)
    parser.add_argument("--workers", default=4, type=int)
    args = parser.parse_args(argv)
    build(args.out, args.workers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
