* fx_hvmix_1: NAND2, hvt pfet W 0.655 (A) and svt pfet W 0.985 (B) on separate strips, svt nfets W 0.65 (tests/cases/foreign/fx_hvmix_1.py)
.subckt fx_hvmix_1 A B VGND VNB VPB VPWR Y
XMNA Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.655 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.985 l=0.15
.ends fx_hvmix_1
