"""Merged view of the extracted core."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from haclna.layout.parts import flatten, read_subckts

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class ViewError(ValueError):
    """Raised when a netlist cannot be read or merged."""


def number(text, where=""):
    """Value of a SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ViewError(f"{where}: {text!r} is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def statements(text, source):
    """Lines of a netlist with continuations joined, comments dropped: (line number, fields)."""
    joined = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ViewError(f"{source}:{number_}: continuation with nothing to continue")
            joined[-1][1].extend(line[1:].split())
            continue
        joined.append((number_, line.split()))
    return joined


def split_params(fields, where):
    """Positional fields and name=value parameters of an instance line."""
    positional, params = [], {}
    for field in fields:
        if "=" in field:
            name, _, value = field.partition("=")
            if not name or not value:
                raise ViewError(f"{where}: garbled parameter {field!r}")
            params[name.lower()] = value
        elif params:
            raise ViewError(f"{where}: {field!r} after the parameters")
        else:
            positional.append(field)
    return positional, params


# schematic

def schematic_leaves(paths, top):
    """MOS devices of the schematic, read by the layout's SPICE reader, with the extraction's net names.

    The reader names a block's inner net x1/n, and Magic names it x1_n.
    """
    try:
        devices = flatten(read_subckts(paths), top)
    except (KeyError, ValueError) as error:
        raise ViewError(f"schematic: {error}") from None
    leaves = []
    for device in devices:
        if device.model not in MOS_MODELS:
            continue
        leaves.append({"nets": [net.lower().replace("/", "_") for net in device.nets], "model": device.model,
                       "w": device.params["w"], "l": device.params["l"], "ng": round(device.params.get("ng", 1))})
    return leaves


# extraction

def read_extraction(path):
    """Header lines and elements of a flat extracted subcircuit, with its MOS fingers parsed."""
    path = Path(path)
    text = path.read_text()
    header, elements, fingers = None, [], []
    ended = False
    for line_number, fields in statements(text, path):
        where = f"{path}:{line_number}"
        keyword = fields[0].lower()
        if ended:
            raise ViewError(f"{where}: text after .ends")
        if keyword == ".subckt":
            if header is not None:
                raise ViewError(f"{where}: a second subcircuit")
            header = fields
        elif keyword == ".ends":
            ended = True
        elif header is None:
            raise ViewError(f"{where}: element before .subckt")
        elif keyword[0] == "x":
            positional, params = split_params(fields[1:], where)
            if positional and positional[-1].lower() in MOS_MODELS:
                fingers.append(mos_finger(fields[0], positional, params, where))
            else:
                if len(positional) < 3:
                    raise ViewError(f"{where}: truncated device")
                elements.append(" ".join(fields))
        elif keyword[0] in "cr":
            if len(fields) != 4:
                raise ViewError(f"{where}: {len(fields)} fields, 4 expected")
            number(fields[3], where=where)
            elements.append(" ".join(fields))
        else:
            raise ViewError(f"{where}: unknown element {fields[0]!r}")
    if header is None:
        raise ViewError(f"{path}: no subcircuit")
    if not ended:
        raise ViewError(f"{path}: no .ends, the netlist is cut off")
    return header, elements, fingers


def mos_finger(name, positional, params, where):
    """One extracted MOS device: nets, model, sizes and junctions."""
    if len(positional) != 5:
        raise ViewError(f"{where}: {len(positional) - 1} nets, 4 expected")
    missing = [key for key in ("w", "l") + JUNCTIONS if key not in params]
    if missing:
        raise ViewError(f"{where}: no {', '.join(missing)}")
    values = {key: number(params[key], where=where) for key in ("w", "l") + JUNCTIONS}
    if values["w"] <= 0 or values["l"] <= 0:
        raise ViewError(f"{where}: a size is not positive")
    extra = {key: value for key, value in params.items() if key not in ("w", "l", "ng") + JUNCTIONS}
    return {
        "name": name,
        "drain": positional[0].lower(),
        "gate": positional[1].lower(),
        "source": positional[2].lower(),
        "bulk": positional[3].lower(),
        "model": positional[4].lower(),
        "ng": round(number(params.get("ng", "1"), where=where)),
        "extra": extra,
        "rf": extra.get("rfmode", "0") == "1",
        "where": where,
        **values,
    }


def group_key(device):
    """Devices in parallel: one model, finger size, gate, bulk and drain-source pair."""
    finger = round(device["w"] / device["ng"] * 1e9)
    return (device["model"], finger, round(device["l"] * 1e9), device["gate"], device["bulk"],
            frozenset((device["drain"], device["source"])), tuple(sorted(device["extra"].items())))


def merge(fingers, name):
    """One device from parallel fingers, junctions summed in the first finger's orientation."""
    first = fingers[0]
    junctions = dict.fromkeys(JUNCTIONS, 0.0)
    for finger in fingers:
        same = finger["drain"] == first["drain"]
        junctions["ad"] += finger["ad"] if same else finger["as"]
        junctions["as"] += finger["as"] if same else finger["ad"]
        junctions["pd"] += finger["pd"] if same else finger["ps"]
        junctions["ps"] += finger["ps"] if same else finger["pd"]
    width = sum(finger["w"] for finger in fingers)
    count = sum(finger["ng"] for finger in fingers)
    extra = " ".join(f"{key}={value}" for key, value in first["extra"].items())
    return (f"{name} {first['drain']} {first['gate']} {first['source']} {first['bulk']} {first['model']} "
            f"w={width:.6g} l={first['l']:.6g} ng={count} "
            + " ".join(f"{key}={junctions[key]:.6g}" for key in JUNCTIONS)
            + (f" {extra}" if extra else ""))


def cells_of(group, leaves):
    """Finger counts of the schematic's instances on the nets of an RF group."""
    first = group[0]
    nets = frozenset((first["drain"], first["source"]))
    finger = first["w"] / first["ng"]
    counts = []
    for leaf in leaves:
        drain, gate, source, bulk = leaf["nets"][:4]
        if (leaf["model"], gate, bulk, frozenset((drain, source))) != (first["model"], first["gate"], first["bulk"], nets):
            continue
        if abs(leaf["w"] / leaf["ng"] - finger) > 0.01 * finger or abs(leaf["l"] - first["l"]) > 0.01 * first["l"]:
            continue
        counts.append(leaf["ng"])
    return counts


def view(extracted, leaves, source):
    """Text of the merged view."""
    header, elements, fingers = read_extraction(extracted)
    groups = defaultdict(list)
    for finger in fingers:
        groups[group_key(finger)].append(finger)

    devices = []
    merged_dc = regrouped_rf = 0
    for group in groups.values():
        first = group[0]

        # merge the DC fingers into one device
        if not first["rf"]:
            devices.append(merge(group, first["name"]))
            merged_dc += 1
            continue

        # regroup the RF fingers by drawn cell
        counts = cells_of(group, leaves)
        total = sum(finger["ng"] for finger in group)
        if not counts:
            raise ViewError(f"{first['where']}: no schematic device on the nets of {total} RF fingers")
        if sum(counts) != total:
            raise ViewError(f"{first['where']}: {total} RF fingers, but the schematic's cells on these nets "
                            f"hold {' + '.join(map(str, counts))}")
        singles = [dict(finger, w=finger["w"] / finger["ng"], ad=finger["ad"] / finger["ng"],
                        pd=finger["pd"] / finger["ng"], ng=1, **{"as": finger["as"] / finger["ng"],
                                                                 "ps": finger["ps"] / finger["ng"]})
                   for finger in group for _ in range(finger["ng"])]
        start = 0
        for count in counts:
            cell = singles[start:start + count]
            devices.append(merge(cell, cell[0]["name"]))
            start += count
            regrouped_rf += 1

    lines = [f"* {header[1]}, merged view of {source}, generated by python3 -m haclna.view",
             " ".join(header)]
    lines += elements
    lines += devices
    lines.append(f".ends {header[1]}")
    return "\n".join(lines) + "\n", len(fingers), merged_dc, regrouped_rf


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="netlist that signoff extract wrote")
    parser.add_argument("--schematic", nargs="+", required=True, help="SPICE files of the schematic")
    parser.add_argument("--top", required=True, help="the extracted cell")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        leaves = schematic_leaves(args.schematic, args.top)
        text, fingers, dc, rf = view(args.extracted, leaves, args.extracted)
    except (ViewError, OSError) as error:
        print(f"view: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"view: {fingers} MOS devices into {dc} DC and {rf} RF devices, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
