"""fx_nor3_1: NOR3 Y = !(A|B|C). Three parallel svt nfets on one shared diffusion
(VGND | A | Y | B | VGND | C | Y), three series hvt pfets on one diffusion with the two
inner nodes uncontacted (VPWR | A | n1 | B | n2 | C | Y). Gate pads in the npc band,
offset from their gates so three fit at a 0.43 gate pitch; Y joined on met1 (two n-row
drains and the p-row drain); hd-style li1 pins; pfet W 0.985 (odd nm on the 5 nm grid)."""
from .common import (DIFF, LI, LI_LBL, LI_PIN, LICON, M1, MCON, NSVT, PHVT, POLY,
                     Drawer)

NAME = "fx_nor3_1"
DEVICES = [NSVT, PHVT]
FEATURES = ["3 parallel svt nfets, shared diffusion", "3 series hvt pfets, uncontacted inner nodes",
            "gate pads offset from their gates", "met1 wiring for Y", "odd-nm W (pfet 0.985)",
            "hvt pfet (hvtp band)", "hd-style li1 pins"]


def draw(lib):
    d = Drawer(lib, NAME, 1.84)
    d.frame(hvtp=True)
    col = [0.275, 0.705, 1.135, 1.565]       # S/D columns
    gx = [0.49, 0.92, 1.35]                   # gates A B C (0.43 pitch)
    pad = [0.44, 0.92, 1.40]                  # pad licons, 0.48 apart (pads 0.21 apart)
    ny, py = (0.235, 0.885), (1.50, 2.485)    # nfet W 0.65, pfet W 0.985
    d.rect(DIFF, 0.15, ny[0], 1.69, ny[1])
    d.rect(DIFF, 0.15, py[0], 1.69, py[1])
    for x, p, s in zip(gx, pad, "ABC"):
        d.gate(x, ny[0] - 0.13, py[1] + 0.13)
        d.rect(POLY, p - 0.135, 0.995, p + 0.135, 1.325)
        d.sq(LICON, p, 1.075)
        d.rect(LI, p - 0.085, 0.995, p + 0.085, 1.325)
        d.pin(LI_PIN, LI_LBL, s, p - 0.085, 0.995, p + 0.085, 1.325)
    # n row: VGND straps at columns 0 and 2 (up from the rail)
    for k in (0, 2):
        d.sq(LICON, col[k], 0.335)
        d.rect(LI, col[k] - 0.085, 0.0, col[k] + 0.085, 0.585)
    # n row: Y at columns 1 and 3, li stubs carrying an mcon each
    for k in (1, 3):
        d.sq(LICON, col[k], 0.335)
        d.rect(LI, col[k] - 0.085, 0.255, col[k] + 0.085, 0.66)
        d.sq(MCON, col[k], 0.41)
    # p row: VPWR strap at column 0 (down from the rail), Y at column 3
    for y in (1.575, 1.915, 2.255):          # top one 0.06 under the diff edge (licon.5c)
        d.sq(LICON, col[0], y)
    d.rect(LI, col[0] - 0.085, 1.495, col[0] + 0.085, 2.72)
    for y in (1.58, 1.92):
        d.sq(LICON, col[3], y)
    d.rect(LI, col[3] - 0.085, 1.50, col[3] + 0.085, 2.17)
    d.sq(MCON, col[3], 1.92)
    d.pin(LI_PIN, LI_LBL, "Y", col[3] - 0.085, 1.50, col[3] + 0.085, 2.17)
    # Y on met1: a bar over the two n-row drains, up the right column to the p-row drain
    d.rect(M1, col[1] - 0.145, 0.38, col[3] + 0.145, 0.61)
    d.rect(M1, col[3] - 0.115, 0.38, col[3] + 0.115, 2.15)
    return d.c
