* inv_2 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Y = !A, twice the drive of inv_1: two fingers per side (two poly columns).
* NMOS L=0.35 (not 0.5): two columns at L=0.5 would cost 5 sites, at L=0.35 they fit 4
*   (kit inv_2: 3; the extra site is the price of L>0.15, which sub-threshold needs).
* PMOS svt L=0.2 as inv_1 (same balance).
.subckt inv_2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends inv_2
