* buf_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* X = A: two inverters, one finger per device. Serves the 0.4 V and the 1.8 V domains.
* NMOS nfet_01v8_lvt W=0.65 L=0.35 (two columns in 4 sites; kit buf_1 is 3),
* PMOS pfet_01v8 W=1.0 L=0.2 (the inverter balance). Internal node a_n (not "x":
* SPICE is case-insensitive and would merge it with the output X).
.subckt buf_1 A VGND VNB VPB VPWR X
XMN1 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMP1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends buf_1
