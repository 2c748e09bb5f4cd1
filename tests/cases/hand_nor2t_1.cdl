* hand_nor2t_1: self-tapped NOR2 drawn by hand (tests/cases/handdrawn.py).
* Its own p-tap ties the substrate to VGND and its own n-tap ties the nwell to VPWR:
* shorts: VGND=VNB VPWR=VPB
.subckt hand_nor2t_1 A B VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 Y B n1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends hand_nor2t_1
