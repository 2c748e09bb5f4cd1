"""fx_a22oi_1: Y = !(A1&A2 | B1&B2) drawn by hand for hd rows. n row: two separate
diffusions (broken diffusion, difftap.3 0.27 between them), each a two-nfet series stack
(svt W 0.64) with its Y end at the break; the Y ends share one li1 strap across the gap. p row:
one diffusion (hvt W 1.0, hvtp band), P VPWR P Y P columns: (A2 || A1) from VPWR to P in
series with (B1 || B2) from P to Y; the middle P column is as wide as the n break needs so all
four gates run straight. met1 joins the three P columns, and takes Y from the n strap to the
p Y column."""
from .common import DIFF, LI, LI_LBL, LI_PIN, LICON, M1, MCON, NSVT, PHVT, POLY, Drawer

NAME = "fx_a22oi_1"
DEVICES = [NSVT, PHVT]
FEATURES = ["several diffusion strips in a row: broken n diffusion (two strips, difftap.3 0.27)", "two series nfet stacks (svt)",
            "series-parallel hvt pfets (hvtp band)", "wide shared p S/D column",
            "li1 strap bridging the diffusion break", "met1 wiring (P net, Y n-to-p)",
            "hd-style li1 pins"]

W = 2.76
G = {"A2": 0.475, "A1": 0.905, "B1": 1.855, "B2": 2.285}   # gate centres
C = (0.26, 0.69, 1.38, 2.07, 2.5)        # p columns: P VPWR P Y P
N_Y0, N_Y1 = 0.235, 0.875                # nfet W 0.64
P_Y0, P_Y1 = 1.485, 2.485                # pfet W 1.0
N1 = (0.135, 1.245)                      # VGND | A2 | na | A1 | Y
N2 = (1.515, 2.625)                      # Y | B1 | nb | B2 | VGND
YN = (1.12, 1.64)                        # n Y licon columns (0.055 from A1 / B1)


def draw(lib):
    d = Drawer(lib, NAME, W)
    d.frame(hvtp=True)
    for x0, x1 in (N1, N2):
        d.rect(DIFF, x0, N_Y0, x1, N_Y1)
    d.rect(DIFF, 0.135, P_Y0, 2.625, P_Y1)
    for g in G.values():
        d.gate(g, N_Y0 - 0.13, P_Y1 + 0.13)
    # gate contacts in the npc band: A2 left of its gate, A1 and B1 on theirs, B2 right
    g = G
    pads = {"A2": (g["A2"] - 0.06, g["A2"] - 0.195, g["A2"] + 0.075),
            "A1": (g["A1"], g["A1"] - 0.135, g["A1"] + 0.135),
            "B1": (g["B1"], g["B1"] - 0.135, g["B1"] + 0.135),
            "B2": (g["B2"] + 0.06, g["B2"] - 0.075, g["B2"] + 0.195)}
    for pin, (xc, px0, px1) in pads.items():
        d.rect(POLY, px0, 0.995, px1, 1.325)
        d.sq(LICON, xc, 1.075)
        d.rect(LI, xc - 0.085, 0.995, xc + 0.085, 1.325)
        d.pin(LI_PIN, LI_LBL, pin, xc - 0.085, 0.995, xc + 0.085, 1.325)
    # VGND: the outer ends of the two n strips
    for x in (C[0], C[4]):
        d.sq(LICON, x, 0.295)
        d.rect(LI, x - 0.085, 0.0, x + 0.085, 0.545)
    # Y, n row: one li1 strap over both inner ends and the break, up into the npc band
    # (0.17 clear of a 0.19-tall li1 rail of a flipped neighbour row)
    for x in YN:
        d.sq(LICON, x, 0.345)
    d.rect(LI, YN[0] - 0.085, 0.265, YN[1] + 0.085, 0.595)
    d.rect(LI, C[2] - 0.085, 0.265, C[2] + 0.085, 1.325)
    # VPWR: p column 1
    for y in (1.575, 1.915, 2.255):
        d.sq(LICON, C[1], y)
    d.rect(LI, C[1] - 0.085, 1.495, C[1] + 0.085, 2.72)
    # P (columns 0, 2, 4) and Y (column 3) straps
    for x in (C[0], C[2], C[3], C[4]):
        for y in (1.575, 1.915):
            d.sq(LICON, x, y)
        d.rect(LI, x - 0.085, 1.495, x + 0.085, 2.165)
    d.pin(LI_PIN, LI_LBL, "Y", C[3] - 0.085, 1.495, C[3] + 0.085, 2.165)
    # P: mcons above the Y wire, one met1 bar over the VPWR and Y straps
    for x in (C[0], C[2], C[4]):
        d.sq(MCON, x, 1.955)
    d.rect(M1, C[0] - 0.115, 1.895, C[4] + 0.115, 2.185)
    # Y: mcon on the n strap in the band, met1 over the B1 contact to the p Y column
    d.sq(MCON, C[2], 1.075)
    d.sq(MCON, C[3], 1.545)
    d.rect(M1, C[2] - 0.115, 1.015, C[3] + 0.145, 1.305)
    d.rect(M1, C[3] - 0.145, 1.015, C[3] + 0.145, 1.745)
    return d.c
