import sys
from pathlib import Path

import klayout.db as db

# device sizes, um (w is the total over all fingers); the sizes are those of
# ip/sith_cell.spice, whose comments give the reason for each
MEMORY_W = 400
MEMORY_L = 1
MEMORY_FINGERS = 16  # 25 um fingers, a multiple of 4 for the AABBBBAA groups of the common centroid
CASCODE_W = 50
CASCODE_L = 0.35
CASCODE_FINGERS = 10  # 5 um fingers, a row of 6.8 um with six memory drain regions
SWITCH_L = 0.15
GATE_SWITCH_NFET_W = 4
GATE_SWITCH_PFET_W = 4
GATE_SWITCH_FINGERS = 2  # two 2 um fingers with the cell node shared in the middle, GS at both ends
GATE_SWITCH_PFET_FINGERS = 2
DUMMY_NFET_W = 2
DUMMY_PFET_W = 2
DUMMY_FINGERS = 1  # one 2 um finger, the same finger as the switch, so the charges scale alike
DUMMY_PFET_FINGERS = 1
BUS_SWITCH_NFET_W = 10
BUS_SWITCH_PFET_W = 10
BUS_SWITCH_FINGERS = 2
X_SWITCH_NFET_W = 20
X_SWITCH_PFET_W = 20
X_SWITCH_FINGERS = 4  # 5 um fingers, as high as the y switches

# drawing pitches, um
MEMORY_SOURCE_DRAIN = 0.3  # 0.5 um gave 46.2 deg of loop margin at ss and 100 uA, 0.3 um 48.5 deg (doc/layout.md)
CASCODE_SOURCE_DRAIN = 0.3
SWITCH_SOURCE_DRAIN = 0.5
POLY_END = 0.15  # memory gates end this far past the diffusion on the side of the other cell's gate bar
GATE_PAD = 0.5  # puts each gate bar 0.27 um clear of the other cell's poly ends, for less coupling between the memory gates
GATE_CONTACT_END = GATE_PAD + 0.35
DEVICE_GAP = 1.0
TRACK = 0.5
TRACK_PITCH = 1.0
SHIELD = 0.32
CHANNEL_SPACE = 0.5
CHANNEL = ("N", "shield", "Y", "shield", "X", "", "GS")  # met2 levels from the cascode outward, "" left empty
STRIP = 0.32
LI = 0.33
SWITCH_STRIP = 0.23  # narrower met1 and li columns in the switches, for less coupling between source and drain
SWITCH_LI = 0.17
TAP = 0.5

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17)}
GRID = 5


def nm(value):
    return int(round(value * 1000))


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sith_core")
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.texts = {name: self.layout.layer(*pair) for name, pair in TEXT.items()}
        self.sign = 1

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((nm(x1), nm(x2)))
        y1, y2 = sorted((nm(self.sign * y1), nm(self.sign * y2)))
        if any(value % GRID for value in (x1, y1, x2, y2)):
            raise ValueError(f"{layer} box off the 5 nm grid: {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layers[layer]).insert(db.Box(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.texts[layer]).insert(db.Text(text, db.Trans(nm(x), nm(self.sign * y))))

    def cuts(self, layer, x1, y1, x2, y2, margin=0.0):
        """as many cuts as fit inside the box less margin, centred on the grid; returns their span"""
        size, space = CUTS[layer]
        spans = []
        for low, high in ((x1, x2), (y1, y2)):
            low, high = sorted((nm(low + margin), nm(high - margin)))
            count = (high - low + nm(space)) // (nm(size) + nm(space))
            if count < 1:
                raise ValueError(f"no room for {layer} between {low} and {high} nm")
            used = count * nm(size) + (count - 1) * nm(space)
            start = low + (high - low - used) // 2 // GRID * GRID
            spans.append((start, count))
        (left, columns), (bottom, rows) = spans
        for column in range(columns):
            for row in range(rows):
                x = (left + column * nm(size + space)) / 1000
                y = (bottom + row * nm(size + space)) / 1000
                self.box(layer, x, y, x + size, y + size)
        return left / 1000, bottom / 1000, (left + columns * nm(size + space) - nm(space)) / 1000, \
            (bottom + rows * nm(size + space) - nm(space)) / 1000

    def via(self, x1, y1, x2, y2):
        """via1 cuts where a met1 and a met2 shape cross, with the enclosure both need"""
        self.cuts("via", x1, y1, x2, y2, margin=0.085)


class Device:
    """one row of fingers on one diffusion, with nets naming every source or drain region from the left"""

    def __init__(self, canvas, x0, y0, width, length, nets, implant, region, bottom_cap=0.2, top_cap=0.2,
                 strip=STRIP, li=LI):
        self.canvas, self.x0, self.y0, self.width, self.length = canvas, x0, y0, width, length
        self.strip_width, self.li_width = strip, li
        self.nets, self.top = nets, y0 + width
        fingers = len(nets) - 1
        self.right = x0 + row_length(fingers, length, region)
        self.regions = [x0 + region / 2 + index * (region + length) for index in range(len(nets))]
        self.gates = [(x0 + region + index * (region + length), x0 + (index + 1) * (region + length))
                      for index in range(fingers)]
        canvas.box("diff", x0, y0, self.right, self.top)
        canvas.box(implant, x0 - 0.125, y0 - 0.125, self.right + 0.125, self.top + 0.125)
        for left, right in self.gates:
            canvas.box("poly", left, y0 - bottom_cap, right, self.top + top_cap)
        for x in self.regions:
            self.contact_column(x)

    def contact_column(self, x):
        canvas, y0, top = self.canvas, self.y0, self.top
        canvas.cuts("licon", x - 0.085, y0 + 0.1, x + 0.085, top - 0.1)
        canvas.box("li", x - self.li_width / 2, y0 + 0.02, x + self.li_width / 2, top - 0.02)
        canvas.cuts("mcon", x - 0.085, y0 + 0.1, x + 0.085, top - 0.1)
        canvas.box("met1", x - self.strip_width / 2, y0 + 0.04, x + self.strip_width / 2, top - 0.04)

    def strip(self, index, y):
        """extend a region's met1 strip to a horizontal met2 line centred at y, with a via there"""
        x, half = self.regions[index], self.strip_width / 2
        low, high = sorted((y - 0.16, self.y0 + 0.04))
        self.canvas.box("met1", x - half, low, x + half, max(high, y + 0.16))
        self.canvas.box("met1", x - STRIP / 2, y - 0.16, x + STRIP / 2, y + 0.16)
        self.canvas.via(x - STRIP / 2, y - 0.16, x + STRIP / 2, y + 0.16)

    def gate_bar(self, poly_top=0.6):
        """join the fingers by a poly bar above the diffusion with one contact stack; returns the met1 pad's centre"""
        canvas, top = self.canvas, self.top
        left, right = self.gates[0][0], self.gates[-1][1]
        middle = (left + right) / 2
        if right - left < 0.4:
            left, right = middle - 0.2, middle + 0.2
        canvas.box("poly", left, top + 0.2, right, top + poly_top)
        centre = top + 0.4
        canvas.box("licon", middle - 0.085, centre - 0.085, middle + 0.085, centre + 0.085)
        canvas.box("npc", middle - 0.185, centre - 0.185, middle + 0.185, centre + 0.185)
        canvas.box("li", middle - 0.165, centre - 0.165, middle + 0.165, centre + 0.165)
        canvas.box("mcon", middle - 0.085, centre - 0.085, middle + 0.085, centre + 0.085)
        return middle, centre


def row_length(fingers, length, region):
    return fingers * length + (fingers + 1) * region


def memory_pattern():
    """gate owners and region nets of the common-centroid memory row, with a shorted dummy at each end"""
    if MEMORY_FINGERS % 4:
        raise ValueError("MEMORY_FINGERS must be a multiple of 4")
    owners = ["dummy"] + list("AABBBBAA") * (MEMORY_FINGERS // 4) + ["dummy"]
    nets = ["VSS", "VSS"] + ["DA", "VSS", "DB", "VSS", "DB", "VSS", "DA", "VSS"] * (MEMORY_FINGERS // 4) + ["VSS"]
    return owners, nets


def draw_memory(canvas):
    owners, nets = memory_pattern()
    finger = MEMORY_W / MEMORY_FINGERS
    width = row_length(len(owners), MEMORY_L, MEMORY_SOURCE_DRAIN)
    x0, half = -width / 2, finger / 2
    row = Device(canvas, x0, -half, finger, MEMORY_L, nets, "nsdm", MEMORY_SOURCE_DRAIN, bottom_cap=POLY_END, top_cap=POLY_END)

    # gate contacts, A above and B below
    # Each gate reaches only its own cell's bar, so that no gate of one cell
    # runs under the other's bar and couples the two memory gates.
    for side, owner in ((1, "A"), (-1, "B")):
        canvas.sign = side
        pad = half + GATE_PAD
        for (left, right), who in zip(row.gates, owners):
            if who not in (owner, "dummy"):
                continue
            canvas.box("poly", left, half, right, half + GATE_CONTACT_END)
            low, bottom, high, top = canvas.cuts("licon", left, pad - 0.08, right, pad + 0.25, margin=0.08)
            canvas.box("li", low - 0.08, bottom - 0.08, high + 0.08, top + 0.08)
            if who == owner:
                canvas.cuts("mcon", low, bottom, high, top)
        canvas.box("npc", x0, pad - 0.1, x0 + width, pad + 0.27)
        canvas.box("met1", x0, pad - 0.08, x0 + width, pad + 0.25)
        canvas.label("met1", "GM" + owner, 0, pad + 0.085)

        # dummy gates to the VSS region outside them
        for region, gate in ((0, row.gates[0]), (len(nets) - 1, row.gates[-1])):
            x = row.regions[region]
            canvas.box("li", x - 0.165, half - 0.02, x + 0.165, pad + 0.25)
            canvas.box("li", min(x - 0.165, gate[0]), pad - 0.08, max(x + 0.165, gate[1]), pad + 0.25)
    canvas.sign = 1
    memory_bar = half + GATE_PAD + 0.085

    # drains on met2 in each half, sources on met2 at the middle
    drain_bus = half - 2.0
    buses = {"VSS": 0.0, "DA": drain_bus, "DB": -drain_bus}
    for net, y in buses.items():
        canvas.box("met2", x0, y - 0.4, x0 + width, y + 0.4)
    for x, net in zip(row.regions, nets):
        canvas.via(x - STRIP / 2, buses[net] - 0.4, x + STRIP / 2, buses[net] + 0.4)
    return row, drain_bus, memory_bar


class Side:
    """the periphery of one cell, drawn for A above the memory and mirrored for B below it"""

    def __init__(self, canvas, cell, sign, memory, buses, lines):
        self.canvas, self.cell = canvas, cell
        drain_bus, self.memory_bar = buses
        self.vdd_line, self.x_line, self.y_line, self.shield_line, self.ring = lines
        canvas.sign = sign
        half = memory.width / 2
        self.tie_top = half + 1.0 + TAP
        self.draw_substrate_tie(memory.x0, memory.right, half + 1.0)
        self.draw_cascode(half + 2.5, drain_bus)
        self.draw_switches()
        canvas.sign = 1

    def draw_substrate_tie(self, left, right, bottom):
        """p tap row between the memory and the cascode, so that no n diffusion is 15 um or more from a tap"""
        canvas = self.canvas
        canvas.box("tap", left, bottom, right, bottom + TAP)
        canvas.box("psdm", left - 0.125, bottom - 0.125, right + 0.125, bottom + TAP + 0.125)
        canvas.box("li", left, bottom, right, bottom + TAP)
        canvas.cuts("licon", left, bottom, right, bottom + TAP, margin=0.165)
        canvas.cuts("mcon", left, bottom, right, bottom + TAP, margin=0.165)
        canvas.box("met1", left, bottom, right, bottom + TAP)
        ring_left, ring_right = self.ring
        canvas.box("met2", ring_left, bottom, left + TAP, bottom + TAP)
        canvas.box("met2", right - TAP, bottom, ring_right, bottom + TAP)
        for x in (ring_left, left, right - TAP, ring_right - TAP):
            canvas.via(x, bottom, x + TAP, bottom + TAP)

    def draw_cascode(self, bottom, drain_bus):
        canvas, cell = self.canvas, self.cell
        fingers = CASCODE_FINGERS
        nets = ["N" if index % 2 else "D" for index in range(fingers + 1)]
        width = row_length(fingers, CASCODE_L, CASCODE_SOURCE_DRAIN)
        row = Device(canvas, -width / 2, bottom, CASCODE_W / fingers, CASCODE_L, nets, "nsdm", CASCODE_SOURCE_DRAIN)

        # buses over the fingers: memory drain low, cell node high
        low, high = bottom + 0.6, row.top - 0.6
        canvas.box("met2", -width / 2, low - 0.3, width / 2, low + 0.3)
        canvas.box("met2", -width / 2, high - 0.3, width / 2, high + 0.3)
        for x, net in zip(row.regions, nets):
            y = low if net == "D" else high
            canvas.via(x - STRIP / 2, y - 0.3, x + STRIP / 2, y + 0.3)
        canvas.box("met2", -0.4, drain_bus, 0.4, low)

        # gate bar
        left, right = row.gates[0][0], row.gates[-1][1]
        poly = row.top + 0.3
        canvas.box("poly", left, poly, right, poly + 0.5)
        for gate_left, gate_right in row.gates:
            canvas.box("poly", gate_left, row.top, gate_right, poly)
        span = canvas.cuts("licon", left, poly, right, poly + 0.5, margin=0.08)
        canvas.box("npc", span[0] - 0.1, span[1] - 0.1, span[2] + 0.1, span[3] + 0.1)
        canvas.box("li", span[0] - 0.08, span[1] - 0.08, span[2] + 0.08, span[3] + 0.08)
        canvas.cuts("mcon", span[0], span[1], span[2], span[3])
        canvas.box("met1", span[0] - 0.06, span[1] - 0.06, span[2] + 0.06, span[3] + 0.06)
        canvas.label("met1", "VCN" + cell, 0, (span[1] + span[3]) / 2)
        self.node_bus = high
        self.cascode_top = span[3] + 0.06

    def draw_switches(self):
        canvas, cell = self.canvas, self.cell

        # channel lines between the cascode and the switches
        # X climbs to the GS level under its own switches, so that the X and GS strips are both short
        # and X still passes the gate switches two levels below GS.
        positions, y = [], self.cascode_top + 0.8
        for net in CHANNEL:
            width = {"": 0, "shield": SHIELD}.get(net, TRACK)
            positions.append(y + width / 2)
            y += width + CHANNEL_SPACE
        tracks = {net: y for net, y in zip(CHANNEL, positions) if net not in ("shield", "")}
        shields = [y for net, y in zip(CHANNEL, positions) if net == "shield"]
        bottom = positions[-1] + TRACK / 2 + 1.3

        # pfets left of the middle, nfets right of it, gate switch and dummy innermost
        specs = [
            ("yp", BUS_SWITCH_PFET_W, BUS_SWITCH_FINGERS, ["Y", "N", "Y"], "PYN"),
            ("xp", X_SWITCH_PFET_W, X_SWITCH_FINGERS, ["X", "N"] * (X_SWITCH_FINGERS // 2) + ["X"], "PXN"),
            ("gp", GATE_SWITCH_PFET_W, GATE_SWITCH_PFET_FINGERS, ["GS", "N"] * (GATE_SWITCH_PFET_FINGERS // 2) + ["GS"], "PGN"),
            ("dp", DUMMY_PFET_W, DUMMY_PFET_FINGERS, ["GS"] * (DUMMY_PFET_FINGERS + 1), "PG"),
            ("dn", DUMMY_NFET_W, DUMMY_FINGERS, ["GS", "GS"], "PGN"),
            ("gn", GATE_SWITCH_NFET_W, GATE_SWITCH_FINGERS, ["GS", "N", "GS"], "PG"),
            ("xn", X_SWITCH_NFET_W, X_SWITCH_FINGERS, ["X", "N"] * (X_SWITCH_FINGERS // 2) + ["X"], "PX"),
            ("yn", BUS_SWITCH_NFET_W, BUS_SWITCH_FINGERS, ["Y", "N", "Y"], "PY"),
        ]
        for name, _, fingers, nets, _ in specs:
            if len(nets) != fingers + 1:
                raise ValueError(f"{name}: the region nets do not match {fingers} fingers")

        def extent(group):
            return sum(row_length(fingers, SWITCH_L, SWITCH_SOURCE_DRAIN) for _, _, fingers, _, _ in group) \
                + DEVICE_GAP * (len(group) - 1)

        # well ring around the pfets, then 1 um of well spacing to the nfets
        ring_gap, well_edge = 0.8, 0.3
        nfet_left = 1.0
        pfet_right = nfet_left - 1.0 - well_edge - TAP - ring_gap
        x = pfet_right - extent(specs[:4])
        # tops aligned, so the shorter nfets stay within reach of the substrate ring
        height = max(width / fingers for _, width, fingers, _, _ in specs)
        devices = {}
        for name, width, fingers, nets, phase in specs:
            if name == "dn":
                x = nfet_left
            implant = "psdm" if name.endswith("p") else "nsdm"
            device = Device(canvas, x, bottom + height - width / fingers, width / fingers, SWITCH_L, nets, implant,
                            SWITCH_SOURCE_DRAIN, strip=SWITCH_STRIP, li=SWITCH_LI)
            devices[name] = (device, phase)
            x = device.right + DEVICE_GAP
            if name == "gn":
                strap = x
                x += DEVICE_GAP
        nfet_right = x - DEVICE_GAP
        pfet_left = devices["yp"][0].x0
        top = max(device.top for device, _ in devices.values())

        # sources and drains down to the channel
        outer = tracks["GS"]
        yp, xp, xn = devices["yp"][0], devices["xp"][0], devices["xn"][0]
        for name, (device, _) in devices.items():
            for index, net in enumerate(device.nets):
                device.strip(index, outer if net == "X" or (net == "Y" and name == "yp") else tracks[net])
        spans = {"N": (pfet_left, nfet_right), "GS": (devices["gp"][0].x0, strap + STRIP / 2),
                 "Y": (yp.regions[-1] - 0.25, self.y_line + 0.25)}
        for net, (left, right) in spans.items():
            canvas.box("met2", left, tracks[net] - TRACK / 2, right, tracks[net] + TRACK / 2)
        canvas.box("met2", -0.4, self.node_bus, 0.4, tracks["N"])

        # X under its switches, joined below the gate switches
        low, high = xp.regions[-1], xn.regions[0]
        canvas.box("met2", xp.x0, outer - TRACK / 2, xp.right, outer + TRACK / 2)
        canvas.box("met2", xn.x0, outer - TRACK / 2, self.x_line + 0.25, outer + TRACK / 2)
        canvas.box("met2", low - 0.25, tracks["X"] - TRACK / 2, high + 0.25, tracks["X"] + TRACK / 2)
        for x in (low, high):
            canvas.box("met2", x - 0.25, tracks["X"], x + 0.25, outer)
        self.x_track, self.y_track = outer, tracks["Y"]

        # Y likewise under its pfet, which is the leftmost device
        canvas.box("met2", yp.x0, outer - TRACK / 2, yp.right, outer + TRACK / 2)
        canvas.box("met2", yp.regions[-1] - 0.25, tracks["Y"], yp.regions[-1] + 0.25, outer)

        # shields to VSS, from the ring on the left or, past the Y riser, on the side shield
        ring_left = self.ring[0]
        for y in shields:
            if tracks["Y"] < y < outer:
                canvas.box("met2", yp.right + 0.5, y - SHIELD / 2, self.shield_line + 0.25, y + SHIELD / 2)
                canvas.via(self.shield_line - 0.25, y - SHIELD / 2, self.shield_line + 0.25, y + SHIELD / 2)
                self.shield_track = y
            else:
                canvas.box("met2", ring_left, y - SHIELD / 2, self.y_line - 0.75, y + SHIELD / 2)
                canvas.via(ring_left, y - SHIELD / 2, ring_left + TAP, y + SHIELD / 2)

        # memory gate strap, between the gate and X switches and clear of the cascode
        # The strap drops on met1 across the channel and on met2 across the
        # substrate tie, whose met1 spans the memory row.
        crossing = self.tie_top + 0.3 + STRIP / 2
        canvas.via(strap - STRIP / 2, tracks["GS"] - STRIP / 2, strap + STRIP / 2, tracks["GS"] + STRIP / 2)
        canvas.box("met1", strap - STRIP / 2, crossing - STRIP / 2, strap + STRIP / 2, tracks["GS"] + STRIP / 2)
        canvas.via(strap - STRIP / 2, crossing - STRIP / 2, strap + STRIP / 2, crossing + STRIP / 2)
        canvas.box("met2", strap - STRIP / 2, self.memory_bar - STRIP / 2, strap + STRIP / 2, crossing + STRIP / 2)
        canvas.via(strap - STRIP / 2, self.memory_bar - STRIP / 2, strap + STRIP / 2, self.memory_bar + STRIP / 2)

        # phase lines above the gates, away from the gate nodes
        phases = ("PG", "PGN", "PX", "PXN", "PY", "PYN")
        names = {phase: phase[1] + cell + phase[2:] for phase in phases}
        ring_top = top + 0.6 + ring_gap + TAP
        lines = {phase: ring_top + 1.0 + TRACK / 2 + index * TRACK_PITCH for index, phase in enumerate(phases)}
        for phase, y in lines.items():
            canvas.box("met2", pfet_left - 0.5, y - TRACK / 2, nfet_right + 0.5, y + TRACK / 2)
            canvas.label("met2", names[phase], pfet_left - 0.25, y)
        for device, phase in devices.values():
            x, y = device.gate_bar()
            canvas.box("met1", x - STRIP / 2, y - 0.145, x + STRIP / 2, lines[phase] + 0.16)
            canvas.via(x - STRIP / 2, lines[phase] - 0.16, x + STRIP / 2, lines[phase] + 0.16)
        self.phase_top = lines["PYN"] + TRACK / 2

        # n tap ring in the pfet well, tied to the VDD line on its left side
        inner = (pfet_left - ring_gap, bottom - ring_gap, pfet_right + ring_gap, top + 0.6 + ring_gap)
        tap_ring(canvas, inner, "nsdm", left_metal=True)
        left, low, right, high = inner
        canvas.box("nwell", left - TAP - well_edge, low - TAP - well_edge, right + TAP + well_edge, high + TAP + well_edge)
        middle = (low + high) / 2
        canvas.box("met1", self.vdd_line, middle - TAP / 2, left, middle + TAP / 2)
        self.vdd_reach = middle + TAP / 2


def tap_ring(canvas, inner, implant, left_metal=False, metal=False):
    """tap ring of width TAP outside the box inner, contacted to li all round and to met1 where asked"""
    left, low, right, high = inner
    outer = (left - TAP, low - TAP, right + TAP, high + TAP)
    sides = [(outer[0], high, outer[2], outer[3]), (outer[0], outer[1], outer[2], low),
             (outer[0], low, left, high), (right, low, outer[2], high)]
    for number, (x1, y1, x2, y2) in enumerate(sides):
        canvas.box("tap", x1, y1, x2, y2)
        canvas.box("li", x1, y1, x2, y2)
        canvas.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        if number < 2:
            canvas.cuts("licon", x1 + 0.15, y1, x2 - 0.15, y2, margin=0.165)
        else:
            canvas.cuts("licon", x1, y1 + 0.25, x2, y2 - 0.25, margin=0.165)
        if metal or (left_metal and number == 2):
            if number < 2:
                canvas.cuts("mcon", x1 + 0.15, y1, x2 - 0.15, y2, margin=0.165)
            else:
                canvas.cuts("mcon", x1, y1 + 0.25, x2, y2 - 0.25, margin=0.165)
            canvas.box("met1", x1, y1, x2, y2)


def draw(path):
    canvas = Canvas()
    memory, drain_bus, memory_bar = draw_memory(canvas)
    half_width = (memory.right - memory.x0) / 2

    # vertical lines outside the memory row: VDD on the left, X and Y on the right
    vdd_line = -half_width - 1.2 - TAP
    # Y inside X, with a VSS shield line between; X meets its side line on the outermost channel level,
    # so neither side line crosses the other's channel line
    y_line, shield_line, x_line = half_width + 1.0, half_width + 2.0, half_width + 3.0
    ring = (vdd_line - 1.5 - TAP, x_line + 1.5 + TAP)
    lines = (vdd_line, x_line, y_line, shield_line, ring)
    sides = {cell: Side(canvas, cell, sign, memory, (drain_bus, memory_bar), lines)
             for cell, sign in (("A", 1), ("B", -1))}
    a = sides["A"]
    canvas.box("met1", vdd_line, -a.vdd_reach, vdd_line + TAP, a.vdd_reach)
    canvas.label("met1", "VDD", vdd_line + TAP / 2, 0)
    for name, x, y in (("X", x_line, a.x_track), ("Y", y_line, a.y_track)):
        canvas.box("met1", x - 0.25, -y - 0.25, x + 0.25, y + 0.25)
        for sign in (1, -1):
            canvas.via(x - 0.25, sign * y - 0.25, x + 0.25, sign * y + 0.25)
        canvas.label("met1", name, x, 0)
    reach = a.shield_track + SHIELD / 2
    canvas.box("met1", shield_line - 0.25, -reach, shield_line + 0.25, reach)
    canvas.via(shield_line - 0.25, -0.4, shield_line + 0.25, 0.4)

    # substrate ring, joined to the sources on met2
    inner = (ring[0] + TAP, -a.phase_top - 1.0, ring[1] - TAP, a.phase_top + 1.0)
    tap_ring(canvas, inner, "psdm", metal=True)
    canvas.box("met2", inner[0] - TAP, -0.4, inner[2] + TAP, 0.4)
    for x in (inner[0] - TAP, inner[2]):
        canvas.via(x, -0.4, x + TAP, 0.4)
    canvas.label("met1", "VSS", inner[0] - TAP / 2, 0)

    path.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(path))
    box = canvas.cell.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    draw(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sith_core.gds"))
