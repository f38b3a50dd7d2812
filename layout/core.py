"""Layout of the core cells csa and shaper on IHP SG13G2, from the kit's devices."""

import hashlib
import math
import os
import sys
from pathlib import Path

import gdstk

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
os.environ.setdefault("KLAYOUT_PATH", str(KIT / "libs.tech/klayout"))
sys.path += [os.environ["KLAYOUT_PATH"] + folder for folder in ("/python", "/python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402, F401  (registers SG13_dev)

OUT = Path("build/layout")

# sizes in um, as in circuits/csa.sp and circuits/shaper.sp
CSA = {
    "input_emitters": 10,
    "load": ("pmosHV", 400, 1, 20),        # w, l, fingers
    "diode": ("pmosHV", 50, 1, 5),
    "bypass": ("nmosHV", 4, 0.45, 1),
    "inverter_p": ("pmosHV", 0.5, 2, 1),
    "inverter_n": ("nmosHV", 1, 0.45, 1),
    "settle": ("pmosHV", 4, 0.45, 1),
    "cf_unit": 8.165,                      # Cf = 5 units, Ccal = 1 unit
    "cf_pitch": 12,                        # room for the via between Ccal and the Cf unit below it
    "rf": 74.1,                            # rhigh, 1 um wide, 2 segments
    "filter_r": 2 * 349,                   # rhigh, 0.5 um wide, drawn in filter_segments
    "filter_w": 0.5,
    "filter_segments": 20,
    "filter_c": ("pmosHV", 750, 1, 30),    # one row of the MOS capacitor; the extraction holds a device a
    "filter_c_rows": 2,                    # finger, so 25 um fingers keep the solver fast
    "supply_c": 4.8,                       # cmim, AVDD to IN
}

SHAPER = {
    "reference": ("nmosHV", 40, 1, 4),
    "tail1": ("nmosHV", 240, 1, 24),
    "tail2": ("nmosHV", 320, 1, 32),
    "settle": ("pmosHV", 10, 0.45, 2),
    "stage1": "DABBAABBAD",                # npn13G2 units, a and b, common centroid with dummies
    "stage2": "DABBAD",
    "lowpass_r": 42.4,                     # rhigh, 2 segments
    "lowpass_c": ("nmosHV", 80, 16, 4),    # one row of the MOS capacitor, 10 pF in all; 20 um fingers between
    "lowpass_c_rows": 2,                   # substrate ties keep its active within 20 um of one (rule LU.b)
    "load1_r": 92.5,                       # rppd
    "pz_r": 74.1,                          # rhigh, 2 segments a side
    "pz_c": 8.165,                         # 5 units a side
    "rb": 100.4,                           # rppd, one a side
    "load2_r": 81.1,                       # rppd
    "load2_c": ("nmosHV", 17, 10, 2),      # MOS capacitor, 0.7 pF
}

# layers (number, datatype); labels use datatype 25
L = {"GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
     "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}

library = gdstk.Library("core")
devices = {}


# kit devices

def pcell(kind, **params):
    """One KLayout PCell of SG13_dev, generated into build/layout/devices and read back."""
    params = {key: f"{value:g}u" if isinstance(value, float) else value for key, value in params.items()}
    name = kind + "_" + hashlib.sha1(repr(sorted(params.items())).encode()).hexdigest()[:8]
    if name not in devices:
        path = OUT / "devices" / f"{name}.gds"
        if not path.exists():
            layout = db.Layout()
            layout.dbu = 0.001
            made = layout.create_cell(kind, "SG13_dev", params)
            top = layout.create_cell(name)
            top.insert(db.CellInstArray(made.cell_index(), db.Trans()))
            top.flatten(True)
            path.parent.mkdir(parents=True, exist_ok=True)
            layout.write(str(path), db.SaveLayoutOptions())
        cell = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name)
        library.add(cell)
        devices[name] = cell
    return devices[name]


def kit_npn():
    """npn13G2 with one emitter, as the kit's sg13g2_pr.gds has it."""
    if "npn13G2" not in devices:
        kit = gdstk.read_gds(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
        cell = next(cell for cell in kit.cells if cell.name == "npn13G2")
        library.add(cell, *cell.dependencies(True))
        devices["npn13G2"] = cell
    return devices["npn13G2"]


def via(bottom, top, rows=2, columns=2):
    return pcell("via_stack", b_layer=bottom, t_layer=top, vn_rows=rows, vn_columns=columns)


def boxes(cell, layer):
    """Bounding boxes of a device's shapes on one layer, sorted left to right."""
    found = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == L[layer]]
    return sorted(found, key=lambda box: (box[0][0], box[0][1]))


# drawing

def grid(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = library.new_cell(name)

    def put(self, device, x, y, turn=0):
        self.cell.add(gdstk.Reference(device, (grid(x), grid(y)), rotation=math.radians(turn)))

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = map(grid, (x0, y0, x1, y1))
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), *L[layer]))

    def wire(self, layer, width, *points):
        """A Manhattan wire through points, its ends extended by half its width."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            half = width / 2
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def via(self, bottom, top, x, y, rows=2, columns=2):
        self.put(via(bottom, top, rows, columns), x, y)

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=L[layer][0], texttype=25))


class Mos:
    """A HV MOS PCell at (x, y) with its gates strapped in poly above its channel."""

    def __init__(self, drawing, kind, width, length, fingers, x, y):
        self.cell = pcell(kind, w=float(width), l=float(length), ng=fingers)
        self.drawing, self.x, self.y = drawing, x, y
        drawing.put(self.cell, x, y)
        self.stripes = [x + (box[0][0] + box[1][0]) / 2 for box in boxes(self.cell, "Metal1")]
        gates = boxes(self.cell, "GatPoly")
        self.height = width / fingers
        self.left, self.right = x + gates[0][0][0], x + gates[-1][1][0]
        self.top = y + self.height + 0.18
        drawing.box("GatPoly", self.left, self.top, self.right, self.top + 0.5)
        self.gate = ((self.left + self.right) / 2, self.top + 0.25)
        drawing.via("GatPoly", "Metal1", *self.gate, 1, 2)

    def sources(self, bus_y):
        """Even stripes down to a Metal1 bus at bus_y."""
        for x in self.stripes[::2]:
            self.drawing.wire("Metal1", 0.16, (x, self.y), (x, bus_y))
        self.drawing.wire("Metal1", 0.5, (self.stripes[0], bus_y), (self.stripes[::2][-1], bus_y))

    def tied(self, bus_y):
        """Every stripe down to a Metal1 bus at bus_y, for a MOS capacitor."""
        for x in self.stripes:
            self.drawing.wire("Metal1", 0.16, (x, self.y), (x, bus_y))
        self.drawing.wire("Metal1", 0.5, (self.stripes[0], bus_y), (self.stripes[-1], bus_y))

    def drains(self, bar_y, rows=2):
        """Odd stripes up to a Metal2 bar at bar_y, inside the channel's height."""
        for x in self.stripes[1::2]:
            self.drawing.via("Metal1", "Metal2", x, bar_y, rows)
        self.drawing.wire("Metal2", 0.5, (self.stripes[1], bar_y), (self.stripes[1::2][-1], bar_y))


def capacitors(drawing, size, pitch, x, y, plan, tops, bottoms):
    """An array of equal cmim units from (x, y): plan is rows of letters from the top, tops and bottoms give each
    letter's plate nets. Neighbours with a plate on the same net are strapped, TopMetal1 over and Metal5 under.
    Where a unit's two plates are on different nets, its straps run a quarter unit either side of its middle, so
    that they do not overlap."""
    unit, rows = pcell("cmim", w=float(size), l=float(size)), plan[::-1]
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            drawing.put(unit, x + column * pitch, y + row * pitch)
            middle = (x + column * pitch + size / 2, y + row * pitch + size / 2)
            shift = 0 if tops[letter] == bottoms[letter] else size / 4
            neighbours = [(letters[column + 1], (pitch, 0), (0, shift))] if column + 1 < len(letters) else []
            neighbours += [(rows[row + 1][column], (0, pitch), (shift, 0))] if row + 1 < len(rows) else []
            for other, (dx, dy), (sx, sy) in neighbours:
                for nets, layer, width, side in ((tops, "TopMetal1", 1.64, 1), (bottoms, "Metal5", 1, -1)):
                    if nets[letter] == nets[other]:
                        start = (middle[0] + side * sx, middle[1] + side * sy)
                        drawing.wire(layer, width, start, (start[0] + dx, start[1] + dy))


def resistors(drawing, kind, width, length, count, x, y, pitch):
    """count straight resistors side by side from (x, y): [(bottom contact, top contact)] for each."""
    cell = pcell(kind, w=float(width), l=float(length))
    (bottom, top) = [((a[0] + b[0]) / 2, (a[1] + b[1]) / 2) for a, b in boxes(cell, "Metal1")[:2]]
    ends = []
    for n in range(count):
        drawing.put(cell, x + n * pitch, y)
        ends.append(((x + n * pitch + bottom[0], y + bottom[1]), (x + n * pitch + top[0], y + top[1])))
    return ends


def in_series(drawing, ends):
    """Join resistors end to end, alternating at the bottom and the top."""
    for n, (one, other) in enumerate(zip(ends, ends[1:])):
        side = n % 2 == 0
        drawing.wire("Metal1", 0.26, one[side], other[side])


def tap(drawing, kind, x, y, width, length):
    """ntap1 or ptap1 from (x, y); returns the middle of its Metal1."""
    drawing.put(pcell(kind, w=float(width), l=float(length)), x, y)
    return x + width / 2, y + length / 2


def csa():
    d = Drawing("csa")
    u, pitch = CSA["cf_unit"], CSA["cf_pitch"]
    # Cf and Ccal, one array with a ring of dummies
    # the dummy above Ccal has both plates on IN, so that Ccal's top plate sees only IN around it
    capacitors(d, u, pitch, 0, 0, ["DDIDD", "DFCFD", "DFFFD", "DDDDD"],
               {"D": "VSS", "I": "IN", "F": "IN", "C": "CAL"}, {"D": "VSS", "I": "IN", "F": "OUT", "C": "IN"})
    gap = (pitch - u) / 2
    # Cf's top plates meet Ccal's bottom plate in one via below Ccal, and IN leaves it upwards in Metal4
    in_column = 2 * pitch + u / 2
    in_plates = (in_column, 2 * pitch - 2.4)
    d.wire("TopMetal1", 1.64, (in_column, pitch + u / 2), in_plates)
    d.wire("Metal5", 0.62, in_plates, (in_column, 2 * pitch))
    d.via("Metal4", "TopMetal1", *in_plates)
    # the IN dummy's top plate
    in_dummy = (in_column, 3 * pitch + u + 1.5)
    d.wire("TopMetal1", 1.64, (in_column, 3 * pitch + u / 2), in_dummy)
    d.via("Metal4", "TopMetal1", *in_dummy)
    out_plates = (3 * pitch + u / 2, 2 * pitch + u - 0.5)
    d.via("Metal4", "Metal5", *out_plates)
    cal_plate = (in_column, 2 * pitch + u / 2)
    dummies = (u + gap, 3 * pitch + u / 2)
    d.via("Metal5", "TopMetal1", *dummies)
    d.via("Metal1", "Metal5", u / 2, 2 * pitch - gap)
    d.wire("Metal1", 1, (u / 2, 2 * pitch - gap), (-3.5, 2 * pitch - gap))

    # input transistor above the array, base towards it
    npn = pcell("npn13G2", Nx=CSA["input_emitters"])
    nx, ny = in_column - (CSA["input_emitters"] - 1) * 1.85 / 2, 4 * pitch + 5
    d.put(npn, nx, ny)
    base, collector = (in_column, ny - 2.0), (nx + 16, ny + 2.2)          # on the base and collector strips
    d.via("Metal1", "Metal4", *base)
    d.wire("Metal1", 0.7, base, (base[0], ny - 1.1))
    d.wire("Metal4", 0.6, in_plates, base)
    d.via("Metal1", "Metal4", *collector)
    d.wire("Metal1", 0.7, collector, (collector[0], ny + 1.3))
    d.wire("Metal4", 0.6, out_plates, (out_plates[0], collector[1]), collector)
    emitter = (nx - 6, ny)
    d.wire("Metal2", 1.5, (nx, ny), emitter)
    d.via("Metal1", "Metal2", *emitter, 3, 3)

    # substrate ties on the left, VSS
    vss = tap(d, "ptap1", -4, -2, 1, 58)
    d.wire("Metal1", 1, emitter, (vss[0], emitter[1]))
    d.wire("Metal2", 2, (vss[0], -2), (vss[0], 56))
    for y in (0, 28, 54):
        d.via("Metal1", "Metal2", vss[0], y, 4, 2)

    # feedback resistor, two segments side by side
    rf = resistors(d, "rhigh", 1, CSA["rf"], 2, 57, ny + 3 - CSA["rf"], 2.5)
    d.wire("Metal1", 0.26, rf[0][0], rf[1][0])
    rf_out, rf_in = rf[0][1], rf[1][1]
    in_wire = base[1] - 2.5
    d.via("Metal2", "Metal4", base[0], in_wire)
    d.via("Metal1", "Metal2", *rf_in, 1, 2)
    d.wire("Metal2", 0.5, (base[0], in_wire), (rf_in[0] + 1.5, in_wire), (rf_in[0] + 1.5, rf_in[1]), rf_in)
    d.via("Metal1", "Metal2", *rf_out, 1, 2)
    out_wire = ny + 5
    d.wire("Metal2", 0.5, collector, (collector[0], out_wire), (rf_out[0], out_wire), rf_out)

    # load, its reference diode and the settle inverter's PMOS in one n-well on AVDD
    top = ny + 11
    load = Mos(d, *CSA["load"], 2, top)
    diode = Mos(d, *CSA["diode"], 34, top)
    inverter_p = Mos(d, *CSA["inverter_p"], 44, top)
    d.box("NWell", -1.5, top - 2, 50, top + 21.5)
    d.box("ThickGateOx", -1.5, top - 2, 50, top + 21.5)
    for x in (-0.3, 31.5, 48.3):
        tap(d, "ntap1", x, top, 1, load.height)
        d.wire("Metal1", 0.5, (x + 0.5, top + 1), (x + 0.5, top - 1.1))
    for one in (load, diode, inverter_p):
        one.sources(top - 1.1)
    d.wire("Metal1", 0.5, (-0.3, top - 1.1), (49.3, top - 1.1))
    load.drains(top + 10, 4)
    d.wire("Metal2", 0.5, (load.stripes[-2], top + 10), (load.stripes[-2], out_wire), (collector[0], out_wire))
    diode.drains(top + 5, 4)
    d.wire("Metal1", 0.2, diode.gate, (diode.stripes[3], diode.gate[1]), (diode.stripes[3], diode.top - 0.3))
    inverter_p.drains(top + 0.25, 1)

    # settle switch across Rf, in its own n-well on OUT
    settle_x = 43.5
    settle = Mos(d, *CSA["settle"], settle_x, ny - 2)
    d.box("NWell", settle_x - 1.5, ny - 4, settle_x + 5.5, settle.top + 1)
    d.box("ThickGateOx", settle_x - 1.5, ny - 4, settle_x + 5.5, settle.top + 1)
    tap(d, "ntap1", settle_x + 3.5, ny - 2, 1, settle.height)
    settle.sources(ny - 3)
    d.via("Metal1", "Metal2", settle.stripes[0], ny - 3)
    d.wire("Metal2", 0.5, (settle.stripes[0], ny - 3), (settle.stripes[0], in_wire))
    settle.drains(ny, 2)
    d.via("Metal1", "Metal2", settle_x + 4, ny, 2, 1)
    d.wire("Metal2", 0.5, (settle.stripes[1], ny), (settle_x + 4, ny))
    d.wire("Metal2", 0.5, (settle.stripes[1], ny), (settle.stripes[1], out_wire))

    # filter bypass and the inverter's NMOS, with their substrate tie
    bypass = Mos(d, *CSA["bypass"], 53, top + 3)
    inverter_n = Mos(d, *CSA["inverter_n"], 57, top)
    bypass.sources(top + 1.9)
    bypass.drains(top + 5)
    inverter_n.sources(top - 1.1)
    inverter_n.drains(top + 0.5, 1)
    tap(d, "ptap1", 56, top - 2.7, 3, 1)
    d.wire("Metal1", 0.5, (59.5, top - 2.2), (57.5, top - 2.2), (57.5, top - 1.1))

    # filter resistor and MOS capacitor in one n-well on AVDD, so that their bodies return to AVDD
    segments = CSA["filter_segments"]
    filter_r = resistors(d, "rhigh", CSA["filter_w"], CSA["filter_r"] / segments, segments, 66, ny + 3, 2.5)
    in_series(d, filter_r)
    gate_x = filter_r[-1][0][0]
    kind, width, length, fingers = CSA["filter_c"]
    cap = pcell(kind, w=float(width), l=float(length), ng=fingers)
    height, row_pitch = width / fingers, width / fingers + 3.4
    stripes = [(box[0][0] + box[1][0]) / 2 for box in boxes(cap, "Metal1")]
    gates = boxes(cap, "GatPoly")
    left, right = 68 + gates[0][0][0], 68 + gates[-1][1][0]
    avdd_x = 65.5
    for row in range(CSA["filter_c_rows"]):
        y = -12 + row * row_pitch
        d.put(cap, 68, y)
        strap = y + height + 0.43
        d.box("GatPoly", left, strap - 0.25, right, strap + 0.25)
        for x in range(int(left) + 1, int(right), 4):
            d.via("GatPoly", "Metal1", x + 0.5, strap, 1, 2)
        d.wire("Metal1", 0.26, (left + 0.3, strap), (right - 0.3, strap))
        d.via("Metal1", "Metal2", right - 0.3, strap, 1, 2)
        d.wire("Metal2", 0.5, (right - 0.3, strap), (gate_x, strap))
        d.via("Metal2", "Metal3", gate_x, strap)
        # well tie along the row, which also takes its sources and drains
        tie = tap(d, "ntap1", 67.6, y - 2, right - 67.2, 1)
        for x in stripes:
            d.wire("Metal1", 0.16, (68 + x, y), (68 + x, tie[1]))
        d.wire("Metal1", 0.5, (avdd_x, tie[1]), tie)
    # a tie above the last row too, since 25 um fingers reach 20 um from the tie below them
    top_tie = tap(d, "ntap1", 67.6, -12 + (CSA["filter_c_rows"] - 1) * row_pitch + height + 1.4, right - 67.2, 1)
    d.wire("Metal1", 0.5, (avdd_x, top_tie[1]), top_tie)
    d.wire("Metal1", 0.5, (avdd_x, -14.5), (avdd_x, top_tie[1]))
    d.box("NWell", avdd_x - 1.2, -15.2, gate_x + 1.6, ny + 3 + CSA["filter_r"] / segments + 1.6)

    # supply compensation beside the Cf array: top plate on IN, bottom plate on AVDD
    supply_c = CSA["supply_c"]
    supply_x, supply_y = 4 * pitch + 2.5, 3 * pitch + u + 1.6
    d.put(pcell("cmim", w=float(supply_c), l=float(supply_c)), supply_x, supply_y)
    supply_in = (58.3, in_wire)
    d.via("Metal2", "TopMetal1", *supply_in)
    d.wire("TopMetal1", 1.64, (supply_x + supply_c / 2, supply_y + supply_c / 2), (supply_in[0], supply_y + supply_c / 2),
           supply_in)
    supply_avdd = (supply_x + 0.3, supply_y + 0.3)

    # wiring between the groups: Metal2 across, Metal3 up and down
    ibias, gate, settle_n, settle_net, vss_wire = top + 5, top + 1.9, top + 3, top + 0.3, top + 25
    d.wire("Metal2", 0.5, (diode.stripes[-1], ibias), (filter_r[0][0][0], ibias))
    d.via("Metal2", "Metal3", filter_r[0][0][0], ibias)
    d.via("Metal1", "Metal3", *filter_r[0][0])
    d.wire("Metal3", 0.5, (filter_r[0][0][0], ibias), filter_r[0][0])
    d.via("Metal1", "Metal2", bypass.stripes[0], gate)
    d.wire("Metal2", 0.5, (bypass.stripes[0], gate), (gate_x, gate))
    d.wire("Metal1", 0.5, load.gate, (load.gate[0], top + 22.5))
    d.via("Metal1", "Metal2", load.gate[0], top + 22.5)
    d.wire("Metal2", 0.5, (load.gate[0], top + 22.5), (gate_x, top + 22.5))
    for y in (gate, top + 22.5):
        d.via("Metal2", "Metal3", gate_x, y)
    d.via("Metal1", "Metal3", *filter_r[-1][0])
    d.wire("Metal3", 0.5, (gate_x, top + 22.5), (gate_x, -12 + height + 0.43))
    for one in (inverter_p, inverter_n):
        d.wire("Metal1", 0.5, one.gate, (one.gate[0], settle_n))
        d.via("Metal1", "Metal2", one.gate[0], settle_n)
    d.wire("Metal2", 0.5, (settle.gate[0], settle_n), (inverter_n.gate[0], settle_n))
    d.wire("Metal1", 0.5, settle.gate, (settle.gate[0], out_wire + 1.5))
    d.via("Metal1", "Metal3", settle.gate[0], out_wire + 1.5)
    d.via("Metal2", "Metal3", settle.gate[0], settle_n)
    d.wire("Metal3", 0.5, (settle.gate[0], out_wire + 1.5), (settle.gate[0], settle_n))
    d.wire("Metal2", 0.5, (inverter_p.stripes[1], settle_net), (inverter_n.stripes[1], settle_net))
    d.wire("Metal1", 0.5, bypass.gate, (bypass.gate[0], bypass.top + 1.2))
    d.via("Metal1", "Metal3", bypass.gate[0], bypass.top + 1.2)
    d.via("Metal2", "Metal3", bypass.gate[0], settle_net)
    d.wire("Metal3", 0.5, (bypass.gate[0], bypass.top + 1.2), (bypass.gate[0], settle_net))
    avdd = 48.8
    d.via("Metal1", "Metal3", avdd, top - 1.1)
    d.wire("Metal3", 0.5, (avdd, top - 1.1), (avdd, 0))
    d.via("Metal2", "Metal3", avdd, 0)
    d.wire("Metal2", 0.5, (avdd, 0), (avdd_x, 0))
    d.via("Metal1", "Metal2", avdd_x, 0)
    d.wire("Metal3", 0.5, (avdd, supply_avdd[1]), supply_avdd)
    d.via("Metal3", "Metal5", *supply_avdd)
    d.wire("Metal2", 2, (vss[0], 56), (vss[0], vss_wire), (59.5, vss_wire))
    d.via("Metal2", "Metal3", 59.5, vss_wire)
    d.via("Metal1", "Metal3", 59.5, top - 2.2)
    d.wire("Metal3", 0.5, (59.5, vss_wire), (59.5, top - 2.2))

    for text, layer, x, y in (("IN", "Metal4", *base), ("OUT", "Metal2", collector[0], out_wire),
                              ("CAL", "TopMetal1", *cal_plate), ("IBIAS", "Metal2", diode.stripes[-1], ibias),
                              ("SETTLE_N", "Metal2", settle.gate[0], settle_n), ("AVDD", "Metal1", avdd, top - 1.1),
                              ("VSS", "Metal2", vss[0], 0)):
        d.label(text, layer, x, y)
    return d


def npn_row(drawing, plan, x, y, collectors, bases):
    """Kit npn13G2 units side by side, centred on x, with one emitter bar: plan is a letter a unit ('D' a dummy, its
    collector and base tied to its emitter), collectors and bases give each letter's Metal2 line, drawn over the row."""
    unit, pitch = kit_npn(), 6.7
    left = x - (len(plan) - 1) * pitch / 2
    for n, letter in enumerate(plan):
        here = left + n * pitch
        drawing.put(unit, here, y)
        if letter == "D":
            drawing.wire("Metal1", 0.4, (here, y + 1.1), (here, y - 1.1))
            continue
        for strip, line in ((1.26, collectors[letter]), (-1.26, bases[letter])):
            drawing.wire("Metal1", 0.5, (here, y + strip), (here, line))
            drawing.via("Metal1", "Metal2", here, line)
    right = left + (len(plan) - 1) * pitch
    for line in (*collectors.values(), *bases.values()):
        drawing.wire("Metal2", 0.5, (left + pitch, line), (right - pitch, line))
    drawing.wire("Metal2", 1.5, (left, y), (right, y))


def shaper():
    d = Drawing("shaper")
    axis = 104

    # low-passed copy: its two resistors on the axis, IN end left, and its MOS capacitor to the right
    inputs = resistors(d, "rhigh", 1, SHAPER["lowpass_r"], 2, axis - 0.7, 62.4 - SHAPER["lowpass_r"], 2.5)
    d.wire("Metal1", 0.26, inputs[0][0], inputs[1][0])
    into = (inputs[0][1][0], inputs[0][1][1] + 1.5)
    d.wire("Metal1", 0.26, inputs[0][1], into)
    d.via("Metal1", "Metal2", *into)
    copy = (inputs[1][1][0], 70)
    d.wire("Metal1", 0.26, inputs[1][1], copy)
    d.via("Metal1", "Metal3", *copy)
    # the capacitor's rows, each on a substrate tie that takes its sources and drains, and one more tie above the
    # last row; the outer stripes go up to the next row's source bus (the tie's own Metal1 does not reach it, and
    # LVS wants the ties joined in metal) or to the middle of the tie above the last row, and the gates go up to
    # the copy in Metal2
    kind, width, length, fingers = SHAPER["lowpass_c"]
    row_pitch = width / fingers + 3.7                      # 0.72 um from a row's gate strap to the next tie
    rows = [Mos(d, kind, width, length, fingers, axis + 6, 20 + row * row_pitch)
            for row in range(SHAPER["lowpass_c_rows"])]
    for one in rows:
        one.tied(one.y - 1.1)
        tap(d, "ptap1", one.left, one.y - 2.3, one.right - one.left, 1)
        d.via("Metal1", "Metal2", *one.gate, 1, 2)
    last = rows[-1]
    tap(d, "ptap1", last.left, last.top + 1.22, last.right - last.left, 1)
    for one, above in zip(rows, [row.y - 1.1 for row in rows[1:]] + [last.top + 1.72]):
        for x in (one.stripes[0], one.stripes[-1]):
            d.wire("Metal1", 0.16, (x, one.y + one.height), (x, above))
    d.wire("Metal2", 0.5, rows[0].gate, (rows[0].gate[0], copy[1]), copy)

    # settle switch in its own n-well on IN
    ys = 90
    settle = Mos(d, *SHAPER["settle"], axis + 3.3, ys)
    tap(d, "ntap1", axis - 0.5, ys, 1, settle.height)
    d.box("NWell", axis - 2, ys - 2.5, axis + 7.3, settle.top + 1.2)
    d.box("ThickGateOx", axis - 2, ys - 2.5, axis + 7.3, settle.top + 1.2)
    settle.sources(ys - 1.1)
    settle.drains(ys + 2.5)
    d.wire("Metal1", 0.5, (settle.stripes[0], ys - 1.1), (copy[0], ys - 1.1))
    d.via("Metal1", "Metal3", copy[0], ys - 1.1)
    in_line = axis - 3
    d.wire("Metal2", 0.5, (in_line, ys + 2.5), (settle.stripes[1], ys + 2.5))
    d.via("Metal2", "Metal3", in_line, ys + 2.5)
    d.via("Metal1", "Metal2", axis, ys + 2.5)
    d.wire("Metal2", 0.5, (axis, ys + 2.5), (axis, into[1]), into)
    settle_n = settle.top + 2
    d.wire("Metal1", 0.5, settle.gate, (settle.gate[0], settle_n))
    d.via("Metal1", "Metal2", settle.gate[0], settle_n)
    d.wire("Metal2", 0.5, (axis - 1, settle_n), (settle.gate[0], settle_n))

    # stage 1 and stage 2 pairs, common centroid about the axis
    y1, y2 = 108, 124
    npn_row(d, SHAPER["stage1"], axis, y1, {"A": y1 + 3, "B": y1 + 4.2}, {"A": y1 - 3, "B": y1 - 4.2})
    npn_row(d, SHAPER["stage2"], axis, y2, {"A": y2 + 3, "B": y2 + 4.2}, {"A": y2 - 3, "B": y2 - 4.2})
    for (x, y), line in (((in_line, ys + 2.5), y1 - 3), (copy, y1 - 4.2)):
        d.via("Metal2", "Metal3", x, line)
        d.wire("Metal3", 0.5, (x, y), (x, line))

    # tails and the bias mirror, over one substrate tie
    yt = 150
    tail1 = Mos(d, *SHAPER["tail1"], axis - 44.4, yt)
    reference = Mos(d, *SHAPER["reference"], tail1.right + 3, yt)
    tail2 = Mos(d, *SHAPER["tail2"], reference.right + 3, yt)
    tap(d, "ptap1", tail1.left, yt - 2.3, tail2.right - tail1.left, 1)
    for one in (tail1, reference, tail2):
        one.sources(yt - 1.1)
    d.wire("Metal1", 0.3, tail1.gate, tail2.gate)
    reference.drains(yt + 5)
    diode = reference.stripes[1]
    d.wire("Metal1", 0.2, reference.gate, (diode, reference.gate[1]), (diode, reference.top - 0.3))
    for one, x, y in ((tail1, axis - 29, y1), (tail2, axis + 11, y2)):
        one.drains(yt + 5, 4)
        d.via("Metal2", "Metal3", x, yt + 5)
        d.via("Metal2", "Metal3", x, y)
        d.wire("Metal3", 0.5, (x, yt + 5), (x, y))
    ground = (axis + 37, yt - 1.8)
    d.via("Metal1", "Metal3", *ground)
    d.via("Metal1", "Metal3", ground[0], 18.9)
    d.wire("Metal3", 0.5, ground, (ground[0], 18.9))

    # the two sides, mirror images about the axis: loads, pole-zero network, Rb
    avdd, rb_y = 196, 190
    rb = pcell("rppd", w=1.0, l=float(SHAPER["rb"]))
    d.put(rb, axis - 1.5, rb_y, 90)
    d.put(rb, axis + 1.5, rb_y + 1, -90)
    d.wire("Metal1", 0.26, (axis - 1.22, rb_y + 0.5), (axis + 1.22, rb_y + 0.5))
    for sign, stage1, servo, out in ((-1, y1 + 3, y2 - 3, y2 + 3), (1, y1 + 4.2, y2 - 4.2, y2 + 4.2)):
        def at(x):
            return x if sign < 0 else 2 * axis - x

        def left(x, width):
            return x if sign < 0 else 2 * axis - x - width

        # Cc, five units in a column
        unit = SHAPER["pz_c"]
        capacitors(d, unit, 11, left(2, unit), 98, ["C"] * 5, {"C": "stage1"}, {"C": "servo"})
        d.wire("TopMetal1", 1.64, (at(6), stage1), (at(13.5), stage1))
        d.via("Metal2", "TopMetal1", at(13.5), stage1)
        d.via("Metal2", "Metal5", at(6), servo)
        # resistors: load 2, load 1 and Rpz, Rpz; trunks in Metal3 over them
        ends = [resistors(d, kind, 1, length, 1, left(x, 1), 92, 0)[0] for kind, length, x in
                (("rppd", SHAPER["load2_r"], 20), ("rppd", SHAPER["load1_r"], 22.5), ("rhigh", SHAPER["pz_r"], 25),
                 ("rhigh", SHAPER["pz_r"], 27.5))]
        d.wire("Metal1", 0.26, ends[1][0], ends[2][0])
        d.wire("Metal1", 0.26, ends[2][1], ends[3][1])
        for (bottom, _), line in ((ends[0], out), (ends[1], stage1), (ends[3], servo)):
            d.via("Metal1", "Metal3", *bottom)
            d.via("Metal2", "Metal3", bottom[0], line)
            d.wire("Metal3", 0.5, bottom, (bottom[0], line))
        for _, top in ends[:2]:
            d.via("Metal1", "Metal3", *top)
            d.via("Metal2", "Metal3", top[0], avdd)
            d.wire("Metal3", 0.5, top, (top[0], avdd))
        far = (at(axis - 1.5 - SHAPER["rb"] - 0.28), rb_y + 0.5)
        d.via("Metal1", "Metal2", *far, 2, 1)
        d.wire("Metal2", 0.5, far, (ends[3][0][0], far[1]))
        d.via("Metal2", "Metal3", ends[3][0][0], far[1])
        d.wire("Metal3", 0.5, (ends[3][0][0], servo), (ends[3][0][0], far[1]))
        # stage 2 load capacitor, tied down to the tail's substrate bus
        kind, width, length, fingers = SHAPER["load2_c"]
        load_c = Mos(d, kind, width, length, fingers, left(36, fingers * length + 1.06), 114)
        load_c.tied(112.9)
        tap(d, "ptap1", load_c.left, 111.7, load_c.right - load_c.left, 1)
        d.wire("Metal1", 0.5, load_c.gate, (load_c.gate[0], out))
        d.via("Metal1", "Metal2", load_c.gate[0], out)
        # its via sits between the side's Metal2 lines
        drop = (at(tail1.left + 0.5), 116)
        d.wire("Metal1", 0.5, (at(56), 112.9), (drop[0], 112.9), drop)
        for y in (drop[1], yt - 1.1):
            d.via("Metal1", "Metal3", drop[0], y)
        d.wire("Metal3", 0.5, drop, (drop[0], yt - 1.1))
        # lines from the pairs out to this side
        for line, end in ((stage1, 13.5), (servo, 6), (out, 20)):
            d.wire("Metal2", 0.5, (at(end), line), (axis, line))
    d.wire("Metal2", 1, (2, avdd), (2 * axis - 2, avdd))

    for text, layer, x, y in (("IN", "Metal2", axis, ys), ("SHP", "Metal2", axis, y2 + 4.2),
                              ("SHN", "Metal2", axis, y2 + 3), ("IBIAS", "Metal1", *reference.gate),
                              ("SETTLE_N", "Metal2", axis, settle_n), ("SERVO_A", "Metal2", axis, y2 - 3),
                              ("SERVO_B", "Metal2", axis, y2 - 4.2), ("SERVO_MID", "Metal1", axis, rb_y + 0.5),
                              ("AVDD", "Metal2", axis, avdd), ("VSS", "Metal1", *ground)):
        d.label(text, layer, x, y)
    return d


def write(drawing):
    one = gdstk.Library("core")
    one.add(drawing.cell, *drawing.cell.dependencies(True))
    path = OUT / f"{drawing.cell.name}.gds"
    one.write_gds(str(path))
    return path


def picture(gds, png):
    """A PNG of one cell in the kit's layer colours, by KLayout."""
    import klayout.lay as lay

    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 800)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--png", metavar="FOLDER", help="also draw FOLDER/CELL_layout.png of each cell")
    args = parser.parse_args()
    for draw in (csa, shaper):
        gds = write(draw())
        if args.png:
            picture(gds, Path(args.png) / f"{gds.stem}_layout.png")
