"""fx_lvtp_1: NOR2 with a series stack of two pfet_01v8_lvt (L 0.35, W 0.675; the diffusion
between them has no contact) under one local lvtn box in the p row, and two plain svt nfets
(W 0.65) in parallel. The poly columns are 0.35 wide over the p row and 0.15 over the n
row (the step sits at the top of the npc band). The lvt gates keep 0.695 um from both side
edges (lvtn.9: 0.74 to the hvt pfets of hd neighbours) and 0.56 from the top row edge
(hd hvt pfets across the VPWR rail); the lvtn box keeps 0.38 from every cell and row edge."""
from .common import (DIFF, LI, LI_LBL, LI_PIN, LICON, LVTN, NSVT, PLVT, POLY, Drawer)

NAME = "fx_lvtp_1"
DEVICES = [NSVT, PLVT]
FEATURES = ["lvt pfets L 0.35 (series stack, no contact between the gates)",
            "local lvtn box in the p row (0.38 inside cell/row edges)",
            "lvt pfet gates >= 0.60 from the side edges (lvtn.9 to hd hvt pfets)",
            "poly width step 0.35 -> 0.15 between rows", "svt nfets in parallel",
            "odd-nm W (0.675)", "li1 bar over the p row", "hd-style li1 pins"]


def draw(lib):
    d = Drawer(lib, NAME, 2.30)
    d.frame()
    xa, xb = 0.87, 1.43                      # column centres (A left, B right)
    lp, ln = 0.35, 0.15
    pt = 2.16                                # p diffusion top (W 0.675)
    # p row: VPWR | A | B | Y, lvt, L 0.35
    d.rect(DIFF, 0.41, 1.485, 1.89, pt)
    d.rect(LVTN, xa - lp / 2 - 0.18, 1.305, xb + lp / 2 + 0.18, pt + 0.18)
    # n row: VGND | A | Y | B | VGND, svt, L 0.15
    d.rect(DIFF, 0.51, 0.235, 1.79, 0.885)
    # poly columns: narrow over the n row, wide over the p row
    for x in (xa, xb):
        d.gate(x, 0.105, 1.325, l=ln)
        d.gate(x, 1.325, pt + 0.13, l=lp)
    # gate contacts: A left of its column, B right of its column
    for name, xc, x0, x1 in (("A", 0.60, 0.465, xa), ("B", 1.70, xb, 1.835)):
        d.rect(POLY, x0, 0.995, x1, 1.325)
        d.sqc(LICON, xc, 1.16)
        d.rect(LI, xc - 0.17, 1.075, xc + 0.17, 1.245)
        d.pin(LI_PIN, LI_LBL, name, xc - 0.17, 1.075, xc + 0.17, 1.245)
    # VGND: both ends of the n strip
    for x in (0.655, 1.645):
        for y in (0.295, 0.635):
            d.sq(LICON, x, y)
        d.rect(LI, x - 0.085, 0.085, x + 0.085, 0.885)
    # VPWR: left end of the p strip
    for y in (1.545, 1.885):
        d.sq(LICON, 0.555, y)
    d.rect(LI, 0.47, 1.465, 0.64, 2.635)
    # Y: middle of the n strip up to a bar over the p row, right end of the p strip
    for y in (0.295, 0.635):
        d.sq(LICON, 1.15, y)
    for y in (1.545, 1.885):
        d.sq(LICON, 1.745, y)
    # li1 starts at the licon's bottom (enclosure 0.08 sideways): 0.2 clear of a 0.19 rail
    d.rect(LI, 0.985, 0.295, 1.315, 0.465)
    d.rect(LI, 1.065, 0.295, 1.235, 1.635)
    d.rect(LI, 1.065, 1.465, 1.83, 1.635)
    d.rect(LI, 1.66, 1.465, 1.83, 2.135)
    d.pin(LI_PIN, LI_LBL, "Y", 1.065, 0.295, 1.235, 1.635)
    return d.c
