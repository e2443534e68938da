#!/usr/bin/env python3
# Habsp pump_filter layout: kit PCells and standard cells in rows, wired on fixed tracks, with the filter plates above
import os
import sys

import gdstk

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT = os.path.join(KIT, "libs.tech", "klayout", "python")
STDCELL_GDS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

# layers (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

GRID = 0.005
VIA = 0.19
PITCH = 0.42         # M2 stubs, M3 tracks and M4 trunks
ROW_GAP = 0.6        # between devices in a row
WELL_GAP = 3.0       # between n-wells on different nets
MARGIN = 0.9         # from a row's via pads to its nearest track
PLATE_GAP = 4.0      # between filter plates, room for one island on each side

PORTS = ["UP", "DN", "M0", "M1", "M2", "M3", "EN", "GEAR", "PRE", "SHARE",
         "IREF_M", "IREF_X", "VMID", "VCTRL", "VDD", "VSS"]

# kept at the bottom of each channel, away from the switching nets
QUIET = ["VCTRL", "CIA", "vbn", "IREF_M", "IREF_X", "vbp", "vcp", "VMID", "CIB", "cpb"]
# toggle every reference cycle: an empty track on each side, and two empty trunk slots from the next switching trunk
SWITCHING = {"UP", "DN", "SHARE", "sh", "shb"} | {
    side + net for side in ("m_", "x_") for net in ("ub", "ut", "upon", "upoff", "db", "dnon", "dnoff")}
# quiet nets with an empty track on each side, except beside the net given
# Cp_b's tracks run on past its devices to its trunk, so Cp_b is spaced from Ci_b as well, which keeps it within 1 %
# of Cp_a with the V-to-I wire on VCTRL.
SPACED = {"VCTRL": "CIA", "cpb": None}
# the switch drivers' and steering gates' own nets, drawn alike in both pumps
STEERING = ("ub", "ut", "upon", "upoff", "db", "dnon", "dnoff")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# netlist

class Mos:
    def __init__(self, kind, w, l, ng, drain, gate, source, body):
        self.kind, self.w, self.l, self.ng = kind, w, l, ng
        self.drain, self.gate, self.source, self.body = drain, gate, source, body

    def key(self):
        return f"{self.kind}_w{self.w:g}_l{self.l:g}_ng{self.ng}".replace(".", "p")

    def pcell(self):
        return self.kind, {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": str(self.ng)}


class Resistor:
    def __init__(self, kind, length, plus, minus):
        self.kind, self.length, self.plus, self.minus = kind, length, plus, minus

    def key(self):
        return f"{self.kind}_l{self.length:g}".replace(".", "p")

    def pcell(self):
        return self.kind, {"w": "0.5u", "l": f"{self.length:g}u", "b": "0"}


class Tap:
    def __init__(self, net):
        self.net = net


class Gap:
    pass


class Spacer:
    """Room before a pump's own group, widened so that the aux group lands at the same offset in every row"""

    def __init__(self, name):
        self.name, self.width = name, 0.0


def twin(net):
    """The same net of the other pump, or None"""
    if net.startswith("m_"):
        return "x_" + net[2:]
    if net.startswith("x_"):
        return "m_" + net[2:]
    return None


def nmos(w, l, d, g, s, ng=1):
    return Mos("nmos", w, l, ng, d, g, s, "VSS")


def pmos(w, l, d, g, s, ng=1, body="VDD"):
    return Mos("pmos", w, l, ng, d, g, s, body)


def pump_nets(main):
    if main:
        names = dict(out="VCTRL", en="EN")
    else:
        names = dict(out="cpb", en="enx")
    prefix = "m_" if main else "x_"
    for local in ("ns0", "ns1", "ns2", "ns3", "nsum", "ncas", "dnon", "dnoff", "dum", "ps0", "ps1", "ps2",
                  "ps3", "psum", "pcas", "ub", "ut", "upon", "upoff", "db", "bnt", "bn1", "bpt", "bp1"):
        names[local] = prefix + local
    return names


# unit legs of both pumps and the references on one mirror, pairs placed outwards from the middle of the row
def centroid_row(pairs, dummy):
    slots = []
    for left, right in pairs:
        slots = [left] + slots + [right]
    return [dummy] + slots + [dummy]


def leg_pairs(unit):
    main, aux = pump_nets(True), pump_nets(False)
    pairs = []
    for bit, count in ((1, 2), (2, 4), (3, 8)):
        for k in range(count):
            first, second = (main, aux) if k % 2 == 0 else (aux, main)
            pairs.append((unit(first[f"{'n' if unit is nleg else 'p'}s{bit}"]),
                          unit(second[f"{'n' if unit is nleg else 'p'}s{bit}"])))
    for k in range(3):
        first, second = (main, aux) if k % 2 == 0 else (aux, main)
        pairs.append((unit(first["bnt" if unit is nleg else "bpt"]), unit(second["bnt" if unit is nleg else "bpt"])))
    return pairs


def nleg(drain):
    return nmos(4, 2, drain, "vbn", "VSS")


def pleg(drain):
    return pmos(8, 1, drain, "vbp", "VDD")


# taps every few devices, mirrored about the centre of the row
def tapped(items, net, every):
    centre = len(items) // 2

    def outward(sequence):
        result = []
        for k, item in enumerate(sequence):
            if k and k % every == 0:
                result.append(Tap(net))
            result.append(item)
        return result

    if len(items) % 2 == 0:
        return outward(items[:centre][::-1])[::-1] + outward(items[centre:])
    return outward(items[:centre][::-1])[::-1] + [items[centre]] + outward(items[centre + 1:])


def rows(spacers):
    main, aux = pump_nets(True), pump_nets(False)

    resistors = [Tap("VSS"), Resistor("rhigh", 25, "IREF_M", "vbn"), Resistor("rhigh", 25, "IREF_X", "vbn"),
                 Resistor("rhigh", 21, "vbp", "vcp"), Resistor("rppd", 41, "dvs", "VSS"), Resistor("rhigh", 4, "CIA", "CIB"),
                 Tap("VSS")]

    # The x1 legs take the two middle slots, aux on the left and main on the right, where the centroids of the other
    # legs of each pump lie half a pitch off the middle. The single reference legs rp and rq pair with a dummy.
    ndummy = nmos(4, 2, "VSS", "VSS", "VSS")
    nlegs = centroid_row([(nleg(aux["ns0"]), nleg(main["ns0"])), (nleg("rm"), nleg("rx")), (nleg("rp"), ndummy)]
                         + leg_pairs(nleg), ndummy)
    nlegs = [Tap("VSS")] + tapped(nlegs, "VSS", 5) + [Tap("VSS")]

    pdummy = pmos(8, 1, "VDD", "VDD", "VDD")
    plegs = centroid_row([(pleg(aux["ps0"]), pleg(main["ps0"])), (pleg("rq"), pdummy)] + leg_pairs(pleg), pdummy)
    plegs = [Tap("VDD")] + tapped(plegs, "VDD", 7) + [Tap("VDD")]
    plegs += ([pmos(10, 2, "VDD", "vcp", "VDD", 2) for _ in range(4)]
              + [pmos(10, 2, "VDD", "vbp", "VDD", 2) for _ in range(2)] + [Tap("VDD")])

    nmisc = [Tap("VSS"),
             nmos(1.3, 0.35, "vbn", "IREF_M", "rm"), nmos(1.3, 0.35, "vbn", "IREF_M", "rx"),
             nmos(1.3, 0.35, "vcp", "IREF_M", "rp")]
    for p in (main, aux):
        nmisc += [spacers["n" + p["ns0"][:2]]]
        nmisc += [nmos(0.5, 0.13, p["ns0"], "M0", p["nsum"]), nmos(1, 0.13, p["ns1"], "M1", p["nsum"]),
                  nmos(2, 0.13, p["ns2"], "M2", p["nsum"], 2), nmos(4, 0.13, p["ns3"], "M3", p["nsum"], 4),
                  nmos(12, 0.35, p["ncas"], "IREF_M", p["nsum"], 4),
                  nmos(1.2, 0.13, p["out"], p["dnon"], p["ncas"]), nmos(1.2, 0.13, p["dum"], p["dnoff"], p["ncas"]),
                  nmos(4, 0.3, p["bn1"], p["out"], p["bnt"]), nmos(4, 0.3, p["dum"], p["dum"], p["bnt"]),
                  nmos(1, 0.5, p["bp1"], p["bp1"], "VSS"), nmos(1, 0.5, p["dum"], p["bp1"], "VSS"),
                  Tap("VSS")]
    nmisc += [nmos(6, 0.13, "VCTRL", "sh", "CIA", 2), nmos(6, 0.13, "cpb", "sh", "CIB", 2),
              nmos(6, 0.13, "VCTRL", "fastb", "cpb", 2), nmos(0.5, 0.13, "CIA", "fastb", "CIB"),
              nmos(0.5, 0.13, "VCTRL", "prc", "VMID"), nmos(0.5, 0.13, "cpb", "prc", "VMID"),
              nmos(2, 0.13, "CIA", "prc", "VMID"), nmos(2, 0.13, "CIB", "prc", "VMID"),
              nmos(10, 0.26, "dvb", "cpb", "dvs", 2), Tap("VSS")]
    nmisc += [nmos(10, 2, "VSS", "IREF_M", "VSS", 2) for _ in range(4)] + [Tap("VSS")]

    pmisc = [Tap("VDD"), pmos(2.7, 0.25, "vbp", "vcp", "rq")]
    for p in (main, aux):
        pmisc += [spacers["p" + p["ps0"][:2]]]
        pmisc += [pmos(1, 0.13, p["ps0"], "M0B", p["psum"]), pmos(2, 0.13, p["ps1"], "M1B", p["psum"]),
                  pmos(4, 0.13, p["ps2"], "M2B", p["psum"], 2), pmos(8, 0.13, p["ps3"], "M3B", p["psum"], 4),
                  pmos(24, 0.25, p["pcas"], "vcp", p["psum"], 8),
                  pmos(3, 0.13, p["out"], p["upon"], p["pcas"], 2), pmos(3, 0.13, p["dum"], p["upoff"], p["pcas"], 2),
                  pmos(2, 0.5, p["bn1"], p["bn1"], "VDD"), pmos(2, 0.5, p["dum"], p["bn1"], "VDD"),
                  Tap("VDD")]
    pmisc += [pmos(12, 0.13, "VCTRL", "shb", "CIA", 4), pmos(12, 0.13, "cpb", "shb", "CIB", 4),
              pmos(12, 0.13, "VCTRL", "fast", "cpb", 4), pmos(1, 0.13, "CIA", "fast", "CIB"),
              pmos(1, 0.13, "VCTRL", "prcb", "VMID"), pmos(1, 0.13, "cpb", "prcb", "VMID"),
              pmos(4, 0.13, "CIA", "prcb", "VMID"), pmos(4, 0.13, "CIB", "prcb", "VMID"),
              pmos(10, 1, "dvb", "dvb", "VDD", 2), Tap("VDD")]
    # the followers' PMOS pairs sit in wells of their own, tied to their tails
    for p in (main, aux):
        pmisc += [spacers["f" + p["ps0"][:2]], Gap(), Tap(p["bpt"]),
                  pmos(8, 0.3, p["bp1"], p["out"], p["bpt"], body=p["bpt"]),
                  pmos(8, 0.3, p["dum"], p["dum"], p["bpt"], body=p["bpt"]), Tap(p["bpt"])]

    return resistors, nlegs, nmisc, pmisc, plegs


# standard cells: per pin the via point in the cell and the side its stub leaves by, unless the instance says
STD_PINS = {
    "sg13g2_inv_1": {"A": (0.465, 1.685, "top"), "Y": (0.97, 2.6, "top")},
    "sg13g2_nand2_1": {"A": (1.435, 1.685, "top"), "B": (0.475, 1.685, "top"), "Y": (0.96, 2.6, "top")},
    "sg13g2_nand2_2": {"A": (1.92, 2.1, "top"), "B": (0.96, 1.665, "top"), "Y": (1.44, 2.4, "top")},
    "sg13g2_inv_2": {"A": (0.445, 1.685, "top"), "Y": (1.3, 1.685, "top")},
    "sg13g2_nor2_2": {"A": (0.94, 1.685, "top"), "B": (1.96, 1.685, "top"), "Y": (0.935, 0.9, "bottom")},
    "sg13g2_dfrbpq_1": {"D": (0.43, 1.5, "top"), "RESET_B": (2.45, 1.74, "top"), "CLK": (6.72, 1.68, "top"),
                        "Q": (12.5, 2.6, "top")},
}
# an output that leaves downwards needs a via point low in the cell
LOW_PINS = {("sg13g2_nand2_1", "Y"): (1.47, 0.85), ("sg13g2_nand2_2", "Y"): (2.01, 1.2)}
STD_WIDTH = {"sg13g2_inv_1": 1.44, "sg13g2_inv_2": 1.92, "sg13g2_nand2_1": 1.92, "sg13g2_nand2_2": 2.88, "sg13g2_nor2_2": 2.88,
             "sg13g2_dfrbpq_1": 12.96, "sg13g2_fill_2": 0.96, "sg13g2_fill_1": 0.48}
STD_HEIGHT = 3.78
SITE = 0.48
RING_CLEAR = 1.8     # from a ring's outer edge to the cells inside, past their n-well


def std_cells():
    main, aux = pump_nets(True), pump_nets(False)
    cells = []
    pump_cells = []
    for k in range(4):
        cells.append(("sg13g2_inv_1", {"A": f"M{k}", "Y": f"M{k}B"}, {"A": "bottom"}))
    cells += [("sg13g2_nand2_1", {"A": "EN", "B": "fast", "Y": "enxb"}, {}),
              ("sg13g2_inv_1", {"A": "enxb", "Y": "enx"}, {})]
    for p in (main, aux):
        pump_cells.append(len(cells))
        cells += [("sg13g2_nand2_2", {"A": p["en"], "B": "UP", "Y": p["ub"]}, {}),
                  ("sg13g2_inv_2", {"A": p["ub"], "Y": p["ut"]}, {}),
                  ("sg13g2_nor2_2", {"A": p["ut"], "B": p["upoff"], "Y": p["upon"]}, {}),
                  ("sg13g2_nor2_2", {"A": p["ub"], "B": p["upon"], "Y": p["upoff"]}, {}),
                  ("sg13g2_nand2_2", {"A": "DN", "B": p["en"], "Y": p["db"]}, {}),
                  ("sg13g2_nand2_1", {"A": p["dnoff"], "B": p["db"], "Y": p["dnon"]}, {"Y": "bottom"}),
                  ("sg13g2_nand2_2", {"A": p["dnon"], "B": "DN", "Y": p["dnoff"]}, {"Y": "bottom"})]
    cells += [("sg13g2_inv_1", {"A": "SHARE", "Y": "shb"}, {}), ("sg13g2_inv_1", {"A": "shb", "Y": "sh"}, {}),
              ("sg13g2_inv_1", {"A": "PRE", "Y": "preb"}, {}),
              ("sg13g2_dfrbpq_1", {"CLK": "SHARE", "D": "GEAR", "RESET_B": "preb", "Q": "fast"}, {}),
              ("sg13g2_dfrbpq_1", {"CLK": "SHARE", "D": "preb", "RESET_B": "preb", "Q": "prcb"}, {}),
              ("sg13g2_inv_1", {"A": "fast", "Y": "fastb"}, {}), ("sg13g2_inv_1", {"A": "prcb", "Y": "prc"}, {})]
    first, second = pump_cells
    pinned = {id(cells[second + k]): cells[first + k] for k in range(second - first)}
    return cells, pinned


# devices from the kit's PCells, written once and read back as raw cells
def make_pcells(items, path):
    sys.path.insert(0, KLAYOUT)
    sys.path.insert(0, os.path.join(KLAYOUT, "pycell4klayout-api", "source", "python"))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    shapes = {}
    names = []
    for item in items:
        name = item.key()
        if name in shapes:
            continue
        pcell, params = item.pcell()
        variant = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.create_cell(name)
        static.copy_tree(variant)
        found = {}
        for layer in (METAL1, GATPOLY, ACTIV, PSD):
            index = layout.find_layer(layer[0], layer[1])
            boxes = set()
            if index is not None:
                for shape in static.shapes(index).each():
                    b = shape.bbox()
                    boxes.add((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
            found[layer] = sorted(boxes)
        shapes[name] = found
        names.append(name)
    options = pya.SaveLayoutOptions()
    options.clear_cells()
    for name in names:
        options.add_cell(layout.cell(name).cell_index())
    layout.write(path, options)
    return shapes


class Row:
    """One row in a cell of its own: diffusion bottoms at y = 0, gates below, sources and drains above"""

    def __init__(self, name, pcells):
        self.cell = gdstk.Cell(name)
        self.pcells = pcells
        self.terminals = []   # (net, x, y, side) in the row's own coordinates
        self.wells = []
        self.width = 0.0
        self.marks = {}

    def via1_pad(self, x, y):
        square(self.cell, METAL1, x, y, 0.29)
        square(self.cell, VIA1, x, y, VIA)

    def terminal(self, net, x, y, side):
        self.terminals.append((net, snap(x), snap(y), side))

    def devices(self, items):
        cell = self.cell
        height = 0.0
        for item in items:
            if isinstance(item, Mos):
                height = max(height, item.w / item.ng)
            if isinstance(item, Resistor):
                height = max(height, 0.9)
        top_pad = height + 0.4
        x = 0.0
        for item in items:
            if isinstance(item, Spacer):
                self.marks[item.name] = x
                x += item.width
                continue
            if isinstance(item, Gap):
                x += WELL_GAP
                continue
            if isinstance(item, Tap):
                tap_height = min(height, 2.0)
                box(cell, ACTIV, x, 0, x + 0.6, tap_height)
                for k in range(int((tap_height - 0.14) / 0.36)):
                    square(cell, CONT, x + 0.3, 0.15 + k * 0.36, 0.16)
                box(cell, METAL1, x + 0.2, 0.02, x + 0.4, top_pad)
                self.via1_pad(x + 0.3, top_pad)
                self.terminal(item.net, x + 0.3, top_pad, "top")
                if item.net == "VSS":
                    box(cell, PSD, x - 0.03, -0.03, x + 0.63, tap_height + 0.03)
                else:
                    self.wells.append((item.net, x, x + 0.6, height))
                x += 0.6 + ROW_GAP
                continue
            shapes = self.pcells[item.key()]
            if isinstance(item, Resistor):
                # turned a quarter so the body runs along x: PCell (u, v) lands at (x0 - v, 0.2 + u)
                x0 = x + item.length + 0.61
                cell.add(gdstk.Reference(item.key(), (snap(x0), 0.2), rotation=1.5707963267948966))
                pads = sorted(shapes[METAL1], key=lambda b: b[1])
                for b, net in ((pads[0], item.plus), (pads[-1], item.minus)):
                    cx = x0 - (b[1] + b[3]) / 2
                    cy = 0.2 + (b[0] + b[2]) / 2
                    box(cell, METAL1, cx - 0.13, cy, cx + 0.13, top_pad)
                    self.via1_pad(cx, top_pad)
                    self.terminal(net, cx, top_pad, "top")
                x += item.length + 1.22 + ROW_GAP
                continue
            cell.add(gdstk.Reference(item.key(), (snap(x), 0)))
            strips = sorted(shapes[METAL1])
            polys = shapes[GATPOLY]
            right = max(b[2] for b in shapes[ACTIV])
            for k, b in enumerate(strips):
                net = item.source if k % 2 == 0 else item.drain
                cx = x + (b[0] + b[2]) / 2
                box(cell, METAL1, x + b[0], b[3] - 0.02, x + b[2], top_pad)
                self.via1_pad(cx, top_pad)
                self.terminal(net, cx, top_pad, "top")
            poly_bottom = min(b[1] for b in polys)
            left = min(b[0] for b in polys)
            far = max(b[2] for b in polys)
            centre = (left + far) / 2
            box(cell, GATPOLY, x + min(left, centre - 0.15), poly_bottom - 0.40,
                x + max(far, centre + 0.15), poly_bottom + 0.02)
            cy = poly_bottom - 0.25
            square(cell, CONT, x + centre, cy, 0.16)
            box(cell, METAL1, x + centre - 0.18, cy - 0.145, x + centre + 0.18, cy + 0.145)
            square(cell, VIA1, x + centre, cy, VIA)
            self.terminal(item.gate, x + centre, cy, "bottom")
            if item.kind == "pmos":
                self.wells.append((item.body, x, x + right, height))
                # reaches halfway across the gap, so neighbouring implants merge
                implant = shapes[PSD]
                box(cell, PSD, x - ROW_GAP / 2, min(b[1] for b in implant),
                    x + right + ROW_GAP / 2, max(b[3] for b in implant))
            x += right + ROW_GAP
        self.width = x
        merged = []
        for net, x0, x1, top in self.wells:
            if merged and merged[-1][0] == net and x0 - merged[-1][2] < WELL_GAP - 0.5:
                merged[-1] = (net, merged[-1][1], x1, max(merged[-1][3], top))
            else:
                merged.append((net, x0, x1, top))
        for net, x0, x1, top in merged:
            box(cell, NWELL, x0 - 0.5, -0.9, x1 + 0.5, top + 0.5)

    # cells placed near the devices their outputs drive, the gaps filled so rails and wells run through
    def standard(self, groups, wanted, pinned=None, offset=0.0):
        cell = self.cell
        x = 0.0
        for cells, ringed in groups:
            start = x + (2 * RING_CLEAR if ringed else 0.0)
            start = -(-start // SITE) * SITE
            # cells outside a ring are packed from the left, so the ring starts as close to the pumps as it can
            place = wanted if ringed else (lambda c: 0.0)
            end = self.cell_group(sorted(cells, key=lambda c: wanted(c)), start, place, pinned or {}, offset)
            x = end
            if ringed:
                x0, x1 = start - RING_CLEAR, end + RING_CLEAR
                guard_ring(cell, x0, -1.3, x1, STD_HEIGHT + 1.6)
                for ring_x in (x0 + 0.3, x1 - 0.3):
                    square(cell, VIA1, ring_x, -1.0, VIA)
                    self.terminal("VSS", ring_x, -1.0, "bottom")
                x = x1 + RING_CLEAR
        self.width = x

    def cell_group(self, order, origin, wanted, pinned, offset):
        cell = self.cell
        x = origin + 2 * STD_WIDTH["sg13g2_fill_2"]
        placed = []
        starts = {}
        taken = []
        copies = {id(main): entry for entry in order for main in [pinned.get(id(entry))] if main is not None}
        for entry in order:
            name, pins, sides = entry
            width = STD_WIDTH[name]
            if id(entry) in pinned:
                start = starts[id(pinned[id(entry)])] + offset
            else:
                target = wanted(entry) - width / 2
                start = max(x, round(target / SITE) * SITE)
                # cells other than the aux pump's step over the places kept for it
                moved = True
                while moved:
                    moved = False
                    for left, right in taken:
                        if start < right - 1e-6 and left < start + width - 1e-6:
                            start, moved = right, True
            if any(start < right - 1e-6 and left < start + width - 1e-6 for left, right in taken
                   if (left, right) != (start, start + width)):
                raise SystemExit(f"pump_filter: {name} driving {pins} overlaps another cell")
            starts[id(entry)] = start
            placed.append((name, pins, sides, start))
            if id(entry) not in pinned:
                taken.append((start, start + width))
            if id(entry) in copies:
                copy = copies[id(entry)]
                taken.append((start + offset, start + offset + STD_WIDTH[copy[0]]))
            x = max(x, start + width)
        placed.sort(key=lambda item: item[3])
        end = x + 2 * STD_WIDTH["sg13g2_fill_2"]
        cursor = origin
        for name, pins, sides, start in placed + [(None, None, None, end)]:
            while start - cursor > 1e-6:
                filler = "sg13g2_fill_2" if start - cursor >= 0.96 - 1e-6 else "sg13g2_fill_1"
                cell.add(gdstk.Reference(filler, (snap(cursor), 0)))
                cursor += STD_WIDTH[filler]
            if name is None:
                break
            cell.add(gdstk.Reference(name, (snap(start), 0)))
            for pin, net in pins.items():
                px, py, side = STD_PINS[name][pin]
                side = sides.get(pin, side)
                if side == "bottom" and (name, pin) in LOW_PINS:
                    px, py = LOW_PINS[(name, pin)]
                square(cell, VIA1, start + px, py, VIA)
                self.terminal(net, start + px, py, side)
            cursor = start + STD_WIDTH[name]
        # rails, through the fillers at both ends
        for x_vdd, x_vss in ((origin + 0.25, origin + 0.7), (end - 0.7, end - 0.25)):
            square(cell, VIA1, x_vdd, STD_HEIGHT, VIA)
            self.terminal("VDD", x_vdd, STD_HEIGHT, "top")
            square(cell, VIA1, x_vss, 0, VIA)
            self.terminal("VSS", x_vss, 0, "bottom")
        return end


def guard_ring(cell, x0, y0, x1, y1):
    """Substrate ties in Activ, pSD and Metal1 around a rectangle"""
    for left, bottom, right, top in ((x0, y0, x1, y0 + 0.6), (x0, y1 - 0.6, x1, y1),
                                     (x0, y0, x0 + 0.6, y1), (x1 - 0.6, y0, x1, y1)):
        box(cell, ACTIV, left, bottom, right, top)
        box(cell, PSD, left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
        box(cell, METAL1, left + 0.1, bottom + 0.1, right - 0.1, top - 0.1)
        along_x = right - left > top - bottom
        length = (right - left) if along_x else (top - bottom)
        for k in range(int((length - 1.2) / 0.72)):
            offset = 0.68 + k * 0.72
            if along_x:
                square(cell, CONT, left + offset, (bottom + top) / 2, 0.16)
            else:
                square(cell, CONT, (left + right) / 2, bottom + offset, 0.16)


def with_isolation(nets):
    """Quiet nets first, then the rest, with an empty track on each side of a switching net"""
    quiet = [n for n in QUIET if n in nets]
    # the aux enable goes on the track after the main enable, so both pumps' enable stubs are of one length
    rest = sorted((n for n in nets if n not in quiet), key=lambda n: "EN_" if n == "enx" else n)
    result = []
    for net in quiet + rest:
        if net in SWITCHING and result and result[-1] is not None:
            result.append(None)
        if net in SPACED and result and result[-1] not in (None, SPACED[net]):
            result.append(None)
        result.append(net)
        if net in SWITCHING or net in SPACED:
            result.append(None)
    while result and result[-1] is None:
        result.pop()
    return result


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump_filter.gds"
    folder = os.path.dirname(out) or "."
    os.makedirs(folder, exist_ok=True)

    spacers = {row + prefix: Spacer(row + prefix) for row in "npf" for prefix in ("m_", "x_")}
    resistors, nlegs, nmisc, pmisc, plegs = rows(spacers)

    class Cap:
        def __init__(self, width, length=None):
            self.width = width
            self.length = width if length is None else length

        def key(self):
            return f"cmim_{self.width:g}x{self.length:g}".replace(".", "p")

        def pcell(self):
            return "cmim", {"w": f"{self.width:g}u", "l": f"{self.length:g}u"}

    # Ci plates are wider than tall, the area of a 65.8 um square, so the plates fit the width of the rows
    ci_width, ci_length = 70.0, 61.85
    caps = {"cp": 10.5, "cdum": 20.0}
    every = [i for r in (resistors, nlegs, nmisc, pmisc, plegs) for i in r if isinstance(i, (Mos, Resistor))]
    pcell_path = os.path.join(folder, "pump_filter_pcells.gds")
    shapes = make_pcells(every + [Cap(ci_width, ci_length)] + [Cap(s) for s in caps.values()], pcell_path)

    library = gdstk.Library("habsp", unit=1e-6, precision=1e-9)
    standard = gdstk.read_rawcells(STDCELL_GDS)
    for name in STD_WIDTH:
        library.add(standard[name])
    for cell in gdstk.read_rawcells(pcell_path).values():
        library.add(cell)
    top = gdstk.Cell("pump_filter")
    library.add(top)

    # rows bottom up; a flipped row has its gates on top, so each channel joins the nets of the rows beside it
    plan = [("resistors", resistors, False), ("legs_n", nlegs, False), ("switches_n", nmisc, True),
            ("logic", None, False), ("switches_p", pmisc, False), ("legs_p", plegs, True)]

    def build():
        result = []
        for name, items, flipped in plan:
            row = Row("row_" + name, shapes)
            if items is not None:
                row.devices(items)
            result.append((row, flipped))
        return result

    # The aux pump repeats the main pump's switches, followers and gates at one offset in x, a whole number of trunk
    # pitches and cell sites, so that its steering and driver nets are drawn as translated copies of the main pump's.
    marks = {}
    for row, _ in build():
        marks.update(row.marks)
    natural = {row: marks[row + "x_"] - marks[row + "m_"] for row in "npf"}
    step = 8 * PITCH
    pump_offset = round(-(-max(natural.values()) // step) * step, 3)
    for row in "npf":
        spacers[row + "x_"].width = pump_offset - natural[row]
    built = build()
    device_x = {}
    for row, _ in built:
        for net, x, _, _ in row.terminals:
            device_x.setdefault(net, []).append(x)

    cell_list, pinned = std_cells()

    def wanted(entry, depth=0):
        name, pins, _ = entry
        output = pins.get("Y", pins.get("Q"))
        if output in device_x:
            return sum(device_x[output]) / len(device_x[output])
        # a gate that drives only other gates goes beside the gates it drives
        if depth < 4:
            readers = [other for other in cell_list if other is not entry and output in
                       [net for pin, net in other[1].items() if pin not in ("Y", "Q")]]
            spots = [wanted(other, depth + 1) for other in readers]
            spots = [x for x in spots if x is not None]
            if spots:
                return sum(spots) / len(spots)
        for net in pins.values():
            if net in device_x:
                return sum(device_x[net]) / len(device_x[net])
        return None if depth else 0.0

    logic = built[3][0]
    # The steering gates, the SHARE-clocked flops and the switch drivers toggle every cycle, so they sit in a substrate
    # ring of their own at the right of the row, which leaves them room to grow towards the end of the row.
    static = {"M0B", "M1B", "M2B", "M3B"}
    logic.standard([([c for c in cell_list if c[1].get("Y") in static], False),
                    ([c for c in cell_list if c[1].get("Y") not in static], True)], wanted, pinned, pump_offset)
    for row, _ in built:
        library.add(row.cell)

    def reach(row, flipped):
        """Lowest and highest pad of the row's bottom and top sides, as placed"""
        bottom = [y for _, _, y, side in row.terminals if side == "bottom"]
        top_side = [y for _, _, y, side in row.terminals if side == "top"]
        if flipped:
            return -max(top_side), -min(bottom) if bottom else 0.0
        return (min(bottom) if bottom else 0.0), max(top_side)

    def placed_terminals(row, y0, flipped):
        result = []
        for net, x, y, side in row.terminals:
            if flipped:
                result.append((net, x, snap(y0 - y), "top" if side == "bottom" else "bottom"))
            else:
                result.append((net, x, snap(y0 + y), side))
        return result

    tracks = {}         # net -> [[y, [x...]], ...]

    def channel(bottom, lower, upper, excluded):
        """Track order of one channel and its M2 stubs; a net on both sides shares a track unless excluded"""
        shared = (set(lower) & set(upper)) - excluded
        order = []
        placed = []

        def span(net, side):
            xs = [x for x, _ in (lower[net] if side < 2 else []) + (upper[net] if side > 0 else [])]
            return min(xs), max(xs)

        # An aux steering net shares its main twin's track, which gives it the same neighbours. The two must keep
        # well apart, since a track also reaches to its trunk.
        for side, group in enumerate((set(lower) - shared, shared, set(upper) - shared)):
            copies = {net for net in group if net[2:] in STEERING and net.startswith("x_") and twin(net) in group
                      and span(twin(net), side)[1] + 2.0 < span(net, side)[0]}
            part = with_isolation(group - copies)
            positions = {net: len(order) + k for k, net in enumerate(part) if net is not None}
            positions.update({net: positions[twin(net)] for net in copies})
            placed.append((side, positions))
            order += part + [None]
        order.pop()
        stubs = []
        for side, positions in placed:
            for net, position in positions.items():
                track_y = bottom + MARGIN + position * PITCH
                members = (lower[net] if side < 2 else []) + (upper[net] if side > 0 else [])
                for x, y in members:
                    y0_, y1_ = sorted((y, track_y))
                    stubs.append((net, x, y0_ - 0.15, y1_ + 0.15, track_y))
        clashes = [(a_, b_) for k, a_ in enumerate(stubs) for b_ in stubs[k + 1:]
                   if (a_[0] != b_[0] or abs(a_[1] - b_[1]) > 0.001) and abs(a_[1] - b_[1]) < PITCH - 0.005
                   and a_[2] < b_[3] + 0.21 and b_[2] < a_[3] + 0.21]
        return order, stubs, clashes

    def settle(bottom, lower, upper):
        """Nets whose shared track would make stubs clash get one track on each side"""
        excluded = set()
        while True:
            order, stubs, clashes = channel(bottom, lower, upper, excluded)
            if not clashes:
                return excluded, max(2 * MARGIN + (len(order) - 1) * PITCH, 3.0)
            blamed = {net for pair in clashes for net in (pair[0][0], pair[1][0])} & (set(lower) & set(upper))
            if not blamed - excluded:
                for pair in clashes[:10]:
                    print("stub clash:", *pair)
                raise SystemExit(f"pump_filter: {len(clashes)} M2 stub clashes")
            excluded |= blamed | {twin(net) for net in blamed if twin(net)}

    def lay(bottom, lower, upper, excluded):
        _, stubs, _ = channel(bottom, lower, upper, excluded)
        by_track = {}
        for net, x, y0_, y1_, track_y in stubs:
            box(top, METAL2, x - 0.1, y0_, x + 0.1, y1_)
            square(top, VIA2, x, track_y, VIA)
            by_track.setdefault((net, track_y), []).append(x)
        for (net, track_y), xs in by_track.items():
            tracks.setdefault(net, []).append([track_y, xs])

    def side_nets(found, side):
        nets = {}
        for net, x, y, side_ in found:
            if side_ == side:
                nets.setdefault(net, []).append((x, y))
        return nets

    y0 = 0.0
    level = None
    previous = None
    for index, (row, flipped) in enumerate(built):
        low, high = reach(row, flipped)
        if index > 0:
            # sized with the upper row far above, which moves no clash, then laid at the row's own place
            far = side_nets(placed_terminals(row, level + 1000.0, flipped), "bottom")
            excluded, height = settle(level, previous, far)
            y0 = level + height - low
            lay(level, previous, side_nets(placed_terminals(row, y0, flipped), "bottom"), excluded)
        top.add(gdstk.Reference(row.cell, (0, snap(y0)), x_reflection=flipped))
        found = placed_terminals(row, y0, flipped)
        previous = side_nets(found, "top")
        level = y0 + high
    excluded, _ = settle(level, previous, {})
    lay(level, previous, {}, excluded)
    width = max(row.width for row, _ in built)

    # trunks on M4; a switching net keeps `spacing` slots to the next switching trunk empty
    taken = set()

    def free_slot(x, direction=0, spacing=0, pair=0):
        if direction > 0:
            k = int(-(-x // PITCH))
            candidates = (k + step for step in range(4000))
        elif direction < 0:
            k = int(x // PITCH)
            candidates = (k - step for step in range(4000))
        else:
            k = int(round(x / PITCH))
            candidates = (k + sign * step for step in range(4000) for sign in (1, -1))
        def fits(slot):
            needed = {slot - 1, slot, slot + 1} if spacing else {slot}
            near = set(range(slot - max(spacing, 1), slot + max(spacing, 1) + 1))
            return slot > 1 and not needed & taken and not near & guarded

        for candidate in candidates:
            chosen = [candidate, candidate + pair] if pair else [candidate]
            if all(fits(slot) for slot in chosen):
                taken.update(chosen)
                if spacing:
                    guarded.update(chosen)
                return round(candidate * PITCH, 3)
        raise RuntimeError("no free trunk slot")

    guarded = set()
    # Ci halves as a cross-quad, the small plates in a band between the lower and upper pairs
    plate = ci_width + 1.2
    plate_height = ci_length + 1.2
    left = 0.0
    column_b = left + plate + PLATE_GAP
    bottom = -3.0
    band_y = bottom + plate_height + PLATE_GAP
    upper_y = band_y + caps["cdum"] + 1.2 + PLATE_GAP
    # the first plate of each half fixes its trunk: CIA at the left of the middle gap, CIB at the right
    ci_plates = [("CIA", left, bottom), ("CIB", column_b, bottom), ("CIB", left, upper_y), ("CIA", column_b, upper_y)]
    for net, x0, y0 in ci_plates:
        top.add(gdstk.Reference(Cap(ci_width, ci_length).key(), (snap(x0 + 0.6), snap(y0 + 0.6))))

    # reservoir, Cp_a, Cp_b, reservoir, mirrored about the middle and over the filter switches
    outer_gap = PLATE_GAP + 2.0
    small = [("m_dum", caps["cdum"], +1), ("VCTRL", caps["cp"], -1), ("cpb", caps["cp"], +1),
             ("x_dum", caps["cdum"], -1)]
    band_width = sum(size + 1.2 for _, size, _ in small) + 2 * outer_gap + PLATE_GAP
    x = left + (2 * plate + PLATE_GAP - band_width) / 2
    small_plates = []
    for k, (net, size, side) in enumerate(small):
        top.add(gdstk.Reference(Cap(size).key(), (snap(x + 0.6), snap(band_y + 0.6))))
        small_plates.append((net, x, band_y, size, side))
        x += size + 1.2 + (PLATE_GAP if k == 1 else outer_gap)

    # each top plate drops through an island of Metal5 beside its own bottom plate
    cap_pads = []
    island_x = {}

    def island(net, edge, y, direction, plate_tm1_edge):
        if net not in island_x:
            island_x[net] = free_slot(edge + direction * 1.2, direction)
        via4_x = island_x[net]
        tv_x = via4_x - direction * 0.6
        box(top, METAL5, min(tv_x, via4_x) - 0.31, y - 0.4, max(tv_x, via4_x) + 0.31, y + 0.4)
        square(top, TOPVIA1, tv_x, y, 0.42)
        square(top, VIA4, via4_x, y, VIA)
        box(top, TOPMETAL1, plate_tm1_edge, y - 1.0, tv_x + direction * 0.63, y + 1.0)
        cap_pads.append((net, via4_x, y))

    # islands of the two halves sit 16 um apart in y, so a top plate's Metal5 and TopMetal1 never meet the other half's
    for net, x0, y0 in ci_plates:
        offset = 8.0 if net == "CIA" else -8.0
        centre_y = y0 + plate_height / 2 + offset
        if x0 == left:
            island(net, x0 + plate, centre_y, +1, x0 + 0.6 + ci_width - 0.205 - 0.5)
        else:
            island(net, x0, centre_y, -1, x0 + 0.6 + 0.205 + 0.5)
    for net, x0, y0, size, side in small_plates:
        if side > 0:
            island(net, x0 + size + 1.2, y0 + (size + 1.2) / 2, +1, x0 + 0.6 + size - 0.205 - 0.5)
        else:
            island(net, x0, y0 + (size + 1.2) / 2, -1, x0 + 0.6 + 0.205 + 0.5)

    # bottom plates all on VSS: a bar along each gap of the band ties the band to both Ci pairs
    for gap_bottom in (band_y - PLATE_GAP, upper_y - PLATE_GAP):
        box(top, METAL5, left + 20, gap_bottom - 0.1, column_b + 47, gap_bottom + PLATE_GAP + 0.1)

    # The first reservoir's bottom plate lies over the aux pump's gates and tracks, so a Metal5 sheet on VSS is placed
    # over the main pump's at the pump offset to give both the same load to VSS.
    reservoir_x = small_plates[0][1]
    box(top, METAL5, reservoir_x - pump_offset, band_y - PLATE_GAP - 0.1,
        reservoir_x - pump_offset + caps["cdum"] + 1.2, band_y + caps["cdum"] + 1.2)

    # substrate guard ring around the pumps and the rest of the rows
    ring_left, ring_bottom = -2.0, -2.0
    ring_right = width + 1.4
    ring_top = max(e[0] for entries in tracks.values() for e in entries) + 1.2
    guard_ring(top, ring_left, ring_bottom, ring_right, ring_top)
    ring_y = ring_bottom + 0.3

    # trunks: one M4 column for every net on more than one track or on a plate
    trunks = {}
    twin_trunks = {}
    for net in sorted(set(tracks) | {p[0] for p in cap_pads}):
        entries = tracks.get(net, [])
        pads = [p for p in cap_pads if p[0] == net]
        if len(entries) + len(pads) < 2:
            continue
        if pads:
            x = pads[0][1]
        elif net in twin_trunks:
            x = twin_trunks.pop(net)
        else:
            xs = sorted(x for _, found in entries for x in found)
            # VSS comes up under a Ci plate, where it also ties the bottom plates, left of both pumps' gates so that
            # it passes over neither pump's tracks
            # The sink pair's trunks keep three empty slots between them, because the coupling within a cross-coupled
            # pair moves the PFD and pump offset, and with one slot between them it read -11.7 ps at tt.
            spacing = 3 if net[2:] in ("dnon", "dnoff") else 2 if net in SWITCHING else 0
            pair = 0
            if net[2:] in STEERING and net.startswith("m_") and len(tracks.get(twin(net), [])) == len(entries):
                pair = round(pump_offset / PITCH)
            # the sink pair looks leftwards only, which puts dnon's trunk left of dnoff's, as on the drawing before
            direction = -1 if net[2:] in ("dnon", "dnoff") else 0
            x = free_slot(8.0 if net == "VSS" else xs[len(xs) // 2], direction, spacing, pair)
            if pair:
                twin_trunks[twin(net)] = round(x + pump_offset, 3)
        ys = [e[0] for e in entries] + [p[2] for p in pads]
        if net == "VSS":
            ys += [bottom + 10.0, ring_y]
            for layer, size in ((VIA1, VIA), (METAL2, 0.4), (VIA2, VIA), (METAL3, 0.4), (VIA3, VIA)):
                square(top, layer, x, ring_y, size)
            for k in range(4):
                square(top, VIA4, x, bottom + 10.0 - k * 0.5, VIA)
        box(top, METAL4, x - 0.1, min(ys) - 0.15, x + 0.1, max(ys) + 0.15)
        for entry in entries:
            square(top, VIA3, x, entry[0], VIA)
            entry[1].append(x)
        trunks[net] = x

    drawn = {}
    for net, entries in tracks.items():
        for track_y, xs in entries:
            x0, x1 = min(xs) - 0.15, max(xs) + 0.15
            # the aux enable runs on past the main pump's stubs too, as the main enable passes over the aux pump's
            if net == "enx":
                x0 = min(x0, min(tracks["EN"][0][1]) - 0.15)
            if x1 - x0 < 0.8:
                x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
            for other, left, right in drawn.get(round(track_y, 3), []):
                if x0 < right + 0.21 and left < x1 + 0.21:
                    raise SystemExit(f"pump_filter: tracks of {net} and {other} meet at y = {track_y:.3f}")
            drawn.setdefault(round(track_y, 3), []).append((net, x0, x1))
            box(top, METAL3, x0, track_y - 0.1, x1, track_y + 0.1)

    # port labels on the trunk or the track
    for net in PORTS:
        if net in trunks:
            x = trunks[net]
            y0 = min(e[0] for e in tracks[net])
            box(top, (50, 2), x - 0.1, y0 - 0.1, x + 0.1, y0 + 0.1)
            top.add(gdstk.Label(net, (x, y0), layer=50, texttype=2))
        else:
            track_y, xs = tracks[net][0]
            box(top, (30, 2), min(xs) - 0.1, track_y - 0.1, min(xs) + 0.1, track_y + 0.1)
            top.add(gdstk.Label(net, (min(xs), track_y), layer=30, texttype=2))

    library.write_gds(out)
    (xmin, ymin), (xmax, ymax) = top.bounding_box()
    print(f"pump_filter: {xmax - xmin:.1f} x {ymax - ymin:.1f} um = {(xmax - xmin) * (ymax - ymin):.0f} um2,"
          f" rows up to {width:.1f} um wide, {len(trunks)} trunks")


if __name__ == "__main__":
    main()
