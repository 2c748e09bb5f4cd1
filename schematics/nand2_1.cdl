* nand2_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Y = !(A & B). Series NMOS (A next to Y, as the kit), parallel PMOS; one finger each.
* NMOS nfet_01v8_lvt W=0.65 L=0.35: longest L that keeps two columns in 4 sites.
* PMOS pfet_01v8 W=1.0 L=0.21 (inverter uses 0.2): the series NMOS stack is slightly
*   weaker, so the PMOS is weakened a little to keep the threshold centred; 0.2 loses
*   the high-side margin at fs 125 C / 0.3 V, 0.22 the low side at ss -40 C.
.subckt nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.21
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.21
.ends nand2_1
