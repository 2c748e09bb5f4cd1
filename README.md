# ostrack

A SKY130 standard-cell library for sub-threshold sensor front ends, and the Python tool
that makes it: cells are generated on a 2.72 um row template that abuts
`sky130_fd_sc_hd` (`t272`: in a row in any order; in flipped rows not diagonally to hd cells,
see "t272 beside sky130_fd_sc_hd cells") and re-emitted on a 12-track 4.08 um template (`t408`).

## Set-up and use (two commands)

```sh
make        # venv + pip install (requirements.txt), then build both libraries into build/
make test   # the sign-off -> reports/signoff.csv and a one-screen summary
```

`reports/signoff.csv` has one row per template and cell and one column per check: `magic_drc`,
`klayout_drc` (cell between taps), `abut_magic`, `abut_klayout` (abutment array), `hd_row` (t272 in a row with
hd cells), `hd_rows` (t272 with hd cells in flipped rows, the rule below kept), `lvs`, `pex_tt`, `pex_slow`, `pex_0v30` (extracted netlist against the Verilog model: tt 0.4 V,
ss -40 C 0.4 V, tt 0.3 V), `hyst` (Schmitt hysteresis on the PEX), `kit_xor`, `liberty`, `resim`, `routed`;
`0`/`match`/`pass` when clean, `n/a` only where `spec.yaml` (`not_applicable`) says a check does not apply to that cell class or cell, with the reason; any other `n/a` fails. Every check has damaged copies that it must
catch; the summary lists each damage class as caught or not.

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
  lvtn.4b from the gate). This limits W_p to 0.865 um (1.00 now) and W_n to 0.515 um (0.65
  now) in every cell (docs/sizing.md), and moves the level shifters' outer nfets off VGND.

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
the renamed, 5 nm-moved and stretched copies). Our cells' closest likeness is 30 % (t272 tiehi_1)
and 39 % (t408 tiehi_1), the others' 43 % or more (`build/<lib>/signoff/kit_xor.json`).
What it cannot judge or find:
- **Rails-only cells** (fill_1, fill_2, fill_4): they draw nothing but the rails, which t272 must
  share with the kit to abut it, so on diffusion, poly and met1 they equal the kit's fill cells
  (and `tap_2`) by construction. The column says `n/a`, which `spec.yaml` `not_applicable.kit_xor`
  allows for exactly these cells; a listed cell that draws anything more is judged.
- A copy whose transistors differ (diff or poly past 15 %) **and** one more layer is redrawn; a kit
  cell padded to another width or placed inside a wider cell (only equal widths are compared).

## The spec and the unmet list

`spec.yaml` is the only place for the corners (kit model section, temperature, VPWR, VDDL, the
RC corner each is timed with), the every-cell block's SDC and derates, the Liberty limits, every
pass bound of the sign-off, the seeds of every random draw, the brief (templates and cells that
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
`make views` refreshes the committed LEF/CDL/Verilog. `python -m ostrack build -t my.yaml` tries a template
file of your own; `KLAYOUT_PATH=$PWD/klayout klayout` opens the GUI with our PCells (docs/templates.md).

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

`make test` checks the committed Liberty without re-characterising (`make libcheck`: input hashes,
per-cell output digests, OpenSTA with no warning and a path through every cell, Yosys, function equivalence,
damaged copies) and holds every file to an independent bench (`ostrack/verify/libindep.py`, no code of the
characteriser: its own Magic extraction, DC truth table, decks and waveform measurements). For every cell of
every Liberty file it checks the function, every arc and its timing_sense, cell_rise, cell_fall, both
transitions and both internal powers of every arc at four index points (three on the grid, one off it), every
pin's capacitances, every leakage state and cell_leakage_power, within 10 % (an energy within 2.5 % of
C_load·VDD² where that is larger). Copies damaged and then re-stamped with the characteriser's own digests
(issue 36: doubled internal power, swapped rise/fall tables, a flipped timing_sense, and more) must fail it.
It checks the index points of `spec.yaml` `bounds.lib_indep.points`, not every table entry. `make unit`
also holds 12 entries to the values an outside simulation gave (shared case c-lib-indep,
`tests/test_lib_indep.py`), and the bench must reproduce them. How each edge and state is simulated,
and how far ss leakage below 1e-9 nW can be trusted: docs/characterisation.md, Method.

The sign-off machine has 2 cores, so `make test` runs `-j2` (`JOBS`); on a clean clone `.ci/run`
takes about 14 minutes there (`reports/ci-time.md`). Every ngspice run has a folder of its own whose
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
| `ostrack/retarget.py` | the retargeter: `ostrack retarget IN.gds --from t272 --to t408 [--cell N / --all] -o OUT.gds` (docs/retarget.md) |
| `ostrack/views/` | LEF written from the GDS, CDL and Verilog views |
| `ostrack/verify/` | Magic DRC, KLayout deck, netgen LVS, PEX benches, kit look-alike XOR, contexts, damage tests, sign-off report and summary |
| `ostrack/char.py`, `libchar.py` | ngspice NLDM characterisation and the Liberty writer/checker |
| `ostrack/lsbench.py` | level-shifter benches (ls-bench, minvddl, mc, dcvs-limit) |
| `ostrack/pnr.py` | ORFS platform derived at run time, the every-cell block, its sign-off |
| `schematics/` | hand-written schematics (not derived from layout); `schematics/paper/`: the paper-sized shifter |
| `libs/<library>/` | committed small views: LEF, CDL, Verilog, Liberty |
| `klayout/pymacros/` | autorun macro that registers the `ostrack` PCell library in the KLayout GUI |
| `ostrack/vt.py` | how lvtn and hvtp are drawn for any mix of Vt flavours (docs/templates.md) |
| `tests/`, `tests/cases/` | pytest; test inputs we wrote (hand-drawn cells, the P&R block, char test cells; `tests/cases/foreign/`: hd-abutting cells drawn by scripts of their own, plain svt nfets and mixed flavours, each with its hand-written schematic) |
| `build/` | everything rebuilt from source (GDS, extraction, contexts); never committed |

Names: libraries `ostrack_t272`, `ostrack_t408`; cells `ostrack_<template>__<function>_<drive>`.

## Python packages

`klayout` (layout database, LayoutToNetlist, report databases), `gdstk` (hand-drawn test
cells), `PyYAML` (templates), `liberty-parser` (reading Liberty), `matplotlib` (MC histogram),
`pytest`. See `requirements.txt`.
