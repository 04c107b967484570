# ============================================================================
# lesca_dco_core.py  drawn switched bank and cross pair
# ============================================================================
"""Writes build/layout/lesca_dco_core.gds from the kit's PCells and straight wires.

Run with $PYTHON_EXE, whose Python has the klayout module. --png also writes a picture.
"""

import argparse
import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path.insert(0, str(KIT / "python"))
sys.path.insert(0, str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))

import klayout.db as db         # noqa: E402
import sg13g2_pycell_lib        # noqa: E402,F401  registers the SG13_dev PCells

# ---------------------------------------------------------------- layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0),
}
PIN  = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2), "tm1": (126, 2)}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "tm1": (126, 25)}

# ---------------------------------------------------------------- floorplan (um)
PITCH     = 10.0          # bank column; the unit's cap plate is 7.25 um wide
COLUMNS   = 33            # 31 units and a dummy at each end
CENTRE    = 16            # column of bit 0
LINE_G    = [-3.4 - 0.7 * bit for bit in range(5)]       # gate lines under the switches
LINE_GB_A = [89.2 + 0.7 * bit for bit in range(5)]       # bias lines over RA
LINE_GB_B = [-93.6 - 0.7 * bit for bit in range(5)]      # bias lines under RB
X_GB      = [-1.0 - 0.8 * bit for bit in range(5)]       # bias line risers
X_G       = [-5.0 - 0.8 * bit for bit in range(5)]       # gate line risers
BUS_P     = (4.605, 16.0)      # OUTP on TopMetal1 over the CA row
BUS_N     = (-19.85, -8.455)   # OUTN on TopMetal1 under the CB row
CORE_X    = 334.0              # first cross-pair finger block


def column_bits():
    """Bit of each bank column, None for the two dummies.

    Bit 0 takes the centre column. The column pairs at distance d from it go to bit
    4 - (trailing zeros of d), so every bit is spread evenly and centred (common centroid).
    """
    bits = [None] * COLUMNS
    bits[CENTRE] = 0
    for distance in range(1, CENTRE):
        trailing = (distance & -distance).bit_length() - 1
        bits[CENTRE - distance] = bits[CENTRE + distance] = 4 - trailing
    return bits


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lesca_dco_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2, cell=None):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        (cell or self.top).shapes(self.index[layer]).insert(box)

    def pcell(self, name, x, y, cell=None, mirror=False, **parameters):
        device = self.layout.create_cell(name, "SG13_dev", parameters)
        rotation = db.DTrans.M0 if mirror else db.DTrans.R0
        (cell or self.top).insert(db.DCellInstArray(device.cell_index(), db.DTrans(rotation, db.DVector(x, y))))
        return device

    def via(self, lower, x, y, cell=None):
        """Via stack from metal 'lower' (1 to 5) up to Metal5, centred on (x, y)."""
        for level in range(lower, 5):
            self.rect(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)
            self.rect(f"m{level + 1}", x - 0.24, y - 0.24, x + 0.24, y + 0.24, cell)
        self.rect(f"m{lower}", x - 0.145, y - 0.145, x + 0.145, y + 0.145, cell)

    def via_span(self, lower, upper, x, y, cell=None):
        """Vias from metal 'lower' up to metal 'upper' (both 1 to 4), pads on the levels between."""
        for level in range(lower, upper):
            self.rect(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)
            if level + 1 < upper:
                self.rect(f"m{level + 1}", x - 0.24, y - 0.24, x + 0.24, y + 0.24, cell)
        self.rect(f"m{lower}", x - 0.145, y - 0.145, x + 0.145, y + 0.145, cell)
        self.rect(f"m{upper}", x - 0.145, y - 0.145, x + 0.145, y + 0.145, cell)

    def top_via(self, x, y, cell=None):
        """Metal5 to TopMetal1."""
        self.rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21, cell)
        self.rect("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31, cell)
        self.rect("tm1", x - 0.84, y - 0.84, x + 0.84, y + 0.84, cell)

    def label(self, layer, text, x, y, width=0.3):
        self.rect(layer, x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        self.top.shapes(self.layout.layer(*PIN[layer])).insert(
            db.DBox(x - width / 2, y - width / 2, x + width / 2, y + width / 2))
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def strips(device, height):
    """x of the left edge of each source-drain Metal1 strip of a drawn MOS PCell."""
    layer = device.layout().layer(8, 0)
    edges = sorted({round(shape.bbox().left * device.layout().dbu, 3)
                    for shape in device.shapes(layer).each()
                    if shape.bbox().height() * device.layout().dbu >= height - 1e-3})
    return edges


# ---------------------------------------------------------------- bank unit
def bank_unit(drawing, name="lesca_bank_unit", width=36.0, fingers=12):
    """One unit: CA over the switch, CB under it, RA above CA and RB below CB.

    The switch is centred on y 0. A is the odd strips and CA's bottom plate, B the even strips
    and CB's bottom plate. The gate pad is on the left, the substrate tap on the right.
    """
    cell = drawing.layout.create_cell(name)
    rect = lambda layer, *box: drawing.rect(layer, *box, cell=cell)   # noqa: E731
    middle = PITCH / 2

    # switch, 36/0.13 in 12 fingers
    finger = width / fingers
    device = drawing.layout.create_cell("nmos", "SG13_dev", {"w": f"{width:g}u", "l": "0.13u", "ng": fingers})
    x0 = middle - device.dbbox().width() / 2
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x0, -finger / 2))))
    lefts = [x0 + edge for edge in strips(device, finger)]
    for index, left in enumerate(lefts):
        if index % 2:
            rect("m1", left, finger / 2, left + 0.16, 2.3)
        else:
            rect("m1", left, -2.8, left + 0.16, -finger / 2)
    drains, sources = lefts[1::2], lefts[0::2]
    rect("m1", min(drains[0], middle - 0.24), 2.0, max(drains[-1] + 0.16, middle + 0.24), 2.3)
    rect("m1", min(sources[0], middle - 0.16), -2.8, max(sources[-1] + 0.16, middle + 0.16), -2.5)

    # gate bar and pad
    rect("poly", 0.9, -2.0, lefts[-1], -finger / 2 - 0.18)
    rect("poly", 0.9, -2.1, 1.4, -1.6)
    rect("cont", 1.07, -1.93, 1.23, -1.77)
    rect("m1", 1.0, -2.0, 1.3, -1.7)

    # bank capacitors, 6.05 um square
    xc = (PITCH - 6.05) / 2
    drawing.pcell("cmim", xc, 4.1, cell=cell, w="6.05u", l="6.05u")
    drawing.pcell("cmim", xc, -14.0, cell=cell, w="6.05u", l="6.05u")

    # A: strips to CA
    rect("m1", middle - 0.24, 2.0, middle + 0.24, 3.14)
    drawing.via(1, middle, 2.9, cell)
    rect("m5", middle - 0.24, 2.66, middle + 0.24, 3.6)

    # B: strips under the gate lines to CB
    rect("m1", middle - 0.16, -7.1, middle + 0.16, -2.5)
    drawing.via(1, middle, -7.1, cell)
    rect("m5", middle - 0.24, -7.5, middle + 0.24, -6.86)

    # bias resistors, 76 um each
    xr = middle - 0.25
    drawing.pcell("rppd", xr, 12.0, cell=cell, w="0.5u", l="76u")
    drawing.via(1, middle, 11.72, cell)
    rect("m5", middle - 0.24, 10.6, middle + 0.24, 11.96)
    drawing.pcell("rppd", xr, -16.4, cell=cell, mirror=True, w="0.5u", l="76u")
    drawing.via(1, middle, -16.12, cell)
    rect("m5", middle - 0.24, -16.36, middle + 0.24, -14.45)

    # substrate tap to the VSS line
    drawing.pcell("ptap1", PITCH - 1.4, -0.39, cell=cell)
    drawing.via_span(1, 3, PITCH - 1.01, 0.0, cell)
    return cell


def unit_column(drawing, unit, column, bit):
    x = column * PITCH
    drawing.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, 0))))
    middle = x + PITCH / 2
    if bit is None:
        # dummy: gate to the VSS line, bias resistor ends to substrate taps
        drawing.via_span(1, 3, x + 1.15, -1.85)
        drawing.rect("m3", x + 1.0, -1.85, x + 1.3, 0.0)
        for y_tap, y_head in ((87.89, 88.28), (-93.21, -92.68)):
            drawing.pcell("ptap1", middle + 0.8, y_tap)
            drawing.rect("m1", x + 2.0, y_head - 0.15, middle + 1.44, y_head + 0.15)
            drawing.via_span(1, 3, x + 2.15, y_head)
            drawing.rect("m3", x + 2.0, 0.0, x + 2.3, y_head)
        return
    drawing.rect("m1", x + 1.0, LINE_G[bit] - 0.25, x + 1.3, -1.7)
    drawing.via_span(1, 2, x + 1.15, LINE_G[bit])
    drawing.rect("m1", middle - 0.15, 88.13, middle + 0.15, LINE_GB_A[bit] + 0.25)
    drawing.via_span(1, 2, middle, LINE_GB_A[bit])
    drawing.rect("m1", middle - 0.15, LINE_GB_B[bit] - 0.25, middle + 0.15, -92.53)
    drawing.via_span(1, 2, middle, LINE_GB_B[bit])


# ---------------------------------------------------------------- bank
def bank(drawing, bits):
    unit = bank_unit(drawing)
    for column, bit in enumerate(bits):
        unit_column(drawing, unit, column, bit)

    right = COLUMNS * PITCH
    for bit in range(5):
        drawing.rect("m2", X_G[bit] - 0.15, LINE_G[bit] - 0.15, right, LINE_G[bit] + 0.15)
        for y in (LINE_GB_A[bit], LINE_GB_B[bit]):
            drawing.rect("m2", X_GB[bit] - 0.15, y - 0.15, right, y + 0.15)
            drawing.via_span(2, 3, X_GB[bit], y)
        drawing.rect("m3", X_GB[bit] - 0.15, LINE_GB_B[bit], X_GB[bit] + 0.15, LINE_GB_A[bit])

    # VSS line over the switches, out to the core's taps
    drawing.rect("m3", 0.0, -0.3, CORE_X + 38.0, 0.3)

    # tank buses on TopMetal1
    drawing.rect("tm1", 0.0, BUS_P[0], CORE_X - 2.0, BUS_P[1])
    drawing.rect("tm1", 0.0, BUS_N[0], CORE_X - 2.0, BUS_N[1])


# ---------------------------------------------------------------- cross pair and fixed capacitors
def core(drawing):
    """Cross pair as four 64/0.13 blocks in the order M1 M2 M2 M1, about the pair's centre line.

    M1 (drain OUTP, gate OUTN) has its drains up and its gate bar down, M2 the reverse, so
    one Metal1 bar above the pair is OUTP and one below is OUTN. Sources go to TAIL on Metal2.
    """
    order = ["m1", "m2", "m2", "m1"]
    top, bottom = 0.8, -3.2
    for index, name in enumerate(order):
        x0 = CORE_X + 9.2 * index
        block = drawing.pcell("nmos", x0, bottom, w="64u", l="0.13u", ng=16)
        lefts = [x0 + edge for edge in strips(block, 4.0)]
        fingers = [(left + 0.16, lefts[k + 1]) for k, left in enumerate(lefts[:-1])]
        for k, left in enumerate(lefts):
            if k % 2 == 0:
                drawing.rect("m1", left - 0.065, -1.35, left + 0.225, -1.05)
                drawing.rect("via1", left - 0.015, -1.295, left + 0.175, -1.105)
            elif name == "m1":
                drawing.rect("m1", left, top, left + 0.16, 1.1)
            else:
                drawing.rect("m1", left, -3.5, left + 0.16, bottom)
        low, high = fingers[0][0], fingers[-1][1]
        if name == "m1":
            gate = (-3.78, -3.38)
        else:
            gate = (0.98, 1.38)
        drawing.rect("poly", low, gate[0], high, gate[1])
        centre = sum(gate) / 2
        for k in range(1, len(lefts) - 1, 2):
            drawing.rect("cont", lefts[k], centre - 0.08, lefts[k] + 0.16, centre + 0.08)

    x_end = CORE_X + 9.2 * 3 + 8.46
    drawing.rect("m1", CORE_X, 1.05, x_end, 1.7)
    drawing.rect("m1", CORE_X, -4.1, x_end, -3.45)
    drawing.rect("m2", CORE_X, -1.5, x_end, -0.9)

    # drains and gates up to the tank
    for k in range(18):
        x = CORE_X + 1.0 + 2.0 * k
        drawing.via(1, x, 1.4)
        drawing.top_via(x, 1.4)
        drawing.via(1, x, -3.775)
        drawing.top_via(x, -3.775)

    # substrate taps either side of the pair
    for x in (CORE_X - 1.4, x_end + 1.14):
        drawing.pcell("ptap1", x, -1.59)
        drawing.via_span(1, 3, x + 0.39, -1.2)
        drawing.rect("m3", x + 0.24, -1.44, x + 0.54, 0.0)

    # fixed capacitors, 16.7 um square; CF1 above, its plate down to OUTN, CF2 below, its plate up
    cf1, cf2 = x_end + 4.0, x_end + 25.6
    drawing.pcell("cmim", cf1, 2.6, w="16.7u", l="16.7u")
    drawing.rect("m5", cf1 - 0.6, -6.0, cf1 + 2.4, 2.0)
    for y in (-5.2, -4.0):
        drawing.top_via(cf1 + 0.9, y)
    drawing.pcell("cmim", cf2, -21.46, w="16.7u", l="16.7u")
    drawing.rect("m5", cf2 + 14.9, -4.16, cf2 + 17.3, 3.6)
    for y in (1.8, 3.0):
        drawing.top_via(cf2 + 16.1, y)

    right = cf2 + 17.4
    drawing.rect("tm1", CORE_X - 2.0, 0.56, right, BUS_P[1])
    drawing.rect("tm1", CORE_X - 2.0, BUS_N[0], right, -2.935)
    return right


# ---------------------------------------------------------------- bit drivers
def drivers(drawing):
    """Two inverters a bit. GB drives the bias lines, G the gate lines through an inverter to GL."""
    x_tap, x_n1, x_n2, x_p1, x_p2, x_ntap = -30.0, -28.8, -26.3, -22.0, -19.5, -17.3
    rows = [-30.0 - 6.0 * bit for bit in range(5)]
    for bit, y in enumerate(rows):
        devices = [("nmos", x_n1, 0.3, "in"), ("nmos", x_n2, 1.0, "gb"),
                   ("pmos", x_p1, 0.6, "in"), ("pmos", x_p2, 2.0, "gb")]
        t_in, t_gb, t_g = y + 3.3, y + 4.0, y - 0.8
        for kind, x, width, gate in devices:
            drawing.pcell(kind, x, y, w=f"{width}u", l="0.13u")
            # gate pad over the source side
            drawing.rect("poly", x + 0.34, y + width + 0.1, x + 0.47, y + width + 0.35)
            drawing.rect("poly", x - 0.1, y + width + 0.3, x + 0.47, y + width + 0.62)
            drawing.rect("cont", x - 0.03, y + width + 0.38, x + 0.13, y + width + 0.54)
            drawing.rect("m1", x - 0.11, y + width + 0.31, x + 0.2, y + width + 0.61)
            track = t_in if gate == "in" else t_gb
            drawing.rect("m1", x - 0.11, y + width + 0.31, x + 0.19, track + 0.15)
            drawing.via_span(1, 2, x + 0.04, track)
            # source to its rail
            drawing.rect("m1", x + 0.005, y, x + 0.295, y + width)
            drawing.via_span(1, 3, x + 0.15, y + width / 2)
            # drain to its track
            drain = t_gb if gate == "in" else t_g
            drawing.rect("m1", x + 0.58, min(y, drain - 0.15), x + 0.74, max(y + width, drain + 0.15))
            drawing.rect("m1", x + 0.515, drain - 0.15, x + 0.805, drain + 0.15)
            drawing.rect("via1", x + 0.565, drain - 0.095, x + 0.755, drain + 0.095)

        drawing.rect("m2", x_tap - 2.0, t_in - 0.15, x_p1 + 0.19, t_in + 0.15)
        drawing.rect("m2", x_n1 + 0.515, t_gb - 0.15, X_GB[bit] + 0.15, t_gb + 0.15)
        drawing.via_span(2, 3, X_GB[bit], t_gb)
        drawing.rect("m2", x_n2 + 0.515, t_g - 0.15, X_G[bit] + 0.15, t_g + 0.15)
        drawing.via_span(2, 3, X_G[bit], t_g)
        drawing.rect("m3", X_G[bit] - 0.15, t_g, X_G[bit] + 0.15, LINE_G[bit])
        drawing.via_span(2, 3, X_G[bit], LINE_G[bit])
        drawing.label("m2", f"B{bit}", x_tap - 1.8, t_in)

        # taps: the p tap joins N1's source, the n tap the VDD rail
        drawing.pcell("ptap1", x_tap, y - 0.24)
        drawing.rect("m1", x_tap + 0.14, y - 0.1, x_n1 + 0.2, y + 0.3)
        drawing.pcell("ntap1", x_ntap, y, w="1u", l="1u")
        drawing.via_span(1, 3, x_ntap + 0.5, y + 0.5)
        drawing.rect("m3", x_p2 + 0.0, y + 0.35, x_ntap + 0.65, y + 0.65)

    # well over both PMOS columns and the n taps
    drawing.rect("nwell", x_p1 - 0.8, rows[-1] - 1.0, x_ntap + 1.5, rows[0] + 3.0)

    # rails
    top, bottom = 0.3, -64.0
    for x, name in ((x_n1, "vss"), (x_n2, "gl"), (x_p1, "vdd"), (x_p2, "vdd")):
        drawing.rect("m3", x + 0.0, bottom if name != "vss" else bottom, x + 0.3,
                     top if name == "vss" else rows[0] + 2.0)
    drawing.via_span(3, 4, x_n1 + 0.15, 0.0)
    drawing.rect("m4", x_n1 + 0.0, -0.3, 0.3, 0.3)
    drawing.via_span(3, 4, 0.15, 0.0)
    drawing.label("m3", "VSS", x_n1 + 0.15, -1.0)
    drawing.label("m3", "VDD", x_p1 + 0.15, rows[-1] - 3.0)
    drawing.rect("m4", x_p1, bottom - 0.3, x_p2 + 0.3, bottom + 0.3)
    for x in (x_p1, x_p2):
        drawing.via_span(3, 4, x + 0.15, bottom)
    return x_n1, x_n2, x_p1, bottom


# ---------------------------------------------------------------- off-gate level
def off_gate(drawing, rails):
    """GL, near VDD/4: rppd 23.1 um from VDD, 7.7 um to VSS, a 25.8 um MIM to VSS."""
    x_vss, x_gl, x_vdd, bottom = rails
    x_high, x_low = -9.0, -12.0
    drawing.pcell("rppd", x_high, -62.0, mirror=True, w="0.5u", l="23.1u")
    drawing.pcell("rppd", x_low, -62.0, mirror=True, w="0.5u", l="7.7u")
    # tops together, then to the GL rail
    drawing.rect("m1", x_low + 0.02, -61.87, x_high + 0.48, -61.57)
    drawing.via_span(1, 4, x_low + 0.25, -61.72)
    drawing.rect("m4", x_gl, -61.96, x_low + 0.25, -61.48)
    drawing.via_span(3, 4, x_gl + 0.15, -61.72)
    # bottoms to VDD and VSS
    y_high, y_low = -62.0 - 23.1 - 0.28, -62.0 - 7.7 - 0.28
    drawing.via_span(1, 4, x_high + 0.25, y_high)
    drawing.rect("m4", x_vdd, y_high - 0.24, x_high + 0.25, y_high + 0.24)
    drawing.via_span(3, 4, x_vdd + 0.15, y_high)
    drawing.rect("m3", x_vdd, y_high, x_vdd + 0.3, bottom)
    drawing.via_span(1, 4, x_low + 0.25, y_low)
    drawing.rect("m4", x_vss, y_low - 0.24, x_low + 0.25, y_low + 0.24)
    drawing.via_span(3, 4, x_vss + 0.15, y_low)
    drawing.rect("m3", x_vss, y_low, x_vss + 0.3, bottom)

    # filter capacitor under the drivers, plate to VSS, top plate to the GL rail
    xc, yc = -40.0, -116.0
    drawing.pcell("cmim", xc, yc, w="25.8u", l="25.8u")
    drawing.rect("m5", xc + 25.8, yc - 0.6, xc + 26.4, yc + 2.0)
    drawing.via_span(3, 4, xc + 26.1, yc + 1.0)
    drawing.rect("m5", xc + 25.86, yc + 0.76, xc + 26.34, yc + 1.24)
    drawing.via(3, xc + 26.1, yc + 1.0)
    drawing.rect("m3", x_vss, yc + 0.85, xc + 26.25, yc + 1.15)
    drawing.rect("m3", x_vss, yc + 0.85, x_vss + 0.3, y_low)
    drawing.rect("tm1", x_gl - 0.7, yc + 20.0, x_gl + 1.0, -87.7)
    drawing.top_via(x_gl + 0.15, -88.6)
    drawing.via(3, x_gl + 0.15, -88.6)
    drawing.rect("m3", x_gl, -88.6, x_gl + 0.3, bottom)


# ---------------------------------------------------------------- picture
def picture(gds, png):
    """The layout through KLayout's own view, in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1200, 560)


# ---------------------------------------------------------------- top
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/lesca_dco_core.gds")
    parser.add_argument("--png")
    arguments = parser.parse_args()

    drawing = Drawing()
    bits = column_bits()
    bank(drawing, bits)
    right = core(drawing)
    rails = drivers(drawing)
    off_gate(drawing, rails)

    drawing.label("tm1", "OUTP", right - 2.0, 8.0, 1.0)
    drawing.label("tm1", "OUTN", right - 2.0, -12.0, 1.0)
    drawing.label("m2", "TAIL", CORE_X + 18.0, -1.2)

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    if arguments.png:
        picture(out, Path(arguments.png))
    box = drawing.top.dbbox()
    print(f"lesca_dco_core: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")


if __name__ == "__main__":
    main()
