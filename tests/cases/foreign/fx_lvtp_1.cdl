* fx_lvtp_1: NOR2, series lvt pfets W 0.675 L 0.35, parallel svt nfets W 0.65 (tests/cases/foreign/fx_lvtp_1.py)
.subckt fx_lvtp_1 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA mid A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
XMPB Y B mid VPB sky130_fd_pr__pfet_01v8_lvt w=0.675 l=0.35
.ends fx_lvtp_1
