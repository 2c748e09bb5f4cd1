"""Three 2.72 um standard cells drawn by hand with gdstk, NOT by ostrack's generator.

They exist to test the retargeter (and the sign-off) on layouts whose style differs from
what ostrack.cellgen emits (S/D li1 straps per column, one gate pad per gate, met1 routes
between straps):

  hand_nand2b_1  NAND2, series nfets in the other order (B next to Y), 4 n gates as two
                 parallel series stacks (A,B,B,A), 4 pfets (2 per input); the two B gates
                 share one li1 bar, the two A pads are joined by a met1 U over the p row,
                 Y leaves the n row on met1 and is a li1 bar under the p row.
  hand_inv3_1    3-finger inverter: all gates joined by one poly bar with a single contact,
                 Y straps in li1 run straight through the gate band, and a met1 Z (two
                 bends) joins the two Y columns.
  hand_nor2t_1   NOR2 with its own well ties: a p-tap (VGND) and an n-tap (VPWR) column at
                 the left edge with local implants, pfet series stack with an uncontacted
                 inner node, Y as an L-shaped met1 route carrying a met1 pin.

Every coordinate is written out below (um). The row numbers (rails, bands, nwell,
implants, npc, lvtn) are the t272 ones from ostrack/templates/t272.yaml.

    python3 tests/cases/handdrawn.py OUT.gds
"""
from __future__ import annotations

import sys
from pathlib import Path

import gdstk

H = 2.72
# GDS layer/datatype (kit numbers)
NWELL, NWELL_LBL, NWELL_PIN = (64, 20), (64, 5), (64, 16)
PWELL_LBL, PWELL_PIN = (64, 59), (122, 16)
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LI, LI_LBL, LI_PIN, MCON = (67, 20), (67, 5), (67, 16), (67, 44)
M1, M1_LBL, M1_PIN = (68, 20), (68, 5), (68, 16)
AREAID, PRBND = (81, 4), (235, 4)

CELLS = ("hand_nand2b_1", "hand_inv3_1", "hand_nor2t_1")
# cells drawn as most hd-abutting cells are (plain svt nfets, hvt pfets, other styles) are in
# tests/cases/foreign/


def _r(v: float) -> float:
    return round(v, 3)


class Drawer:
    def __init__(self, lib: gdstk.Library, name: str, width: float):
        self.c = lib.new_cell(name)
        self.w = width

    def rect(self, lay, x0, y0, x1, y1):
        self.c.add(gdstk.rectangle((_r(x0), _r(y0)), (_r(x1), _r(y1)),
                                   layer=lay[0], datatype=lay[1]))

    def poly(self, lay, pts):
        self.c.add(gdstk.Polygon([(_r(x), _r(y)) for x, y in pts], layer=lay[0], datatype=lay[1]))

    def text(self, lay, s, x, y):
        self.c.add(gdstk.Label(s, (_r(x), _r(y)), layer=lay[0], texttype=lay[1]))

    def sq(self, lay, xc, y0):
        """A 0.17 um contact (licon or mcon) centred at xc with its bottom at y0."""
        self.rect(lay, xc - 0.085, y0, xc + 0.085, y0 + 0.17)

    # ---------------------------------------------------------------- the row frame
    def frame(self, implants: bool = True, vpb_x: float = 0.23, vnb_x: float = 0.23):
        W = self.w
        for y in (0.0, H):
            self.rect(M1, 0, y - 0.24, W, y + 0.24)
            self.rect(M1_PIN, 0, y - 0.24, W, y + 0.24)
            self.rect(LI, 0, y - 0.085, W, y + 0.085)
            x = 0.23
            while x < W:
                self.sq(MCON, x, y - 0.085)
                x += 0.46
        self.text(M1_LBL, "VGND", W / 2, 0.0)
        self.text(M1_LBL, "VPWR", W / 2, H)
        self.rect(NWELL, -0.19, 1.305, W + 0.19, 2.91)
        if implants:
            self.rect(NSDM, 0, -0.19, W, 1.015)
            self.rect(PSDM, 0, 1.355, W, 2.91)
        self.rect(NPC, 0, 0.975, W, 1.345)
        self.rect(LVTN, 0, 0, W, 1.065)
        self.rect(AREAID, 0, 0, W, H)
        self.rect(PRBND, 0, 0, W, H)
        # body pins: a pin box under each body label
        self.rect(NWELL_PIN, vpb_x - 0.085, 2.395, vpb_x + 0.085, 2.565)
        self.text(NWELL_LBL, "VPB", vpb_x, 2.48)
        self.rect(PWELL_PIN, vnb_x - 0.085, -0.085, vnb_x + 0.085, 0.085)
        self.text(PWELL_LBL, "VNB", vnb_x, 0.0)

    def gate(self, x, y0, y1, l=0.15):
        self.rect(POLY, x - l / 2, y0, x + l / 2, y1)


# ------------------------------------------------------------------- hand_nand2b_1
def nand2b(lib):
    """Columns (S/D) at 0.36 + 0.48k, gates A B B A between them.
    n row: VGND | A | n1a | B | Y | B | n1b | A | VGND   (n1a, n1b uncontacted)
    p row: VPWR | A | Y | B | VPWR | B | Y | A | VPWR"""
    d = Drawer(lib, "hand_nand2b_1", 2.76)
    d.frame(vpb_x=2.53, vnb_x=2.53)
    col = [0.36, 0.84, 1.32, 1.80, 2.28]
    gx = [0.60, 1.08, 1.56, 2.04]          # A B B A
    ny, py = (0.235, 0.785), (1.485, 2.325)   # nfet W 0.55, pfet W 0.84
    d.rect(DIFF, 0.235, ny[0], 2.405, ny[1])
    d.rect(DIFF, 0.235, py[0], 2.405, py[1])
    for x in gx:
        d.gate(x, ny[0] - 0.13, py[1] + 0.13)
        d.rect(POLY, x - 0.135, 0.995, x + 0.135, 1.325)   # pad
        d.sq(LICON, x, 1.075)
    # n row: VGND straps at columns 0 and 4, Y landing at column 2
    for k in (0, 2, 4):
        d.sq(LICON, col[k], 0.475)
    for k in (0, 4):
        d.rect(LI, col[k] - 0.085, 0.0, col[k] + 0.085, 0.725)
    d.rect(LI, col[2] - 0.085, 0.395, col[2] + 0.085, 0.725)
    # gate-band li1: two A pads (enclosed in x), one bar over both B contacts (enclosed in y)
    for x in (gx[0], gx[3]):
        d.rect(LI, x - 0.165, 1.075, x + 0.165, 1.245)
        d.sq(MCON, x, 1.075)
    d.rect(LI, gx[1] - 0.085, 0.995, gx[2] + 0.085, 1.325)
    # p row: Y at columns 1 and 3 (two licons each) joined by a li1 bar at the bottom of the row
    for k in (1, 3):
        d.sq(LICON, col[k], 1.58)
        d.sq(LICON, col[k], 1.92)
        d.rect(LI, col[k] - 0.085, 1.50, col[k] + 0.085, 2.17)
    d.rect(LI, col[1] - 0.085, 1.50, col[3] + 0.085, 1.67)
    # VPWR at columns 0, 2, 4: one licon each, straps up into the rail
    for k in (0, 2, 4):
        d.sq(LICON, col[k], 1.92)
        d.rect(LI, col[k] - 0.085, 1.84, col[k] + 0.085, H)
    # Y: met1 from the n landing up to the p-row li1 bar
    d.sq(MCON, col[2], 0.475)
    d.sq(MCON, col[2], 1.50)
    d.rect(M1, col[2] - 0.145, 0.415, col[2] + 0.145, 1.73)
    # A: met1 U joining the two A pads over the p row
    a0, a1 = gx[0], gx[3]
    d.poly(M1, [(a0 - 0.145, 1.045), (a0 + 0.145, 1.045), (a0 + 0.145, 2.135),
                (a1 - 0.145, 2.135), (a1 - 0.145, 1.045), (a1 + 0.145, 1.045),
                (a1 + 0.145, 2.305), (a0 - 0.145, 2.305)])
    # pins
    d.rect(LI_PIN, a0 - 0.165, 1.075, a0 + 0.165, 1.245)
    d.text(LI_LBL, "A", a0, 1.16)
    d.rect(LI_PIN, gx[1] - 0.085, 0.995, gx[2] + 0.085, 1.325)
    d.text(LI_LBL, "B", col[2], 1.16)
    d.rect(LI_PIN, col[1] - 0.085, 1.50, col[3] + 0.085, 1.67)
    d.text(LI_LBL, "Y", 1.06, 1.585)
    return d.c


# ------------------------------------------------------------------- hand_inv3_1
def inv3(lib):
    """Columns at 0.26 + 0.43k: VGND/VPWR | A | Y | A | VGND/VPWR | A | Y."""
    d = Drawer(lib, "hand_inv3_1", 1.84)
    d.frame(vpb_x=1.61, vnb_x=1.61)
    col = [0.26, 0.69, 1.12, 1.55]
    gx = [0.475, 0.905, 1.335]
    ny, py = (0.235, 0.735), (1.515, 2.415)   # nfet W 0.50, pfet W 0.90
    d.rect(DIFF, 0.135, ny[0], 1.675, ny[1])
    d.rect(DIFF, 0.135, py[0], 1.675, py[1])
    for x in gx:
        d.gate(x, ny[0] - 0.13, py[1] + 0.13)
    # one poly bar across all three gates in the gate band, one contact over column 2
    d.rect(POLY, gx[0] - 0.075, 0.995, gx[2] + 0.075, 1.325)
    d.sq(LICON, col[2], 1.075)
    d.rect(LI, col[2] - 0.085, 0.995, col[2] + 0.085, 1.325)
    for k in range(4):
        d.sq(LICON, col[k], 0.40)
        d.sq(LICON, col[k], 1.60)
        d.sq(LICON, col[k], 1.94)
    # rails: columns 0 and 2
    for k in (0, 2):
        d.rect(LI, col[k] - 0.085, 0.0, col[k] + 0.085, 0.65)
        d.rect(LI, col[k] - 0.085, 1.52, col[k] + 0.085, H)
    # Y: columns 1 and 3, li1 straight through the gate band (over the poly bar)
    for k in (1, 3):
        d.rect(LI, col[k] - 0.085, 0.32, col[k] + 0.085, 2.19)
    # met1 Z joining the Y straps: p row at column 1 -> down over column 2 -> n row at column 3
    d.sq(MCON, col[1], 2.02)
    d.sq(MCON, col[3], 0.47)
    d.poly(M1, [(0.545, 1.99), (0.545, 2.22), (1.235, 2.22), (1.235, 0.67), (1.695, 0.67),
                (1.695, 0.44), (1.005, 0.44), (1.005, 1.99)])
    d.rect(LI_PIN, col[2] - 0.085, 0.995, col[2] + 0.085, 1.325)
    d.text(LI_LBL, "A", col[2], 1.16)
    d.rect(LI_PIN, col[1] - 0.085, 0.32, col[1] + 0.085, 2.19)
    d.text(LI_LBL, "Y", col[1], 1.16)
    return d.c


# ------------------------------------------------------------------- hand_nor2t_1
def nor2t(lib):
    """Tap column x 0..0.46 (p-tap to VGND, n-tap to VPWR, local implants), then
    n row: VGND | A | Y | B | VGND,  p row: VPWR | A | n1 | B | Y  (n1 uncontacted)."""
    W, xt = 1.84, 0.46
    d = Drawer(lib, "hand_nor2t_1", W)
    d.frame(implants=False, vpb_x=0.23, vnb_x=0.23)
    # implants: bands over the device part, local patches over the taps
    d.rect(NSDM, xt, -0.19, W, 1.015)
    d.rect(PSDM, xt, 1.355, W, 2.91)
    d.rect(NSDM, 0, -0.19, xt, 0.19)       # continues the neighbours' nsdm band
    d.rect(PSDM, 0, 0.19, xt, 0.975)       # p-tap
    d.rect(NSDM, 0, 1.395, xt, 2.525)      # n-tap
    d.rect(PSDM, 0, 2.525, xt, 2.91)       # continues the psdm band
    # taps, tied to the rails with li1
    d.rect(TAP, 0.145, 0.33, 0.315, 0.83)
    d.sq(LICON, 0.23, 0.495)
    d.rect(LI, 0.145, 0.0, 0.315, 0.745)
    d.rect(TAP, 0.145, 1.52, 0.315, 2.40)
    d.sq(LICON, 0.23, 1.66)
    d.sq(LICON, 0.23, 2.00)
    d.rect(LI, 0.145, 1.58, 0.315, H)
    # devices
    col = [0.71, 1.14, 1.57]
    gx = [0.925, 1.355]                     # A, B
    pad = [0.90, 1.38]                      # pads 0.025 off their gates, 0.21 apart
    ny, py = (0.235, 0.685), (1.485, 2.485)   # nfet W 0.45, pfet W 1.00
    d.rect(DIFF, 0.585, ny[0], 1.695, ny[1])
    d.rect(DIFF, 0.585, py[0], 1.695, py[1])
    for x, p in zip(gx, pad):
        d.gate(x, ny[0] - 0.13, py[1] + 0.13)
        d.rect(POLY, p - 0.135, 0.995, p + 0.135, 1.325)
        d.sq(LICON, p, 1.075)
        d.rect(LI, p - 0.085, 0.995, p + 0.085, 1.325)
    for k in range(3):
        d.sq(LICON, col[k], 0.445)
    for k in (0, 2):
        d.rect(LI, col[k] - 0.085, 0.0, col[k] + 0.085, 0.695)
    d.rect(LI, col[1] - 0.085, 0.365, col[1] + 0.085, 0.695)
    for k in (0, 2):
        for y in (1.595, 1.935):
            d.sq(LICON, col[k], y)
    d.rect(LI, col[0] - 0.085, 1.515, col[0] + 0.085, H)
    d.rect(LI, col[2] - 0.085, 1.515, col[2] + 0.085, 2.185)
    # Y: met1 L from the n-row contact up and across to the p-row strap
    d.sq(MCON, col[1], 0.445)
    d.sq(MCON, col[2], 2.015)
    d.poly(M1, [(1.025, 0.385), (1.255, 0.385), (1.255, 1.985), (1.715, 1.985),
                (1.715, 2.215), (1.025, 2.215)])
    d.rect(M1_PIN, 1.025, 0.385, 1.255, 0.935)
    d.text(M1_LBL, "Y", col[1], 0.66)
    for s, p in zip("AB", pad):
        d.rect(LI_PIN, p - 0.085, 0.995, p + 0.085, 1.325)
        d.text(LI_LBL, s, p, 1.16)
    return d.c


def build(lib: gdstk.Library | None = None) -> gdstk.Library:
    lib = lib or gdstk.Library("handdrawn", unit=1e-6, precision=1e-9)
    nand2b(lib)
    inv3(lib)
    nor2t(lib)
    return lib


def write(path) -> list:
    """Write the three cells to a GDS; returns their names."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(path))
    return list(CELLS)


if __name__ == "__main__":
    print(write(sys.argv[1] if len(sys.argv) > 1 else "handdrawn.gds"))
