# Retargeting a 2.72 um cell to the 12-track template

```sh
ostrack retarget IN.gds --from t272 --to t408 [--cell NAME [--cell NAME ...] | --all] -o OUT.gds [--sizing keep|fill]
```
`make` installs the command as `.venv/bin/ostrack` (`. .venv/bin/activate` puts it on PATH); it
runs from any folder, as does `.venv/bin/python -m ostrack retarget ...`.
Python: `ostrack.retarget.retarget_gds(in_gds, src, dst, out_gds, cells=None, sizing="keep")`
(one cell: `retarget_cell`). The library's t408 cells are made this way from the t272 GDS
(`make build` runs `python -m ostrack build -t t408 --from t272`), never by running the
generator a second time.

Output, written together or not at all: `OUT.gds` (the retargeted cells), `OUT.lef` (their
macros, from the new GDS by `ostrack.views.lef`), `OUT.json` and `OUT.md` (the report below).
Existing files of those names are replaced, never written through: each is written to a new
temporary name beside it and renamed over it (`ostrack.outfiles.write_all`), so a file
hard-linked to `OUT.gds` keeps its bytes. None of the four may be a file the run reads, by any
name (`ostrack.outfiles.check`, before any work): the input GDS, the two templates' files or
the kit's tech LEF, whether spelt the same, through `..` or a symlink, or a hard link to it.
`ostrack build -t T --from S` refuses in the same way a target library folder that is the
source's (`-t S --from S`, or a symlink to it).
A cell named `ostrack_<from>__X` comes out as `ostrack_<to>__X`; any other name is kept.
Without `--cell`, every top cell with `areaid.standardc` or `prBoundary` is retargeted (`--all`).

## 1. What it reads: LayoutToNetlist
The layout only. `retarget.netlist_of` runs `klayout.db.LayoutToNetlist` on the flattened cell
with the kit layers diff, tap, poly, licon1, li1, mcon, met1, via, met2, nwell, nsdm, psdm,
lvtn and hvtp:
- devices: one `DeviceExtractorMOS4Transistor` per kit flavour (`tech.DEVICES`). n gates are
  diff & poly under nsdm outside nwell, p gates under psdm inside nwell; each flavour takes
  the gates under exactly its own Vt layer (`nfet_01v8_lvt`: lvtn, `pfet_01v8_hvt`: hvtp, the
  plain ones neither). Bulk: the nwell for pfets, the substrate (all outside nwell) for nfets.
  Each device gives type, W, L, position (gate centre) and its S/G/D/B nets.
- nets through diff S/D, tap, poly, licon, li1, mcon, met1, via, met2, nwell and substrate;
  names from the li1/met1/met2 labels (and VPB/VNB on nwell/pwell labels). A net with two
  labels (a self-tapped cell: VGND and VNB) is named `VGND,VNB`.
- pins: every li1/met1/met2 label and the net it sits on; body ties: every tap, n or p, and
  its net.

The re-emitter still needs shapes: the diffusion strips (rectangles) of each row and the
gates that cross them straight (x, L). This is the placement topology: gate order along each
strip, sharing (several gates on one strip) and breaks (separate strips). `extract` matches
every strip gate to exactly one extracted device (type, W, L, x, y) and refuses a device that
is on no strip, or a strip gate that is not one device.

It reads geometry, not its decomposition: diffusion and poly are merged before strips and
gates are read, LayoutToNetlist joins touching pieces of any layer, and a contact written in
pieces moves as one. W and L may be any value on the kit's 5 nm grid: a device's position
(its gate centre, snapped to the 1 nm database grid) is compared with the strip's to 1 nm,
since a gate whose edges are an odd number of nm apart has its centre half a nm off it.

It refuses, naming the cell and the cause (one line; the CLI exits 2 and writes nothing):
an unreadable file; a missing cell; a cell without its VPB (nwell.label 64/5) or VNB
(pwell.label 64/59) label (its body nets would have no pin names); a cell with no `areaid.standardc`/`prBoundary` or not one
or two source rows high; `--all` on a GDS with no standard cell; layers that are not kit
layers it maps; a diffusion that is not a rectangle, has no implant or both, sits in the wrong
well or has no gate; a bent or partial gate; a gate under no kit flavour (e.g. hvtp over an
nfet) or under parts of two (half under lvtn); a pin label on no metal; a device that does not
fit the target band (for its flavour: see below); `-o` that is a directory, not `.gds`, or in a place it cannot write; an
output (`OUT.gds`, `OUT.lef`, `OUT.json` or `OUT.md`) that is a file the run reads
(`retarget lib.gds ... -o lib.gds`, `-o` a hard link or symlink to the input, an input named
`lib.lef` with `-o lib.gds`; the line names the output, the input and how they are one file).

## 2. The vertical map
Both templates share the x grid (site 0.46 um, li1/met1 x tracks), so x is kept. In y, the
source row is cut in three bands at the template's `retarget_cuts_um` (t272: 0.97, 1.38)
and, for a single-height cell, two more at the rails (half the met1 rail from each row
edge, t272: 0.24 and 2.48), so that the rails stay on the rails while the n band and the p
band may move by their own amounts (`cell_map`):

| band | what lives there | moves by (t272 -> t408) |
|---|---|---|
| below 0.97 | VGND rail, n-diffusion, n straps, met1 tracks 0.51/0.85 | 0 (stays on VGND) |
| 0.97 .. 1.38 | gate contacts, npc, met1 track 1.19 | +1.05 (to the t408 gate-contact band) |
| above 1.38 | p-diffusion, p straps, met1 tracks 1.53..2.21, VPWR rail | +1.36 (stays on VPWR) |

A cell whose devices the threshold scheme (docs/templates.md, ostrack/vt.py) needs
elsewhere gets its own map: a non-lvt nfet under t408's lvtn band must start 0.56 above
VGND, so the cell's whole n band (0.24 .. 0.97) is lifted by what its lowest non-lvt strip
needs (an hd-style nfet at 0.235: +0.325) while the VGND rail zone stays; an hvt or lvt
pfet must end 0.37 under VPWR and start 0.56 above the lvtn band (lvtn.9 + hvtp.3; 0.74 above the
n diffusion), so the p band (1.38 ..
2.48) moves by less than VPWR does (an hd-style pfet ending at 2.485: 1.36 - 0.135). Shapes
that cross a rail cut (straps to the rail, gate endcaps) are stretched. The five shifts
(VGND rail, n band, gate band, p band, VPWR rail) must be monotone; a cell whose needs would
cross them, or whose flavoured pfets span more than the window, is refused in one line.
For our own cells both lifts are zero and the map is the three-band one: their t408 layout
is unchanged shape for shape.

Each polygon vertex moves with its band, so a shape inside one band is translated and a shape
that crosses a cut (a gate, a vertical wire, a strap) is stretched. The shifts are monotone
(checked), so no two shapes come closer than they were and shapes that touched still touch:
DRC-clean in, spacing-clean out, and the wiring (the cell's own routing) is carried over.
The target's own bands were chosen so that the t272 implant and well edges land exactly on
the t408 ones (e.g. nsdm top 1.015 -> 2.065, nwell bottom 1.305 -> 2.355).

Cuts (licon, mcon, via) and diffusion strips are moved rigidly, by the band of their centre,
so a contact never stretches and a device that straddles a cut (the level shifter's raised
svt nfet) keeps its contacts; everything else still only moves away from it. In a
single-height cell a contact inside a diffusion strip moves with that strip.

### Double-height cells
A cell two rows high (the level shifters: VGND, VPWR, VGND, top row flipped) is mapped row by
row: the bottom row by the map above, the top row by the same map seen from its own VGND edge
(mirror, map, mirror back). The map is continuous at the middle rail and monotone. Such a cell
keeps its own wells, implants, Vt layers and rails (mapped): its VDDL nwell island, the cut in
the VPWR nwell and the hole in the lvtn band are its design, not the row's. Only `keep` sizing.

## 3. What it re-emits from the target template
- the frame: met1/li1 rails with mcons at the target pitch, nwell, areaid.standardc,
  prBoundary, npc band, power pins and labels; the width is rounded up to whole sites;
- every transistor strip with the fingered-FET PCell (`pcells.fet_diffusion`): diffusion,
  gate stripes with poly.8 endcaps;
- the threshold layers by `vt.layers`: the template's lvtn band over the n half with a notch
  for each non-lvt nfet, and an hvtp or lvtn island for each hvt or lvt pfet strip
  (docs/templates.md, "Threshold flavours"); the source's own lvtn and hvtp are not carried
  over. The result is checked inside the cell (enclosure, spacing to other flavours' gates,
  lvtn.9, widths and spacings) and a cell that cannot get its flavours so is refused.

The source's own shapes are carried over unless the frame already covers them (its rails
and rail contacts, its well band): a rail drawn as Magic writes it (li1 0.19 tall, straps
ending at its edge, everything in pieces) keeps every strap. Within the height of the met1
rail, li1 is then the frame's rail plus each strap that leaves the rail zone, carried to
it, so a taller source rail does not reach into the next row. A source mcon on the frame's
li1 rail under its met1 rail is a rail contact and is redrawn at the target pitch; any
other source mcon stays, and a frame rail contact closer than ct.2 to it is left out. A
source nwell is kept where it reaches beyond the template's band (a cell's own well edges).

## 4. Pins on the target's tracks
A LEF pin is usable by the router when an mcon-sized box (0.17 x 0.17, `ct.1`) centred on a
crossing of an li1 x track and an li1 y track of the template lies inside the pin's li1. The
middle band moves by +1.05 um, which is not a multiple of the 0.34 um y pitch (3 pitches +
0.03), so a t272 pin that just covers the 1.19 track lands 0.03 um off the 2.21 track. After
emission, `place_pins` checks every signal pin (a library cell's inputs and outputs, or for
another cell every labelled net that is no supply or body) and, where no crossing is covered,
adds the smallest straight li1 extension (up, down, left or right) that covers one within one
pitch and is DRC-safe: li.3 (0.17 um) to every other li1 and to half of it from the cell
edge (the neighbour keeps the other half), no new li.1/li.3 violation within the pin. Where no
straight extension fits (a pad between two neighbours closer than a track box and li.3 on
each side, common in hd-style cells), one with a single bend is tried, up to two pitches
away: a stub li.1 wide from the pad to the crossing's row and an arm along it (or the arm
first), under the same checks; the library's own pins never need one. A pin it
cannot place is listed under `pins off track` in the report and the log, naming cell and pin.
A pin with no li1 (met1 only) is checked on the met1 tracks and never moved.

On the library (t272 -> t408) no pin is extended: every signal pin of a t272 cell already
holds a 0.17 um box on an li1 x and y track crossing, and its gate pad (0.33 um tall) still
holds one after the +1.05 um shift. `pins extended` is 0 for every cell in
`build/ostrack_t408/retarget.json` and in reports/bench-retarget.md, which `make test` makes
again and compares (`make reportcheck`). Cells drawn by others do need it: the hand-drawn test
cells (tests/cases/handdrawn.py) get one extension each in hand_inv3_1 and hand_nand2b_1 and
three in hand_nor2t_1 (`tests/test_retarget.py::test_library_pins_on_track_crossings`); the
0.03 um case is `tests/test_retarget.py::test_pin_extended_onto_crossing`. No pin of the
library, of those cells or of the cells in tests/cases/foreign is off track.

## 5. Verification: the netlists must be equal
The new cell is extracted again the same way and
- its devices must be exactly the emitted ones (type, W, L, x, y), and
- its netlist is compared with the source's by `klayout.db.NetlistComparer`: devices with
  W and L (to 0.1 nm), every net with the same device terminals, nets and top-level pins by
  name (a label that moved to another net fails). Under `--sizing fill` the source netlist
  is compared with each resized device's new W.

If anything differs, the cell is refused and nothing is written, with the first difference,
e.g. `cell ostrack_t272__inv_1: the retargeted netlist differs from the source (source net Y:
retargeted Y (lost pfet_01v8.S/D)); not written`. The report says `netlist: equal` for each
cell written. (The sign-off still runs Magic DRC and netgen LVS on the result; this check
makes a wrong wire fail at the retargeter, before any of that.)

## Sizing policy
- `--sizing keep` (default, used for the library): W and L unchanged. The t408 cell then has
  the same devices as the t272 one and passes LVS against the same hand-written schematic.
- `--sizing fill`: each strip grows into the taller target band (n strips upward from VGND,
  p strips downward from VPWR); the report lists every device with its old and new W. A
  schematic with the new W is then needed for LVS. A strip wider than the target band (going
  to a shorter template) is an error under both policies; splitting it into fingers needs a
  new column plan, which the generator, not the retargeter, makes. Double-height cells
  accept only `keep` (an error names the cell).

## Report
`OUT.json` (and `build/ostrack_t408/retarget.json` for the library) holds per cell: old and new
name, area and width, device count, resized devices (device, x, L, old and new W), the
netlist comparison, pins and their roles, body ties, pins extended (crossing and the li1 box
added), pins off track, band shifts and seconds. `OUT.md` is the same as a table.
`make bench-retarget` times the whole library as the CLI runs it (`reports/bench-retarget.md`,
including both extractions and the comparison; the bound is spec.yaml
`bounds.retarget_s_max` per cell). Its seconds depend on the machine; everything else in it is
compared with a fresh run by `make reportcheck`.
