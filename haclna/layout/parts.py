"""Drawing parts of the core's blocks."""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[2]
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
    """Kit PCells, drawn by one KLayout process into one GDS each and read back."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cells = {}
        self.script = ROOT / "haclna" / "pcells.py"
        self.process = None

    def _draw(self, name, params, path):
        """Ask the KLayout process for one variant, starting it on the first request."""
        if self.process is None:
            environment = dict(os.environ)
            environment["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
            command = ["klayout", "-b", "-r", str(self.script)]
            self.process = subprocess.Popen(
                command, env=environment, stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True
            )
        text = ",".join(f"{k}={v}" for k, v in params.items())
        self.process.stdin.write(f"{name}\t{text}\t{path}\n")
        self.process.stdin.flush()
        other = []
        while True:
            answer = self.process.stdout.readline()
            if not answer or answer.startswith("pcells: "):
                break
            other.append(answer.strip())
        if not answer.startswith("pcells: drew ") or not path.is_file():
            code = self.process.poll()
            said = " | ".join(other + [answer.strip() or "no answer"])
            raise RuntimeError(f"KLayout failed on {path.stem} (exit {code}): {said}")

    def close(self):
        """End the KLayout process and fail if it did not exit cleanly."""
        if self.process is None:
            return
        self.process.stdin.close()
        code = self.process.wait()
        self.process = None
        if code != 0:
            raise RuntimeError(f"KLayout PCell process exited with {code}")

    def stop(self):
        """End the KLayout process after a failure, keeping that failure's message."""
        if self.process is not None:
            self.process.kill()
            self.process.wait()
            self.process = None

    def cell(self, name, params):
        key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
        if key in self.cells:
            return self.cells[key]
        path = self.folder / f"{key}.gds"
        if not path.is_file() or path.stat().st_mtime < self.script.stat().st_mtime:
            self.folder.mkdir(parents=True, exist_ok=True)
            self._draw(name, params, path)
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
    """A gdstk cell with rectangles, via stacks and port labels.

    A canvas draws in its own frame, whose (0, 0) lies at origin of the cell, and
    keeps the extent of what it drew in that frame. Every block draws on a view
    of the core's canvas, so the core can place it and read its outline.
    """

    def __init__(self, cell, origin=(0.0, 0.0)):
        self.cell = cell
        self.origin = origin
        self.extent = None

    def view(self, x, y):
        """Return a canvas on the same cell with its (0, 0) at (x, y) of this one."""
        return Canvas(self.cell, (self.origin[0] + x, self.origin[1] + y))

    def to_cell(self, box):
        """Return a box of this frame in the frame of the cell."""
        x, y = self.origin
        return (snap(box[0] + x), snap(box[1] + y), snap(box[2] + x), snap(box[3] + y))

    def _grow(self, x0, y0, x1, y1):
        if self.extent is None:
            self.extent = (x0, y0, x1, y1)
        else:
            e = self.extent
            self.extent = (min(e[0], x0), min(e[1], y0), max(e[2], x1), max(e[3], y1))

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} box at {x0}, {y0}")
        number, datatype = LAYERS[layer]
        left, bottom, right, top = self.to_cell((x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((left, bottom), (right, top), layer=number, datatype=datatype))
        self._grow(x0, y0, x1, y1)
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
        self.cell.add(gdstk.Label(text, (snap(x + self.origin[0]), snap(y + self.origin[1])), layer=number, texttype=25))

    def place(self, cell, x, y, rotation=0):
        reference = gdstk.Reference(cell, (snap(x + self.origin[0]), snap(y + self.origin[1])),
                                    rotation=math.radians(rotation))
        self.cell.add(reference)
        (x0, y0), (x1, y1) = reference.bounding_box()
        self._grow(x0 - self.origin[0], y0 - self.origin[1], x1 - self.origin[0], y1 - self.origin[1])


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



# Blocks

# One source and one drain strap a RF cell: the strips of the kit's cell set most of
# the drain-source capacitance, and every further strap adds to it.
RF_COLUMNS = 2


@dataclass
class Port:
    layer: str
    box: tuple


@dataclass
class Block:
    """A drawn block as the core sees it: its outline and its named ports, in the core's frame."""

    name: str
    outline: tuple
    ports: dict

    def __getitem__(self, name):
        return self.ports[name].box


def place_block(canvas, name, draw, x, y, *args, **options):
    """Draw a block on a view of canvas with its (0, 0) at (x, y), and return it in canvas's frame."""
    view = canvas.view(x, y)
    ports = draw(view, *args, **options)
    shift = (x, y, x, y)
    moved = {key: Port(port.layer, tuple(snap(v + s) for v, s in zip(port.box, shift))) for key, port in ports.items()}
    outline = tuple(snap(v + s) for v, s in zip(view.extent, shift))
    log(f"block {name}: {outline[2] - outline[0]:.1f} x {outline[3] - outline[1]:.1f} um at {outline[0]:.1f}, {outline[1]:.1f}")
    return Block(name, outline, moved)


class Design:
    """The core's devices, looked up by block and name, with a record of those drawn."""

    def __init__(self, devices, kit):
        self.devices = devices
        self.kit = kit
        self.used = set()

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

    def take(self, block, prefix):
        """Return the cells prefix_1, prefix_2, ... of a block, or its single device prefix."""
        if any(d.block == block and d.prefix == prefix and d.name != prefix for d in self.devices):
            return self.group(block, prefix)
        return [self.one(block, prefix)]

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

    def cells(self, devices, most, **sides):
        """Return members for devices, each split into cells of at most most fingers."""
        members = []
        for device in devices:
            for mos in self.parts(device, most):
                members.append(Member(device.name, mos, device.nets[2], device.nets[0], device.nets[1], **sides))
        return members

    def dummy(self, device, fingers, net, side="above"):
        """Return a cell of device's fingers with every terminal on net, which LVS drops."""
        params = dict(device.params, w=device.params["w"] / device.params.get("ng", 1) * fingers, ng=fingers)
        mos = self.mos(Device("dummy", device.block, device.model, device.nets, params))
        return Member("dummy", mos, net, net, net, gate_side=side, source_side=side, drain_side=side, columns=4)

    def rf_member(self, device, **sides):
        drain, gate, source = device.nets[:3]
        return Member(device.name, self.mos(device), source, drain, gate, **sides)
