* buf_2 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* X = A: input inverter 1 finger, output inverter 2 fingers. 0.4 V and 1.8 V domains.
* NMOS nfet_01v8_lvt W=0.65 L=0.3 (three columns fit 5 sites; L=0.35 needs 6; kit 4),
* PMOS pfet_01v8 W=1.0 L=0.2.
.subckt buf_2 A VGND VNB VPB VPWR X
XMN1 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMP1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMN3 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP3 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends buf_2
