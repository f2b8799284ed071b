"""Bias generator."""

from .parts import TRACK_GAP, Port, Resistor, Row, log, pcell_request, shapes

# anchors (um)
BIAS_EAST = 222.0
BIAS_TRACK = 0.6
BIAS_WIDE = 2.0
BIAS_SPACE = 0.4
SPINE_WEST = 118.0

# cell splits
PMOS_FINGERS = 30
CASCODE_FINGERS = 20


def draw(canvas, design):
    """Bias generator in the south-west, three rows facing across track sets, joined on a Metal5 spine.

    From the south: source tracks, the pair and the resistors (N1), bias nets,
    cascodes, start-up and replicas (N2, turned), their sources and vdd, the
    PMOS mirrors, their drains. Every net that has tracks in more than one set
    is joined by its own Metal5 line of the spine.
    """
    c = canvas
    log("bias")
    block = "xbias"
    west, east = 4.0, BIAS_EAST
    tracks_west, tracks_east = 2.0, BIAS_EAST
    mn1, mn2 = design.take(block, "XMN1"), design.take(block, "XMN2")

    # Put MN1 in the middle of MN2
    pair2 = design.cells(mn2, 10**6, gate_side="above", drain_side="below")
    pair1 = design.cells(mn1, 10**6, gate_side="above", drain_side="below")
    n1 = pair2[:len(pair2) // 2] + pair1 + pair2[len(pair2) // 2:]
    resistors = [d for d in design.devices if d.block == block and d.model == "rppd"]
    design.used.update(id(d) for d in resistors)

    # Collect cascodes and replicas
    n2 = design.cells(design.take(block, "XMC1") + design.take(block, "XMC2"), CASCODE_FINGERS, gate_side="above")
    for prefix in ("XMR1", "XMR2", "XMR3"):
        n2 += design.cells(design.take(block, prefix), 10**6, gate_side="above")
    ms3 = design.one(block, "XMS3")

    # Line up the mirrors between the start-up's two PMOS fingers
    # The start-up fingers stand where the end dummies stood, so the row keeps its length.
    mirrors = [design.one(block, name) for name in ("XMP3", "XMP4", "XMP5", "XMP1", "XMP2")]
    p_row = design.cells(mirrors, PMOS_FINGERS, gate_side="above")
    ends = [design.cells([design.one(block, name)], 1, gate_side="above") for name in ("XMS2", "XMS1")]
    p_row = ends[0] + p_row + ends[1]

    # Derive the track sets
    below1 = nets_on(n1, "below", "vss")
    above1 = nets_on(n1, "above")
    for device in resistors:
        for net in device.nets[:2]:
            if net not in below1 and net not in above1:
                (below1 if net == "vss" else above1).append(net)
    sets = {}
    sets["B1"], y = track_set(c, below1, 2.0, tracks_west, tracks_east + 5.5, wide=("vss",))
    tier1 = y + TRACK_GAP
    height1 = max([m.mos.height for m in n1] + [d.params["w"] * 1e6 + 0.4 for d in resistors])
    sets["C1 lower"], y = track_set(c, above1, tier1 + height1 + TRACK_GAP, tracks_west, tracks_east)
    sets["C1 upper"], y = track_set(c, nets_on(n2, "above"), y + BIAS_SPACE, tracks_west, tracks_east)
    tier2 = y + TRACK_GAP + max(m.mos.height for m in n2)
    middle = nets_on(n2, "below", "vss")
    sets["N2 sources"], y = track_set(c, middle, tier2 + TRACK_GAP, tracks_west, tracks_east)
    sets["vdd"], y = track_set(c, ["vdd"], y + BIAS_SPACE, 0.5, tracks_east, wide=("vdd",))
    tier3 = y + TRACK_GAP
    sets["C3"], y = track_set(c, nets_on(p_row, "above"), tier3 + max(m.mos.height for m in p_row) + TRACK_GAP,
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
        resistor = Resistor(c, design.kit, device, x_resistor + 0.6, tier1 + (height1 + size) / 2 - 0.2, 270)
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

    # Draw the start-up pull-down east of N2, each terminal to its nearest track
    ends = startup(c, design, ms3, west + Row.span(n2)[1] + 8.0, tier2 - 6.0)
    for net, end in ((ms3.nets[2], ends["source"]), (ms3.nets[0], ends["drain"]), (ms3.nets[1], ends["gate"])):
        track = min((s[net] for s in sets.values() if net in s), key=lambda t: abs(t[1] - end[1]))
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

    # Hand out the bias nets, vdd and vss
    top = sets["C3"]
    vdd = sets["vdd"]["vdd"]
    port = (0.5, vdd[1], 3.5, vdd[3])
    c.stack("Metal4", "TopMetal2", *port)
    vss = sets["B1"]["vss"]
    return {
        "vb1": Port("Metal4", top["vb1"]),
        "vb2": Port("Metal4", top["vb2"]),
        "vb3": Port("Metal4", top["vb3"]),
        "vdd": Port("TopMetal2", port),
        "vss": Port("Metal4", (vss[0], vss[1], vss[0] + 6.0, vss[3])),
        "vdd track": Port("Metal4", vdd),
        "vss track": Port("Metal4", vss),
    }


def startup(canvas, design, device, x, y):
    """Draw the start-up pull-down from the kit's plain nmos cell, lying along x from (x, y).

    Its 0.15 um finger is too narrow for a Via1 inside an RF cell's gate ring,
    so the plain cell is contacted here at both ends and at the middle of its
    gate, with substrate ties above it. Return the Metal5 landings of its
    terminals.
    """
    c = canvas
    params = dict(device.params)
    if int(round(params.get("ng", 1))) != 1:
        raise ValueError(f"{device.name}: the start-up pull-down is drawn with one finger only")
    cell = design.kit.cell("nmos", pcell_request(device)[1])
    c.place(cell, x, y)
    active = shapes(cell, "Activ")
    length = max(b[2] for b in active) - min(b[0] for b in active)
    width = max(b[3] for b in active) - min(b[1] for b in active)
    middle = x + length / 2
    ends = {}

    # Contact the gate below
    c.box("GatPoly", middle - 0.5, y - 0.75, middle + 0.5, y - 0.05)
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

    # Tie the substrate to the source every 10 um, so no part of the 40 um device is far from a tie
    tap = design.kit.cell("ptap1", {"w": "1u", "l": "1u"})
    top = y + width + 0.6
    for offset in (0.0, 0.25, 0.5, 0.75, 1.0):
        c.place(tap, x + offset * (length - 1.0), top)
    c.box("Metal1", x - 0.62, top + 0.1, x + length, top + 0.9)
    c.box("Metal1", x - 0.62, y - 0.1, x - 0.12, top + 0.9)
    return ends


def track_set(canvas, nets, y, west, east, wide=()):
    """Lay one track a net upward from y; return them and the y above the last."""
    tracks = {}
    for net in nets:
        width = BIAS_WIDE if net in wide else BIAS_TRACK
        tracks[net] = canvas.box("Metal4", west, y, east, y + width)
        y += width + BIAS_SPACE
    return tracks, y - BIAS_SPACE


def nets_on(members, side, tie=None):
    """Return the nets that members take to one side, in first-use order."""
    nets = [tie] if tie else []
    for m in members:
        for net, where in ((m.source, m.source_side), (m.drain, m.drain_side), (m.gate, m.gate_side)):
            if where == side and net not in nets:
                nets.append(net)
    return nets
