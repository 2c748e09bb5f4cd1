* fx_a22oi_1: Y = !(A1&A2 | B1&B2), svt nfets W 0.64 / hvt pfets W 1.0 (tests/cases/foreign/fx_a22oi_1.py)
.subckt fx_a22oi_1 A1 A2 B1 B2 VGND VNB VPB VPWR Y
XMN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 Y A1 na VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN3 Y B1 nb VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN4 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 P A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 P A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 Y B1 P VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP4 Y B2 P VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends fx_a22oi_1
