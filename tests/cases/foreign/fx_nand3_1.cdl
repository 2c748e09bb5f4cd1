* fx_nand3_1: NAND3, svt nfets W 0.555 in series / hvt pfets W 1.0 in parallel (tests/cases/foreign/fx_nand3_1.py)
.subckt fx_nand3_1 A B C VGND VNB VPB VPWR Y
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XMN2 n2 B n1 VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XMN3 Y C n2 VNB sky130_fd_pr__nfet_01v8 w=0.555 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends fx_nand3_1
