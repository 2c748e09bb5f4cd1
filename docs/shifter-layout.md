# Level-shifter layouts: `lssa_1`, `lsdcvs_1` (t272, double height)

Code: `ostrack/cells/shifters.py` (builders `lssa_1(t, layout)`, `lsdcvs_1(t, layout)` returning
a `db.Cell`). Checks: `tests/test_shifters_layout.py`. Schematics (the reference):
`schematics/lssa_1.cdl`, `schematics/lsdcvs_1.cdl`; circuit reasons in `docs/level-shifters.md`.

| cell | size (W x H) | sites | area | devices (schematic lines / layout fingers) |
|---|---|---|---|---|
| `ostrack_t272__lssa_1` | 10.58 x 5.44 um | 23 x `unithddbl` | 57.6 um^2 | 22 / 30 |
| `ostrack_t272__lsdcvs_1` | 10.58 x 5.44 um | 23 x `unithddbl` | 57.6 um^2 | 17 / 30 |

Both cells are **double height** (two t272 rows, 5.44 um, the kit's `unithddbl` site). For
scale: the kit's `lpflow_lsbuf_lh_isowell_4` is 7.36 x 5.44 um with 22 devices (its spice netlist).

Ports (schematic order): `A VDDL VGND VNB VPB VPWR X`. VPWR = VDDH (1.8 V), VDDL = 0.4 V.
A is an li1 pin (gate contact of MN1, joined on met1/met2 to MNI and MPI), X an li1 pin (the
li1 column between MN3 and MP9 / MP3), VDDL a met2 pin (the strap), VPWR and VGND the met1
rails (VGND twice: bottom and top edge), VPB the VPWR nwell (two pieces, see below), VNB the
substrate.

## 1. Floorplan

```
 y=5.44 VGND rail (met1) ============================================================
        VDDL strap (met2, y 4.81..5.05, full width) ---------------------------------
        T-n  MN2 (AN) + MNI (A), one lvt strip; the lvtn band of the row, whole
        channel: n gate bars | AN li1 | VPB bridge (met1) | p gate bars
        T-p  tapL  MP6(hvt) MP2(hvt)  |  MPI (VDDL island)  |  tapR  MP3+MP5 (rvt, L .65/.3)
 y=2.72 VPWR rail (met1) ============================================================
        B-p  MP1(hvt) MP8+MP9(hvt)    |  island n-tap       |  MP4+MP7 (rvt, L .65/.3)
        channel: n gate bars | p gate bars | NHH / BL met1, NHH met2
        B-n  MN3 (svt, raised) | MN1 (A, lvt); lvtn band with a hole round MN3
 y=0    VGND rail (met1) ============================================================
        |<- left VPWR nwell ->|<-1.27->|<-island->|<-1.27->|<- right VPWR nwell ->|
```

`lssa_1` x plan (um, from the left cell edge): left VPWR nwell -0.19 .. 4.455, VDDL island
5.725 .. 6.765, right VPWR nwell 8.035 .. 10.77; B-p: MP1 0.135..0.815, MP8+MP9 1.085..3.485,
MP4+MP7 8.215..9.975; T-p: tapL at 0.22, MP6 0.575..2.115, MP2 2.385..3.065, MPI 5.905..6.585,
tapR at 8.3, MP3+MP5 8.68..10.44; B-n: MN3 2.375..3.055 (raised), MN1 3.325..8.855;
T-n: MN2+MNI 1.505..8.795 (the L = 0.6 um pull-downs: 8 fingers at 0.88 um pitch). `lsdcvs_1`: left nwell to 5.985, island 7.255..8.295, right nwell
from 9.565; the two L = 4 um pFETs MP1 (B) and MP2 (T) fill the left side.
(`shifters.INFO[cell name]` holds these numbers after a build.)

Why this floorplan:
- VPWR in the middle, VGND at both outer edges: the rows above and below bring only
  p-substrate and n rows near the cell's edges, so no neighbour's nwell comes near the island.
- The p rows carry ~10 um of pFETs plus the island's dead zone. In lssa_1 the width is set by
  the top half's n strip (MN2 + MNI: 8 fingers of L = 0.6 um at 0.88 um pitch), which must end
  under MPI: it pushes the left nwell edge 0.79 um right of where the p strips alone would put it
  (`shifters.py`, the top-half plan), so the cell is 23 sites, not 22.
- Each half has a channel with **two gate-contact rows**: n gates of a multi-finger device are
  joined by a poly bar (licon row just above the widest n finger, licon.14), p gates by a bar
  just below the widest p finger (0.235 um: licon.9 + psdm.5a as Magic checks). So n and p
  gate contacts may sit at the same x. This needs `W_n + W_p <= 1.175 um` per half (poly.2
  between the bars); hence p fingers <= 0.5 um (`P_FINGER_MAX`) and n fingers <= 0.65 um.
- Nets that cross halves go on met2: A, NHH, NLL (`lssa_1`), A, N1, N2 (`lsdcvs_1`), and the
  VDDL column. Vias sit in the channels, never on a rail (tested).
- hvt pFETs on the left of the island, rvt on the right: hvtp is one region over the left
  side of both halves, from lvtn.4b under the hvt diffusions of the bottom half to the mirror of
  that in the top half, so it meets across VPWR and keeps hvtp.4 (0.36) from every rvt gate
  (checked by the builder). MPI (rvt) is in the island, far from hvtp.

## 2. Well separation

- Three nwells: left VPWR piece, VDDL island, right VPWR piece, each spanning both p rows
  (y 1.305 .. 4.135), the island 1.27 um (nwell.2a) from both VPWR pieces. The island holds MPI
  (top half) and its n-tap (bottom half, same x), tied to VDDL by li1 + mcon + via to the VDDL
  met2 column; so Magic's nwell.4 (metal-connected n-tap in every nwell) holds for it.
- Each VPWR piece has its own n-tap (tapL at the left edge, tapR next to the island, top
  half). They are **VPB**, not VPWR: a met1 bridge at y 4.04 (top half) joins them, like the
  VPB met1 of the kit's `lpflow_lsbuf_lh_isowell` cells. So VPB stays a separate pin (the
  schematics have it), the two pieces are one net, and a row's nwell stays connected *through*
  the shifter: in `[ls][ls]` the piece between two islands is bridged to the piece that touches
  a tapped neighbour (without the bridge it would float).
- Each VPWR piece is at least nwell.1 wide by itself (the cell is widened if not; this made
  `lsdcvs_1` 23 sites), so no rule depends on a neighbour's nwell merging.
- n-taps in a p row get their own nsdm reaching down into the n row's nsdm band, with psdm
  cut out; they end nsdm.1/2 under the VPWR rail like the library tap cell's, so the psdm strip
  across VPWR stays nsdm.2 wide next to a tap cell. An implant box closer than nsdm.1 to a cell
  edge reaches the edge.

## 3. VDDL

- One met2 strap, x 0 .. W, y 4.81 .. 5.05 (centre 4.93: `strap_y(t)`, the highest met2 track
  whose 0.24 um strap keeps m2.2 from the rail); with the met2 column down to the island it is the
  VDDL pin (all VDDL met2).
  Abutted shifters continue it (same y in every shifter; flipped shifters put it 0.39 um from
  their bottom edge instead, and stacked shifters' straps stay >= 0.78 um apart).
- It stays 0.15 um (> m2.2) below the top VGND met1 rail (5.20), and no other met2 of the cell
  lies between it and the top edge, so the P&R grid's via stack on the VGND rail (whose met2
  pad stays within the 0.48 um rail) cannot touch it.
- A met2 column at MPI's VDDL source drops from the strap: a via to MPI's source (top
  channel) and, across the VPWR rail (no via there), to the island tap (bottom half).
- VDDL is never on a rail: LVS shows it as its own port; `test_geometry` checks the strap,
  the label on it and the rail clearances.

## 4. The svt MN3 and the lvtn band

The template puts a full-width lvtn band over each n row from the VGND edge (y 0 .. 1.065), so
flipped and abutting rows merge it. MN3 (`nfet_01v8`, svt) cannot sit under it. A plain cut of
the band round MN3 must reach the VGND edge (the gate is <= 0.65 um from it); then two shifters
stacked across a shared VGND rail (one upside down) at some x offsets (e.g. two sites) leave
lvtn pieces meeting corner to corner or closer than lvtn.2 (seen in the array context). So:

- MN3 is raised to y 0.74 .. 1.16: a lvtn.1a (0.38) strip of the band stays along the VGND
  edge under it, and the band gets a hole x = gate +- (0.075 + 0.36), y 0.38 .. 1.065 (lvtn.3a
  round the gate; reaching the cell's side edge if closer than lvtn.1a). A neighbour's band
  across the rail always meets a whole strip.
- Its diffusion now stands above the n band: it gets its own nsdm, and the nwell above it
  starts difftap.9 higher (y 1.5 instead of 1.305, over x = MN3 +- 0.34, reaching the nwell's
  edge at the dead zone only where the tooth left beside it would be narrower than nwell.1; in
  lssa_1 it is 1.06 um wide and stays). MN3 sits inside the cell, not at its edge, where a
  neighbour's nwell overhang (0.19 um into the cell at y 1.305) would be too close.
- Its gate contact is under the diffusion, on the n-row met1 landing track, i.e. on the
  NH (N1) trunk that its gate needs.
- MN3 keeps the schematic's svt (its comment: low leakage at A = 1). If the circuit owner
  accepts `nfet_01v8_lvt` for MN3, it can sit in the n row like MN1 and the hole, the raise and
  the extra nsdm go away (no width change).

## 5. Sizes used (from `SIZES`, checked against the schematics)

Fingers: devices that share a diffusion (`PLAN[cell]["groups"]`) get one finger width, the
widest that splits each total into a finger count of the parity the shared S/D columns need.

`lssa_1`:

| device | model | total W / L (um) | schematic lines | layout fingers |
|---|---|---|---|---|
| MN1 | nfet_01v8_lvt | 3.0 / 0.6 | 3 x 1.0 | 6 x 0.5 |
| MNI | nfet_01v8_lvt | 3.0 / 0.6 | 3 x 1.0 | 6 x 0.5 |
| MN2 | nfet_01v8_lvt | 1.0 / 0.6 | 1 x 1.0 | 2 x 0.5 (shares the strip with MNI) |
| MN3 | nfet_01v8 | 0.42 / 0.15 | 1 | 1 (raised, section 4) |
| MPI | pfet_01v8 | 1.0 / 0.15 | 1 | 1 x 1.0 (island) |
| MP1, MP2 | pfet_01v8_hvt | 0.42 / 0.15 | 1 | 1 |
| MP3, MP4 | pfet_01v8 | 0.42 / 0.65 | 1 | 1 |
| MP5, MP7 | pfet_01v8 | 0.42 / 0.3 | 1 | 1 |
| MP6, MP8 | pfet_01v8_hvt | 1.26 / 0.15 | 3 x 0.42 | 3 x 0.42 |
| MP9 | pfet_01v8_hvt | 0.84 / 0.15 | 1 x 0.84 | 2 x 0.42 (strip with MP8) |

`lsdcvs_1`: MN1, MN2, MNI 4 x 1.0 -> 8 x 0.5 each; MP3 0.84 -> 2 x 0.42 (strip with MP1);
MP1, MP2 0.42 / 4.0 hvt, MN3 0.42 svt, MPI 1.0: one finger each.

**What changed vs the schematic, and why:** only the finger split. n fingers are at most the
n band (0.65 um), p fingers at most 0.5 um (the two gate-contact rows of the channel), so
1.0 um lines become 0.5 um fingers and MP9's 0.84 um two 0.42 um fingers. Total W, L and
flavours are the schematic's. netgen (sky130A setup: `parallel enable`, `{l critical}`,
`{w add}`) merges parallel devices of equal L and compares the summed W: layout 30 devices
merge to 14, schematic 22 to 14, "Circuits match uniquely.", no property errors. That the
sums are really compared is tested (`test_lvs_sees_a_finger_width`: a schematic with MN1 0.5 um
narrower fails). **For the circuit owner:** the schematics split fingers so that each draws
its own mismatch in Monte Carlo; the layout's fingers differ (MN1 6 x 0.5 instead of 3 x 1.0,
MNI 6 x 0.5, MN2 2 x 0.5, MP9 2 x 0.42; lsdcvs MN1/MN2/MNI 8 x 0.5, MP3 2 x 0.42). For MC that
matches the layout, write those lines (LVS passes either way).

Changing sizes: edit `SIZES` (and the schematic). The builders place everything from the
finger counts; checked by building and DRC-ing variants (MN1 4 or 8 um, MNI 3 um, MN2 3 um,
MP3/MP4 L 0.8, MP6/MP8 2.1 um, MPI 0.84 um, lsdcvs MP1/MP2 L 2 um, MN1/MN2 6 um: all DRC clean,
some wider; the 2026-12-16 re-size to L = 0.6 um pull-downs and L 0.65 / 0.3 keepers / boost
diodes went through unchanged except two fixes: the li1 strap from a diode's S/D column to its
gate pad is now as tall as the pad (L 0.3 left a 0.12 um notch, li.3), and a single NL drain
column gets no met1 trunk (a lone mcon pad failed met1.6)). What the floorplan cannot take stops with a message naming the devices, e.g.
MP9 with an odd finger count (MP8 | MP9 share S/D columns), MP1/MP2/MP3-7 with more than one
finger, MPI over 1.0 um, or p fingers wider than the channel allows.

## 6. Verification

`pytest tests/test_shifters_layout.py` (needs `$PDK_ROOT`, magic, netgen, klayout; ~50 s):

| check | result |
|---|---|
| SIZES vs schematics (model, summed W, L per device) | equal |
| geometry: double height on the site grid, strap full width at `strap_y(t)` (t272: 4.93), m2.2 from the VGND rail, nothing on met2 above it, no via within m1.2 of a rail, labels | pass |
| Magic drc(full) + KLayout deck (FEOL, BEOL, OFFGRID), tap context: tap / shifter / tap in both rows | 0 / 0 |
| same, abutment array: 6 double rows of segments `tap a b tap` over every ordered pair of {lssa_1, lsdcvs_1, both mirrored left-right, a pair of library logic cells}, double rows stacked on shared VGND rails, two of them upside down (strap at the bottom), a row of logic cells under and over the array | 0 / 0 |
| same, hd context: sky130_fd_sc_hd tap, inv_1, nand2_1 beside the shifters in both rows and hd rows under and over | 0 / 0 |
| each cell alone: KLayout 0, Magic only LU.2 (no substrate tap, as every library cell) | pass |
| damaged island (0.3 um towards the VPWR nwell) fails Magic and KLayout nwell.2a | caught |
| netgen LVS against `schematics/` via `signoff.run_lvs(gds=, names=, schematics=)` | Circuits match uniquely (both) |
| LVS with a 0.5 um narrower MN1 in the schematic | fails (as it must) |
| t408: `retarget_gds` maps both rows (top one mirrored), keeps every device; LVS at t408 | Circuits match uniquely (both) |

The same contexts run in the library sign-off (`make drc`: `CTX_TAPS2`, `CTX_ARRAY2`,
`CTX_HD2`, from `ostrack/verify/contexts_dbl.py`) on both templates (the hd context only on
t272, whose site is the kit's `unithd`), and LVS of both templates in `make lvs`.
The A and X pins are li1 on a li1 track crossing (`cellgen.pin_access`, checked by
`make viewcheck`, docs/templates.md): A's gate pad is widened to a crossing at y 1.19 (x 7.13
in `lssa_1`, 8.51 in `lsdcvs_1`) over the gate-contact band, X's column gets a tab at y 2.21
(`lssa_1`) or 1.53 (`lsdcvs_1`).

## 7. How the library integrates the cells

- `CELLS` entries (`ostrack/cells/__init__.py`): builder, LEF class `CORE` (no VPWR/VGND taps
  inside, so tapcell still places taps; each shifter's diffusion must be within 15 um of a
  substrate tap, LU.2), `inputs=["A"], outputs=["X"], function={"X": "A"}`,
  `power_domain="both"`, `extra_power={"VDDL": ["met2"]}` (`Entry.extra_power`, passed by
  `build.py` to `lef.macro`), `lsdcvs_1` with `vddl_v=0.90` (it does not convert 0.4 V).
- `views/lef.py`: `SIZE W BY 5.44` from areaid; `SITE unithddbl` (kit tech LEF) on t272 and
  `SITE ostrack408dbl` (0.46 x 8.16, defined at the top of the t408 library LEF, as is
  `ostrack408`) on t408; VPB is the nwell minus the pieces tied to VDDL (the island); VNB the
  cell box minus nwell; VDDL's pin is all its met2 (the strap and the column down to the
  island); its li1 and met1 (MPI source, island tap) go to OBS, so the router sees them.
- `verify/contexts_dbl.py` places a double-height cell over a row pair whose shared middle
  rail is VPWR (bottom row as drawn, top row flipped), single-height neighbours bottom as
  drawn / top flipped, taps in both rows, the pair walk over left-right-mirrored variants,
  double rows stacked and some upside down, logic rows above and below.
- t408: `make build` retargets the shifters with the rest of the library (`Entry.retarget`
  is True for every cell; `retarget_library` skips only cells that set it False).

## 8. The t408 versions (retargeted)

`ostrack build -t t408 --from t272` makes `ostrack_t408__lssa_1` / `__lsdcvs_1` (10.58 x 8.16
um, `ostrack408dbl`) with `ostrack.retarget` (docs/retarget.md, "Double-height cells"):

1. the cell is two source rows high; the bottom row is mapped by the template's band map, the
   top row by the same map seen from its own VGND edge (mirror, map, mirror back), so met2
   crossings, the island and the VPWR nwell pieces stretch;
2. the cell keeps its own wells, implants, Vt layers and rails (mapped): the VDDL island, the
   cut in the VPWR nwell, the hole in the lvtn band round MN3 and the hvtp region are its
   design, not the row's; no full-width template nwell or lvtn band is re-emitted over it;
3. diffusion strips and cuts move rigidly with their centre's band, so MN3 (0.74 .. 1.16,
   across the t272 cut at 0.97) keeps its contacts;
4. only `keep` sizing (same devices; LVS against the same schematics passes).
