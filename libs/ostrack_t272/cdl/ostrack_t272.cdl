* ostrack_t272: hand-written schematics (schematics/*.cdl), renamed; not from layout

* tap_1 -- hand-written schematic, ostrack t272 library
* Well/substrate tap: VPWR-VPB and VGND-VNB are tied by the tap diffusion in the layout;
* no devices in the schematic (LVS compares ports only).
* shorts: VPWR=VPB VGND=VNB
.subckt ostrack_t272__tap_1 VGND VNB VPB VPWR
.ends

* fill_1 -- hand-written schematic, ostrack t272 library
* Filler: no devices (keeps nwell/implant continuity in the row only).
.subckt ostrack_t272__fill_1 VGND VNB VPB VPWR
.ends

* fill_2 -- hand-written schematic, ostrack t272 library
* Filler: no devices (keeps nwell/implant continuity in the row only).
.subckt ostrack_t272__fill_2 VGND VNB VPB VPWR
.ends

* fill_4 -- hand-written schematic, ostrack t272 library
* Filler: no devices (keeps nwell/implant continuity in the row only).
.subckt ostrack_t272__fill_4 VGND VNB VPB VPWR
.ends

* inv_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Y = !A. VDD 0.4 V nominal (0.3 V minimum). Sizes from docs/sizing.md (inverter sweep).
* MN0: nfet_01v8_lvt W=0.65 (NMOS row max) L=0.5. In this model the NMOS is the weak side
*      in sub-threshold; lvt + the reverse short-channel effect make L=0.5 the strongest
*      NMOS per finger (24.6 nA vs 7.3 nA at L=0.15, tt 0.4 V) with the least mismatch,
*      and a single column still fits 3 sites (= kit inv_1 width).
* MP0: pfet_01v8 (svt) W=1.0 L=0.2. The PMOS L is the balance knob: L=0.15 leaks and wins
*      at fs 125 C (output stuck), L>=0.22 starves the rise at ss -40 C; 0.2 centres the
*      corner spread of the switching threshold on VDD/2.
.subckt ostrack_t272__inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends

* inv_2 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Y = !A, twice the drive of inv_1: two fingers per side (two poly columns).
* NMOS L=0.35 (not 0.5): two columns at L=0.5 would cost 5 sites, at L=0.35 they fit 4
*   (kit inv_2: 3; the extra site is the price of L>0.15, which sub-threshold needs).
* PMOS svt L=0.2 as inv_1 (same balance).
.subckt ostrack_t272__inv_2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends

* nand2_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Y = !(A & B). Series NMOS (A next to Y, as the kit), parallel PMOS; one finger each.
* NMOS nfet_01v8_lvt W=0.65 L=0.35: longest L that keeps two columns in 4 sites.
* PMOS pfet_01v8 W=1.0 L=0.21 (inverter uses 0.2): the series NMOS stack is slightly
*   weaker, so the PMOS is weakened a little to keep the threshold centred; 0.2 loses
*   the high-side margin at fs 125 C / 0.3 V, 0.22 the low side at ss -40 C.
.subckt ostrack_t272__nand2_1 A B VGND VNB VPB VPWR Y
XMNA Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.21
XMPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.21
.ends

* nor2_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Y = !(A | B). Parallel NMOS, series PMOS (A next to VPWR, B next to Y, as the kit).
* NMOS nfet_01v8_lvt W=0.65 L=0.35 (two columns in 4 sites).
* PMOS pfet_01v8 W=1.0 L=0.2, one finger each: in sub-threshold the conducting stack
*   device is deep in the linear region, so the two-high stack costs little; L=0.19 or a
*   second PMOS finger per input (7 sites) loses margin at fs 125 C / 0.3 V.
.subckt ostrack_t272__nor2_1 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMPA p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMPB Y B p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends

* a21oi_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Y = !((A1 & A2) | B1). NMOS: A1-A2 series stack in parallel with B1.
* PMOS: A1 || A2 from VPWR to p1, then B1 from p1 to Y. One finger each.
* NMOS nfet_01v8_lvt W=0.65 L=0.3: three columns; L=0.3 is the longest that fits
*   5 sites (L=0.35 needs 6; kit a21oi_1 is 4).
* PMOS pfet_01v8 W=1.0 L=0.21: balance for the L=0.3 NMOS (0.2 fails the high-side
*   margin at fs 125 C / 0.3 V, 0.19 fails the output level there).
.subckt ostrack_t272__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMNA2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMPA1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.21
XMPA2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.21
XMPB1 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.21
.ends

* schmitt_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Schmitt-trigger inverter Y = !A (classic 6-transistor form).
* MN1/MN2 and MP1/MP2: two-high stacks driven by A. Feedback from Y:
*   MNF (drain VPWR, source n1) holds the NMOS stack's mid node high while Y is high,
*   so A must rise further before Y falls (raises VT+);
*   MPF (drain VGND, source p1) holds the PMOS mid node low while Y is low (lowers VT-).
* All NMOS nfet_01v8_lvt W=0.65 L=0.3 (3 columns in 5 sites), all PMOS pfet_01v8
* W=1.0 L=0.2. Feedback devices the same size as the stack: weaker feedback (L=0.5/0.25)
* left only 22 mV of hysteresis at the worst corner, this keeps >40 mV (docs/sizing.md).
.subckt ostrack_t272__schmitt_1 A VGND VNB VPB VPWR Y
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMN2 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP2 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMNF VPWR Y n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMPF VGND Y p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends

* buf_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* X = A: two inverters, one finger per device. Serves the 0.4 V and the 1.8 V domains.
* NMOS nfet_01v8_lvt W=0.65 L=0.35 (two columns in 4 sites; kit buf_1 is 3),
* PMOS pfet_01v8 W=1.0 L=0.2 (the inverter balance). Internal node a_n (not "x":
* SPICE is case-insensitive and would merge it with the output X).
.subckt ostrack_t272__buf_1 A VGND VNB VPB VPWR X
XMN1 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMP1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
XMP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends

* buf_2 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* X = A: input inverter 1 finger, output inverter 2 fingers. 0.4 V and 1.8 V domains.
* NMOS nfet_01v8_lvt W=0.65 L=0.3 (three columns fit 5 sites; L=0.35 needs 6; kit 4),
* PMOS pfet_01v8 W=1.0 L=0.2.
.subckt ostrack_t272__buf_2 A VGND VNB VPB VPWR X
XMN1 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMP1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMN3 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP3 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends

* buf_4 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* X = A: input inverter 1 finger, output inverter 4 fingers (as the kit's buf_4).
* NMOS nfet_01v8_lvt W=0.65 L=0.3, PMOS pfet_01v8 W=1.0 L=0.2: five columns, 8 sites
* (kit buf_4: 6). A 2-finger input stage (9 sites) only shortens the fall delay.
.subckt ostrack_t272__buf_4 A VGND VNB VPB VPWR X
XMN1 a_n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMP1 a_n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMN2 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMN3 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMN4 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMN5 X a_n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMP2 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP3 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP4 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP5 X a_n VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends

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
.subckt ostrack_t272__tiehi_1 VGND VNB VPB VPWR HI
XMND tn tn VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPOa HI tn VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMPOb HI tn VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

* tielo_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* LO = VGND through a device (no rail-to-output wire).
* MPD: diode-connected PMOS (gate = drain = tp) holds tp at ~VPWR; unique state.
* MNO: NMOS with gate tp, Vgs = VDD: pulls LO to VGND; the lvt nfet, as every nfet under
*      the template's lvtn band (lvtn.3a), at L=0.35 (reverse short-channel effect: most
*      sub-threshold current per finger); MPD minimum width. One poly column (shared gate tp).
.subckt ostrack_t272__tielo_1 VGND VNB VPB VPWR LO
XMPD tp tp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMNO LO tp VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.35
.ends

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
.subckt ostrack_t272__lssa_1 A VDDL VGND VNB VPB VPWR X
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
.ends

* lsdcvs_1 -- plain DCVS level shifter for comparison (VDDL inverter, cross-coupled PMOS pair,
* NMOS pull-downs, output inverter at VDDH). Same device flavours as lssa_1 (lvt pull-downs, rvt
* VDDL input pfet, hvt VDDH pfets) but not its sizes: the pull-downs here are L 0.15 um (lssa_1's
* are L 0.6, ~7x the lvt current per um at the slow-n -25 C corner; make dcvs-limit).
* Ports as lssa_1. Fingers are separate X lines (W <= 1.0 um). 17 devices.
* Without current limiters the lvt pull-downs (0.4 V gate) must out-pull a pull-up PMOS at VSG = 1.8 V.
* Even hvt at L = 4 um (~1 uA) that needs VDDL ~ 0.6 V at tt; L = 8 / 15 um still fails at 0.4 V
* (measured), so the plain DCVS is sized at a practical L = 4 um and is expected to fail at 0.4 V;
* at the slow-n -25 C corner even L 1 pull-downs need ~160 um per side (docs/level-shifters.md).
.subckt ostrack_t272__lsdcvs_1 A VDDL VGND VNB VPB VPWR X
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
.ends
