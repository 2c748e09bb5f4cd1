* tiehi_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* HI = VPWR through a device (no rail-to-output wire, so LVS sees devices).
* MND: diode-connected NMOS (gate = drain = tn) holds tn at ~0 V; nothing but junction
*      leakage acts on tn, so its state is unique (no latch).
* MPO: PMOS with gate tn, |Vgs| = VDD: pulls HI to VPWR. Static current is junction
*      leakage only. svt devices (no lvt implant needed for a static cell); MPO at L=0.15
*      for the most drive per finger, MND minimum size. One poly column (shared gate tn).
.subckt tiehi_1 VGND VNB VPB VPWR HI
XMND tn tn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO HI tn VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends tiehi_1
