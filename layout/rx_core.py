#!/usr/bin/env python3
# Receiver core layout
import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Cut size and spacing
CUTS = {
    "licon": (0.17, 0.17),
    "mcon": (0.17, 0.19),
    "via1": (0.15, 0.17),
    "via2": (0.20, 0.20),
    "via3": (0.20, 0.20),
}
STEPS = [("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
# Enclosure of each cut by the metals either side, and their least pad side
ENCLOSURE = {("li", "mcon"): 0.0, ("met1", "mcon"): 0.06, ("met1", "via1"): 0.085, ("met2", "via1"): 0.085,
             ("met2", "via2"): 0.085, ("met3", "via2"): 0.085, ("met3", "via3"): 0.09, ("met4", "via3"): 0.065}
PAD = {("li", "mcon"): 0.17, ("met1", "mcon"): 0.29, ("met1", "via1"): 0.32, ("met2", "via1"): 0.32,
       ("met2", "via2"): 0.37, ("met3", "via2"): 0.49, ("met3", "via3"): 0.49, ("met4", "via3"): 0.49}
METALS = ["li", "met1", "met2", "met3", "met4"]


def nm(value):
    return int(round(value * 1000))


class Pen:
    """Draws boxes in um on one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def insert(self, name, x1, y1, x2, y2):
        # Coordinates in nm
        self.cell.shapes(self.layer(name)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def box(self, name, x1, y1, x2, y2):
        self.insert(name, nm(x1), nm(y1), nm(x2), nm(y2))

    def cuts(self, name, x1, y1, x2, y2):
        # Fill a box with as many cuts as fit, centred
        size, space = CUTS[name]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = nm(snap((x1 + x2 - (columns * pitch - space)) / 2))
        bottom = nm(snap((y1 + y2 - (rows * pitch - space)) / 2))
        for column in range(columns):
            for row in range(rows):
                x = left + column * nm(pitch)
                y = bottom + row * nm(pitch)
                self.insert(name, x, y, x + nm(size), y + nm(size))

    def via(self, x, y, bottom, top, width=0.0, height=0.0):
        # Stack cuts between two metals at (x, y), each pad at least width by height
        start = METALS.index(bottom)
        end = METALS.index(top)
        for lower, cut, upper in STEPS[start:end]:
            size, space = CUTS[cut]
            span_x = max(width - 0.2, size)
            span_y = max(height - 0.2, size)
            for metal in (lower, upper):
                enclosure = ENCLOSURE[(metal, cut)]
                half_x = max(PAD[(metal, cut)], width, span_x + 2 * enclosure) / 2
                half_y = max(PAD[(metal, cut)], height, span_y + 2 * enclosure) / 2
                self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)
            self.cuts(cut, x - span_x / 2, y - span_y / 2, x + span_x / 2, y + span_y / 2)

    def field(self, bottom, top, x1, y1, x2, y2):
        # Join two metals over a whole box, with every cut that fits between them
        start = METALS.index(bottom)
        end = METALS.index(top)
        for lower, cut, upper in STEPS[start:end]:
            inset = max(ENCLOSURE[(lower, cut)], ENCLOSURE[(upper, cut)])
            for metal in (lower, upper):
                self.box(metal, x1, y1, x2, y2)
            self.cuts(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset)

    def port(self, metal, name, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        pin_number, pin_datatype = PINS[metal]
        self.cell.shapes(self.layout.layer(pin_number, pin_datatype)).insert(
            db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))
        label_number, label_datatype = LABELS[metal]
        self.cell.shapes(self.layout.layer(label_number, label_datatype)).insert(
            db.Text(name, db.Trans(nm((x1 + x2) / 2), nm((y1 + y2) / 2))))


class Transposed(Pen):
    """Draws with x and y exchanged, for devices laid on their side."""

    def insert(self, name, x1, y1, x2, y2):
        super().insert(name, y1, x1, y2, x2)


def snap(value):
    return round(value / 0.005) * 0.005


# MOS rows
# A row is one diffusion with vertical gates. gates lists each finger's net, nets lists the
# diffusion strips between and around them, and heads gives each gate net its contact side.
# A gate named dummy sits at a row end and is tied to the strip outside it.
END_DIFFUSION = 0.31
HEAD_GAP = 0.16
HEAD_LENGTH = 0.33
HALF_GAP = 0.4


def mos_row(pen, x0, y0, width, length, gates, nets, heads, kind, lvt=False, halves=None):
    # Heads of neighbouring gates on one side need 0.21 um of poly space
    # halves gives a net's strips met1 over one half of their length only, "top" or "bottom", so
    # that strips of two nets side by side do not face each other in met1.
    inner = 0.42 if length < 0.33 else 0.33
    head_width = max(length, 0.33)
    count = len(gates)
    total = 2 * END_DIFFUSION + count * length + (count - 1) * inner
    top = y0 + width

    # Diffusion and implants
    pen.box("diff", x0, y0, x0 + total, top)
    implant = "nsdm" if kind == "n" else "psdm"
    pen.box(implant, x0 - 0.125, y0 - 0.125, x0 + total + 0.125, top + 0.125)
    if lvt:
        pen.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + total + 0.18, top + 0.18)

    # Place strips and gates left to right
    strips = []
    gate_x = []
    x = x0
    for index in range(count + 1):
        strip = END_DIFFUSION if index in (0, count) else inner
        strips.append(snap(x + strip / 2))
        x += strip
        if index < count:
            gate_x.append(snap(x + length / 2))
            x += length

    # Source and drain contacts
    for centre, net in zip(strips, nets):
        pen.cuts("licon", centre - 0.085, y0 + 0.08, centre + 0.085, top - 0.08)
        pen.box("li", centre - 0.085, y0, centre + 0.085, top)
        low, high = y0, top
        half = (halves or {}).get(net)
        if half == "top":
            low = snap(y0 + width / 2 + HALF_GAP / 2)
        elif half == "bottom":
            high = snap(y0 + width / 2 - HALF_GAP / 2)
        pen.cuts("mcon", centre - 0.085, low + 0.1, centre + 0.085, high - 0.1)
        pen.box("met1", centre - 0.13, low, centre + 0.13, high)

    # Gate fingers with heads
    middles = {"top": snap(top + HEAD_GAP + HEAD_LENGTH / 2),
               "bottom": snap(y0 - HEAD_GAP - HEAD_LENGTH / 2)}
    pads = {}
    for index, (centre, net) in enumerate(zip(gate_x, gates)):
        side = heads[net]
        middle = middles[side]
        head_bottom = middle - HEAD_LENGTH / 2
        head_top = middle + HEAD_LENGTH / 2
        if side == "top":
            pen.box("poly", centre - length / 2, y0 - 0.13, centre + length / 2, head_top)
        else:
            pen.box("poly", centre - length / 2, head_bottom, centre + length / 2, top + 0.13)
        pen.box("poly", centre - head_width / 2, head_bottom, centre + head_width / 2, head_top)
        pen.box("licon", centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
        if net == "dummy":
            outer = strips[0] if index == 0 else strips[-1]
            pen.box("li", min(outer - 0.085, centre - 0.165), middle - 0.085,
                    max(outer + 0.085, centre + 0.165), middle + 0.085)
            if side == "top":
                pen.box("li", outer - 0.085, top - 0.1, outer + 0.085, middle)
            else:
                pen.box("li", outer - 0.085, middle, outer + 0.085, y0 + 0.1)
        pads.setdefault((net, side), []).append(centre)

    # Cover each side's heads with one npc bar, and join each net's heads in li
    bars = {}
    for side, middle in middles.items():
        row_heads = [x for (net, where), xs in pads.items() if where == side for x in xs]
        if row_heads:
            pen.box("npc", min(row_heads) - head_width / 2 - 0.1, middle - 0.265,
                    max(row_heads) + head_width / 2 + 0.1, middle + 0.265)
        for (net, where), xs in pads.items():
            if where == side and net != "dummy":
                left = min(xs) - 0.165
                right = max(xs) + 0.165
                pen.box("li", left, middle - 0.085, right, middle + 0.085)
                bars[net] = (left, right, middle)

    return {"strips": list(zip(strips, nets)), "bars": bars, "gates": gate_x,
            "left": x0, "right": x0 + total, "bottom": y0, "top": top}


def strap(pen, row, net, y, height=0.6, extend=(0.0, 0.0)):
    # Join a net's strips with a met2 bar across the row
    xs = [x for x, name in row["strips"] if name == net]
    pen.box("met2", min(xs) - 0.16 - extend[0], y - height / 2, max(xs) + 0.16 + extend[1], y + height / 2)
    for x in xs:
        pen.via(x, y, "met1", "met2")
    return xs


def strip_x(row, net):
    return [x for x, name in row["strips"] if name == net]


# Taps
def tap_strip(pen, x1, y1, x2, y2, kind, trim=(0.0, 0.0)):
    # trim keeps cuts off the ends, where another strip overlaps this one
    pen.box("tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    pen.box(implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    across = x2 - x1 < y2 - y1
    cut = (x1 + 0.12, y1 + 0.12 + trim[0], x2 - 0.12, y2 - 0.12 - trim[1]) if across else \
        (x1 + 0.12 + trim[0], y1 + 0.12, x2 - 0.12 - trim[1], y2 - 0.12)
    pen.cuts("licon", *cut)
    pen.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    pen.cuts("mcon", *cut)
    pen.box("met1", x1, y1, x2, y2)


# Poly resistors
# res_high_po body with a 2.08 um contact head at each end, drawn upright from (x0, y0).
RES_HEAD = 2.08


def resistor(pen, x0, y0, width, length, implants=True):
    # Without implants the caller covers a bank of segments at once
    total = length + 2 * RES_HEAD
    pen.box("poly", x0, y0, x0 + width, y0 + total)
    pen.box("polyres", x0, y0 + RES_HEAD, x0 + width, y0 + RES_HEAD + length)
    margin = max(0.2, (1.27 - width) / 2)
    if implants:
        pen.box("psdm", x0 - 0.11, y0 - 0.11, x0 + width + 0.11, y0 + total + 0.11)
        pen.box("npc", x0 - 0.095, y0 - 0.095, x0 + width + 0.095, y0 + total + 0.095)
        pen.box("rpm", x0 - margin, y0 - 0.2, x0 + width + margin, y0 + total + 0.2)

    # Slot contacts, 0.19 wide at a 0.71 um pitch across the body
    slots = max(1, int((width - 0.57 + 0.52) / 0.71 + 1e-6))
    first = x0 + (width - (slots * 0.71 - 0.52)) / 2
    ends = []
    for bottom in (y0 + 0.08, y0 + total - 2.08):
        for slot in range(slots):
            left = snap(first + slot * 0.71)
            pen.box("licon", left, bottom, left + 0.19, bottom + 2.0)
        low = y0 if bottom < y0 + 1 else y0 + total - 2.16
        pen.box("li", x0, low, x0 + width, low + 2.16)
        pen.cuts("mcon", x0 + 0.06, low + 0.1, x0 + width - 0.06, low + 2.06)
        pen.box("met1", x0 + 0.03, low + 0.03, x0 + width - 0.03, low + 2.13)
        ends.append((x0 + width / 2, low + 1.08))
    return {"bottom": ends[0], "top": ends[1], "left": x0 - margin, "right": x0 + width + margin,
            "y1": y0 - 0.2, "y2": y0 + total + 0.2}


# Floorplan
# The rail capacitor fills the bottom of the core, two rows across the whole width under the
# converter's plates and a third under the input stage. vss runs along the bottom edge and vdd along
# the top, both full width, so that cores can be stacked. Every port is pinned on met2 at an edge.
RAIL_HEIGHT = 1.0
CAP_LEFT = 1.0
CAP_BOTTOM = 1.15
WIDE_FINGERS = 31
NARROW_FINGERS = 10
STAGE_WIDTH = 57.2
HEIGHT = 58.85

# Long routes from the input stage to the right, in met3
# tia runs lowest, next to inp, as far as the Cc plate, and vbp highest, away from iin. gain_hi and vbp
# reach the right edge.
ROUTE_Y = {"tia": 44.5, "gain_hi": 48.5, "vbp": 50.525}
DRIVER_Y = 46.5

# Feedback loop pins on the left edge
# tia and fb are joined outside the core, so the loop from the drains through both pins to Rf_lg
# is kept short and wide. tia leaves on the PMOS drain strap, fb on a met4 band from Rf_lg1.
FB_PIN_Y = 46.8
FB_BAND = (45.7, 47.85)
FB_JOG = (48.95, 50.15)

# Rail capacitor
# Fingers of W 10 um and L 4 um. Each gate runs from a poly rung below its row to one above it, and
# a pair of rows shares its middle rung, so every finger is fed from both ends.
CAP_WIDTH = 10.0
CAP_LENGTH = 4.0
CAP_STRIP = 0.33
RUNG = 0.33
TAP_GAP = 0.25
TAP_HEIGHT = 0.41
SPINE_GAP = 0.2
SPINE_WIDTH = 0.5


def capacitor_rows(pen, x0, y0, fingers, rows):
    # Place the gates, strips and rungs, y0 being the bottom of the lowest rung
    width = 2 * END_DIFFUSION + fingers * CAP_LENGTH + (fingers - 1) * CAP_STRIP
    right = x0 + width
    gates = [snap(x0 + END_DIFFUSION + index * (CAP_LENGTH + CAP_STRIP)) for index in range(fingers)]
    strips = [snap(x0 + END_DIFFUSION / 2)]
    strips += [snap(gate + CAP_LENGTH + CAP_STRIP / 2) for gate in gates[:-1]]
    strips.append(snap(right - END_DIFFUSION / 2))
    rungs = []
    bottoms = []
    y = y0
    for _ in range(rows):
        rungs.append(y)
        bottoms.append(y + RUNG + HEAD_GAP)
        y += RUNG + HEAD_GAP + CAP_WIDTH + HEAD_GAP
    rungs.append(y)
    top = y + RUNG

    # Diffusion and fully contacted strips, each tied up to the met2 shield
    for bottom in bottoms:
        row_top = bottom + CAP_WIDTH
        pen.box("diff", x0, bottom, right, row_top)
        pen.box("nsdm", x0 - 0.125, bottom - 0.125, right + 0.125, row_top + 0.125)
        for centre in strips:
            pen.cuts("licon", centre - 0.085, bottom + 0.08, centre + 0.085, row_top - 0.08)
            pen.box("li", centre - 0.085, bottom, centre + 0.085, row_top)
            pen.cuts("mcon", centre - 0.085, bottom + 0.1, centre + 0.085, row_top - 0.1)
            pen.box("met1", centre - 0.13, bottom, centre + 0.13, row_top)
            for y in (bottom + 1.0, bottom + CAP_WIDTH / 2, row_top - 1.0):
                pen.via(centre, y, "met1", "met2")

    # Gates and rungs as one poly ladder
    first = gates[0]
    last = gates[-1] + CAP_LENGTH
    for gate in gates:
        pen.box("poly", gate, y0, gate + CAP_LENGTH, top)
    middles = []
    for rung in rungs:
        middle = snap(rung + RUNG / 2)
        middles.append(middle)
        pen.box("poly", first, rung, last, rung + RUNG)
        pen.cuts("licon", first + 0.1, middle - 0.085, last - 0.1, middle + 0.085)
        pen.box("npc", first - 0.1, middle - 0.265, last + 0.1, middle + 0.265)
        pen.box("li", first, middle - 0.085, last, middle + 0.085)
        pen.cuts("mcon", first + 0.1, middle - 0.085, last - 0.1, middle + 0.085)
        # The rung's met1 runs out to the spines at both row ends
        pen.box("met1", x0 - SPINE_GAP - SPINE_WIDTH, middle - 0.145, right + SPINE_GAP + SPINE_WIDTH,
                middle + 0.145)
    return {"left": x0, "right": right, "bottom": y0, "top": top, "rungs": middles, "strips": strips}


def spine(pen, x, y1, y2):
    pen.box("met1", x, y1 - 0.145, x + SPINE_WIDTH, y2 + 0.145)


def shield_tap(pen, x1, x2, y):
    # Substrate tap on vss, tied up to the shield
    tap_strip(pen, x1, y, x2, y + TAP_HEIGHT, "p")
    x = x1 + 1.0
    while x < x2 - 1.0:
        pen.via(x, y + TAP_HEIGHT / 2, "met1", "met2")
        x += 4.0


def draw_rail_capacitor(layout, width):
    cell = layout.create_cell("rail_cap")
    pen = Pen(layout, cell)

    # Two rows across the core
    wide = capacitor_rows(pen, CAP_LEFT, CAP_BOTTOM, WIDE_FINGERS, 2)
    tap_y = wide["top"] + TAP_GAP
    shield_tap(pen, wide["left"], wide["right"], tap_y)

    # One row under the input stage
    narrow = capacitor_rows(pen, CAP_LEFT, tap_y + TAP_HEIGHT + TAP_GAP, NARROW_FINGERS, 1)
    top_tap = narrow["top"] + TAP_GAP
    shield_tap(pen, narrow["left"], narrow["right"], top_tap)
    top = top_tap + TAP_HEIGHT

    # Spines joining the rungs at the row ends
    left_spine = CAP_LEFT - SPINE_GAP - SPINE_WIDTH
    spine(pen, left_spine, wide["rungs"][0], narrow["rungs"][-1])
    spine(pen, wide["right"] + SPINE_GAP, wide["rungs"][0], wide["rungs"][-1])
    spine(pen, narrow["right"] + SPINE_GAP, narrow["rungs"][0], narrow["rungs"][-1])

    # Shield on vss over the rows
    # The converter's plates sit above the wide rows, so the shield keeps the rail off inp.
    pen.box("met2", 0.0, 0.0, wide["right"] + 0.1, tap_y + TAP_HEIGHT)
    pen.box("met2", 0.0, tap_y, narrow["right"] + 0.1, top)
    if wide["right"] + SPINE_GAP + SPINE_WIDTH > width:
        raise ValueError("the rail capacitor is wider than the core")
    return cell, {"top": top, "wide_spine": wide["right"] + SPINE_GAP + SPINE_WIDTH / 2,
                  "wide_top": wide["rungs"][-1], "wide_tap": tap_y,
                  "narrow_spine": narrow["right"] + SPINE_GAP + SPINE_WIDTH / 2,
                  "narrow_right": narrow["right"], "narrow_top": narrow["rungs"][-1]}


# Input stage
# Room between the switch's diffusion and the ring's inner edge on the left, for a well tap
WELL_GAP = 0.82


def switch_block(pen, ox, oy):
    # Low-gain switch and its body switch in an isolated p-well, inside a deep n-well ring on rail
    sx = ox + 1.43 + WELL_GAP
    sy = oy + 1.43 + 1.0
    switch = mos_row(pen, sx, sy, 10.0, 0.15, ["swgate"] * 20,
                     ["lgsrc", "lgmid"] * 10 + ["lgsrc"], {"swgate": "top"}, "n", lvt=True)
    body = mos_row(pen, switch["right"] + 1.0, sy, 1.0, 0.15, ["swgate"], ["lgsrc", "swbody"],
                   {"swgate": "top"}, "n", lvt=True)
    pen.box("lvtn", switch["left"] - 0.18, switch["bottom"] - 0.18, body["right"] + 0.18, switch["top"] + 0.18)
    # Well taps above, below and left of the fingers, joined as one U
    # In high gain only Mbg holds the well, and the well's own resistance to the fingers lets their
    # junctions couple lgmid to lgsrc, across Rf.
    body_tap = switch["top"] + 1.0
    low_tap = sy - 0.68
    side_tap = switch["left"] - 0.27 - 0.41
    tap_strip(pen, side_tap, body_tap, body["right"], body_tap + 0.41, "p", trim=(0.41, 0.0))
    tap_strip(pen, side_tap, low_tap, body["right"], low_tap + 0.41, "p", trim=(0.41, 0.0))
    tap_strip(pen, side_tap, low_tap, side_tap + 0.41, body_tap + 0.41, "p", trim=(0.41, 0.41))

    # Deep n-well and its n-well ring
    # The ring straddles the deep n-well edge, 1.03 um inside and 0.4 um outside.
    inner = (switch["left"] - WELL_GAP, sy - 1.0, body["right"] + 0.8, body_tap + 1.0)
    well = (inner[0] - 1.03, inner[1] - 1.03, inner[2] + 1.03, inner[3] + 1.03)
    outer = (well[0] - 0.4, well[1] - 0.4, well[2] + 0.4, well[3] + 0.4)
    pen.box("dnwell", *well)
    pen.box("nwell", outer[0], outer[1], inner[0], outer[3])
    pen.box("nwell", inner[2], outer[1], outer[2], outer[3])
    pen.box("nwell", outer[0], outer[1], outer[2], inner[1])
    pen.box("nwell", outer[0], inner[3], outer[2], outer[3])
    ring = [(outer[index] + inner[index]) / 2 for index in range(4)]
    tap_strip(pen, ring[0] - 0.205, ring[1] - 0.205, ring[2] + 0.205, ring[1] + 0.205, "n")
    tap_strip(pen, ring[0] - 0.205, ring[3] - 0.205, ring[2] + 0.205, ring[3] + 0.205, "n")
    tap_strip(pen, ring[0] - 0.205, ring[1] - 0.205, ring[0] + 0.205, ring[3] + 0.205, "n", trim=(0.6, 0.6))
    tap_strip(pen, ring[2] - 0.205, ring[1] - 0.205, ring[2] + 0.205, ring[3] + 0.205, "n", trim=(0.6, 0.6))

    # Switch sources and drains on met2 straps
    # The drain strap crosses the middle of the strips, level with Rf_lg1's head, so each strip is
    # fed from its centre.
    lgsrc_y = sy + 0.5
    lgmid_y = sy + 5.0
    strap(pen, switch, "lgsrc", lgsrc_y, extend=(0.0, body["right"] - switch["right"]))
    pen.via(strip_x(body, "lgsrc")[0], lgsrc_y, "met1", "met2")
    strap(pen, switch, "lgmid", lgmid_y)

    # Join the two gates, Mbs's by an li run beside the switch
    sw_bar = switch["bars"]["swgate"]
    bs_bar = body["bars"]["swgate"]
    link = snap(switch["right"] + 0.5)
    pen.box("li", sw_bar[0], sw_bar[2] - 0.085, link + 0.085, sw_bar[2] + 0.085)
    pen.box("li", link - 0.085, bs_bar[2] - 0.085, bs_bar[1], bs_bar[2] + 0.085)
    pen.box("li", link - 0.085, bs_bar[2], link + 0.085, sw_bar[2])
    pen.via(link, sw_bar[2], "li", "met2")

    # Strap the switch's gate bar in met1
    # The li bar alone puts hundreds of ohms between the driver and the far fingers.
    for x in switch["gates"]:
        pen.box("mcon", x - 0.085, sw_bar[2] - 0.085, x + 0.085, sw_bar[2] + 0.085)
    pen.box("met1", sw_bar[0], sw_bar[2] - 0.145, link, sw_bar[2] + 0.145)

    # Tie Mbs's drain to the well taps above and below the switch
    body_x = strip_x(body, "swbody")[0]
    pen.box("met1", body_x - 0.13, low_tap + 0.1, body_x + 0.13, body_tap + 0.2)
    pen.via(body_x, body_tap + 0.2, "met1", "met2")
    return {"outer": outer, "ring": ring, "switch": switch, "lgsrc_y": lgsrc_y, "lgmid_y": lgmid_y,
            "gate": (link, sw_bar[2]), "body": (body_x, body_tap + 0.2)}


def pfet_switch(pen, band, block):
    # pfet beside the switch, under the ring, in an n-well on rail merged with the ring's bottom side
    # The narrow capacitor row ends short of the ring to leave room for it. A tap strip on its left
    # side ties the well to the capacitor's spine, which is also rail.
    tap_x = snap(band["narrow_right"] + 1.0)
    y0 = snap(band["wide_tap"] + TAP_HEIGHT + 0.96)
    pfet = mos_row(pen, snap(tap_x + 0.41 + 0.27), y0, 10.0, 0.35, ["gain_hi"] * 10,
                   ["lgsrc", "lgmid"] * 5 + ["lgsrc"], {"gain_hi": "bottom"}, "p", lvt=True,
                   halves={"lgsrc": "top", "lgmid": "bottom"})
    tap_strip(pen, tap_x, y0, tap_x + 0.41, y0 + 10.0, "n")
    pen.box("nsdm", tap_x + 0.41, y0 - 0.125, pfet["left"] - 0.125, y0 + 10.125)
    pen.box("met1", band["narrow_spine"], y0, tap_x + 0.2, y0 + 10.0)
    outer = block["outer"]
    pen.box("nwell", tap_x - 0.2, y0 - 0.76, pfet["right"] + 0.3, outer[1] + 0.4)

    # Sources and drains on met2 straps, up to the switch's own
    # lgsrc rises in met2 straight onto the switch's source strap. lgmid rises in met3, because it
    # crosses that strap on the way to the switch's drain strap. Both drain straps carry met3 over
    # their whole length, joined by a via field, so the riser meets no single cut.
    lgsrc_y = y0 + 10.0 - 0.5
    lgmid_y = y0 + 0.5
    strap(pen, pfet, "lgsrc", lgsrc_y)
    strap(pen, pfet, "lgmid", lgmid_y)
    src_x = strip_x(pfet, "lgsrc")[1]
    mid_x = strip_x(pfet, "lgmid")[2]
    if not block["switch"]["left"] < src_x < mid_x < block["switch"]["right"]:
        raise ValueError("the pfet's risers miss the switch's straps")
    pen.box("met2", src_x - 0.16, lgsrc_y, src_x + 0.16, block["lgsrc_y"])
    for row, y in ((pfet, lgmid_y), (block["switch"], block["lgmid_y"])):
        xs = strip_x(row, "lgmid")
        pen.field("met2", "met3", min(xs) - 0.16, y - 0.3, max(xs) + 0.16, y + 0.3)
    pen.box("met3", mid_x - 0.25, lgmid_y, mid_x + 0.25, block["lgmid_y"])
    return pfet


def draw_vcf_tia(layout, band):
    cell = layout.create_cell("vcf_tia")
    pen = Pen(layout, cell)
    bottom = band["top"]
    resistor_y = bottom + 0.62

    # Inverter and feedforward rows, Mp1 in its own well on rail
    # Common centroid: Mn3 sits between the halves of Mn2 (D A A B B A A D), and Mp1 between the
    # halves of Mp4 (D B B B B A x8 B B B B D), so a gradient along a row moves neither current
    # ratio to first order. D is a dummy tied to its rail. Mp1's well is 1.3 um from the vdd wells
    # either side, which leaves the pattern as it was.
    well_left = 0.7
    side_tap = 0.41
    tap_space = 0.55
    gap = 1.9
    mp4_width = 2 * END_DIFFUSION + 5 * 0.5 + 4 * 0.33
    mp1_width = 2 * END_DIFFUSION + 8 * 0.35 + 7 * 0.33
    mp4_left_x = snap(well_left + 0.18 + side_tap + tap_space)
    mp1_x = snap(mp4_left_x + mp4_width + gap)
    mp4_right_x = snap(mp1_x + mp1_width + gap)
    centre = mp1_x + mp1_width / 2
    nmos_width = 2 * END_DIFFUSION + 8 * 0.15 + 7 * 0.42
    nmos_y = snap(bottom + 0.87)
    pmos_y = nmos_y + 5.0 + 1.5
    nmos = mos_row(pen, snap(centre - nmos_width / 2), nmos_y, 5.0, 0.15,
                   ["dummy", "iin", "iin", "gate3", "gate3", "iin", "iin", "dummy"],
                   ["vss", "vss", "tia", "vss", "tia", "vss", "tia", "vss", "vss"],
                   {"iin": "top", "gate3": "bottom", "dummy": "bottom"}, "n")
    mp4_left = mos_row(pen, mp4_left_x, pmos_y, 7.5, 0.5, ["dummy", "vbp", "vbp", "vbp", "vbp"],
                       ["vdd", "vdd", "tia", "vdd", "tia", "vdd"], {"vbp": "top", "dummy": "bottom"}, "p")
    mp1 = mos_row(pen, mp1_x, pmos_y, 6.0, 0.35, ["iin"] * 8,
                  ["rail", "tia", "rail", "tia", "rail", "tia", "rail", "tia", "rail"],
                  {"iin": "bottom"}, "p", lvt=True)
    mp4_right = mos_row(pen, mp4_right_x, pmos_y, 7.5, 0.5, ["vbp", "vbp", "vbp", "vbp", "dummy"],
                        ["vdd", "tia", "vdd", "tia", "vdd", "vdd"], {"vbp": "top", "dummy": "bottom"}, "p")

    # Former rail bypass, held off, and the switch gate driver above, in the vdd well
    # The bypass row stays because its strips carry vdd up from Mp4 and the rail bus across.
    xmbp_y = mp4_left["top"] + 1.05
    xmbp = mos_row(pen, well_left + 0.3, xmbp_y, 5.0, 0.15, ["vdd"] * 40, ["vdd", "rail"] * 20 + ["vdd"],
                   {"vdd": "top"}, "p")
    driver_p = mos_row(pen, xmbp["right"] + 0.5, xmbp["top"] - 2.0, 2.0, 0.15, ["gain_hi"], ["vdd", "swgate"],
                       {"gain_hi": "top"}, "p")
    pen.box("psdm", xmbp["right"], driver_p["bottom"] - 0.125, driver_p["left"], driver_p["top"] + 0.125)

    # Wells
    # vdd takes one well over the bypass with legs down over both halves of Mp4, and Mp1's well on
    # rail sits between the legs.
    mp1_well = (mp1["left"] - 0.3, pmos_y - 0.3, mp1["right"] + 0.3, mp1["top"] + 0.76 + 0.18)
    top_tap = HEIGHT - 0.9
    vdd_well_right = driver_p["right"] + 0.3
    pen.box("nwell", well_left, xmbp_y - 0.3, vdd_well_right, HEIGHT)
    pen.box("nwell", well_left, pmos_y - 0.3, mp4_left["right"] + 0.3, xmbp_y)
    pen.box("nwell", mp4_right["left"] - 0.3, pmos_y - 0.3, mp4_right["right"] + 0.18 + side_tap + tap_space,
            xmbp_y)
    pen.box("nwell", *mp1_well)

    # Well taps
    tap_strip(pen, xmbp["left"], top_tap, driver_p["right"], top_tap + 0.41, "n")
    left_tap = mp4_left["left"] - tap_space - side_tap
    right_tap = mp4_right["right"] + tap_space
    for x in (left_tap, right_tap):
        tap_strip(pen, x, pmos_y, x + side_tap, pmos_y + 7.5, "n")
    mp1_tap = mp1["top"] + 0.35
    tap_strip(pen, mp1["left"], mp1_tap, mp1["right"], mp1_tap + 0.41, "n")

    # Mp4's sources and side taps meet the bypass's vdd strips on two met1 bars
    vdd_bar = (mp4_left["top"] + 0.2, xmbp_y - 0.3)
    for row, tap_x in ((mp4_left, left_tap), (mp4_right, right_tap)):
        xs = strip_x(row, "vdd") + [tap_x + side_tap / 2]
        for x in xs:
            pen.box("met1", x - 0.13, row["top"], x + 0.13, vdd_bar[1])
        pen.box("met1", min(xs) - 0.13, vdd_bar[0], max(xs) + 0.13, vdd_bar[1])
        for x in strip_x(xmbp, "vdd"):
            if min(xs) <= x <= max(xs):
                pen.box("met1", x - 0.13, vdd_bar[0], x + 0.13, xmbp_y)
    for x in strip_x(xmbp, "vdd") + strip_x(driver_p, "vdd"):
        pen.box("met1", x - 0.13, xmbp["top"], x + 0.13, HEIGHT - RAIL_HEIGHT + 0.1)
    off_bar = xmbp["bars"]["vdd"]
    for x in strip_x(xmbp, "vdd"):
        if off_bar[0] < x < off_bar[1]:
            pen.via(x, off_bar[2], "li", "met1")

    # Mp1's sources to its well tap
    for x in strip_x(mp1, "rail"):
        pen.box("met1", x - 0.13, mp1["top"], x + 0.13, mp1_tap + 0.1)

    # Resistors
    rg = resistor(pen, snap(nmos["right"] + 1.6), resistor_y, 1.0, 0.75)
    rf = resistor(pen, vdd_well_right + 0.85, resistor_y, 2.0, 14.15)
    rflg2 = resistor(pen, rf["right"] + 0.84 + 0.2, resistor_y, 6.0, 0.56)
    rflg1 = resistor(pen, rflg2["left"] + 0.2, rflg2["y2"] + 0.84 + 0.2, 3.8, 1.775)

    # Switch in its deep n-well, with xrr1 and xrr2 above it
    block = switch_block(pen, rflg2["right"] + 0.5, bottom + 0.25)
    pfet = pfet_switch(pen, band, block)
    outer = block["outer"]
    ring = block["ring"]
    rr_x = outer[0] + 1.5
    rr1 = resistor(pen, rr_x, outer[3] + 0.3, 5.73, 2.3)
    rr2 = resistor(pen, rr1["right"] + 0.84 + 0.2, outer[3] + 0.3, 5.73, 2.3)
    if rr2["y2"] > HEIGHT:
        raise ValueError("the rail resistors run past the top edge")

    # Gate driver for the switch, right of the ring
    driver_n = mos_row(pen, outer[2] + 0.45, DRIVER_Y, 1.0, 0.15, ["gain_hi", "gain_hi"],
                       ["swgate", "vss", "swbody"], {"gain_hi": "top"}, "n")
    if driver_n["right"] > STAGE_WIDTH - 1.2:
        raise ValueError("the input stage is wider than its share of the core")

    # Rail: rail resistors to the ring, and the ring down to the capacitor's spine
    for rr in (rr1, rr2):
        x, y = rr["bottom"]
        pen.box("met1", x - 1.0, ring[3] - 0.2, x + 1.0, y)
    pen.box("met1", band["narrow_spine"] - SPINE_WIDTH / 2, band["narrow_top"], band["narrow_spine"] + SPINE_WIDTH / 2,
            ring[1] + 0.2)

    # Rail bus in met3 from the bypass and Mp1 to the rail resistors
    # In low gain Mp1's 1.2 mA reaches vdd through the bus and the bypass, so the bus meets both
    # straps through via fields. A few ohms there degenerate Mp1 and deepen the 500 uA pulse's
    # compression at ss_cold.
    bus_y = xmbp_y + 3.75
    rail_xs = strap(pen, xmbp, "rail", bus_y)
    pen.box("met3", min(rail_xs) - 0.25, bus_y - 0.25, rr2["bottom"][0] + 0.25, bus_y + 0.25)
    pen.field("met2", "met3", min(rail_xs) - 0.16, bus_y - 0.3, max(rail_xs) + 0.16, bus_y + 0.3)
    for rr in (rr1, rr2):
        x, y = rr["bottom"]
        pen.via(x, y, "met1", "met3")
        pen.box("met3", x - 0.25, y, x + 0.25, bus_y)
    mp1_strap = mp1_tap + 0.205
    xs = strip_x(mp1, "rail")
    for x in xs:
        pen.via(x, mp1_strap, "met1", "met2")
    pen.field("met2", "met3", min(xs) - 0.16, mp1_strap - 0.2, max(xs) + 0.16, mp1_strap + 0.2)
    riser = snap(centre)
    pen.box("met3", riser - 0.6, mp1_strap - 0.2, riser + 0.6, bus_y)

    # Sources of the NMOS row down to the capacitor's top tap, each onto its own via into the shield
    for x in strip_x(nmos, "vss"):
        pen.box("met1", x - 0.13, bottom - 0.2, x + 0.13, nmos["bottom"])
        pen.via(x, bottom - TAP_HEIGHT / 2, "met1", "met2")

    # Drains on tia
    # The PMOS drain strap runs on to the tia pin at the left edge, under a met3 band that takes every
    # drain strip in parallel. The NMOS strap rises to the band in met3, across the iin wire in met2.
    # The riser is kept off the gate bars' li joins, because every fF between tia and iin sits across
    # Rf and costs about 2 MHz of high-gain bandwidth.
    nmos_strap = nmos_y + 4.3
    nmos_tia = strap(pen, nmos, "tia", nmos_strap)
    pmos_tia = strip_x(mp4_left, "tia") + strip_x(mp1, "tia") + strip_x(mp4_right, "tia")
    pmos_strap = pmos_y + 0.5
    band_right = max(pmos_tia) + 0.16
    pen.box("met2", 0.0, pmos_strap - 0.3, band_right, pmos_strap + 0.3)
    for x in pmos_tia:
        pen.via(x, pmos_strap, "met1", "met2")
    pen.field("met2", "met3", 0.3, pmos_strap - 0.3, band_right, pmos_strap + 0.3)
    pen.box("met3", 0.3, pmos_strap - 0.45, band_right, pmos_strap + 0.45)
    pen.box("met3", band_right - 1.0, pmos_strap - 0.45, band_right, ROUTE_Y["tia"] + 0.25)
    riser_x = snap(max(nmos_tia) - 0.185)
    pen.field("met2", "met3", min(nmos_tia) - 0.16, nmos_strap - 0.3, max(nmos_tia) + 0.16, nmos_strap + 0.3)
    pen.box("met3", riser_x - 0.25, nmos_strap - 0.3, riser_x + 0.25, pmos_strap)
    routes = {"tia": band_right - 0.5}
    ports = {"tia": ("met2", (0.0, pmos_strap - 0.3, 0.8, pmos_strap + 0.3))}

    # Inverter gates on iin, with Rg, Rf and Rf_lg2
    # The photodiode's current comes in from the left edge on a thin wire past the gates, then
    # crosses to Rf_lg2 on a wide met2 plate, so the gates see Rf_lg2 through a fraction of an ohm.
    # Rg and Rf join the plate, and a met1 bridge joins the bottom heads of Rf and Rf_lg2. The plate
    # stays below the Mp4 row and clear of the NMOS drains, because every fF between tia and iin
    # sits across Rf.
    iin_bar = nmos["bars"]["iin"]
    mp1_bar = mp1["bars"]["iin"]
    for x in (nmos["gates"][2], nmos["gates"][5]):
        pen.box("li", x - 0.2, iin_bar[2], x + 0.2, mp1_bar[2])
    iin_y = iin_bar[2]
    for x in (iin_bar[0] + 0.2, iin_bar[1] - 0.2):
        pen.via(x, iin_y, "li", "met2")
    plate_left = snap(nmos["right"] + 0.4)
    plate_right = rf["right"] + 0.3
    plate_y = (rg["top"][1] - 1.38, iin_y - 0.6)
    heads_bottom = rf["bottom"][1] - 0.88
    heads_top = rf["bottom"][1] + 0.77
    pen.box("met2", 0.0, iin_y - 0.16, plate_left + 0.5, iin_y + 0.16)
    pen.box("met2", plate_left, plate_y[1], plate_left + 0.5, iin_y + 0.16)
    pen.box("met2", plate_left, plate_y[0], plate_right, plate_y[1])
    pen.box("met2", rf["left"] + 0.28, heads_bottom, plate_right, plate_y[1])
    pen.box("met2", rf["left"] + 0.28, heads_bottom, rflg2["right"] - 0.31, heads_top)
    rg_x, rg_y = rg["top"]
    pen.field("met1", "met2", rg_x - 0.42, rg_y - 0.98, rg_x + 0.42, rg_y + 0.97)
    for head in (rf, rflg2):
        pen.field("met1", "met2", head["left"] + 0.33, heads_bottom + 0.1, head["right"] - 0.33, heads_top - 0.1)
    pen.box("met1", rf["right"] - 0.32, heads_bottom - 0.05, rflg2["left"] + 0.34, heads_top + 0.2)
    ports["iin"] = ("met2", (0.0, iin_y - 0.16, 0.5, iin_y + 0.16))

    # Feed Mn3 through Rg
    gate3_bar = nmos["bars"]["gate3"]
    gate3_x = strip_x(nmos, "tia")[1]
    rg_x = rg["bottom"][0]
    pen.via(gate3_x, gate3_bar[2], "li", "met2")
    pen.box("met2", rg_x - 0.16, gate3_bar[2] - 0.16, gate3_x + 0.16, gate3_bar[2] + 0.16)
    pen.via(rg_x, gate3_bar[2] + 0.45, "met1", "met2")
    pen.box("met2", rg_x - 0.16, gate3_bar[2], rg_x + 0.16, gate3_bar[2] + 0.45)

    # Bias the current source from vbp
    # Each half's gate bar leaves through the gap beside Mp1, because vdd bars cover the row ends.
    vbp_y = mp4_left["bars"]["vbp"][2]
    vbp_xs = [snap((mp4_left["right"] + mp1["left"]) / 2), snap((mp1["right"] + mp4_right["left"]) / 2)]
    left_bar = mp4_left["bars"]["vbp"]
    right_bar = mp4_right["bars"]["vbp"]
    pen.box("li", left_bar[1], vbp_y - 0.085, vbp_xs[0] + 0.085, vbp_y + 0.085)
    pen.box("li", vbp_xs[1] - 0.085, vbp_y - 0.085, right_bar[0], vbp_y + 0.085)
    for x in vbp_xs:
        pen.via(x, vbp_y, "li", "met2")
    pen.box("met2", vbp_xs[0] - 0.16, vbp_y - 0.16, vbp_xs[1] + 0.16, vbp_y + 0.16)
    pen.via(vbp_xs[1], vbp_y, "met2", "met3")
    routes["vbp"] = vbp_xs[1]

    # Low-gain path: switch source to Rf_lg2, switch drain to Rf_lg1
    # Each head is covered by a met2 plate with a full via field, and each plate runs straight across
    # the ring onto its strap, lgsrc at the foot of the switch and lgmid at its middle.
    switch_left = block["switch"]["left"]
    head_left = rflg2["left"] + 0.34
    head_right = rflg2["right"] - 0.31
    src_y = rflg2["top"][1]
    pen.field("met1", "met2", head_left, src_y - 0.98, head_right, src_y + 0.96)
    pen.box("met2", head_left, block["lgsrc_y"] - 0.3, switch_left, src_y + 0.96)
    mid_y = rflg1["bottom"][1]
    pen.field("met1", "met2", head_left, mid_y - 0.94, head_right, mid_y + 0.96)
    pen.box("met2", head_left, mid_y - 0.94, switch_left - WELL_GAP, mid_y + 0.96)
    pen.box("met2", head_left, block["lgmid_y"] - 0.3, switch_left + 1.0, block["lgmid_y"] + 0.3)

    # Feedback node from both feedback resistors
    # Rf_lg1's top head rises through a full via field into the fb band, which runs in met4 to the
    # left edge over the PMOS row. Rf's top end drops onto the band, across the gain_hi and vbp routes.
    fb_y = rflg1["top"][1]
    pen.field("met1", "met4", head_left, fb_y - 0.97, head_right, fb_y + 0.98)
    # The band jogs up over Mp1's well tap, through the gaps beside Mp1, to keep off its gates.
    jog = (snap(mp4_left["right"] + 0.3), snap(mp4_right["left"] - 0.3))
    pen.box("met4", 0.3, FB_BAND[0], jog[0] + 1.2, FB_BAND[1])
    pen.box("met4", jog[1] - 1.2, FB_BAND[0], head_right, FB_BAND[1])
    pen.box("met4", jog[0], FB_BAND[0], jog[0] + 1.2, FB_JOG[1])
    pen.box("met4", jog[1] - 1.2, FB_BAND[0], jog[1], FB_JOG[1])
    pen.box("met4", jog[0], FB_JOG[0], jog[1], FB_JOG[1])
    rf_x, rf_top = rf["top"]
    pen.via(rf_x, rf_top, "met1", "met4", 1.4, 1.4)
    pen.box("met4", rf_x - 0.5, FB_BAND[1] - 0.5, rf_x + 0.5, rf_top)
    pen.via(1.0, FB_PIN_Y, "met2", "met4", 1.6, 1.6)
    ports["fb"] = ("met2", (0.0, FB_PIN_Y - 0.8, 1.8, FB_PIN_Y + 0.8))

    # Switch gate from both driver halves
    gate_y = block["gate"][1]
    swgate_p = strip_x(driver_p, "swgate")[0]
    swgate_n = strip_x(driver_n, "swgate")[0]
    pen.box("met2", swgate_p - 0.16, gate_y - 0.16, swgate_n + 0.16, gate_y + 0.16)
    pen.box("met2", swgate_p - 0.16, gate_y, swgate_p + 0.16, bus_y)
    pen.via(swgate_p, bus_y, "met1", "met2")
    pen.box("met2", swgate_n - 0.16, driver_n["bottom"] + 0.5, swgate_n + 0.16, gate_y)
    pen.via(swgate_n, driver_n["bottom"] + 0.5, "met1", "met2")

    # Switch well to Mbg
    body_x, body_y = block["body"]
    swbody_n = strip_x(driver_n, "swbody")[0]
    pen.box("met2", body_x - 0.16, body_y - 0.16, swbody_n + 0.16, body_y + 0.16)
    pen.box("met2", swbody_n - 0.16, driver_n["bottom"] + 0.5, swbody_n + 0.16, body_y)
    pen.via(swbody_n, driver_n["bottom"] + 0.5, "met1", "met2")

    # Mbg and Mng sources down to the capacitor's wide tap
    # A substrate tap below the driver keeps it within 15 um of one, as the narrow capacitor row's
    # top tap ends short of the ring.
    vss_x = strip_x(driver_n, "vss")[0]
    driver_tap = driver_n["bottom"] - 1.4
    tap_strip(pen, driver_n["left"], driver_tap, driver_n["right"], driver_tap + 0.41, "p")
    pen.box("met1", vss_x - 0.13, driver_tap + 0.2, vss_x + 0.13, driver_n["bottom"])
    pen.via(vss_x, driver_n["bottom"] - 0.5, "met1", "met2")
    pen.via(vss_x, driver_n["bottom"] + 0.5, "met1", "met2")
    pen.box("met2", vss_x - 0.16, band["wide_tap"] + 0.2, vss_x + 0.16, driver_n["bottom"] + 0.5)
    pen.via(vss_x, band["wide_tap"] + 0.2, "met1", "met2")

    # Gain pin to Mpg, Mng and Mbg
    # Mpg's gate bar leaves on its right and drops to the route in met4.
    gain_bar = driver_p["bars"]["gain_hi"]
    gain_x = snap(driver_p["right"] + 0.4)
    pen.box("li", gain_bar[0], gain_bar[2] - 0.085, gain_x + 0.085, gain_bar[2] + 0.085)
    pen.via(gain_x, gain_bar[2], "li", "met4")
    pen.box("met4", gain_x - 0.25, ROUTE_Y["gain_hi"], gain_x + 0.25, gain_bar[2])
    pen.via(gain_x, ROUTE_Y["gain_hi"], "met3", "met4")
    routes["gain_hi"] = gain_x
    driver_bar = driver_n["bars"]["gain_hi"]
    driver_gain = snap(driver_n["right"] + 0.4)
    pen.box("li", driver_bar[0], driver_bar[2] - 0.085, driver_gain + 0.085, driver_bar[2] + 0.085)
    pen.via(driver_gain, driver_bar[2], "li", "met3")
    pen.box("met3", driver_gain - 0.25, driver_bar[2], driver_gain + 0.25, ROUTE_Y["gain_hi"])

    # Gain pin down to the pfet's gate bar, in met2 beside the ring and met1 under the row
    pfet_bar = pfet["bars"]["gain_hi"]
    pfet_gate = pfet["gates"][-1]
    pen.via(pfet_gate, pfet_bar[2], "li", "met1")
    pen.box("met1", pfet_gate - 0.145, pfet_bar[2] - 0.145, driver_gain + 0.16, pfet_bar[2] + 0.145)
    pen.via(driver_gain, pfet_bar[2], "met1", "met2")
    pen.box("met2", driver_gain - 0.16, pfet_bar[2], driver_gain + 0.16, driver_bar[2])
    return cell, ports, routes


# Converter
# Rb and Rs are rows of straight 0.69 um segments joined in met1 at alternate ends. Rs runs
# from inn up to inp, then Rb from inp up to vcm, above the Cc and Cs plates.
SEGMENT_WIDTH = 0.69
SEGMENT_PITCH = 1.0
RB_SEGMENTS = 20
RB_LENGTH = 52.0
RS_SEGMENTS = 10
RS_LENGTH = 52.0
MIM_SIZE = 22.0
CS_SIZE = 18.4
CSR_SIZE = 12.0


def mim_plate(pen, left, bottom, size=MIM_SIZE):
    # capm with its via3 field and met4 top plate
    right = left + size
    top = bottom + size
    pen.box("capm", left, bottom, right, top)
    pen.box("met4", left + 0.195, bottom + 0.195, right - 0.195, top - 0.195)
    pen.cuts("via3", left + 0.3, bottom + 0.3, right - 0.3, top - 0.3)


def draw_s2d_lpf(layout, left, width, band):
    cell = layout.create_cell("s2d_lpf")
    pen = Pen(layout, cell)
    side = Transposed(layout, cell)
    bank_left = left + 1.0
    bank_bottom = 27.0
    plate_bottom = 2.2
    cc_lefts = (left + 2.0, left + 25.2)
    cs_left = left + 48.8

    def row_bottom(row):
        return bank_bottom + row * SEGMENT_PITCH

    count = RS_SEGMENTS + RB_SEGMENTS

    # Resistor bank, drawn on its side
    lengths = [RS_LENGTH] * RS_SEGMENTS + [RB_LENGTH] * RB_SEGMENTS
    bank_right = bank_left + max(lengths) + 2 * RES_HEAD
    lefts = []
    for row, length in enumerate(lengths):
        segment_left = bank_right - length - 2 * RES_HEAD
        resistor(side, row_bottom(row), segment_left, SEGMENT_WIDTH, length, implants=False)
        lefts.append(segment_left)

    # Cover each group with its implants, grown to meet the other group at mid-gap
    half_gap = (SEGMENT_PITCH - SEGMENT_WIDTH) / 2
    for first, group in ((0, RS_SEGMENTS), (RS_SEGMENTS, RB_SEGMENTS)):
        last = first + group - 1
        group_left = min(lefts[first:first + group])
        for layer, end, edge in (("rpm", 0.2, 0.29), ("psdm", 0.11, 0.11), ("npc", 0.095, 0.095)):
            below = edge if first == 0 else max(edge, half_gap)
            above = edge if last == count - 1 else max(edge, half_gap)
            pen.box(layer, group_left - end, row_bottom(first) - below,
                    bank_right + end, row_bottom(last) + SEGMENT_WIDTH + above)

    # Join the segments, even rows to the next on the left, odd rows on the right
    for row in range(count - 1):
        bottom = row_bottom(row) + 0.05
        top = row_bottom(row + 1) + SEGMENT_WIDTH - 0.05
        if row % 2 == 0:
            segment_left = lefts[row]
            if lefts[row + 1] != segment_left:
                raise ValueError(f"rows {row} and {row + 1} differ in length")
            pen.box("met1", segment_left + 0.03, bottom, segment_left + RES_HEAD + 0.055, top)
        else:
            pen.box("met1", bank_right - RES_HEAD - 0.055, bottom, bank_right - 0.03, top)

    # Bring inn, inp and vcm out on met2 at the right edge
    ports = {}
    for name, row in (("inn", 0), ("inp", RS_SEGMENTS - 1), ("vcm", count - 1)):
        bottom = row_bottom(row)
        middle = bottom + SEGMENT_WIDTH / 2
        pen.box("met1", bank_right - 1.0, bottom + 0.05, bank_right + 0.8, bottom + SEGMENT_WIDTH - 0.05)
        pen.box("via1", bank_right + 0.5, middle - 0.075, bank_right + 0.65, middle + 0.075)
        pen.box("met2", bank_right + 0.4, bottom, width, bottom + SEGMENT_WIDTH)
        ports[name] = ("met2", (width - 0.8, bottom, width, bottom + SEGMENT_WIDTH))

    # Plates, Cc's two on one met3 bottom plate, Cs on its own and Csr beside the bank
    for cc_left in cc_lefts:
        mim_plate(pen, cc_left, plate_bottom)
    plate_top = plate_bottom + MIM_SIZE
    cc_right = cc_lefts[1] + MIM_SIZE
    pen.box("met3", cc_lefts[0] - 0.2, plate_bottom - 0.2, cc_right + 0.2, plate_top + 0.2)
    pen.box("met4", cc_lefts[0] + 0.195, plate_bottom + 0.195, cc_right - 0.195, plate_top - 0.195)
    mim_plate(pen, cs_left, plate_bottom, CS_SIZE)
    csr_left = bank_right + 0.4 + 0.6 + 1.44
    csr_bottom = row_bottom(2)
    mim_plate(pen, csr_left, csr_bottom, CSR_SIZE)

    # Tie the Cs bottom plate down to the shield
    # via2 keeps 0.1 um from capm, so the plate's met3 reaches below the capm for the cuts.
    pen.box("met3", cs_left - 0.2, plate_bottom - 1.0, cs_left + CS_SIZE + 0.2, plate_bottom + CS_SIZE + 0.2)
    pen.cuts("via2", cs_left + 0.3, plate_bottom - 0.85, cs_left + CS_SIZE - 0.3, plate_bottom - 0.45)

    # Join tia to the Cc top plate from the left
    tia_join = (left - 0.6, plate_top - 0.6, cc_lefts[0] + 0.6, plate_top - 0.2)
    pen.box("met4", *tia_join)

    # Run inp from the Cc bottom plate over Cs up to the Rs and Rb junction
    riser_x = bank_right + 0.4
    riser_top = row_bottom(RS_SEGMENTS - 1) + SEGMENT_WIDTH
    run_bottom = plate_top + 1.4
    pen.box("met3", cc_right - 2.2, plate_top, cc_right + 0.2, run_bottom + 0.6)
    pen.box("met3", cc_right - 2.2, run_bottom, riser_x + 0.6, run_bottom + 0.6)
    pen.box("met3", riser_x, run_bottom, riser_x + 0.6, riser_top)
    middle = row_bottom(RS_SEGMENTS - 1) + SEGMENT_WIDTH / 2
    pen.box("via2", riser_x + 0.2, middle - 0.1, riser_x + 0.4, middle + 0.1)

    # Join inn to the Cs and Csr top plates
    inn_x = bank_right - 1.0
    inn_y = row_bottom(0) + SEGMENT_WIDTH / 2
    pen.via(inn_x, inn_y, "met1", "met4")
    pen.box("met4", inn_x - 0.35, plate_bottom + CS_SIZE - 0.6, inn_x + 0.35, inn_y + 0.25)
    pen.box("met4", inn_x - 0.35, inn_y - 0.25, csr_left + 0.6, inn_y + 0.25)
    pen.box("met4", csr_left + 0.1, inn_y - 0.25, csr_left + 0.6, csr_bottom + 0.6)

    # Csr's bottom plate on rail, down to the capacitor's right spine
    csr_right = csr_left + CSR_SIZE
    pen.box("met3", csr_left - 0.2, csr_bottom - 0.2, csr_right + 0.2, csr_bottom + CSR_SIZE + 0.2)
    # The spine rises above the shield first, because a wide met2 sheet wants 0.28 um to the via.
    spine_x = band["wide_spine"]
    via_y = band["wide_tap"] + TAP_HEIGHT + 0.6
    pen.box("met1", spine_x - SPINE_WIDTH / 2, band["wide_top"], spine_x + SPINE_WIDTH / 2, via_y + 0.2)
    pen.box("met3", csr_right, csr_bottom - 0.2, spine_x + 0.25, csr_bottom + 0.6)
    pen.box("met3", spine_x - 0.25, via_y, spine_x + 0.25, csr_bottom + 0.6)
    pen.via(spine_x, via_y, "met1", "met3")
    return cell, ports


# Receiver core
def draw_rx_core(layout):
    cell = layout.create_cell("rx_core")
    pen = Pen(layout, cell)
    width = snap(CAP_LEFT + 2 * END_DIFFUSION + WIDE_FINGERS * CAP_LENGTH + (WIDE_FINGERS - 1) * CAP_STRIP
                 + SPINE_GAP + SPINE_WIDTH + 0.3)
    capacitor, band = draw_rail_capacitor(layout, width)
    tia, ports, routes = draw_vcf_tia(layout, band)
    converter, converter_ports = draw_s2d_lpf(layout, STAGE_WIDTH, width, band)
    for child in (capacitor, tia, converter):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0.0, 0.0)))
    ports.update(converter_ports)

    # Rails along the bottom and top edges
    # Every shape near an edge either reaches it or keeps half its spacing rule from it, so that
    # cores can abut and be mirrored. The tap's psdm runs out to the edges for that reason.
    tap_strip(pen, 0.3, 0.2, width - 0.3, 0.61, "p")
    pen.box("psdm", 0.0, 0.0, width, 0.735)
    pen.box("met1", 0.0, 0.0, width, RAIL_HEIGHT)
    x = 1.0
    while x < width - 1.0:
        pen.via(x, 0.405, "met1", "met2")
        x += 2.0
    pen.box("met1", 0.0, HEIGHT - RAIL_HEIGHT, width, HEIGHT)
    x = 1.0
    while x < width - 1.0:
        pen.via(x, HEIGHT - RAIL_HEIGHT / 2, "met1", "met2")
        x += 2.0
    ports["vss"] = ("met2", (0.0, 0.0, width, RAIL_HEIGHT))
    ports["vdd"] = ("met2", (0.0, HEIGHT - RAIL_HEIGHT, width, HEIGHT))

    # Routes from the input stage to the right edge
    for name in ("gain_hi", "vbp"):
        y = ROUTE_Y[name]
        pen.box("met3", routes[name] - 0.25, y - 0.25, width - 0.3, y + 0.25)
        pen.via(width - 0.55, y, "met2", "met3")
        ports[name] = ("met2", (width - 0.8, y - 0.2, width, y + 0.2))

    # tia over to the Cc top plate
    tia_drop = STAGE_WIDTH - 0.35
    pen.box("met3", routes["tia"], ROUTE_Y["tia"] - 0.25, tia_drop + 0.25, ROUTE_Y["tia"] + 0.25)
    pen.via(tia_drop, ROUTE_Y["tia"], "met3", "met4")
    pen.box("met4", tia_drop - 0.25, MIM_SIZE + 1.6, tia_drop + 0.25, ROUTE_Y["tia"])

    # Label the ports
    for name, (metal, box) in ports.items():
        pen.port(metal, name, *box)
    pen.box("boundary", 0.0, 0.0, width, HEIGHT)
    return cell


# Top level
def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rx_core.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw_rx_core(layout)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
