# CI wall time on 2 cores

Measured 2026-12-16 on a clean clone (`git clone`, `../shared` beside it), pinned to two cores:

```sh
taskset -c 0,1 .ci/run        # nproc = 2 inside; make + make test (make -k -j2 signoff-steps)
```

| what | time |
|---|---|
| `.ci/run` total (venv + pip, build both libraries, full sign-off) | **1736 s (28 min 56 s)** (re-measured after the lssa_1 re-size; previous run 1676 s) |
| `make test` summary | `sign-off: PASS`: 34 cells (17 per template) x 14 checks clean; 14 damage classes per template (10 layout/netlist/view copies + 4 Liberty controls), all 28 caught |

Longest steps (they run side by side under `make -j2`, so they overlap):

| step | time |
|---|---|
| `libcheck` (per template: hashes, OpenSTA, Yosys, function equivalence, 20 re-simulated arcs at tt and ss -40 C) | 812 s / 821 s |
| `unit` (pytest, 68 tests) | 306 s |
| `pnr` (both blocks, ORFS flow + Magic/KLayout/netgen on the merged GDS) | 137 s + 115 s |
| `drc` (Magic drc(full) + KLayout deck on every context) | 62 s (t272), 30 s (t408) |
| `lvs` | 1.2 s / 1.3 s |

The re-simulations dominate: each ss -40 C arc takes ~7 s alone and 60-70 s when both cores are
busy. Full characterisation (`make char`, 41 min on 6 processes) stays out of CI; `libcheck`
checks its result through the input hashes and one off-grid arc per cell and corner.
