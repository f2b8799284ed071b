"""Gain stage."""

from .parts import RF_COLUMNS, TRACK_GAP, Mim, Port, Resistor, Row, Track, log, pcell_request

# anchors (um)
COLUMN_WEST = 351.7
COLUMN_NORTH = 343.0

# lane east of the column's tracks for the range decoder, the Mb gate bypasses and Cout
LANE_GAP = 1.0
LANE_WIDTH = 66.0
CAP_GAP = 3.0


def interleave(groups):
    """Return the cells of all groups in one row, each group spread evenly and mirrored about the centre.

    Every group then has its centroid at the row's centre, so a linear gradient
    moves no group's share of the current. A group of an odd count puts its
    spare cell in the middle of the row, so at most one group may be odd.
    """
    odd = [index for index, cells in enumerate(groups) if len(cells) % 2]
    if len(odd) > 1:
        names = ", ".join(groups[index][0].prefix for index in odd)
        raise ValueError(f"{names} have odd counts, and a mirrored row holds only one odd group")
    half = sum(len(cells) // 2 for cells in groups)
    slots = []
    for index, cells in enumerate(groups):
        count = len(cells) // 2
        slots += [((k + 0.5) * half / count, index) for k in range(count)]
    order = [index for _, index in sorted(slots)]
    order += odd + order[::-1]
    pools = [list(cells) for cells in groups]
    return [pools[index].pop(0) for index in order]


def draw(canvas, design):
    """Ma, Mb1 and Mb2 cells interleaved in a column on the east edge, M3 cells facing them across node x."""
    c = canvas
    log("gain stage")
    m3 = design.group("xgain", "XM3")
    groups = [design.group("xgain", prefix) for prefix in ("XMa", "XMb1", "XMb2")]
    gate = m3[0].nets[1]
    x = m3[0].nets[0]
    gates = [cells[0].nets[1] for cells in groups[1:]]

    # Interleave the steering cells between two dummies
    members = [design.rf_member(d, gate_side="above") for d in interleave(groups)]
    dummy = groups[0][0]
    members = [design.dummy(dummy, 2, "vss")] + members + [design.dummy(dummy, 2, "vss")]

    # Keep vdd2 running south past Rl to its tie
    rl = design.one("xgain", "XRl")
    (_, rl_bottom), (_, rl_top) = design.kit.cell(*pcell_request(rl)).bounding_box()
    vdd2_tail = 1.0 + (rl_top - rl_bottom) + 1.6 + 3.0
    tracks = [Track(x, "below", 2.0), Track("d3", "above", 3.0), Track("vdd2", "above", 3.0, extend=(0, vdd2_tail))]
    tracks += [Track(net, "above", 2.0) for net in gates]
    tracks += [Track("vss", "above", 2.0)]
    steering = Row(c, "gain_steering", members, (COLUMN_WEST, COLUMN_NORTH), 270, tie="vss", tie_side="above",
                   tracks=tracks, columns=RF_COLUMNS)
    south = COLUMN_NORTH - steering.width
    steering_vss = steering.track("vss", "above")
    d3 = steering.track("d3", "above")
    vdd2 = steering.track("vdd2", "above")
    ports = {
        "d3 track": Port("Metal4", d3),
        "vdd2": Port("Metal4", vdd2),
        "vdd2 tie": Port("Metal4", (vdd2[0], vdd2[1], vdd2[2], vdd2[1] + 3.0)),
        "vss": Port("Metal4", steering_vss),
    }
    for net in gates:
        ports[net] = Port("Metal4", steering.track(net, "above"))

    # Lay M3's drain track on the steering x track
    members = [design.rf_member(d, gate_side="below") for d in m3]
    length = Row.span(members)[1]
    pitch = members[0].mos.width - members[0].mos.overlap
    shift = round((steering.width - length) / 2 / pitch) * pitch
    x_track = steering.track(x, "below")
    origin_x = x_track[0] - TRACK_GAP - members[0].mos.height
    m3_row = Row(c, "gain_m3", members, (origin_x, COLUMN_NORTH - shift), 270, tie="vss", tie_side="below",
                 tracks=[Track("vss", "below", 2.0, extend=(2.6, 0)), Track(gate, "below", 2.0, extend=(0, 6.02))],
                 fixed={(x, "above"): x_track}, columns=RF_COLUMNS)
    m3_vss = m3_row.track("vss", "below")
    m3_gate = m3_row.track(gate, "below")
    ports["m3 vss"] = Port("Metal4", m3_vss)

    # Join the two vss tracks on Metal5 across the column
    strap = (m3_vss[0], m3_vss[3] - 2.0, steering_vss[2], m3_vss[3])
    c.box("Metal5", *strap)
    c.cuts("Metal4", m3_vss[0], strap[1], m3_vss[2], strap[3])
    c.cuts("Metal4", steering_vss[0], strap[1], steering_vss[2], strap[3])

    # Place Ct and Cc2 on the gate track
    east = m3_gate[0] - 4.5
    ct = design.one("xgain", "XCt")
    side = ct.params["w"] * 1e6
    mim = Mim(c, design.kit, ct, east - side, m3_gate[1] + 10.0)
    stack = (m3_gate[0], mim.mim[1] + 5.0, m3_gate[2], mim.mim[1] + 8.0)
    mim.top_tab("east", stack[1], stack[3], stack[2] - mim.metal5[2])
    c.stack("Metal4", "TopMetal1", *stack)
    tab = mim.bottom_tab("east", mim.mim[1] + 12.0, mim.mim[1] + 15.0, m3_vss[2] - mim.metal5[2])
    c.cuts("Metal4", m3_vss[0], tab[1], m3_vss[2], tab[3])
    cc2 = design.one("xgain", "XCc2")
    side = cc2.params["w"] * 1e6
    mim = Mim(c, design.kit, cc2, east - side, mim.metal5[3] + 2.6)
    tab = mim.bottom_tab("east", mim.mim[1] + 3.0, mim.mim[1] + 6.0, m3_gate[2] - mim.metal5[2])
    c.cuts("Metal4", m3_gate[0], tab[1], m3_gate[2], tab[3])
    tab = mim.top_tab("north", mim.mim[0] + 2.0, mim.mim[0] + 6.0, 4.0)
    c.stack("TopMetal1", "TopMetal2", *tab)
    ports["d2"] = Port("TopMetal2", tab)

    # Place Rb3 on the gate track
    rb3 = design.one("xgain", "XRb3")
    length = rb3.params["l"] * 1e6
    top = m3_gate[1] + 0.5
    resistor = Resistor(c, design.kit, rb3, m3_gate[0] - 2.3, top - length, 0)
    end = resistor.terminal(1, "Metal4")
    c.box("Metal4", end[0], end[1], m3_gate[2], end[3])
    ports["vb3"] = Port("Metal5", resistor.terminal(0, "Metal5"))

    # Place Rl under the column between d3 and vdd2
    resistor = Resistor(c, design.kit, rl, d3[0] + 0.1, south - 1.0 - rl_top, 0)
    end = resistor.terminal(1, "Metal4")
    c.box("Metal4", end[0], end[1], end[2], d3[1] + 0.5)
    end = resistor.terminal(0, "Metal4")
    if end[1] < vdd2[1] + 3.6:
        raise ValueError("Rl runs into the vdd2 tie")
    c.box("Metal4", end[0], end[1], vdd2[0] + 0.8, end[3])

    # Open the lane east of the tracks
    west = steering_vss[2] + LANE_GAP
    lane = (west, south, west + LANE_WIDTH, COLUMN_NORTH)

    # Place Cout at the lane's south end, bring d3 and rfout out on the east edge
    cout = design.one("xgain", "XCout")
    side = cout.params["w"] * 1e6
    mim = Mim(c, design.kit, cout, west + 0.6, south + 0.6)
    band = (mim.mim[3] - 6.0, mim.mim[3] - 2.0)
    stack = (d3[0], band[0], d3[2], band[1])
    c.stack("Metal4", "TopMetal2", *stack)
    mim.top_tab("west", band[0], band[1], mim.metal5[0] - d3[0])
    c.box("TopMetal2", d3[0], band[0], lane[2], band[1])
    ports["d3"] = Port("TopMetal2", (lane[2] - 2.0, band[0], lane[2], band[1]))
    band = (mim.mim[1] + 2.0, mim.mim[1] + 6.0)
    mim.bottom_tab("east", band[0], band[1], lane[2] - mim.metal5[2])
    rfout = (lane[2] - 4.0, band[0], lane[2], band[1])
    c.stack("Metal5", "TopMetal2", *rfout)
    ports["rfout"] = Port("TopMetal2", rfout)
    ports["lane"] = Port("Metal5", (lane[0], mim.metal5[3], lane[2], lane[3]))
    return ports


def bypass(canvas, design, block, names, gate, north=None):
    """Mb gate bypasses in the lane beside the steering column, tied to their gate track and their other net's track.

    The MIMs hang from north, or stand on the lane's south end (above Cout), so
    that no bypass moves when a circuit fault removes another.
    """
    c = canvas
    log(f"{gate} bypass")
    lane = block["lane"]
    mims = []
    for name in names:
        device = design.one("xgain", name)
        side = device.params["w"] * 1e6
        if north is None:
            y = (mims[-1].metal5[3] if mims else lane[1]) + CAP_GAP - 1.2 + 0.6
        else:
            y = (mims[-1].metal5[1] if mims else north) - CAP_GAP + 1.2 - 0.6 - side
        mim = Mim(c, design.kit, device, lane[0] + 0.6, y)
        if mim.metal5[2] > lane[2] or mim.metal5[1] < lane[1] or mim.metal5[3] > lane[3]:
            raise ValueError(f"{name} does not fit in the lane beside the steering column")
        mims.append(mim)

        # Tie the top plate to the gate track and the bottom plate to the schematic's other net, vdd2
        track = block[gate]
        band = (mim.mim[3] - 8.0, mim.mim[3] - 5.0)
        c.stack("Metal4", "TopMetal1", track[0], band[0], track[2], band[1])
        mim.top_tab("west", band[0], band[1], mim.metal5[0] - track[0])
        track = block[device.nets[1]]
        band = (mim.mim[1] + 5.0, mim.mim[1] + 8.0)
        mim.bottom_tab("west", band[0], band[1], mim.metal5[0] - track[0])
        c.cuts("Metal4", track[0], band[0], track[2], band[1])
    return mims
