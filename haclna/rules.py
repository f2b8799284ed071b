"""Latch-up distance and wide-metal spacing on a drawn GDS."""

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import gdstk
import numpy as np

# Take layer numbers from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_LIMIT = 20.0

# Copy the wide-line rules from the deck's sg13g2_tech_default.json
Rule = namedtuple("Rule", "name layer width run space")
WIDE_RULES = [Rule("M1.e", "Metal1", 0.3, 1.0, 0.22), Rule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [
        Rule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        Rule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(Rule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

Result = namedtuple("Result", "count value place")

GRID = 1e-3
EPSILON = 1e-4
# Distances of LU.b are bisected to RESOLUTION, and arcs deviate from circles by at most SAGITTA
RESOLUTION = 0.005
SAGITTA = 0.002


class RuleError(Exception):
    """A layout that the rules cannot be measured on."""


def read_layers(path, top=None):
    """Flatten the top cell and return its name and its polygons by layer name."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS file at {path}")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from error

    if top is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --top")
        cell = tops[0]
    else:
        cells = [cell for cell in library.cells if cell.name == top]
        if not cells:
            raise RuleError(f"{path} has no cell {top}")
        cell = cells[0]

    names = {number: name for name, number in LAYERS.items()}
    layers = {name: [] for name in LAYERS}
    for polygon in cell.get_polygons():
        name = names.get((polygon.layer, polygon.datatype))
        if name:
            layers[name].append(polygon)
    return cell.name, layers


def require(layers, name):
    if not layers.get(name):
        number, datatype = LAYERS[name]
        raise RuleError(f"layer {name} ({number}/{datatype}) is missing")


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID)


def box_of(polygons):
    corners = np.array([polygon.bounding_box() for polygon in polygons]).reshape(-1, 4)
    return corners[:, 0].min(), corners[:, 1].min(), corners[:, 2].max(), corners[:, 3].max()


def substrate_regions(layers):
    """N+ areas and substrate ties, derived as the kit's DRC deck does."""
    require(layers, "Activ")
    require(layers, "pSD")

    # Follow the deck: nact_fet is Activ less pSD and nSD:block, ptap is Activ under pSD, both in pwell.
    # The deck's pwell is the extent less NWell and PWell:block. Its 1 nm cut along DigiSub edges is not modelled.
    wells = layers["NWell"] + layers["PWell.block"]
    activ = merge(layers["Activ"])
    ties = gdstk.boolean(gdstk.boolean(activ, layers["pSD"], "and", precision=GRID), wells, "not", precision=GRID)
    areas = gdstk.boolean(activ, layers["pSD"] + layers["nSD.block"] + wells, "not", precision=GRID)
    if not ties:
        raise RuleError("no substrate tie (Activ under pSD outside NWell)")
    return areas, ties


def latchup(layers, limit=LATCHUP_LIMIT):
    """Count N+ regions farther than limit from every tie, and find the farthest N+ point."""
    areas, ties = substrate_regions(layers)
    if not areas:
        return Result(0, None, None)
    tie_boxes = np.array([tie.bounding_box() for tie in ties]).reshape(-1, 4)

    def beyond(shapes, reach):
        left, bottom, right, top = box_of(shapes)
        near = ((tie_boxes[:, 0] <= right + reach) & (tie_boxes[:, 2] >= left - reach)
                & (tie_boxes[:, 1] <= top + reach) & (tie_boxes[:, 3] >= bottom - reach))
        cosine = max(-1.0, 1.0 - SAGITTA / reach)
        points = max(16, math.ceil(math.pi / math.acos(cosine)))
        reached = gdstk.offset([ties[index] for index in np.flatnonzero(near)], reach, join="round",
                               tolerance=points, precision=GRID, use_union=True)
        return gdstk.boolean(shapes, reached, "not", precision=GRID)

    # Measure the farthest point, because LU.b covers every portion of an N+ area while the deck
    # flags only an area that no tie reaches at all
    outside = beyond(areas, limit)

    # Bracket the farthest distance
    if outside:
        low, high, candidates = limit, 2 * limit, outside
        while True:
            left = beyond(candidates, high)
            if not left:
                break
            low, high, candidates = high, 2 * high, left
    else:
        low, high, candidates = 0.0, limit, areas

    # Bisect it, keeping only the parts still beyond the lower bound
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        left = beyond(candidates, middle)
        if left:
            low, candidates = middle, left
        else:
            high = middle

    centres = sorted(tuple(float(value) for value in np.mean(polygon.bounding_box(), axis=0).round(3))
                     for polygon in candidates)
    return Result(len(outside), high, centres[0])


def opening(polygons, width):
    """Parts of the polygons wider than width, as the deck's size down and up keeps them."""
    core = gdstk.offset(polygons, -width / 2, join="miter", precision=GRID)
    return gdstk.offset(core, width / 2, join="miter", precision=GRID, use_union=True)


def edges(polygons):
    """Rows of x0, y0, x1, y1, outward normal x and y, one an edge."""
    rows = []
    for polygon in polygons:
        start = polygon.points
        end = np.roll(start, -1, axis=0)
        step = end - start
        length = np.hypot(step[:, 0], step[:, 1])
        signed_area = 0.5 * np.sum(start[:, 0] * end[:, 1] - end[:, 0] * start[:, 1])
        keep = length > EPSILON
        normal = np.column_stack([step[:, 1], -step[:, 0]])[keep] / length[keep, None] * np.sign(signed_area)
        rows.append(np.column_stack([start[keep], end[keep], normal]))
    return np.vstack(rows) if rows else np.empty((0, 6))


def direction_keys(rows):
    """Normal direction in hundredths of a degree."""
    degrees = np.degrees(np.arctan2(rows[:, 5], rows[:, 4]))
    return np.round(degrees * 100).astype(int) % 36000


def free_run(metal, metal_boxes, corners, along, low, high):
    """Longest stretch of a gap over which no metal lies inside it."""
    left, bottom = corners.min(axis=0)
    right, top = corners.max(axis=0)
    near = ((metal_boxes[:, 0] < right) & (metal_boxes[:, 2] > left)
            & (metal_boxes[:, 1] < top) & (metal_boxes[:, 3] > bottom))
    inside = gdstk.boolean(gdstk.Polygon(corners), [metal[index] for index in np.flatnonzero(near)], "and",
                           precision=GRID)
    spans = sorted((float(np.min(piece.points @ along)), float(np.max(piece.points @ along))) for piece in inside)

    longest, start = 0.0, low
    for first, last in spans:
        longest = max(longest, first - start)
        start = max(start, last)
    return max(longest, high - start)


def wide_spacing(layers, rule):
    """Count gaps narrower than rule.space beside metal wider than rule.width over a run above rule.run."""
    require(layers, rule.layer)
    metal = merge(layers[rule.layer])
    source = metal
    if rule.name == "TM2.bR":
        # The deck leaves IND regions out of the wide lines of TM2.bR
        source = gdstk.boolean(metal, layers["IND"], "not", precision=GRID)
    wide = gdstk.boolean(opening(source, rule.width), metal, "and", precision=GRID)

    wide_edges, metal_edges = edges(wide), edges(metal)
    wide_keys, metal_keys = direction_keys(wide_edges), direction_keys(metal_edges)
    metal_boxes = np.array([polygon.bounding_box() for polygon in metal]).reshape(-1, 4)
    markers, found = [], []

    # Pair each wide edge with the antiparallel metal edges that face it
    for key in np.unique(wide_keys):
        angle = math.radians(key / 100)
        normal = np.array([math.cos(angle), math.sin(angle)])
        along = np.array([-normal[1], normal[0]])
        facing = metal_edges[metal_keys == (key + 18000) % 36000]
        depth = facing[:, :2] @ normal
        order = np.argsort(depth)
        depth = depth[order]
        ends = np.column_stack([facing[order, :2] @ along, facing[order, 2:4] @ along])
        facing_low, facing_high = ends.min(axis=1), ends.max(axis=1)

        for edge in wide_edges[wide_keys == key]:
            edge_depth = edge[:2] @ normal
            edge_low, edge_high = sorted((edge[:2] @ along, edge[2:4] @ along))
            first = np.searchsorted(depth, edge_depth + EPSILON, side="right")
            last = np.searchsorted(depth, edge_depth + rule.space - EPSILON, side="left")
            low = np.maximum(facing_low[first:last], edge_low)
            high = np.minimum(facing_high[first:last], edge_high)

            for index in np.flatnonzero(high - low > rule.run + EPSILON):
                space = depth[first + index] - edge_depth
                margin = min(10 * GRID, space / 4)
                near, far = edge_depth + margin, depth[first + index] - margin
                run_low, run_high = low[index], high[index]
                gap = np.array([run_low * along + near * normal, run_high * along + near * normal,
                                run_high * along + far * normal, run_low * along + far * normal])
                if free_run(metal, metal_boxes, gap, along, run_low, run_high) <= rule.run + EPSILON:
                    continue

                # Shrink each marker so that neighbouring gaps stay apart, while a gap found from both sides merges
                run_low, run_high = run_low + margin, run_high - margin
                markers.append(gdstk.Polygon([run_low * along + near * normal, run_high * along + near * normal,
                                              run_high * along + far * normal, run_low * along + far * normal]))
                centre = np.round(gap.mean(axis=0), 3)
                found.append((round(float(space), 4), float(centre[0]), float(centre[1])))

    if not found:
        return Result(0, None, None)
    space, x, y = min(found)
    return Result(len(merge(markers)), space, (x, y))


def describe(result, limit_text, value_text):
    count = f"{result.count} violation" + ("" if result.count == 1 else "s")
    if result.value is None:
        return f"{limit_text}: {count}"
    x, y = result.place
    return f"{limit_text}: {count}, {value_text} {result.value:.3f} um at ({x:.3f}, {y:.3f})"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="top cell, needed when the file has more than one")
    args = parser.parse_args(argv)

    print(f"rules: reading {args.gds}", flush=True)
    try:
        top, layers = read_layers(args.gds, args.top)
    except RuleError as error:
        print(f"rules: FAIL, {error}", flush=True)
        return 2
    print(f"rules: top cell {top}, flattened", flush=True)
    for name, polygons in layers.items():
        number, datatype = LAYERS[name]
        print(f"rules: {name} {number}/{datatype}, {len(polygons)} polygons", flush=True)

    # Run each rule, and count a rule that cannot run as failed
    checks = [("LU.b", lambda: latchup(layers), f"N+ area within {LATCHUP_LIMIT:g} um of a substrate tie",
               "farthest")]
    for rule in WIDE_RULES:
        checks.append((rule.name, lambda rule=rule: wide_spacing(layers, rule),
                       f"{rule.layer} space {rule.space:g} um beside width above {rule.width:g} um "
                       f"over a run above {rule.run:g} um", "closest"))
    failed = []
    for name, check, limit_text, value_text in checks:
        try:
            result = check()
        except RuleError as error:
            print(f"{name}: FAIL, cannot run: {error}", flush=True)
            failed.append(name)
            continue
        print(f"{name}: {describe(result, limit_text, value_text)}", flush=True)
        if result.count:
            failed.append(name)

    if failed:
        print(f"rules: FAIL in {', '.join(failed)}", flush=True)
        return 1
    print(f"rules: PASS, {len(checks)} rules", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
