* tiehi_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* HI = VPWR through a device (no rail-to-output wire, so LVS sees devices).
* MND: diode-connected NMOS (gate = drain = tn) holds tn at ~0 V; nothing but junction
*      leakage acts on tn, so its state is unique (no latch).
* MPO: PMOS (two fingers) with gate tn, |Vgs| = VDD: pulls HI to VPWR; one finger droops
*      1.05 mV under a 1 pA load at ss -40 C, two keep it within 1 mV. Static current is junction
*      leakage only. MND is the lvt nfet: every n row of the library sits under the
*      template's lvtn band (lvtn.3a keeps svt gates 0.36 um from it), and the lvt diode
*      holds tn nearer 0 V. MPO at L=0.15 for the most drive per finger, MND minimum size.
*      One poly column (shared gate tn).
.subckt tiehi_1 VGND VNB VPB VPWR HI
XMND tn tn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPOa HI tn VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPOb HI tn VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends tiehi_1
