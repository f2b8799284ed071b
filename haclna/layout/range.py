"""Range decoder."""

from .parts import TRACK_GAP, TRACK_SPACE, Port, Row, log

RAIL = 2.0
PIN = 2.0
NET = 1.0
RISER = 4.0
RISER_GAP = 2.5
JUMPER_PITCH = 1.4


def draw(canvas, design):
    """PMOS on a vdd2 track and NMOS under a vss track, facing across their nets, west edge at x = 0, top at y = 0.

    A PMOS node that no other device sees (the series pair's middle) has its
    own track under the PMOS row. Every other net has one track on each side of
    the channel, joined by a Metal5 jumper at the east end. Each rail and each
    output track starts at x = 0, where the core takes it to the steering column.
    """
    c = canvas
    log("range decoder")
    devices = [d for d in design.devices if d.block == "xrange"]
    design.used.update(id(d) for d in devices)
    pmos = [d for d in devices if d.model.endswith("pmos")]
    nmos = [d for d in devices if d.model.endswith("nmos")]
    pins = [net for net in ("low_range", "lowest_range") if any(net in d.nets[:3] for d in devices)]

    # Keep a node of PMOS sources and drains alone under the PMOS row
    nmos_nets = {net for d in nmos for net in d.nets[:3]}
    gates = {d.nets[1] for d in devices}
    inner = [net for d in pmos for net in (d.nets[0], d.nets[2])
             if net not in nmos_nets and net not in gates and net != "vdd2"]
    inner = list(dict.fromkeys(inner))
    members = []
    for device in pmos:
        member = design.rf_member(device, gate_side="above")
        member.source_side = "below" if member.source in inner + ["vdd2"] else "above"
        member.drain_side = "below" if member.drain in inner + ["vdd2"] else "above"
        members.append(member)
    p_members = members
    n_members = [design.rf_member(d, gate_side="above") for d in nmos]
    lower = nets_above(p_members)
    upper = nets_above(n_members)
    widths = {net: PIN if net in pins else NET for net in lower}

    # Stack the heights from the bottom
    p_height = max(m.mos.height for m in p_members)
    n_height = max(m.mos.height for m in n_members)
    stack = RAIL + TRACK_SPACE + len(inner) * (NET + TRACK_SPACE) + TRACK_GAP - TRACK_SPACE
    channel = sum(widths.values()) + len(upper) * NET + (len(lower) + len(upper) - 1) * TRACK_SPACE
    height = stack + p_height + TRACK_GAP + channel + TRACK_GAP + n_height + TRACK_GAP + RAIL
    y = -height

    # Lay the rows' x and the jumpers east of them
    west = 2 * (RISER + RISER_GAP)
    p_length = Row.span(p_members)[1]
    n_length = Row.span(n_members)[1]
    common = [net for net in lower if net in upper]
    jumpers = west + max(p_length, n_length) + 1.0
    east = jumpers + len(common) * JUMPER_PITCH + 0.4

    # Draw the rails and the inner track
    vdd2 = c.box("Metal4", 0.0, y, east, y + RAIL)
    y += RAIL + TRACK_SPACE
    below = {("vdd2", "below"): vdd2}
    for net in inner:
        below[(net, "below")] = c.box("Metal4", west - 1.0, y, west + p_length + 1.0, y + NET)
        y += NET + TRACK_SPACE
    y += TRACK_GAP - TRACK_SPACE
    p_origin = y
    y += p_height + TRACK_GAP

    # Draw the channel, each row's set of nets
    tracks = {}
    for side, nets in (("lower", lower), ("upper", upper)):
        for net in nets:
            width = widths[net] if side == "lower" else NET
            tracks[(net, side)] = c.box("Metal4", 0.0, y, east, y + width)
            y += width + TRACK_SPACE
    y += TRACK_GAP - TRACK_SPACE
    n_top = y + n_height
    vss = c.box("Metal4", 0.0, n_top + TRACK_GAP, east, n_top + TRACK_GAP + RAIL)

    # Join each common net on Metal5
    x = jumpers
    for net in common:
        low, high = tracks[(net, "lower")], tracks[(net, "upper")]
        c.box("Metal5", x, low[1], x + 0.6, high[3])
        c.cuts("Metal4", x, low[1], x + 0.6, low[3])
        c.cuts("Metal4", x, high[1], x + 0.6, high[3])
        x += JUMPER_PITCH

    # Draw the rows
    Row(c, "range_pmos", p_members, (west, p_origin), 0, tie="vdd2", tie_side="below",
        fixed=below | {(net, "above"): box for (net, side), box in tracks.items() if side == "lower"})
    Row(c, "range_nmos", n_members, (west + n_length, n_top), 180, tie="vss", tie_side="below",
        fixed={("vss", "below"): vss} | {(net, "above"): box for (net, side), box in tracks.items() if side == "upper"})

    # Hand out the rails, the outputs and a riser landing for each pin
    ports = {"vdd2": Port("Metal4", vdd2), "vss": Port("Metal4", vss)}
    for net in upper:
        if net not in pins and net not in gates:
            ports[net] = Port("Metal4", tracks[(net, "upper")])
    for index, net in enumerate(pins):
        track = tracks[(net, "lower")]
        x = RISER_GAP / 2 + index * (RISER + RISER_GAP)
        ports[net] = Port("Metal4", (x, track[1], x + RISER, track[3]))
    return ports


def nets_above(members):
    """Return the nets that members take above their row, in first-use order."""
    nets = []
    for m in members:
        for net, side in ((m.gate, m.gate_side), (m.source, m.source_side), (m.drain, m.drain_side)):
            if side == "above" and net not in nets:
                nets.append(net)
    return nets
