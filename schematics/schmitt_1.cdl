* schmitt_1 -- hand-written schematic, ostrack sub-threshold library (t272 rows)
* Schmitt-trigger inverter Y = !A (classic 6-transistor form).
* MN1/MN2 and MP1/MP2: two-high stacks driven by A. Feedback from Y:
*   MNF (drain VPWR, source n1) holds the NMOS stack's mid node high while Y is high,
*   so A must rise further before Y falls (raises VT+);
*   MPF (drain VGND, source p1) holds the PMOS mid node low while Y is low (lowers VT-).
* All NMOS nfet_01v8_lvt W=0.65 L=0.3 (3 columns in 5 sites), all PMOS pfet_01v8
* W=1.0 L=0.2. Feedback devices the same size as the stack: weaker feedback (L=0.5/0.25)
* left only 22 mV of hysteresis at the worst corner, this keeps >40 mV (docs/sizing.md).
.subckt schmitt_1 A VGND VNB VPB VPWR Y
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMN2 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMP2 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
XMNF VPWR Y n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.3
XMPF VGND Y p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.2
.ends schmitt_1
