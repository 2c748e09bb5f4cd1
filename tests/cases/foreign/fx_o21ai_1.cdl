* fx_o21ai_1: Y = !((A1|A2)&B1), svt nfets W 0.65 / hvt pfets W 1.0 (tests/cases/foreign/fx_o21ai_1.py)
.subckt fx_o21ai_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMN1 Y B1 n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 n0 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 n0 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 Y A2 p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends fx_o21ai_1
