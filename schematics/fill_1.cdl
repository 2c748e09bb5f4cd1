* fill_1 -- hand-written schematic, ostrack t272 library
* Filler: no devices (keeps nwell/implant continuity in the row only).
.subckt fill_1 VGND VNB VPB VPWR
.ends fill_1
