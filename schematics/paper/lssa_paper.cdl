* lssa_paper -- Lanuzza et al., "An Ultra-Low Voltage Energy Efficient Level Shifter"
* (IEEE TCAS-II), Fig. 1 topology as reconstructed in docs/level-shifters.md, with the
* Table I sizes (all RVT, as the paper gives them) mapped onto SKY130 as directly as the kit allows.
*
* Forced changes (see docs/level-shifters.md, "paper mapping"):
*  - W: SKY130 1.8 V FETs have no model bin (and difftap.2 forbids transistors) below
*    W = 0.42 um. Table I W = 0.24 um becomes 0.42 um; all widths are scaled by the same
*    factor 0.42/0.24 = 1.75 so the W ratios of Table I are kept: MP9 0.36 -> 0.63 um.
*  - L: Table I lengths 0.18 / 0.20 um are legal in SKY130 and kept as they are.
*  - Devices: the paper used regular-Vt devices only -> nfet_01v8 / pfet_01v8.
*  - The input inverter is not in Table I: minimum SKY130 RVT sizes, W 0.42 / L 0.15.
*
* Ports: A (VDDL-domain input), VDDL (low supply), VGND, VNB (p-substrate),
*        VPB (VDDH nwell), VPWR (VDDH, 1.8 V), X (VDDH-domain output, non-inverting).
.subckt lssa_paper A VDDL VGND VNB VPB VPWR X
* input inverter, VDDL domain (not in Table I); its PMOS sits in its own nwell at VDDL
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNI AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* DCVS pull-downs (Table I MN1, MN2 0.24/0.18)
XMN1 NH A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN2 NL AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* p-MOS diode current limiters (MP1, MP2 0.24/0.18): source at the upper node, gate=drain
XMP1 NH NH NHH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XMP2 NL NL NLL VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
* cross-coupled DCVS pull-ups (MP3, MP4 0.24/0.2)
XMP3 NHH NLL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.2
XMP4 NLL NHH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.2
* left pull-up boost (beside MP3): switch MP6 (gate NL) in series with diode MP5 into NHH
XMP6 BH NL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XMP5 NHH NHH BH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
* right pull-up boost (beside MP4): switch MP8 (gate NH) in series with diode MP7 into NLL
XMP8 BL NH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XMP7 NLL NLL BL VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
* split-input output buffer: MP9 (0.36/0.18 -> 0.63/0.18) gated by NHH, MN3 (0.24/0.18) by NH
XMP9 X NHH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.18
XMN3 X NH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends lssa_paper
