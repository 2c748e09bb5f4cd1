# NLDM characterisation (`ostrack/char.py`)

`ostrack.char` characterises standard cells with ngspice (the kit's `combined` models through
`ostrack/spice.py`) into an NLDM Liberty file. It works for sub-threshold corners (0.4 V) and for
nominal 1.8 V corners.

## Use

```sh
# cells: a JSON list of CellSpec fields; relative netlist paths are relative to the JSON file,
# $VARS are expanded (write kit paths as ${PDK_ROOT}/..., never as absolute paths)
python -m ostrack.char char tests/cases/char/cells.json --corner tt_027C_0v40 -j 8 \
       -o build/char/test_tt_027C_0v40.lib --workdir build/char/w   # --workdir keeps decks and logs
python -m ostrack.char resim build/char/test_tt_027C_0v40.lib tests/cases/char/cells.json \
       ostrack_test__nand2_1 "A->Y" --corner tt_027C_0v40        # exit 1 above spec bounds.resim_tol
python -m ostrack.char check build/char/test_tt_027C_0v40.lib    # OpenSTA + yosys, no warnings
```

`char` refuses, in one line with exit 2 and before any simulation, an `-o` that is the cell list or
a netlist it names, however spelt (`..`, a symlink, a hard link: `ostrack.outfiles.check`).

```python
from ostrack import char
cells = char.load_specs("tests/cases/char/cells.json")           # or CellSpec(...) directly
corner = char.Corner.of("tt_027C_0v40")      # from spec.yaml: Corner(name, section, temp, vdd, vddl)
text = char.characterise(cells, corner, jobs=8)                   # Liberty text, the spec's grid
char.write_lib("build/x.lib", cells, corner, jobs=8, n_index=5)   # keywords: slews=, loads=, workdir=
r = char.resim_check("build/x.lib", cells[0], "A->Y", corner)     # r.sim, r.table, r.rel_err, r.passed
ok, log = char.sta_check("build/x.lib"); ok, log = char.yosys_check("build/x.lib")
```

`CellSpec` fields: `name`, `netlist`, `subckt`, `inputs`, `outputs`, `functions` ((output, Liberty
function) pairs; in JSON a dict), `area` (um²), `power`/`ground`/`nwell`/`pwell` (default
VPWR/VGND/VPB/VNB), `extra_pg` (for example `(("VDDL", "primary_power"),)`), `input_levels` (for example
`(("A", "VDDL"),)`, which makes the input swing 0..VDDL and writes `related_power_pin`/`input_signal_level`
VDDL), `no_inputs` (tie cells: leakage and a constant function only), and `level_shifter_type`.
**The port order is always read from the `.subckt` line** (joined `+` lines, stopping at parameters).
This applies both to hand-written netlists and to Magic PEX netlists, whose order differs. A port that is neither
a pin nor a pg pin is an error. Pg pins that the subckt lacks are left out.

**Corners come from `spec.yaml`** (`corners.<name>`: model section of the `combined` library, temperature,
VPWR, VDDL; docs of the spec at its top). The name decides nothing: `Corner.of("tt_027C_0v40")` reads the spec
entry, and a name the spec lacks is one `SpecError` line naming the file and the key (the CLI exits 2 with it).
Names follow the kit's style (`tt_027C_0v40`, `ss_n40C_0v40`, `tt_027C_1v80_l0v40` with VDDL); in this kit the
section `sf` is fast-n/slow-p, so a name is no safe guide to the models anyway. `Corner.parse` is the old name
of `Corner.of`.

**Settings from the spec**: the settle tolerance (`bounds.char.settle_tol`: 0.5 % of VDD for the output,
0.5 % of the edge energy), the maximum step (window / `bounds.char.steps_per_window`, 500), the window growths
(`bounds.char.max_grow`, 12), the gmin of the leakage `op`s (`bounds.char.leak_gmin`, 1e-21 S) and how far a
leakage value may move when it is lowered 1000x (`bounds.char.leak_gmin_tol`, 1 %) and the absolute slack
(`bounds.char.leak_res_a`, ngspice's current resolution) when what the supplies deliver is compared with what
returns through the grounds, the table grids and the Liberty limits
(`liberty.limits`, below). libchar records `spec.digest` of exactly these parts per corner (`char.spec_keys`) in
each Liberty's input record, so a change to one of them makes that corner's committed Liberty stale. The
re-simulation tolerance (`bounds.resim_tol`, 10 %) is read by the checks, not by the characteriser: it is not
in the record.

**One thread per ngspice**: every run goes through `spice.run`, whose folder is prepared by
`spice.prepare_dir`: `.spiceinit` = the kit's `libs.tech/ngspice/spinit` (hsa semantics for nf/m) plus
`set num_threads=1`. This ngspice (45, OpenMP) otherwise starts 2 threads per run and ignores
`OMP_NUM_THREADS`; with a pool of N processes that is 2N threads on N cores. `tests/test_ngspice_threads.py`
reads `Threads:` of a running ngspice from /proc: 1 in a prepared folder, 2 in a control folder without the line.
On that test's deck the 2-thread control also ran ~3x longer than the 1-thread run (measured once, both side by
side). Each run has its own folder; `spice.run` holds an flock on it while ngspice runs, and a second run in a
held folder fails at once ("another ngspice run is using this folder").

## Method

* **Arcs** come from the `function` by enumerating the truth table. For every output and every input pin, each
  assignment of the other inputs where the output depends on the pin is one *sensitising vector*.
  Unateness is positive, negative or non_unate, depending on whether output = pin, !pin or both over the vectors.
  Each vector is simulated. If a pin has several vectors (for example xor, or an aoi with two sensitising
  vectors), the unconditional timing group takes the **element-wise maximum** of delay and transition.
  Internal energy uses the mean.
* **One ngspice run per (cell, pin, vector)** covers all slew x load points. A `.control` script first
  solves the two DC states of the vector (`op` with the pin low and high, side inputs held): their steady
  supply power, and a check that each holds the function's output (else one line naming the cell). Then,
  per point (`alter` of the load capacitor and of the input `pulse`), **each edge is a transient of its
  own** that starts from the DC operating point of the state before it. So every node is settled when an
  edge starts, the inner node of a stack too, however long the cell would have to sit in that state.
  (Until issue 33 one transient held the rising and then the falling edge, the second starting where
  the first window ended. The a21oi_1 A1 rise delay then depended on how long the pfet stack node had had
  to creep down: +18 % against a settled start.) The window after each input ramp starts at the previous
  point's and grows x4 until both have settled:
  * the output: within `settle_tol` (0.5 %) of VDD of its rail, or flat (less than a fifth of that over the
    last half window) and beyond the 20/80 % point; the second case accepts ratioed outputs;
  * the edge energy: what the last half window adds is below `settle_tol` of the larger of |E| and
    C_load·VDD². A node that keeps drawing current after the output has settled is inside the window:
    in a21oi_1 (A1 rising, B1 low) the node between the pfets creeps from 0.4 V towards its DC level of
    0.11 V through the B1 pfet in sub-threshold, logarithmically (0.24 V at 10 µs, 0.13 V at 1 ms at tt),
    and the energy it draws took a 9 ms window at tt and 0.9 s at ss; the output had settled after 1 µs.
  After at most `max_grow` (12) growths, the run stops and one line names the cell, arc and point.
  One more run per cell does every leakage state (below).
* **DC operating points are DC.** `itl1=10000` Newton iterations (ngspice's default 100, and 1000, were too
  few for sub-threshold stack and diode-connected nodes at ss: a21oi_1, nor2_1, schmitt_1, tiehi_1). When
  Newton, gmin stepping and source stepping all fail, ngspice 45 falls back to a 10 µs "transient op" and
  goes on with the state where that transient stopped. At ss that state leaked 10^4 times the real
  value, and the same at two gmin values, so a gmin comparison alone does not catch it. A run whose log
  shows the fallback is run again with `itl1=100000`, then also `gminsteps=1000 srcsteps=100`
  (`char.OP_RETRY`; t408 a21oi_1 and schmitt_1 at ss needed the second); if the last attempt still falls
  back, the run fails with one line.
* **Shifted supplies.** A supply's current is solved as the sum of the branch currents at its node. At a
  node at 0.4 V those carry terms of ~1e-3 A (the models' body resistor networks, `rbodymod=1`, and the PEX
  resistors down to 1.6 Ω), and their rounding leaves the current quantised in steps of 2^-60 A
  (8.7e-19 A) and off by up to 6e-17 A: inv_1 at ss with A high gives VPWR + VPB = 2.2e-18 A where its
  off pfet conducts 1.11e-18 A, and KCL over the four supplies misses by 1e-18 A (5.7e-17 A with A low).
  At a node at 0 V those terms vanish. So every deck is written with all sources shifted by -VPWR (the same
  circuit seen from its power rail; the load capacitor goes to the ground pin), and the leakage `op`s are
  solved once per supply voltage with that supply at 0 V. Integrated over a second-long ss window, the
  unshifted rounding (a 2.6e-18 W offset between the transient's steady current and the `op`'s) had moved
  the a21oi_1 edge energy by half.
* **Parallelism**: `multiprocessing` (fork) over all these runs (`jobs`). Each finished run prints
  `[char] <cell> <pin>-><out> [side vector] k/n (seconds)`.
* **Accuracy options**: `.options gmin=1e-15 abstol=1e-15 reltol=1e-7 method=gear itl1=10000`, maximum step =
  window/`steps_per_window` (500). reltol was 1e-6 (toolchain notes, section 8) until issue 36: the edge energy
  drawn by a stack node that creeps for milliseconds converges only at 1e-7. The independent bench
  (`ostrack/verify/libindep.py`, `make libcheck`) gives a21oi_1 A1->Y fall_power at tt [0,0] as 9.62e-5 pJ at
  reltol 1e-5, 1.060e-4 at 1e-6 and 1.082e-4 at 1e-7 (shared case c-lib-indep: 1.089e-4); at 1e-6 the committed
  ss nor2_1 A->Y fall_power [5,0] was 12 % below the bench. All Liberty was characterised again at 1e-7. The default gmin of 1e-12 is not harmless here: it added about 0.4 pA
  to every node at 0.4 V and made the off-state leakage of the test inverter (A=0) 4.8x too high (0.20 against 0.042 pW).
  1e-15 is not harmless for leakage at ss either (below), so leakage has its own gmin; in the transients
  its current cancels, because the steady power taken off is solved with the same options.
  Convergence: the full 5x5 tables of the test inverter and nand2 at tt_027C_0v40, re-run with a **10x smaller**
  maximum step (window/5000), changed by at most **0.30 %** in delay, 0.06 % in transition, 0.16 % in input
  capacitance and 4e-6 pJ in internal energy. That run took 127 s instead of 67 s (measured before issue 33).
* **Thresholds** match the kit's hd Liberty headers (`input/output_threshold_pct_* 50`,
  `slew_lower/upper_threshold_pct_* 20/80`, `slew_derate_from_library 1.0`). Delay is 50 % input to
  50 % output. Transition is the 20 %–80 % time. The input is a linear ramp whose 20–80 % time equals the slew
  index (full ramp = slew/0.6). The delay `meas` uses the *last* output crossing of the edge, so a glitch is
  not measured.
* **Input capacitance**: the charge delivered by the input source *during the input ramp*, divided by the
  swing. It is measured at the middle slew index and the smallest load, and includes the Miller charge that flows
  while the input moves. `rise_capacitance`/`fall_capacitance` are the maximum over the pin's vectors, and
  `capacitance` is their mean.
* **Internal power** (`rise_power`/`fall_power` per arc, keyed by output edge) = energy from all
  non-zero supplies (VPWR, VPB, VDDL) from the start of the input ramp to the end of the settled window,
  minus the old state's DC supply power up to the output's 50 % crossing and the new state's after it
  (both from the `op`s of the two states, same options and netlist), minus C_load·VDD²/2. This
  is the kit's split: its hd tables go to about +C·V²/2 on rise and −C·V²/2 on fall at large loads. There is no
  internal power on input pins. (Until issue 33 the leakage taken off was the mean of the supply current
  sampled just before the edge and at the window end, over the whole window, and the window ended when
  the output had settled. Where the two states leak very differently, or an inner node still drew
  current, that was off by up to 3.5x: a21oi_1 A1 fall_power [0,0] 3.07e-5 pJ against 1.09e-4 pJ.)
* **Leakage**: `op` per input state; power = Σ V·I over the non-zero supplies, each supply's current
  read from an `op` with that supply at 0 V (shifted supplies, above), at gmin = `leak_gmin` (1e-21 S) and
  again at `leak_gmin`/1000. At the transients' 1e-15 S, gmin's own current across each junction was
  most of the ss leakage: inv_1 at ss_n40C_0v40, A high, 1.61e-7 nW before against 4.55e-10 nW now
  (the off pfet's drain current as the model gives it, 1.11e-18 A, x 0.4 V).
  * The leakage `op`s solve the netlist as DC sees it (`char.dc_netlist`): the ends of each extracted
    resistor merged (never two ports), capacitors dropped. A resistor carries at most pA at DC (drop < 1 nV),
    but its conductance, up to 0.6 S beside 1e-21 S, made Newton fail on sub-threshold nodes at ss or stop
    where the value moved by 2 % with each solver setting (t408 schmitt_1); merged, the two gmins agree to
    0.3 % or better over every state of both libraries, and t408 schmitt_1 lands within 0.3 % of the
    ground-return current of the full netlist.
  * Checks, each stopping the run with one line: the value must move by less than `leak_gmin_tol` (1 %)
    plus the floor below when gmin is lowered 1000x; and what the supplies deliver (each read at 0 V) must
    equal what returns through the grounds (an unshifted `op`, where they sit at 0 V) within 1 % plus
    `bounds.char.leak_res_a` (1e-18 A). That bound is this solver's resolution on these models, measured:
    supply currents at a 0.4 V node come in steps of 2^-60 A (8.7e-19 A). Measured on both libraries (make
    char of issue 33): at tt, ff and the 1.8 V corners the two readings agree to 0.002 % or better; at ss
    the states whose current flows through two off pfets in series differ by up to 1.7e-19 A, i.e. by 7-18 %
    (nor2_1 A&B, 1.9e-10 nW), 17-19 % (a21oi_1 A1&A2&!B1, 3.7e-10 nW) and 78-142 % (a21oi_1 A1&A2&B1:
    1.2e-19 A returned against 2.9e-19 A delivered, written 1.2e-10 nW): the stack node between the pfets
    is held by ~1e-17 S, and where it settles depends on the last bits. Those entries are good to about
    ±1e-10 nW, not to 10 %; every other ss state agrees within 2 % (nor2_1 A&!B, 4.2e-10 nW), and the
    rest to 0.2 %. Where it matters (tt: smallest state 5.8e-6 nW; ff 0.021 nW; 1.8 V 0.0012 nW) the
    bound is 1e-4 of the value or less.
  * A value below what one conductance of the lower gmin dissipates across the highest supply
    (`leak_gmin`/1000·VDD²) is written as 0: the tie cells have no DC path within their extracted devices
    (±1e-28 W of rounding, where the old bench wrote ±1e-8 nW).
  One `leakage_power` per state (`when`); `cell_leakage_power` = mean over states.
* **Units** (as the kit's hd libraries, so they mix in one STA run): time 1 ns, capacitance 1 pF,
  leakage 1 nW, current 1 uA, and internal energy in pJ (V x pF). Sub-threshold numbers are small in these units
  (leakage about 1e-4 nW), so values are written with 6 significant digits in `%g` form, for example
  `4.20761e-05`.
* **Determinism**: no timestamps, cells/pins/arcs/states sorted, fixed number formatting, and results
  independent of job order. Two runs gave byte-identical text, including jobs=1 versus jobs=5 with other cells
  in the run.
* **Liberty I/O**: the tree is built with PyPI `liberty-parser` (0.0.29) types and written with its
  formatter. A fixed comment header goes first. The tests parse the text back with the same package and check that it
  re-serialises byte-identically.

## Table indices and Liberty limits (from `spec.yaml`)

`char.spec_indices(corner, n)` (n defaults to `liberty.n_index` = 11), geometric, rounded to 3 significant digits:

| corner kind | slew index (ns, 20–80 %) | load index (pF) |
|---|---|---|
| sub-threshold (grid voltage < 1 V) | `max_transition/slew_span` .. `max_transition` (`liberty.index.slew_span` = 10000) | `load_min_pf` (0.0005) .. `max_capacitance` |
| ≥ 1 V (tt_027C_1v80) | the kit's hd tt_025C_1v80 grid ends, `liberty.index.hd_slew_ns` 0.01 .. 1.5 | `hd_load_pf` 0.0005 .. 0.166636 |

`max_transition` and `max_capacitance` are the corner's `liberty.limits`; they are also written as
`default_max_transition`/`default_max_capacitance`, max_transition on every pin, and `max_fanout` from the same
entry as `default_max_fanout` and on every output pin with an arc. **An output's `max_capacitance` is its own**
(issue 38, `char.pin_max_capacitance`): the largest load, at most the top of the load index, up to which every
rise_transition and fall_transition table of the pin stays within max_transition at every input slew of the
index (linear between load points, as an STA looks it up; a slew between two rows lies between them), rounded
down to 3 significant digits. So a load the pin allows never drives a slew the library forbids. Until issue 38
every output got the top of the index: at ss_n40C_0v40 a21oi_1 drove 5x max_transition at it, nor2_1 2.7x,
buf_1 at 1.8 V 1.36x (shared case c-lib-limits). A pin whose tables are over max_transition already at the
smallest load has no legal load: `make char` stops naming the cell, the pin, the table and the slew. Limits
below the top (both templates alike within 2 %): ss_n40C_0v40 a21oi_1 7.6-7.7 fF, schmitt_1 14-15 fF, nor2_1
17 fF, nand2_1 19 fF, inv_1 and buf_1 39 fF; tt_027C_1v80 buf_1 121 fF. Every other output keeps the top.
`make libcheck` holds every committed file to the rule (docs/libchar.md, c-lib-limits). For a ≥ 1 V corner the kit grid is kept (its intermediate points are not those of a
grid ending at the rounded 0.167); `spec_indices` refuses a spec whose limits are not that grid's rounded tops.
For a level shifter the grid voltage is the lower of VPWR and VDDL, so tt_027C_1v80_l0v40 has a sub-threshold grid.
With the spec of this commit the indices are exactly the ones the committed Liberty had before the spec existed
(checked for every table of every file by `tests/test_char.py`):

| corner | slew index | load index |
|---|---|---|
| tt_027C_0v40, tt_027C_1v80_l0v40 | 5 ns .. 50 µs | 0.5 .. 50 fF |
| ss_n40C_0v40 | 500 ns .. 5 ms | 0.5 .. 50 fF |
| ff_125C_0v40 | 0.158 .. 1580 ns | 0.5 .. 50 fF |
| tt_027C_1v80_l0v90 | 5 ps .. 50 ns | 0.5 .. 50 fF |
| tt_027C_1v80 | 10 ps .. 1.5 ns | 0.5 .. 167 fF |

`slews=`/`loads=` override the grid (the header then says so); the limits written are then the tops of the
given grid (an output's max_capacitance from its tables as above, left out where no load of that grid keeps
it within the top slew: such a file is a comparison, not a library), and max_fanout still the corner's.

Why these numbers. The sub-threshold top at tt was 5 µs until the block flow showed it too low: at tt 0.4 V an
a21oi_1 rising into 10 fF from a 4 µs input takes 5.5 µs and a Schmitt output into 30 fF 14 µs, so the resizer
saw max_transition (= the top of the index) violated on nets it could not touch. 11 points keep the slews 2.5x
apart, close enough for the off-grid re-simulation to stay within 10 % on the transition knee (docs/libchar.md).
Sub-threshold speed changes by orders of magnitude over corners: at 0.4 V the test inverter is **~100x slower at
ss/−40 °C and ~30x faster at ff/125 °C** than at tt/27 °C, and a fixed grid would leave half of each table off
the cell's range (with 5 µs slews at ff_125C, delays went negative over most of the table). So each corner's
max_transition in the spec is the tt value times the corner's speed, in half decades. Until this commit the
characteriser measured that speed itself and built the grid from it; now it only **checks** the spec: a
reference inverter (the test inverter's sizing) drives `bounds.bench_load_pf` (5 fF) at the corner and at the
reference corner (`liberty.core_corners[0]`), the ratio of their 20–80 % transitions is rounded to half decades
(1, 3.16, 10, …), and `make char` logs a WARNING when it is more than a quarter decade from the ratio of the two
corners' max_transition (measured now: ff ×0.0316, ss ×100, l0v90 ×0.001, l0v40 ×1, all as the spec). Loads are
physical and stay fixed. The kit also uses different grids per corner (its ss_n40C_1v60 slews go to 5 ns).

## Checks

* `resim_check(lib, cell, "A->Y", corner)` re-simulates the arc at a point that is **not** on the grid. By default this is the
  geometric mid-point of the middle slew and load intervals. It interpolates the four tables bilinearly, in the index
  values with linear extrapolation, as Liberty/OpenSTA do. It reports both numbers and the relative error, and
  passes if all four errors are within `bounds.resim_tol` (10 %). `make libcheck` no longer calls it (issue 36: it
  holds the library to the independent bench, docs/libchar.md, which also compares one point off the grid).
  Results of the test cells (before issue 33):

  | lib (7x7 unless noted) | arc, point | max \|error\| |
  |---|---|---|
  | test inv, tt_027C_0v40 | A->Y, 88.9 ns, 3.41 fF | 0.07 % |
  | test nand2, tt_027C_0v40 | B->Y, 88.9 ns, 3.41 fF | 0.14 % |
  | test nand2, ss_n40C_0v40 | A->Y, 8.89 µs, 3.41 fF | 0.75 % |
  | test nand2, ff_125C_0v40 | A->Y, 2.81 ns, 3.41 fF | 0.62 % |
  | kit hd nand2_1, tt_025C_1v80 | A->Y, 80.7 ps, 5.63 fF | 3.2 % (transition) |
  | test inv, 3x3 test grid (20/60/180 ns, 1/3/9 fF) | A->Y, 34.6 ns, 1.73 fF | 0.36 % |

  The pytest also halves the cell_rise entry that carries the largest weight at the check point. The damaged copy
  fails.
* `sta_check`: `sta -no_init -exit read.tcl` with `read_liberty`. It passes only if there is no `Warning`/`Error` in
  the output. All libraries written here pass (OpenSTA 3.1.0). As a control, a misspelt `timing_sense`
  gave `Warning 1245` and a FAIL. OpenSTA is silent on unknown attributes, though.
* `yosys_check`: `yosys -p 'read_liberty -lib …'`; passes.

## Sanity check against the kit (sky130_fd_sc_hd__nand2_1, tt_025C_1v80, kit grid)

Measured with the method before issue 33 (one transient for both edges, mean leakage over the window);
the delays and transitions at 1.8 V do not depend on that, the internal energies may.

Kit netlist: `$PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, read in place. The
kit Liberty is `sky130_fd_sc_hd__tt_025C_1v80.lib`. Ours / kit, A->Y (B->Y is similar):

| table | [0,0] 10 ps, 0.5 fF | [2,2] 53 ps, 3.5 fF | [3,3] 122 ps, 9.1 fF | [4,4] 282 ps, 24 fF | [6,6] 1.5 ns, 167 fF |
|---|---|---|---|---|---|
| cell_rise | 19.8 / 24.0 ps (−18 %) | 62.0 / 61.2 (+1 %) | 136.5 / 128.0 (+7 %) | 321 / 292 (+10 %) | 1943 / 1718 (+13 %) |
| cell_fall | 16.0 / 20.6 (−23 %) | 47.2 / 50.5 (−7 %) | 102.5 / 103.9 (−1 %) | 240 / 237 (+1 %) | 1439 / 1385 (+4 %) |
| rise_transition | 14.0 / 17.8 (−21 %) | 45.3 / 44.2 (+3 %) | 105.9 / 96.4 (+10 %) | 264 / 232 (+14 %) | 1760 / 1496 (+18 %) |
| fall_transition | 10.4 / 14.4 (−28 %) | 34.0 / 36.1 (−6 %) | 79.7 / 79.8 (0 %) | 196 / 191 (+3 %) | 1262 / 1207 (+5 %) |

* Input capacitance: A rise/fall 2.05/2.03 fF against the kit's 2.38/2.25 fF (−14 %/−10 %); B 2.03/1.94 against 2.43/2.22 fF.
* Leakage: A&B 5.46 pW against 7.94 pW; !A&!B 0.062 against 0.030 pW; the cell mean is 1.49 against 2.12 pW.
* Internal energy at large loads matches the kit's ±C·V²/2 split (for example, rise 0.275 against 0.272 pJ at [6,6]).
  At the smallest load, our fall_power is −0.002 pJ and the kit's is +0.002 pJ. Our supply-current window includes
  the charge that the rising input couples back into VPWR.
* Reasons for the differences: the kit was characterised with another model set and extraction; the notes
  (section 5) show that the `combined` models are ~10–17 % slower than `libs.tech/ngspice` for this cell. Our
  bench is the bare schematic (no layout parasitics) with ideal linear ramps. The kit's input waveform
  (`driver_waveform`) and its parasitics make the smallest-load corner slower. At [6,0] (1.5 ns slew, 0.5 fF),
  our cell_fall is **negative** (−27 ps against the kit's +33 ps). With this model the nand2's switching point is below
  50 % of VDD, so with a slow input the output crosses 50 % before the input does. Negative NLDM delays are legal,
  and OpenSTA reads them.

## Runtime (measured before issue 33; this host was shared, load average 18–37 on 8 cores during these runs)

Since issue 33: `make char` of both libraries, every corner, from scratch: reports/bench-char.md (per cell and
corner, with the process count and the notes on what changed since).

| run | wall time |
|---|---|
| one 7x7 arc run of the test inverter at tt_027C_0v40 (49 points, ~70 transients incl. window growth) | 11.7 s (includes ~4 s of ngspice start-up), jobs=1, load ~19 |
| test inverter, tt_027C_0v40, 7x7, complete (probe + leakage + 1 arc), jobs=1 | 24 s |
| test inv + nand2 (2 leak + 3 arc runs), 7x7, jobs=5, tt_027C_0v40 / ss_n40C_0v40 / ff_125C_0v40 | 171 s / 139 s / 138 s under load 20–36 (per arc run 97–169 s, contended) |
| kit nand2_1, tt_025C_1v80, 7x7, jobs=3 | 19 s at load ~20; 71 s at load ~30 |
| `tests/test_char.py` (two 3x3 characterisations, two re-simulations, OpenSTA, yosys) on 2 cores (`taskset -c 0,1`) | 27 s and 49 s; 114 s once, when other jobs were also on those two cores |

## Limits and findings

* The kit's `sky130_fd_sc_hd__nand2_1` (hvt pfets) **does not work at ss_n40C_0v40**. With A=1, B=0, the DC output
  high is 0.118 V (30 % of VDD): the hvt pull-up loses against the nfet stack's leakage. The characteriser
  stops instead of writing a table (before issue 33 with "did not settle … (window grown to 0.576 s)"; now
  the DC state before the edge is checked first: "the DC output is … V, not the function's value"). At tt_027C_0v40 it works, but it
  is ~20x slower than the test cells: cell_rise is 3.0 µs at 5 ns/0.5 fF and 89 µs at 5 µs/50 fF.
* Not characterised: sequential cells, timing constraints, tristate, input-pin internal power, CCS/noise, and
  `when`-conditioned timing arcs (several sensitising vectors are merged into one worst-case arc).
* Level shifters: the input swings 0..VDDL, and the 50 % input threshold is 50 % of VDDL. `is_level_shifter`,
  `level_shifter_type`, `input_signal_level` and `power_down_function` include VDDL. No `input/output_voltage_range`
  is written. lssa_1 and lsdcvs_1 are characterised so into the committed `*_l0v40.lib` and `*_l0v90.lib`;
  `make libcheck` runs OpenSTA, Yosys and the independent bench on them, and tests/test_libchar.py holds those files
  to the spec.
