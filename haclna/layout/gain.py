"""Gain stage."""

from .parts import RF_COLUMNS, TRACK_GAP, Mim, Port, Resistor, Row, Track, log

BYPASS_CORNER = (291.5, 291.0)


def draw(canvas, design):
    """Ma and Mb cells alternating in a column on the east edge, M3 cells facing them across node x."""
    c = canvas
    log("gain stage")
    m3 = design.group("xgain", "XM3")
    ma = design.group("xgain", "XMa")
    mb = design.group("xgain", "XMb")
    gate = m3[0].nets[1]
    x = m3[0].nets[0]

    # Alternate Ma and Mb between two dummies
    order = []
    for index in range(max(len(ma), len(mb))):
        order += ma[index:index + 1] + mb[index:index + 1]
    members = [design.rf_member(d, gate_side="above") for d in order]
    members = [design.dummy(ma[0], 2, "vss")] + members + [design.dummy(ma[0], 2, "vss")]
    north = 283.0
    south = north - Row.span(members)[1]
    pair = Row(c, "gain_pair", members, (329.0, north), 270, tie="vss", tie_side="above", tracks=[
        Track(x, "below", 2.0),
        Track("d3", "above", 3.0, extend=(0, south - 150.0)),
        Track("vdd2", "above", 3.0, extend=(0, south - 123.0)),
        Track("mb_gate", "above", 2.0, extend=(BYPASS_CORNER[1] - 1.2 - north, 0)),
        Track("vss", "above", 2.0, extend=(300.0 - north, south - 100.0)),
    ], columns=RF_COLUMNS)
    if north - pair.width < 155.0:
        raise ValueError(f"steering pair column is {pair.width:.1f} um long and runs into Cout")
    pair_vss = pair.track("vss", "above")
    ports = {
        "vdd2": Port("Metal4", pair.track("vdd2", "above")),
        "mb_gate": Port("Metal4", pair.track("mb_gate", "above")),
        "vss": Port("Metal4", pair_vss),
    }

    # Lay M3's drain track on the pair's x track
    members = [design.rf_member(d, gate_side="below") for d in m3]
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

    # Join the two vss tracks on Metal5
    strap = (m3_vss[0], m3_vss[3] - 2.0, pair_vss[2], m3_vss[3])
    c.box("Metal5", *strap)
    c.cuts("Metal4", m3_vss[0], strap[1], m3_vss[2], strap[3])
    c.cuts("Metal4", pair_vss[0], strap[1], pair_vss[2], strap[3])

    # Place Ct and Cc2 on the gate track
    east = m3_gate[0] - 4.5
    ct = design.one("xgain", "XCt")
    side = ct.params["w"] * 1e6
    mim = Mim(c, design.kit, ct, east - side, 190.0)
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

    # Place Cout, bring d3 and rfout out on the east edge
    cout = design.one("xgain", "XCout")
    side = cout.params["w"] * 1e6
    mim = Mim(c, design.kit, cout, 330.0 - side, 154.6 - side)
    d3 = pair.track("d3", "above")
    stack = (d3[0], d3[1], d3[2], d3[1] + 3.0)
    c.stack("Metal4", "TopMetal2", *stack)
    mim.top_tab("east", stack[1], stack[3], stack[2] - mim.metal5[2])
    port = (stack[0], stack[1], 347.5, stack[3])
    c.box("TopMetal2", *port)
    ports["d3"] = Port("TopMetal2", (port[2] - 2.0, port[1], port[2], port[3]))
    mim.bottom_tab("east", 128.5, 132.5, 347.0 - mim.metal5[2])
    rfout = (343.0, 128.5, 347.0, 134.0)
    c.stack("Metal5", "TopMetal2", *rfout)
    ports["rfout"] = Port("TopMetal2", rfout)

    # Place Rl between d3 and vdd2
    vdd2 = ports["vdd2"].box
    rl = design.one("xgain", "XRl")
    resistor = Resistor(c, design.kit, rl, d3[0] + 0.1, 139.0, 0)
    end = resistor.terminal(1, "Metal4")
    c.box("Metal4", end[0], end[1], end[2], d3[1] + 0.5)
    end = resistor.terminal(0, "Metal4")
    c.box("Metal4", end[0], end[1], vdd2[0] + 0.8, end[3])
    return ports


def bypass(canvas, design, pair, driver):
    """Cmb in the north-east corner, beside the Mb cells and the range driver, on both blocks' tracks."""
    c = canvas
    log("mb_gate bypass")
    mim = Mim(c, design.kit, design.one("xgain", "XCmb"), *BYPASS_CORNER)
    if mim.metal5[2] < pair["vss"][2] - 1.0:
        raise ValueError("Cmb no longer reaches over the pair's vss track")

    # Tie the top plate to mb_gate
    track = pair["mb_gate"]
    stack = (track[0], track[3] - 3.0, track[2], track[3])
    c.stack("Metal4", "TopMetal1", *stack)
    mim.top_tab("south", stack[0], stack[2], mim.metal5[1] - stack[1])
    track = driver["mb_gate"]
    stack = (track[2] - 3.0, track[1], track[2], track[3])
    c.stack("Metal4", "TopMetal1", *stack)
    mim.top_tab("west", stack[1], stack[3], mim.metal5[0] - stack[0])

    # Tie the bottom plate to vss
    track = pair["vss"]
    c.cuts("Metal4", track[0], mim.metal5[1] + 1.0, min(mim.metal5[2], track[2]), track[3])
    track = driver["vss"]
    c.cuts("Metal4", mim.metal5[0], track[1], mim.metal5[0] + 1.1, track[3])
