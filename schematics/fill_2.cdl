* fill_2 -- hand-written schematic, ostrack t272 library
* Filler: no devices (keeps nwell/implant continuity in the row only).
.subckt fill_2 VGND VNB VPB VPWR
.ends fill_2
