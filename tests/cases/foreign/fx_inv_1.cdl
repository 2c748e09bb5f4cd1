* fx_inv_1: inverter, svt nfet W 0.645 / hvt pfet W 0.985 (tests/cases/foreign/fx_inv_1.py)
.subckt fx_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.985 l=0.15
.ends fx_inv_1
