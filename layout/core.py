"""Layout of the core cells csa and shaper on IHP SG13G2, from the kit's devices."""

import hashlib
import os
import sys
from pathlib import Path

import gdstk

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
os.environ.setdefault("KLAYOUT_PATH", str(KIT / "libs.tech/klayout"))
sys.path += [os.environ["KLAYOUT_PATH"] + "/python", os.environ["KLAYOUT_PATH"] + "/python/pycell4klayout-api/source/python"]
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
    "rf": 74.1,                            # rhigh, 1 um wide, 2 segments
    "filter_r": 2 * 349,                   # rhigh, 1 um wide, drawn in filter_segments
    "filter_segments": 20,
    "filter_c": 26,                        # 4 units
}

# layers (number, datatype); labels use datatype 25
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
     "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

library = gdstk.Library("core")
devices = {}


# kit devices

def pcell(kind, **params):
    """One KLayout PCell of SG13_dev, generated into build/layout/devices and read back."""
    params = {key: f"{value:g}u" if isinstance(value, float) or key in "wl" else value for key, value in params.items()}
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
    return sorted((polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == L[layer]),
                  key=lambda box: (box[0][0], box[0][1]))


# drawing

def grid(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = library.new_cell(name)

    def put(self, device, x, y, mirror=False):
        x, y = grid(x), grid(y)
        self.cell.add(gdstk.Reference(device, (x, y), x_reflection=mirror))
        return x, y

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

    def drains(self, bar_y, rows=2):
        """Odd stripes up to a Metal2 bar at bar_y, inside the channel's height."""
        for x in self.stripes[1::2]:
            self.drawing.via("Metal1", "Metal2", x, bar_y, rows)
        self.drawing.wire("Metal2", 0.5, (self.stripes[1], bar_y), (self.stripes[1::2][-1], bar_y))


def capacitors(drawing, size, pitch, x, y, plan, tops, bottoms):
    """An array of equal cmim units: plan is rows of letters from the top, tops and bottoms give each letter's plates'
    nets. Neighbours with a plate on the same net are strapped (TopMetal1 over, Metal5 under). Returns {letter: [origins]}."""
    unit, found = pcell("cmim", w=float(size), l=float(size)), {}
    for row, letters in enumerate(reversed(plan)):
        for column, letter in enumerate(letters):
            here = (x + column * pitch, y + row * pitch)
            drawing.put(unit, *here)
            found.setdefault(letter, []).append(here)
            for other, (dx, dy) in ((letters[column + 1] if column + 1 < len(letters) else None, (pitch, 0)),
                                    (plan[-row - 2][column] if row + 1 < len(plan) else None, (0, pitch))):
                if other is None:
                    continue
                for nets, layer, width in ((tops, "TopMetal1", 3), (bottoms, "Metal5", 2)):
                    if nets[letter] == nets[other]:
                        middle = size / 2
                        drawing.wire(layer, width, (here[0] + middle, here[1] + middle), (here[0] + middle + dx, here[1] + middle + dy))
    return found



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
    u, pitch = CSA["cf_unit"], 11
    # Cf and Ccal, one array with a ring of dummies
    capacitors(d, u, pitch, 0, 0, ["DDDDD", "DFFFD", "DFCFD", "DDDDD"],
               {"D": "VSS", "F": "IN", "C": "IN"}, {"D": "VSS", "F": "OUT", "C": "CAL"})
    gap = (pitch - u) / 2
    in_plates = (2 * pitch + u / 2, pitch + u + gap)            # between Ccal and the Cf unit above it
    d.via("Metal4", "TopMetal1", *in_plates)
    out_plates = (3 * pitch + u / 2, 2 * pitch + u - 0.5)
    d.via("Metal4", "Metal5", *out_plates, 2, 2)
    cal_plate = (2 * pitch + 1.5, pitch + 1)
    d.via("Metal2", "Metal5", *cal_plate, 2, 2)
    dummies = (u + gap, 3 * pitch + u / 2)
    d.via("Metal5", "TopMetal1", *dummies)
    d.via("Metal1", "Metal5", u / 2, 2 * pitch - gap, 2, 2)
    d.wire("Metal1", 1, (u / 2, 2 * pitch - gap), (-3.5, 2 * pitch - gap))

    # input transistor above the array, base towards it
    npn = pcell("npn13G2", Nx=CSA["input_emitters"])
    nx, ny = 2 * pitch + u / 2 - 8.325, 4 * pitch + 5
    d.put(npn, nx, ny)
    base, collector = (in_plates[0], ny - 2.0), (nx + 16, ny + 2.2)
    d.via("Metal1", "Metal4", *base, 2, 2)
    d.wire("Metal1", 0.7, base, (base[0], ny - 1.1))
    d.wire("Metal4", 0.6, in_plates, base)
    d.via("Metal1", "Metal4", *collector, 2, 2)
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
    settle = Mos(d, *CSA["settle"], 41, ny - 2)
    d.box("NWell", 39.5, ny - 4, 46.5, settle.top + 1)
    d.box("ThickGateOx", 39.5, ny - 4, 46.5, settle.top + 1)
    tap(d, "ntap1", 44.5, ny - 2, 1, settle.height)
    settle.sources(ny - 3)
    d.via("Metal1", "Metal2", settle.stripes[0], ny - 3)
    d.wire("Metal2", 0.5, (settle.stripes[0], ny - 3), (settle.stripes[0], in_wire))
    settle.drains(ny, 2)
    d.via("Metal1", "Metal2", 45, ny, 2, 1)
    d.wire("Metal2", 0.5, (settle.stripes[1], ny), (45, ny))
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

    # filter resistor and capacitors
    segments = CSA["filter_segments"]
    filter_r = resistors(d, "rhigh", 1, CSA["filter_r"] / segments, segments, 66, ny + 3, 2.5)
    in_series(d, filter_r)
    filter_c = CSA["filter_c"]
    capacitors(d, filter_c, filter_c + 3.5, 68, -12, ["CC", "CC"], {"C": "AVDD"}, {"C": "gate"})
    gate_plate = (filter_r[-1][0][0], 44)
    d.via("Metal3", "Metal5", *gate_plate)
    avdd_plate = (64.5, 0)
    d.wire("TopMetal1", 3, avdd_plate, (68 + filter_c / 2, 0))
    d.via("Metal2", "TopMetal1", *avdd_plate)

    # wiring between the groups: Metal2 across, Metal3 up and down
    ibias, gate, settle_n, settle_net, vss_wire = top + 5, top + 1.9, top + 3, top + 0.3, top + 25
    d.wire("Metal2", 0.5, (diode.stripes[-1], ibias), (filter_r[0][0][0], ibias))
    d.via("Metal2", "Metal3", filter_r[0][0][0], ibias)
    d.via("Metal1", "Metal3", *filter_r[0][0])
    d.wire("Metal3", 0.5, (filter_r[0][0][0], ibias), filter_r[0][0])
    d.via("Metal1", "Metal2", bypass.stripes[0], gate)
    d.wire("Metal2", 0.5, (bypass.stripes[0], gate), (gate_plate[0], gate))
    d.wire("Metal1", 0.5, load.gate, (load.gate[0], top + 22.5))
    d.via("Metal1", "Metal2", load.gate[0], top + 22.5)
    d.wire("Metal2", 0.5, (load.gate[0], top + 22.5), (gate_plate[0], top + 22.5))
    for y in (gate, top + 22.5):
        d.via("Metal2", "Metal3", gate_plate[0], y)
    d.via("Metal1", "Metal3", *filter_r[-1][0])
    d.wire("Metal3", 0.5, (gate_plate[0], top + 22.5), gate_plate)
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
    d.wire("Metal2", 0.5, (avdd, 0), avdd_plate)
    d.wire("Metal2", 2, (vss[0], 56), (vss[0], vss_wire), (59.5, vss_wire))
    d.via("Metal2", "Metal3", 59.5, vss_wire)
    d.via("Metal1", "Metal3", 59.5, top - 2.2)
    d.wire("Metal3", 0.5, (59.5, vss_wire), (59.5, top - 2.2))
    d.wire("Metal2", 0.5, cal_plate, (cal_plate[0], -3))

    for text, layer, x, y in (("IN", "Metal4", *base), ("OUT", "Metal2", collector[0], out_wire), ("CAL", "Metal2", cal_plate[0], -3),
                              ("IBIAS", "Metal2", diode.stripes[-1], ibias), ("SETTLE_N", "Metal2", settle.gate[0], settle_n),
                              ("AVDD", "Metal1", avdd, top - 1.1), ("VSS", "Metal2", vss[0], 0)):
        d.label(text, layer, x, y)
    return d


def write(drawing):
    one = gdstk.Library("core")
    one.add(drawing.cell, *drawing.cell.dependencies(True))
    one.write_gds(str(OUT / f"{drawing.cell.name}.gds"))


if __name__ == "__main__":
    for draw in (csa,):
        write(draw())
