# Cells drawn by others, retargeted t272 -> t408 (`make retarget-foreign`)

10 hd-abutting cells drawn by scripts of their own (tests/cases/foreign, gdstk; not by the ostrack generator, not from any kit cell), retargeted with `--sizing keep`. Each is DRC clean (Magic drc(full), KLayout deck) and LVS clean at 2.72 um between taps and between hd cells, and its t408 version between taps and in an abutment array with the library's own cells (tests/test_foreign.py, in `make test`).

Lift: how far the cell's n band and p band moved beyond the template's plain map (ostrack/vt.py: a non-lvt nfet sits in a notch of the lvtn band above a lvtn.1a strip; an hvt or lvt pfet's island keeps lvtn.9 from that band and half of hvtp.2 from VPWR). Seconds: extraction, re-emission, re-extraction and netlist comparison; fastest of 3 runs.

| cell | features | devices | area t272 um2 | area t408 um2 | n band, p band moved um | netlist | pins off track | s |
|---|---|---|---|---|---|---|---|---|
| fx_a22oi_1 | several diffusion strips in a row: broken n diffusion (two strips, difftap.3 0.27); two series nfet stacks (svt); series-parallel hvt pfets (hvtp band); wide shared p S/D column; li1 strap bridging the diffusion break; met1 wiring (P net, Y n-to-p); hd-style li1 pins | nfet_01v8, pfet_01v8_hvt | 7.5072 | 11.2608 | +0.325, -0.135 | equal (8 devices) | - | 0.024 |
| fx_hvmix_1 | mixed pfet flavours (hvt + svt) on separate p diffusions; local hvtp box (not the frame's band), 0.38 inside cell/row edges; odd-nm W (0.655 hvt, 0.985 svt); p strips of different heights (span 1.0); svt nfet series stack without a middle contact; li1 bar over the p row; hd-style li1 pins | nfet_01v8, pfet_01v8, pfet_01v8_hvt | 6.256 | 9.384 | +0.325, +0.000 | equal (4 devices) | - | 0.016 |
| fx_inv_1 | Magic-style rails (li1 0.19 tall, straps end at its edge); shapes cut into pieces; odd-nm W (0.645, 0.985); svt nfet; hvt pfet (hvtp band); hd-style li1 pins | nfet_01v8, pfet_01v8_hvt | 3.7536 | 5.6304 | +0.325, -0.135 | equal (2 devices) | - | 0.011 |
| fx_inv_3 | odd finger count: 3 fingers per device, shared diffusion; svt nfet; svt pfet (no hvtp); poly jog: a poly bar with a jog (Z polygon, 90-degree corners) joining the gates; widened middle S/D column; met1 wire joining the Y columns; hd-style li1 pins | nfet_01v8, pfet_01v8 | 6.256 | 9.384 | +0.325, +0.000 | equal (6 devices) | - | 0.016 |
| fx_lvtp_1 | lvt pfets L 0.35 (series stack, no contact between the gates); local lvtn box in the p row (0.38 inside cell/row edges); lvt pfet gates >= 0.60 from the side edges (lvtn.9 to hd hvt pfets); poly width step 0.35 -> 0.15 between rows; svt nfets in parallel; odd-nm W (0.675); li1 bar over the p row; hd-style li1 pins | nfet_01v8, pfet_01v8_lvt | 6.256 | 9.384 | +0.325, +0.000 | equal (4 devices) | - | 0.013 |
| fx_mixn_1 | mixed nfet flavours (lvt + svt) on separate n diffusions; local lvtn box in the n row (0.38 inside side edges, 0.24 above the row edge); series stack split over two strips, joined in li1; odd-nm W (0.465); svt pfets W 1.0; li1 bar over the p row; hd-style li1 pins | nfet_01v8, nfet_01v8_lvt, pfet_01v8 | 6.256 | 9.384 | +0.325, +0.000 | equal (4 devices) | - | 0.015 |
| fx_nand3_1 | 3 series svt nfets on one diffusion (uncontacted internal nodes); 3 parallel hvt pfets sharing diffusion (hvtp band); odd-nm W (n 0.555); staggered poly contacts (left of / on / right of the gate); met2 n-to-p strap with two vias; met1 joining the p Y columns; hd-style li1 pins | nfet_01v8, pfet_01v8_hvt | 5.0048 | 7.5072 | +0.325, -0.135 | equal (6 devices) | - | 0.019 |
| fx_nor3_1 | 3 parallel svt nfets, shared diffusion; 3 series hvt pfets, uncontacted inner nodes; gate pads offset from their gates; met1 wiring for Y; odd-nm W (pfet 0.985); hvt pfet (hvtp band); hd-style li1 pins | nfet_01v8, pfet_01v8_hvt | 5.0048 | 7.5072 | +0.325, -0.135 | equal (6 devices) | - | 0.019 |
| fx_o21ai_1 | svt nfets, shared and broken diffusion; li1 bar across a diffusion break; met2 wiring for n0 (via 0.15, 0.055/0.085 enclosures); hvt pfets: 2 series (uncontacted inner node) parallel to 1; Y on li1 around a strap; gate pads offset from their gates; hd-style li1 pins | nfet_01v8, pfet_01v8_hvt | 7.5072 | 11.2608 | +0.325, -0.135 | equal (6 devices) | - | 0.018 |
| fx_tbuf_1 | self-tapped: p-tap VGND + n-tap VPWR inside the cell; internal well or implant edges: local nsdm/psdm (psdm window round the p-tap, nsdm column on a shoulder round the n-tap); internal nwell edge (reaches 0.14 lower around the n-tap); poly runner across the tap column, jogged gate (90-degree corners); li1 jog on X; svt nfets; svt pfets; hd-style li1 pins | nfet_01v8, pfet_01v8 | 7.5072 | 11.2608 | +0.325, +0.000 | equal (4 devices) | - | 0.015 |

Refused, as they must be (one line naming the cell and the cause):

- fx_nobody_1: no VPB/VNB body labels (refused, naming the label)
