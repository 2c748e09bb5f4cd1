* fx_nor3_1: NOR3, svt nfets W 0.65 / series hvt pfets W 0.985 (tests/cases/foreign/fx_nor3_1.py)
.subckt fx_nor3_1 A B C VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMP2 n2 B n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
XMP3 Y C n2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends fx_nor3_1
