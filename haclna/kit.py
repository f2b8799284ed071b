"""IHP SG13G2 model cards for stand-alone ngspice runs."""

import os
from pathlib import Path

CORNERS = {
    "tt_27C_1v2": {"process": "tt", "temp": 27, "vdd": 1.2, "res": "typ", "cap": "typ"},
    "ss_125C_0v9": {"process": "ss", "temp": 125, "vdd": 0.9, "res": "wcs", "cap": "wcs"},
    "ss_m40C_0v9": {"process": "ss", "temp": -40, "vdd": 0.9, "res": "wcs", "cap": "wcs"},
    "ff_m40C_1v32": {"process": "ff", "temp": -40, "vdd": 1.32, "res": "bcs", "cap": "bcs"},
}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def model_lines(corner):
    """Return the .lib lines that load one corner of the kit."""
    settings = CORNERS[corner]
    return section_lines(settings["process"], settings["res"], settings["cap"], settings["temp"])


def section_lines(process, res, cap, temp):
    """Return the .lib lines of one MOS, resistor and capacitor section, and the temperature."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    return [
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".temp {temp}",
    ]


def spiceinit():
    """Return the text of the kit's .spiceinit with the kit's path filled in."""
    text = (pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    root = str(pdk_root().parent)
    text = text.replace("$PDK_ROOT/$PDK", str(pdk_root())).replace("$PDK_ROOT", root)
    return text + "\nset num_threads=1\n"
