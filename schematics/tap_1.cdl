* tap_1 -- hand-written schematic, ostrack t272 library
* Well/substrate tap: VPWR-VPB and VGND-VNB are tied by the tap diffusion in the layout;
* no devices in the schematic (LVS compares ports only).
* shorts: VPWR=VPB VGND=VNB
.subckt tap_1 VGND VNB VPB VPWR
.ends tap_1
