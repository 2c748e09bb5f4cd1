# Liberty for every cell and corner (`ostrack/libchar.py`, `mk/char.mk`)

The library's Liberty files are made from the layout: Magic PEX (R and C) of each cell, simulated
with `ostrack.char` (docs/characterisation.md). They are committed as views:

```
libs/ostrack_<t>/lib/ostrack_<t>__tt_027C_0v40.lib   every cell
libs/ostrack_<t>/lib/ostrack_<t>__ss_n40C_0v40.lib   every cell (slow corner at 0.4 V is cold)
libs/ostrack_<t>/lib/ostrack_<t>__ff_125C_0v40.lib   every cell (fast is hot)
libs/ostrack_<t>/lib/ostrack_<t>__tt_027C_1v80.lib   cells with power_domain "both" (buffers, ties)
                                                      + the physical-only cells
libs/ostrack_<t>/lib/ostrack_<t>__tt_027C_1v80_l0v40.lib   lssa_1 (VPWR 1.8 V, VDDL 0.4 V)
libs/ostrack_<t>/lib/ostrack_<t>__tt_027C_1v80_l0v90.lib   lsdcvs_1 (VPWR 1.8 V, VDDL 0.9 V)
```

**Everything about a corner comes from `spec.yaml`**: which corners exist for which cells
(`liberty.core_corners`, `hv_corners`, `shifter_corners`; a shifter goes to the shifter corner whose `vddl_v` is
the cell's own `vddl_v`), what a corner is (`corners.<name>`: section, temperature, VPWR, VDDL), its grids and
limits (`liberty.limits.<name>`, `liberty.index`, `liberty.n_index`; docs/characterisation.md), the
characteriser's settle bounds (`bounds.char`), the re-simulated corners (`liberty.resim_corners`) and tolerance
(`bounds.resim_tol`). Each file's input record holds `spec.digest` of the parts its corner reads
(`char.spec_keys`: `corners.<c>`, `liberty.limits.<c>`, `liberty.n_index`, `liberty.index`,
`bounds.char.{settle_tol,steps_per_window,max_grow}`), so changing one of them makes that file stale
(`libcheck` fails with "spec changed" until `make char`); a change elsewhere in the spec does not.
`libchar.spec_problems(lib)` reads one Liberty and compares it with the spec (below); `libcheck` runs it on every
file.

## Commands

| command | what | cost |
|---|---|---|
| `make char` (`make char-t272`) | re-extract PEX, characterise every (cell, corner) whose inputs changed, rewrite the Liberty files whose inputs changed | full run: see reports/bench-char.md; no-op when nothing changed |
| `make char CHAR_FORCE=1` | ignore the per-cell cache and the up-to-date test | full run |
| `make libcheck` (`make libcheck-t272`) | the sign-off step: input hashes, output digests, OpenSTA, yosys, function equivalence, one re-simulated arc per cell, damaged-copy controls; writes `build/<lib>/signoff/col_liberty.json`, `col_resim.json`, `build/<lib>/libcheck/controls.json` | ~100 s per template in CI on 2 cores (reports/ci-time.md), no full characterisation |
| `python -m ostrack.libchar stamp -t t272` | add output digests to committed files made before digests existed, only for cells whose inputs are current (below) | ~15 s (PEX) |
| `make bench-char` | everything from scratch into `build/bench-char/libs`, seconds per cell and corner, byte comparison with `libs/` -> `reports/bench-char.md` | full run |
| `make compare-kit` | our cells (both templates) against sky130_fd_sc_hd at 0.40 V -> `reports/compare-kit.md` and `reports/compare-kit.csv` (one row per template and cell pair at the larger slew and `bounds.bench_load_pf`: areas, energy per output cycle, delays, transitions, ratios ours / kit, and the worst energy ratio over the compared points); `KIT_CELLS=inv_1` runs a subset into `build/kitcmp/` | 502 s on 6 processes (issue 33's characteriser); before it ~5 min on 8 processes, ~15 min on 2 (estimate from a one-cell run: 217 s wall, 11 runs, 2 processes) |

`python -m ostrack.libchar {char,check,stamp,bench,kit} [-t t272 ...] [-j N] [--corners a,b] [--force] [--cells inv_1]`.
`-j` defaults to the CPUs this process may use (`CHAR_JOBS` in make, default `nproc`).

## Cells and corners (decisions)

* **Logic cells and buffers**: NLDM tables (11x11, `liberty.n_index`), internal power, leakage per state, pin caps;
  `max_transition` on every pin, `max_capacitance` and `max_fanout` on every output with an arc, and the library
  defaults, all from `liberty.limits.<corner>`.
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
 * library ostrack_t272 corner tt_027C_0v40 format 2 n_index 11
 * tool char.py <sha256>        ostrack/char.py (the characteriser)
 * tool pdk <sha256>           $PDK_ROOT/$PDK/.config/nodeinfo.json (which PDK build)
 * tool spec <sha256>          spec.digest(*char.spec_keys(corner)): the spec parts this corner reads
 * tool spice.py <sha256>      ostrack/spice.py (model file, ngspice runner, the run folder's .spiceinit)
 * cell <name> spec <sha256 of the CellSpec as JSON without its netlist path> pex <sha256 of the canonical PEX text>
 * all <sha256 of the lines above>   (a hand-edited header is caught)
 * output library <sha256(file-level input hash + text outside the cell groups)>
 * output cell <name> <sha256(the cell's input hash + the text of its cell group)>
 */
```

The `output` lines are the **output digests**. They were added after the input record and are outside its `all`
hash, so files made before them keep their input hashes valid. A cell's *input hash* is the sha256 of (library,
corner, format, n_index, tool hashes, its spec hash, its pex hash), all as recorded in the header. Its group text is
the bytes from `cell ("name") {` to the matching `}`: tables, indices, caps, leakage, power, function, pg pins. The
*library-level text* is the rest of the file after the input record: the characteriser's comment, units, thresholds,
voltage_map, operating conditions, templates, and the list of cells (each group replaced by `cell ("name") {}`).
`char` (`assemble`) writes the digests. `check` recomputes them from the committed bytes.

`format` is `libchar.FORMAT`. Bump it whenever libchar changes what it writes. The same hashes key the per-cell cache
(`build/<lib>/char/cells/<corner>/<cell>.<key>.lib`). Characterisation itself is deterministic (ostrack.char). Cells,
pins and arcs are sorted and numbers are formatted in a fixed way. The merged library goes through liberty-parser. So
a rerun gives byte-identical files, and `make bench-char` checks this against `libs/`.

**Stamping** (`python -m ostrack.libchar stamp`, needs `make build`). This adds the digests to files written before
digests existed. It recomputes the current inputs from a fresh PEX. A cell is stamped only if the header's record of it
equals those inputs. The library-level line is stamped only if library, corner, format, n_index, tools and the cell list
all match. So a stale file cannot be stamped. A digest that is already there is never replaced: if the text disagrees,
stamp refuses that file (run `make char`). The command changes header lines only, and it exits 1 if anything was left
unstamped. The committed `libs/*/lib/*.lib` (from `make char` at the previous commit) were stamped once. Every cell's inputs
matched, and `git diff --stat` showed 124 added `output` lines and no other change. Stamping trusts the body as it is at that moment. That is why it is only for files made by `make char`
at the current commit.

`make char` treats a file as up to date only if its inputs are unchanged **and** every output digest verifies. An
edited or unstamped file is re-assembled from the per-cell cache, or re-characterised.

### What `libcheck` proves, and what it does not

* **Input record matches** (step 1): the header says the file was made from the current canonical PEX, CellSpec,
  corner, char.py, spice.py, format, PDK build and the spec parts the corner reads.
* **Output digests match** (step 2): each cell group, and the rest of the file, is byte for byte the text that was
  digested when the file was written for *those recorded inputs*. A digest cannot be moved to another cell or to
  other inputs, because it is bound to the input hash. Any edit of a number, a pin, a function or a unit after `char`
  wrote the file is caught, and it names the cell and the file. libchar.py is not among the hashed inputs, and the
  digest does not make it one. The digest proves the committed text is what `char` wrote when it made the file, with
  the libchar.py of that time. A later change to `assemble`/`physical_group` alters only files that `char` rewrites.
  Those get new text and new digests. `char` does not rewrite a file whose inputs and digests are unchanged, so
  nothing compares an unchanged committed file with what the current libchar.py would write. `make bench-char` (from
  scratch, byte comparison with `libs/`) does; bump `FORMAT` when the written text changes on purpose.
* **Together**: the text is what `char` wrote for the current inputs. That the tables are *right* for those inputs rests
  on the characteriser (docs/characterisation.md: convergence, the kit comparison) and on one arc per cell,
  re-simulated now (step 6) at an off-grid point, lands within `bounds.resim_tol` (10 %) of the interpolated table.
* **Against an independent simulation** (`tests/test_lib_indep.py`, part of `make unit`; shared case
  c-lib-indep, copied to `tests/fixtures/c-lib-indep/`): delays, internal energies and ss leakage of inv_1,
  a21oi_1, nor2_1, buf_2 and schmitt_1 at the case's index points (12 entries), measured by the issue's
  author with no code of this project, must lie within `bounds.resim_tol` (10 %) of the committed tt/ss
  tables (an energy below `bounds.lib_indep.energy_small_pj` within `energy_abs_pj`). The test first checks
  that those cells' PEX hashes are still the ones the values were measured on (c509d44). Its leakage rows
  are also measured by the test itself (fresh Magic extraction, `op` with the input tied, VPWR x the
  current returned through the ground pins, which ngspice resolves at 0 V) at `bounds.char.leak_gmin` and
  1000x lower, and the Liberty must be within 10 % of that; the case's own leakage number is held to 10 %
  where its method (the supply-side current at 0.4 V) closes KCL within 1 % in the same run. For inv_1 at
  ss with A high it does not: the supply currents there are multiples of 2^-60 A (8.7e-19 A), their sum
  misses the ground return by 1e-18 A, and the case's 3.8e-9 nW (9.5e-18 A) moved by 22 % between gmin 1e-18
  and 1e-21 in the case's own README; the resolved value is 4.55e-10 nW, the off pfet's drain current
  (1.11e-18 A, read from the model) x 0.4 V. Issue 33 found the characteriser off there by up to 3.5x
  (energies) and 350x (ss leakage); docs/characterisation.md, Method, says what changed.
* **Not proved**: the other arcs, the power tables, leakage and pin caps are not re-simulated (beyond the
  case's 12 entries above). They are covered only by
  the digest, that is, by the fact that they are what the characteriser produced. A digest is a checksum, not a
  signature. Someone who edits a table and re-computes the digest on purpose (for example by running `stamp` on an
  edited file that has no digests yet) is not caught. `make bench-char` (full re-characterisation, byte comparison)
  is the only complete check. The ff corner and the 1.8 V file are not re-simulated.

## `make libcheck` (sign-off; cheap)

For each template, with fresh PEX (5-10 s). Steps 1-5 are `libchar.check_file` (one file). The damaged copies
below go through the same function.

1. **hashes**: recompute the record of every file and compare it with the header. A mismatch makes the cell fail with
   `stale Liberty (PEX netlist changed | CellSpec changed | char.py changed | ...), run make char`.
2. **output digests**: recompute them from the committed text (above). A mismatch fails the cell with `cell group
   edited after characterisation (output digest mismatch)`. A mismatch in the library-level text fails every cell of
   the file. A missing digest fails the cell too (`run make char, or libchar stamp`).
3. **OpenSTA** (`sta`): read each file together with a generated Verilog top that instantiates every cell once, each pin on
   its own port (`build/<lib>/libcheck/files/<corner>/sta/top.v`). `link_design`, then `set_input_transition` and `set_load` at an
   off-grid point (geometric mid-point of the middle index intervals), then `report_checks -unconstrained -from <in> -to <out>`
   for **every arc**. A cell passes only if OpenSTA printed no `Warning`/`Error` for the whole file, reported a path through the
   cell for each arc, and reported a cell delay equal to our own bilinear lookup of the table (within 0.2 %). Ties and physical
   cells must link; they have no arc.
4. **yosys** `read_liberty -lib` with no warning.
5. **function = Verilog model**, for every cell in every file. Yosys reads the Verilog model
   (`views.netlists.verilog`, the same text as the library's Verilog view) as `gold`. `read_liberty` (without `-lib`) builds
   the cell from its Liberty `function` as `gate`. Then `equiv_make gold gate; equiv_simple; equiv_induct; equiv_status -assert`.
   A physical cell passes if its model has no signal port.
6. **re-simulation**: one arc per logic cell at the `liberty.resim_corners` (**tt_027C_0v40 and ss_n40C_0v40**), run in parallel (`char.resim_check` at
   the off-grid mid-point, on the fresh PEX). It must be within `bounds.resim_tol` (10 %) of the interpolated table for cell_rise, cell_fall,
   rise_transition and fall_transition. The arc is the one with the most sensitising vectors (for example a21oi B1, 3 vectors).

   One ngspice run per arc vector: 24 runs for the 20 arcs of a template. Each costs ~5.6 s, almost all of it loading the `combined`
   models, and ~0.2 s of simulation. Putting every arc of a corner into one run (names suffixed per block, idle DUTs
   at DC) was tried. The larger circuit made each transient so much slower that the step took 212 s instead of 81 s (a
   2-process compare-kit run was on the machine at the same time, but that does not explain a 2.6x gap).
   The merged run also moved the errors by up to 0.3 percentage points. It was dropped.

7. **the file against the spec** (`spec_problems`, every file): the corner named in the header comment must be the
   one in the input record, the library name, `operating_conditions` and `default_operating_conditions`, and a corner
   of the spec; its section, temperature, VPWR and VDDL must be what the header comment, `nom_temperature`,
   `nom_voltage`, `operating_conditions` and `voltage_map` (VPWR/VPB, VGND/VNB, VDDL) say; `default_max_transition`,
   `default_max_capacitance`, `default_max_fanout` and every pin's `max_transition`/`max_capacitance`/`max_fanout`
   must be its `liberty.limits`, and the top of every table's index_1/index_2 its max_transition/max_capacitance.
   A problem names the file, the cell and pin, the number and the spec key. `[]` = the file matches.

**Controls**, run every time. Damaged copies of the committed `tt_027C_0v40` file keep the header and the digests, as a
hand edit would. Each is written to `build/<lib>/libcheck/damaged/<what>/` and run through `check_file`. The resim
control uses the same `resim_compare` as the real check. The target is the first logic cell with two arcs (a21oi_1):

| control | must be caught by |
|---|---|
| its re-simulated arc (B1->Y) cell_rise/cell_fall halved | the output digest, and the re-simulation compare (the real simulation against the copy's tables) |
| another arc (A1->Y, not re-simulated) halved: the audit's case | the output digest |
| a timing arc whose `related_pin` is `a1` (a case typo; no such pin) | the OpenSTA no-warning rule (`Warning 1294 ... port a1 not found`) |
| the Liberty function of Y inverted (`!(...)`) | function == Verilog model (Yosys equivalence) |
| the Verilog model inverted | function == Verilog model |
| a PEX netlist with one added capacitor | the input record (stale) |
| one pex hash in the header changed | the input record (the header's own `all` hash) |
| one pin's `max_transition` doubled | `spec_problems` (the spec's limits) |

Each control checks for its detector's own message, not just for any failure. The list goes to
`build/<lib>/libcheck/controls.json` as `[what, caught]`. If any control is **not** caught, every cell fails
`liberty` with "check is blind".

Results: `build/<lib>/signoff/col_liberty.json` (hashes + OpenSTA + yosys + function) and `col_resim.json`
(`n/a` for ties and physical cells). The sign-off report merges them as the columns `liberty` and `resim`.

`tests/test_libchar.py` (pytest, part of `make unit`) tests the same functions on the 3x3-characterised test inverter
from tests/cases/char, and the digest tests on a committed Liberty. Canonical form: shuffled and renumbered elements
plus a last-digit jitter give the same text. Hashes: an edited netlist, a changed CellSpec, another corner, another
char.py, and a hand-changed header hash are all caught. Moving the netlist to another directory is not a change.
Output digests: the halved nand2_1 B->Y, one digit of a leakage value, a changed unit (every cell fails), a deleted cell
group, two swapped digests, and a changed recorded pex hash (the digest is bound to it) are all caught. Stamping: an
unstamped file gets back exactly the committed digests. A stale cell, or a changed char.py, is not stamped, and a body
edited under existing digests is refused. Assembly writes verifying digests, with a physical-only cell. OpenSTA paths:
a copy without the timing group fails. Function equivalence: an inverted model fails. Damaged copies through
`check_file` (halved -> digest, undefined related_pin -> OpenSTA warning, inverted function -> function check).
Re-simulation: a halved-delay copy fails by digest, by `resim_compare`, and by a full re-simulation.
Spec: every committed Liberty gives `spec_problems == []` and records the current spec digest; damaged copies of a
core, a shifter and a 1.8 V file (one pin's max_transition or max_capacitance doubled, max_fanout halved,
default_max_transition doubled, the temperature changed in operating_conditions, in nom_temperature and in the
header comment, the section changed, nom_voltage and voltage_map VPWR/VDDL changed, default_operating_conditions
naming another corner) each give a problem naming it; a changed spec (max_capacitance, section) against the
committed file too; a spec change the corner reads changes its digest, another corner's does not.
`reports/compare-kit.csv` has one row per template and pair at the spec's corner and load.
`tests/test_ngspice_threads.py`: a running ngspice started in a `spice.prepare_dir` folder has 1 thread, in a control
folder without `set num_threads=1` 2; a folder held by a running ngspice is refused.
