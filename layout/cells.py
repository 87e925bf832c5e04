"""Parameterised cells for SG13G2"""

import math

import klayout.db as kdb

from sg13g2 import pdk

FLIPS = {None: kdb.DTrans.R0, "x": kdb.DTrans.M90, "y": kdb.DTrans.M0, "xy": kdb.DTrans.R180}
EDGE_FLIPS = {
    None: {},
    "x": {"E": "W", "W": "E"},
    "y": {"N": "S", "S": "N"},
    "xy": {"E": "W", "W": "E", "N": "S", "S": "N"},
}


def snap(value):
    return pdk.snap(value)


def hline(comp, layer, x0, x1, y, width):
    comp.box(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(comp, layer, x, y0, y1, width):
    comp.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


class Port:
    def __init__(self, name, x, y, layer, width, edge):
        self.name, self.x, self.y = name, snap(x), snap(y)
        self.layer, self.width, self.edge = layer, width, edge

    def moved(self, trans, flip, prefix=""):
        point = trans * kdb.DPoint(self.x, self.y)
        edge = EDGE_FLIPS[flip].get(self.edge, self.edge)
        return Port(prefix + self.name, point.x, point.y, self.layer, self.width, edge)

    def __repr__(self):
        return f"Port({self.name} {self.layer} {self.x:.3f},{self.y:.3f} {self.edge})"


class Component:
    """A cell with named ports, placed by those ports"""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.ports = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} box in {self.cell.name}")
        index = self.layout.layer(*pdk.get_glayer(layer))
        self.cell.shapes(index).insert(kdb.DBox(x0, y0, x1, y1))

    def centred_box(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*pdk.get_glayer(layer))
        self.cell.shapes(index).insert(kdb.DText(text, kdb.DTrans(kdb.DVector(snap(x), snap(y)))))

    def add_port(self, name, x, y, layer, width=0.0, edge="N"):
        self.ports[name] = Port(name, x, y, layer, width, edge)

    def place(self, child, x=0.0, y=0.0, flip=None, prefix=""):
        trans = kdb.DTrans(FLIPS[flip], kdb.DVector(snap(x), snap(y)))
        self.cell.insert(kdb.DCellInstArray(child.cell.cell_index(), trans))
        return {name: port.moved(trans, flip, prefix) for name, port in child.ports.items()}

    def bbox(self):
        return self.cell.dbbox()


# Contacts and vias

def cut_count(length, cut, space, enclosure):
    return max(1, int(math.floor((length - 2 * enclosure + space) / (cut + space) + 1e-9)))


def cut_column(comp, layer, x, y, height, enclosure):
    cut = pdk.get_grule(layer)["width"]
    space = pdk.get_grule(layer)["min_separation"]
    count = cut_count(height, cut, space, enclosure)
    span = count * cut + (count - 1) * space
    for i in range(count):
        yc = y - span / 2 + cut / 2 + i * (cut + space)
        comp.centred_box(layer, x, yc, cut, cut)
    return span


def via(comp, x, y, bottom, top, vertical=("met2",), lines=()):
    """Via stack between two metals, with pads that meet the enclosure and area rules

    Pads run east-west except on the metals named in vertical. On the metals named in
    lines, a wire continues from the via and the pad is kept short.
    """
    levels = ["met1", "met2", "met3", "met4"]
    cuts = {"met2": "via1", "met3": "via2", "met4": "via3"}
    lower, upper = levels.index(bottom), levels.index(top)
    for level in range(lower + 1, upper + 1):
        cut = pdk.get_grule(cuts[levels[level]])["width"]
        comp.centred_box(cuts[levels[level]], x, y, cut, cut)
    for level in range(lower, upper + 1):
        metal = levels[level]
        narrow = 0.21 if metal == "met1" else 0.20
        long = max(0.29, snap(pdk.get_grule(metal)["min_area"] / narrow + 0.01))
        if metal in lines:
            # a wire on this metal meets the area rule, so the pad only keeps the endcaps
            long = 0.29
        if metal in vertical:
            comp.centred_box(metal, x, y, narrow, long)
        else:
            comp.centred_box(metal, x, y, long, narrow)


def poly_contact(comp, x, y):
    """Poly pad with one contact and its Metal1 pad"""
    cut = pdk.get_grule("contact")["width"]
    pad = cut + 2 * pdk.get_grule("poly", "contact")["min_enclosure"]
    comp.centred_box("poly", x, y, pad, pad)
    comp.centred_box("contact", x, y, cut, cut)
    comp.centred_box("met1", x, y, 0.26, 0.26)


# Transistors

CONT_GATE = 0.14          # Cnt.f is 0.11; 0.14 leaves room for a dog-bone under 0.3 um
NARROW_EXT = 0.07         # Gat.d: the narrow channel runs on 0.07 um past the poly before widening
SD_METAL = 0.21           # wide enough for a Via1 landing (V1.a plus V1.c each side)


class Strip(Component):
    """Diffusion strip with gates in a row: sd0 g0 sd1 g1 ... sdN

    Gates run north-south and each may have its own width and length. With a
    pitch, every gate and column centre falls on that grid.
    """

    def __init__(self, layout, name, kind, gates, pitch=None, halves=None, gate_north=0.18, gate_south=0.18):
        super().__init__(layout, name)
        cut = pdk.get_grule("contact")["width"]
        enclosure = pdk.get_grule("active", "contact")["min_enclosure"]
        min_sd = cut + 2 * enclosure
        self.kind = kind

        # place the centres along the strip
        centres = [enclosure + cut / 2]
        gate_centres = []
        widths = [width for width, _ in gates]
        for index, (width, length) in enumerate(gates):
            # Cnt.f alone where the gate is as wide as both of its columns
            columns = [max([min_sd] + widths[max(0, i - 1):i + 1]) for i in (index, index + 1)]
            spacing = 0.11 if width >= max(columns) else CONT_GATE
            half = length / 2 + spacing + cut / 2
            if halves:
                half = max(half, halves[index])
            if pitch:
                half = math.ceil(half / pitch - 1e-6) * pitch
            gate_centres.append(snap(centres[-1] + half))
            centres.append(snap(centres[-1] + 2 * half))
        right = centres[-1] + cut / 2 + enclosure
        spans = [(snap(xg - length / 2), snap(xg + length / 2), width)
                 for xg, (width, length) in zip(gate_centres, gates)]

        # draw the gate regions
        top = 0.0
        for index, (x0, x1, width) in enumerate(spans):
            self.box("active", x0 - NARROW_EXT, -width / 2, x1 + NARROW_EXT, width / 2)
            self.box("poly", x0, -width / 2 - gate_south, x1, width / 2 + gate_north)
            self.add_port(f"g{index}_N", (x0 + x1) / 2, width / 2 + gate_north, "poly", x1 - x0, "N")
            self.add_port(f"g{index}_S", (x0 + x1) / 2, -width / 2 - gate_south, "poly", x1 - x0, "S")
            top = max(top, width / 2)

        # draw the source and drain columns with their contacts
        for index, xc in enumerate(centres):
            neighbours = [spans[i][2] for i in (index - 1, index) if 0 <= i < len(spans)]
            height = max([min_sd] + neighbours)
            left = 0.0 if index == 0 else spans[index - 1][1] + NARROW_EXT
            right_edge = right if index == len(spans) else spans[index][0] - NARROW_EXT
            self.box("active", left, -height / 2, right_edge, height / 2)
            span = cut_column(self, "contact", xc, 0.0, height, enclosure)
            metal_half = span / 2 + pdk.get_grule("met1", "contact")["min_endcap"]
            self.centred_box("met1", xc, 0.0, SD_METAL, 2 * metal_half)
            self.add_port(f"sd{index}_N", xc, metal_half, "met1", SD_METAL, "N")
            self.add_port(f"sd{index}_S", xc, -metal_half, "met1", SD_METAL, "S")
            top = max(top, height / 2)
        self.half_height = top
        self.length = right

        # cover the strip with p-type implant (pSD.c, pSD.i)
        if kind == "pmos":
            grow_x = pdk.get_grule("psd", "pgate")["min_enclosure"]
            grow_y = max(top + pdk.get_grule("psd", "pactive_nwell")["min_enclosure"],
                         max(width for width, _ in gates) / 2 + grow_x)
            self.box("psd", -grow_x, -grow_y, right + grow_x, grow_y)
            self.psd_half = grow_y
        self.centres = centres
        self.gate_centres = gate_centres
        self.spans = spans


def tap(layout, name, kind, length, height=0.30):
    """Substrate (ptap) or well (ntap) tie: a contacted Activ strip with its Metal1"""
    comp = Component(layout, name)
    enclosure = pdk.get_grule("active", "contact")["min_enclosure"]
    comp.box("active", -length / 2, -height / 2, length / 2, height / 2)
    cut = pdk.get_grule("contact")["width"]
    space = pdk.get_grule("contact")["min_separation"]
    count = cut_count(length, cut, space, enclosure)
    span = count * cut + (count - 1) * space
    for i in range(count):
        comp.centred_box("contact", -span / 2 + cut / 2 + i * (cut + space), 0.0, cut, cut)
    comp.centred_box("met1", 0.0, 0.0, span + 0.10, max(0.21, height - 0.06))
    if kind == "ptap":
        grow = pdk.get_grule("psd", "pactive")["min_enclosure"] + 0.07
        comp.box("psd", -length / 2 - grow, -height / 2 - grow, length / 2 + grow, height / 2 + grow)
    comp.add_port("tie_C", 0.0, 0.0, "met1", span, "N")
    return comp
