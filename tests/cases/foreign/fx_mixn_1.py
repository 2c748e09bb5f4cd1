"""fx_mixn_1: NAND2 whose nfets mix threshold flavours on two separate n diffusions:
A drives an nfet_01v8_lvt (own lvtn box, W 0.465) next to Y, B a plain nfet_01v8 (W 0.65)
next to VGND; the two strips are joined by an li1 strap (node mid). svt pfets W 1.0 share
one p strip (Y | B | VPWR | A | Y), the two Y ends joined by an li1 bar across the p row.
The lvtn box stays 0.38 um inside the side edges (lvtn.2 to a full-width lvtn band, as the
t272 tap's, beside it) and 0.24 above the bottom row edge (W >= 0.42, difftap.2).
Known limit: a full-width lvtn band that runs to the row edge (t272 tap or t272 cell)
directly across the VGND rail from the lvt strip is 0.24 < 0.38 away (lvtn.2). No drawing
avoids that here: an lvt nfet of W >= 0.42 with its diffusion inside 0.235..0.885 puts the
lvtn bottom at <= 0.285, and a box down to the row edge kisses or nears band ends on the
site grid unless it spans the whole width, which the svt nfet beside it forbids."""
from .common import (DIFF, LI, LI_LBL, LI_PIN, LICON, LVTN, NLVT, NSVT, POLY, PSVT,
                     Drawer)

NAME = "fx_mixn_1"
DEVICES = [NLVT, NSVT, PSVT]
FEATURES = ["mixed nfet flavours (lvt + svt) on separate n diffusions",
            "local lvtn box in the n row (0.38 inside side edges, 0.24 above the row edge)",
            "series stack split over two strips, joined in li1",
            "odd-nm W (0.465)", "svt pfets W 1.0", "li1 bar over the p row", "hd-style li1 pins"]


def draw(lib):
    d = Drawer(lib, NAME, 2.30)
    d.frame()
    xb, xa = 0.675, 1.625                    # gate centres: B (svt strip), A (lvt strip)
    # n row: svt strip (VGND | B | mid) and lvt strip (mid | A | Y)
    d.rect(DIFF, xb - 0.34, 0.235, xb + 0.34, 0.885)      # nfet B W 0.65
    d.rect(DIFF, xa - 0.34, 0.42, xa + 0.34, 0.885)       # nfet A W 0.465
    d.rect(LVTN, xa - 0.255, 0.24, xa + 0.255, 1.065)     # encloses gate A by 0.18
    # p row: one svt strip Y | B | VPWR | A | Y
    d.rect(DIFF, xb - 0.34, 1.485, xa + 0.34, 2.485)      # pfets W 1.0
    # gates
    d.gate(xb, 0.105, 2.615)
    d.gate(xa, 0.29, 2.615)
    # gate contacts (npc band): B centred on its gate, A left of its gate
    d.rect(POLY, xb - 0.135, 0.995, xb + 0.135, 1.325)
    d.sqc(LICON, xb, 1.16)
    d.rect(LI, xb - 0.17, 1.075, xb + 0.17, 1.245)
    d.pin(LI_PIN, LI_LBL, "B", xb - 0.17, 1.075, xb + 0.17, 1.245)
    ya = xa - 0.205
    d.rect(POLY, ya - 0.135, 0.995, xa, 1.325)
    d.sqc(LICON, ya, 1.16)
    d.rect(LI, ya - 0.17, 1.075, ya + 0.165, 1.245)
    d.pin(LI_PIN, LI_LBL, "A", ya - 0.17, 1.075, ya + 0.165, 1.245)
    # VGND: left end of the svt strip; the strap is 0.34 wide so that its edges sit on
    # 0.29 / 0.17 (mod 0.46): a 0.19-tall li1 rail across the rail (Magic-style cells,
    # taller from 0.17 inside their edges) then never steps within li.3 of it
    x = xb - 0.215
    for y in (0.295, 0.635):
        d.sq(LICON, x, y)
    d.rect(LI, 0.29, 0.085, 0.63, 0.885)
    # mid: right end of the svt strip and left end of the lvt strip, one li1 strap
    d.sq(LICON, xb + 0.215, 0.64)
    d.sq(LICON, xa - 0.215, 0.64)
    d.rect(LI, xb + 0.13, 0.56, xa - 0.13, 0.89)
    # VPWR: middle of the p strip, strap up to the rail
    xm = (xa + xb) / 2
    for y in (1.885, 2.225):
        d.sq(LICON, xm, y)
    d.rect(LI, xm - 0.085, 1.805, xm + 0.085, 2.635)
    # Y: both p ends and the lvt strip's right end
    for x in (xb - 0.215, xa + 0.215):
        for y in (1.545, 1.885):
            d.sq(LICON, x, y)
    d.sq(LICON, xa + 0.215, 0.64)
    d.rect(LI, xb - 0.30, 1.465, xb - 0.13, 2.135)                   # left p end
    d.rect(LI, xb - 0.30, 1.465, xa + 0.30, 1.635)                   # bar under VPWR
    d.rect(LI, xa + 0.13, 0.56, xa + 0.30, 2.135)                    # right p end to n
    d.pin(LI_PIN, LI_LBL, "Y", xa + 0.13, 0.56, xa + 0.30, 2.135)
    return d.c
