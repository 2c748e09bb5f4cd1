* hand_inv3_1: 3-finger inverter drawn by hand (tests/cases/handdrawn.py).
.subckt hand_inv3_1 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.15
.ends hand_inv3_1
