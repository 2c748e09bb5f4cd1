"""fx_o21ai_1: Y = !((A1|A2)&B1). n row on two diffusions: Y | B1 | n0 (broken off) and
n0 | A2 | VGND | A1 | n0 (A2/A1 share VGND); the n0 columns beside the break are joined by
an li1 bar across it, the far n0 column by met2 (via 0.15; met1 and met2 enclose each via
0.055 all round and 0.085 on two adjacent sides, the 0.085 also on two opposite sides as
via.5a/m2.5 read "in one direction"). p row on one diffusion: VPWR | B1 | Y | A2 | p1 | A1 | VPWR
(hvt, p1 uncontacted). Y runs on li1 from the n-row drain round the VPWR strap to the p row."""
from .common import (DIFF, LI, LI_LBL, LI_PIN, LICON, M1, M2, MCON, NSVT, PHVT, POLY, VIA,
                     Drawer)

NAME = "fx_o21ai_1"
DEVICES = [NSVT, PHVT]
FEATURES = ["svt nfets, shared and broken diffusion", "li1 bar across a diffusion break",
            "met2 wiring for n0 (via 0.15, 0.055/0.085 enclosures)",
            "hvt pfets: 2 series (uncontacted inner node) parallel to 1",
            "Y on li1 around a strap", "gate pads offset from their gates", "hd-style li1 pins"]


def via_stack(d, xc, yc):
    """via centred at (xc, yc) on an mcon: met1 encloses the via 0.085 left, right and below
    (0.085 on two adjacent sides, and in one direction as via.5a reads it), 0.055 above;
    the mcon sits 0.06 in from met1's top and bottom."""
    d.sqc(VIA, xc, yc, 0.15)
    box = (xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.13)
    d.rect(M1, *box)
    d.sqc(MCON, xc, yc - 0.015)
    return box


def draw(lib):
    d = Drawer(lib, NAME, 2.76)
    d.frame(hvtp=True)
    c = [0.475, 0.905, 1.425, 1.855, 2.285]     # n-row S/D columns
    gx = [0.69, 1.64, 2.07]                     # gates B1 A2 A1
    pad = [0.815, 1.615, 2.095]                 # pad licons (A2/A1 pads 0.21 apart)
    ny, py = (0.235, 0.885), (1.485, 2.485)     # nfet W 0.65, pfet W 1.0
    d.rect(DIFF, 0.35, ny[0], 1.03, ny[1])      # Y | B1 | n0
    d.rect(DIFF, 1.30, ny[0], 2.41, ny[1])      # n0 | A2 | VGND | A1 | n0
    d.rect(DIFF, 0.35, py[0], 2.41, py[1])      # VPWR | B1 | Y | A2 | p1 | A1 | VPWR
    for x, p, s in zip(gx, pad, ("B1", "A2", "A1")):
        d.gate(x, ny[0] - 0.13, py[1] + 0.13)
        d.rect(POLY, p - 0.135, 0.995, p + 0.135, 1.325)
        d.sq(LICON, p, 1.075)
        d.rect(LI, p - 0.085, 0.995, p + 0.085, 1.325)
        d.pin(LI_PIN, LI_LBL, s, p - 0.085, 0.995, p + 0.085, 1.325)
    # Y: n-row drain (column 0), up past the B1 pad, across under the VPWR strap and up
    # the p-row Y column
    d.sq(LICON, c[0], 0.335)
    d.rect(LI, c[0] - 0.085, 0.255, c[0] + 0.085, 1.665)
    d.rect(LI, c[0] - 0.085, 1.495, 1.25, 1.665)
    for y in (1.575, 1.915):
        d.sq(LICON, 1.165, y)
    d.rect(LI, 1.08, 1.495, 1.25, 2.165)
    d.pin(LI_PIN, LI_LBL, "Y", c[0] - 0.085, 0.255, c[0] + 0.085, 1.665)
    # n0: li1 bar over the break (columns 1 and 2), met2 to column 4
    for k in (1, 2, 4):
        d.sq(LICON, c[k], 0.335)
    d.rect(LI, c[1] - 0.085, 0.255, c[2] + 0.085, 0.665)
    d.rect(LI, c[4] - 0.085, 0.255, c[4] + 0.085, 0.665)
    b0 = via_stack(d, c[2], 0.55)
    b1 = via_stack(d, c[4], 0.55)
    d.rect(M2, b0[0], b0[1], b1[2], b1[3])
    # VGND: column 3 strap up from the rail
    d.sq(LICON, c[3], 0.335)
    d.rect(LI, c[3] - 0.085, 0.0, c[3] + 0.085, 0.585)
    # VPWR: p-row columns 0 (short strap above the Y route) and 4
    for y in (1.915, 2.255):
        d.sq(LICON, c[0], y)
    d.rect(LI, c[0] - 0.085, 1.835, c[0] + 0.085, 2.72)
    for y in (1.575, 1.915, 2.255):
        d.sq(LICON, c[4], y)
    d.rect(LI, c[4] - 0.085, 1.495, c[4] + 0.085, 2.72)
    return d.c
