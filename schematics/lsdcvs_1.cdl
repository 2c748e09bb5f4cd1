* lsdcvs_1 -- plain DCVS level shifter for comparison (VDDL inverter, cross-coupled PMOS pair,
* NMOS pull-downs, output inverter at VDDH). Same device flavours as lssa_1 (lvt pull-downs, rvt
* VDDL input pfet, hvt VDDH pfets) but not its sizes: the pull-downs here are L 0.15 um (lssa_1's
* are L 0.6, ~7x the lvt current per um at the slow-n -25 C corner; make dcvs-limit).
* Ports as lssa_1. Fingers are separate X lines (W <= 1.0 um). 17 devices.
* Without current limiters the lvt pull-downs (0.4 V gate) must out-pull a pull-up PMOS at VSG = 1.8 V.
* Even hvt at L = 4 um (~1 uA) that needs VDDL ~ 0.6 V at tt; L = 8 / 15 um still fails at 0.4 V
* (measured), so the plain DCVS is sized at a practical L = 4 um and is expected to fail at 0.4 V;
* at the slow-n -25 C corner even L 1 pull-downs need ~160 um per side (docs/level-shifters.md).
.subckt lsdcvs_1 A VDDL VGND VNB VPB VPWR X
* input inverter, VDDL domain, as in lssa_1 (MPI rvt 1.0 um in a VDDL nwell; MNI lvt 4 x 1.0 um)
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMNIa AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMNIb AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMNIc AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMNId AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
* MN1, MN2: lvt 4 x 1.0 um each (symmetric DCVS)
XMN1a N1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN1b N1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN1c N1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN1d N1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN2a N2 AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN2b N2 AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN2c N2 AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN2d N2 AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
* MP1, MP2: cross-coupled pull-ups, hvt 0.42/4.0: weakest practical pull-up (area ~ 1 finger of L 4)
XMP1 N1 N2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4.0
XMP2 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4.0
* output inverter at VDDH, driven by N1 (A = 1 -> N1 = 0 -> X = 1): same as lssa_1's buffer
XMP3 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN3 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lsdcvs_1
