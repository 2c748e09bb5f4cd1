* ostrack characteriser test cells (hand-written, X-device form, sized for 0.4 V).
* At 0.4 V tt/27C (combined models) the svt nfet is weaker than the svt pfet per um:
*   nfet W=1.3 (nf=2) L=0.15: 2.04 nA ; pfet W=0.42 L=0.15: 5.01 nA (|Vgs|=|Vds|=0.4 V).
* So the pull-down uses W=2.6 in 4 fingers of 0.65 (~4.1 nA) against a minimum pfet (~5.0 nA).
* The port orders differ on purpose: the characteriser reads them from the .subckt line.

.subckt ostrack_test__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

.subckt ostrack_test__nand2_1 VNB VPB VGND VPWR A Y B
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
