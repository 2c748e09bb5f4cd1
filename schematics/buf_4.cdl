* buf_4 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* X = A: input inverter 1 finger, output inverter 4 fingers (as the kit's buf_4).
* NMOS nfet_01v8_lvt W=0.65 L=0.3, PMOS pfet_01v8 W=1.0 L=0.2: five columns, 8 sites
* (kit buf_4: 6). A 2-finger input stage (9 sites) only shortens the fall delay.
.subckt buf_4 A VGND VNB VPB VPWR X
XMN1 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMP1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMN3 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMN4 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMN5 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP3 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP4 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP5 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends buf_4
