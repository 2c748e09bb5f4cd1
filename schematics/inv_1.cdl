* inv_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Y = !A. VDD 0.4 V nominal (0.3 V minimum). Sizes from docs/sizing.md (inverter sweep).
* MN0: nfet_01v8_lvt W=0.65 (NMOS row max) L=0.5. In this model the NMOS is the weak side
*      in sub-threshold; lvt + the reverse short-channel effect make L=0.5 the strongest
*      NMOS per finger (24.6 nA vs 7.3 nA at L=0.15, tt 0.4 V) with the least mismatch,
*      and a single column still fits 3 sites (= kit inv_1 width).
* MP0: pfet_01v8 (svt) W=1.0 L=0.2. The PMOS L is the balance knob: L=0.15 leaks and wins
*      at fs 125 C (output stuck), L>=0.22 starves the rise at ss -40 C; 0.2 centres the
*      corner spread of the switching threshold on VDD/2.
.subckt inv_1 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends inv_1
