# Retargeting a 2.72 um cell to the 12-track template

`ostrack retarget IN.gds --from t272 --to t408 [--cell NAME | --all] -o OUT.gds [--sizing keep|fill]`
(Python: `ostrack.retarget.retarget_gds`). The library's t408 cells are made this way from
the t272 GDS (`make build`), never by running the generator a second time.

## What it reads
The layout only. `retarget.extract` finds, with `klayout.db`:
- every diffusion strip (must be a rectangle), its row (n-implant outside nwell, or p-implant
  inside nwell) and device type from the Vt layers over its gates (`lvtn`, `hvtp`);
- every gate on it (poly crossing the strip straight: x, L; W is the strip height);
- nets by connectivity (diff, tap, poly, licon, li1, mcon, met1, via, met2) and pin labels;
- body ties (tap diffusions).
It refuses, naming the cell and the cause: an unreadable file, a missing cell, a cell with
no `areaid.standardc`/`prBoundary` or not on the source row height, layers that are not kit
layers it maps, a diffusion without exactly one implant or in the wrong well, a bent or
partial gate, a device that does not fit the target band. Output is written only when every
requested cell succeeded.

## The vertical map
Both templates share the x grid (site 0.46 um, li1/met1 x tracks), so x is kept. In y, the
source row is cut in three bands at the template's `retarget_cuts_um` (t272: 0.97, 1.38):

| band | what lives there | moves by (t272 -> t408) |
|---|---|---|
| below 0.97 | VGND rail, n-diffusion, n straps, met1 tracks 0.51/0.85 | 0 (stays on VGND) |
| 0.97 .. 1.38 | gate contacts, npc, met1 track 1.19 | +1.05 (to the t408 gate-contact band) |
| above 1.38 | p-diffusion, p straps, met1 tracks 1.53..2.21, VPWR rail | +1.36 (stays on VPWR) |

Each polygon vertex moves with its band, so a shape inside one band is translated and a shape
that crosses a cut (a gate, a vertical wire, a strap) is stretched. The shifts are monotone
(checked), so no two shapes come closer than they were: DRC-clean in, spacing-clean out.
The target's own bands were chosen so that the t272 implant and well edges land exactly on
the t408 ones (e.g. nsdm top 1.015 -> 2.065, nwell bottom 1.305 -> 2.355).

Cuts (licon, mcon, via) and diffusion strips are moved rigidly, by the band of their centre,
so a contact never stretches and a device that straddles a cut (the level shifter's raised
svt nfet) keeps its contacts; everything else still only moves away from it.

### Double-height cells
A cell two rows high (the level shifters: VGND, VPWR, VGND, top row flipped) is mapped row by
row: the bottom row by the map above, the top row by the same map seen from its own VGND edge
(mirror, map, mirror back). The map is continuous at the middle rail and monotone. Such a cell
keeps its own wells, implants, Vt layers and rails (mapped): its VDDL nwell island, the cut in
the VPWR nwell and the hole in the lvtn band are its design, not the row's. Only `keep` sizing.

## What it re-emits from the target template
- the frame: met1/li1 rails with mcons, nwell, areaid.standardc, prBoundary, npc band, the
  lvtn band (t408 puts lvtn over the n row, like t272), power pins and labels;
- every transistor strip with the fingered-FET PCell (`pcells.fet_diffusion`): diffusion,
  gate stripes with poly.8 endcaps, local Vt layer where the template has no band.

## Sizing policy
- `--sizing keep` (default, used for the library): W and L unchanged. The t408 cell then has
  the same devices as the t272 one and passes LVS against the same hand-written schematic.
- `--sizing fill`: each strip grows into the taller target band (n strips upward from VGND,
  p strips downward from VPWR); the report lists every device with its old and new W. A
  schematic with the new W is then needed for LVS. A strip wider than the target band (going
  to a shorter template) is an error under both policies; splitting it into fingers needs a
  new column plan, which the generator, not the retargeter, makes.

## Report
Per cell: old and new area, device count, resized devices, pins, body ties, band shifts, and
seconds (`build/ostrack_t408/retarget.json`). `make bench-retarget` times the whole library
(about 14 ms per cell including GDS read and write; `reports/bench-retarget.md`).
