"""Input stage and cascode."""

from .parts import RF_COLUMNS, Mim, Port, Resistor, Row, Track, log


def draw(canvas, design):
    """M1 cells in a column on the west edge with Cin and Rb1, M2 cells in a row on the north edge."""
    ports = input_row(canvas, design)
    ports |= cascode_row(canvas, design, ports)
    for inner in ("m1 vss", "d1 stack"):
        del ports[inner]
    return ports


def input_row(canvas, design):
    """M1 cells in a column on the west edge, sources west to the s1 port, Cin and Rb1 south of them."""
    c = canvas
    log("input stage")
    cells = design.group("xinput", "XM1")
    gate = cells[0].nets[1]
    members = [design.rf_member(d, gate_side="above") for d in cells]
    row = Row(c, "input_m1", members, (6.2, 272.0), 270, tie="vss", tie_side="above", tracks=[
        Track("s1", "below", 3.0),
        Track(gate, "above", 2.0, extend=(0, 6.0)),
        Track("d1", "above", 3.0, extend=(12.0, 0)),
        Track("vss", "above", 2.0),
    ], columns=RF_COLUMNS)
    ports = {"m1 vss": Port("Metal4", row.track("vss", "above"))}

    # Stack the s1 port over the whole source track
    # The s1 wire is kept the shortest of the core because its inductance adds to Ls unseen.
    s1 = row.track("s1", "below")
    c.stack("Metal4", "TopMetal2", *s1)
    ports["s1"] = Port("TopMetal2", (s1[0], s1[1], s1[2], s1[1] + 4))

    # Bring d1 out on the west edge
    d1 = row.track("d1", "above")
    d1_stack = (d1[0], d1[3] - 3.0, d1[2], d1[3])
    c.stack("Metal4", "TopMetal2", *d1_stack)
    c.box("TopMetal2", 0.5, d1_stack[1], d1_stack[2], d1_stack[3])
    ports["d1"] = Port("TopMetal2", (0.5, d1_stack[1], 2.5, d1_stack[3]))
    ports["d1 stack"] = Port("TopMetal2", d1_stack)

    # Place Cin, top plate on the gate
    cin = design.one("xinput", "XCin")
    side = cin.params["w"] * 1e6
    gate_track = row.track(gate, "above")
    stack = (gate_track[0], gate_track[1], gate_track[2], gate_track[1] + 2.0)
    top = stack[1] - 1.2 - 0.6
    mim = Mim(c, design.kit, cin, 6.0, top - side)
    mim.top_tab("north", stack[0], stack[2], stack[3] - mim.metal5[3])
    c.stack("Metal4", "TopMetal1", *stack)

    # Bring g1 out on the west edge
    middle = (mim.mim[1] + mim.mim[3]) / 2
    mim.bottom_tab("west", middle - 3, middle + 3, mim.metal5[0] - 0.5)
    g1 = (0.5, middle - 3, 3.5, middle + 3)
    c.stack("Metal5", "TopMetal2", *g1)
    ports["g1"] = Port("TopMetal2", g1)

    # Place Rb1 below Cin
    rb1 = design.one("xinput", "XRb1")
    y = mim.metal5[1] - 6.0
    resistor = Resistor(c, design.kit, rb1, 20.0, y, 270)
    end = resistor.terminal(0, "Metal4")
    landing = mim.top_tab("south", 12.0, 15.0, mim.metal5[1] - (y + 1.0))
    landing = (landing[0], landing[1], landing[2], landing[1] + 2.0)
    c.stack("Metal4", "TopMetal1", *landing)
    c.box("Metal4", landing[0], end[1], end[2], end[3])
    c.box("Metal4", landing[0], end[1], landing[2], landing[3])
    ports["vb1"] = Port("Metal4", resistor.terminal(1, "Metal4"))
    return ports


def cascode_row(canvas, design, ports):
    """M2 cells in a row on the north edge, Ccoup and Cb2 below them."""
    c = canvas
    log("cascode")
    cells = design.group("xinput", "XM2")
    members = [design.rf_member(d, gate_side="below") for d in cells]
    west = 20.0
    east = west + Row.span(members)[1]
    if east > 80.0:
        raise ValueError(f"cascode row ends at x = {east:.1f} and runs into Cb2")
    row = Row(c, "cascode_m2", members, (west, 337.35), 0, tie="vss", tie_side="below", tracks=[
        Track("s2", "below", 3.0, extend=(west - 2.0, 0)),
        Track("vb2", "below", 2.0, extend=(0, 73.0 - east)),
        Track("vss", "below", 1.5, extend=(0, 93.0 - east)),
        Track("d2", "above", 3.0, extend=(0, 80.0 - east)),
    ], columns=RF_COLUMNS)
    m2_s2 = row.track("s2", "below")
    m2_vb2 = row.track("vb2", "below")
    m2_vss = row.track("vss", "below")
    m2_d2 = row.track("d2", "above")
    result = {"vb2": Port("Metal4", m2_vb2), "vss": Port("Metal4", m2_vss)}

    # Join the M1 ties to the M2 row's vss
    m1_vss = ports["m1 vss"].box
    c.box("Metal4", m1_vss[0], m1_vss[3], m1_vss[2], m2_vss[3])

    # Bring s2 out on the west edge
    s2 = (2.0, m2_s2[1], 6.0, m2_s2[3])
    c.stack("Metal4", "TopMetal2", *s2)
    result["s2"] = Port("TopMetal2", s2)

    # Label d2 at the row's east end
    d2 = (76.0, m2_d2[1], 80.0, m2_d2[3])
    c.stack("Metal4", "TopMetal2", *d2)
    result["d2"] = Port("TopMetal2", d2)

    # Place Ccoup between d1 and s2
    ccoup = design.one("xinput", "XCcoup")
    side = ccoup.params["w"] * 1e6
    mim = Mim(c, design.kit, ccoup, 24.0, 327.0 - side)
    tab = mim.bottom_tab("north", 40.0, 43.0, m2_s2[3] - mim.metal5[3])
    c.cuts("Metal4", tab[0], m2_s2[1], tab[2], m2_s2[3])
    d1 = ports["d1 stack"].box
    c.box("TopMetal1", d1[0], d1[1], 30.0, d1[3])
    mim.top_tab("south", 26.0, 30.0, mim.metal5[1] - d1[1])

    # Place Cb2 at the M2 gates
    cb2 = design.one("xinput", "XCb2")
    side = cb2.params["w"] * 1e6
    mim = Mim(c, design.kit, cb2, 68.0, 327.0 - side)
    stack = (70.0, m2_vb2[1], 73.0, m2_vb2[3])
    mim.top_tab("north", stack[0], stack[2], stack[3] - mim.metal5[3])
    c.stack("Metal4", "TopMetal1", *stack)
    tab = mim.bottom_tab("north", 90.0, 93.0, m2_vss[3] - mim.metal5[3])
    c.cuts("Metal4", tab[0], m2_vss[1], tab[2], m2_vss[3])
    return result
