# Row templates

Two templates, one YAML file each under `ostrack/templates/`. Every generator, the LEF
writer, the retargeter and the P&R platform read these numbers; nothing else hard-codes
row geometry. `ostrack/templates.py` checks each file against the kit rules on load and
names the rule a bad number breaks (tests in `tests/test_templates.py`).

`-t` takes a built-in name or the path of a YAML file, so a template of your own can be
tried without adding it to the package: copy `t408.yaml`, change `name` and the numbers,
then `python -m ostrack build -t my.yaml --from t272 -o build` (retargeted, as t408 is;
`--cell tap_1` builds one cell with the generator, `--from t272 --cell inv_1` retargets one). A bad file stops
with one line naming the file and the key, exit status 2, and nothing written: `ostrack: error: <file>: <key>:
<what> (<rule>: ...)` where a kit rule is broken (e.g. `(li.1: min li1 width, 0.17 um)`), and without the rule
for a malformed value (`lvtn_n_band = 3 is not true or false`, a number off the kit's 0.005 um grid).

Rule names are the kit's (Magic `sky130A.tech` / KLayout `sky130A_mr.drc`), values in um.

## t272 — 2.72 um rows that abut `sky130_fd_sc_hd`

Every edge that a neighbour sees is the hd value, so a t272 cell may sit next to an hd
cell in one row (checked: `CTX_HD_t272`, our cells between hd tap and hd inv_1). In flipped
rows, a t272 cell must not be diagonal to hd cells across a shared rail (the threshold
implants meet corner to corner; README "t272 beside sky130_fd_sc_hd cells", `make hdmix`).

| number | value | reason |
|---|---|---|
| height | 2.72 | hd row height; 8 met1 tracks of 0.34 |
| site | `unithd`, 0.46 | hd's site, so t272 cells place in hd rows |
| met1 rails | 0.48 wide, centred on y=0 and y=2.72 | hd rail: shared by abutting and flipped rows |
| li1 rails | 0.17 wide (li.1), mcon every 0.46 at x=0.23+0.46k | hd rail contacts; ct.2 (0.19) met |
| nwell | y 1.305 .. 2.91, 0.19 beyond each side | hd edges: flipped rows merge nwell; nwell.2a never arises |
| nsdm band | y -0.19 .. 1.015 | hd edge; nsdm.5a (0.125) over n-diffusion top at 0.885 |
| psdm band | y 1.355 .. 2.91 | hd edge; psd enclosure 0.13 of p-diffusion bottom 1.485 |
| npc band | y 0.975 .. 1.345 | encloses the gate licon by licon.6 (0.10) |
| n-diffusion band | y 0.235 .. 0.885 (W <= 0.65) | licon.14 (0.19) below the gate licon; clears the li1 rail by li.3 with li.5 |
| p-diffusion band | y 1.485 .. 2.485 (W <= 1.00) | licon.14 above the gate licon; difftap.8 (0.18) inside nwell |
| gate licon | y 1.075 .. 1.245 | one band for every poly contact (channel between the rows) |
| hvtp band | y 1.25 .. 2.72 | only when a cell uses pfet_01v8_hvt, as hd does |
| tap distance | 14 | LU.2/LU.3 allow 15 um from any diffusion to a tap |
| tracks | li1 x 0.23/0.46, y 0.17/0.34; met1 x 0.17/0.34, y 0.17/0.34 | sky130hd's tracks, so ORFS routes our cells as hd ones |
| retarget cuts | 0.97, 1.38 | split the row into n band, gate-contact band, p band for the vertical map (docs/retarget.md) |

## t408 — the 12-track template

4.08 um = 12 x 0.34 um horizontal tracks. Rails, tracks and site width are kept from t272
(the x grid does not change, so retargeting moves shapes only vertically). The extra
1.36 um goes mostly to n-diffusion because at 0.4 V the nfet is the weak device in these models, even as
the lvt nfet our cells use (schematics/inv_1.cdl).

| number | value | reason |
|---|---|---|
| height | 4.08 | 12 tracks of 0.34; a multiple of the met1 pitch (checked) |
| site | `ostrack408`, 0.46 x 4.08 | its own SITE (and `ostrack408dbl`, 0.46 x 8.16, for the level shifters); 0.46 keeps the x grid and the li1 x tracks of t272. The kit lacks both, so the library LEF `libs/ostrack_t408/lef/ostrack_t408.lef` defines them before its MACROs (t272 uses the kit tech LEF's `unithd`/`unithddbl`, so its LEF defines none) |
| met1 / li1 rails | 0.48 / 0.17, as t272 | same rail so mixed-height blocks share a power grid pitch |
| gate licon | y 2.125 .. 2.295 (centre 2.21, a track) | chosen to give n-diffusion 1.70 and p-diffusion 1.31 |
| n-diffusion band | y 0.235 .. 1.935 | licon.14 below the gate licon |
| p-diffusion band | y 2.535 .. 3.845 | licon.14 above; mirror of the n-band bottom margin |
| nwell | y 2.355 .. 4.27 | difftap.9 0.42 from n-diffusion; difftap.8 0.18 under p-diffusion; 0.19 above the row as t272 |
| nsdm band | y -0.19 .. 2.065 | the t272 relation to the gate licon (licon bottom - 0.06) |
| psdm band | y 2.405 .. 4.27 | the t272 relation (licon bottom + 0.28) |
| npc band | y 2.025 .. 2.395 | licon.6 round the gate licon |
| hvtp band | y 2.30 .. 4.08 | only for hvt pfets |
| tracks | as t272 | 12 met1 tracks at 0.17 + 0.34k |
| retarget cuts | 2.02, 2.43 | the t408 gate-contact band edges |

## Threshold flavours: how lvtn and hvtp are drawn (ostrack/vt.py)

A row may hold any mix of the kit's 1.8 V devices: `nfet_01v8`, `nfet_01v8_lvt`,
`pfet_01v8`, `pfet_01v8_hvt`, `pfet_01v8_lvt` (L >= 0.35, poly.1b). Cells of different
flavours must abut in any order, flipped or not, with both decks at zero. What the decks
check decides the drawing:

- KLayout (`sky130A_mr.drc`) checks the layers only: lvtn.1a, lvtn.2, hvtp.1, hvtp.2 (0.38
  width and spacing). Two Vt shapes of two cells that touch only at a corner fail both
  (measured: two lvtn boxes kissing at a corner give lvtn.1a and lvtn.2 markers), so a
  scheme in which a band may end at a cell corner while the diagonal neighbour's band starts
  there fails in flipped rows.
- Magic checks gate to gate: lvt to non-lvt 0.36 (lvtn.3a), lvt to hvt 0.74 (lvtn.9), hvt to
  other pfets 0.36 (hvtp.4), 0.415 from a non-lvt gate through diffusion to an lvt gate
  (lvtn.3b). These are the periphery layer rules seen from the gates: enclosure 0.18
  (lvtn.4b, hvtp.3), spacing to another flavour's gate 0.18 (`lvtn.3a_layer`,
  `hvtp.4_layer` in tech.py), lvtn to hvtp 0.38 (lvtn.9). We draw to the layer rules, so
  Magic's gate distances follow (0.18 + 0.18 = 0.36, 0.18 + 0.38 + 0.18 = 0.74).

The scheme (both templates carry `lvtn_n_band`):

| where | what is drawn | why |
|---|---|---|
| n half, every cell | lvtn over [0, W] x [0, ndiff.hi + lvtn.4b] (t408: to 2.115) | our nfets are lvt; bands of abutting and flipped cells merge (as before) |
| n half, a non-lvt nfet | a notch in that band from its top down to y = lvtn.1a (0.38), lvtn.3a_layer (0.18) round the gates; a notch closer than lvtn.1a to a side edge runs to it; notches closer than lvtn.1a merge | the lvtn.1a strip under the notch runs the full width of every cell, so round any cell corner on a VGND rail all four quadrants carry lvtn and no two cells meet corner to corner; the strip alone meets lvtn.1a at a row end; a neighbour's band ending at a notch that reaches the edge is lvtn.3a_layer from the gate because gates sit poly.7 + difftap.3/2 = 0.385 inside |
| so | a non-lvt nfet's diffusion starts at `svt_floor` = lvtn.1a + lvtn.3a_layer = 0.56 above VGND | t408's n band (0.235 .. 1.935) has room: the retargeter lifts the cell's n band by what it needs (an hd-style nfet at 0.235: +0.325) |
| p half | no band; an hvt or lvt pfet gets an island: its strip's gates enclosed by lvtn.4b (hvtp.3), islands of one layer closer than its .2 rule merged, every island at least half of hvtp.2 (0.19) inside each side edge and the VPWR edge | islands of any two cells, abutting or flipped, are then 0.38 apart whatever their layer (hvtp.2, lvtn.2, lvtn.9); gates sit 0.385 inside the side edges, so the island fits |
| so | a flavoured pfet's diffusion lies in `p_window`: from band top + lvtn.9 + hvtp.3 (t408: 2.675) to H - 0.19 - hvtp.3 (t408: 3.71) | lvtn.9 from the n band (and Magic's 0.74 from any lvt nfet under it); the retargeter holds the p band down by what it needs (an hd-style hvt pfet at 2.485: -0.135) |

Our own cells (lvt nfets, svt pfets) have no notch and no island: their t408 layout is the
same shapes as before (checked: every layer of every cell, shape by shape). The level
shifters (double height) keep their own Vt design (docs/shifter-layout.md), which is the
same idea: a lvtn.1a strip under the raised svt nfet, hvtp where the hvt pfets are.

t272 as a target: an svt nfet would need 0.56 + W <= 0.885, so W <= 0.325, below the kit's
0.42; the retargeter refuses it in one line. t272 as a source is hd's row: hd cells carry an
hvtp band over the whole p half in every cell, our t272 cells an lvtn band over the n half.
In one row they abut cleanly (`CTX_HD_t272`). In flipped rows, two cells that carry a band
at a corner, sitting diagonally with two cells that do not, meet corner to corner: hd cells
across a VPWR rail give hvtp.1 and hvtp.2 in KLayout, ours across a VGND rail give lvtn.1a and
lvtn.2 (shared case c-hdmix; `make hdmix` checks that the deck fails exactly at the corners
this predicts and nowhere else). It is a limit of mixing the two conventions at 2.72 um, not
of one cell.

No implant patch mends it in every arrangement. Only a re-sizing would: our gates 0.37 um from
each rail (half of hvtp.1/lvtn.1a plus hvtp.4/lvtn.4b), so that a t272 cell could carry hvtp
straddling VPWR and keep lvtn off VGND. The README states the placement rule that holds.

The foreign cells are therefore checked at 2.72 um between taps and in a row with hd cells,
and in an abutment array on t408, where every cell follows the scheme above.

## Checks on load (ostrack/templates.py)

First the form (`SPEC`): every key present (only `name`, default the file name, and
`lvtn_n_band`, default false, may be left out), no unknown key, numbers finite and not
booleans, pairs two numbers, names letters/digits/_. The message names the file, the
dotted key and the expected form. Then the numbers, each failure naming its key and rule:

| what | rule |
|---|---|
| sizes, pitches, tap distance > 0; every edge, width, offset and pitch on the 5 nm grid; rail widths and mcon pitch even (they are halved) | grid |
| height a multiple of each layer's y track pitch; track offset in [0, pitch) | tracks repeat row to row |
| track pitch >= width + spacing | li.1 + li.3, m1.1 + m1.2, m2.1 + m2.2 |
| met1 rail >= m1.1 and >= ct.1 + 2 m1.4 (it encloses the rail mcons); li1 rail >= li.1 | m1.1, m1.4, li.1 |
| rails of one row do not overlap | m1.2, li.3 |
| two met1 tracks between the rails clear of them with an mcon landing (the n and p anchors) | m1.2, m1.4 |
| mcon pitch >= ct.1 + ct.2; site width a multiple of it (abutting cells keep the pitch) | ct.2 |
| site width a multiple of the li1 x pitch (pins on track in every site) | tracks |
| diffusion bands >= difftap.2 high; poly.8 + poly.2/2 from the row edges (endcaps of flipped rows) | difftap.2, poly.2 |
| gate licon licon.14 from both diffusions, licon.9 below psdm; npc round it by licon.6 and licon.4 from the S/D licons | licon.14, licon.9, licon.6, licon.4 |
| room for one S/D licon (licon.1 + 2 licon.5c) between the li1 rail and the gate pads' li1, li.3 from each | li.3 |
| nwell: difftap.9 above n-diffusion, difftap.8 under p-diffusion, difftap.10 above the row, >= nwell.1 | difftap.8/9/10, nwell.1 |
| nwell x overhang >= difftap.8 - difftap.3/2 (p-diffusion may end difftap.3/2 inside the cell edge; also keeps abutting nwells merged) | difftap.8 |
| implants enclose their diffusion by nsdm.5a, are >= nsdm.2 high, reach their row edge (merge with the flipped row), do not overlap | nsdm.5a, nsdm.2, nsdm.1 |
| hvtp band >= hvtp.1, lvtn.4b below the p-diffusion, above the n-diffusion; lvtn n band lvtn.3a from the pfets | hvtp.1, lvtn.4b, lvtn.3a |
| the tap cell's p- and n-tap (`Template.tap_spans`) hold a licon and meet the tap area | licon.7, psd.10b/nsd.10b |
| tap distance <= 15 um: OpenROAD `tapcell -distance d` puts a tap every 2d in a row, rows offset by d, so no diffusion is farther than d from a tap | LU.2/LU.3 |
| retarget cuts: n-diffusion top < first <= npc bottom, npc top <= second < p-diffusion bottom | docs/retarget.md |

The nwell top check (difftap.10 above the row edge) is kept from before as hd's margin;
the old li.3 check of the diffusion bottoms against the li1 rails was replaced by the
contact-room check, which is what cellgen needs (the diffusion itself may run under the rail).

## Cell geometry that follows from the rules (ostrack/cellgen.py)

- S/D contact column to gate centre: licon.1/2 + licon.11 + L/2 (0.215 at L=0.15); an
  uncontacted shared node: poly.2/2 + L/2.
- Contacted gates 0.43 apart; their poly pads (0.27 wide: licon.8 each side) need 0.48,
  so a pad may sit up to 0.03 off its gate; more than that widens the pitch.
- First and last S/D column 0.26 from the cell edge: licon.1/2 + licon.5a + half of difftap.3, so any
  two cells abut without a diffusion spacing error.
- S/D li1 straps stop li.3 short of the gate pads and of the li1 rails; met1 landings are
  0.29 x 0.23 (m1.5 in x, m1.4 in y) on the first/last met1 track clear of the rails
  (t272: 0.51 and 2.21).
- li1 pins on tracks (both templates, checked by `lefcheck.off_track` in `make viewcheck`):
  every signal pin's li1 (the LEF PIN geometry on li1) contains a 0.17 x 0.17 um square
  (ct.1, the mcon size) centred on at least one crossing of a li1 x track and a li1 y track
  of the cell's template (`tracks.li1` of its YAML, offsets from the cell origin; a
  double-height cell has the y tracks of both rows). The composer (and the shifter
  builders) add the smallest li1 tab that makes a pin meet it (`cellgen.pin_access`),
  keeping li.3 from other nets and li.3/2 from the side edges. A tab in the gate-contact
  band widens the pad over its whole band height, so the retargeted pad (t408 gate licon
  centred on the track 2.21) still holds the square; tabs in the n and p bands move with
  them (0 and +1.36 um = 4 tracks).
- Tap cell: n-tap and p-tap one licon wide, licon.7 end enclosure, its own implants
  ending nsdm.1 short of the neighbours' bands.

## PCells (ostrack/pcells.py, KLayout library `ostrack`)

`fet` (kit device, W, L, fingers, gate contact top/bottom/none, `share_left`/`share_right`),
`tap` (n or p, one licon wide), `contact_row` (n or p diffusion, optional mcon), `rail`
(defaults: the t272 rail). Every function checks all of its parameters before it draws, so
a below-rule value raises a RuleError naming the value and the rule and leaves the cell
empty; through the library KLayout shows the message on its error layer and the variant has
no geometry. Tap area messages are in um^2.

- S/D straps stop li.3 short of the gate pad's li1 (as in cellgen); a pfet's gate licon sits
  licon.9 + nsdm.5a (0.235) from its diffusion, Magic's rule against the psdm; a pfet's
  nwell is at least nwell.1 each way. A rail's last mcon sits at least m1.5 inside its end.
- Shared diffusion: `share_left` leaves out the licons and li1 of the first S/D column.
  FET B with `share_left` and its x0 on FET A's last S/D column shares A's contacted
  column; A with `share_right` as well makes it an uncontacted node. A gate pad next to a
  shared column moves away from it by li.3 + licon.1 - (licon to gate) so it clears the
  neighbour's strap. One finger shared on both sides with a gate contact is refused (no
  room). The PCell cannot see its neighbours: three or more one-finger FETs in a row with
  pads on one side put two pads closer than poly.2 (the test shows both decks catch it).
- GUI: `KLAYOUT_PATH=<repo>/klayout klayout` runs `klayout/pymacros/ostrack_pcells.lym`
  (autorun), which puts the repository on KLayout's `sys.path` and registers the library.
  Batch: `klayout -zz` runs autorun macros, `klayout -b` does not. If KLayout's own Python
  lacks PyYAML the macro prints one line saying so and registers nothing.
