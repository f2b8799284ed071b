"""Range driver."""

from .parts import TRACK_GAP, TRACK_SPACE, Port, Row, Track, log


def draw(canvas, design, east):
    """The two inverters, PMOS on a vdd2 track and NMOS above, facing across their nets.

    The upper set of channel tracks runs east to east, where the mb_gate bypass takes it.
    """
    c = canvas
    log("range driver")
    pmos = [design.one("xrange", "XMp1"), design.one("xrange", "XMp2")]
    nmos = [design.one("xrange", "XMn1"), design.one("xrange", "XMn2")]
    inner = pmos[0].nets[0]

    # Lay vdd2 under the PMOS
    vdd2 = c.box("Metal4", 262.0, 285.5, 281.0, 287.5)

    # Draw the nets between the rows
    tracks = channel(
        c,
        [("low_range", 2.0), (inner, 1.0), ("mb_gate", 1.0)],
        [("low_range", 1.0), (inner, 1.0), ("mb_gate", 2.0)],
        vdd2[3] + TRACK_GAP + max(design.mos(d).height for d in pmos) + TRACK_GAP,
        {"lower": (258.0, 281.0), "upper": (264.0, east)}, 277.0)
    lower = {(net, "above"): box for (net, side), box in tracks.items() if side == "lower"}
    upper = {(net, "above"): box for (net, side), box in tracks.items() if side == "upper"}
    members = [design.rf_member(d, gate_side="above") for d in pmos]
    Row(c, "range_pmos", members, (265.0, vdd2[3] + TRACK_GAP), 0, tie="vdd2", tie_side="below",
        fixed=lower | {("vdd2", "below"): vdd2})
    members = [design.rf_member(d, gate_side="above") for d in nmos]
    top = tracks[("mb_gate", "upper")][3] + TRACK_GAP + max(m.mos.height for m in members)
    row = Row(c, "range_nmos", members, (272.0, top), 180, tie="vss", tie_side="below",
              tracks=[Track("vss", "below", 2.0)], fixed=upper)
    return {
        "vdd2": Port("Metal4", vdd2),
        "vss": Port("Metal4", row.track("vss", "below")),
        "mb_gate": Port("Metal4", tracks[("mb_gate", "upper")]),
        "low_range": Port("Metal4", tracks[("low_range", "lower")]),
    }


def channel(canvas, lower, upper, y, extents, jumpers):
    """Draw the tracks between two facing rows, each row's own, and join their common nets.

    Each row straps only to its own set, so straps from the two sides never meet.
    A common net is joined on Metal5 at x = jumpers and on to the east.
    """
    c = canvas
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
