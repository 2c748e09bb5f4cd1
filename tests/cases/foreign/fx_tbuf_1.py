"""fx_tbuf_1: self-tapped buffer X = A, two svt inverter stages with the cell's own well
ties in a column between them: a p-tap (VGND) low in a local psdm window and an n-tap
(VPWR) in a local nsdm column (frame(implants=False), implants drawn here). The side edges
keep the hd bands (nsdm -0.19..1.015, psdm 1.355..2.91) and the column keeps nsdm along the
bottom edge and psdm along the top, where the flipped rows' implants meet them. The nwell
reaches down to 1.165 around the n-tap (0.84 wide, 0.34 above the n diffusion beside it);
at the side edges it stays 1.305..2.91. nA crosses the tap column on a poly runner in the
npc band that jogs into the second stage's gate, whose n and p parts sit 0.14 apart (90
degree corners outside the diffusion). X jogs the same way on li1."""
from .common import (DIFF, LI, LI_LBL, LI_PIN, LICON, NSDM, NWELL, POLY, PSDM, TAP, NSVT,
                     PSVT, Drawer)

NAME = "fx_tbuf_1"
DEVICES = [NSVT, PSVT]
FEATURES = ["self-tapped: p-tap VGND + n-tap VPWR inside the cell",
            "internal well or implant edges: local nsdm/psdm (psdm window round the p-tap, nsdm column on a shoulder"
            " round the n-tap)",
            "internal nwell edge (reaches 0.14 lower around the n-tap)",
            "poly runner across the tap column, jogged gate (90-degree corners)",
            "li1 jog on X", "svt nfets", "svt pfets", "hd-style li1 pins"]

W = 2.76
XT = 1.41                     # tap column centre
IMP = (XT - 0.21, XT + 0.21)  # local implant window (tap 0.17 + 2 x 0.125)


def draw(lib):
    d = Drawer(lib, NAME, W)
    d.frame(implants=False)
    # implants: hd bands at the side edges; in the tap column nsdm at the bottom edge, a
    # psdm window round the p-tap, an nsdm column round the n-tap standing on a shoulder
    # 0.22 above the band, psdm at the top edge
    d.rect(NSDM, 0, -0.19, IMP[0], 1.015)
    d.rect(NSDM, IMP[1], -0.19, W, 1.015)
    d.rect(NSDM, IMP[0], -0.19, IMP[1], 0.19)
    d.rect(NSDM, IMP[0], 0.855, IMP[1], 2.34)
    # a shoulder over the band: nsdm.2 measures 0.38 from the window's top corners
    d.rect(NSDM, IMP[0] - 0.38, 1.015, IMP[1] + 0.38, 0.855 + 0.38)
    d.rect(PSDM, IMP[0], 0.19, IMP[1], 0.855)
    d.rect(PSDM, 0, 1.355, IMP[0], 2.91)
    d.rect(PSDM, IMP[1], 1.355, W, 2.91)
    d.rect(PSDM, IMP[0], 2.34, IMP[1], 2.91)
    # nwell: 0.84 wide tongue down to 1.165 (n-tap 0.18 inside)
    d.rect(NWELL, XT - 0.42, 1.165, XT + 0.42, 1.305)
    # taps and their straps to the rails
    d.rect(TAP, XT - 0.085, 0.315, XT + 0.085, 0.73)          # p-tap, 0.0706 um2
    d.sq(LICON, XT, 0.435)
    d.rect(LI, XT - 0.085, 0.0, XT + 0.085, 0.685)
    d.rect(TAP, XT - 0.085, 1.345, XT + 0.085, 2.215)         # n-tap, above the npc band
    for y in (1.585, 1.925):
        d.sq(LICON, XT, y)
    d.rect(LI, XT - 0.085, 1.505, XT + 0.085, 2.72)

    # stage 1 (A -> nA): n W 0.42, p W 0.66; S column 0.30, gate 0.515, D column 0.73
    s1, g1, d1 = 0.30, 0.515, 0.73
    d.rect(DIFF, 0.175, 0.235, 0.855, 0.655)
    d.rect(DIFF, 0.175, 1.485, 0.855, 2.145)
    d.gate(g1, 0.105, 2.275)
    d.rect(POLY, 0.165, 0.995, g1 + 0.075, 1.325)             # A pad left of the gate
    d.sq(LICON, s1, 1.075)
    d.rect(LI, s1 - 0.085, 0.995, s1 + 0.085, 1.325)
    d.pin(LI_PIN, LI_LBL, "A", s1 - 0.085, 0.995, s1 + 0.085, 1.325)
    d.sq(LICON, s1, 0.335)                                   # VGND
    d.rect(LI, s1 - 0.085, 0.0, s1 + 0.085, 0.585)
    for y in (1.575, 1.915):                                 # VPWR
        d.sq(LICON, s1, y)
    d.rect(LI, s1 - 0.085, 1.495, s1 + 0.085, 2.72)
    for y in (0.335, 1.575, 1.915):                          # nA drain strap
        d.sq(LICON, d1, y)
    d.rect(LI, d1 - 0.085, 0.255, d1 + 0.085, 2.165)
    d.rect(LI, d1 - 0.085, 0.995, 1.025, 1.325)               # over the nA poly contact

    # nA: poly contact 0.215 right of gate 1, runner across the tap column in the npc band
    g2n, g2p = 2.105, 2.245                                  # stage-2 gate, n and p parts
    d.rect(POLY, 0.805, 0.995, 1.075, 1.325)
    d.sq(LICON, 0.94, 1.075)
    d.rect(POLY, 1.075, 1.075, g2p + 0.075, 1.245)
    d.gate(g2n, 0.105, 1.245)
    d.gate(g2p, 1.075, 2.615)

    # stage 2 (nA -> X): n W 0.59 (S 1.89, D 2.32), p W 1.0 (S 2.03, D 2.46)
    d.rect(DIFF, g2n - 0.34, 0.235, g2n + 0.34, 0.825)
    d.rect(DIFF, g2p - 0.34, 1.485, g2p + 0.34, 2.485)
    sn, dn, sp, dp = g2n - 0.215, g2n + 0.215, g2p - 0.215, g2p + 0.215
    d.sq(LICON, sn, 0.335)                                   # VGND
    d.rect(LI, sn - 0.085, 0.0, sn + 0.085, 0.585)
    for y in (1.575, 1.915, 2.255):                          # VPWR
        d.sq(LICON, sp, y)
    d.rect(LI, sp - 0.085, 1.495, sp + 0.085, 2.72)
    d.sq(LICON, dn, 0.335)                                   # X: n drain, jog, p drain
    d.rect(LI, dn - 0.085, 0.255, dn + 0.085, 1.325)
    for y in (1.575, 1.915):
        d.sq(LICON, dp, y)
    d.rect(LI, dp - 0.085, 0.995, dp + 0.085, 2.165)
    d.pin(LI_PIN, LI_LBL, "X", dn - 0.085, 0.255, dn + 0.085, 1.325)
    return d.c
