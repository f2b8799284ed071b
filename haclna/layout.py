"""Drawn core of haclna."""

import argparse
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SPICE = ["haclna_core", "lna_input", "lna_gain", "lna_bias", "lna_range"]
TOP = "haclna_core"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut, size, space, enclosure below, enclosure above (um)
VIAS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def log(message):
    print(f"layout: {message}", flush=True)


# SPICE reading

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[fpnumkg])?(?![\w.])", re.IGNORECASE)


def evaluate(text, params):
    """Return the value of a SPICE number or {expression} in the scope of params."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]

    def number(match):
        scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
        return repr(float(match.group(1)) * scale)

    expression = NUMBER.sub(number, text)
    names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"e"}
    unknown = names - set(params)
    if unknown:
        raise ValueError(f"unknown name {', '.join(sorted(unknown))} in {text!r}")
    return float(eval(expression, {"__builtins__": {}}, dict(params)))


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    block: str
    model: str
    nets: list
    params: dict

    @property
    def prefix(self):
        return re.sub(r"_\d+$", "", self.name)


def read_subckts(paths):
    """Read every .subckt of the files, joining continuation lines."""
    subckts = {}
    current = None
    for path in paths:
        lines = []
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = Subckt(words[1], ports)
                subckts[current.name] = current
            elif keyword == ".ends":
                current = None
            elif current is None:
                raise ValueError(f"{path}: line outside a subcircuit: {line}")
            elif keyword == ".param":
                for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                    current.params[key] = evaluate(value, current.params)
            elif keyword.startswith("."):
                raise ValueError(f"{path}: unread control line: {line}")
            else:
                current.lines.append(line)
    return subckts


def flatten(subckts, top=TOP):
    """Return every device of top and of its blocks, with nets named at the top."""
    devices = []
    cell = subckts[top]
    for line in cell.lines:
        words = re.findall(r"\{[^}]*\}|\S+", line)
        name = words[0]
        positional = [word for word in words[1:] if "=" not in word]
        params = {key: evaluate(value, cell.params) for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        model, nets = positional[-1], positional[:-1]
        if model in subckts:
            if params:
                raise ValueError(f"{name}: parameters on an own subcircuit")
            block = subckts[model]
            mapping = dict(zip(block.ports, nets))
            for inner in block.lines:
                inner_words = re.findall(r"\{[^}]*\}|\S+", inner)
                inner_positional = [word for word in inner_words[1:] if "=" not in word]
                inner_params = {
                    key: evaluate(value, block.params)
                    for key, value in (word.split("=", 1) for word in inner_words[1:] if "=" in word)
                }
                inner_nets = [mapping.get(net, f"{name.lower()}/{net}") for net in inner_positional[:-1]]
                devices.append(Device(inner_words[0], name.lower(), inner_positional[-1], inner_nets, inner_params))
        else:
            devices.append(Device(name, "", model, nets, params))
    return devices


# Kit cells

def micron(value):
    return f"{value * 1e6:.6g}u"


def pcell_request(device):
    """Return the kit PCell name and its parameters for one schematic device."""
    params = device.params
    if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = int(round(params.get("ng", 1)))
        finger = params["w"] / fingers * 1e6
        if finger < 0.3 - 1e-9 and abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise ValueError(f"{device.name}: finger width {finger:g} um is no multiple of 10 nm")
        name = "rfnmos" if device.model == "sg13_lv_nmos" else "rfpmos"
        return name, {"w": micron(params["w"]), "l": micron(params["l"]), "ng": str(fingers)}
    if device.model == "cap_cmim":
        return "cmim", {"w": micron(params["w"]), "l": micron(params["l"])}
    if device.model == "rppd":
        return "rppd", {"w": micron(params["w"]), "l": micron(params["l"]), "b": str(int(params.get("b", 0)))}
    raise ValueError(f"{device.name}: no kit cell for {device.model}")


class Kit:
    """Kit PCells, drawn by KLayout into one GDS each and read back."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cells = {}
        self.script = ROOT / "haclna" / "pcells.py"

    def cell(self, name, params):
        key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
        if key in self.cells:
            return self.cells[key]
        path = self.folder / f"{key}.gds"
        if not path.is_file() or path.stat().st_mtime < self.script.stat().st_mtime:
            self.folder.mkdir(parents=True, exist_ok=True)
            environment = dict(os.environ)
            environment["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
            text = ",".join(f"{k}={v}" for k, v in params.items())
            command = ["klayout", "-b", "-r", str(self.script), "-rd", f"device={name}", "-rd", f"params={text}", "-rd", f"out={path}"]
            result = subprocess.run(command, env=environment, capture_output=True, text=True)
            if result.returncode != 0 or not path.is_file():
                raise RuntimeError(f"KLayout failed on {key}:\n{result.stdout}\n{result.stderr}")
            log(f"drew PCell {key}")
        cells = gdstk.read_gds(str(path)).top_level()
        if len(cells) != 1:
            raise RuntimeError(f"{path}: {len(cells)} top cells")
        cell = cells[0]
        cell.name = key
        self.cells[key] = cell
        return cell


# Drawing

def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4))


class Canvas:
    """A gdstk cell with rectangles, via stacks and port labels."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} box at {x0}, {y0}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return (x0, y0, x1, y1)

    def cuts(self, metal, x0, y0, x1, y1):
        """Fill a box with the cuts from metal to the metal above it."""
        name, size, space, below, above = VIAS[metal]
        margin = max(below, above)
        counts = []
        for low, high in ((x0, x1), (y0, y1)):
            room = high - low - 2 * margin
            count = int(math.floor((room + space) / (size + space) + 1e-9))
            if count < 1:
                raise ValueError(f"no room for {name} in {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f}")
            counts.append(count)
        span_x = counts[0] * size + (counts[0] - 1) * space
        span_y = counts[1] * size + (counts[1] - 1) * space
        start_x = snap((x0 + x1 - span_x) / 2)
        start_y = snap((y0 + y1 - span_y) / 2)
        for column in range(counts[0]):
            for row in range(counts[1]):
                left = start_x + column * (size + space)
                bottom = start_y + row * (size + space)
                self.box(name, left, bottom, left + size, bottom + size)

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Join lower and upper metal over a box, drawing every metal between."""
        first, last = METALS.index(lower), METALS.index(upper)
        if first > last:
            first, last = last, first
        for index in range(first, last + 1):
            self.box(METALS[index], x0, y0, x1, y1)
        for index in range(first, last):
            self.cuts(METALS[index], x0, y0, x1, y1)

    def label(self, metal, text, x, y):
        number, _ = LAYERS[metal]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))

    def place(self, cell, x, y, rotation=0):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.radians(rotation)))


@dataclass
class MosCell:
    """Geometry of a kit rfnmos or rfpmos cell, read from its GDS."""

    cell: gdstk.Cell
    width: float
    height: float
    ring_margin: float
    ring_width: float
    gate: tuple
    gate_width: float
    strips: list
    strip_x: tuple
    pmos: bool
    via1: list

    @classmethod
    def read(cls, cell):
        (left, bottom), (right, top) = cell.bounding_box()
        if abs(left) > 1e-6 or abs(bottom) > 1e-6:
            raise ValueError(f"{cell.name}: origin is not the lower left corner")
        activ = [p for p in cell.polygons if (p.layer, p.datatype) == LAYERS["Activ"] and len(p.points) > 4]
        ring = max(activ, key=lambda p: p.area())
        outer = box_of(ring)
        inner_x = sorted(set(round(x, 4) for x, _ in ring.points))[1]
        metal1 = [p for p in cell.polygons if (p.layer, p.datatype) == LAYERS["Metal1"] and len(p.points) > 4]
        if len(metal1) != 1:
            raise ValueError(f"{cell.name}: no single gate ring on Metal1")
        gate = box_of(metal1[0])
        gate_inner_x = sorted(set(round(x, 4) for x, _ in metal1[0].points))[1]
        strips = sorted(box_of(p) for p in cell.polygons if (p.layer, p.datatype) == LAYERS["Metal2"])
        strips = sorted(strips, key=lambda b: b[1])
        if len(strips) < 2:
            raise ValueError(f"{cell.name}: fewer than two source and drain strips")
        pmos = any((p.layer, p.datatype) == LAYERS["NWell"] for p in cell.polygons)
        via1 = [box_of(p) for p in cell.polygons if (p.layer, p.datatype) == LAYERS["Via1"]]
        return cls(
            cell, round(right, 4), round(top, 4), outer[0], round(inner_x - outer[0], 4), gate,
            round(gate_inner_x - gate[0], 4), [(b[1], b[3]) for b in strips], (strips[0][0], strips[0][2]), pmos,
            via1,
        )

    @property
    def overlap(self):
        """Shift that lays the guard ring of the next cell exactly on this one's."""
        return round(2 * self.ring_margin + self.ring_width, 4)


# Device rows

STRAP = 0.3
RING_GAP = 0.4
STUB = 0.9
TRACK_GAP = 1.2
TRACK_SPACE = 0.6


@dataclass
class Member:
    name: str
    mos: MosCell
    source: str
    drain: str
    gate: str
    gate_side: str = "below"
    source_side: str = "below"
    drain_side: str = "above"
    columns: int = None


@dataclass
class Track:
    net: str
    side: str
    width: float
    extend: tuple = (0.0, 0.0)


def rotate(x, y, rotation):
    for _ in range(rotation // 90 % 4):
        x, y = -y, x
    return x, y


class Row:
    """MOS cells side by side, their terminals strapped on Metal3 to Metal4 tracks.

    In the row's own frame the cells stand on y = 0 and run along x, and each
    terminal leaves below or above as its member says. The guard rings are
    strapped to the tie net at every ring segment.
    """

    def __init__(self, canvas, name, members, origin, rotation=0, tie="vss", tie_side="below",
                 tracks=(), fixed=None, columns=4):
        self.name = name
        self.origin = origin
        self.rotation = rotation
        self.cell = gdstk.Cell(name)
        self.canvas = Canvas(self.cell)
        self.members = members
        self.columns = columns
        self.tracks = {}
        self.positions, self.width = self.span(members)
        for member, x in zip(members, self.positions):
            self.canvas.place(member.mos.cell, x, 0)
        self.height = max(m.mos.height for m in members)
        for (net, side), box in (fixed or {}).items():
            self.tracks[(net, side)] = self.to_local(box)
        self._auto_tracks(tracks)
        self.straps = []
        for member, x in zip(members, self.positions):
            self._member(member, x)
        self._ties(tie, tie_side)
        for strap in self.straps:
            self._strap(*strap)
        canvas.place(self.cell, origin[0], origin[1], rotation)
        log(f"row {name}: {len(members)} cells, {self.width:.2f} x {self.height:.2f} um")

    @staticmethod
    def span(members):
        """Return the x of each cell and the row's length.

        Neighbours of one height lay their guard rings on each other. Others keep
        their own rings, apart by the implant space (NMOS) or abutted well to well
        (PMOS), because the ring contacts of two heights do not line up.
        """
        if len({(m.mos.ring_margin, m.mos.ring_width, m.mos.pmos) for m in members}) > 1:
            raise ValueError("cells of a row must have the same guard ring")
        positions = [0.0]
        for left, right in zip(members, members[1:]):
            if abs(left.mos.height - right.mos.height) < 1e-6:
                step = left.mos.width - left.mos.overlap
            else:
                step = left.mos.width + (0.0 if left.mos.pmos else RING_GAP)
            positions.append(snap(positions[-1] + step))
        return positions, snap(positions[-1] + members[-1].mos.width)

    def to_global(self, box):
        a = rotate(box[0], box[1], self.rotation)
        b = rotate(box[2], box[3], self.rotation)
        x, y = self.origin
        return (snap(min(a[0], b[0]) + x), snap(min(a[1], b[1]) + y), snap(max(a[0], b[0]) + x), snap(max(a[1], b[1]) + y))

    def to_local(self, box):
        x, y = self.origin
        a = rotate(box[0] - x, box[1] - y, -self.rotation % 360)
        b = rotate(box[2] - x, box[3] - y, -self.rotation % 360)
        return (snap(min(a[0], b[0])), snap(min(a[1], b[1])), snap(max(a[0], b[0])), snap(max(a[1], b[1])))

    def track(self, net, side):
        """Return a track in the frame of the canvas."""
        return self.to_global(self.tracks[(net, side)])

    def _auto_tracks(self, tracks):
        edge = {"below": -TRACK_GAP, "above": self.height + TRACK_GAP}
        for track in tracks:
            if (track.net, track.side) in self.tracks:
                raise ValueError(f"{self.name}: two tracks of {track.net} {track.side} the row")
            if track.side == "below":
                y0, y1 = edge["below"] - track.width, edge["below"]
                edge["below"] = y0 - TRACK_SPACE
            else:
                y0, y1 = edge["above"], edge["above"] + track.width
                edge["above"] = y1 + TRACK_SPACE
            self.tracks[(track.net, track.side)] = self.canvas.box(
                "Metal4", -track.extend[0], y0, self.width + track.extend[1], y1)

    def _columns(self, member):
        """Return the strap columns of a cell as (x, kind), sources first from the left."""
        mos = member.mos
        strip_x0, strip_x1 = mos.strip_x
        first, last = strip_x0 + STRAP / 2, strip_x1 - STRAP / 2
        count = min(member.columns or self.columns, int(math.floor((last - first) / (STRAP + 0.3) + 1e-9)) + 1)
        if count >= 2:
            step = (last - first) / (count - 1)
            return [(first + k * step, "source" if k % 2 == 0 else "drain") for k in range(count)], False
        gx0, _, gx1, _ = mos.gate
        return [(gx0 + mos.gate_width / 2, "source"), (gx1 - mos.gate_width / 2, "drain")], True

    def _member(self, member, x):
        mos = member.mos
        gx0, gy0, gx1, gy1 = mos.gate
        sides = {"source": member.source_side, "drain": member.drain_side}
        nets = {"source": member.source, "drain": member.drain}
        columns, narrow = self._columns(member)
        if narrow:
            # Run the strips of narrow cells out over the gate ring, where their straps fit.
            for y0, y1 in mos.strips:
                self.canvas.box("Metal2", x + gx0, y0, x + gx1, y1)
            self._grow_strips(mos, x)

        # Take the gate out in a free column
        free = [column for column in columns if sides[column[1]] != member.gate_side]
        if not free:
            drains = [column for column in columns if column[1] == "drain"]
            if len(drains) < 2:
                raise ValueError(f"{self.name}: {member.name} has no column left for its gate")
            free = [drains[len(drains) // 2]]
            columns.remove(free[0])
        gate_x = free[len(free) // 2][0]
        if member.gate_side == "below":
            bar = (gx0, gy0, gx1, gy0 + mos.gate_width)
            stub = (gate_x - STRAP / 2, -STUB, gate_x + STRAP / 2, gy0 + mos.gate_width)
            pad = (stub[0], -STUB, stub[2], -STUB + 0.5)
        else:
            bar = (gx0, gy1 - mos.gate_width, gx1, gy1)
            stub = (gate_x - STRAP / 2, gy1 - mos.gate_width, gate_x + STRAP / 2, mos.height + STUB)
            pad = (stub[0], mos.height + STUB - 0.5, stub[2], mos.height + STUB)
        self.canvas.box("Metal2", x + bar[0], bar[1], x + bar[2], bar[3])
        self.canvas.cuts("Metal1", x + bar[0], bar[1], x + bar[2], bar[3])
        self.canvas.box("Metal2", x + stub[0], stub[1], x + stub[2], stub[3])
        self.canvas.stack("Metal2", "Metal3", x + pad[0], pad[1], x + pad[2], pad[3])
        self.straps.append((member.gate, member.gate_side, x + gate_x, pad[1], pad[3], f"{member.name} gate"))

        # Strap sources and drains, one via a strip
        for column_x, kind in columns:
            strips = mos.strips[0::2] if kind == "source" else mos.strips[1::2]
            for y0, y1 in strips:
                centre = (y0 + y1) / 2
                self.canvas.box("Via2", x + column_x - 0.095, centre - 0.095, x + column_x + 0.095, centre + 0.095)
            low, high = strips[0][0] - 0.05, strips[-1][1] + 0.05
            self.straps.append((nets[kind], sides[kind], x + column_x, low, high, f"{member.name} {kind}"))

    def _grow_strips(self, mos, x):
        """Land strips that the PCell left without Via1 (fingers of 0.3 um).

        Their Metal1 is grown inward over the gate poly, which also brings it to
        the Metal1 area (M1.d), and widened there to hold a Via1.
        """
        strip_x0, strip_x1 = mos.strip_x
        centre = (strip_x0 + strip_x1) / 2
        for index, (y0, y1) in enumerate(mos.strips):
            if any(v[1] < y1 and v[3] > y0 for v in mos.via1):
                continue
            if index == 0:
                via = y1 + 0.04 + 0.19
                metal1 = (centre - 0.15, y0 - 0.04, centre + 0.15, via + 0.145)
                metal2 = (centre - 0.15, y0, centre + 0.15, via + 0.145)
            elif index == len(mos.strips) - 1:
                via = y0 - 0.04 - 0.19
                metal1 = (centre - 0.15, via - 0.145, centre + 0.15, y1 + 0.04)
                metal2 = (centre - 0.15, via - 0.145, centre + 0.15, y1)
            else:
                raise ValueError(f"{self.name}: inner strips of {mos.cell.name} have no Via1")
            self.canvas.box("Metal1", x + metal1[0], metal1[1], x + metal1[2], metal1[3])
            self.canvas.box("Metal2", x + metal2[0], metal2[1], x + metal2[2], metal2[3])
            self.canvas.box("Via1", x + centre - 0.095, via - 0.095, x + centre + 0.095, via + 0.095)

    def _ties(self, tie, side):
        """Strap the guard ring at each ring segment between cells and at both ends."""
        seen = set()
        for member, x in zip(self.members, self.positions):
            mos = member.mos
            for segment in (x + mos.ring_margin + mos.ring_width / 2, x + mos.width - mos.ring_margin - mos.ring_width / 2):
                key = round(segment, 3)
                if key in seen:
                    continue
                seen.add(key)
                if side == "below":
                    ring = (mos.ring_margin, mos.ring_margin + mos.ring_width)
                    pad = (segment - STRAP / 2, ring[0] - 0.3, segment + STRAP / 2, ring[1])
                else:
                    top = mos.height - mos.ring_margin
                    ring = (top - mos.ring_width, top)
                    pad = (segment - STRAP / 2, ring[0], segment + STRAP / 2, ring[1] + 0.3)
                self.canvas.box("Metal2", *pad)
                self.canvas.cuts("Metal1", pad[0], ring[0], pad[2], ring[1])
                self.canvas.stack("Metal2", "Metal3", *pad)
                self.straps.append((tie, side, segment, pad[1], pad[3], f"{member.name} tie"))

    def _strap(self, net, side, x, low, high, who):
        try:
            track = self.tracks[(net, side)]
        except KeyError:
            raise ValueError(f"{self.name}: {who} needs a track of {net} {side} the row") from None
        if side == "below":
            y0, y1 = track[1], high
        else:
            y0, y1 = low, track[3]
        self.canvas.box("Metal3", x - STRAP / 2, y0, x + STRAP / 2, y1)
        self.canvas.cuts("Metal3", x - STRAP / 2, track[1], x + STRAP / 2, track[3])


# Capacitors and resistors

def shapes(cell, layer):
    return [box_of(p) for p in cell.polygons if (p.layer, p.datatype) == LAYERS.get(layer, layer)]


class Mim:
    """A kit cmim placed with the lower left corner of its MIM at (x, y).

    The top plate (TopMetal1) is the first schematic port, the bottom plate
    (Metal5) the second.
    """

    def __init__(self, canvas, kit, device, x, y):
        cell = kit.cell(*pcell_request(device))
        canvas.place(cell, x, y)
        self.canvas = canvas
        mim = shapes(cell, (36, 0))[0]
        metal5 = shapes(cell, "Metal5")[0]
        self.mim = (x + mim[0], y + mim[1], x + mim[2], y + mim[3])
        self.metal5 = (x + metal5[0], y + metal5[1], x + metal5[2], y + metal5[3])
        self.plate = (self.mim[0] + 1.0, self.mim[1] + 1.0, self.mim[2] - 1.0, self.mim[3] - 1.0)

    def _tab(self, layer, side, low, high, reach):
        """Draw a tab from inside the plate out across its side; return the part beyond the Metal5 edge."""
        x0, y0, x1, y1 = self.plate
        m0, n0, m1, n1 = self.metal5
        gap = 0.6 if layer == "TopMetal1" else 0.0
        if side == "north":
            self.canvas.box(layer, low, y1, high, n1 + reach)
            return (low, n1 + gap, high, n1 + reach)
        if side == "south":
            self.canvas.box(layer, low, n0 - reach, high, y0)
            return (low, n0 - reach, high, n0 - gap)
        if side == "east":
            self.canvas.box(layer, x1, low, m1 + reach, high)
            return (m1 + gap, low, m1 + reach, high)
        if side == "west":
            self.canvas.box(layer, m0 - reach, low, x0, high)
            return (m0 - reach, low, m0 - gap, high)
        raise ValueError(side)

    def top_tab(self, side, low, high, reach):
        return self._tab("TopMetal1", side, low, high, reach)

    def bottom_tab(self, side, low, high, reach):
        return self._tab("Metal5", side, low, high, reach)


class Resistor:
    """A kit rppd placed at (x, y) with a rotation; its Metal1 ends are its terminals."""

    def __init__(self, canvas, kit, device, x, y, rotation=0):
        cell = kit.cell(*pcell_request(device))
        canvas.place(cell, x, y, rotation)
        self.canvas = canvas
        self.origin = (x, y)
        self.rotation = rotation
        pads = sorted((b for b in shapes(cell, "Metal1")), key=lambda b: b[1])
        if len(pads) != 2:
            raise ValueError(f"{device.name}: {len(pads)} Metal1 shapes in the resistor cell")
        self.pads = pads

    def terminal(self, index, metal, reach=0.3):
        """Stack Metal1 up to metal over one end, grown outward by reach; return the stack's box."""
        x0, y0, x1, y1 = self.pads[index]
        if index == 0:
            local = (x0, y0 - reach, x1, y1)
        else:
            local = (x0, y0, x1, y1 + reach)
        a = rotate(local[0], local[1], self.rotation)
        b = rotate(local[2], local[3], self.rotation)
        x, y = self.origin
        box = (min(a[0], b[0]) + x, min(a[1], b[1]) + y, max(a[0], b[0]) + x, max(a[1], b[1]) + y)
        self.canvas.stack("Metal1", metal, *box)
        return tuple(snap(v) for v in box)


# Floorplan

# anchors (um)
VDD1_DECAP_WEST = 127.0
VDD2_DECAP_EAST = 346.5
VDD2_DECAP_SOUTH = 2.6
BIAS_EAST = 222.0
BIAS_TRACK = 0.6
BIAS_WIDE = 2.0
BIAS_SPACE = 0.4
SPINE_WEST = 118.0
BYPASS_CORNER = (291.5, 291.0)
CAP_GAP = 1.8

# cell splits and straps
PMOS_FINGERS = 30
CASCODE_FINGERS = 20
# One source and one drain strap a RF cell: the strips of the kit's cell set most of
# the drain-source capacitance, and every further strap adds to it.
RF_COLUMNS = 2


class Core:
    """haclna_core as drawn: blocks, rails and ports on fixed tracks."""

    def __init__(self, devices, kit, cell):
        self.devices = devices
        self.kit = kit
        self.canvas = Canvas(cell)
        self.used = set()

    # Device lookup

    def group(self, block, prefix):
        found = [d for d in self.devices if d.block == block and d.prefix == prefix and d.name != prefix]
        if not found:
            raise ValueError(f"no devices {prefix}_N in {block or TOP}")
        found.sort(key=lambda d: int(d.name.rsplit("_", 1)[1]))
        self.used.update(id(d) for d in found)
        return found

    def one(self, block, name):
        found = [d for d in self.devices if d.block == block and d.name == name]
        if len(found) != 1:
            raise ValueError(f"no single device {name} in {block or TOP}")
        self.used.add(id(found[0]))
        return found[0]

    def check_all_drawn(self):
        left = [f"{d.block}.{d.name}" for d in self.devices if id(d) not in self.used]
        if left:
            raise ValueError(f"devices with no place in the floorplan: {', '.join(left)}")

    def mos(self, device):
        return MosCell.read(self.kit.cell(*pcell_request(device)))

    def parts(self, device, most):
        """Split a bias device into cells of at most most fingers, which LVS merges again."""
        fingers = int(round(device.params.get("ng", 1)))
        count = -(-fingers // most)
        finger = device.params["w"] / fingers
        cells = []
        for index in range(count):
            share = fingers // count + (1 if index < fingers % count else 0)
            part = Device(device.name, device.block, device.model, device.nets,
                          dict(device.params, w=finger * share, ng=share))
            cells.append(self.mos(part))
        return cells

    def dummy(self, device, fingers, net, side="above"):
        """Return a cell of device's fingers with every terminal on net, which LVS drops."""
        params = dict(device.params, w=device.params["w"] / device.params.get("ng", 1) * fingers, ng=fingers)
        mos = self.mos(Device("dummy", device.block, device.model, device.nets, params))
        return Member("dummy", mos, net, net, net, gate_side=side, source_side=side, drain_side=side, columns=4)

    def rf_member(self, device, **sides):
        drain, gate, source = device.nets[:3]
        return Member(device.name, self.mos(device), source, drain, gate, **sides)

    def decaps(self, caps, x, y):
        """Place caps in two columns from (x, y) with their plates joined."""
        size = max(c.params["w"] for c in caps) * 1e6
        pitch = size + 1.2 + CAP_GAP
        mims = []
        for index, device in enumerate(caps):
            column, row = index % 2, index // 2
            mims.append(Mim(self.canvas, self.kit, device, x + column * pitch, y + row * pitch))
        for a in mims:
            for b in mims:
                dx, dy = b.mim[0] - a.mim[0], b.mim[1] - a.mim[1]
                if abs(dx - pitch) < 0.01 and abs(dy) < 0.01:
                    middle = (a.mim[1] + a.mim[3]) / 2
                    self.canvas.box("TopMetal1", a.plate[2] - 1, middle - 5, b.plate[0] + 1, middle + 5)
                    self.canvas.box("Metal5", a.metal5[2] - 1, a.mim[1] + 5, b.metal5[0] + 1, a.mim[1] + 15)
                if abs(dy - pitch) < 0.01 and abs(dx) < 0.01:
                    middle = (a.mim[0] + a.mim[2]) / 2
                    self.canvas.box("TopMetal1", middle - 5, a.plate[3] - 1, middle + 5, b.plate[1] + 1)
                    self.canvas.box("Metal5", a.mim[0] + 5, a.metal5[3] - 1, a.mim[0] + 15, b.metal5[1] + 1)
        return mims

    def channel(self, lower, upper, y, extents, jumpers):
        """Draw the tracks between two facing rows, each row's own, and join their common nets.

        Each row straps only to its own set, so straps from the two sides never meet.
        A common net is joined on Metal5 at x = jumpers and on to the east.
        """
        c = self.canvas
        tracks = {}
        for side, nets in (("lower", lower), ("upper", upper)):
            for net, width in nets:
                west, east = extents[side]
                tracks[(net, side)] = c.box("Metal4", west, y, east, y + width)
                y += width + TRACK_SPACE
        x = jumpers
        for net, _ in lower:
            if (net, "upper") not in tracks:
                continue
            low, high = tracks[(net, "lower")], tracks[(net, "upper")]
            c.box("Metal5", x, low[1], x + 0.6, high[3])
            c.cuts("Metal4", x, low[1], x + 0.6, low[3])
            c.cuts("Metal4", x, high[1], x + 0.6, high[3])
            x += 1.4
        return tracks

    def port(self, metal, name, box):
        self.canvas.label(metal, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    # Blocks

    def draw(self):
        self.input_stage()
        self.cascode()
        self.decoupling()
        self.gain_stage()
        self.range_driver()
        self.mb_gate_bypass()
        self.bias()
        self.rails()
        self.check_all_drawn()

    def input_stage(self):
        """M1 cells in a column on the west edge, sources west to the s1 port, Cin and Rb1 south of them."""
        c = self.canvas
        log("input stage")
        cells = self.group("xinput", "XM1")
        gate = cells[0].nets[1]
        members = [self.rf_member(d, gate_side="above") for d in cells]
        row = Row(c, "input_m1", members, (6.2, 272.0), 270, tie="vss", tie_side="above", tracks=[
            Track("s1", "below", 3.0),
            Track(gate, "above", 2.0, extend=(0, 6.0)),
            Track("d1", "above", 3.0, extend=(12.0, 0)),
            Track("vss", "above", 2.0),
        ], columns=RF_COLUMNS)
        self.m1_vss = row.track("vss", "above")

        # Stack the s1 port over the whole source track
        # The s1 wire is kept the shortest of the core because its inductance adds to Ls unseen.
        s1 = row.track("s1", "below")
        c.stack("Metal4", "TopMetal2", *s1)
        self.port("TopMetal2", "s1", (s1[0], s1[1], s1[2], s1[1] + 4))

        # Bring d1 out on the west edge
        d1 = row.track("d1", "above")
        self.d1_stack = (d1[0], d1[3] - 3.0, d1[2], d1[3])
        c.stack("Metal4", "TopMetal2", *self.d1_stack)
        c.box("TopMetal2", 0.5, self.d1_stack[1], self.d1_stack[2], self.d1_stack[3])
        self.port("TopMetal2", "d1", (0.5, self.d1_stack[1], 2.5, self.d1_stack[3]))

        # Place Cin, top plate on the gate
        cin = self.one("xinput", "XCin")
        side = cin.params["w"] * 1e6
        gate_track = row.track(gate, "above")
        stack = (gate_track[0], gate_track[1], gate_track[2], gate_track[1] + 2.0)
        top = stack[1] - 1.2 - 0.6
        mim = Mim(c, self.kit, cin, 6.0, top - side)
        mim.top_tab("north", stack[0], stack[2], stack[3] - mim.metal5[3])
        c.stack("Metal4", "TopMetal1", *stack)

        # Bring g1 out on the west edge
        middle = (mim.mim[1] + mim.mim[3]) / 2
        mim.bottom_tab("west", middle - 3, middle + 3, mim.metal5[0] - 0.5)
        g1 = (0.5, middle - 3, 3.5, middle + 3)
        c.stack("Metal5", "TopMetal2", *g1)
        self.port("TopMetal2", "g1", g1)

        # Place Rb1 below Cin
        rb1 = self.one("xinput", "XRb1")
        y = mim.metal5[1] - 6.0
        resistor = Resistor(c, self.kit, rb1, 20.0, y, 270)
        end = resistor.terminal(0, "Metal4")
        landing = mim.top_tab("south", 12.0, 15.0, mim.metal5[1] - (y + 1.0))
        landing = (landing[0], landing[1], landing[2], landing[1] + 2.0)
        c.stack("Metal4", "TopMetal1", *landing)
        c.box("Metal4", landing[0], end[1], end[2], end[3])
        c.box("Metal4", landing[0], end[1], landing[2], landing[3])
        end = resistor.terminal(1, "Metal4")
        self.vb1_end = (end[0], end[1], 62.0, end[3])
        c.box("Metal4", *self.vb1_end)

    def cascode(self):
        """M2 cells in a row on the north edge, Ccoup and Cb2 below them."""
        c = self.canvas
        log("cascode")
        cells = self.group("xinput", "XM2")
        members = [self.rf_member(d, gate_side="below") for d in cells]
        west = 20.0
        east = west + Row.span(members)[1]
        if east > 80.0:
            raise ValueError(f"cascode row ends at x = {east:.1f} and runs into Cb2")
        row = Row(c, "cascode_m2", members, (west, 337.35), 0, tie="vss", tie_side="below", tracks=[
            Track("s2", "below", 3.0, extend=(west - 2.0, 0)),
            Track("vb2", "below", 2.0, extend=(0, 114.0 - east)),
            Track("vss", "below", 1.5, extend=(0, VDD1_DECAP_WEST + 0.5 - east)),
            Track("d2", "above", 3.0, extend=(0, 80.0 - east)),
        ], columns=RF_COLUMNS)
        self.m2_s2 = row.track("s2", "below")
        self.m2_vb2 = row.track("vb2", "below")
        self.m2_vss = row.track("vss", "below")
        self.m2_d2 = row.track("d2", "above")

        # Join the M1 ties to the M2 row's vss
        c.box("Metal4", self.m1_vss[0], self.m1_vss[3], self.m1_vss[2], self.m2_vss[3])

        # Bring s2 out on the west edge
        s2 = (2.0, self.m2_s2[1], 6.0, self.m2_s2[3])
        c.stack("Metal4", "TopMetal2", *s2)
        self.port("TopMetal2", "s2", s2)

        # Label d2 and run its strap east
        d2 = (76.0, self.m2_d2[1], 80.0, self.m2_d2[3])
        c.stack("Metal4", "TopMetal2", *d2)
        self.port("TopMetal2", "d2", d2)
        self.d2_strap = (76.0, self.m2_d2[1], 254.0, self.m2_d2[3])
        c.box("TopMetal2", *self.d2_strap)

        # Place Ccoup between d1 and s2
        ccoup = self.one("xinput", "XCcoup")
        side = ccoup.params["w"] * 1e6
        mim = Mim(c, self.kit, ccoup, 24.0, 327.0 - side)
        tab = mim.bottom_tab("north", 40.0, 43.0, self.m2_s2[3] - mim.metal5[3])
        c.cuts("Metal4", tab[0], self.m2_s2[1], tab[2], self.m2_s2[3])
        d1 = self.d1_stack
        c.box("TopMetal1", d1[0], d1[1], 30.0, d1[3])
        mim.top_tab("south", 26.0, 30.0, mim.metal5[1] - d1[1])

        # Place Cb2 at the M2 gates
        cb2 = self.one("xinput", "XCb2")
        side = cb2.params["w"] * 1e6
        mim = Mim(c, self.kit, cb2, 68.0, 327.0 - side)
        stack = (70.0, self.m2_vb2[1], 73.0, self.m2_vb2[3])
        mim.top_tab("north", stack[0], stack[2], stack[3] - mim.metal5[3])
        c.stack("Metal4", "TopMetal1", *stack)
        tab = mim.bottom_tab("north", 90.0, 93.0, self.m2_vss[3] - mim.metal5[3])
        c.cuts("Metal4", tab[0], self.m2_vss[1], tab[2], self.m2_vss[3])

    def gain_stage(self):
        """Ma and Mb cells alternating in a column on the east edge, M3 cells facing them across node x."""
        c = self.canvas
        log("gain stage")
        m3 = self.group("xgain", "XM3")
        ma = self.group("xgain", "XMa")
        mb = self.group("xgain", "XMb")
        gate = m3[0].nets[1]
        x = m3[0].nets[0]

        # Alternate Ma and Mb between two dummies
        order = []
        for index in range(max(len(ma), len(mb))):
            order += ma[index:index + 1] + mb[index:index + 1]
        members = [self.rf_member(d, gate_side="above") for d in order]
        members = [self.dummy(ma[0], 2, "vss")] + members + [self.dummy(ma[0], 2, "vss")]
        north = 283.0
        south = north - Row.span(members)[1]
        pair = Row(c, "gain_pair", members, (329.0, north), 270, tie="vss", tie_side="above", tracks=[
            Track(x, "below", 2.0),
            Track("d3", "above", 3.0, extend=(0, south - 150.0)),
            Track("vdd2", "above", 3.0, extend=(287.5 - north, south - 123.0)),
            Track("mb_gate", "above", 2.0, extend=(BYPASS_CORNER[1] - 1.2 - north, 0)),
            Track("vss", "above", 2.0, extend=(300.0 - north, south - 100.0)),
        ], columns=RF_COLUMNS)
        if north - pair.width < 155.0:
            raise ValueError(f"steering pair column is {pair.width:.1f} um long and runs into Cout")

        # Lay M3's drain track on the pair's x track
        members = [self.rf_member(d, gate_side="below") for d in m3]
        length = Row.span(members)[1]
        pitch = members[0].mos.width - members[0].mos.overlap
        shift = round((pair.width - length) / 2 / pitch) * pitch
        x_track = pair.track(x, "below")
        origin_x = x_track[0] - TRACK_GAP - members[0].mos.height
        m3_row = Row(c, "gain_m3", members, (origin_x, north - shift), 270, tie="vss", tie_side="below",
                     tracks=[Track("vss", "below", 2.0, extend=(2.6, 0)), Track(gate, "below", 2.0, extend=(0, 6.02))],
                     fixed={(x, "above"): x_track}, columns=RF_COLUMNS)
        m3_vss = m3_row.track("vss", "below")
        m3_gate = m3_row.track(gate, "below")
        pair_vss = pair.track("vss", "above")

        # Join the two vss tracks on Metal5
        strap = (m3_vss[0], m3_vss[3] - 2.0, pair_vss[2], m3_vss[3])
        c.box("Metal5", *strap)
        c.cuts("Metal4", m3_vss[0], strap[1], m3_vss[2], strap[3])
        c.cuts("Metal4", pair_vss[0], strap[1], pair_vss[2], strap[3])

        # Place Ct and Cc2 on the gate track
        east = m3_gate[0] - 4.5
        ct = self.one("xgain", "XCt")
        side = ct.params["w"] * 1e6
        mim = Mim(c, self.kit, ct, east - side, 190.0)
        stack = (m3_gate[0], mim.mim[1] + 5.0, m3_gate[2], mim.mim[1] + 8.0)
        mim.top_tab("east", stack[1], stack[3], stack[2] - mim.metal5[2])
        c.stack("Metal4", "TopMetal1", *stack)
        tab = mim.bottom_tab("east", mim.mim[1] + 12.0, mim.mim[1] + 15.0, m3_vss[2] - mim.metal5[2])
        c.cuts("Metal4", m3_vss[0], tab[1], m3_vss[2], tab[3])
        cc2 = self.one("xgain", "XCc2")
        side = cc2.params["w"] * 1e6
        mim = Mim(c, self.kit, cc2, east - side, mim.metal5[3] + 2.6)
        tab = mim.bottom_tab("east", mim.mim[1] + 3.0, mim.mim[1] + 6.0, m3_gate[2] - mim.metal5[2])
        c.cuts("Metal4", m3_gate[0], tab[1], m3_gate[2], tab[3])
        tab = mim.top_tab("north", mim.mim[0] + 2.0, mim.mim[0] + 6.0, 4.0)
        c.stack("TopMetal1", "TopMetal2", *tab)

        # Bring d2 down to Cc2
        strap = self.d2_strap
        c.box("TopMetal2", tab[0], tab[1], tab[2], 283.0)
        c.box("TopMetal2", strap[2] - 4.0, 279.0, tab[2], 283.0)
        c.box("TopMetal2", strap[2] - 4.0, 279.0, strap[2], strap[3])

        # Place Rb3 on the gate track
        rb3 = self.one("xgain", "XRb3")
        length = rb3.params["l"] * 1e6
        top = m3_gate[1] + 0.5
        resistor = Resistor(c, self.kit, rb3, m3_gate[0] - 2.3, top - length, 0)
        end = resistor.terminal(1, "Metal4")
        c.box("Metal4", end[0], end[1], m3_gate[2], end[3])
        self.vb3_end = resistor.terminal(0, "Metal5")

        # Place Cout, label d3 and rfout
        cout = self.one("xgain", "XCout")
        side = cout.params["w"] * 1e6
        mim = Mim(c, self.kit, cout, 330.0 - side, 154.6 - side)
        d3 = pair.track("d3", "above")
        stack = (d3[0], d3[1], d3[2], d3[1] + 3.0)
        c.stack("Metal4", "TopMetal2", *stack)
        mim.top_tab("east", stack[1], stack[3], stack[2] - mim.metal5[2])
        port = (stack[0], stack[1], 347.5, stack[3])
        c.box("TopMetal2", *port)
        self.port("TopMetal2", "d3", (port[2] - 2.0, port[1], port[2], port[3]))
        tab = mim.bottom_tab("east", 128.5, 132.5, 347.0 - mim.metal5[2])
        rfout = (343.0, 128.5, 347.0, 134.0)
        c.stack("Metal5", "TopMetal2", *rfout)
        self.port("TopMetal2", "rfout", rfout)

        # Place Rl between d3 and vdd2
        vdd2 = pair.track("vdd2", "above")
        rl = self.one("xgain", "XRl")
        resistor = Resistor(c, self.kit, rl, d3[0] + 0.1, 139.0, 0)
        end = resistor.terminal(1, "Metal4")
        c.box("Metal4", end[0], end[1], end[2], d3[1] + 0.5)
        end = resistor.terminal(0, "Metal4")
        c.box("Metal4", end[0], end[1], vdd2[0] + 0.8, end[3])

        self.pair_vdd2 = vdd2
        self.pair_mb_gate = pair.track("mb_gate", "above")
        self.pair_vss = pair_vss

    def mb_gate_bypass(self):
        """Cmb in the north-east corner, beside the Mb cells and the range driver."""
        c = self.canvas
        log("mb_gate bypass")
        mim = Mim(c, self.kit, self.one("xgain", "XCmb"), *BYPASS_CORNER)
        if mim.metal5[2] < self.pair_vss[2] - 1.0:
            raise ValueError("Cmb no longer reaches over the pair's vss track")

        # Tie the top plate to mb_gate
        track = self.pair_mb_gate
        stack = (track[0], track[3] - 3.0, track[2], track[3])
        c.stack("Metal4", "TopMetal1", *stack)
        mim.top_tab("south", stack[0], stack[2], mim.metal5[1] - stack[1])
        track = self.range_mb_gate
        stack = (track[2] - 3.0, track[1], track[2], track[3])
        c.stack("Metal4", "TopMetal1", *stack)
        mim.top_tab("west", stack[1], stack[3], mim.metal5[0] - stack[0])

        # Tie the bottom plate to vss
        c.cuts("Metal4", self.pair_vss[0], mim.metal5[1] + 1.0, min(mim.metal5[2], self.pair_vss[2]), self.pair_vss[3])
        track = self.range_vss
        c.cuts("Metal4", mim.metal5[0], track[1], mim.metal5[0] + 1.1, track[3])

    def range_driver(self):
        """The two inverters west of Cmb, PMOS on the vdd2 route and NMOS above, facing across their nets."""
        c = self.canvas
        log("range driver")
        pmos = [self.one("xrange", "XMp1"), self.one("xrange", "XMp2")]
        nmos = [self.one("xrange", "XMn1"), self.one("xrange", "XMn2")]
        inner = pmos[0].nets[0]

        # Route vdd2 under the PMOS
        vdd2 = (262.0, 285.5, self.pair_vdd2[2], 287.5)
        c.box("Metal4", *vdd2)
        c.box("Metal4", self.pair_vdd2[0], vdd2[1], self.pair_vdd2[2], self.pair_vdd2[3])

        # Draw the nets between the rows
        tracks = self.channel(
            [("low_range", 2.0), (inner, 1.0), ("mb_gate", 1.0)],
            [("low_range", 1.0), (inner, 1.0), ("mb_gate", 2.0)],
            vdd2[3] + TRACK_GAP + max(self.mos(d).height for d in pmos) + TRACK_GAP,
            {"lower": (258.0, 281.0), "upper": (264.0, BYPASS_CORNER[0] - 1.2)}, 277.0)
        lower = {(net, "above"): box for (net, side), box in tracks.items() if side == "lower"}
        upper = {(net, "above"): box for (net, side), box in tracks.items() if side == "upper"}
        members = [self.rf_member(d, gate_side="above") for d in pmos]
        Row(c, "range_pmos", members, (265.0, vdd2[3] + TRACK_GAP), 0, tie="vdd2", tie_side="below",
            fixed=lower | {("vdd2", "below"): vdd2})
        members = [self.rf_member(d, gate_side="above") for d in nmos]
        top = tracks[("mb_gate", "upper")][3] + TRACK_GAP + max(m.mos.height for m in members)
        row = Row(c, "range_nmos", members, (272.0, top), 180, tie="vss", tie_side="below",
                  tracks=[Track("vss", "below", 2.0)], fixed=upper)

        # Join vss from the vdd1 decoupling to the pair
        # This link and the next must not run through Cmb's plates, which a circuit fault removes.
        vss = row.track("vss", "below")
        west = max(m.metal5[2] for m in self.caps1) - 1.1
        pair = self.pair_vss
        self.range_vss = c.box("Metal4", west, vss[1], pair[2], vss[3])
        c.box("Metal4", pair[0], pair[3], pair[2], vss[3])
        self.range_mb_gate = tracks[("mb_gate", "upper")]

        # Join mb_gate to the Mb gates under Cmb
        track, pair = self.range_mb_gate, self.pair_mb_gate
        c.box("Metal4", track[2], track[1], pair[2], track[3])
        c.box("Metal4", pair[0], pair[3], pair[2], track[3])

        # Bring low_range out on the north edge
        track = tracks[("low_range", "lower")]
        riser = (track[0], track[1], track[0] + 4.0, 347.5)
        c.stack("Metal4", "TopMetal2", track[0], track[1], track[0] + 4.0, track[3])
        c.box("TopMetal2", *riser)
        self.port("TopMetal2", "low_range", (riser[0], riser[3] - 3.0, riser[2], riser[3]))

    def take(self, block, prefix):
        """Return the cells prefix_1, prefix_2, ... of a block, or its single device prefix."""
        if any(d.block == block and d.prefix == prefix and d.name != prefix for d in self.devices):
            return self.group(block, prefix)
        return [self.one(block, prefix)]

    def cells(self, devices, most, **sides):
        """Return members for devices, each split into cells of at most most fingers."""
        members = []
        for device in devices:
            for mos in self.parts(device, most):
                members.append(Member(device.name, mos, device.nets[2], device.nets[0], device.nets[1], **sides))
        return members

    def track_set(self, nets, y, west, east, wide=()):
        """Lay one track a net upward from y; return them and the y above the last."""
        tracks = {}
        for net in nets:
            width = BIAS_WIDE if net in wide else BIAS_TRACK
            tracks[net] = self.canvas.box("Metal4", west, y, east, y + width)
            y += width + BIAS_SPACE
        return tracks, y - BIAS_SPACE

    @staticmethod
    def nets_on(members, side, tie=None):
        """Return the nets that members take to one side, in first-use order."""
        nets = [tie] if tie else []
        for m in members:
            for net, where in ((m.source, m.source_side), (m.drain, m.drain_side), (m.gate, m.gate_side)):
                if where == side and net not in nets:
                    nets.append(net)
        return nets

    def bias(self):
        """Bias generator in the south-west, three rows facing across track sets, joined on a Metal5 spine.

        From the south: source tracks, the pair and the resistors (N1), bias nets,
        cascodes, start-up and replicas (N2, turned), their sources and vdd, the
        PMOS mirrors, their drains. Every net that has tracks in more than one set
        is joined by its own Metal5 line of the spine.
        """
        c = self.canvas
        log("bias")
        block = "xbias"
        west, east = 4.0, BIAS_EAST
        tracks_west, tracks_east = 2.0, BIAS_EAST
        mn1, mn2 = self.take(block, "XMN1"), self.take(block, "XMN2")

        # Put MN1 in the middle of MN2
        pair2 = self.cells(mn2, 10**6, gate_side="above", drain_side="below")
        pair1 = self.cells(mn1, 10**6, gate_side="above", drain_side="below")
        n1 = pair2[:len(pair2) // 2] + pair1 + pair2[len(pair2) // 2:]
        resistors = [d for d in self.devices if d.block == block and d.model == "rppd"]
        self.used.update(id(d) for d in resistors)

        # Collect cascodes, start-up and replicas
        n2 = self.cells(self.take(block, "XMC1") + self.take(block, "XMC2"), CASCODE_FINGERS, gate_side="above")
        n2 += self.cells(self.take(block, "XMS1") + self.take(block, "XMS2"), 10**6, gate_side="above")
        for prefix in ("XMR1", "XMR2", "XMR3"):
            n2 += self.cells(self.take(block, prefix), 10**6, gate_side="above")
        ms3 = self.one(block, "XMS3")

        # Line up the mirrors between dummies
        mirrors = [self.one(block, name) for name in ("XMP3", "XMP4", "XMP5", "XMP1", "XMP2")]
        p_row = self.cells(mirrors, PMOS_FINGERS, gate_side="above")
        p_row = [self.dummy(mirrors[-1], 2, "vdd", "below")] + p_row + [self.dummy(mirrors[-1], 2, "vdd", "below")]

        # Derive the track sets
        below1 = self.nets_on(n1, "below", "vss")
        above1 = self.nets_on(n1, "above")
        for device in resistors:
            for net in device.nets[:2]:
                if net not in below1 and net not in above1:
                    (below1 if net == "vss" else above1).append(net)
        sets = {}
        sets["B1"], y = self.track_set(below1, 2.0, tracks_west, tracks_east + 5.5, wide=("vss",))
        tier1 = y + TRACK_GAP
        height1 = max([m.mos.height for m in n1] + [d.params["w"] * 1e6 + 0.4 for d in resistors])
        sets["C1 lower"], y = self.track_set(above1, tier1 + height1 + TRACK_GAP, tracks_west, tracks_east)
        sets["C1 upper"], y = self.track_set(self.nets_on(n2, "above"), y + BIAS_SPACE, tracks_west, tracks_east)
        tier2 = y + TRACK_GAP + max(m.mos.height for m in n2)
        middle = self.nets_on(n2, "below", "vss")
        sets["N2 sources"], y = self.track_set(middle, tier2 + TRACK_GAP, tracks_west, tracks_east)
        sets["vdd"], y = self.track_set(["vdd"], y + BIAS_SPACE, 0.5, tracks_east, wide=("vdd",))
        tier3 = y + TRACK_GAP
        sets["C3"], y = self.track_set(self.nets_on(p_row, "above"), tier3 + max(m.mos.height for m in p_row) + TRACK_GAP,
                                        tracks_west, tracks_east)
        sets["C3"]["vb3"] = c.box("Metal4", *sets["C3"]["vb3"][:2], tracks_east + 2.5, sets["C3"]["vb3"][3])
        log(f"bias rows at y = {tier1:.1f}, {tier2:.1f}, {tier3:.1f}, top at {y:.1f}")

        # Draw the rows
        def fixed(side, *names):
            return {(net, side): box for name in names for net, box in sets[name].items()}

        row = Row(c, "bias_n1", n1, (west, tier1), 0, tie="vss", tie_side="below",
                  fixed=fixed("below", "B1") | fixed("above", "C1 lower"))
        x_resistor = west + row.width + 2.0
        length = Row.span(n2)[1]
        Row(c, "bias_n2", n2[::-1], (west + length, tier2), 180, tie="vss", tie_side="below",
            fixed=fixed("below", "N2 sources") | fixed("above", "C1 upper"))
        if west + Row.span(p_row)[1] > east:
            raise ValueError(f"bias PMOS row runs past x = {east}")
        Row(c, "bias_p", p_row, (west, tier3), 0, tie="vdd", tie_side="below",
            fixed=fixed("below", "vdd") | fixed("above", "C3"))

        # Strap the resistors east of the pair
        for device in resistors:
            size = device.params["w"] * 1e6 + 0.4
            resistor = Resistor(c, self.kit, device, x_resistor + 0.6, tier1 + (height1 + size) / 2 - 0.2, 270)
            for index, net in enumerate(device.nets[:2]):
                end = resistor.terminal(index, "Metal3")
                track = sets["B1"].get(net) or sets["C1 lower"][net]
                if track[3] < end[1]:
                    c.box("Metal3", end[0], track[1], end[2], end[3])
                else:
                    c.box("Metal3", end[0], end[1], end[2], track[3])
                c.cuts("Metal3", end[0], track[1], end[2], track[3])
            x_resistor += device.params["l"] * 1e6 + 3.5
        if x_resistor > east:
            raise ValueError(f"bias resistors run to x = {x_resistor:.1f}")

        # Draw the start-up PMOS east of N2
        ends = self.startup(ms3, west + Row.span(n2)[1] + 8.0, tier2 - 6.0)
        for net, end in (("vdd", ends["source"]), (ms3.nets[0], ends["drain"]), (ms3.nets[1], ends["gate"])):
            track = next(s[net] for s in sets.values() if net in s)
            c.box("Metal5", end[0], min(end[1], track[1]), end[2], max(end[3], track[3]))
            c.cuts("Metal4", end[0], track[1], end[2], track[3])

        # Join each net's tracks on the spine
        x = SPINE_WEST
        for net in sorted({n for s in sets.values() for n in s}):
            boxes = [s[net] for s in sets.values() if net in s]
            if len(boxes) < 2:
                continue
            c.box("Metal5", x, min(b[1] for b in boxes), x + 0.6, max(b[3] for b in boxes))
            for box in boxes:
                c.cuts("Metal4", x, box[1], x + 0.6, box[3])
            x += 1.2
        if x > SPINE_WEST + 30.0:
            raise ValueError("the bias spine runs into the start-up PMOS")

        # Raise the bias outputs on Metal5
        top = sets["C3"]
        for net, x, y_end in (("vb1", 60.0, self.vb1_end[3]), ("vb2", 112.0, self.m2_vb2[3])):
            c.box("Metal5", x, top[net][1], x + 2.0, y_end)
            c.cuts("Metal4", x, top[net][1], x + 2.0, top[net][3])
        c.cuts("Metal4", 60.0, self.vb1_end[1], 62.0, self.vb1_end[3])
        c.cuts("Metal4", 112.0, self.m2_vb2[1], 114.0, self.m2_vb2[3])
        track = top["vb3"]
        c.box("Metal5", east + 0.5, track[1], east + 2.5, self.vb3_end[3])
        c.cuts("Metal4", east + 0.5, track[1], east + 2.5, track[3])
        c.box("Metal5", east + 0.5, self.vb3_end[3] - 2.0, self.vb3_end[2], self.vb3_end[3])

        # Label vdd and vss
        vdd = sets["vdd"]["vdd"]
        port = (0.5, vdd[1], 3.5, vdd[3])
        c.stack("Metal4", "TopMetal2", *port)
        self.port("TopMetal2", "vdd", port)
        vss = sets["B1"]["vss"]
        self.port("Metal4", "vss", (vss[0], vss[1], vss[0] + 6.0, vss[3]))
        self.bias_vdd = vdd
        self.bias_vss = vss

    def startup(self, device, x, y):
        """Draw the start-up PMOS from the kit's plain pmos cell, lying along x from (x, y).

        Its 0.3 um finger is too narrow for a Via1 inside an RF cell's gate ring, so
        the plain cell is contacted here at both ends and at the middle of its gate,
        with two well ties above it. Return the Metal5 landings of its terminals.
        """
        c = self.canvas
        params = dict(device.params)
        if int(round(params.get("ng", 1))) != 1:
            raise ValueError(f"{device.name}: the start-up PMOS is drawn with one finger only")
        cell = self.kit.cell("pmos", pcell_request(device)[1])
        c.place(cell, x, y)
        active = max(shapes(cell, "Activ"), key=lambda b: b[2] - b[0])
        length, width = active[2] - active[0], active[3] - active[1]
        middle = x + length / 2
        ends = {}

        # Contact the gate below
        c.box("GatPoly", middle - 0.5, y - 0.75, middle + 0.5, y - 0.1)
        c.box("Cont", middle - 0.08, y - 0.62, middle + 0.08, y - 0.46)
        c.box("Metal1", middle - 0.25, y - 1.3, middle + 0.25, y - 0.41)
        ends["gate"] = c.box("Metal5", middle - 0.25, y - 1.3, middle + 0.25, y - 0.8)
        c.stack("Metal1", "Metal5", *ends["gate"])

        # Land source and drain
        c.box("Metal1", x - 0.62, y - 0.1, x + 0.23, y + width + 0.1)
        ends["source"] = (x - 0.62, y - 0.1, x - 0.12, y + 0.4)
        c.stack("Metal1", "Metal5", *ends["source"])
        c.box("Metal1", x + length - 0.23, y - 0.1, x + length + 0.62, y + width + 0.1)
        ends["drain"] = (x + length + 0.12, y - 0.1, x + length + 0.62, y + 0.4)
        c.stack("Metal1", "Metal5", *ends["drain"])

        # Tie the well to the source
        tap = self.kit.cell("ntap1", {"w": "1u", "l": "1u"})
        top = y + width + 0.6
        for offset in (0.2, 0.7):
            c.place(tap, x + offset * length - 0.5, top)
        c.box("NWell", x - 0.31, y - 0.31, x + length + 0.31, top + 1.24)
        c.box("Metal1", x - 0.62, top + 0.1, x + 0.7 * length + 0.5, top + 0.9)
        c.box("Metal1", x - 0.62, y - 0.1, x - 0.12, top + 0.9)
        return ends

    def decoupling(self):
        """The 20 pF of each internal rail: vdd1 between the cascode and the gain stage, vdd2 in the south-east."""
        c = self.canvas
        log("rail decoupling")
        vdd1 = [d for d in self.devices if d.block == "" and d.prefix.startswith("XCdec1")]
        vdd2 = [d for d in self.devices if d.block == "" and d.prefix.startswith("XCdec2")]
        if not vdd1 or not vdd2:
            raise ValueError("no decoupling MIM XCdec1* or XCdec2* in haclna_core")
        self.used.update(id(d) for d in vdd1 + vdd2)

        # Place the vdd1 MIMs
        size = max(d.params["w"] for d in vdd1) * 1e6
        rows = (len(vdd1) + 1) // 2
        bottom = self.m2_d2[1] - 3.2 - 0.6 - size - (rows - 1) * (size + 1.2 + CAP_GAP)
        self.caps1 = self.decaps(sorted(vdd1, key=lambda d: d.name), VDD1_DECAP_WEST, bottom)
        north_west = max(self.caps1, key=lambda m: (m.mim[3], -m.mim[0]))
        port = (north_west.plate[0] + 20.0, north_west.plate[3] - 8.0, north_west.plate[0] + 30.0, north_west.plate[3] - 2.0)
        c.stack("TopMetal1", "TopMetal2", *port)
        self.port("TopMetal2", "vdd1", port)

        # Place the vdd2 MIMs against the east edge
        size = max(d.params["w"] for d in vdd2) * 1e6
        west = VDD2_DECAP_EAST - size - (size + 1.2 + CAP_GAP if len(vdd2) > 1 else 0.0)
        if west - 0.6 < BIAS_EAST + 4.0:
            raise ValueError(f"the vdd2 decoupling reaches x = {west - 0.6:.1f} and runs into the vb3 riser")
        self.caps2 = self.decaps(sorted(vdd2, key=lambda d: d.name), west, VDD2_DECAP_SOUTH)
        north_east = max(self.caps2, key=lambda m: (m.mim[3], m.mim[2]))
        port = (north_east.plate[2] - 6.0, north_east.mim[1] + 20.0, north_east.plate[2], north_east.mim[1] + 32.0)
        c.stack("TopMetal1", "TopMetal2", *port)
        self.port("TopMetal2", "vdd2", port)

    def rails(self):
        """Rail connections, the rail resistors and the vdd riser."""
        c = self.canvas
        log("rails")
        caps1, caps2 = self.caps1, self.caps2
        south_west = min(caps2, key=lambda m: (m.mim[1], m.mim[0]))
        north_east = max(caps2, key=lambda m: (m.mim[3], m.mim[2]))
        north_west = max(caps2, key=lambda m: (m.mim[3], -m.mim[0]))

        # Tie vss to the bottom plates
        c.cuts("Metal4", caps1[0].metal5[0], self.m2_vss[1], self.m2_vss[2], self.m2_vss[3])
        east = max(m.metal5[2] for m in caps1)
        c.cuts("Metal4", self.range_vss[0], self.range_vss[1], east, self.range_vss[3])
        c.box("Metal4", self.bias_vss[2], self.bias_vss[1], south_west.metal5[0] + 1.1, self.bias_vss[3])
        c.cuts("Metal4", south_west.metal5[0], self.bias_vss[1], south_west.metal5[0] + 1.1, self.bias_vss[3])
        vss = self.pair_vss
        c.cuts("Metal4", vss[0], max(vss[1], north_east.metal5[1]) + 0.5, north_east.metal5[2],
               min(vss[3], north_east.metal5[3]) - 0.5)

        # Tie vdd2 to the top plates
        rail = self.pair_vdd2
        stack = (rail[0], rail[1], rail[2], rail[1] + 3.0)
        c.stack("Metal4", "TopMetal1", *stack)
        north_east.top_tab("north", stack[0], stack[2], stack[3] - north_east.metal5[3])

        # Raise vdd to the rail resistors
        riser = (198.0, self.bias_vdd[1], 202.0, self.bias_vdd[3])
        c.stack("Metal4", "TopMetal2", *riser)
        rf2 = Resistor(c, self.kit, self.one("", "XRf2"), north_west.mim[0] + 3.0, north_west.metal5[3] + 5.8, 0)
        end = rf2.terminal(0, "TopMetal1", reach=2.5)
        north_west.top_tab("north", end[0], end[2], end[3] - north_west.metal5[3])
        end = rf2.terminal(1, "Metal5", reach=4.0)
        c.stack("Metal5", "TopMetal2", end[0], end[3] - 2.4, end[2], end[3])
        c.box("TopMetal2", riser[0], end[3] - 2.4, end[2], end[3])
        south_east = min(caps1, key=lambda m: (m.mim[1], -m.mim[0]))
        rf1 = Resistor(c, self.kit, self.one("", "XRf1"), south_east.mim[0] - 12.0, south_east.metal5[1] - 14.0, 0)
        end = rf1.terminal(0, "Metal5", reach=4.0)
        c.stack("Metal5", "TopMetal2", end[0], end[1], end[2], end[1] + 2.4)
        c.box("TopMetal2", end[0], end[1], riser[2], end[1] + 2.4)
        c.box("TopMetal2", riser[0], riser[1], riser[2], end[1] + 2.4)
        end = rf1.terminal(1, "TopMetal1", reach=2.5)
        south_east.top_tab("south", south_east.plate[0] + 0.5, south_east.plate[0] + 7.5, south_east.metal5[1] - end[1])


def build(out, pcells):
    paths = [ROOT / "spice" / f"{name}.spice" for name in SPICE]
    log(f"reading {', '.join(p.name for p in paths)}")
    devices = flatten(read_subckts(paths))
    log(f"{len(devices)} devices in {TOP}")
    library = gdstk.Library("haclna", unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)
    library.add(top)
    kit = Kit(pcells)
    core = Core(devices, kit, top)
    core.draw()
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
