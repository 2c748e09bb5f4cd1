* hand_nand2b_1: NAND2 drawn by hand (tests/cases/handdrawn.py). The pull-down is two
* series stacks in parallel, each with B next to Y and A next to VGND; their inner nodes
* (n1a, n1b) are separate uncontacted diffusions.
.subckt hand_nand2b_1 A B VGND VNB VPB VPWR Y
XMN1 n1a A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMN2 Y B n1a VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMN3 Y B n1b VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMN4 n1b A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP3 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends hand_nand2b_1
