# ostrack

A SKY130 standard-cell library for sub-threshold sensor front ends, and the Python tool
that makes it: cells are generated on a 2.72 um row template that abuts
`sky130_fd_sc_hd` (`t272`: in a row in any order; in flipped rows not diagonally to hd cells,
see "t272 beside sky130_fd_sc_hd cells") and re-emitted on a 12-track 4.08 um template (`t408`).

## Set-up and use (two commands)

```sh
make        # venv + pip install (requirements.txt), the ostrack command, both libraries into build/
make test   # the sign-off -> reports/signoff.csv and a one-screen summary
```

`make` installs the `ostrack` command in the project's virtual environment as `.venv/bin/ostrack`
(`. .venv/bin/activate` puts it on PATH; it runs from any folder, with `$PDK_ROOT` set):
`ostrack retarget IN.gds --from t272 --to t408 -o OUT.gds` (docs/retarget.md), `ostrack build -t t272`.
Every `python -m` command in these pages means that environment's Python,
`.venv/bin/python`, which also finds the package from any folder.

`reports/signoff.csv` has one row per template and cell and one column per check: `magic_drc`,
`klayout_drc` (cell between taps), `abut_magic`, `abut_klayout` (abutment array), `hd_row` (t272 in a row with
hd cells), `hd_rows` (t272 with hd cells in flipped rows, the rule below kept), `lvs`, `pex_tt`, `pex_slow`, `pex_0v30` (extracted netlist against the Verilog model: tt 0.4 V,
ss -40 C 0.4 V, tt 0.3 V), `hyst` (Schmitt hysteresis on the PEX), `kit_xor`, `liberty`, `resim`, `routed`;
`0`/`match`/`pass` when clean, `n/a` only where `spec.yaml` (`not_applicable`) says a check does not apply to that cell class or cell, with the reason; any other `n/a` fails. Every check has damaged copies that it must
catch, and every pass bound a pair one step past it and one step inside it (below); the summary
lists each damage class and pair as caught or not.

Programs the flow calls: `magic`, `netgen`, `klayout`, `ngspice`, `openroad`, `yosys`, `sta`
(OpenSTA), `iverilog` and `vvp` (Icarus Verilog), `make`, `git`, `python3` with `venv`; the kit at
`$PDK_ROOT/$PDK` (`$PDK` = sky130A; `PDK=nokit make` stops with one line) and
OpenROAD-flow-scripts at `$FLOW_HOME`. `.ci/run` installs the Debian packages among them that are
missing (after `apt-get update`), calls the same two commands, and prints the unmet list last.

### t272 beside `sky130_fd_sc_hd` cells (`hd_row`, `hd_rows`, `make hdmix`)

t272 rows are hd rows (site `unithd`, rails, wells and implant edges at the hd values), so our
cells and hd cells share a row in any order (`hd_row`: each cell between an hd tap and hd
inv_1, both decks at 0). Flipped rows have one limit, which comes from the threshold implants:

- Every hd cell draws hvtp over its p half up to both side edges (its pfets are hvt) and no
  lvtn. Every t272 cell of ours draws lvtn over its n half up to both side edges (our nfets
  are lvt) and no hvtp at its VPWR corners. `tests/test_hdmix.py` checks this for every hd cell
  and every cell of ours.
- Four cells meet at a corner on a shared rail. When the two cells on one diagonal carry a
  threshold layer at that corner and the two on the other diagonal do not, the layer touches
  itself corner to corner. The kit's KLayout deck then reports hvtp.1 and hvtp.2 (or lvtn.1a
  and lvtn.2). This happens in two cases:
  - hd cells diagonal across a VPWR rail, with ours on the other diagonal;
  - ours diagonal across a VGND rail, with hd cells on the other diagonal.

  Magic checks these layers only through the gates, so it reports nothing. Shared case
  `c-hdmix` is one such corner: KLayout gives 4 markers at (1.84, 2.72).
- **So, in flipped rows, mix t272 and hd cells only where no such corner arises.** Two
  placements that keep the rule:
  - Our cells in columns (placement regions) whose left and right edges are at the same x in
    every row, and hd cells outside them. Each side keeps its own taps and fills inside its
    columns, because hd taps and fills carry the hd hvtp band too.
  - Whole rows of one kind over rows of the other.

  A placer that is left free will make such corners: a shuffled mix does (see below).
- **Mending it needs a re-sizing, which has not been done.** Our cells would have to carry
  hvtp at their VPWR corners and no lvtn at their VGND corners. That means every gate
  0.37 um from each rail: 0.19 (half of the 0.38 width and space rules) plus 0.18 (hvtp.4 and
  lvtn.4b from the gate). This limits W_p to 0.865 um and W_n to 0.515 um, where the logic
  cells and buffers now draw 1.00 um pfets and 0.65 um nfets (buf_4's output nfets 1.00 um;
  schematics/, docs/sizing.md), and moves the level shifters' outer nfets off VGND.

  Patches on the implants alone do not work; each fails another arrangement:
  - Chamfered lvtn corners fail where a neighbour's band runs straight across the rail
    (lvtn.2, measured).
  - Corner patches that reach across a rail land on the gates of a cell placed across it.
  - Patches kept inside the cell are narrower than 0.38 um at a row end.

  The gap is a row of the unmet list.
- **`make hdmix`** (part of `make test`) runs three kinds of placement through the kit deck
  (feol, beol and offgrid) and Magic drc(full):
  - c-hdmix;
  - 12 seeded random mixes of every cell of the library (shifters included, cells flipped left
    to right at random) with hd cells, in flipped rows (Magic on the one with most such corners);
  - 4 placements that keep the rule, 2 by columns and 2 by rows.

  It requires that:
  - every KLayout marker sits at a corner that the rule predicts from the placed cells' own
    shapes;
  - every predicted corner is flagged;
  - Magic finds nothing;
  - the placements that keep the rule are clean.

  `hd_rows` in `signoff.csv` counts the markers on each cell in those placements (0 when clean).

### LVS (`lvs`, `make lvs`)

Each cell's Magic extraction is compared with its hand-written schematic (`schematics/<cell>.cdl`)
in two ways, and the cell matches only when both hold:

- **netgen with the kit's setup** (`$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl`; netgen
  exits 0 on a mismatch, so the verdict is read from its last "Final result" line). It compares
  devices, nets and pins by name, and each MOSFET's W and L to 1 % (`spec.yaml` `bounds.lvs`;
  `make speccheck` reads the tolerance back from the setup for every model the schematics use).
  - The setup merges parallel fingers of equal L and adds their W, then applies the 1 % to the
    merged device. So one finger is held only through the sum: one of buf_4's four output nfet
    fingers drawn 3.8 % wide (0.675 against 0.65 um) is 0.96 % on the merged device and
    matches. A finger whose L differs by more than 1 % is not merged and fails.
  - Device-free cells (tap, fill) are compared by their ports and stated ties instead.
- **The subckt port order.** netgen pairs top-level pins by name, so two ports exchanged in a
  `.subckt` line still match there, although a caller that connects by position (a hand-written
  deck, a netlister writing positional calls) gets another cell. The gate holds each schematic's
  order to the library's, `views/netlists.py` `spice_ports`. That order is the kit's CDL
  convention (`sky130_fd_sc_hd__ha_1 A B VGND VNB VPB VPWR COUT SUM`):
  - the inputs in the cell's declared order;
  - the supplies sorted (VDDL VGND VNB VPB VPWR);
  - the outputs.

  The pins are the cell's own record, which the Verilog, Liberty and LEF pin directions are
  written from. `tests/test_lvs.py` reads the order back from the committed Verilog and CDL and
  checks that every swap of two ports of every cell is named. A cell from outside the library
  (a retargeted foreign or hand-drawn cell) has no such record: its order is not judged, and its
  result says so.

Damage classes that LVS must fail (`make damage`, both templates):
- layout: a fill strapping its rails, a tap without its n-tap contacts, a pin label removed, a
  lone contact removed, two labels swapped, an inner node cut;
- schematic: two nets swapped in the body (`aoi21_A1_B1_schematic_swapped`) and two ports swapped
  in the subckt line (`inv_1_ports_A_Y_swapped`, `nand2_ports_A_B_swapped`,
  `tap_ports_VGND_VPWR_swapped`), each required to fail on the port order;
- the W and L pairs (table below);
- shared case c-lvs-damage (class `c_lvs_damage`, `tests/fixtures/c-lvs-damage/`): its five
  edits, W and L past the tolerance and both port swaps failing, W inside passing.

### The kit look-alike check (`kit_xor`, `make kitxor`)

Each cell is compared with every `sky130_fd_sc_hd` cell of the same width, row by row in the kit's
2.72 um frame (a t408 row's n and p halves brought back together), mirrored or not, with the cell
corners aligned and also moved so that the boxes around the two cells' transistors meet (a copy
moved inside its boundary is found), by XOR area over OR area per layer on diff, tap, poly, licon1,
li1, mcon and met1 (the brief's diffusion, poly and first metal, and the layers between them), the
rail bands left out. A cell fails as a look-alike when, against some kit cell, its transistors
(diff and poly) are both within `bounds.lookalike_max` (15 %), or all its drawn layers but one
are, or every one is: so no single redrawn layer, and no redrawing of everything above the
transistors, clears a copy (damage classes `kit_cell_li1_removed` and `kit_cell_li1_box_added`
from shared case c-xor-veto, `kit_cell_wiring_removed`, `kit_cell_moved_inside_boundary`, besides
the renamed, 5 nm-moved and stretched copies).

A cell's *likeness* is the smallest of the three rule scores against the closest kit cell
(`likeness` and `rule` in `build/<lib>/signoff/kit_xor.json`; a look-alike below 15 %). The lowest
is tiehi_1's: 30 % on t272 and 39 % on t408 (the transistors rule: diff and poly against
`lpflow_clkinvkapwr_1` and `lpflow_clkbufkapwr_1`). tap_1's is 43 % on both templates (the
all-but-one rule, set by licon1: see below). Every other judged cell's is 42.9 % or more, each on
the transistors rule.

The run also measures the brief's own XOR for every cell: diffusion (diff and tap together), poly
and met1 alone, the rails left out (`brief` in `kit_xor.json`, the text after the scores in each
verdict). It decides no verdict. The cells it finds alike a kit cell there (every one of the three
within 15 %) are listed below and printed at the end of the run.

What it cannot judge or find (the cells named here are those the brief's XOR alone finds alike a
kit cell, on both templates; `tests/test_lookalike.py` holds this list to that set):
- **Rails-only cells** (fill_1, fill_2, fill_4): they draw nothing but the rails, which t272 must
  share with the kit to abut it, so on diffusion, poly and met1 they equal the kit's fill cells
  (and `tap_2`) by construction. The column says `n/a`, which `spec.yaml` `not_applicable.kit_xor`
  allows for exactly these cells; a listed cell that draws anything more is judged.
- **The tap cell** (tap_1): on the brief's three layers it is a look-alike of the kit's `tap_1`
  and `tapvpwrvgnd_1`. Its tap diffusion is within 1.4 % of theirs; it has no poly, and its met1
  is the rails. The reason: its two taps are one contact wide and as tall as the row allows, their
  ends set by the row's implant bands (the kit's, which t272 shares to abut hd cells), the nwell
  edge and the kit's tap and implant rules (`ostrack.templates.Template.tap_spans`); the kit's
  tap cells are drawn to the same bands and rules. The check passes it on licon1 (43 %) and li1
  (56 %) alone, so its `pass` means only this: its contacts and local interconnect are not the
  kit's. A kit tap with licon1 and li1 redrawn passes in the same way. t408's tap_1 scores the
  same, because the frame brings its row halves back together.
- A copy whose transistors differ (diff or poly past 15 %) **and** one more layer is redrawn; a kit
  cell padded to another width or placed inside a wider cell (only equal widths are compared).

### Every bound at its limit (damage classes `*_just_past`, `*_pair`)

Damaged copies far past a bound show that a check can fail, not where it fails. So every pass
bound of the sign-off also has a pair: one case one step past the bound, which the gate must fail,
and one at or one step inside it, which it must pass, for each side and kind of the bound. A pair
counts as caught only when both hold. The values come from `spec.yaml` or the kit rule, never from
the gate's own code, and the gate's own judging code is run. A bound that has drifted shows as
NOT CAUGHT in the summary: a wrong unit, the wrong side, a rule switched off, or 100 % read for
10 %.

| gate | bound | pair: past (must fail) / inside (must pass) | step | runs in |
|---|---|---|---|---|
| DRC, both decks, cell between taps | kit li.3, m1.2 (spacing), li.1, m1.1 (width) | a minimum box the rule less 5 nm under the VPWR rail / at the rule; a box the width rule less 5 nm wide / at it. The past case must be named by that rule in both decks | 5 nm grid | `make damage` |
| DRC across an abutment | m1.2 | met1 boxes at both side edges of buf_2, insets adding up to m1.2 less 5 nm / m1.2 (the cell beside itself in the array) | 5 nm | `make damage` |
| DRC beside hd cells (t272) | li.3 | an li1 tab li.3 less 5 nm / li.3 from the kit inv_1 and tap's li1 (measured on the kit's layout) | 5 nm | `make damage` |
| DRC, shared case c-justpast-drc (t272) | li.3 | the case's two files as given, 0.165 / 0.170 um | 5 nm | `make damage` (class `c_justpast_drc`) |
| LVS, netgen with the kit setup | each MOSFET's W and L within 1 % (`bounds.lvs.tolerance`, the setup's) | inv_1's nfet W and pfet L in the schematic, each over and under, at x (1 +/- (0.01 + step)) / x (1 +/- (0.01 - step)); all four output nfet fingers of buf_4 together, over. The past case must fail with property errors | 1e-3 of the value | `make damage` |
| LVS, shared case c-lvs-damage | the same | the case's rows as given: W 0.66 / 0.655 against 0.65, L 0.203 against 0.2 (past only) | 5 nm / 3 nm | `make damage` (class `c_lvs_damage`) |
| Liberty against the independent bench | 10 % of the bench value | each entry kind (delays, transitions, powers, three pin capacitances, a leakage state, cell_leakage_power) of a21oi_1, above and below the bench, planted one step past / inside and re-stamped (docs/libchar.md) | 1e-4 of the value | `make libcheck` |
| Liberty limits (c-lib-limits), every committed file | transitions at loads up to each output's max_capacitance <= max_transition; the limit inside the load index; below its top within 1 % of what the tables allow | per file, one transition entry max_transition x (1 + / - step); the lowest limit where its tables cross max_transition x (1 + / - step), or the index top x (1 + step) / the top; that limit 1 % + / - one step under the crossing | 1e-4 | `make libcheck` |
| Liberty area, every committed file | each cell's area = its areaid.standardc (GDS) and LEF SIZE, within 1e-5 relative | per file, its largest cell's area at the layout's x (1 + / - (1e-5 + step)) / x (1 + / - (1e-5 - step)), and the area removed | 1e-6 | `make libcheck` |
| Liberty max_capacitance against the independent bench | transition at max_capacitance within max_transition + 10 %, and - 10 % below the index top | the pin's max_transition planted from the bench's transition, over (tt) and under (ss), one step each side, re-stamped | 1e-4 | `make libcheck` |
| Schmitt hysteresis | >= 80 mV | a switch with thresholds 79.7 / 80.3 mV apart | 0.3 mV (3 bench points) | `make damage` |
| tie output | within 1 mV of its rail under 1 pA | tiehi and tielo 1.001 / 0.999 mV off their rails | 0.1 % | `make damage` |
| fill current | < 1 pA | a leak through an internal node, 1.001 / 0.999 pA | 0.1 % | `make damage` |
| tap tie resistance (from the layout) | < 10 kOhm | the built tap_1 with one tie's li1 path stretched, VPWR and VGND each, 10001 / 9999 ohm | 3 grid steps of li1 (1.1 ohm) | `make damage` |
| PEX bench levels | 1 >= 90 %, 0 <= 10 % of the rail | a behavioural inv_1 (0.4 V) and lssa_1 (VDDH 1.8 V), high 1 mV under / over 90 %, low 1 mV over / under 10 % | 1 mV | `make damage` |
| level-shifter bench levels | the same at each half period | a behavioural shifter through `bench_deck` and `evaluate`, each level past in one period at a time | 1 mV | `make damage` |
| kit look-alike | a layer score < 15 % | kit nand2_1 copies one 5 nm square inside / at or outside the look-alike region, for each rule that can decide (transistors, all but one layer), with area added and removed, mirrored, and moved | 25 nm^2 / OR area | `make damage` |
| routed block timing | setup, hold slack >= 0 | the block re-timed with `set_clock_uncertainty` moving the worst slack to -7.3 / +7.3 ps | 2 float32 steps of OpenSTA at the 60 us period (3.6 ps each: 1 ps does not move a slack) | `make pnr` |

What the pairs do not pin:
- **The bound itself.** Each pair sits one step to each side. A value exactly at a bound can fall
  either way in floating point: 0.9 x 0.4 V is 0.36000000000000004 V, and a hysteresis planted at
  80 mV measures 79.99999999999999 mV.
- **The timing bound below 7.3 ps.** A drift smaller than that goes unseen. The fast test
  `tests/test_slack_pairs.py` feeds the judge slacks exactly at the bound.
- **The "every layer" rule of the look-alike check.** It never decides a verdict against a kit
  cell: every judged kit cell draws at least three compared layers.
- **One finger of a merged device.** The LVS pairs move a whole device (inv_1's) or every finger of
  one (buf_4's); one finger alone moves the merged W by a quarter as much (above).
- **Other corners.** Ties, fill and the PEX levels are paired at the tt column only; the slow and
  0.3 V columns use the same functions and bounds.

## The spec and the unmet list

`spec.yaml` is the only place for the corners (kit model section, temperature, VPWR, VDDL, the
RC corner each is timed with), the every-cell block's SDC and derates, the Liberty limits (each
output's max_capacitance is then its own tables', at most the spec's: c-lib-limits below), every
pass bound of the sign-off, the seeds of every random draw of the flow (Monte Carlo, sizing, the
hd mixes; a test's own random inputs carry their seed in the test), the brief (templates and cells that
must exist) and the targets that measured figures are compared with. Code reads it through
`ostrack/spec.py`; `make speccheck` (part of `make test`) compares what the flow actually used
with it: the committed Liberty (corner headers and limits), the SDC and derates OpenSTA read back
after routing and the RC corner of each timing corner, and runs damaged copies that must fail.

`make unmet` writes `reports/unmet.md` and prints it: every target not met by its last measured
value, every part of the brief not built or not working, every sign-off bound that failed. A row
never makes a check pass (a check that runs and fails still fails `make test`).
`make release VERSION=vMAJOR.MINOR` tags only while the list is empty.

Single steps (each exits non-zero when its step is not clean): `make drc`, `make lvs`, `make pex`,
`make kitxor`, `make damage`, `make viewcheck`, `make libcheck`, `make pnr`, `make speccheck`, `make unit` (most also per template, e.g. `make drc-t272`);
`make views` refreshes the committed LEF/CDL/Verilog. `ostrack build -t my.yaml --from t272` retargets the
library onto a template file of your own (docs/templates.md); `KLAYOUT_PATH=$PWD/klayout klayout` opens the GUI with our PCells (docs/templates.md).

Long jobs (not in `make test`; each prints progress and writes a report):

| target | what | report |
|---|---|---|
| `make char` | Liberty of every cell and corner from the Magic PEX (R and C) with ngspice; only cells whose inputs changed | `libs/<lib>/lib/`, docs/libchar.md |
| `make bench-char` | characterisation from scratch, seconds per cell and corner | `reports/bench-char.md` |
| `make compare-kit` | our cells (both templates) against `sky130_fd_sc_hd` at 0.40 V on one bench | `reports/compare-kit.md` |
| `make ls-bench` | the 100 kHz 0.4 V -> 1.8 V shifter bench on the **extracted** shifters of both templates (schematics and the kit's shifter as reference rows) | `reports/level-shifters.md` |
| `make ls-corners` | lssa_1 and lsdcvs_1 extracted (both templates) at every corner of the spec's conversion targets, 0.4 V -> 1.8 V (read by the unmet list) | `reports/ls/corners.csv` |
| `make minvddl`, `make mc` | minimum VDDL per corner (bisection) and 1000-run local-mismatch Monte Carlo at 0.3 / 0.4 V, extracted netlists | same, `reports/ls/mc_hist.png` |
| `make dcvs-limit` | device currents and a width sweep: why no plain DCVS of sane area converts 0.4 V at slow-n -25 C | `reports/ls/dcvs_limit*.csv` |
| `make sizing` | the 0.4 V sizing study of the logic cells | `docs/sizing.md`, `build/sizing/sizing.csv` |
| `make bench-retarget` | retarget the whole library, seconds per cell | `reports/bench-retarget.md` |
| `make retarget-foreign` | retarget the cells drawn by others (`tests/cases/foreign`), features, areas, seconds | `reports/retarget-foreign.md` |

### What holds the committed reports and these pages to the product

Every file under `reports/` (and `docs/sizing.md`) is one of three kinds
(`ostrack/verify/reports.py`; a file it does not list fails the sign-off):

| kind | files | how the sign-off holds it |
|---|---|---|
| remade | `reports/bench-retarget.md`, `reports/retarget-foreign.md`, `reports/cells.md`, `reports/level-shifters.md`, `reports/ls/*.png`, `reports/ls/pex_*/*.png` | `make reportcheck` runs the command again into `build/reports/` and the committed file must equal it, seconds and load average aside (the level-shifter page and plots are remade from the committed CSVs) |
| written by the sign-off | `reports/signoff.csv`, `reports/unmet.md`, `reports/pnr.md`, `reports/pnr_*.png` | after `make test` writes them, each must equal the committed one (git HEAD; pnr.md's runtime line aside): commit them with the change that moves them |
| measured | `reports/ls/*.csv`, `reports/ls/pex_*/*.csv`, `reports/bench-char.md`, `reports/compare-kit.md`, `reports/compare-kit.csv`, `reports/ci-time.md`, `docs/sizing.md` | long jobs, **not run again by the sign-off**: their numbers hold for the run their first lines describe (notes there say what changed since); the file must name the command that remakes it |

`tests/test_docclaims.py` (`ostrack/verify/docclaims.py`) reads every command, make target,
module, function, repository path, test name and spec.yaml key that README.md, docs/ and
reports/ quote in code and checks that it exists as quoted (`ostrack SUB --help` lists each
option). It does not read figures in prose: a page points to the report that holds a figure.
`tests/test_names.py` scans every tracked file for the name of a foundry or process kit that is not
installed here (kept as digests, so the test names none) and for a process node other than SKY130's;
the line issue 54 found (a schematic header naming the paper's foundry process) is its case past the rule.

`make test` checks the committed Liberty without re-characterising (`make libcheck`: input hashes,
per-cell output digests, OpenSTA with no warning and a path through every cell, Yosys, function equivalence,
damaged copies) and holds every file to an independent bench (`ostrack/verify/libindep.py`, no code of the
characteriser: its own Magic extraction, DC truth table, decks and waveform measurements). For every cell of
every Liberty file it checks the function, every arc and its timing_sense, cell_rise, cell_fall, both
transitions and both internal powers of every arc at four index points (three on the grid, one off it), every
pin's capacitances, every leakage state and cell_leakage_power, within 10 % (an energy within 2.5 % of
C_load·VDD² where that is larger), and each output at its max_capacitance (its transition within
max_transition). Every committed file also keeps the c-lib-limits rule (issue 38,
`ostrack/verify/liblimits.py`): no load an output allows (up to its max_capacitance, which `make char`
takes from the pin's own transition tables) drives a transition over max_transition at any input slew
the library allows; a copy of each file with one pin planted just past must fail. Every cell's `area` in
every file must equal its areaid.standardc in the GDS built from source and its committed LEF SIZE (issue 52,
`ostrack/verify/libarea.py`, none of the writers' code; a copy doubled and re-stamped must fail). Copies damaged and then re-stamped with the characteriser's own digests
(issue 36: doubled internal power, swapped rise/fall tables, a flipped timing_sense, and more) must fail it.
It checks the index points of `spec.yaml` `bounds.lib_indep.points`, not every table entry. `make unit`
also holds 12 entries, the two ss leakage states among them, to the values an outside simulation
gave (shared case c-lib-indep, `tests/test_lib_indep.py`), and the bench must reproduce them; every
copied shared case must equal the one beside the checkout (`tests/test_shared_cases.py`). How each edge and state is simulated,
and how far ss leakage below 1e-9 nW can be trusted: docs/characterisation.md, Method.

The sign-off machine has 2 cores, so `make test` runs `-j2` (`JOBS`). On a clean clone `.ci/run`
took 1129 s (19 min) on 2 cores (commit 853a2a2, 2 cores of an AMD EPYC 8-core VM by `taskset -c 0,1`,
nothing else running; the first row of `reports/ci-time.md`, which names each run's machine). Hosts differ:
2 cores of an Intel Xeon @ 2.00 GHz VM took 4333 s for nearly the code (eed317e) that took 1801 s on the AMD
EPYC (a5a9fff), 2.4 times as long; expect about 2.4 x 1129 s (~45 min) on such a host, within the bound (an estimate from that ratio, not a
run there). Most of the time then was ngspice reading the kit's whole model section, ~4 s a run; every run but
the characteriser's now reads only the model files that define its devices (`ostrack/kitmodels.py`, held to the
whole section by `tests/test_kitmodels.py`). It takes longer as checks
are added: `.ci/run` prints its own time and the host's CPU beside that figure at the end and fails above spec.yaml
`bounds.ci_wall_s_max` (3600 s, the brief's bound). Every ngspice run has a folder of its own whose
`.spiceinit` sets `set num_threads=1` (this ngspice ignores `OMP_NUM_THREADS` and would start 2
threads; tests/test_ngspice_threads.py reads the thread count of a running one), so parallel
workers neither share scratch space nor fight for cores.

## Layout of the repository

| path | what |
|---|---|
| `spec.yaml`, `ostrack/spec.py` | corners, block SDC, derates, limits, bounds, seeds, brief, targets; its loader |
| `ostrack/unmet.py` | the unmet list and `make release` |
| `ostrack/tech.py` | kit layers, device names, and the rules we draw to (named as in the kit) |
| `ostrack/templates/*.yaml`, `templates.py` | row templates as data, checked on load; reasons in `docs/templates.md` |
| `ostrack/pcells.py` | our PCells: fingered FET, tap, contact row, rail (also a KLayout library `ostrack`) |
| `ostrack/cellgen.py` | cell descriptions (two rows of columns) and the composer |
| `ostrack/cells/` | the library's cells (logic, buffers, ties, tap, fill; `shifters.py`: the level shifters) |
| `ostrack/retarget.py`, `ostrack/cli.py` | the retargeter and the `ostrack` command (`.venv/bin/ostrack`): `ostrack retarget IN.gds --from t272 --to t408 [--cell N / --all] -o OUT.gds` (docs/retarget.md) |
| `ostrack/outfiles.py` | how `retarget` and `build --from` write: no output over a file the run reads (any spelling, symlink or hard link), all files or none |
| `ostrack/views/` | LEF written from the GDS, CDL and Verilog views |
| `ostrack/verify/` | Magic DRC, KLayout deck, netgen LVS, PEX benches, kit look-alike XOR, contexts, damage tests, sign-off report and summary |
| `ostrack/char.py`, `libchar.py` | ngspice NLDM characterisation and the Liberty writer/checker |
| `ostrack/spice.py`, `kitmodels.py` | the ngspice runner; the kit's model section read as far as a deck needs it (only the model files that define its devices; the characteriser reads it whole) |
| `ostrack/lsbench.py` | level-shifter benches (ls-bench, minvddl, mc, dcvs-limit) |
| `ostrack/pnr.py` | ORFS platform derived at run time, the every-cell block, its sign-off |
| `schematics/` | hand-written schematics (not derived from layout); `schematics/paper/`: the paper-sized shifter |
| `libs/<library>/` | committed small views: LEF, CDL, Verilog, Liberty |
| `klayout/pymacros/` | autorun macro that registers the `ostrack` PCell library in the KLayout GUI |
| `ostrack/vt.py` | how lvtn and hvtp are drawn for any mix of Vt flavours (docs/templates.md) |
| `tests/`, `tests/cases/` | pytest; test inputs we wrote (hand-drawn cells, the P&R block, char test cells; `tests/cases/foreign/`: hd-abutting cells drawn by scripts of their own, plain svt nfets and mixed flavours, each with its hand-written schematic but fx_nobody_1, which must be refused) |
| `build/` | everything rebuilt from source (GDS, extraction, contexts); never committed |

Names: libraries `ostrack_t272`, `ostrack_t408`; cells `ostrack_<template>__<function>_<drive>`.

## Python packages

`klayout` (layout database, LayoutToNetlist, report databases), `gdstk` (hand-drawn test
cells), `PyYAML` (templates), `liberty-parser` (reading Liberty), `matplotlib` (MC histogram),
`pytest`. See `requirements.txt`.
