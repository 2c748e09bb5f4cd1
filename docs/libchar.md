# Liberty for every cell and corner (`ostrack/libchar.py`, `mk/char.mk`)

The library's Liberty files are made from the layout: Magic PEX (R and C) of each cell, simulated
with `ostrack.char` (docs/characterisation.md). They are committed as views:

```
libs/ostrack_<t>/lib/ostrack_<t>__tt_027C_0v40.lib   every cell but the level shifters (15)
libs/ostrack_<t>/lib/ostrack_<t>__ss_n40C_0v40.lib   the same (slow corner at 0.4 V is cold)
libs/ostrack_<t>/lib/ostrack_<t>__ff_125C_0v40.lib   the same (fast is hot)
libs/ostrack_<t>/lib/ostrack_<t>__tt_027C_1v80.lib   cells with power_domain "both" (buffers, ties)
                                                      + the physical-only cells
libs/ostrack_<t>/lib/ostrack_<t>__tt_027C_1v80_l0v40.lib   lssa_1 (VPWR 1.8 V, VDDL 0.4 V)
libs/ostrack_<t>/lib/ostrack_<t>__tt_027C_1v80_l0v90.lib   lsdcvs_1 (VPWR 1.8 V, VDDL 0.9 V)
```

**Everything about a corner comes from `spec.yaml`**: which corners exist for which cells
(`liberty.core_corners`, `hv_corners`, `shifter_corners`; a shifter goes to the shifter corner whose `vddl_v` is
the cell's own `vddl_v`), what a corner is (`corners.<name>`: section, temperature, VPWR, VDDL), its grids and
limits (`liberty.limits.<name>`, `liberty.index`, `liberty.n_index`; docs/characterisation.md), the
characteriser's settle bounds (`bounds.char`), the independent bench's points and settings (`bounds.lib_indep`)
and tolerance (`bounds.resim_tol`). Each file's input record holds `spec.digest` of the parts its corner reads
(`char.spec_keys`: `corners.<c>`, `liberty.limits.<c>`, `liberty.n_index`, `liberty.index`,
`bounds.char.{settle_tol,steps_per_window,max_grow,leak_gmin,leak_gmin_tol,leak_res_a}`), so changing one of them makes that file stale
(`libcheck` fails with "spec changed" until `make char`); a change elsewhere in the spec does not.
`libchar.spec_problems(lib)` reads one Liberty and compares it with the spec (below); `libcheck` runs it on every
file.

## Commands

| command | what | cost |
|---|---|---|
| `make char` (`make char-t272`) | re-extract PEX, characterise every (cell, corner) whose inputs changed, rewrite the Liberty files whose inputs changed | full run: see reports/bench-char.md; no-op when nothing changed |
| `make char CHAR_FORCE=1` | ignore the per-cell cache and the up-to-date test | full run |
| `make libcheck` (`make libcheck-t272`) | the sign-off step: input hashes, output digests, OpenSTA, yosys, function equivalence, every cell of every file against the independent bench (ostrack/verify/libindep.py), every cell's area against the layout and LEF (ostrack/verify/libarea.py), damaged-copy controls; writes `build/<lib>/signoff/col_liberty.json`, `col_resim.json`, `build/<lib>/libcheck/controls.json` | no characterisation; ~100 s per template in CI on 2 cores, both side by side (reports/ci-time.md names it per run) |
| `python -m ostrack.libchar stamp -t t272` | add output digests to committed files made before digests existed, only for cells whose inputs are current (below) | ~15 s (PEX) |
| `make bench-char` | everything from scratch into `build/bench-char/libs`, seconds per cell and corner, byte comparison with `libs/` -> `reports/bench-char.md` | full run |
| `make compare-kit` | our cells (both templates) against sky130_fd_sc_hd at 0.40 V -> `reports/compare-kit.md` and `reports/compare-kit.csv` (one row per template and cell pair at the larger slew and `bounds.bench_load_pf`: areas, energy per output cycle, delays, transitions, ratios ours / kit, and the worst energy ratio over the compared points); `KIT_CELLS=inv_1` runs a subset into `build/kitcmp/` | the wall time of the last run is at the end of reports/compare-kit.md |

`python -m ostrack.libchar {char,check,stamp,bench,kit} [-t t272 ...] [-j N] [--corners a,b] [--force] [--cells inv_1]`.
`-j` defaults to the CPUs this process may use. In make: `CHAR_JOBS` (default `nproc`) for char, bench
and kit; `LIBCHECK_JOBS` (default `JOBS`, 2) for libcheck.

## Cells and corners (decisions)

* **Logic cells and buffers**: NLDM tables (11x11, `liberty.n_index`), internal power, leakage per state, pin caps;
  `max_transition` on every pin, `max_fanout` on every output with an arc, and the library defaults, all from
  `liberty.limits.<corner>`; `max_capacitance` on every output with an arc is the largest load at which its own
  transition tables stay within max_transition (at most the spec's, the top of the load index;
  docs/characterisation.md, issue 38).
* **Ties** (`tiehi_1`, `tielo_1`): function `"1"`/`"0"`, leakage only, no timing (as the kit's conb_1).
* **Tap and fill** are in every core and 1.8 V file (not in the shifters' files) as **physical-only cells**: area, the four pg pins, `cell_leakage_power : 0`,
  `dont_touch : true`, `dont_use : true`. The kit leaves its tap/fill cells out of its Liberty. We keep them in, so
  that a flow that reads only the Liberty knows their area and never maps or removes them. Their leakage is 0 because their
  extraction holds no device. `make char` fails if a physical cell ever gains one. (The nwell/substrate diode of the tap is not
  extracted as a device. Its leakage belongs to the row, not to the cell.)
* The tt_027C_1v80 file holds the "both" cells (buffers, ties) and also the physical-only cells (they do not depend on the
  voltage).
* Area = bounding box of the cell's `areaid.standardc` (81/4) shapes in the library GDS (`libchar.areas`). It is in
  the cell's input record (`spec` hash), which `stamp` leaves as it is, so the digests alone do not hold it: step 9 of
  `make libcheck` compares it with the layout and the LEF (issue 52).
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
The rounding is electrically irrelevant (relative 5e-4 at most). A value that sits exactly on a rounding boundary could still flip. If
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
* **Together**: the text is what `char` wrote for the current inputs. Digests cannot say that the tables are
  *right*: a file edited and then re-stamped (`stamp` on a copy whose digests were removed, as issue 36 did) passes
  them. That is step 6's job.
* **Against an independent bench** (step 6, every file, every cell): the function, every arc, its timing_sense,
  cell_rise, cell_fall, rise_/fall_transition and rise_/fall_power of every arc at the index positions of
  `bounds.lib_indep.points` ([0,0], [5,5], [10,10] on the grid and [4.5,4.5] between it, where the table's
  bilinear lookup is checked), every input pin's capacitance, rise_ and fall_capacitance (middle slew, smallest
  load), every `when` leakage state and cell_leakage_power. The bench shares no code with `ostrack.char`.
* **Against an outside simulation** (`tests/test_lib_indep.py`, part of `make unit`; shared case c-lib-indep,
  copied to `tests/fixtures/c-lib-indep/`): 12 entries of inv_1, a21oi_1, nor2_1, buf_2 and schmitt_1 measured
  by the issue's author with no code of this project. Every row is judged, the two ss leakage rows included:
  the committed entry within `bounds.resim_tol` (10 %) of the case's value (an internal energy below
  `bounds.lib_indep.energy_small_pj` within `energy_abs_pj`; a leakage never takes the energy rule), and the
  bench's own value at the same point within the same bound of the case's. A leakage must also be resolved
  on the bench: its value moves less than `bounds.char.leak_gmin_tol` (the case's 1 %) when gmin is lowered
  1000x. A row of an entry type the test cannot read (it reads the timing and internal-power tables, pin
  capacitances, `when` leakage and cell_leakage_power) fails rather than passing unjudged. The test first
  checks that those cells' PEX hashes are still the ones the values were measured on (c509d44).
  The case was corrected once where it is shared (issue 50): its "when A" row had been read where the supply sits
  at 0.4 V, where ngspice rounds the current by more than that ss state leaks (3.8e-9 nW, the rounding); read at
  0 V it is 4.551e-10 nW, which the committed file holds (4.553e-10). `tests/test_shared_cases.py` holds every
  copied case to the one beside the checkout, file by file, and prints the lines that differ: a case corrected
  there fails until its copy is taken again and judged.
* **Not proved**: table entries away from the four index positions are held only by the digests (they are
  what the characteriser produced) and by the smoothness the off-grid point samples. A table edited at one
  entry only, away from those positions, and then re-stamped, is not caught. `make bench-char` (full
  re-characterisation, byte comparison) is the only complete check.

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
6. **independent bench** (`ostrack/verify/libindep.py`, every cell of every file, in parallel; it imports nothing
   of `ostrack.char`, `ostrack.spice` or `ostrack.libchar`):
   * device under test: its own Magic extraction with R and C of the cell from the built GDS (shared case
     c-lib-indep's recipe), not libchar's canonical PEX; conditions as the file states them (header corner line,
     `voltage_map`, each pin's `related_power_pin`), read with liberty-parser;
   * a DC `op` of every input state gives the truth table. The file's `function` must agree with it, and its
     arcs, sensitising vectors and senses come from it, never from the file;
   * both edges of every arc vector at each point: a transient from the DC state before it, with the window
     grown x4 until the output has settled and the edge energy has stopped moving (`bounds.lib_indep`:
     settle_tol, steps_per_window, max_grow; tran_options with reltol 1e-7, or tran_options_hv with 1e-6 where the
     output swings 1 V or more: at 1e-7 ngspice's step control stalled on t408 lsdcvs_1 at the end of its 8 ps input
     ramp). Every source is shifted by -VDD so
     that supply currents are read at 0 V; unshifted, the rounding kept a21oi_1's ss energy from ever settling.
     Delay, transition, energy and input charge are computed in numpy from the waveform (`wrdata`). Delay and
     transition are the maximum over an arc's vectors, energy the mean, capacitance the maximum;
   * leakage: `op`s of every state on the extraction with its resistors merged, each supply read at 0 V, at
     `bounds.char.leak_gmin` and 1000x lower, which must agree within `leak_gmin_tol`. With the resistors,
     Newton gave NaN on lssa_1; with every cell of a file in one run, it fell back to ngspice's transient op at
     ss whatever the tolerances. Each cell therefore gets a run of its own;
   * bounds: `bounds.resim_tol` (10 %). An energy passes within the larger of that and
     `energy_abs_cv2` x C_load·VDD² (2.5 %: the case's 2e-6 pJ at its 0.5 fF, 0.4 V rows; a fall energy is a
     small difference of terms of that size). Leakage passes within 10 % plus what the lower gmin dissipates
     across the highest supply.
   A cell fails `resim` with one line per entry: file, cell, arc, entry, index position, slew, load, both
   numbers. Models: the header's section of the kit's `combined` library as `ostrack.kitmodels` writes it, only the
   model files that define a device of the extraction (models_fet.spice and the section's parameter files;
   `tests/test_kitmodels.py` holds every device and size of our CDL to the whole section at every section and
   temperature of the spec and the Liberty files). Reading the whole section took ~4 s of every run (two runs per
   cell and file), 80 % of this bench: 12 CPU-minutes per template until issue 51, about 1.5 now, most of it the ss
   transients. The characteriser still reads the whole section.

7. **the file against the spec** (`spec_problems`, every file): the corner named in the header comment must be the
   one in the input record, the library name, `operating_conditions` and `default_operating_conditions`, and a corner
   of the spec; its section, temperature, VPWR and VDDL must be what the header comment, `nom_temperature`,
   `nom_voltage`, `operating_conditions` and `voltage_map` (VPWR/VPB, VGND/VNB, VDDL) say; `default_max_transition`,
   `default_max_capacitance`, `default_max_fanout` and every pin's `max_transition`/`max_fanout` must be its
   `liberty.limits`, every output's `max_capacitance` in (0, `max_capacitance_pf`], and the top of every table's
   index_1/index_2 its max_transition/max_capacitance.
   A problem names the file, the cell and pin, the number and the spec key. `[]` = the file matches.

8. **c-lib-limits** (`ostrack/verify/liblimits.py`, issue 38; every `.lib` in the template's `libs/<lib>/lib/`,
   also one that no corner makes): for every output pin with timing, every transition its tables give at an input
   slew up to max_transition (the smallest the file gives any pin) and a load from the smallest of the index up to
   the pin's max_capacitance (linear between index points, as OpenSTA) is at most max_transition; the limit is
   inside the load index; and below the top it is what the tables allow: at max_capacitance x (1 +
   `bounds.lib_limits.tight_rel`, 1 %) some transition is over max_transition (a limit far below the tables'
   makes the flow buffer nets the cell drives legally). It reads the file with liberty-parser and shares no code
   with `char.pin_max_capacitance`, which writes the limit. A problem names the file, cell, pin, table, slew, load
   and the ratio. `python -m ostrack.verify.liblimits [FILE ...]` runs it alone (default every committed file).
   The independent bench also simulates each output at its max_capacitance (`libindep.limit_points`: the index
   slew at which the file's tables are largest there): the transition must be within max_transition
   (+ `resim_tol`), and at it (- `resim_tol`) when the limit is below the top of the load index. At such a point
   only the limit is judged, not the tables: they are held to the bench at the spec's points. (Compared there
   too, ss_n40C_0v40 a21oi_1's fall_transition at 5 ms and its max_capacitance, 7.72 fF on t272 and 7.57 fF
   on t408, interpolates 12-13 % above the bench on both templates: the 11x11 grid is pessimistic between load points where the output follows a slow input.)

9. **area** (`ostrack/verify/libarea.py`, issue 52; every `.lib` of the template, as step 8): every cell group has one
   `area`, and it equals the cell's area in the GDS built from source (its `areaid.standardc`, which must be one
   rectangle, read as a merged region: its own area, not a bounding-box product) and the committed LEF's `SIZE w BY
   h`, each within `bounds.lib_area.rel` (1e-5 relative: the writer prints 6 significant digits; one 5 nm step of a
   width or height moves an area by 4.7e-4 or more). It reads the Liberty with liberty-parser, the LEF with
   `lefcheck.parse` (a plain reader) and the GDS with klayout.db, and loads none of the writers (`libchar.areas`, `views.lef`;
   `tests/test_libarea.py` holds that). A problem names the file, the cell, its area and both references, e.g.
   `ostrack_t408__tt_027C_0v40.lib ostrack_t408__buf_1: area 18.768 um2 differs from the layout's areaid.standardc
   (2.300 x 4.080 = 9.384 um2) and the LEF SIZE (2.300 BY 4.080 = 9.384 um2)`. `python -m ostrack.verify.libarea
   --gds GDS --lef LEF FILE ...` runs it alone.

**Controls**, run every time. Damaged copies of the committed `tt_027C_0v40` file keep the header and the digests, as a
hand edit would. Each is written to `build/<lib>/libcheck/damaged/<what>/` and run through `check_file`. The first
logic cell with two arcs (a21oi_1) is the target:

| control | must be caught by |
|---|---|
| its arc with the most vectors (B1->Y) cell_rise/cell_fall halved | the output digest, and the independent bench (its values against the copy's tables) |
| another arc (A1->Y) halved: the audit's case | the output digest |
| a timing arc whose `related_pin` is `a1` (a case typo; no such pin) | the OpenSTA no-warning rule (`Warning 1294 ... port a1 not found`) |
| the Liberty function of Y inverted (`!(...)`) | function == Verilog model (Yosys equivalence) |
| the Verilog model inverted | function == Verilog model |
| a PEX netlist with one added capacitor | the input record (stale) |
| one pex hash in the header changed | the input record (the header's own `all` hash) |
| one pin's `max_transition` doubled | `spec_problems` (the spec's limits) |
| its `area` doubled and its digest re-stamped (`libchar.restamp`; issue 52's damage) | step 9, naming the file, the cell and both numbers (`libchar.area_control`) |

**Area pairs** (`libarea.pairs`, every committed file; `bounds.lib_area.pair_step` = 1e-6): the file's largest cell's
area planted at the layout's x (1 + rel + step) and x (1 - rel - step), each of which must fail naming the file and
the cell, and at x (1 + rel - step) and x (1 - rel + step), which must pass; and its area line removed (must fail).
In a file that already fails, they go on its largest cell that passes and are judged on what the copy adds, so the
file's own problem stays in the `liberty` column instead of a "check is blind".
Control names `area <corner> above|below|removed pair`; values in `build/<lib>/libcheck/area_pairs.json`.

**c-lib-limits pairs** (`liblimits.pairs`, every committed file; `bounds.lib_limits.pair_step` = 1e-4): in a copy
of the file one pin is planted one step past a bound (must fail, naming that pin) and, in another copy, one step
inside it (must pass). `entry`: one transition entry (largest slew, smallest load) of the output with the most room
at max_transition x (1 +- step). `cap crossing`: the lowest limit below the top moved to where its tables cross
max_transition x (1 +- step). `cap tight`: that limit at the crossing / (1 + tight_rel) x (1 -+ step). A file
whose limits are all at the top: `cap top`, the top x (1 + step) against the top. Control names:
`limits <corner> <kind> pair`. The bench's limit bound has its own pair (`libchar.limit_pairs`): the pin's
max_transition planted from the bench's transition at max_capacitance and resim_tol, over (tt, a21oi_1) and under
(the first core corner with a limit below the top: ss, a21oi_1), one step each side, re-stamped.

Re-stamped copies (`libchar.indep_controls`): for **every** logic cell with two or more arcs (a21oi_1, nand2_1,
nor2_1), each of these damages in turn, with that cell's output digest computed again from the damaged text
(`libchar.restamp`, what `stamp` writes for a fresh cell), so the digests pass. The independent bench must name
the damaged entry: rise_power and fall_power of an arc doubled; cell_rise and cell_fall swapped; timing_sense
flipped; rise_transition and fall_transition swapped; rise_power and fall_power swapped; the largest leakage state
doubled; a pin's capacitance halved; and, where an arc has vectors whose delays differ by more than twice the
bound, that arc's table scaled to its fastest vector (min taken for max).

Pairs at the bound (`libchar.indep_pairs`, issue 37): the damages above are far past the 10 % bound, so they
show that the bench can fail, not where. For the first logic cell with two arcs that passes the bench (a21oi_1),
each entry kind the bench compares (cell_rise, cell_fall, rise_transition, fall_transition, rise_power,
fall_power of its first arc at an on-grid point not beside the off-grid one; the arc pin's capacitance,
rise_capacitance and fall_capacitance; its largest leakage state; cell_leakage_power), on each side of the
bench value, two re-stamped copies with that one entry planted: one step past the bound, which must fail
naming the entry, and one step inside it, which must pass. The bound is computed from `spec.yaml`
(`bounds.resim_tol`; an energy's `energy_abs_cv2` x C_load·VDD² floor where it governs; leakage's gmin floor
from `bounds.char.leak_gmin`), not by the bench's own `within`. The step is 1e-4 of the value, 20x the
rounding of a 6-digit entry; each planted value is read back from the file. That makes 22 pairs per
template. Their values are in the log and in `build/<lib>/libcheck/pairs.json`. A bound that has
drifted shows: tol read as 1.0 or as 10 (per cent), a bound relative to the Liberty value, one side unchecked, or
the energy floor widened (`tests/test_libindep.py`).

Each control checks for its detector's own message, not just for any failure. The list goes to
`build/<lib>/libcheck/controls.json` as `[what, caught]`. If any control is **not** caught, every cell fails
`liberty` with "check is blind".

Results: `build/<lib>/signoff/col_liberty.json` (hashes + OpenSTA + yosys + function) and `col_resim.json`
(the independent bench; a tie is held on its function and leakage, a tap or fill on having no device and no
leakage). The sign-off report merges them as the columns `liberty` and `resim`.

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
