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


def mos_row(pen, x0, y0, width, length, gates, nets, heads, kind, lvt=False):
    # Heads of neighbouring gates on one side need 0.21 um of poly space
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
    for centre in strips:
        pen.cuts("licon", centre - 0.085, y0 + 0.08, centre + 0.085, top - 0.08)
        pen.box("li", centre - 0.085, y0, centre + 0.085, top)
        pen.cuts("mcon", centre - 0.085, y0 + 0.1, centre + 0.085, top - 0.1)
        pen.box("met1", centre - 0.13, y0, centre + 0.13, top)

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


# Input stage
def draw_vcf_tia(layout):
    cell = layout.create_cell("vcf_tia")
    pen = Pen(layout, cell)

    # Switch in its isolated p-well
    switch = mos_row(pen, 3.0, 3.4, 10.0, 0.15, ["swgate"] * 20,
                     ["lgsrc", "lgmid"] * 10 + ["lgsrc"], {"swgate": "top"}, "n", lvt=True)
    body = mos_row(pen, switch["right"] + 1.0, 3.4, 1.0, 0.15, ["swgate"], ["lgsrc", "swbody"],
                   {"swgate": "top"}, "n", lvt=True)
    pen.box("lvtn", switch["left"] - 0.18, switch["bottom"] - 0.18, body["right"] + 0.18, switch["top"] + 0.18)
    body_tap = switch["top"] + 1.0
    tap_strip(pen, switch["left"], body_tap, body["right"], body_tap + 0.41, "p")

    # Deep n-well with its n-well ring on vdd
    # The ring straddles the deep n-well edge, 1.03 um inside and 0.4 um outside.
    inner = (switch["left"] - 0.8, 2.4, body["right"] + 0.8, body_tap + 1.0)
    well = (inner[0] - 1.03, inner[1] - 1.03, inner[2] + 1.03, inner[3] + 1.03)
    outer = (well[0] - 0.4, well[1] - 0.4, well[2] + 0.4, well[3] + 0.4)
    pen.box("dnwell", *well)
    pen.box("nwell", outer[0], outer[1], inner[0], outer[3])
    pen.box("nwell", inner[2], outer[1], outer[2], outer[3])
    pen.box("nwell", outer[0], outer[1], outer[2], inner[1])
    pen.box("nwell", outer[0], inner[3], outer[2], outer[3])
    ring_mid = [(outer[index] + inner[index]) / 2 for index in range(4)]
    tap_strip(pen, ring_mid[0] - 0.205, ring_mid[1] - 0.205, ring_mid[2] + 0.205, ring_mid[1] + 0.205, "n")
    tap_strip(pen, ring_mid[0] - 0.205, ring_mid[3] - 0.205, ring_mid[2] + 0.205, ring_mid[3] + 0.205, "n")
    tap_strip(pen, ring_mid[0] - 0.205, ring_mid[1] - 0.205, ring_mid[0] + 0.205, ring_mid[3] + 0.205, "n",
              trim=(0.6, 0.6))
    tap_strip(pen, ring_mid[2] - 0.205, ring_mid[1] - 0.205, ring_mid[2] + 0.205, ring_mid[3] + 0.205, "n",
              trim=(0.6, 0.6))

    # Low-gain resistors beside the well
    lg_x = outer[2] + 1.0
    rflg1 = resistor(pen, lg_x, 1.3, 6.0, 1.775)
    rflg2 = resistor(pen, rflg1["right"] + 0.84 + 0.2, 1.3, 6.0, 0.56)

    # Feedforward gate resistor
    rg = resistor(pen, rflg2["right"] + 0.84 + 0.2, 1.3, 1.0, 0.75)

    # Rows of the inverter, feedforward device and current source
    # Common centroid: Mn3 sits between the halves of Mn2 (D A A B B A A D), and Mp1 between the
    # halves of Mp4 (D B B B B A x8 B B B B D), so a gradient along a row moves neither current
    # ratio to first order. D is a dummy tied to its rail.
    nmos = mos_row(pen, rg["right"] + 1.3, 2.0, 5.0, 0.15,
                   ["dummy", "iin", "iin", "gate3", "gate3", "iin", "iin", "dummy"],
                   ["vss", "vss", "tia", "vss", "tia", "vss", "tia", "vss", "vss"],
                   {"iin": "top", "gate3": "bottom", "dummy": "bottom"}, "n")
    centre = (nmos["left"] + nmos["right"]) / 2
    mp1_width = 2 * END_DIFFUSION + 8 * 0.35 + 7 * 0.33
    mp4_width = 2 * END_DIFFUSION + 5 * 0.5 + 4 * 0.33
    mp1_left = snap(centre - mp1_width / 2)
    pmos_y = 8.5
    mp4_left = mos_row(pen, snap(mp1_left - 0.6 - mp4_width), pmos_y, 7.5, 0.5,
                       ["dummy", "vbp", "vbp", "vbp", "vbp"],
                       ["vdd", "vdd", "tia", "vdd", "tia", "vdd"],
                       {"vbp": "top", "dummy": "bottom"}, "p")
    mp1 = mos_row(pen, mp1_left, pmos_y, 6.0, 0.35, ["iin"] * 8,
                  ["vdd", "tia", "vdd", "tia", "vdd", "tia", "vdd", "tia", "vdd"],
                  {"iin": "bottom"}, "p", lvt=True)
    mp4_right = mos_row(pen, snap(mp1_left + mp1_width + 0.6), pmos_y, 7.5, 0.5,
                        ["vbp", "vbp", "vbp", "vbp", "dummy"],
                        ["vdd", "tia", "vdd", "tia", "vdd", "vdd"],
                        {"vbp": "top", "dummy": "bottom"}, "p")
    pmos_left = mp4_left["left"]
    pmos_right = mp4_right["right"]
    pen.box("psdm", pmos_left - 0.125, pmos_y - 0.125, pmos_right + 0.125, pmos_y + 6.125)

    # Switch gate driver
    driver_n = mos_row(pen, lg_x, 9.0, 1.0, 0.15, ["gain_hi", "gain_hi"], ["swgate", "vss", "swbody"],
                       {"gain_hi": "top"}, "n")
    driver_p = mos_row(pen, pmos_left - 2.2, pmos_y, 2.0, 0.15, ["gain_hi"], ["vdd", "swgate"],
                       {"gain_hi": "top"}, "p")
    nwell_left = driver_p["left"] - 0.8
    nwell_right = pmos_right + 0.8
    pen.box("nwell", nwell_left, 7.6, nwell_right, 17.8)

    # Feedback resistor
    rf = resistor(pen, nwell_right + 1.0, 1.3, 2.0, 14.15)
    right_edge = rf["right"] + 1.0

    # Rails with their taps
    tap_strip(pen, nwell_left + 0.4, 17.0, nwell_right - 0.4, 17.41, "n")
    pen.box("met1", ring_mid[2] - 0.205, 16.9, nwell_right - 0.4, 17.6)
    pen.box("met1", ring_mid[2] - 0.205, ring_mid[3], ring_mid[2] + 0.205, 17.6)
    tap_strip(pen, outer[2] + 0.5, 0.2, right_edge, 0.61, "p")
    pen.box("met1", outer[2] + 0.5, 0.0, right_edge, 0.8)

    # Tie sources to the rails
    for x in strip_x(nmos, "vss"):
        pen.box("met1", x - 0.13, 0.4, x + 0.13, nmos["bottom"])
    for row in (mp4_left, mp1, mp4_right, driver_p):
        for x in strip_x(row, "vdd"):
            pen.box("met1", x - 0.13, row["top"], x + 0.13, 17.2)

    # Join the drains on tia
    # The riser is met3, so that the iin wire can pass between the rows in met2.
    strap(pen, nmos, "tia", 6.3)
    pmos_tia = strip_x(mp4_left, "tia") + strip_x(mp1, "tia") + strip_x(mp4_right, "tia")
    pen.box("met2", min(pmos_tia) - 0.16, 8.7, max(pmos_tia) + 0.16, 9.3)
    for x in pmos_tia:
        pen.via(x, 9.0, "met1", "met2")
    riser = strip_x(nmos, "tia")[-1]
    pen.via(riser, 6.3, "met2", "met3")
    pen.via(riser, 9.0, "met2", "met3")
    pen.box("met3", riser - 0.25, 6.3, riser + 0.25, 9.25)
    pen.box("met3", riser - 0.25, 8.75, right_edge, 9.25)
    ports = {"tia": ("met3", (right_edge - 0.5, 8.75, right_edge, 9.25))}

    # Join the inverter gates on iin, between the rows
    iin_bar = nmos["bars"]["iin"]
    mp1_bar = mp1["bars"]["iin"]
    for x in (nmos["gates"][2], nmos["gates"][5]):
        pen.box("li", x - 0.2, iin_bar[2], x + 0.2, mp1_bar[2])
    iin_y = iin_bar[2]
    for x in (iin_bar[0] + 0.2, iin_bar[1] - 0.2):
        pen.via(x, iin_y, "li", "met2")
    rf_x = (rf["left"] + rf["right"]) / 2
    rg_x = (rg["left"] + rg["right"]) / 2
    rflg2_x = rflg2["right"] - 1.5
    pen.box("met2", rflg2_x - 0.16, iin_y - 0.16, rf_x + 0.16, iin_y + 0.16)
    pen.box("met2", rf_x - 0.16, rf["bottom"][1], rf_x + 0.16, iin_y)
    pen.via(rf_x, rf["bottom"][1], "met1", "met2")
    pen.box("met2", rg_x - 0.16, rg["top"][1], rg_x + 0.16, iin_y)
    pen.via(rg_x, rg["top"][1], "met1", "met2")
    pen.box("met2", rflg2_x - 0.16, 0.0, rflg2_x + 0.16, iin_y)
    pen.via(rflg2_x, rflg2["bottom"][1], "met1", "met2")
    ports["iin"] = ("met2", (rflg2_x - 0.16, 0.0, rflg2_x + 0.16, 0.5))

    # Feed Mn3 through Rg
    gate3_bar = nmos["bars"]["gate3"]
    gate3_x = strip_x(nmos, "tia")[1]
    pen.via(gate3_x, gate3_bar[2], "li", "met2")
    pen.box("met2", rg_x - 0.16, gate3_bar[2] - 0.16, gate3_x + 0.16, gate3_bar[2] + 0.16)
    pen.via(rg_x, gate3_bar[2], "met1", "met2")

    # Bias the current source from vbp
    vbp_xs = []
    for row in (mp4_left, mp4_right):
        bar = row["bars"]["vbp"]
        x = strip_x(row, "tia")[0]
        pen.via(x, bar[2], "li", "met2")
        vbp_xs.append(x)
    vbp_y = mp4_left["bars"]["vbp"][2]
    pen.box("met2", vbp_xs[0] - 0.16, vbp_y - 0.16, vbp_xs[1] + 0.16, vbp_y + 0.16)
    top_edge = rf["y2"] + 0.3
    vbp_x = snap(centre)
    pen.box("met2", vbp_x - 0.16, vbp_y, vbp_x + 0.16, top_edge)
    ports["vbp"] = ("met2", (vbp_x - 0.16, top_edge - 0.5, vbp_x + 0.16, top_edge))

    # Switch sources and drains
    strap(pen, switch, "lgsrc", 3.9, extend=(0.0, body["right"] - switch["right"]))
    pen.via(strip_x(body, "lgsrc")[0], 3.9, "met1", "met2")
    lgmid_end = max(strap(pen, switch, "lgmid", 5.6))
    rflg1_x = (rflg1["left"] + rflg1["right"]) / 2
    rflg2_left = rflg2["left"] + 1.2
    pen.box("met2", body["right"], 3.65, rflg2_left + 0.16, 4.15)
    pen.via(rflg2_left, 4.1, "met1", "met2")
    pen.box("met2", lgmid_end, 5.35, rflg1_x + 0.16, 5.85)
    pen.via(rflg1_x, 5.6, "met1", "met2")

    # Feedback node from both feedback resistors
    # fb crosses the cell in met4, above every other wire.
    fb_y = top_edge - 0.6
    pen.via(rflg1_x, rflg1["bottom"][1], "met1", "met3")
    pen.box("met3", rflg1_x - 0.25, rflg1["bottom"][1], rflg1_x + 0.25, fb_y)
    pen.via(rflg1_x, fb_y, "met3", "met4")
    pen.box("met4", rflg1_x - 0.25, fb_y - 0.25, right_edge, fb_y + 0.25)
    pen.via(rf_x, rf["top"][1], "met1", "met4")
    pen.box("met4", rf_x - 0.25, rf["top"][1], rf_x + 0.25, fb_y)
    ports["fb"] = ("met4", (right_edge - 0.5, fb_y - 0.25, right_edge, fb_y + 0.25))

    # Switch gate, from the driver to both switches
    # Mbs's gate reaches the switch's gate bar by an li run beside the switch.
    sw_bar = switch["bars"]["swgate"]
    bs_bar = body["bars"]["swgate"]
    link = snap(switch["right"] + 0.5)
    pen.box("li", sw_bar[0], sw_bar[2] - 0.085, link + 0.085, sw_bar[2] + 0.085)
    pen.box("li", link - 0.085, bs_bar[2] - 0.085, bs_bar[1], bs_bar[2] + 0.085)
    pen.box("li", link - 0.085, bs_bar[2], link + 0.085, sw_bar[2])
    pen.via(link, sw_bar[2], "li", "met2")
    driver_n_gate = strip_x(driver_n, "swgate")[0]
    driver_p_gate = strip_x(driver_p, "swgate")[0]
    pen.box("met2", link - 0.16, sw_bar[2] - 0.16, driver_p_gate + 0.16, sw_bar[2] + 0.16)
    pen.box("met2", driver_n_gate - 0.16, 9.5, driver_n_gate + 0.16, sw_bar[2])
    pen.via(driver_n_gate, 9.5, "met1", "met2")
    pen.box("met2", driver_p_gate - 0.16, 9.5, driver_p_gate + 0.16, sw_bar[2])
    pen.via(driver_p_gate, 9.5, "met1", "met2")

    # Well of the switch, from its tap and Mbs to the driver
    body_x = strip_x(body, "swbody")[0]
    pen.box("met1", body_x - 0.13, body["top"], body_x + 0.13, body_tap + 0.2)
    driver_body = strip_x(driver_n, "swbody")[0]
    pen.via(body_x, body_tap + 0.2, "met1", "met3")
    pen.box("met3", body_x - 0.25, body_tap - 0.05, driver_body + 0.25, body_tap + 0.45)
    pen.box("met3", driver_body - 0.25, 9.5, driver_body + 0.25, body_tap + 0.45)
    pen.via(driver_body, 9.5, "met1", "met3")

    # Ground the driver through met3
    driver_vss = strip_x(driver_n, "vss")[0]
    pen.box("met1", driver_vss - 0.13, 8.2, driver_vss + 0.13, driver_n["bottom"])
    pen.via(driver_vss, 8.35, "met1", "met3")
    pen.box("met3", driver_vss - 0.25, 0.4, driver_vss + 0.25, 8.35)
    pen.via(driver_vss, 0.4, "met1", "met3")

    # Gain pin to both driver gates
    gain_n = driver_n["bars"]["gain_hi"]
    gain_p = driver_p["bars"]["gain_hi"]
    pen.via(gain_n[1] - 0.165, gain_n[2], "li", "met2")
    # Driver_p's vdd strip runs up past its gate bar, so the bar leaves sideways.
    gain_p_x = driver_p["left"] - 0.5
    pen.box("li", gain_p_x - 0.085, gain_p[2] - 0.085, gain_p[1], gain_p[2] + 0.085)
    pen.via(gain_p_x, gain_p[2], "li", "met2")
    gain_y = 11.5
    pen.box("met2", gain_n[1] - 0.325, gain_n[2], gain_n[1] - 0.005, gain_y + 0.16)
    pen.box("met2", gain_p_x - 0.16, gain_p[2], gain_p_x + 0.16, gain_y + 0.16)
    pen.box("met2", gain_n[1] - 0.325, gain_y - 0.16, gain_p_x + 0.16, gain_y + 0.16)
    gain_x = snap((gain_n[1] + gain_p_x) / 2 + 1.5)
    pen.via(gain_x, gain_y, "met2", "met3")
    pen.box("met3", gain_x - 0.25, gain_y, gain_x + 0.25, top_edge)
    ports["gain_hi"] = ("met3", (gain_x - 0.25, top_edge - 0.5, gain_x + 0.25, top_edge))

    # Supplies
    ports["vdd"] = ("met1", (nwell_right - 1.4, 16.9, nwell_right - 0.4, 17.6))
    ports["vss"] = ("met1", (right_edge - 1.0, 0.0, right_edge, 0.8))
    pen.box("boundary", outer[0], outer[1], right_edge, top_edge)
    return cell, ports


# Converter
# Rb and Rs are rows of straight 0.69 um segments joined in met1 at alternate ends. Rs runs
# from inn up to inp, then Rb from inp up to vcm, right-aligned above the three MIM plates.
SEGMENT_WIDTH = 0.69
SEGMENT_PITCH = 1.0
RB_SEGMENTS = 20
RB_LENGTH = 52.0
RS_SEGMENTS = 10
RS_LENGTH = 52.0
MIM_SIZE = 22.0


def mim_plate(pen, left, bottom):
    # capm with its via3 field and met4 top plate
    right = left + MIM_SIZE
    top = bottom + MIM_SIZE
    pen.box("capm", left, bottom, right, top)
    pen.box("met4", left + 0.195, bottom + 0.195, right - 0.195, top - 0.195)
    pen.cuts("via3", left + 0.3, bottom + 0.3, right - 0.3, top - 0.3)


def draw_s2d_lpf(layout):
    cell = layout.create_cell("s2d_lpf")
    pen = Pen(layout, cell)
    side = Transposed(layout, cell)
    width = 73.0
    bank_right = 58.16
    bank_bottom = 27.0
    plate_bottom = 2.2
    cc_lefts = (4.0, 27.2)
    cs_left = 50.8
    tia_y = 13.3

    def row_bottom(row):
        return bank_bottom + row * SEGMENT_PITCH

    count = RS_SEGMENTS + RB_SEGMENTS
    height = row_bottom(count - 1) + SEGMENT_WIDTH + 0.31

    # Substrate taps on vss along the bottom and left edges
    tap_strip(pen, 0.125, 0.125, width - 0.125, 0.655, "p")
    tap_strip(pen, 0.125, 0.125, 0.655, height - 0.125, "p", trim=(0.6, 0.0))
    pen.box("met1", 0.0, 0.125, width, 0.655)

    # Resistor bank, drawn on its side
    lengths = [RS_LENGTH] * RS_SEGMENTS + [RB_LENGTH] * RB_SEGMENTS
    lefts = []
    for row, length in enumerate(lengths):
        left = bank_right - length - 2 * RES_HEAD
        resistor(side, row_bottom(row), left, SEGMENT_WIDTH, length, implants=False)
        lefts.append(left)

    # Cover each group with its implants, grown to meet the other group at mid-gap
    half_gap = (SEGMENT_PITCH - SEGMENT_WIDTH) / 2
    for first, group in ((0, RS_SEGMENTS), (RS_SEGMENTS, RB_SEGMENTS)):
        last = first + group - 1
        left = min(lefts[first:first + group])
        for layer, end, edge in (("rpm", 0.2, 0.29), ("psdm", 0.11, 0.11), ("npc", 0.095, 0.095)):
            below = edge if first == 0 else max(edge, half_gap)
            above = edge if last == count - 1 else max(edge, half_gap)
            pen.box(layer, left - end, row_bottom(first) - below,
                    bank_right + end, row_bottom(last) + SEGMENT_WIDTH + above)

    # Join the segments, even rows to the next on the left, odd rows on the right
    for row in range(count - 1):
        bottom = row_bottom(row) + 0.05
        top = row_bottom(row + 1) + SEGMENT_WIDTH - 0.05
        if row % 2 == 0:
            left = lefts[row]
            if lefts[row + 1] != left:
                raise ValueError(f"rows {row} and {row + 1} differ in length")
            pen.box("met1", left + 0.03, bottom, left + RES_HEAD + 0.055, top)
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

    # Plates, Cc's two on one met3 bottom plate and Cs on its own
    for left in cc_lefts + (cs_left,):
        mim_plate(pen, left, plate_bottom)
    plate_top = plate_bottom + MIM_SIZE
    pen.box("met3", cc_lefts[0] - 0.2, plate_bottom - 0.2, cc_lefts[1] + MIM_SIZE + 0.2, plate_top + 0.2)
    pen.box("met4", cc_lefts[0] + 0.195, plate_bottom + 0.195, cc_lefts[1] + MIM_SIZE - 0.195, plate_top - 0.195)
    pen.box("met3", cs_left - 0.2, 0.9, cs_left + MIM_SIZE + 0.2, plate_top + 0.2)

    # Join tia to the Cc top plate at the left edge
    pen.box("met2", 0.0, tia_y - 0.3, 1.7, tia_y + 0.3)
    pen.via(1.8, tia_y, "met2", "met4")
    pen.box("met4", 1.2, tia_y - 0.45, cc_lefts[0] + 0.3, tia_y + 0.45)
    ports["tia"] = ("met2", (0.0, tia_y - 0.3, 0.8, tia_y + 0.3))

    # Run inp from the Cc bottom plate over Cs up to the Rs and Rb junction
    # The met3 run stays 1.4 um above the Cs capm, because capm.11 wants 1.34 um to unrelated met3.
    riser_x = 64.0
    riser_top = row_bottom(RS_SEGMENTS - 1) + SEGMENT_WIDTH
    run_bottom = plate_top + 1.4
    cc_right = cc_lefts[1] + MIM_SIZE
    pen.box("met3", cc_right - 2.2, plate_top, cc_right + 0.2, run_bottom + 0.6)
    pen.box("met3", cc_right - 2.2, run_bottom, riser_x + 0.6, run_bottom + 0.6)
    pen.box("met3", riser_x, run_bottom, riser_x + 0.6, riser_top)
    middle = row_bottom(RS_SEGMENTS - 1) + SEGMENT_WIDTH / 2
    pen.box("via2", riser_x + 0.2, middle - 0.1, riser_x + 0.4, middle + 0.1)

    # Join inn to the Cs top plate beside the bank
    inn_x = 59.8
    middle = row_bottom(0) + SEGMENT_WIDTH / 2
    pen.via(inn_x, middle, "met2", "met4")
    pen.box("met4", inn_x - 0.6, plate_top - 0.3, inn_x + 0.7, middle + 0.45)

    # Tie the Cs bottom plate down to the vss strip
    pen.box("met2", cs_left, 0.2, cs_left + MIM_SIZE, 1.45)
    x = cs_left + 0.5
    while x + 0.5 < cs_left + MIM_SIZE:
        pen.box("via2", x, 1.1, x + 0.2, 1.3)
        pen.box("via1", x + 0.025, 0.315, x + 0.175, 0.465)
        x += 1.0
    ports["vss"] = ("met1", (0.0, 0.125, width, 0.655))
    pen.box("boundary", 0.0, 0.0, width, height)
    return cell, ports


# Receiver core
def draw_rx_core(layout):
    tia, tia_ports = draw_vcf_tia(layout)
    converter, converter_ports = draw_s2d_lpf(layout)
    cell = layout.create_cell("rx_core")
    pen = Pen(layout, cell)

    # Abut the converter on the input stage's right edge, vss rails in line
    shift = tia.dbbox().right
    cell.insert(db.DCellInstArray(tia.cell_index(), db.DTrans(0.0, 0.0)))
    cell.insert(db.DCellInstArray(converter.cell_index(), db.DTrans(shift, 0.0)))

    # Close the gap between the two vss taps
    pen.box("tap", shift - 0.3, 0.2, shift + 0.3, 0.61)
    pen.box("psdm", shift - 0.425, 0.075, shift + 0.425, 0.735)
    pen.box("met1", shift - 0.3, 0.0, shift + 0.3, 0.8)

    # Join tia to the converter
    metal, (x1, y1, x2, y2) = tia_ports["tia"]
    tia_y = (y1 + y2) / 2
    _, (cx1, cy1, cx2, cy2) = converter_ports["tia"]
    join_y = (cy1 + cy2) / 2
    join_x = shift + 0.4
    pen.box("met3", x2 - 0.5, tia_y - 0.25, join_x + 0.25, tia_y + 0.25)
    pen.box("met3", join_x - 0.25, tia_y - 0.25, join_x + 0.25, join_y)
    pen.via(join_x, join_y, "met2", "met3")

    # Label the ports in the top cell
    ports = dict(tia_ports)
    for name in ("inp", "inn", "vcm"):
        metal, (x1, y1, x2, y2) = converter_ports[name]
        ports[name] = (metal, (x1 + shift, y1, x2 + shift, y2))
    for name, (metal, box) in ports.items():
        pen.port(metal, name, *box)
    bounds = cell.dbbox()
    pen.box("boundary", bounds.left, bounds.bottom, bounds.right, bounds.top)
    return cell


# Top level
def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rx_core.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    name = os.path.splitext(os.path.basename(target))[0]
    if name == "rx_core":
        draw_rx_core(layout)
    else:
        # Draw one block alone, labelled, for a trial of its own
        draw = {"vcf_tia": draw_vcf_tia, "s2d_lpf": draw_s2d_lpf}[name]
        cell, ports = draw(layout)
        pen = Pen(layout, cell)
        for port, (metal, box) in ports.items():
            pen.port(metal, port, *box)
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
