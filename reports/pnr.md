# P&R of a block that uses every cell (ostrack_block)

Written by `make pnr` (`python -m ostrack.pnr`); source `tests/cases/block/ostrack_block.v`,
ORFS flat flow on a platform derived at run time from sky130hd, sign-off of the
merged 6_final.gds: Magic drc(full) flattened, KLayout sky130A_mr (feol, beol, offgrid),
netgen LVS of the Magic extraction against the powered netlist (`write_verilog
-include_pwr_gnd` after `global_connect`) + the library CDL (`build/<lib>/cdl/<lib>.cdl`,
hand-written schematics renamed). Timing: the SDC is generated into the run from `spec.yaml`
(`block.sdc`: virtual clock, period, input/output delay, inputs driven by the library's buf_1,
output load; `block.derates`: early/late `set_timing_derate` on cell and net delays) and ORFS
uses that file (`ABC_LOAD_IN_FF` is `block.sdc.output_load_pf`; ORFS's own final extraction uses the
kit's OpenRCX rules of the flow corner's RC corner). After routing, the block is timed at every
`block.timing_corners` corner in one OpenROAD run each: 6_final.odb, that corner's Liberty (ours
plus the shifters' own), parasitics extracted with the kit's
`rules.openrcx.<PDK>.<rc>.calibre` of the corner's RC corner (`corners.<c>.rc`), the generated
SDC; worst setup and hold slack must meet `bounds.setup_slack_min_ns` / `hold_slack_min_ns`,
and `pnr.spec_problems` compares what the run used (the SDC OpenSTA wrote back with
`write_sdc`, its derates, the RC corner and rules file, the Liberty corner, ORFS's 6_final.sdc)
with the spec (`build/<lib>/signoff/timing.json`).
Damaged copies of each clean merged GDS (one via1 cut of a two-pin signal net removed; a met1
bar between two nets' wires) go through the same DRC and LVS and must fail; an unchanged copy
written the same way must pass (`build/<lib>/signoff/routed_damage.json`).

## Level shifters, VDDL and the one-VPWR simplification

- `lssa_1` and `lsdcvs_1` are double height (VGND-VPWR-VGND, top row flipped). The tech LEF
  of the platform has the double site (`unithddbl` is in the kit's sky130hd tech LEF;
  `ostrack408dbl`, 0.46 x 8.16 um, is added for t408) and `ADDITIONAL_SITES` makes
  `initialize_floorplan` lay a row of it on every row pair that starts with VGND; global
  placement and DPL (multi-height cells) put the shifters there (N/FN on an R0 pair, S/FS on
  an MX pair). Tap cells: ORFS's `tapcell` on the single rows, as for every sky130hd design.
- In the block each shifter takes a 0.4 V signal from a kept buffer (`u_buf4` -> `u_lssa`,
  `u_buf1` -> `u_lsdcvs`) and drives an output port (`alarm_hv`, `flag_hv`).
- Liberty: the shifters are characterised at their own corner (VPWR 1.8 V, VDDL = the
  cell's `vddl_v`: lssa_1 0.40 V, lsdcvs_1 0.90 V), one Liberty file each, from
  `libs/<lib>/lib/` when it exists, else provisional (ostrack.char on the schematics, VDDL a
  second primary_power pg pin, A at the VDDL level, `is_level_shifter`). They are dont_use
  for synthesis and resizing, and the nets into them are dont_touch: lsdcvs_1's A has
  max_transition 50 ns (0.9 V grid), which 0.4 V logic cannot meet, so `repair_design`
  would stop (RSZ-0090).
- **VDDL** is a supply net of its own with a block pin on met5. It reaches every shifter's
  full-width met2 VDDL strap through the PDN, never through a met1 rail: met5 VDDL strap
  (core grid) -> one met4 VDDL strap over each shifter (core grid, via4) -> a met3 strap
  across it, over the met2 strap (3 x via3 `M3M4_PR`) -> 2 x via2 `M2M3_PR_R` onto the
  strap. The per-shifter part needs the placement, so the hook `vddl.tcl`
  (POST_DETAIL_PLACE) fixes the shifters (FIRM), rebuilds the PDN with pdngen and adds the
  met3/via3/via2 (pdngen places a via only inside the overlap of two shapes, and the 0.24 um
  strap is narrower than via2 + 2 x 0.04 um met2 enclosure; `M2M3_PR_R`'s met2 is 0.28 um
  high, 0.02 um beyond the strap on each side). The sign-off reads 6_final.def and checks
  that each shifter has via2s of net VDDL inside its strap under a VDDL met3 wire, and that
  VDDL has no met1 (table rows "VDDL" below).
- The hook also removes pdngen's VDD/VSS rail via stacks (met1 -> met4 with met2/met3 pads)
  inside the shifters: their met2 crosses the VPWR rail (A, VDDL and internal nets, in the
  LEF as pin/OBS), which pdngen does not check for CORE cells (in t408 one stack shorted an
  internal lssa_1 net to VDD). With shifters the VDD/VSS met4 pitch is halved (13.57 um) so
  every rail keeps a via stack of its net elsewhere (the hook stops if one does not).
- **Simplification:** the block has ONE VPWR/VGND grid (net VDD/VSS) for all cells, logic
  and shifters alike, plus VDDL. For DRC and LVS this is exact (LVS sees nets, not
  voltages), but electrically it is not the intended chip: the shifters' VPWR should be
  1.8 V and the logic's 0.4 V (the logic's VDD would be the shifters' VDDL). Also
  `lsdcvs_1` needs VDDL >= 0.55 V (tt) to switch (docs/level-shifters.md); its Liberty is
  at VDDL 0.9 V (`vddl_v`), so on this block's 0.4 V VDDL it would not work.
- **How a real chip would do it in ORFS** (not tried here): a 1.8 V region for the shifters.
  In a PRE_FLOORPLAN hook `create_voltage_domain HV -area {...}` (OpenROAD ifp) before
  `initialize_floorplan`, which then cuts the core rows around it and makes the region's
  own rows (with a halo: nwells at different potentials need nwell.2a 1.27 um); `read_upf`
  / `create_power_domain HV -elements {u_lssa u_lsdcvs}` so that placement keeps the
  shifters in the region; pdngen `set_voltage_domain -name HV -region HV -power VDDH
  -ground VSS -secondary_power VDDL` with its own followpins, and `add_global_connection
  -region` so VPWR in the region joins VDDH and outside joins the 0.4 V net (which is then
  the shifters' VDDL). ORFS itself has no variables for UPF or voltage domains, so all of
  this is hooks; tap cells and filler need the region rows too, and the Liberty/STA side
  needs the shifters' VPWR at 1.8 V (the provisional Liberty already has VDDL as a second
  primary_power pg pin).

## ostrack_t272

![ostrack_t272 routed](pnr_t272.png)

| item | value |
|---|---|
| result | **PASS** |
| die / core area | 2029.5 / 1541.5 um2 |
| cell area without fill (after placement) | 575.6 um2 |
| utilisation (after placement / after route, incl. repair buffers) | 37.3 % / 42.9 % |
| wire length (detailed route) | 874 um |
| worst setup slack, ORFS's own final report (flow corner, virtual clock 60000.0 ns) | 9221.0 ns |
| Magic drc(full) | 0 |
| KLayout feol/beol/offgrid | 0 |
| netgen LVS | Circuits match uniquely. |
| DRT pin-access warnings | 0 |
| damaged copies of the routed GDS caught (`build/ostrack_t272/signoff/routed_damage.json`) | hold_slack_just_past: caught by corner_ok; met1_short: caught by magic_drc, klayout_drc, lvs; setup_slack_just_past: caught by corner_ok; via1_removed: caught by lvs |
| VDDL to every shifter strap (via2 under VDDL met3), none on met1 | yes |
| runtime (flow + sign-off + routed damage + timing) | 57 s + 9 s + 22 s + 0.2 s on 2 cores |
| Liberty | `ostrack_t272__tt_027C_0v40.lib`, `ostrack_t272__tt_027C_1v80_l0v40.lib`, `ostrack_t272__tt_027C_1v80_l0v90.lib` |

Timing sign-off of the routed block (`build/ostrack_t272/signoff/timing.json`; bounds: setup >= 0 ns, hold >= 0 ns; derates from the spec):

| corner | RC corner (OpenRCX rules) | Liberty | worst setup slack | worst hold slack | result |
|---|---|---|---|---|---|
| tt_027C_0v40 | nom (`rules.openrcx.sky130A.nom.calibre`) | `ostrack_t272__tt_027C_0v40.lib`, `ostrack_t272__tt_027C_1v80_l0v40.lib`, `ostrack_t272__tt_027C_1v80_l0v90.lib` | 9221.0 ns | 22008.6 ns | ok |

- tt_027C_0v40: OpenSTA max slew/capacitance violations (not a spec bound; reported): u_lsdcvs/A 50.00 5543.12 -5493.12 (VIOLATED); u_lsdcvs/X 50.00 58.13 -8.13 (VIOLATED)
- run against the spec (`pnr.spec_problems`): matches

- VDDL `u_lsdcvs` (ostrack_t272__lsdcvs_1, MX): strap (2.30, 30.31)-(12.88, 30.55), 2 via2 on it, 2 under a VDDL met3 strap
- VDDL `u_lssa` (ostrack_t272__lssa_1, MX): strap (31.74, 30.31)-(42.32, 30.55), 2 via2 on it, 2 under a VDDL met3 strap

- routed damage control: unchanged copy (read and written as the damaged ones): passes (as it must)
- timing pair `hold_slack_just_past`: caught: tt_027C_0v40: base hold WS 22008.564453 ns, bound 0.0, tolerance 0.003638 ns; inside: uncertainty -hold 22008.557177 ns -> hold slack 0.007276 ns (planted +0.007276) -> pass; past: uncertainty -hold 22008.571729 ns -> hold slack -0.007276 ns (planted -0.007276) -> FAIL: hold slack -0.007 ns < bounds.hold_slack_min_ns 0.0
- routed damage `met1_short`: met1 bar 0.140 x 0.340 um at (17.410, 9.350) between nets _008_ and net10 (gap 0.200 um): caught by magic_drc, klayout_drc, lvs (Magic 8, KLayout 1, LVS Netlists do not match.)
- timing pair `setup_slack_just_past`: caught: tt_027C_0v40: base setup WS 9220.966797 ns, bound 0.0, tolerance 0.003638 ns; inside: uncertainty -setup 9220.959521 ns -> setup slack 0.007276 ns (planted +0.007276) -> pass; past: uncertainty -setup 9220.974073 ns -> setup slack -0.007276 ns (planted -0.007276) -> FAIL: setup slack -0.007 ns < bounds.setup_slack_min_ns 0.0
- routed damage `via1_removed`: via1 cut of M1M2_PR on two-pin net _000_ removed at (13.110, 29.410) um: caught by lvs (Magic 0, KLayout 0, LVS Netlists do not match.)

| cell | count |
|---|---|
| ostrack_t272__a21oi_1 | 7 |
| ostrack_t272__buf_1 | 14 |
| ostrack_t272__buf_2 | 2 |
| ostrack_t272__buf_4 | 5 |
| ostrack_t272__fill_1 | 46 |
| ostrack_t272__fill_2 | 43 |
| ostrack_t272__fill_4 | 143 |
| ostrack_t272__inv_1 | 14 |
| ostrack_t272__inv_2 | 1 |
| ostrack_t272__lsdcvs_1 | 1 |
| ostrack_t272__lssa_1 | 1 |
| ostrack_t272__nand2_1 | 22 |
| ostrack_t272__nor2_1 | 20 |
| ostrack_t272__schmitt_1 | 4 |
| ostrack_t272__tap_1 | 16 |
| ostrack_t272__tiehi_1 | 1 |
| ostrack_t272__tielo_1 | 1 |


Every library cell present (logic, ties, buffers, tap, fills, shifters): yes; cells not from the library: none.

## ostrack_t408

![ostrack_t408 routed](pnr_t408.png)

| item | value |
|---|---|
| result | **PASS** |
| die / core area | 2945.8 / 2229.6 um2 |
| cell area without fill (after placement) | 869.0 um2 |
| utilisation (after placement / after route, incl. repair buffers) | 39.0 % / 42.8 % |
| wire length (detailed route) | 992 um |
| worst setup slack, ORFS's own final report (flow corner, virtual clock 60000.0 ns) | 6045.6 ns |
| Magic drc(full) | 0 |
| KLayout feol/beol/offgrid | 0 |
| netgen LVS | Circuits match uniquely. |
| DRT pin-access warnings | 0 |
| damaged copies of the routed GDS caught (`build/ostrack_t408/signoff/routed_damage.json`) | hold_slack_just_past: caught by corner_ok; met1_short: caught by magic_drc, klayout_drc, lvs; setup_slack_just_past: caught by corner_ok; via1_removed: caught by lvs |
| VDDL to every shifter strap (via2 under VDDL met3), none on met1 | yes |
| runtime (flow + sign-off + routed damage + timing) | 40 s + 6 s + 18 s + 0.2 s on 2 cores |
| Liberty | `ostrack_t408__tt_027C_0v40.lib`, `ostrack_t408__tt_027C_1v80_l0v40.lib`, `ostrack_t408__tt_027C_1v80_l0v90.lib` |

Timing sign-off of the routed block (`build/ostrack_t408/signoff/timing.json`; bounds: setup >= 0 ns, hold >= 0 ns; derates from the spec):

| corner | RC corner (OpenRCX rules) | Liberty | worst setup slack | worst hold slack | result |
|---|---|---|---|---|---|
| tt_027C_0v40 | nom (`rules.openrcx.sky130A.nom.calibre`) | `ostrack_t408__tt_027C_0v40.lib`, `ostrack_t408__tt_027C_1v80_l0v40.lib`, `ostrack_t408__tt_027C_1v80_l0v90.lib` | 6045.6 ns | 22682.0 ns | ok |

- tt_027C_0v40: OpenSTA max slew/capacitance violations (not a spec bound; reported): u_lsdcvs/A 50.00 6418.29 -6368.29 (VIOLATED); u_lsdcvs/X 50.00 72.26 -22.26 (VIOLATED)
- run against the spec (`pnr.spec_problems`): matches

- VDDL `u_lsdcvs` (ostrack_t408__lsdcvs_1, R0): strap (3.22, 11.61)-(13.80, 11.85), 2 via2 on it, 2 under a VDDL met3 strap
- VDDL `u_lssa` (ostrack_t408__lssa_1, R0): strap (33.12, 11.61)-(43.70, 11.85), 2 via2 on it, 2 under a VDDL met3 strap

- routed damage control: unchanged copy (read and written as the damaged ones): passes (as it must)
- timing pair `hold_slack_just_past`: caught: tt_027C_0v40: base hold WS 22681.980469 ns, bound 0.0, tolerance 0.003638 ns; inside: uncertainty -hold 22681.973193 ns -> hold slack 0.007276 ns (planted +0.007276) -> pass; past: uncertainty -hold 22681.987745 ns -> hold slack -0.007276 ns (planted -0.007276) -> FAIL: hold slack -0.007 ns < bounds.hold_slack_min_ns 0.0
- routed damage `met1_short`: met1 bar 0.140 x 0.340 um at (30.290, 34.510) between nets _003_ and _005_ (gap 0.200 um): caught by magic_drc, klayout_drc, lvs (Magic 7, KLayout 1, LVS Netlists do not match.)
- timing pair `setup_slack_just_past`: caught: tt_027C_0v40: base setup WS 6045.60791 ns, bound 0.0, tolerance 0.003638 ns; inside: uncertainty -setup 6045.600634 ns -> setup slack 0.007276 ns (planted +0.007276) -> pass; past: uncertainty -setup 6045.615186 ns -> setup slack -0.007276 ns (planted -0.007276) -> FAIL: setup slack -0.007 ns < bounds.setup_slack_min_ns 0.0
- routed damage `via1_removed`: via1 cut of M1M2_PR on two-pin net _000_ removed at (17.250, 10.030) um: caught by lvs (Magic 0, KLayout 0, LVS Netlists do not match.)

| cell | count |
|---|---|
| ostrack_t408__a21oi_1 | 7 |
| ostrack_t408__buf_1 | 10 |
| ostrack_t408__buf_2 | 3 |
| ostrack_t408__buf_4 | 4 |
| ostrack_t408__fill_1 | 39 |
| ostrack_t408__fill_2 | 40 |
| ostrack_t408__fill_4 | 140 |
| ostrack_t408__inv_1 | 14 |
| ostrack_t408__inv_2 | 1 |
| ostrack_t408__lsdcvs_1 | 1 |
| ostrack_t408__lssa_1 | 1 |
| ostrack_t408__nand2_1 | 22 |
| ostrack_t408__nor2_1 | 20 |
| ostrack_t408__schmitt_1 | 4 |
| ostrack_t408__tap_1 | 19 |
| ostrack_t408__tiehi_1 | 1 |
| ostrack_t408__tielo_1 | 1 |


Every library cell present (logic, ties, buffers, tap, fills, shifters): yes; cells not from the library: none.

## Cell / LEF problems seen by this sign-off

None.
