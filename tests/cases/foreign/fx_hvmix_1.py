"""fx_hvmix_1: NAND2 whose pfets mix threshold flavours on two separate p diffusions:
A drives a pfet_01v8_hvt (own local hvtp box, W 0.655), B a plain pfet_01v8 (W 0.985);
the p strips are Y | A | VPWR and VPWR | B | Y, the VPWR ends joined by one li1 strap and
the two Y ends by an li1 bar under it. The svt nfets (W 0.65) form one series strip with no
contact between the gates. The hvtp box keeps 0.38 um from the side edges (hvtp.2 to the
hvtp band of hd neighbours, and lvtn/hvtp spacing to the t272 tap's lvtn band) and from
the top row edge (hd hvtp band across the VPWR rail)."""
from .common import (DIFF, HVTP, LI, LI_LBL, LI_PIN, LICON, NSVT, PHVT, POLY, PSVT,
                     Drawer)

NAME = "fx_hvmix_1"
DEVICES = [NSVT, PHVT, PSVT]
FEATURES = ["mixed pfet flavours (hvt + svt) on separate p diffusions",
            "local hvtp box (not the frame's band), 0.38 inside cell/row edges",
            "odd-nm W (0.655 hvt, 0.985 svt)", "p strips of different heights (span 1.0)",
            "svt nfet series stack without a middle contact", "li1 bar over the p row",
            "hd-style li1 pins"]


def draw(lib):
    d = Drawer(lib, NAME, 2.30)
    d.frame()
    xa, xb = 0.675, 1.625                    # gate centres: A (hvt pfet), B (svt pfet)
    # p row: hvt strip (Y | A | VPWR), svt strip (VPWR | B | Y)
    d.rect(DIFF, 0.315, 1.485, xa + 0.34, 2.14)           # pfet A W 0.655
    d.rect(HVTP, xa - 0.255, 1.305, xa + 0.255, 2.32)     # encloses gate A by 0.18
    d.rect(DIFF, xb - 0.34, 1.50, 1.985, 2.485)           # pfet B W 0.985
    # n row: Y | A | B | VGND
    d.rect(DIFF, 0.315, 0.235, 1.985, 0.885)              # nfets W 0.65
    d.gate(xa, 0.105, 2.27)
    d.gate(xb, 0.105, 2.615)
    # gate contacts: A right of its gate (the Y strap runs left of it), B centred
    ya = xa + 0.205
    d.rect(POLY, xa, 0.995, ya + 0.135, 1.325)
    d.sqc(LICON, ya, 1.16)
    d.rect(LI, ya - 0.165, 1.075, ya + 0.17, 1.245)
    d.pin(LI_PIN, LI_LBL, "A", ya - 0.165, 1.075, ya + 0.17, 1.245)
    d.rect(POLY, xb - 0.135, 0.995, xb + 0.135, 1.325)
    d.sqc(LICON, xb, 1.16)
    d.rect(LI, xb - 0.17, 1.075, xb + 0.17, 1.245)
    d.pin(LI_PIN, LI_LBL, "B", xb - 0.17, 1.075, xb + 0.17, 1.245)
    # VGND: right end of the n strip
    # (strap edges on 0.29 / 0.17 mod 0.46: clear of li.3 to the step of a 0.19-tall li1
    # rail across the rail, as Magic-style cells draw it from 0.17 inside their edges)
    x = xb + 0.215
    for y in (0.295, 0.635):
        d.sq(LICON, x, y)
    d.rect(LI, 1.67, 0.085, 2.01, 0.885)
    # VPWR: inner ends of both p strips, one strap up to the rail
    d.sq(LICON, xa + 0.215, 1.885)
    for y in (1.90, 2.24):
        d.sq(LICON, xb - 0.215, y)
    d.rect(LI, 0.75, 1.805, 1.55, 2.635)                  # edges 0.29 / 0.17 mod 0.46
    # Y: left end of the n strip and of the hvt strip, right end of the svt strip
    x = xa - 0.215
    for y in (0.295, 0.635, 1.545, 1.885):
        d.sq(LICON, x, y)
    for y in (1.56, 1.90):
        d.sq(LICON, xb + 0.215, y)
    # li1 starts at the n licon's bottom (enclosure 0.08 sideways): 0.2 clear of a 0.19 rail
    d.rect(LI, x - 0.165, 0.295, x + 0.165, 0.465)
    d.rect(LI, x - 0.085, 0.295, x + 0.085, 2.135)
    d.rect(LI, x - 0.085, 1.465, xb + 0.30, 1.635)        # bar under the VPWR strap
    d.rect(LI, xb + 0.13, 1.465, xb + 0.30, 2.15)
    d.pin(LI_PIN, LI_LBL, "Y", x - 0.085, 0.295, x + 0.085, 2.135)
    return d.c
