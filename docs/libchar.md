# Liberty for every cell and corner (`ostrack/libchar.py`, `mk/char.mk`)

The library's Liberty files are made from the layout: Magic PEX (R and C) of each cell, simulated
with `ostrack.char` (docs/characterisation.md). They are committed as views:

```
libs/ostrack_<t>/lib/ostrack_<t>__tt_027C_0v40.lib   every cell
libs/ostrack_<t>/lib/ostrack_<t>__ss_n40C_0v40.lib   every cell (slow corner at 0.4 V is cold)
libs/ostrack_<t>/lib/ostrack_<t>__ff_125C_0v40.lib   every cell (fast is hot)
libs/ostrack_<t>/lib/ostrack_<t>__tt_027C_1v80.lib   cells with power_domain "both" (buffers, ties)
                                                      + the physical-only cells
```

## Commands

| command | what | cost |
|---|---|---|
| `make char` (`make char-t272`) | re-extract PEX, characterise every (cell, corner) whose inputs changed, rewrite the Liberty files whose inputs changed | full run: see reports/bench-char.md; no-op when nothing changed |
| `make char CHAR_FORCE=1` | ignore the per-cell cache and the up-to-date test | full run |
| `make libcheck` (`make libcheck-t272`) | the sign-off step: hashes, OpenSTA, yosys, function equivalence, one re-simulated arc per cell; writes `build/<lib>/signoff/col_liberty.json`, `col_resim.json` | minutes, no full characterisation |
| `make bench-char` | everything from scratch into `build/bench-char/libs`, seconds per cell and corner, byte comparison with `libs/` -> `reports/bench-char.md` | full run |
| `make compare-kit` | our cells against sky130_fd_sc_hd at 0.40 V -> `reports/compare-kit.md` | ~ a quarter of a full run |

`python -m ostrack.libchar {char,check,bench,kit} [-t t272 ...] [-j N] [--corners a,b] [--force]`.
`-j` defaults to the CPUs this process may use (`CHAR_JOBS` in make, default `nproc`).

## Cells and corners (decisions)

* **Logic cells and buffers**: NLDM tables (11x11, `libchar.N_INDEX`), internal power, leakage per state, pin caps.
* **Ties** (`tiehi_1`, `tielo_1`): function `"1"`/`"0"`, leakage only, no timing (as the kit's conb_1).
* **Tap and fill** are in every file as **physical-only cells**: area, the four pg pins, `cell_leakage_power : 0`,
  `dont_touch : true`, `dont_use : true`. The kit leaves its tap/fill cells out of its Liberty. We keep them in, so
  that a flow that reads only the Liberty knows their area and never maps or removes them. Their leakage is 0 because their
  extraction holds no device. `make char` fails if a physical cell ever gains one. (The nwell/substrate diode of the tap is not
  extracted as a device. Its leakage belongs to the row, not to the cell.)
* The tt_027C_1v80 file holds the "both" cells (buffers, ties) and also the physical-only cells (they do not depend on the
  voltage).
* Area = bounding box of the cell's `areaid.standardc` (81/4) shapes in the library GDS.
* Library names follow the kit: `library ("ostrack_t272__tt_027C_0v40")`.

**Why 11x11.** With the 7-point grids (slews 3.16x apart at 0.4 V), inv_1's ss_n40C_0v40 fall_transition
re-simulated at the off-grid check point (8888 ns, 3.4 fF) came out 11.3 % below the bilinear lookup: the
point sits on the knee where the output transition leaves its intrinsic plateau and starts to follow the input
ramp, and a straight line across a 3.16x interval cuts that corner. 9 points (2.37x apart) put it at 6.9 %.
The fix is in the table, not in the 10 % bound or in the choice of the check point. The slew range then grew to
5 ns..50 us (docs/characterisation.md), and 11 points keep the spacing at 2.5x (the same knee point: 3.3 %).

## Reproducibility: canonical PEX and input hashes

Magic's PEX text is **not** reproducible from run to run. Coupling capacitors come out in a different order with different
numbers, and a few summed values differ in the last printed digit (seen: `0.41252f` against `0.41251f` on inv_1, 1 of 12
runs). With ASLR disabled (`setarch -R`), Magic's output was identical from run to run, so the cause is hash-table
order. libchar therefore rewrites each PEX netlist in a **canonical form**: the subckt line with Magic's port order, then
the elements sorted and renumbered, with R/C terminals sorted and R/C values rounded to 4 significant digits. Comments are
dropped. That text is what gets simulated and hashed. Over 12 extractions of every t272 cell it was identical every time.
The rounding is electrically irrelevant (relative 5e-5 at most). A value that sits exactly on a rounding boundary could still flip. If
that happens, `libcheck` reports "PEX netlist changed" for that cell, and `make char` re-characterises only that cell.

Each Liberty starts with a comment that records the sha256 of every input that determines it:

```
/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_0v40 format 1 n_index 11
 * tool char.py <sha256>        ostrack/char.py (the characteriser)
 * tool pdk <sha256>           $PDK_ROOT/sky130A/.config/nodeinfo.json (which PDK build)
 * tool spice.py <sha256>      ostrack/spice.py (model file and ngspice runner)
 * cell <name> spec <sha256 of the CellSpec as JSON without its netlist path> pex <sha256 of the canonical PEX text>
 * all <sha256 of the lines above>   (a hand-edited header is caught)
 */
```

`format` is `libchar.FORMAT`. Bump it whenever libchar changes what it writes. The same hashes key the per-cell cache
(`build/<lib>/char/cells/<corner>/<cell>.<key>.lib`). Characterisation itself is deterministic (ostrack.char). Cells,
pins and arcs are sorted and numbers are formatted in a fixed way. The merged library goes through liberty-parser. So
a rerun gives byte-identical files, and `make bench-char` checks this against `libs/`.

## `make libcheck` (sign-off; cheap)

For each template, with fresh PEX (about 1 s):

1. **hashes**: recompute the record of every file and compare it with the header. A mismatch makes the cell fail with
   `stale Liberty (PEX netlist changed | CellSpec changed | char.py changed | ...), run make char`.
2. **OpenSTA** (`sta`): read each file together with a generated Verilog top that instantiates every cell once, each pin on
   its own port (`build/<lib>/libcheck/sta/<corner>/top.v`). `link_design`, then `set_input_transition` and `set_load` at an
   off-grid point (geometric mid-point of the middle index intervals), then `report_checks -unconstrained -from <in> -to <out>`
   for **every arc**. A cell passes only if OpenSTA printed no `Warning`/`Error` for the whole file, reported a path through the
   cell for each arc, and reported a cell delay equal to our own bilinear lookup of the table (within 0.2 %). Ties and physical
   cells must link; they have no arc.
3. **yosys** `read_liberty -lib` with no warning.
4. **function = Verilog model**, for every cell in every file. Yosys reads the Verilog model
   (`views.netlists.verilog`, the same text as the library's Verilog view) as `gold`. `read_liberty` (without `-lib`) builds
   the cell from its Liberty `function` as `gate`. Then `equiv_make gold gate; equiv_simple; equiv_induct; equiv_status -assert`.
   A physical cell passes if its model has no signal port.
5. **re-simulation**: one arc per logic cell at **tt_027C_0v40 and ss_n40C_0v40**, run in parallel (`char.resim_check` at
   the off-grid mid-point, on the fresh PEX). It must be within 10 % of the interpolated table for cell_rise, cell_fall,
   rise_transition and fall_transition. The arc is the one with the most sensitising vectors (for example a21oi B1, 3 vectors).

**Controls** (damaged copies, run every time and without simulation): an inverted Verilog model of the first logic cell,
a PEX netlist with one added capacitor, a header with one changed hash, and a copy of each re-simulated arc's Liberty with
cell_rise/cell_fall halved (looked up against the same simulation). If any control is **not** caught, every cell fails
`liberty` with "check is blind".

Results: `build/<lib>/signoff/col_liberty.json` (hashes + OpenSTA + yosys + function) and `col_resim.json`
(`n/a` for ties and physical cells). The sign-off report merges them as the columns `liberty` and `resim`.

`tests/test_libchar.py` (pytest, part of `make unit`) tests the same functions on the 3x3-characterised test inverter
from tests/cases/char. Canonical form: shuffled and renumbered elements plus a last-digit jitter give the same text.
Hashes: an edited netlist, a changed CellSpec, another corner, another char.py, and a hand-changed header hash are all
caught; moving the netlist to another directory is not a change. Assembly with a physical-only cell. OpenSTA paths (a copy
without the timing group fails). Function equivalence (an inverted model fails). Re-simulation (a halved-delay copy fails, by
lookup and by full re-simulation).
