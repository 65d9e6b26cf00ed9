import datetime
import sys
from pathlib import Path

import gdstk

# DEVICE SIZES
# W and L in um for the whole instance, and the fingers it is drawn with
SIZES = {
    "lm_mlsense": {
        "xpre": (0.6, 0.13, 1),   # precharge, 100 uA/um at slow_hot
        "xt": (1.5, 0.13, 2),     # tail, 1.5 um for a faster decision, one finger each side of the middle
        "xi1": (4.0, 0.3, 4),     # input pair, 1.2 um2 for 3.6 mV of Vth sigma each, two fingers in each row
        "xi2": (4.0, 0.3, 4),
        "xc1": (2.4, 0.25, 2),    # cross-coupled NMOS, L=0.25 against length mismatch, one finger in each row
        "xc2": (2.4, 0.25, 2),
        "xcd1": (2.4, 0.25, 2),   # off gates closing the xc row
        "xcd2": (2.4, 0.25, 2),
        "xcdo": (2.4, 0.25, 2),
        "xl1": (1.2, 0.25, 2),    # cross-coupled PMOS, one finger in each row
        "xl2": (1.2, 0.25, 2),
        "xr1": (0.4, 0.13, 2),    # reset switches, 100 uA/um at slow_hot, one finger in each of two mirrored rows
        "xr2": (0.4, 0.13, 2),
        "xr3": (0.4, 0.13, 2),
        "xr4": (0.4, 0.13, 2),
        "xan": (0.45, 0.13, 2),   # output inverters, FO1.7, one finger each half
        "xap": (1.8, 0.13, 2),    # wide, since sa and sb rise on a decision
        "xbn": (0.45, 0.13, 2),
        "xbp": (1.8, 0.13, 2),
        "xqn1": (0.9, 0.13, 1),   # SR latch, sized for a miss: sb clears q, then qb rises through xbp1 and xbp2
        "xqn2": (0.6, 0.13, 1),
        "xqp1": (0.9, 0.13, 1),
        "xqp2": (0.9, 0.13, 1),
        "xbn1": (0.6, 0.13, 1),
        "xbn2": (0.3, 0.13, 1),
        "xbp1": (1.8, 0.13, 1),
        "xbp2": (1.8, 0.13, 1),
        "xfn": (1.0, 0.13, 2),    # flag inverter, FO1.9 on qb
        "xfp": (2.0, 0.13, 2),
        "xdn1": (0.8, 0.13, 1),   # done NOR on sa and sb
        "xdn2": (0.8, 0.13, 1),
        "xdp1": (0.6, 0.13, 1),
        "xdp2": (0.6, 0.13, 1),
        "xon": (1.0, 0.13, 2),    # done driver
        "xop": (2.0, 0.13, 2),
        "xkq": (0.45, 0.13, 1),    # park clamps, 194 uA/um at slow_hot; xkq against the SR pull-ups
        "xkf": (0.3, 0.13, 1),
        "xkd": (0.3, 0.13, 1),
        "xid": (4.0, 0.3, 4),     # off end gates of the input rows, one xi finger each
    },
    "lm_senseclk": {
        "xdp": (3.0, 0.13, 2),    # detector pull-up, wide against the long pull-down: trip near 0.55 vddv at slow
        "xdn": (0.15, 2.0, 1),    # detector pull-down, long and narrow, 34.3 uA/um at L=2.0
        "xkn": (0.3, 0.13, 1),    # park gate inverter, FO3.6
        "xkp": (0.6, 0.13, 1),
        "xbn1": (2.0, 0.13, 1),   # NAND stage, FO4
        "xbn0": (2.0, 0.13, 1),
        "xbp1": (2.0, 0.13, 1),
        "xbp0": (1.0, 0.13, 1),
        "xbn2": (4.0, 0.13, 2),   # sense clock driver into 17 latches, FO6.3
        "xbp2": (8.0, 0.13, 4),
    },
}

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
TEXT = (63, 0)

# RULES
GRID = 0.005
CONT_SIZE = 0.16
CONT_SPACE = 0.18
ACTIV_CONT = 0.07        # Cnt.c
CONT_GATE = 0.11         # Cnt.f
CONT_GATE_NARROW = 0.14  # beside a channel under 0.3 um, as the kit's PCell draws it
DOGBONE = 0.30           # Activ around one contact
ENDCAP = 0.18            # Gat.c
PSD_GATE = 0.30          # pSD.i
PSD_ACTIV = 0.18         # pSD.c
VIA_SIZE = 0.19


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def text(self, layer, string, x, y):
        self.cell.add(gdstk.Label(string, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def pin(self, layer, pin_layer, name, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        self.box(pin_layer, x0, y0, x1, y1)
        self.text(pin_layer, name, (x0 + x1) / 2, (y0 + y1) / 2)

    # WIRES
    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def hline(self, layer, y, x0, x1, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def m1v(self, x, y0, y1, width=0.16):
        self.vline(METAL1, x, y0, y1, width)

    def m1h(self, y, x0, x1, width=0.16):
        self.hline(METAL1, y, x0, x1, width)

    def m2v(self, x, y0, y1, width=0.2):
        self.vline(METAL2, x, y0 - width / 2, y1 + width / 2, width)

    def m2h(self, y, x0, x1, width=0.2):
        self.hline(METAL2, y, x0 - width / 2, x1 + width / 2, width)

    def m3v(self, x, y0, y1, width=0.2):
        self.vline(METAL3, x, y0 - width / 2, y1 + width / 2, width)

    def m4v(self, x, y0, y1, width=0.2):
        self.vline(METAL4, x, y0 - width / 2, y1 + width / 2, width)

    # CUTS
    # Each pad takes its 0.05 um endcap along the named direction and the least enclosure across it.
    def pad(self, layer, x, y, size, side, cap, along):
        long, short = size + 2 * cap, size + 2 * side
        width, height = (long, short) if along == "h" else (short, long)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via1(self, x, y, m1="v", m2="h"):
        self.pad(VIA1, x, y, VIA_SIZE, 0, 0, "h")
        self.pad(METAL1, x, y, VIA_SIZE, 0.01, 0.05, m1)
        self.pad(METAL2, x, y, VIA_SIZE, 0.005, 0.05, m2)

    def via2(self, x, y, m2="h", m3="v"):
        self.pad(VIA2, x, y, VIA_SIZE, 0, 0, "h")
        self.pad(METAL2, x, y, VIA_SIZE, 0.005, 0.05, m2)
        self.pad(METAL3, x, y, VIA_SIZE, 0.005, 0.05, m3)

    def via3(self, x, y, m3="h", m4="v"):
        self.pad(VIA3, x, y, VIA_SIZE, 0, 0, "h")
        self.pad(METAL3, x, y, VIA_SIZE, 0.005, 0.05, m3)
        self.pad(METAL4, x, y, VIA_SIZE, 0.005, 0.05, m4)

    def landing(self, x, y, toward=0):
        """A poly contact under a Via1, on a pad of the least Metal1 area (M1.d), grown up (1), down (-1) or both."""
        self.poly_contact(x, y)
        self.via1(x, y)
        grow = 0.3 if toward else 0.07
        self.box(METAL1, x - 0.105, y - 0.145 - grow * (toward <= 0), x + 0.105, y + 0.145 + grow * (toward >= 0))

    def poly_contact(self, x, y, m1="v"):
        self.pad(POLY, x, y, CONT_SIZE, 0.07, 0.07, "h")
        self.pad(CONT, x, y, CONT_SIZE, 0, 0, "h")
        self.pad(METAL1, x, y, CONT_SIZE, 0, 0.05, m1)

    def contacts(self, x, y0, y1):
        """A column of contacts centred in y0..y1."""
        count = max(1, int((y1 - y0 - 2 * ACTIV_CONT + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-6))
        span = count * CONT_SIZE + (count - 1) * CONT_SPACE
        bottom = (y0 + y1 - span) / 2
        for index in range(count):
            low = bottom + index * (CONT_SIZE + CONT_SPACE)
            self.box(CONT, x - CONT_SIZE / 2, low, x + CONT_SIZE / 2, low + CONT_SIZE)


class Gate:
    def __init__(self, name, net, width, length):
        self.name, self.net, self.width, self.length = name, net, width, length


class Region:
    def __init__(self, net, width=None):
        self.net, self.width = net, width


def gate(table, name, net, label=True):
    """One finger of an instance in the size table; a dummy finger has no label."""
    width, length, count = table[name]
    return Gate(name if label else None, net, width / count, length)


def channel(y, sign, width):
    """Lower and upper edge of a channel in a row whose edge is on y; the lower edge stays on the grid,
    so that a width of an odd number of grid steps is drawn exactly."""
    low = snap(y + sign * max(width, DOGBONE) / 2 - width / 2)
    return low, low + width


class Row:
    """One diffusion: regions and gates in turn, from x0, its edge on y at `edge` ('bottom' or 'top')."""

    def __init__(self, drawing, kind, x0, y, edge, items):
        self.kind, self.regions, self.gates = kind, [], []
        sign = 1 if edge == "bottom" else -1
        x = x0
        for index, item in enumerate(items):
            if isinstance(item, Gate):
                height = item.width
                low, high = channel(y, sign, height)
                centre = (low + high) / 2
                drawing.box(POLY, x, low - ENDCAP, x + item.length, high + ENDCAP)
                drawing.box(ACTIV, x, low, x + item.length, high)
                if item.name:
                    drawing.text(TEXT, item.name, x + item.length / 2, centre)
                self.gates.append(dict(name=item.name, net=item.net, x0=x, x1=x + item.length, x=x + item.length / 2,
                                       y0=low - ENDCAP, y1=high + ENDCAP, low=low, high=high))
                x += item.length
                continue
            region = item if isinstance(item, Region) else Region(item)
            neighbours = [items[index + step] for step in (-1, 1) if 0 <= index + step < len(items)]
            height = max([gate.width for gate in neighbours] + ([DOGBONE] if region.net else []))
            spacings = [CONT_GATE_NARROW if gate.width < DOGBONE else CONT_GATE for gate in neighbours]
            if region.width:
                width = region.width
            elif region.net:
                width = CONT_SIZE + sum(spacings) + ACTIV_CONT * (2 - len(neighbours))
            else:
                width = 0.18
            low, high = sorted((y, y + sign * height))
            # Where a neighbour's channel is shorter, the rest of the region keeps 0.07 um off its poly (Gat.d).
            left_short = index > 0 and items[index - 1].width < height
            right_short = index < len(items) - 1 and items[index + 1].width < height
            drawing.box(ACTIV, x + 0.07 * left_short, low, x + width - 0.07 * right_short, high)
            left = items[index - 1] if index > 0 else None
            right = items[index + 1] if index < len(items) - 1 else None
            for neighbour, other, side in ((left, right, 0), (right, left, 1)):
                if neighbour is not None:
                    inset = 0.07 if other is not None and other.width < neighbour.width else 0
                    bottom, top = channel(y, sign, neighbour.width)
                    drawing.box(ACTIV, x + inset * side, bottom, x + width - inset * (1 - side), top)
            entry = dict(net=region.net, x0=x, x1=x + width, low=low, high=high)
            if region.net:
                if index == 0:
                    centre = x + ACTIV_CONT + CONT_SIZE / 2
                elif index == len(items) - 1:
                    centre = x + width - ACTIV_CONT - CONT_SIZE / 2
                else:
                    centre = x + width / 2
                inner = (x + 0.07 * left_short, x + width - 0.07 * right_short)
                shortest = min(gate.width for gate in neighbours)
                if inner[0] <= centre - DOGBONE / 2 and centre + DOGBONE / 2 <= inner[1] or shortest < DOGBONE:
                    drawing.contacts(centre, low, high)
                else:
                    # contacts stay where the region is full width, beside the shorter channel
                    drawing.contacts(centre, *sorted((y, y + sign * shortest)))
                drawing.box(METAL1, centre - 0.08, low, centre + 0.08, high)
                entry["x"] = centre
            self.regions.append(entry)
            x += width
        self.x0, self.x1 = x0, x
        self.low = min(entry["low"] for entry in self.regions + self.gates)
        self.high = max(entry["high"] for entry in self.regions + self.gates)
        if kind == "p":
            channels = [(gate["low"], gate["high"]) for gate in self.gates]
            drawing.box(PSD, x0 - PSD_ACTIV, min(low for low, _ in channels) - PSD_GATE,
                        x + PSD_ACTIV, max(high for _, high in channels) + PSD_GATE)

    def strips(self, net):
        return [region for region in self.regions if region["net"] == net]


def width_of(items):
    """How wide a Row of these items is drawn."""
    scratch = Drawing("scratch")
    return Row(scratch, "n", 0, 0, "bottom", items).x1


# LM_SENSECLK
def senseclk():
    sizes = SIZES["lm_senseclk"]
    drawing = Drawing("lm_senseclk")
    rail_vss = (0, 0.48)
    n_top = 2.8                   # NMOS tops, drains toward the gap
    p_bottom = 4.0                # PMOS bottoms
    level_a = 3.2                 # gate contacts
    level_b = 3.65                # output bars
    gap = 0.6

    # PARK GATE
    x1 = 0.5
    park_n = Row(drawing, "n", x1, n_top, "top", ["vss", gate(sizes, "xkn", "park"), "parkb"])
    park_p = Row(drawing, "p", x1, p_bottom, "bottom", ["vddv", gate(sizes, "xkp", "park"), "parkb"])

    # DETECTOR
    # The pull-up and pull-down take any size from the table; their outputs meet where they line up.
    x2 = max(park_n.x1, park_p.x1) + gap
    detector_p = ["det"]
    for finger in range(sizes["xdp"][2]):
        detector_p += [gate(sizes, "xdp", "rml"), "vddv" if finger % 2 == 0 else "det"]
    detector_n = ["det"]
    for finger in range(sizes["xdn"][2]):
        detector_n += [gate(sizes, "xdn", "rml"), "vss" if finger % 2 == 0 else "det"]
    det_p = Row(drawing, "p", x2, p_bottom, "bottom", detector_p)
    det_n = Row(drawing, "n", x2, n_top, "top", detector_n)

    # NAND
    x3 = max(det_n.x1, det_p.x1) + gap
    nand_n = Row(drawing, "n", x3, n_top, "top", ["detb", gate(sizes, "xbn1", "det"), Region(None, 0.67), gate(sizes, "xbn0", "parkb"), "vss"])
    nand_p = Row(drawing, "p", x3, p_bottom, "bottom", ["vddv", gate(sizes, "xbp1", "det"), Region("detb", 0.67), gate(sizes, "xbp0", "parkb"), "vddv"])

    # DRIVER
    x4 = max(nand_n.x1, nand_p.x1) + gap
    driver_p_items = ["sclk"]
    for finger in range(sizes["xbp2"][2]):
        driver_p_items += [gate(sizes, "xbp2", "detb"), "vddv" if finger % 2 == 0 else "sclk"]
    driver_n_items = ["sclk"]
    for finger in range(sizes["xbn2"][2]):
        driver_n_items += [gate(sizes, "xbn2", "detb"), "vss" if finger % 2 == 0 else "sclk"]
    drive_p = Row(drawing, "p", x4, p_bottom, "bottom", driver_p_items)
    centre = (drive_p.x0 + drive_p.x1) / 2
    drive_n = Row(drawing, "n", centre - width_of(driver_n_items) / 2, n_top, "top", driver_n_items)

    width = max(drive_n.x1, drive_p.x1) + 0.5
    p_top = max(row.high for row in (park_p, det_p, nand_p, drive_p))
    rail_vddv = (p_top + 0.36, p_top + 0.84)

    # RAILS AND TIES
    taps(drawing, 0, width, rail_vss, "p")
    taps(drawing, 0, width, rail_vddv, "n")
    drawing.box(NWELL, 0, (n_top + p_bottom) / 2, width, rail_vddv[1] + 0.15)
    drawing.box(PSD, min(row.x0 for row in (park_p, det_p, nand_p, drive_p)) - PSD_ACTIV, p_bottom - PSD_GATE,
                max(row.x1 for row in (park_p, det_p, nand_p, drive_p)) + PSD_ACTIV, p_top + PSD_GATE)
    for row in (park_n, det_n, nand_n, drive_n):
        for strip in row.strips("vss"):
            drawing.m1v(strip["x"], rail_vss[1] - 0.1, strip["high"])
    for row in (park_p, det_p, nand_p, drive_p):
        for strip in row.strips("vddv"):
            drawing.m1v(strip["x"], strip["low"], rail_vddv[0] + 0.1)

    # GATE POLY
    # every input runs as one poly column or bar from the NMOS channel to the PMOS channel
    def input_bar(gates, x0, x1):
        poly_bar(drawing, gates, level_a, x0, x1)

    # park inverter
    input_bar(park_n.gates + park_p.gates, park_n.regions[0]["x"] - 0.15, park_n.gates[0]["x1"])
    source = park_n.regions[0]["x"]
    drawing.poly_contact(source, level_a)
    drawing.pin(METAL1, METAL1_PIN, "park", source - 0.08, level_a - 0.145, source + 0.08, p_bottom - 0.205)
    output = park_n.strips("parkb")[0]["x"]
    drawing.m1v(output, park_n.strips("parkb")[0]["low"], park_p.strips("parkb")[0]["high"])
    drawing.via1(output, level_b)

    # detector
    det_gates = det_n.gates + det_p.gates
    left = min(one["x0"] for one in det_gates)
    right = max(one["x1"] for one in det_gates)
    input_bar(det_gates, left, right)
    p_det = {round(strip["x"], 3): strip for strip in det_p.strips("det")}
    n_det = {round(strip["x"], 3): strip for strip in det_n.strips("det")}
    # the input contact goes in the widest gap between the NMOS outputs that cross the bar
    crossing = sorted([left - 0.1] + list(n_det) + [right + 0.1])
    low, high = max(zip(crossing, crossing[1:]), key=lambda pair: pair[1] - pair[0])
    contact = (max(low, left) + min(high, right)) / 2
    drawing.poly_contact(contact, level_a, m1="h")
    drawing.pin(METAL1, METAL1_PIN, "rml", contact - 0.29, level_a - 0.13, contact + 0.29, level_a + 0.13)
    for x in sorted(p_det.keys() | n_det.keys()):
        if x in p_det and x in n_det:
            drawing.m1v(x, n_det[x]["low"], p_det[x]["high"])
        elif x in p_det:
            drawing.m1v(x, level_b - 0.1, p_det[x]["high"])
        else:
            drawing.m1v(x, n_det[x]["low"], level_b + 0.1)
    det_xs = sorted(p_det.keys() | n_det.keys())
    drawing.m1h(level_b, det_xs[0] - 0.08, det_xs[-1] + 0.08, 0.2)
    common = [x for x in det_xs if x in p_det and x in n_det][0]
    drawing.via1(common, level_a)

    # nand
    det_gate, parkb_gate = nand_n.gates
    input_bar([det_gate, nand_p.gates[0]], det_gate["x0"], det_gate["x1"])
    input_bar([parkb_gate, nand_p.gates[1]], parkb_gate["x0"], parkb_gate["x1"])
    det_contact = det_gate["x"] + 0.12
    drawing.box(POLY, det_gate["x0"], level_a - 0.15, det_contact + 0.15, level_a + 0.15)
    drawing.poly_contact(det_contact, level_a)
    drawing.via1(det_contact, level_a)
    drawing.box(METAL1, det_contact - 0.105, n_top - 0.2, det_contact + 0.105, level_a + 0.145)
    drawing.m2h(level_a, common, det_contact)
    parkb_contact = parkb_gate["x"]
    drawing.poly_contact(parkb_contact, level_a)
    drawing.box(METAL1, parkb_contact - 0.105, level_a - 0.145, parkb_contact + 0.105, level_b + 0.145)
    drawing.via1(parkb_contact, level_b)
    drawing.m2h(level_b, output, parkb_contact)
    n_out, p_out = nand_n.strips("detb")[0], nand_p.strips("detb")[0]
    drawing.m1v(n_out["x"], n_out["low"], level_b + 0.1)
    drawing.m1v(p_out["x"], level_b - 0.1, p_out["high"])
    drawing.m1h(level_b, n_out["x"] - 0.08, p_out["x"] + 0.08, 0.2)

    # driver
    drive_gates = drive_n.gates + drive_p.gates
    input_bar(drive_gates, min(one["x0"] for one in drive_gates), max(one["x1"] for one in drive_gates))
    drawing.poly_contact(centre, level_a)
    drawing.box(METAL1, centre - 0.13, level_a - 0.205, centre + 0.13, level_a + 0.165)
    drawing.via1(centre, level_a)
    low_track = (n_out["low"] + n_out["high"]) / 2
    drawing.via1(n_out["x"], low_track)
    drawing.m2h(low_track, n_out["x"], centre)
    drawing.m2v(centre, low_track, level_a)
    sclk = drive_p.strips("sclk") + drive_n.strips("sclk")
    for strip in drive_p.strips("sclk"):
        drawing.m1v(strip["x"], level_b - 0.1, strip["high"])
    for strip in drive_n.strips("sclk"):
        drawing.m1v(strip["x"], strip["low"], level_b + 0.1)
    xs = [strip["x"] for strip in sclk]
    drawing.pin(METAL1, METAL1_PIN, "sclk", min(xs) - 0.08, level_b - 0.1, max(xs) + 0.08, level_b + 0.1)
    return drawing


def centred(drawing, kind, y, edge, items, centre=0.0):
    return Row(drawing, kind, centre - width_of(items) / 2, y, edge, items)


def placed(drawing, kind, y, edge, items, index):
    """A Row placed by the middle of its region number index, so that a change at one end leaves the rest in place."""
    scratch = Row(Drawing("scratch"), kind, 0, 0, edge, items)
    return Row(drawing, kind, -(scratch.regions[index]["x0"] + scratch.regions[index]["x1"]) / 2, y, edge, items)


def to_poly(drawing, one, y):
    """Run a gate's poly on to y."""
    drawing.box(POLY, one["x0"], min(y, one["y0"]), one["x1"], max(y, one["y1"]))


def poly_bar(drawing, gates, y, x0=None, x1=None):
    for one in gates:
        to_poly(drawing, one, y)
    left = min(one["x0"] for one in gates) if x0 is None else x0
    right = max(one["x1"] for one in gates) if x1 is None else x1
    drawing.box(POLY, left, y - 0.15, right, y + 0.15)


# LM_MLSENSE
def mlsense():
    sizes = SIZES["lm_mlsense"]
    drawing = Drawing("lm_mlsense")
    # Each net that joins the lower devices to the upper ones climbs on its own Metal3 riser, A-side
    # nets on the left. outa and outb climb over the middle, so that their stubs stay short, and sclk
    # climbs between them on Metal4, so that its edge reaches both halves alike. ml climbs far out to
    # the precharge device, away from p1.
    riser_x = {"sclk": 0.0, "outa": -0.77, "outb": 0.77, "p1": -2.75, "p2": 2.75, "ml": -5.5}
    reach = {}

    def device(name, net):
        return gate(sizes, name, net)

    def dummy(name, net):
        return gate(sizes, name, net, label=False)

    def strip(row, index, low=None, high=None):
        """Run a region's Metal1 down to low or up to high."""
        region = row.regions[index]
        drawing.m1v(region["x"], region["low"] if low is None else min(low, region["low"]),
                    region["high"] if high is None else max(high, region["high"]))

    def riser(net, y):
        drawing.via2(riser_x[net], y)
        if net == "sclk":
            drawing.via3(0, y)
            drawing.box(METAL3, -0.2, y - 0.2, 0.2, y + 0.2)
            drawing.box(METAL2, -0.2, y - 0.2, 0.2, y + 0.2)
        low, high = reach.get(net, (y, y))
        reach[net] = (min(low, y), max(high, y))

    def stub(net, x, y):
        """Via1 at (x, y) and Metal2 across to the net's riser, grown away from the middle to its least area."""
        drawing.via1(x, y)
        low, high = sorted((x, riser_x[net]))
        if high - low < 0.55:
            low, high = (high - 0.55, high) if x < 0 else (low, low + 0.55)
        drawing.m2h(y, low, high)
        riser(net, y)

    def drop(row, index, net, y):
        strip(row, index, low=y, high=y)
        stub(net, row.regions[index]["x"], y)

    def strip_via(x, y):
        """Via1 on a drain strip in the middle of a row, on a Metal1 pad of the least area (M1.d)."""
        drawing.via1(x, y)
        drawing.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def gate_via(x, y):
        """Poly contact and Via1 on a Metal1 pad of the least area (M1.d)."""
        drawing.poly_contact(x, y)
        drawing.via1(x, y)
        drawing.box(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def crossing(low_row, high_row, y_low, y_high, poly_net, turn, devices=None):
        """Joins the gate pairs of two mirrored rows between them. The gates of poly_net cross on poly
        through the middle, and the other net's gates meet on Metal2, turning up first ('up') or crossing
        halfway up ('middle'), which keeps the Metal2 off the other net's poly. Returns the other net's
        two contacts and a spot for a contact of poly_net clear of them."""
        left, right = [], []
        for row in (low_row, high_row):
            named = [one for one in row.gates if one["name"] and (devices is None or one["name"] in devices)]
            middle = (min(one["x"] for one in named) + max(one["x"] for one in named)) / 2
            left.append([one for one in named if one["x"] < middle])
            right.append([one for one in named if one["x"] > middle])
        toward = 1 if left[0][0]["net"] == poly_net else -1
        low_poly, low_other = (left[0], right[0]) if toward > 0 else (right[0], left[0])
        high_poly, high_other = (right[1], left[1]) if toward > 0 else (left[1], right[1])
        poly_bar(drawing, low_poly, y_low, **({"x1": 0.065} if toward > 0 else {"x0": -0.065}))
        poly_bar(drawing, high_poly, y_high, **({"x0": -0.065} if toward > 0 else {"x1": 0.065}))
        drawing.box(POLY, -0.065, y_low, 0.065, y_high)
        poly_bar(drawing, low_other, y_low)
        poly_bar(drawing, high_other, y_high)
        low_x = sum(one["x"] for one in low_other) / len(low_other)
        high_x = sum(one["x"] for one in high_other) / len(high_other)
        gate_via(low_x, y_low)
        gate_via(high_x, y_high)
        if turn == "up":
            drawing.m2v(low_x, y_low, y_high)
            drawing.m2h(y_high, min(low_x, high_x), max(low_x, high_x))
        else:
            y_middle = (y_low + y_high) / 2
            drawing.m2v(low_x, y_low, y_middle)
            drawing.m2h(y_middle, min(low_x, high_x), max(low_x, high_x))
            drawing.m2v(high_x, y_middle, y_high)
        return (low_x, y_low), (high_x, y_high), (high_x, y_low)

    # TAIL SWITCH
    rail_vss = (0, 0.48)
    tail = centred(drawing, "n", 1.3, "bottom", ["vss", device("xt", "sclk"), "tail", device("xt", "sclk"), "vss"])
    sclk_low = tail.low - 0.35
    poly_bar(drawing, tail.gates, sclk_low)
    drawing.poly_contact(0, sclk_low)
    drawing.box(METAL1, -0.16, sclk_low - 0.145, 0.16, sclk_low + 0.145)
    stub("sclk", 0, sclk_low)
    drawing.pin(METAL2, METAL2_PIN, "sclk", 0, sclk_low - 0.1, 0.55, sclk_low + 0.1)
    for index in (0, 2):
        strip(tail, index, low=rail_vss[1] - 0.1)

    # INPUT PAIR
    # AABB over BBAA, every row closed by off gates. Both rows' tails are joined by Metal1
    # columns through the gap, and the drains leave outward.
    y_tail_bar = tail.high + 0.3
    y_c0 = y_tail_bar + 0.45
    a, b, end = device("xi1", "ml"), device("xi2", "vrl"), dummy("xid", "vss")
    middle = Region("tail", 0.52)        # room for the poly crossing
    lower = placed(drawing, "n", y_c0 + 0.35, "bottom", ["tail", end, "tail", a, "p1", a, middle, b, "p2", b, "tail", end, "tail"], 3)
    y_a = lower.high + 0.35
    y_b = y_a + 0.5
    upper = placed(drawing, "n", y_b + 0.35, "bottom", ["tail", end, "tail", b, "p2", b, middle, a, "p1", a, "tail", end, "tail"], 3)
    ml_low, _, vrl_free = crossing(lower, upper, y_a, y_b, "vrl", "up")
    stub("ml", *ml_low)
    gate_via(*vrl_free)
    drawing.pin(METAL2, METAL2_PIN, "vrl", vrl_free[0] - 0.145, y_a - 0.1, vrl_free[0] + 0.6, y_a + 0.1)
    drawing.pin(METAL2, METAL2_PIN, "ml", riser_x["ml"], y_a - 0.1, riser_x["ml"] + 0.6, y_a + 0.1)

    tails = [region["x"] for region in lower.regions if region["net"] == "tail"]
    for x in tails:
        drawing.m1v(x, y_tail_bar, upper.low + 0.1)
    drawing.m1h(y_tail_bar, min(tails) - 0.08, max(tails) + 0.08, 0.2)
    strip(tail, 1, high=y_tail_bar)
    for index, net in ((2, "p1"), (4, "p2")):
        drop(lower, index, net, y_c0)

    # CROSS-COUPLED NMOS
    # One finger of each per row with an off gate between the halves. The lower row turns its p1
    # and p2 toward the input pair's upper row, so each pair of drains meets on one Metal1 plate.
    c1, c2 = device("xc1", "outb"), device("xc2", "outa")
    d1, d2, do = dummy("xcd1", "vss"), dummy("xcd2", "vss"), dummy("xcdo", "vss")
    lanes = [upper.high + 0.45, upper.high + 1.1]   # p1 and p2, apart to keep them off each other
    cross_a = centred(drawing, "n", lanes[1] + 0.35, "bottom", ["vss", d2, "p2", c2, "outb", do, "outa", c1, "p1", d1, "vss"])
    y_ga = cross_a.high + 0.52
    y_gb = y_ga + 0.85
    cross_b = centred(drawing, "n", y_gb + 0.52, "bottom", ["vss", d1, "p1", c1, "outa", do, "outb", c2, "p2", d2, "vss"])
    plates = {}
    for net, low, high in (("p2", upper.strips("p2")[0], cross_a.strips("p2")[0]),
                           ("p1", upper.strips("p1")[0], cross_a.strips("p1")[0])):
        x0, x1 = sorted((low["x"], high["x"]))
        drawing.box(METAL1, x0 - 0.08, upper.high - 0.1, x1 + 0.08, cross_a.low + 0.1)
        plates[net] = (x0 + x1) / 2
    stub("p1", plates["p1"], lanes[0])
    stub("p2", plates["p2"], lanes[1])
    # the lower row's drains leave through the row, outa on Metal2 low and outb on Metal3 high
    y_low, y_high = cross_a.low + 0.1, cross_a.low + 0.51
    x = cross_a.regions[3]["x"]
    strip_via(x, y_low)
    drawing.m2h(y_low, riser_x["outa"], x)
    riser("outa", y_low)
    x = cross_a.regions[2]["x"]
    strip(cross_a, 2, high=y_high + 0.145)
    drawing.via1(x, y_high)
    drawing.via2(x, y_high)
    drawing.hline(METAL2, y_high, x - 0.3, x + 0.45, 0.2)
    drawing.hline(METAL3, y_high, x - 0.145, riser_x["outb"] + 0.1, 0.2)
    reach["outb"] = (y_high, y_high)

    outb_low, _, outa_free = crossing(cross_a, cross_b, y_ga, y_gb, "outa", "middle")
    stub("outb", *outb_low)
    gate_via(*outa_free)
    stub("outa", *outa_free)

    # dummy gates: the input pair's end gates run up to a poly bar under the lower cross row,
    # which also takes that row's middle and end gates; its end sources hang on the bar.
    y_bar_low = upper.high + 0.6
    for one in lower.gates:
        if not one["name"]:
            drawing.box(POLY, one["x0"], 1.6 - 0.15, one["x1"], y_bar_low)
            drawing.poly_contact(one["x"], 1.6)
            drawing.m1v(one["x"], rail_vss[1] - 0.1, 1.6 + 0.13)
    for index in (0, 2, 4):
        to_poly(drawing, cross_a.gates[index], y_bar_low)
    ends = [one for one in upper.gates if not one["name"]]
    drawing.box(POLY, ends[0]["x0"], y_bar_low - 0.15, ends[-1]["x1"], y_bar_low + 0.15)
    for index in (0, 5):
        strip(cross_a, index, low=y_bar_low - 0.13)
        drawing.poly_contact(cross_a.regions[index]["x"], y_bar_low)
    for index in (0, 4):
        drawing.box(POLY, cross_a.gates[index]["x0"], cross_a.gates[index]["y1"], cross_a.gates[index]["x1"],
                    cross_b.gates[index]["y0"])
    y_bar_high = cross_b.high + 0.55
    for index in (0, 2, 4):
        to_poly(drawing, cross_b.gates[index], y_bar_high)
    drawing.box(POLY, cross_b.gates[0]["x0"], y_bar_high - 0.15, cross_b.gates[4]["x1"], y_bar_high + 0.15)

    # UPPER CROSS-COUPLED ROW EXITS
    # p1, p2, outa and outb leave on two Metal2 levels to their risers, which climb through the logic
    # band to the loads and the reset switches.
    exits = [cross_b.high + 0.35, cross_b.high + 0.8]
    drop(cross_b, 1, "p1", exits[0])
    drop(cross_b, 4, "p2", exits[0])
    drop(cross_b, 2, "outa", exits[1])
    drop(cross_b, 3, "outb", exits[1])
    rail_n = (exits[1] + 0.35, exits[1] + 0.83)

    # OUTPUT INVERTER NMOS
    # A outside and B inside on each half, in the gap of the vss rail. The row's sources and the end
    # sources of the cross-coupled row meet on a strap under it, which joins the rail on both sides.
    an, bn, ap, bp = device("xan", "outa"), device("xbn", "outb"), device("xap", "outa"), device("xbp", "outb")
    halves = (-1.85, 0.25)
    inverters_n = [Row(drawing, "n", x0, rail_n[0], "bottom", items) for x0, items in zip(halves, (
        [Region("sa", 0.45), an, Region("vss", 0.44), bn, Region("sb", 0.45)],
        [Region("sb", 0.45), bn, Region("vss", 0.44), an, Region("sa", 0.45)]))]
    strap = (exits[1] + 0.01, exits[1] + 0.17)
    for index in (0, 5):
        strip(cross_b, index, high=strap[1])
    for side in (-1, 1):
        drawing.box(METAL1, side * 0.97, strap[0], side * 2.4, strap[1])
        drawing.box(METAL1, side * 2.2, strap[0], side * 2.4, rail_n[0] + 0.1)
    for row in inverters_n:
        for region in row.strips("vss"):
            drawing.m1v(region["x"], strap[0], region["high"])

    # LOGIC BAND
    # NMOS below and PMOS above the well edge, in columns that share their gate poly across the gap.
    # The edge keeps 3.05 um from the output inverters' NMOS gates. Each net runs on one Metal2 level
    # in the gap, and every input contact sits on its own net's level.
    edge = snap(max(one["high"] for row in inverters_n for one in row.gates) + 3.05)
    y_n = edge - 0.38
    levels = [y_n + 0.33 + 0.46 * step for step in range(3)]
    y_p = levels[-1] + 0.33
    band = max(sizes[name][0] / sizes[name][2] for name in ("xqp1", "xqp2", "xbp1", "xbp2", "xfp", "xdp1", "xdp2",
                                                            "xop"))   # tallest PMOS finger in the band
    rail_p = (y_p + band + 0.32, y_p + band + 0.8)
    stops = {}

    def column(x0, n_items, p_items):
        n = Row(drawing, "n", x0, y_n, "top", n_items)
        p = Row(drawing, "p", x0, y_p, "bottom", p_items)
        for lower in n.gates:
            upper = [one for one in p.gates if abs(one["x"] - lower["x"]) < 1e-6]
            if upper:
                drawing.box(POLY, lower["x0"], lower["y0"], lower["x1"], upper[0]["y1"])
        for region in n.strips("vss"):
            drawing.m1v(region["x"], rail_n[1] - 0.1, region["high"])
        for region in p.strips("vddv"):
            drawing.m1v(region["x"], region["low"], rail_p[0] + 0.1)
        return n, p

    def output(n, p, net, level, linked=False):
        """Metal1 from each NMOS drain of net up to the PMOS drain above it, or else up to the net's level.
        A linked NMOS drain joins the other one on Metal1 just over the row instead, off the gap's levels."""
        uppers = {round(region["x"], 3): region for region in p.strips(net)}
        drains = n.strips(net)
        for region in drains:
            upper = uppers.get(round(region["x"], 3))
            if upper is None and linked:
                others = [one["x"] for one in drains if one is not region]
                drawing.m1v(region["x"], region["low"], y_n + 0.34)
                drawing.box(METAL1, min(others + [region["x"]]) - 0.08, y_n + 0.18, max(others + [region["x"]]) + 0.08, y_n + 0.34)
                continue
            drawing.m1v(region["x"], region["low"], upper["high"] if upper else level + 0.145)
            drawing.via1(region["x"], level)
            stops.setdefault(net, [level, []])[1].append(region["x"])

    def gap_via(x, level):
        """Poly contact and Via1 on a Metal1 pad of the least area, grown away from the nearer row."""
        drawing.poly_contact(x, level)
        drawing.via1(x, level)
        up = level < (y_n + y_p) / 2
        drawing.box(METAL1, x - 0.105, level - (0.145 if up else 0.285), x + 0.105, level + (0.285 if up else 0.145))

    def contact(net, gates, x, level):
        poly_bar(drawing, gates, level, min([x - 0.15] + [one["x0"] for one in gates]),
                 max([x + 0.15] + [one["x1"] for one in gates]))
        gap_via(x, level)
        stops.setdefault(net, [level, []])[1].append(x)

    # Metal2 levels in the gap, with sa and sb two levels apart
    track = {"flag": levels[0], "sa": levels[0], "done": levels[0], "q": levels[1], "nd": levels[1], "qb": levels[2],
             "sb": levels[2]}
    spacing = 0.25                # between columns

    # OUTPUT INVERTER PMOS
    # 3.05 um into the well, as far as the NMOS sit below its edge. sa and sb run on Metal1 from the
    # outer and inner NMOS drains up to the PMOS drains above them.
    inverters_p = [Row(drawing, "p", x0, edge + 3.05, "bottom", items) for x0, items in zip(halves, (
        [Region("sa", 0.45), ap, Region("vddv", 0.44), bp, Region("sb", 0.45)],
        [Region("sb", 0.45), bp, Region("vddv", 0.44), ap, Region("sa", 0.45)]))]
    for n, p in zip(inverters_n, inverters_p):
        output(n, p, "sa", track["sa"])
        output(n, p, "sb", track["sb"])
    # outb meets the inner gates and outa the outer gates on two poly bars on the side of each row
    # away from its supply. The contacts sit between the drain strips and stub out to the risers.
    for (left, right), sign in ((inverters_n, 1), (inverters_p, -1)):
        base = left.high if sign > 0 else left.low
        for gates, net, x, y in (([left.gates[1], right.gates[0]], "outb", 0.0, base + sign * 0.35),
                                 ([left.gates[0], right.gates[1]], "outa", -1.05, base + sign * 0.85)):
            poly_bar(drawing, gates, y)
            drawing.poly_contact(x, y)
            drawing.box(METAL1, x - 0.105, y - 0.215, x + 0.105, y + 0.215)
            stub(net, x, y)
    # Off poly in the middle and just outside each inverter row gives every inverter gate the same
    # neighbours, 0.52 um away.
    for row in (inverters_n[0], inverters_p[0]):
        middle = (row.gates[1]["low"] + row.gates[1]["high"]) / 2
        drawing.box(POLY, -0.18, middle - 0.13, 0.18, middle + 0.13)
        for side in (-1, 1):
            drawing.box(POLY, side * 1.92, middle - 0.35, side * 2.05, middle + 0.35)

    # q = NOR(sb, qb), drawn mirrored, so that its qb input faces the qb NOR and its sb input the
    # inverters. Both inputs take the same level, so the middle is 0.1 um wider to keep them apart.
    x0 = -2.12 - 1.71
    n, p = column(x0, ["q", device("xqn2", "qb"), Region("vss", 0.77), device("xqn1", "sb"), "q"],
                  ["q", device("xqp2", "qb"), Region(None, 0.77), device("xqp1", "sb"), "vddv"])
    contact("qb", [n.gates[0]], n.gates[0]["x"] + 0.2, track["qb"])
    contact("sb", [n.gates[1]], n.gates[1]["x"] - 0.2, track["sb"])
    output(n, p, "q", track["q"], linked=True)
    q_drain = n.regions[0]

    # qb = NOR(sa, q)
    x0 -= spacing + 1.61
    n, p = column(x0, ["qb", device("xbn1", "sa"), Region("vss", 0.67), device("xbn2", "q"), "qb"],
                  ["vddv", device("xbp1", "sa"), Region(None, 0.67), device("xbp2", "q"), "qb"])
    contact("sa", [n.gates[0]], n.gates[0]["x"] + 0.2, track["sa"])
    contact("q", [n.gates[1]], n.gates[1]["x"] - 0.2, track["q"])
    output(n, p, "qb", track["qb"])

    # flag inverter
    x0 -= spacing + 1.32
    n, p = column(x0, ["flag", device("xfn", "qb"), "vss", device("xfn", "qb"), "flag"],
                  ["flag", device("xfp", "qb"), "vddv", device("xfp", "qb"), "flag"])
    contact("qb", n.gates, n.regions[1]["x"], track["qb"])
    output(n, p, "flag", track["flag"])
    flag_pin, flag_drain = n.regions[0]["x"], n.regions[-1]
    left = x0

    # nd = NOR(sa, sb)
    x0 = 2.12
    n, p = column(x0, ["nd", device("xdn1", "sa"), Region("vss", 0.67), device("xdn2", "sb"), "nd"],
                  ["vddv", device("xdp1", "sa"), Region(None, 0.67), device("xdp2", "sb"), "nd"])
    contact("sa", [n.gates[0]], n.gates[0]["x"] + 0.2, track["sa"])
    contact("sb", [n.gates[1]], n.gates[1]["x"] - 0.2, track["sb"])
    output(n, p, "nd", track["nd"])

    # done driver
    x0 += 1.61 + spacing
    n, p = column(x0, ["done", device("xon", "nd"), "vss", device("xon", "nd"), "done"],
                  ["done", device("xop", "nd"), "vddv", device("xop", "nd"), "done"])
    contact("nd", n.gates, n.regions[1]["x"], track["nd"])
    output(n, p, "done", track["done"])
    done_drain = n.regions[-1]
    right = x0 + 1.32

    for net, (level, xs) in stops.items():
        drawing.m2h(level, min(xs), max(xs))
    drawing.pin(METAL1, METAL1_PIN, "flag", flag_pin - 0.08, y_n - 0.5, flag_pin + 0.08, y_n)
    drawing.pin(METAL2, METAL2_PIN, "done", done_drain["x"] - 0.5, track["done"] - 0.1, done_drain["x"], track["done"] + 0.1)
    for x0, x1 in ((left - PSD_ACTIV, -1.85), (1.85, right + PSD_ACTIV)):
        drawing.box(PSD, x0, y_p - PSD_GATE, x1, y_p + band + PSD_GATE)

    # CROSS-COUPLED PMOS
    # One 0.6 um finger of each per row, mirrored, with the reset switches closing both rows: xr1 and
    # xr2 on the loads' drains, xr3 and xr4 outside them on p1 and p2. The sources meet between the
    # resets and in the middle. The rows sit over the inverter PMOS, clear of its source jogs.
    l1, l2 = device("xl1", "outb"), device("xl2", "outa")
    r1, r2 = device("xr1", "sclk"), device("xr2", "sclk")
    r3, r4 = device("xr3", "sclk"), device("xr4", "sclk")
    middle = Region("vddv", 0.6)      # room for the poly crossing between the gates
    y_jog = inverters_p[0].high + 0.3
    y_loads = inverters_p[0].high + 0.6
    loads_a = centred(drawing, "p", y_loads, "bottom", ["p1", r3, "vddv", r1, Region("outa", 0.44), l1, middle, l2,
                                                         Region("outb", 0.44), r2, "vddv", r4, "p2"])
    y_la = loads_a.high + 0.35
    y_lb = y_la + 0.85
    loads_b = centred(drawing, "p", y_lb + 0.35, "bottom", ["p2", r4, "vddv", r2, Region("outb", 0.44), l2, middle, l1,
                                                              Region("outa", 0.44), r1, "vddv", r3, "p1"])
    # pSD over the inverters and the loads reaches down to the logic band's, so that none of them
    # leaves a narrow notch
    drawing.box(PSD, -2.03, inverters_p[0].low - PSD_GATE, 2.03, loads_a.high)
    # outa crosses on poly here and outb on Metal2, the other way round from the lower cross-coupled
    # pair, so that neither output carries both Metal2 crossings
    outb_low, outb_high, _ = crossing(loads_a, loads_b, y_la, y_lb, "outa", "middle", ("xl1", "xl2"))
    gate_via(outb_low[0], y_lb)
    drawing.via1(outb_low[0], y_lb)
    # both stubs grow toward the middle, clear of the reset gate contacts outside the rows
    for net, x in (("outa", outb_low[0]), ("outb", outb_high[0])):
        side = 1 if x > 0 else -1
        drawing.hline(METAL2, y_lb, side * 0.165, riser_x[net] + side * 0.145, 0.2)
        riser(net, y_lb)

    # drains: the lower row's straight up to the risers above them, the upper row's across on two levels
    y_a_mid, y_b_mid = (loads_a.low + loads_a.high) / 2, (loads_b.low + loads_b.high) / 2
    y_over = loads_b.high + 0.35
    for index, net in ((2, "outa"), (4, "outb")):
        x = loads_a.regions[index]["x"]
        strip_via(x, y_a_mid)
        drawing.box(METAL2, x - 0.19, y_a_mid - 0.19, x + 0.19, y_a_mid + 0.19)
        riser(net, y_a_mid)
    strip_via(loads_b.regions[4]["x"], y_b_mid)
    drawing.m2h(y_b_mid, riser_x["outa"], loads_b.regions[4]["x"])
    riser("outa", y_b_mid)
    strip(loads_b, 2, high=y_over + 0.145)
    drawing.via1(loads_b.regions[2]["x"], y_over)
    drawing.m2h(y_over, loads_b.regions[2]["x"], riser_x["outb"])
    riser("outb", y_over)

    # p1 and p2 drains of the end resets: the lower row's straight out to the risers beside them, the
    # upper row's across the cell over it, on two Metal2 levels
    for index, net in ((0, "p1"), (6, "p2")):
        x = loads_a.regions[index]["x"]
        strip_via(x, y_a_mid)
        drawing.m2h(y_a_mid, *sorted((x, riser_x[net])))
        riser(net, y_a_mid)
    for index, net, y in ((6, "p1", y_over + 0.45), (0, "p2", y_over + 0.9)):
        x = loads_b.regions[index]["x"]
        strip(loads_b, index, high=y + 0.145)
        drawing.via1(x, y)
        drawing.m2h(y, *sorted((x, riser_x[net])))
        riser(net, y)

    # reset gates: the two reset gates at each end of a row are joined to the other row's across the
    # gap and reached on Metal4 from contacts just outside the rows. The Metal3 pads there are narrow,
    # to keep their space to the p1 and p2 risers.
    y_tie = (y_la + y_lb) / 2
    reach_x = loads_a.x1 + 0.26
    for indices, side in (((0, 1), -1), ((4, 5), 1)):
        for index in indices:
            one, other = loads_a.gates[index], loads_b.gates[index]
            drawing.box(POLY, one["x0"], one["y1"], one["x1"], other["y0"])
        x = side * reach_x
        ends = [loads_a.gates[index] for index in indices]
        drawing.box(POLY, min([x - 0.15] + [one["x0"] for one in ends]), y_tie - 0.15,
                    max([x + 0.15] + [one["x1"] for one in ends]), y_tie + 0.15)
        drawing.poly_contact(x, y_tie)
        drawing.via1(x, y_tie, m2="v")
        drawing.via2(x, y_tie, m2="v", m3="v")
        drawing.via3(x, y_tie, m3="v", m4="h")
        drawing.box(METAL1, x - 0.105, y_tie - 0.215, x + 0.105, y_tie + 0.215)
        drawing.box(METAL2, x - 0.19, y_tie - 0.19, x + 0.19, y_tie + 0.19)
        drawing.box(METAL3, x - 0.1, y_tie - 0.375, x + 0.1, y_tie + 0.375)
    drawing.hline(METAL4, y_tie, -reach_x - 0.145, reach_x + 0.145, 0.2)
    reach["sclk"] = (reach["sclk"][0], max(reach["sclk"][1], y_tie))

    # sources: the middle ones and those between the resets climb to the top rail, the latter taking
    # the inverters' PMOS sources with them
    top = loads_b.high + 3.05
    rail_top = (top - 0.78, top - 0.3)
    for inverter, index in ((inverters_p[0], 1), (inverters_p[1], 5)):
        source, upper = inverter.strips("vddv")[0], loads_a.regions[index]
        drawing.m1v(source["x"], source["low"], y_jog)
        drawing.box(METAL1, min(source["x"], upper["x"]) - 0.08, y_jog - 0.08, max(source["x"], upper["x"]) + 0.08,
                    y_jog + 0.08)
        drawing.m1v(upper["x"], y_jog - 0.08, rail_top[0] + 0.1)
    drawing.m1v(0, loads_a.low, rail_top[0] + 0.1)

    # PRECHARGE
    # in the well beside the loads, on the ml riser
    precharge = Row(drawing, "p", riser_x["ml"] - 0.15, rail_p[1] + 0.25, "bottom", ["ml", device("xpre", "go"), "vddv"])
    stub("ml", riser_x["ml"], (precharge.low + precharge.high) / 2)
    drawing.m1v(precharge.regions[1]["x"], rail_p[0] + 0.1, precharge.high)
    go = precharge.gates[0]
    y_go = precharge.high + 0.45
    to_poly(drawing, go, y_go)
    drawing.poly_contact(go["x"], y_go)
    drawing.pin(METAL1, METAL1_PIN, "go", go["x"] - 0.105, y_go - 0.215, go["x"] + 0.105, y_go + 0.215)

    # PARK CLAMPS
    # under the band, each below a drain of its net in the logic row, with the gates on a park line
    # over the upper cross-coupled row
    y_park = cross_b.high - 0.45
    y_clamp = cross_b.high + 0.35
    park_xs = []
    for upper, items in ((flag_drain, ["vss", device("xkf", "park"), "flag"]),
                         (q_drain, ["q", device("xkq", "park"), "vss"]),
                         (done_drain, ["vss", device("xkd", "park"), "done"])):
        x = upper["x"]
        width = width_of(items)
        x0 = x - 0.15 if items[0] != "vss" else x + 0.15 - width
        clamp = Row(drawing, "n", x0, y_clamp, "bottom", items)
        drain = [region for region in clamp.regions if region["net"] != "vss"][0]
        source = clamp.strips("vss")[0]
        drawing.m1v(source["x"], source["low"], rail_n[0] + 0.1)
        y_drain = (clamp.low + clamp.high) / 2
        y_upper = (upper["low"] + upper["high"]) / 2
        strip_via(drain["x"], y_drain)
        drawing.via1(x, y_upper)
        drawing.m2v(x, y_drain, y_upper)
        one = clamp.gates[0]
        to_poly(drawing, one, y_park)
        gate_via(one["x"], y_park)
        park_xs.append(one["x"])
    drawing.m2h(y_park, min(park_xs), max(park_xs))
    drawing.pin(METAL2, METAL2_PIN, "park", min(park_xs), y_park - 0.1, min(park_xs) + 0.6, y_park + 0.1)

    # RISERS
    for net, (low, high) in reach.items():
        (drawing.m4v if net == "sclk" else drawing.m3v)(riser_x[net], low, high)

    # SUPPLIES
    x_min, x_max = left - 0.31, right + 0.31
    taps(drawing, x_min, x_max, rail_vss, "p")
    taps(drawing, x_min, -2.2, rail_n, "p", label=False)
    taps(drawing, 2.2, x_max, rail_n, "p", label=False)
    taps(drawing, x_min, -2.2, rail_p, "n", label=False)
    taps(drawing, 2.2, x_max, rail_p, "n", label=False)
    taps(drawing, x_min, x_max, rail_top, "n")
    drawing.box(NWELL, x_min, edge, x_max, top)
    # the vss rail is split round the inverters, so its right half climbs from the bottom rail on its own
    drawing.m1v(x_min + 0.3, rail_vss[1] - 0.1, rail_n[0] + 0.1, 0.3)
    drawing.m1v(riser_x["p2"] + 0.6, rail_vss[1] - 0.1, rail_n[0] + 0.1, 0.3)
    for x in (x_min + 0.3, x_max - 0.3):
        drawing.m1v(x, rail_p[1] - 0.1, rail_top[0] + 0.1, 0.3)
    drawing.cell.flatten()
    for shape in drawing.cell.polygons + drawing.cell.labels:
        if isinstance(shape, gdstk.Label):
            shape.origin = (snap(shape.origin[0] - x_min), shape.origin[1])
        else:
            shape.translate(-x_min, 0)
    return drawing


def taps(drawing, x0, x1, rail, kind, label=True):
    """A supply rail on Metal1 over a substrate (p) or well (n) tie."""
    low, high = rail
    middle = (low + high) / 2
    drawing.box(ACTIV, x0 + 0.3, middle - 0.15, x1 - 0.3, middle + 0.15)
    if kind == "p":
        drawing.box(PSD, x0 + 0.27, middle - 0.18, x1 - 0.27, middle + 0.18)
    pitch = CONT_SIZE + CONT_SPACE + 0.02
    count = int((x1 - x0 - 0.6 - 2 * ACTIV_CONT + CONT_SPACE + 0.02) / pitch)
    start = (x0 + x1) / 2 - (count * pitch - CONT_SPACE - 0.02) / 2
    for index in range(count):
        left = start + index * pitch
        drawing.box(CONT, left, middle - 0.08, left + CONT_SIZE, middle + 0.08)
    name = "vss" if kind == "p" else "vddv"
    if label:
        drawing.pin(METAL1, METAL1_PIN, name, x0, low, x1, high)
    else:
        drawing.box(METAL1, x0, low, x1, high)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for drawing in (mlsense(), senseclk()):
        # The library is named after its generator, and dated to a fixed day so that a rebuild is byte for byte the same.
        library = gdstk.Library("layout/core.py", unit=1e-6, precision=1e-9)
        library.add(drawing.cell)
        library.write_gds(folder / f"{drawing.cell.name}.gds", timestamp=datetime.datetime(2025, 1, 1))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
