* lssa_1 -- self-adapting pull-up level shifter (Lanuzza et al. topology, docs/level-shifters.md),
* re-sized for SKY130 at VDDL = 0.4 V -> VDDH = 1.8 V. Pre-layout schematic, kit X-device form, W/L in um.
* Ports: A (input, VDDL domain), VDDL (low supply), VGND, VNB (p-substrate), VPB (VDDH nwell),
*        VPWR (VDDH = 1.8 V), X (output, VDDH domain, non-inverting).
* Fingers are separate X lines (W <= 1.0 um each, no nf, no m) so every finger draws its own
* mismatch in Monte Carlo. 27 devices; L = 0.15 um unless noted.
* Why the flavours: at 0.4 V every n-device is sub-threshold; nfet_01v8_lvt gives ~10x the current
* of nfet_01v8 (tt: 48 vs 5 nA/um at VGS 0.4, VDS 1.5). VDDH p-devices that sit at |VGS| ~ 0 in a
* rest state are pfet_01v8_hvt (an rvt pfet leaks ~0.3 nA/um at VGS = 0, tt; an hvt one ~6 fA/um),
* except the long-L keepers MP3/MP4 (see there).
* pfet_01v8_lvt is not used: its off current at the fast-p corner (4.9 nA/um, -25 C) exceeds the
* lvt nfet on-current at 0.4 V in that corner (0.15 nA/um).
.subckt lssa_1 A VDDL VGND VNB VPB VPWR X
* --- input inverter, VDDL domain (A -> AN); its PMOS has its own nwell at VDDL
* MPI: rvt, 1.0 um. rvt, not lvt: an lvt pfet's off current at fast-p corners overwhelms the
*      inverter's nfet. 1.0 um so AN rises within ~0.3 us at tt (it drives 2 um of MN2 gate).
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* MNI: lvt, 4 x 1.0 um. Must pull AN down against MPI's off current at 125 C (slow-p corner) and,
*      at the slow-n -25 C corner (0.15 nA/um), fast enough to release MN2 within the half period.
XMNIa AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMNIb AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMNIc AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMNId AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
* --- DCVS pull-downs
* MN1: lvt, 6 x 1.0 um. Driven by A directly; sets the rise delay by out-pulling the MP1 limiter.
*      6 um is the smallest that converts at the slow-n -25 C corner (4 um fails there).
XMN1a NH A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN1b NH A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN1c NH A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN1d NH A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN1e NH A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN1f NH A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
* MN2: lvt, 2 x 1.0 um. Smaller than MN1 on purpose: it is driven by AN, and its gate is the load the
*      slow VDDL inverter must swing; 2 um keeps AN fast enough at the slow-n corner, and the
*      fall transition is completed by the left pull-up boost.
XMN2a NL AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
XMN2b NL AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
* --- p-MOS diode current limiters (gate = drain = lower node, source = upper node)
* MP1, MP2: hvt, minimum 0.42/0.15. hvt and the same flavour/size class as the boost switches
*      MP8/MP6: at rest the switch sees VSG = the diode drop set by the off pull-down's leakage, so
*      matching flavours keeps the rest current at leakage level. Minimum W = weakest limiter.
XMP1 NH NH NHH VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 NL NL NLL VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* --- cross-coupled DCVS pull-ups (keepers)
* MP3, MP4: rvt 0.42/0.5, the weak keepers (the paper uses 0.2 vs 0.18 um for the same reason);
*      the boosts do the fast pull-up. rvt (not hvt): at the slow-p -25 C corner an hvt keeper is
*      too weak to finish the transition that the other branch's boost has started (the A-fall
*      never completed, at any VDDL); L 0.5 keeps them weak enough for the slow-n -25 C corner.
XMP3 NHH NLL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMP4 NLL NHH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* --- left pull-up boost (beside MP3): switch MP6 (gate NL) in series with diode MP5 into NHH
* MP6, MP8 (switches): hvt, 3 x 0.42/0.15. ~3x the limiter so the boost out-runs the limiter once
*      the opposite node starts to fall (the positive feedback of the paper); hvt for rest leakage.
XMP6a BH NL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6b BH NL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6c BH NL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* MP5, MP7 (boost diodes): rvt 0.42/0.5. rvt so the boost lifts its node to VDDH - |Vtp| quickly;
*      L = 0.5 limits how hard the boost of the *other* branch clamps that branch's upper node
*      while it is being discharged (L 0.3 fails the slow-n corner, 0.7 loses fall margin).
XMP5 NHH NHH BH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* --- right pull-up boost (beside MP4): switch MP8 (gate NH) in series with diode MP7 into NLL
XMP8a BL NH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8b BL NH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8c BL NH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 NLL NLL BL VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
* --- split-input output buffer: MP9 gated by NHH, MN3 gated by NH (NHH - NH = MP1 drop)
* MP9: hvt 0.84/0.15 (one finger). hvt: at A = 0 it rests at VSG ~ 0 (rvt would leak ~0.3 nA).
*      0.84 um drives the 20-inverter load in a few ns even with its gate only down to ~|Vtp|.
XMP9 X NHH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
* MN3: rvt minimum 0.42/0.15; its gate swings rail to rail-minus-VD, rvt for low leakage at A = 1.
XMN3 X NH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends lssa_1
