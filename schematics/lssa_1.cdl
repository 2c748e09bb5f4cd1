* lssa_1 -- self-adapting pull-up level shifter (Lanuzza et al. topology, docs/level-shifters.md),
* re-sized for SKY130 at VDDL = 0.4 V -> VDDH = 1.8 V. Pre-layout schematic, kit X-device form, W/L in um.
* Ports: A (input, VDDL domain), VDDL (low supply), VGND, VNB (p-substrate), VPB (VDDH nwell),
*        VPWR (VDDH = 1.8 V), X (output, VDDH domain, non-inverting).
* Fingers are separate X lines (W <= 1.0 um each, no nf, no m) so every finger draws its own
* mismatch in Monte Carlo. 22 devices; L = 0.15 um unless noted.
* Why the flavours: at 0.4 V every n-device is sub-threshold; nfet_01v8_lvt gives ~10x the current
* of nfet_01v8 (tt: 48 vs 5 nA/um at VGS 0.4, VDS 1.5). VDDH p-devices that sit at |VGS| ~ 0 in a
* rest state are pfet_01v8_hvt (an rvt pfet leaks ~0.3 nA/um at VGS = 0, tt; an hvt one ~6 fA/um),
* except the long-L keepers MP3/MP4 (see there).
* nfet_01v8_lvt pull-downs at L = 0.6 um, not 0.15: the kit's lvt nfet has a strong reverse
* short-channel effect; at VGS = VDS = 0.4 V, per um of W: fs -25 C 0.15 nA (L 0.15) vs 1.65 nA
* (L 0.5) and 2.2 nA (L 0.8); tt 27 C 11.8 vs 30 nA; sf 125 C about equal. Per unit of gate area
* L ~ 0.5-0.6 is the optimum, and it is what makes the slow-n -25 C corner convert with margin
* once the layout's capacitance is on the nodes (the L = 0.15 sizing did not, see docs).
* ad/as/pd/ps: a junction estimate (0.2 um x W per side, perimeter 2W + 0.6 um) so the pre-layout
* benches see layout-like drain capacitance; the kit's netgen setup ignores these properties.
* pfet_01v8_lvt is not used: its off current at the fast-p corner (4.9 nA/um, -25 C) exceeds the
* lvt nfet on-current at 0.4 V in that corner (0.15 nA/um).
.subckt lssa_1 A VDDL VGND VNB VPB VPWR X
* --- input inverter, VDDL domain (A -> AN); its PMOS has its own nwell at VDDL
* MPI: rvt, 1.0 um. rvt, not lvt: an lvt pfet's off current at fast-p corners overwhelms the
*      inverter's nfet. 1.0 um so AN rises within ~0.3 us at tt (it drives 2 um of MN2 gate).
XMPI AN A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.2 as=0.2 pd=2.6 ps=2.6
* MNI: lvt, 3 x 1.0/0.6 um. Must pull AN down against MPI's off current at 125 C (fast-p corner)
*      and, at the slow-n -25 C corner (~2 nA/um at L 0.6), release MN2 early in the half period.
XMNIa AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.6 ad=0.2 as=0.2 pd=2.6 ps=2.6
XMNIb AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.6 ad=0.2 as=0.2 pd=2.6 ps=2.6
XMNIc AN A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.6 ad=0.2 as=0.2 pd=2.6 ps=2.6
* --- DCVS pull-downs
* MN1: lvt, 3 x 1.0/0.6 um. Driven by A directly; sets the rise delay by out-pulling the MP1
*      limiter. 3 um converts at the slow-n -25 C corner in ~1 us with layout-like node caps.
XMN1a NH A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.6 ad=0.2 as=0.2 pd=2.6 ps=2.6
XMN1b NH A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.6 ad=0.2 as=0.2 pd=2.6 ps=2.6
XMN1c NH A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.6 ad=0.2 as=0.2 pd=2.6 ps=2.6
* MN2: lvt, 1 x 1.0/0.6 um. Smaller than MN1 on purpose: it is driven by AN, and its gate is the
*      load the VDDL inverter must swing (MPI is one 1 um finger); the fall transition is
*      completed by the left pull-up boost.
XMN2 NL AN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.6 ad=0.2 as=0.2 pd=2.6 ps=2.6
* --- p-MOS diode current limiters (gate = drain = lower node, source = upper node)
* MP1, MP2: hvt, minimum 0.42/0.15. hvt and the same flavour/size class as the boost switches
*      MP8/MP6: at rest the switch sees VSG = the diode drop set by the off pull-down's leakage, so
*      matching flavours keeps the rest current at leakage level. Minimum W = weakest limiter.
XMP1 NH NH NHH VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.084 as=0.084 pd=1.44 ps=1.44
XMP2 NL NL NLL VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.084 as=0.084 pd=1.44 ps=1.44
* --- cross-coupled DCVS pull-ups (keepers)
* MP3, MP4: rvt 0.42/0.65, the weak keepers (the paper uses 0.2 vs 0.18 um for the same reason);
*      the boosts do the fast pull-up. rvt (not hvt): at the slow-p corners an hvt keeper is
*      too weak to finish the transition that the other branch's boost has started; L 0.65 keeps
*      them weak enough for the stronger L 0.6 pull-downs to win quickly at the slow-n -25 C corner.
XMP3 NHH NLL VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.084 as=0.084 pd=1.44 ps=1.44
XMP4 NLL NHH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.65 ad=0.084 as=0.084 pd=1.44 ps=1.44
* --- left pull-up boost (beside MP3): switch MP6 (gate NL) in series with diode MP5 into NHH
* MP6, MP8 (switches): hvt, 3 x 0.42/0.15. ~3x the limiter so the boost out-runs the limiter once
*      the opposite node starts to fall (the positive feedback of the paper); hvt for rest leakage.
XMP6a BH NL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.084 as=0.084 pd=1.44 ps=1.44
XMP6b BH NL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.084 as=0.084 pd=1.44 ps=1.44
XMP6c BH NL VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.084 as=0.084 pd=1.44 ps=1.44
* MP5, MP7 (boost diodes): rvt 0.42/0.3. rvt so the boost lifts its node to VDDH - |Vtp| quickly;
*      L limits how hard the boost of the *other* branch clamps that branch's upper node while it
*      is being discharged. With the L 0.6 pull-downs, 0.3 is the best slow-n -25 C margin
*      (0.25 costs ~25 % more energy at tt, 0.35-0.4 slows the slow-n fall by 35-75 %).
XMP5 NHH NHH BH VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.084 as=0.084 pd=1.44 ps=1.44
* --- right pull-up boost (beside MP4): switch MP8 (gate NH) in series with diode MP7 into NLL
XMP8a BL NH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.084 as=0.084 pd=1.44 ps=1.44
XMP8b BL NH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.084 as=0.084 pd=1.44 ps=1.44
XMP8c BL NH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.084 as=0.084 pd=1.44 ps=1.44
XMP7 NLL NLL BL VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.084 as=0.084 pd=1.44 ps=1.44
* --- split-input output buffer: MP9 gated by NHH, MN3 gated by NH (NHH - NH = MP1 drop)
* MP9: hvt 0.84/0.15 (one finger). hvt: at A = 0 it rests at VSG ~ 0 (rvt would leak ~0.3 nA).
*      0.84 um drives the 20-inverter load in a few ns even with its gate only down to ~|Vtp|.
XMP9 X NHH VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.168 as=0.168 pd=2.28 ps=2.28
* MN3: rvt minimum 0.42/0.15; its gate swings rail to rail-minus-VD, rvt for low leakage at A = 1.
XMN3 X NH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.084 as=0.084 pd=1.44 ps=1.44
.ends lssa_1
