* fx_tbuf_1: self-tapped buffer X = A, two svt inverter stages (tests/cases/foreign/fx_tbuf_1.py).
* Its own p-tap ties the substrate to VGND and its own n-tap ties the nwell to VPWR:
* shorts: VGND=VNB VPWR=VPB
.subckt fx_tbuf_1 A VGND VNB VPB VPWR X
XMN1 nA A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 nA A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.66 l=0.15
XMN2 X nA VGND VNB sky130_fd_pr__nfet_01v8 w=0.59 l=0.15
XMP2 X nA VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends fx_tbuf_1
