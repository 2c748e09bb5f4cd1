"""fx_inv_3: inverter with three fingers per device (odd count) on shared diffusions: svt
nfets W 0.64 and plain svt pfets W 1.0 (no hvtp), S Y S Y columns; the three gates are
joined between the diffusions by one poly bar with a jog (a Z: low from gate 1 past gate 2,
up in the widened middle S/D gap, high on to gate 3; 90-degree corners, poly.2 0.21 on both
sides of the jog), contacted left of gate 1; the two Y columns are li1 straps from n to p,
joined by a met1 wire across the middle supply column."""
from .common import DIFF, LI, LI_LBL, LI_PIN, LICON, M1, MCON, NSVT, POLY, PSVT, Drawer

NAME = "fx_inv_3"
DEVICES = [NSVT, PSVT]
FEATURES = ["odd finger count: 3 fingers per device, shared diffusion", "svt nfet", "svt pfet (no hvtp)",
            "poly jog: a poly bar with a jog (Z polygon, 90-degree corners) joining the gates",
            "widened middle S/D column", "met1 wire joining the Y columns", "hd-style li1 pins"]

W = 2.3
G = (0.575, 1.005, 1.725)                # gate centres; the gap g2..g3 is widened for the jog
C = (0.36, 0.79, 1.365, 1.94)            # VSS/VDD, Y, VSS/VDD, Y
N_Y0, N_Y1 = 0.235, 0.875                # nfet W 0.64
P_Y0, P_Y1 = 1.485, 2.485                # pfet W 1.0
LO, HI = (0.955, 1.105), (1.255, 1.405)  # bar heights: poly.4 0.08 from the diffusions
JX = C[2]                                # jog centre (0.21 from gates 2 and 3)


def draw(lib):
    d = Drawer(lib, NAME, W)
    d.frame(hvtp=False)
    d.rect(DIFF, 0.235, N_Y0, 2.065, N_Y1)
    d.rect(DIFF, 0.235, P_Y0, 2.065, P_Y1)
    for g in G:
        d.gate(g, N_Y0 - 0.13, P_Y1 + 0.13)
    # the bar: low from gate 1 to the jog, up, high on to gate 3
    x0, xj0, xj1, x1 = G[0] - 0.075, JX - 0.075, JX + 0.075, G[2] + 0.075
    d.poly(POLY, [(x0, LO[0]), (xj1, LO[0]), (xj1, HI[0]), (x1, HI[0]), (x1, HI[1]),
                  (xj0, HI[1]), (xj0, LO[1]), (x0, LO[1])])
    # A: poly pad left of gate 1, licon in the npc band at the supply column
    d.rect(POLY, C[0] - 0.135, 0.995, G[0] + 0.075, 1.325)
    d.sq(LICON, C[0], 1.075)
    d.rect(LI, C[0] - 0.085, 0.995, C[0] + 0.085, 1.325)
    d.pin(LI_PIN, LI_LBL, "A", C[0] - 0.085, 0.995, C[0] + 0.085, 1.325)
    # VGND: columns 0 and 2
    d.sq(LICON, C[0], 0.295)
    d.rect(LI, C[0] - 0.085, 0.0, C[0] + 0.085, 0.545)
    for y in (0.295, 0.635):
        d.sq(LICON, C[2], y)
    d.rect(LI, C[2] - 0.085, 0.0, C[2] + 0.085, 0.885)
    # VPWR: columns 0 and 2
    for x in (C[0], C[2]):
        for y in (1.575, 1.915, 2.255):
            d.sq(LICON, x, y)
        d.rect(LI, x - 0.085, 1.495, x + 0.085, 2.72)
    # Y: columns 1 and 3, each one li1 strap from the n licon to the p licons (0.17 clear of
    # a 0.19-tall li1 rail of a flipped neighbour row)
    for x in (C[1], C[3]):
        d.sq(LICON, x, 0.345)
        for y in (1.575, 1.915):
            d.sq(LICON, x, y)
        d.rect(LI, x - 0.085, 0.265, x + 0.085, 2.165)
        d.sq(MCON, x, 1.075)
    d.rect(M1, C[1] - 0.145, 1.045, C[3] + 0.145, 1.275)
    d.pin(LI_PIN, LI_LBL, "Y", C[1] - 0.085, 0.265, C[1] + 0.085, 2.165)
    return d.c
