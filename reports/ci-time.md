# CI wall time on 2 cores

How it is measured: `git clone` of the commit, a copy of `../shared` beside it, `HOME` an empty
folder, nothing else running, `CI=true taskset -c 0,1 bash .ci/run </dev/null` (2 cores of the
machine). `.ci/run` prints its own wall time at the end and fails above spec.yaml
`bounds.ci_wall_s_max` (the brief's 60 minutes). The README quotes the first row below
(`tests/test_docclaims.py` holds it to that row); the notes under the table say what each run was.

| date | commit | machine | cores | `.ci/run` s | result |
|---|---|---|---|---|---|
| 2026-12-18 | 853a2a2 | AMD EPYC, 8-core VM, Debian 13 | 2 | 1129 | PASS |
| 2026-12-18 | 243bf5f | AMD EPYC, 8-core VM, Debian 13 | 2 | 899 | PASS |
| 2026-12-18 | 0eef115 | AMD EPYC, 8-core VM, Debian 13 | 2 | 799 | PASS |
| 2026-12-18 | a5a9fff | AMD EPYC, 8-core VM, Debian 13 | 2 | 1801 | PASS |
| 2026-12-18 | eed317e | Intel Xeon Processor @ 2.00GHz, 8-core VM (issue 51) | 2 | 4333 | FAIL |
| 2026-12-17 | c8d8311 | AMD EPYC, 8-core VM, Debian 13 | 2 | 1660 | PASS |
| 2026-12-17 | a44bf64 | 8-core VM, CPU not recorded | 2 | 2285 | PASS |
| 2026-12-17 | bf68db6 | 8-core VM, CPU not recorded | 2 | 2103 | PASS |
| 2026-12-17 | 2e9d00c | 8-core VM, CPU not recorded | 2 | 1700 | PASS |
| 2026-12-17 | c410ddb | 8-core VM, CPU not recorded | 2 | 1139 | PASS |
| 2026-12-17 | 8bb35b4 | 8-core VM, CPU not recorded | 2 | 1532 | PASS |
| 2026-12-17 | c509d44 | not recorded (issue 39's two runs; the second 1461 s) | 2 | 1487 | PASS |
| 2026-12-17 | 2d0b39a | 8-core VM, CPU not recorded | 2 | 600 | PASS |

Runs on all 8 cores (no taskset) are in the notes only: they do not say what 2 cores take.

## Notes, newest first
**2026-12-18 (issue 53: LVS holds the subckt port order, W/L pairs at the kit setup's tolerance, code head `853a2a2`):**
same command and host, nothing else running: **1129 s**, `sign-off: PASS`, 630 tests passed (pytest 405 s), 0 skipped,
74 unmet rows; `make damage` 61 classes (t272) and 58 (t408), all caught. A first run of the same commit took 1038 s
(pytest 351 s) while another clone was built and LVS'd on the other 6 cores for its first ~3 min. The new LVS
tests take ~7 s and the 9 new damage classes per template ~18 netgen runs of ~0.5 s each; most of the 230 s over
899 s is pytest, which took 257-405 s over the last five runs on this VM with no test of more than ~10 s added
(the largest per file in this run: test_shifters_layout 49 s, test_char 47 s, test_kitmodels 41 s). The previous
commit's tests (e1a9440, before this issue) run alone on the same built clone afterwards took 459 s, so the
machine, not the change, is slower than at 243bf5f. On all 8 cores (as CI runs it), 6b5031e: 984 s, PASS, pytest 412 s.

**2026-12-18 (issue 52: libcheck holds every Liberty area to the layout and the LEF, code head `243bf5f`):**
same command and host, nothing else running: **899 s**, `sign-off: PASS`, 580 tests passed (pytest 302 s),
0 skipped, 74 unmet rows; `make libcheck` 103 s and 100 s (its files phase 10 s, of which the area check and its
pairs ~5 s). Earlier runs of this issue's commits: `a1c83db` 821 s (pytest 289 s); `6f464e2` 857 s while a
`make` of another clone ran on the other cores. The 42 new tests take ~12 s; the rest of the 100 s over 799 s is
pytest and step times that move from run to run on this VM (pytest 257-302 s over these runs).

**2026-12-18 (issue 51: ngspice reads only the model files a deck needs, code head `0eef115`):** `git clone` +
`../shared`, `HOME` empty, `CI=true taskset -c 0,1 bash .ci/run </dev/null` (2 cores of an AMD EPYC 8-core VM,
nothing else on them): **799 s**, `sign-off: PASS`, 536 tests passed (pytest 257 s), 0 skipped, 74 unmet rows;
`make libcheck` 106 s and 103 s (independent bench 80 s and 79 s). Steps as a process sampler saw them (start-end,
s after `make test` began): pex 22-46, hdmix 40-127, damage 49-281 (t272) and 130-269 (t408), libcheck 275-384,
pnr 384-514, pytest 517-774 (alone on the two cores: it waits for pnr). A first run of `5862c4d` failed
(829 s): the model-file reader, called from the pex bench's threads, remembered a half-read file and t272's
pex_tt said "no model in section tt"; `0eef115` keeps only whole answers (tests/test_kitmodels.py: 16 threads at
once).

**2026-12-18 (issue 51: the same clean clone before the change, code head `a5a9fff`):** same command and
host: **1801 s**, `sign-off: PASS`, 527 tests passed (pytest 437 s), 74 unmet rows; `make libcheck` 579 s and
578 s (independent bench 554 s and 553 s). Most of both was ngspice reading the kit's whole `combined` section,
~4 s a run whatever the deck instantiates (a tie cell, 0 edges: 9.0 s of bench for two runs; 1.0 s with only the
files its devices need); pytest made 81 ngspice runs, 255 s of it. Now the bench and every run but the
characteriser's read only the model files that define their devices (`ostrack/kitmodels.py`): 81 runs 100 s.

**2026-12-18 (issue 51's report, commit `eed317e`, not run here):** `git clone` + `../shared`, `HOME` empty,
`CI=true taskset -c 0,1 bash .ci/run` on 2 cores of an 8-core VM whose CPU reads "Intel(R) Xeon(R) Processor @
2.00GHz": **4333 s**, `sign-off: PASS` then OVER the bound (exit 1); `make libcheck` 1471 s and 1466 s
(independent bench 1405 s each), pytest 1082 s. Against `a5a9fff` on the AMD EPYC host (nearly the same code):
2.41x in all, 2.54x in the bench, 2.48x in pytest: that host is ~2.4x slower per core for this work.
**2026-12-17 (issue 39: docs held to the product, code head `c8d8311`):** `git clone` + `../shared`, `HOME`
empty, `CI=true taskset -c 0,1 bash .ci/run </dev/null` (2 cores of an AMD EPYC 8-core VM, Debian 13, nothing
else running): **1660 s**, `sign-off: PASS`, 507 tests passed (pytest 411 s), 0 skipped, 74 unmet rows;
`make libcheck` 468 s and 474 s; `make reportcheck` (new) ~10 s. The same checks as a44bf64's 2285 s run plus
the docs and reports checks; 27 % less, which is the host, as far as can be told: `make libcheck`, whose code did
not change, took 765 s there and 468 s here (both runs PASS, well under 3600 s).
The same commit's predecessor d2b6349 on all 8 cores with three audit helpers beside it: 1822 s, PASS.

**2026-12-17 (issue 38: Liberty limits from the tables, code head `a44bf64`):** `git clone` + `../shared`,
`HOME` empty, `CI=true taskset -c 0,1 bash .ci/run </dev/null` (2 cores, nothing else running): **2285 s**,
`sign-off: PASS`, 490 tests passed (pytest 599 s), 0 skipped, 74 unmet rows; 129 damage classes caught (the
16 c-lib-limits pairs and the 2 bench limit pairs among them); `make libcheck` 765 s and 766 s, ~50 s more than
issue 37's: the independent bench simulates each output at its max_capacitance where that is off its points.
The same clone of `a2971a9` on 8 cores: 1609 s, PASS, 488 tests.

**2026-12-17 (issue 37, final code head `bf68db6`):** `git clone` + `../shared`, `HOME` empty,
`CI=true taskset -c 0,1 bash .ci/run </dev/null` (2 cores, nothing else running): **2103 s**, `sign-off: PASS`,
441 tests passed (pytest 497 s), 0 skipped, 74 unmet rows; 113 damage classes caught (52 on t272 with the
shared case c_justpast_drc, 49 on t408); `make libcheck` 715 s and 698 s. About 400 s more than issue 36's
1700 s: the pairs add ~6 min of DRC, ngspice and OpenSTA runs to `make damage` and `make pnr`.

**2026-12-17 (issue 37: every bound at its limit, commit `0190835`):** `git clone` + `../shared`, `HOME` empty,
`CI=true bash .ci/run </dev/null`, no taskset (8 cores): **1571 s**, `sign-off: PASS`, 441 tests passed
(pytest 494 s), 0 skipped, 74 unmet rows; 113 damage classes (52 on t272, 49 on t408, the pairs among them)
caught, 4 routed slack pairs caught, 22 Liberty pairs per template caught; `make libcheck` 337 s and 346 s.

**2026-12-17 (issue 36, after the review commit `40dfcfe`):** `git clone` + `../shared`, `HOME` empty,
`CI=true bash .ci/run </dev/null`, no taskset (8 cores): **1201 s**, `sign-off: PASS`, 400 tests passed
(pytest 416 s), 0 skipped, 74 unmet rows; `make libcheck` 296 s and 303 s; 44 re-stamped controls caught, none missed.

**2026-12-17 (issue 36, final head `2e9d00c`):** `git clone` + `../shared`, `HOME` empty,
`CI=true taskset -c 0,1 bash .ci/run </dev/null` (2 cores, nothing else on them): **1700 s**, `sign-off: PASS`,
400 tests passed (pytest 460 s), 0 skipped, 74 unmet rows. `make libcheck` 610 s and 613 s (both templates side
by side, the independent bench 588 s and 591 s of it), against 180 s and 175 s before (issue 34's 2-core run).

**2026-12-17 (issue 36: Liberty against an independent bench, commit `951ef72`):** `git clone` + `../shared`,
`HOME` empty, `CI=true bash .ci/run </dev/null`, no taskset (8 cores): **1340 s**, `sign-off: PASS`, 400 tests
passed (pytest 471 s), 0 skipped, 74 unmet rows. `make libcheck` 333 s and 337 s (the independent bench 319 s and
322 s of it, 2 processes per template, both templates side by side), against ~180 s with the one char-resimulated
arc per cell it replaces. Not measured on 2 cores this time: the bench is ~12 CPU-minutes per template, so expect
`make libcheck` near 12 minutes there.

**2026-12-17 (issue 35, final head `58b9a85`):** the same way (`git clone` + `../shared`, `HOME` empty,
`CI=true bash .ci/run </dev/null`, 8 cores): **1012 s**, `sign-off: PASS`, 374 tests passed (pytest 380 s),
0 skipped, 74 unmet rows.

**2026-12-17 (issue 35: t272 beside hd cells in flipped rows, commit `1d850aa`):** `git clone` + `../shared`
copied beside it, `HOME=$(mktemp -d) CI=true bash .ci/run </dev/null`, no taskset (8 cores): **1231 s**,
`sign-off: PASS`, 374 tests passed (pytest 465 s), 0 skipped, 74 unmet rows (the new one: c-hdmix).
`make hdmix` takes ~105 s on one core (17 placements through the kit deck, 7 of them through Magic too).

**2026-12-17 (issue 34: look-alike check, commit `c410ddb`):** clean clone, `../shared` copied beside it,
`HOME` an empty folder, `CI=true taskset -c 0,1 bash .ci/run </dev/null`, nothing else running: **1139 s**
(the run's own line: 1134 s), `sign-off: PASS`, 361 tests passed (pytest 362 s), 0 skipped, 73 unmet rows.
`make libcheck` 180 s and 175 s (re-simulation 165 s, 158 s). The look-alike step takes ~3 s per template.

**2026-12-17 (issue 33, commit `1eb38cf`):** `git clone` + `../shared` copied beside it, `HOME=$(mktemp -d)
CI=true bash .ci/run </dev/null`, no taskset (8 cores): **1411 s**, `sign-off: PASS`, 346 tests passed,
73 unmet rows (the committed reports/unmet.md, unchanged).

**2026-12-17 (issue 33, commit `ca13259`, the last code change of the issue):** the same way: **1508 s**,
`sign-off: PASS`, 346 tests passed (pytest 460 s), 0 skipped, 73 unmet rows.

**2026-12-17 (issue 33, commit `8bb35b4`):** clean clone, `HOME` an empty folder, `env -i ...
HOME=<empty> CI=true taskset -c 0,1 bash .ci/run`, nothing else running: **1532 s**, `sign-off: PASS`,
346 tests passed (pytest 472 s), 0 skipped, unmet list printed last (73 rows). `make libcheck` 234 s per
template (re-simulation 210 s of it; two templates side by side on the 2 cores).

**2026-12-17 (issue 33: Liberty entries against an independent simulation):** clean clone of commit
`953ebf9`, `HOME` an empty folder, `env -i ... HOME=<empty> CI=true taskset -c 0,1 bash .ci/run`:
**1682 s**, `sign-off: PASS`, 346 tests passed, 0 skipped, unmet list printed last (73 rows). Not an
idle machine: `make bench-char` ran on the other six cores at the same time. Of the ~1080 s more than
before, `make libcheck` is ~190 s per template more (its 22 re-simulated arcs per template now start
each edge from DC and run until the edge energy has settled as well: 290 s against ~100 s), and
pytest took 468 s (tests/test_lib_indep.py ~50 s of it).

**2026-12-17 (issue 14: cells drawn by others):** clean clone of commit `2d0b39a`, `HOME` an empty
folder, `env -i ... HOME=<empty> CI=true taskset -c 0,1 bash .ci/run`: **600 s**, `sign-off: PASS`,
331 tests passed, 0 skipped (54 of them `tests/test_foreign.py`: 10 foreign cells signed off at
2.72 um and on t408, about 20 s of the run), unmet list printed last (73 rows, `reports/unmet.md`).

**2026-12-17 (issue 13: spec, unmet list, one ngspice thread):** clean clone of commit `79d05da` (later commits:
docs and reports only), `HOME` an empty folder, `env HOME=<empty> CI=true taskset -c 0,1 bash .ci/run`:
**826 s**, `sign-off: PASS`, 277 tests passed, 0 skipped, spec check matching with 8/8 damaged copies
caught, unmet list printed last (74 rows, `reports/unmet.md`). The ~5 minutes more than below are the
new steps (routed-block timing with OpenRCX, speccheck, ~80 more tests) and one ngspice thread per run.

## Earlier
Measured 2026-12-16 on a clean clone (`git clone`, a copy of `../shared` beside it, read-only), pinned to
two cores, nothing else running:

```sh
CI=true taskset -c 0,1 bash .ci/run        # make (venv + pip, build both libraries) + make test (make -k -j2 signoff-steps)
```

| what | time |
|---|---|
| `.ci/run` total | **518 s (8 min 38 s)**, `sign-off: PASS`; re-run on the final commit of the session (tests without skip markers): **548 s**, PASS, 198 tests |
| previous measurements | 1736 s and 1377 s (before the checks below were added); 48 min for this commit's checks *without* the OpenMP fix |

**Why it fell from 48 to 9 minutes.** ngspice is built with OpenMP, whose idle threads busy-wait by
default. When two ngspice processes share the two CPUs (`make -j2`, and libcheck's own two
processes), their threads spin against each other: one ss inv_2 arc took 3.4 s alone and 65 s with a
second one beside it under `taskset -c 0,1`; with `OMP_WAIT_POLICY=passive` 3.5 s. (Pinned one process
per CPU, 3.0 s: the slowdown is the spinning, not the CPUs.) `ostrack/__init__.py` and the Makefile set
the passive policy for every ngspice run; results are unchanged. This was the "~35x slower under load"
seen earlier.

Steps (they overlap under `make -j2`; seconds from the run's own log):

| step | time |
|---|---|
| `drc` (Magic drc(full) + KLayout deck, every context) | 43 s (t272), 24 s (t408) |
| `lvs` | 0.7 s / 0.8 s |
| `libcheck` (hashes, digests, OpenSTA, Yosys, functions, 20 re-simulated arcs, controls) | 101 s / 102 s |
| `pnr` (ORFS flow + Magic/KLayout/netgen on the merged GDS + routed damage) | 88 s (t272), 67 s (t408) |
| `unit` (pytest, 198 tests) | 144 s |

The summary printed at the end of that run:

```
sign-off summary (reports/signoff.csv): clean cells per check
        mDRC  kDRC   abM   abK    hd   lvs   pTT   pSL   p03   hys   kxr   lib   res   rte
t272     all   all   all   all   all   all   all   all   all   all   all   all   all   all   (17 cells)
t408     all   all   all   all   all   all   all   all   all   all   all   all   all   all   (17 cells)
damage classes (33), caught by the check named:        t272        t408
  aoi21_A1_B1_labels_swapped                   netgen lvs                        caught      caught
  aoi21_A1_B1_schematic_swapped                netgen lvs                        caught      caught
  fill_rail_strap                              netgen lvs                        caught      caught
  fill_rail_strap_pex                          pex_tt (device-free)              caught      caught
  kit_cell_renamed                             kit_xor                           caught      caught
  kit_cell_renamed_shifted_5nm_plus_shape      kit_xor                           caught      caught
  kit_inv_1_stretched_to_4v08                  kit_xor                           caught      caught
  lef_pin_moved                                lef vs gds                        caught      caught
  lef_pin_off_track                            lef li1 tracks                    caught      caught
  li1_edge_tab_hd_row                          hd_row drc                        caught         n/a
  li1_spacing_cut                              magic+klayout drc                 caught      caught
  lone_contact_removed                         netgen lvs                        caught      caught
  met1_edge_boxes_abut                         abut drc (both)                   caught      caught
  met1_spacing_cut                             magic+klayout drc                 caught      caught
  nand2_inner_node_cut                         netgen lvs                        caught      caught
  nand2_inner_node_cut_pex                     pex_tt vs verilog                 caught      caught
  pin_label_removed                            netgen lvs                        caught      caught
  schmitt_feedback_removed                     hyst (pex)                        caught      caught
  tap_ntap_licons_removed                      netgen lvs                        caught      caught
  tap_ntap_licons_removed_pex                  pex_tt (device-free)              caught      caught
  verilog_model_inverted                       pex_tt vs verilog                 caught      caught
  verilog_model_inverted_0v30                  pex_0v30 vs verilog               caught      caught
  verilog_model_inverted_slow                  pex_slow vs verilog               caught      caught
  liberty: a21oi_1 A1->Y other arc delay ha... libcheck: output digest           caught      caught
  liberty: a21oi_1 B1->Y resim arc delay ha... libcheck: output digest           caught      caught
  liberty: a21oi_1 B1->Y resim arc delay ha... libcheck: re-simulation c...      caught      caught
  liberty: a21oi_1 function of Y inverted      libcheck: function == Ver...      caught      caught
  liberty: a21oi_1 timing arc with related_... libcheck: OpenSTA no-warn...      caught      caught
  liberty: changed pex hash of a21oi_1 in t... libcheck                          caught      caught
  liberty: edited PEX netlist of a21oi_1       libcheck                          caught      caught
  liberty: inverted Verilog model of a21oi_1   libcheck                          caught      caught
  routed: met1_short                           pnr sign-off                      caught      caught
  routed: via1_removed                         pnr sign-off                      caught      caught
views t272: ok
views t408: ok
hysteresis t272 schmitt_1 (PEX, tt 27 C, 0.4 V): VT+ 225.6 mV, VT- 134.4 mV, 91.2 mV >= 80 mV: pass
hysteresis t408 schmitt_1 (PEX, tt 27 C, 0.4 V): VT+ 225.6 mV, VT- 134.4 mV, 91.2 mV >= 80 mV: pass
pytest: 198 passed, 0 failed, 0 errors, 0 skipped (144.190 s)
sign-off: PASS
```
