* fx_inv_3: inverter, 3 fingers each: svt nfets W 0.64 / svt pfets W 1.0 (tests/cases/foreign/fx_inv_3.py)
.subckt fx_inv_3 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends fx_inv_3
