"""fx_inv_1: inverter drawn as Magic writes hd-abutting cells: li1 rails 0.19 um tall (grown towards the cell),
li1 straps that end exactly at the rail edge, rails and straps cut into several pieces;
plain svt nfet W 0.645 and hvt pfet W 0.985 (odd nm widths on the 5 nm grid)."""
from .common import DIFF, LI, LI_LBL, LI_PIN, LICON, NSVT, PHVT, POLY, Drawer

NAME = "fx_inv_1"
DEVICES = [NSVT, PHVT]
FEATURES = ["Magic-style rails (li1 0.19 tall, straps end at its edge)", "shapes cut into pieces",
            "odd-nm W (0.645, 0.985)", "svt nfet", "hvt pfet (hvtp band)", "hd-style li1 pins"]


def draw(lib, name: str = NAME, body_labels: bool = True):
    d = Drawer(lib, name, 1.38)
    d.frame(li_rail=0.19, rail_cuts=3, hvtp=True, body_labels=body_labels)
    g, sd = 0.69, (0.475, 0.905)             # gate centre, S/D columns (licon.11 from the gate)
    d.rect(DIFF, 0.35, 0.235, 1.03, 0.88)     # nfet W 0.645
    d.rect(DIFF, 0.35, 1.50, 1.03, 2.485)     # pfet W 0.985
    d.gate(g, 0.105, 2.615)
    # gate contact left of the gate, between the VGND and VPWR straps
    d.rect(POLY, 0.34, 0.995, g + 0.075, 1.325)
    d.sq(LICON, sd[0], 1.075)
    d.rect(LI, sd[0] - 0.085, 0.995, sd[0] + 0.085, 1.325)
    d.pin(LI_PIN, LI_LBL, "A", sd[0] - 0.085, 0.995, sd[0] + 0.085, 1.325)
    # VGND: one licon, strap from the rail's edge (0.105) up, in two pieces
    d.sq(LICON, sd[0], 0.295)
    d.rect(LI, sd[0] - 0.085, 0.105, sd[0] + 0.085, 0.545, cuts=2, vertical=True)
    # VPWR: two licons, strap down to the rail's edge (2.615)
    for y in (1.59, 1.93):
        d.sq(LICON, sd[0], y)
    d.rect(LI, sd[0] - 0.085, 1.51, sd[0] + 0.085, 2.615, cuts=3, vertical=True)
    # Y: n and p contacts joined by one li1 strap through the gate band
    d.sq(LICON, sd[1], 0.355)      # li.3 above the 0.19 rail, li.5 below the licon
    for y in (1.59, 1.93):
        d.sq(LICON, sd[1], y)
    d.rect(LI, sd[1] - 0.085, 0.275, sd[1] + 0.085, 2.18, cuts=4, vertical=True)
    d.pin(LI_PIN, LI_LBL, "Y", sd[1] - 0.085, 0.275, sd[1] + 0.085, 2.18)
    return d.c
