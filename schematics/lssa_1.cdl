.subckt lssa_1 A VDDL VGND VNB VPB VPWR X
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMNI AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN1 NH A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN2 NL AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMP1 NH NH NHH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 NL NL NLL VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 NHH NLL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XMP4 NLL NHH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
XMP6 BH NL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP5 NHH NHH BH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP8 BL NH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP7 NLL NLL BL VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP9 X NHH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMN3 X NH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lssa_1
