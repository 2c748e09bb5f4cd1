* tielo_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* LO = VGND through a device (no rail-to-output wire).
* MPD: diode-connected PMOS (gate = drain = tp) holds tp at ~VPWR; unique state.
* MNO: NMOS with gate tp, Vgs = VDD: pulls LO to VGND; the lvt nfet, as every nfet under
*      the template's lvtn band (lvtn.3a), at L=0.35 (reverse short-channel effect: most
*      sub-threshold current per finger); MPD minimum width. One poly column (shared gate tp).
.subckt tielo_1 VGND VNB VPB VPWR LO
XMPD tp tp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNO LO tp VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
.ends tielo_1
