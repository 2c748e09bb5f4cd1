.subckt lsdcvs_1 A VDDL VGND VNB VPB VPWR X
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMNI AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN2 N2 AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMP1 N1 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMP3 X N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN3 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lsdcvs_1
