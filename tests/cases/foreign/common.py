"""Drawing primitives for the foreign test cells (tests/cases/foreign/*.py), gdstk only.

These cells stand for layouts drawn by someone else for 2.72 um rows that abut
sky130_fd_sc_hd: NOT by ostrack's generator, not derived from any kit cell. The row
numbers below are the hd row edges every hd-abutting cell must meet (rails, nwell,
implant and hvtp band edges, site 0.46 um); everything inside a cell is the cell's own.

Each cell module defines NAME, FEATURES (a list of short strings for the report),
DEVICES (the kit device names it uses) and draw(lib) -> gdstk.Cell; its schematic is
<NAME>.cdl beside it (hand-written, X-form, kit device names).
"""
from __future__ import annotations

import gdstk

H = 2.72            # hd row height
SITE = 0.46         # hd site width
# GDS layer/datatype (kit numbers)
NWELL, NWELL_LBL, NWELL_PIN = (64, 20), (64, 5), (64, 16)
PWELL_LBL, PWELL_PIN = (64, 59), (122, 16)
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN, HVTP = (93, 44), (94, 20), (125, 44), (78, 44)
LI, LI_LBL, LI_PIN, MCON = (67, 20), (67, 5), (67, 16), (67, 44)
M1, M1_LBL, M1_PIN, VIA = (68, 20), (68, 5), (68, 16), (68, 44)
M2, M2_LBL, M2_PIN = (69, 20), (69, 5), (69, 16)
AREAID, PRBND = (81, 4), (235, 4)

NSVT = "sky130_fd_pr__nfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
PSVT = "sky130_fd_pr__pfet_01v8"
PHVT = "sky130_fd_pr__pfet_01v8_hvt"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"


def r3(v: float) -> float:
    """Round to 1 nm (every coordinate must also be on the kit's 5 nm grid)."""
    return round(v, 3)


class Drawer:
    """One cell of width `width` (a multiple of SITE). Coordinates in um."""

    def __init__(self, lib: gdstk.Library, name: str, width: float):
        n = round(width / SITE, 6)
        if abs(n - round(n)) > 1e-9:
            raise ValueError(f"{name}: width {width} is not a whole number of {SITE} um sites")
        self.c = lib.new_cell(name)
        self.w = width

    # ------------------------------------------------------------------ shapes
    def rect(self, lay, x0, y0, x1, y1, cuts: int = 1, vertical: bool = False):
        """A rectangle; cuts > 1 writes it as that many abutting pieces (as Magic writes
        shapes: the geometry is the same, its decomposition is not)."""
        x0, y0, x1, y1 = r3(min(x0, x1)), r3(min(y0, y1)), r3(max(x0, x1)), r3(max(y0, y1))
        for k in range(cuts):
            if vertical:      # pieces stacked in y
                a, b = r3(y0 + (y1 - y0) * k / cuts), r3(y0 + (y1 - y0) * (k + 1) / cuts)
                a, b = _g5(a) if k else y0, _g5(b) if k < cuts - 1 else y1
                self.c.add(gdstk.rectangle((x0, a), (x1, b), layer=lay[0], datatype=lay[1]))
            else:             # pieces side by side in x
                a, b = r3(x0 + (x1 - x0) * k / cuts), r3(x0 + (x1 - x0) * (k + 1) / cuts)
                a, b = _g5(a) if k else x0, _g5(b) if k < cuts - 1 else x1
                self.c.add(gdstk.rectangle((a, y0), (b, y1), layer=lay[0], datatype=lay[1]))

    def poly(self, lay, pts):
        self.c.add(gdstk.Polygon([(r3(x), r3(y)) for x, y in pts], layer=lay[0], datatype=lay[1]))

    def text(self, lay, s, x, y):
        self.c.add(gdstk.Label(s, (r3(x), r3(y)), layer=lay[0], texttype=lay[1]))

    def sq(self, lay, xc, y0, size: float = 0.17):
        """A square cut (licon/mcon 0.17, via 0.15) centred at xc with its bottom at y0."""
        self.rect(lay, xc - size / 2, y0, xc + size / 2, y0 + size)

    def sqc(self, lay, xc, yc, size: float = 0.17):
        """A square cut centred at (xc, yc)."""
        self.rect(lay, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def pin(self, lay_pin, lay_lbl, name, x0, y0, x1, y1):
        """hd-style pin: the pin-purpose shape and a label at its centre."""
        self.rect(lay_pin, x0, y0, x1, y1)
        self.text(lay_lbl, name, (x0 + x1) / 2, (y0 + y1) / 2)

    # ------------------------------------------------------------------ the row frame
    def frame(self, *, li_rail: float = 0.17, rail_cuts: int = 1, hvtp: bool = False,
              implants: bool = True, npc: bool = True, body_labels: bool = True,
              vpb_x: float | None = None, vnb_x: float | None = None):
        """The hd row edges: met1 rails 0.48 with mcons every 0.46 (x = 0.23 + 0.46k), li1
        rails 0.17 tall (hd) and, with li_rail > 0.17, that tall towards the cell, from li.3
        inside one side edge to li.3 inside the other (a rail as Magic writes some cells: 0.19), nwell 1.305..2.91
        (0.19 past the side edges), nsdm -0.19..1.015 and psdm 1.355..2.91 (implants=False:
        the cell draws its own), npc 0.975..1.345, hvtp 1.25..2.72 (hvt pfets, as hd),
        areaid.standardc and prBoundary, and VPWR/VGND/VPB/VNB labels with pin shapes.
        rail_cuts > 1 writes the rails as that many pieces."""
        W = self.w
        for y in (0.0, H):
            self.rect(M1, 0, y - 0.24, W, y + 0.24, cuts=rail_cuts)
            self.rect(M1_PIN, 0, y - 0.24, W, y + 0.24)
            self.rect(LI, 0, y - 0.085, W, y + 0.085, cuts=rail_cuts)
            if li_rail > 0.17:
                # taller towards the cell only, and li.3 in from the side edges: a jog there
                # or in the next row would sit closer than li.3 to its neighbours' straps
                inner = (y + 0.085, y - 0.085 + li_rail) if y == 0.0 else (y + 0.085 - li_rail, y - 0.085)
                self.rect(LI, 0.17, inner[0], W - 0.17, inner[1], cuts=rail_cuts)
            x = SITE / 2
            while x < W:
                self.sqc(MCON, x, y)
                x += SITE
        self.text(M1_LBL, "VGND", W / 2, 0.0)
        self.text(M1_LBL, "VPWR", W / 2, H)
        self.rect(NWELL, -0.19, 1.305, W + 0.19, 2.91)
        if implants:
            self.rect(NSDM, 0, -0.19, W, 1.015)
            self.rect(PSDM, 0, 1.355, W, 2.91)
        if npc:
            self.rect(NPC, 0, 0.975, W, 1.345)
        if hvtp:
            self.rect(HVTP, 0, 1.25, W, H)
        self.rect(AREAID, 0, 0, W, H)
        self.rect(PRBND, 0, 0, W, H)
        if body_labels:
            xp = W / 2 if vpb_x is None else vpb_x
            xn = W / 2 if vnb_x is None else vnb_x
            self.rect(NWELL_PIN, xp - 0.085, H - 0.325, xp + 0.085, H - 0.155)
            self.text(NWELL_LBL, "VPB", xp, H - 0.24)
            self.rect(PWELL_PIN, xn - 0.085, -0.085, xn + 0.085, 0.085)
            self.text(PWELL_LBL, "VNB", xn, 0.0)

    def gate(self, x, y0, y1, l=0.15):
        """A straight poly stripe of length L centred at x."""
        self.rect(POLY, x - l / 2, y0, x + l / 2, y1)


def _g5(v: float) -> float:
    """Snap a cut position to the 5 nm grid."""
    return r3(round(v / 0.005) * 0.005)
