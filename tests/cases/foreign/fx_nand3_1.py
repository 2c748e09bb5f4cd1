"""fx_nand3_1: NAND3 drawn by hand for hd rows: three series svt nfets (W 0.555, odd nm)
on one diffusion with two uncontacted internal nodes, three parallel hvt pfets (W 1.0)
sharing one diffusion (VPWR Y VPWR Y columns), gate contacts staggered in the npc band
(A left of its gate, B on it, C right of it); Y's two p columns joined by met1, and Y taken
from the n row to the p row by a met2 strap between two vias (its only n-to-p path)."""
from .common import (DIFF, LI, LI_LBL, LI_PIN, LICON, M1, M2, MCON, NSVT, PHVT, POLY, VIA,
                     Drawer)

NAME = "fx_nand3_1"
DEVICES = [NSVT, PHVT]
FEATURES = ["3 series svt nfets on one diffusion (uncontacted internal nodes)",
            "3 parallel hvt pfets sharing diffusion (hvtp band)", "odd-nm W (n 0.555)",
            "staggered poly contacts (left of / on / right of the gate)",
            "met2 n-to-p strap with two vias", "met1 joining the p Y columns",
            "hd-style li1 pins"]

W = 1.84
G = (0.49, 0.92, 1.35)                   # gate centres (contacted pitch 0.43)
C = (0.275, 0.705, 1.135, 1.565)         # S/D columns (licon.11 0.055 from the gates)
N_Y0, N_Y1 = 0.235, 0.79                 # nfet W 0.555
P_Y0, P_Y1 = 1.485, 2.485                # pfet W 1.0


def draw(lib):
    d = Drawer(lib, NAME, W)
    d.frame(hvtp=True)
    d.rect(DIFF, 0.15, N_Y0, 1.69, N_Y1)
    d.rect(DIFF, 0.15, P_Y0, 1.69, P_Y1)
    for g in G:
        d.gate(g, N_Y0 - 0.13, P_Y1 + 0.13)
    # gate contacts in the npc band: licon 1.075..1.245, poly pad 0.995..1.325
    pads = {"A": (G[0] - 0.06, G[0] - 0.195, G[0] + 0.075),
            "B": (G[1], G[1] - 0.135, G[1] + 0.135),
            "C": (G[2] + 0.06, G[2] - 0.075, G[2] + 0.195)}
    for pin, (xc, px0, px1) in pads.items():
        d.rect(POLY, px0, 0.995, px1, 1.325)
        d.sq(LICON, xc, 1.075)
        d.rect(LI, xc - 0.085, 0.995, xc + 0.085, 1.325)
        d.pin(LI_PIN, LI_LBL, pin, xc - 0.085, 0.995, xc + 0.085, 1.325)
    # n row: VGND | A | n1 | B | n2 | C | Y
    d.sq(LICON, C[0], 0.295)
    d.rect(LI, C[0] - 0.085, 0.0, C[0] + 0.085, 0.545)
    d.sq(LICON, C[3], 0.425)
    d.rect(LI, C[3] - 0.085, 0.345, C[3] + 0.085, 0.675)
    # p row: VPWR | A | Y | B | VPWR | C | Y
    for x in (C[0], C[2]):
        for y in (1.575, 1.915, 2.255):
            d.sq(LICON, x, y)
        d.rect(LI, x - 0.085, 1.495, x + 0.085, 2.72)
    for x in (C[1], C[3]):
        for y in (1.575, 1.915):
            d.sq(LICON, x, y)
        d.rect(LI, x - 0.085, 1.495, x + 0.085, 2.165)
    d.pin(LI_PIN, LI_LBL, "Y", C[1] - 0.085, 1.495, C[1] + 0.085, 2.165)
    # Y, p row: mcons on both Y columns, a met1 bar between them
    for x in (C[1], C[3]):
        d.sq(MCON, x, 1.745)
    d.rect(M1, C[1] - 0.145, 1.715, C[3] + 0.16, 1.945)
    # Y, n row: mcon, met1 pad, via up to met2; met2 down the cell side to a via in the p row
    d.sq(MCON, C[3], 0.425)
    d.rect(M1, C[3] - 0.16, 0.395, C[3] + 0.16, 0.855)
    d.sq(VIA, C[3], 0.62, 0.15)
    d.sq(VIA, C[3], 1.425, 0.15)
    d.rect(M1, C[3] - 0.16, 1.34, C[3] + 0.16, 1.945)
    d.rect(M2, C[3] - 0.16, 0.535, C[3] + 0.16, 1.66)
    return d.c
