* fill_4 -- hand-written schematic, ostrack t272 library
* Filler: no devices (keeps nwell/implant continuity in the row only).
.subckt fill_4 VGND VNB VPB VPWR
.ends fill_4
