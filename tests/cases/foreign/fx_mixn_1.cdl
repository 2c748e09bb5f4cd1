* fx_mixn_1: NAND2, lvt nfet W 0.465 (A) in series with svt nfet W 0.65 (B), svt pfets W 1.0 (tests/cases/foreign/fx_mixn_1.py)
.subckt fx_mixn_1 A B VGND VNB VPB VPWR Y
XMNA Y A mid VNB sky130_fd_pr__nfet_01v8_lvt w=0.465 l=0.15
XMNB mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends fx_mixn_1
