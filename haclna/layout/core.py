"""haclna_core floorplan."""

from . import bias, gain
from . import input as input_stage
from . import range as range_driver
from .parts import Canvas, Design, Mim, Resistor, log, place_block

# anchors (um)
VDD1_DECAP_WEST = 127.0
VDD2_DECAP_EAST = 346.5
VDD2_DECAP_SOUTH = 2.6
CAP_GAP = 1.8

# risers and drops between blocks
VB1_RISER = 60.0
VB2_RISER = 112.0
VDD_RISER = 198.0


class Core:
    """haclna_core as drawn: the blocks, the routes between their ports, rails and pins."""

    def __init__(self, devices, kit, cell):
        self.design = Design(devices, kit)
        self.kit = kit
        self.canvas = Canvas(cell)

    def draw(self):
        c, design = self.canvas, self.design
        self.input = place_block(c, "input", input_stage.draw, 0.0, 0.0, design)
        self.decoupling()
        self.gain = place_block(c, "gain", gain.draw, 0.0, 0.0, design)
        lane = self.gain["lane"]
        self.range = place_block(c, "range", range_driver.draw, lane[0], lane[3], design)
        gain.bypass(c, design, self.gain, ["XCmb1"], "mb1_gate", north=self.range.outline[1])
        gain.bypass(c, design, self.gain, ["XCmb2a", "XCmb2b"], "mb2_gate")
        self.bias = place_block(c, "bias", bias.draw, 0.0, 0.0, design)
        self.routes()
        self.rails()
        self.pins()
        design.check_all_drawn()

    def port(self, metal, name, box):
        self.canvas.label(metal, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    def pins(self):
        """Label the pins that the blocks bring out, and bring the range pins out on the north edge."""
        c = self.canvas
        for block, names in ((self.input, ("g1", "s1", "d1", "s2", "d2")), (self.gain, ("d3", "rfout")),
                             (self.bias, ("vdd", "vss"))):
            for name in names:
                port = block.ports[name]
                self.port(port.layer, name, port.box)

        north = max(self.input.outline[3], self.range.outline[3]) + 0.5
        for name in ("low_range", "lowest_range"):
            landing = self.range[name]
            riser = (landing[0], landing[1], landing[2], north)
            c.stack("Metal4", "TopMetal2", *landing)
            c.box("TopMetal2", *riser)
            self.port("TopMetal2", name, (riser[0], riser[3] - 3.0, riser[2], riser[3]))

    def jumper(self, column, track):
        """Join a track of the column to a track of the range decoder on Metal5, across the tracks between."""
        c = self.canvas
        bar = (column[0], track[1], track[0] + 1.0, track[3])
        c.box("Metal5", *bar)
        c.cuts("Metal4", column[0], bar[1], column[2], bar[3])
        c.cuts("Metal4", track[0], bar[1], bar[2], bar[3])

    def routes(self):
        """Wires between the blocks' ports."""
        c = self.canvas
        log("routes")

        # Run d2 east from the cascode and down to Cc2
        d2, tab = self.input["d2"], self.gain["d2"]
        c.box("TopMetal2", d2[0], d2[1], tab[2], d2[3])
        c.box("TopMetal2", tab[0], tab[1], tab[2], d2[3])

        # Raise vb1 and vb2 on Metal5
        top = self.bias
        for net, x, end in (("vb1", VB1_RISER, self.input["vb1"]), ("vb2", VB2_RISER, self.input["vb2"])):
            c.box("Metal4", end[2], end[1], x + 2.0, end[3])
            c.box("Metal5", x, top[net][1], x + 2.0, end[3])
            c.cuts("Metal4", x, top[net][1], x + 2.0, top[net][3])
            c.cuts("Metal4", x, end[1], x + 2.0, end[3])

        # Raise vb3 east of the bias and run it to Rb3
        track, end = top["vb3"], self.gain["vb3"]
        riser = (track[2] - 2.0, track[1], track[2], end[3])
        c.box("Metal5", *riser)
        c.cuts("Metal4", riser[0], track[1], riser[2], track[3])
        c.box("Metal5", riser[0], end[3] - 2.0, end[2], end[3])

        # Take the decoder's rails and outputs to the column's tracks
        for net in ("vdd2", "vss", "mb1_gate", "mb2_gate"):
            self.jumper(self.gain[net], self.range[net])

        # Join vss from the vdd1 decoupling to M3's vss track
        m3_vss = self.gain["m3 vss"]
        west = max(m.metal5[2] for m in self.caps1) - 1.1
        self.m3_vss_link = c.box("Metal4", west, m3_vss[3] - 2.0, m3_vss[2], m3_vss[3])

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

    def decoupling(self):
        """The 20 pF of each internal rail: vdd1 east of the cascode, vdd2 in the south-east."""
        c, design = self.canvas, self.design
        log("rail decoupling")
        vdd1 = [d for d in design.devices if d.block == "" and d.prefix.startswith("XCdec1")]
        vdd2 = [d for d in design.devices if d.block == "" and d.prefix.startswith("XCdec2")]
        if not vdd1 or not vdd2:
            raise ValueError("no decoupling MIM XCdec1* or XCdec2* in haclna_core")
        design.used.update(id(d) for d in vdd1 + vdd2)

        # Place the vdd1 MIMs under the d2 track's level
        size = max(d.params["w"] for d in vdd1) * 1e6
        rows = (len(vdd1) + 1) // 2
        bottom = self.input["d2"][1] - 3.2 - 0.6 - size - (rows - 1) * (size + 1.2 + CAP_GAP)
        self.caps1 = self.decaps(sorted(vdd1, key=lambda d: d.name), VDD1_DECAP_WEST, bottom)
        north_west = max(self.caps1, key=lambda m: (m.mim[3], -m.mim[0]))
        port = (north_west.plate[0] + 20.0, north_west.plate[3] - 8.0, north_west.plate[0] + 30.0, north_west.plate[3] - 2.0)
        c.stack("TopMetal1", "TopMetal2", *port)
        self.port("TopMetal2", "vdd1", port)

        # Place the vdd2 MIMs against the east edge
        size = max(d.params["w"] for d in vdd2) * 1e6
        west = VDD2_DECAP_EAST - size - (size + 1.2 + CAP_GAP if len(vdd2) > 1 else 0.0)
        if west - 0.6 < bias.BIAS_EAST + 4.0:
            raise ValueError(f"the vdd2 decoupling reaches x = {west - 0.6:.1f} and runs into the vb3 riser")
        self.caps2 = self.decaps(sorted(vdd2, key=lambda d: d.name), west, VDD2_DECAP_SOUTH)
        north_east = max(self.caps2, key=lambda m: (m.mim[3], m.mim[2]))
        port = (north_east.plate[2] - 6.0, north_east.mim[1] + 20.0, north_east.plate[2], north_east.mim[1] + 32.0)
        c.stack("TopMetal1", "TopMetal2", *port)
        self.port("TopMetal2", "vdd2", port)

    def rails(self):
        """Rail connections, the rail resistors and the vdd riser."""
        c, design = self.canvas, self.design
        log("rails")
        caps1, caps2 = self.caps1, self.caps2
        south_west = min(caps2, key=lambda m: (m.mim[1], m.mim[0]))
        north_west = max(caps2, key=lambda m: (m.mim[3], -m.mim[0]))

        # Tie vss to the bottom plates
        vss = self.input["vss"]
        c.box("Metal4", vss[2], vss[1], VDD1_DECAP_WEST + 0.5, vss[3])
        c.cuts("Metal4", caps1[0].metal5[0], vss[1], VDD1_DECAP_WEST + 0.5, vss[3])
        east = max(m.metal5[2] for m in caps1)
        c.cuts("Metal4", self.m3_vss_link[0], self.m3_vss_link[1], east, self.m3_vss_link[3])
        bias_vss = self.bias["vss track"]
        c.box("Metal4", bias_vss[2], bias_vss[1], south_west.metal5[0] + 1.1, bias_vss[3])
        c.cuts("Metal4", south_west.metal5[0], bias_vss[1], south_west.metal5[0] + 1.1, bias_vss[3])
        m3_vss = self.gain["m3 vss"]
        under = [m for m in caps2 if m.metal5[0] < m3_vss[0] and m3_vss[2] < m.metal5[2] and m.metal5[3] < m3_vss[1]]
        if not under:
            raise ValueError("no vdd2 decoupling MIM lies under M3's vss track")
        plate = max(under, key=lambda m: m.metal5[3]).metal5
        c.box("Metal4", m3_vss[0], plate[3] - 3.0, m3_vss[2], m3_vss[1])
        c.cuts("Metal4", m3_vss[0], plate[3] - 3.0, m3_vss[2], plate[3] - 0.5)

        # Tie vdd2 to the top plates under the column's south end
        tie = self.gain["vdd2 tie"]
        beside = [m for m in caps2 if m.mim[1] + 1.0 < tie[1] and tie[3] < m.mim[3] - 1.0]
        below = [m for m in caps2 if m.mim[3] - 1.0 <= tie[3]]
        if not beside and below:
            # The column ends between two rows of MIMs: run the vdd2 track on south into the row below
            top = max(m.mim[3] for m in below) - 1.5
            c.box("Metal4", tie[0], top - (tie[3] - tie[1]), tie[2], tie[3])
            tie = (tie[0], top - (tie[3] - tie[1]), tie[2], top)
            beside = [m for m in caps2 if m.mim[1] + 1.0 < tie[1] and tie[3] < m.mim[3] - 1.0]
        if not beside:
            raise ValueError("no vdd2 decoupling MIM lies beside the column's vdd2 tie")
        cap = max(beside, key=lambda m: m.metal5[2])
        stack = (cap.metal5[2] + 0.6, tie[1], cap.metal5[2] + 3.6, tie[3])
        cap.top_tab("east", tie[1], tie[3], stack[2] - cap.metal5[2])
        c.stack("Metal4", "TopMetal1", *stack)
        c.box("Metal4", stack[0], tie[1], tie[2], tie[3])

        # Raise vdd to the rail resistors
        bias_vdd = self.bias["vdd track"]
        riser = (VDD_RISER, bias_vdd[1], VDD_RISER + 4.0, bias_vdd[3])
        c.stack("Metal4", "TopMetal2", *riser)
        rf2 = Resistor(c, self.kit, design.one("", "XRf2"), north_west.mim[0] + 3.0, north_west.metal5[3] + 5.8, 0)
        end = rf2.terminal(0, "TopMetal1", reach=2.5)
        north_west.top_tab("north", end[0], end[2], end[3] - north_west.metal5[3])
        end = rf2.terminal(1, "Metal5", reach=4.0)
        c.stack("Metal5", "TopMetal2", end[0], end[3] - 2.4, end[2], end[3])
        c.box("TopMetal2", riser[0], end[3] - 2.4, end[2], end[3])
        south_east = min(caps1, key=lambda m: (m.mim[1], -m.mim[0]))
        rf1 = Resistor(c, self.kit, design.one("", "XRf1"), south_east.mim[0] - 12.0, south_east.metal5[1] - 14.0, 0)
        end = rf1.terminal(0, "Metal5", reach=4.0)
        c.stack("Metal5", "TopMetal2", end[0], end[1], end[2], end[1] + 2.4)
        c.box("TopMetal2", end[0], end[1], riser[2], end[1] + 2.4)
        c.box("TopMetal2", riser[0], riser[1], riser[2], end[1] + 2.4)
        end = rf1.terminal(1, "TopMetal1", reach=2.5)
        south_east.top_tab("south", south_east.plate[0] + 0.5, south_east.plate[0] + 7.5, south_east.metal5[1] - end[1])
