* nor2_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Y = !(A | B). Parallel NMOS, series PMOS (A next to VPWR, B next to Y, as the kit).
* NMOS nfet_01v8_lvt W=0.65 L=0.35 (two columns in 4 sites).
* PMOS pfet_01v8 W=1.0 L=0.2, one finger each: in sub-threshold the conducting stack
*   device is deep in the linear region, so the two-high stack costs little; L=0.19 or a
*   second PMOS finger per input (7 sites) loses margin at fs 125 C / 0.3 V.
.subckt nor2_1 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends nor2_1
