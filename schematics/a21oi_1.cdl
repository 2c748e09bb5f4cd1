* a21oi_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Y = !((A1 & A2) | B1). NMOS: A1-A2 series stack in parallel with B1.
* PMOS: A1 || A2 from VPWR to p1, then B1 from p1 to Y. One finger each.
* NMOS nfet_01v8_lvt W=0.65 L=0.3: three columns; L=0.3 is the longest that fits
*   5 sites (L=0.35 needs 6; kit a21oi_1 is 4).
* PMOS pfet_01v8 W=1.0 L=0.21: balance for the L=0.3 NMOS (0.2 fails the high-side
*   margin at fs 125 C / 0.3 V, 0.19 fails the output level there).
.subckt a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMPA1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.21
XMPA2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.21
XMPB1 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.21
.ends a21oi_1
