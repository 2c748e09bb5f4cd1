# Characterisation runtime (`make bench-char`)

**Note (2026-12-17, issue 36):** measured before char.py's reltol went from 1e-6 to 1e-7. The committed Liberty
was characterised again after that (`make char CHAR_JOBS=6`: 1123 s of characterisation on 6 processes for both
templates, against the 1220 s of units below on 6); the per-cell seconds below are the old ones. The byte
comparison at the end was made then (commit 903e0c3) against the Liberty of that date; `libs/` has been
characterised again since (fb16de2: reltol 1e-7; a2971a9: max_capacitance from the tables), so it says nothing
about today's files, which `make libcheck` holds to their inputs and to the independent bench.

Measured by `python -m ostrack.libchar bench -j 6` on 6 cores (load average 1.3 before, 2.7 after). Each number is the wall time of one cell at one corner, characterised alone with jobs=1 (11x11 tables, one ngspice run per sensitising vector + one leakage run + the corner time-scale probe), while up to 6 such units ran side by side. Physical-only cells (tap, fill) are not simulated.

Total wall time, PEX extraction + all units of t272, t408: **1261 s** (units only: 1220 s).

## ostrack_t272

| cell | tt_027C_0v40 | ss_n40C_0v40 | ff_125C_0v40 | tt_027C_1v80 | tt_027C_1v80_l0v40 | tt_027C_1v80_l0v90 |
|---|---:|---:|---:|---:|---:|---:|
| ostrack_t272__a21oi_1 | 225.7 | 290.8 | 213.8 |  |  |  |
| ostrack_t272__buf_1 | 46.9 | 57.8 | 35.9 | 51.4 |  |  |
| ostrack_t272__buf_2 | 72.6 | 70.6 | 58.7 | 76.9 |  |  |
| ostrack_t272__buf_4 | 124.1 | 120.5 | 112.5 | 95.2 |  |  |
| ostrack_t272__inv_1 | 38.6 | 45.3 | 38.0 |  |  |  |
| ostrack_t272__inv_2 | 45.9 | 44.1 | 48.5 |  |  |  |
| ostrack_t272__lsdcvs_1 |  |  |  |  |  | 303.9 |
| ostrack_t272__lssa_1 |  |  |  |  | 340.2 |  |
| ostrack_t272__nand2_1 | 66.5 | 84.9 | 66.5 |  |  |  |
| ostrack_t272__nor2_1 | 68.1 | 90.2 | 66.3 |  |  |  |
| ostrack_t272__schmitt_1 | 52.9 | 53.2 | 54.3 |  |  |  |
| ostrack_t272__tiehi_1 | 9.1 | 9.5 | 9.7 | 8.1 |  |  |
| ostrack_t272__tielo_1 | 7.9 | 8.4 | 9.2 | 8.2 |  |  |
| **sum (CPU-bound seconds)** | **758** | **875** | **713** | **240** | **340** | **304** |

## ostrack_t408

| cell | tt_027C_0v40 | ss_n40C_0v40 | ff_125C_0v40 | tt_027C_1v80 | tt_027C_1v80_l0v40 | tt_027C_1v80_l0v90 |
|---|---:|---:|---:|---:|---:|---:|
| ostrack_t408__a21oi_1 | 226.1 | 337.6 | 227.5 |  |  |  |
| ostrack_t408__buf_1 | 45.6 | 48.6 | 39.5 | 49.8 |  |  |
| ostrack_t408__buf_2 | 62.6 | 60.3 | 56.9 | 59.4 |  |  |
| ostrack_t408__buf_4 | 108.6 | 96.0 | 104.9 | 85.9 |  |  |
| ostrack_t408__inv_1 | 37.7 | 35.9 | 33.5 |  |  |  |
| ostrack_t408__inv_2 | 44.8 | 43.6 | 47.6 |  |  |  |
| ostrack_t408__lsdcvs_1 |  |  |  |  |  | 246.8 |
| ostrack_t408__lssa_1 |  |  |  |  | 311.0 |  |
| ostrack_t408__nand2_1 | 101.9 | 89.2 | 77.1 |  |  |  |
| ostrack_t408__nor2_1 | 87.3 | 93.2 | 70.9 |  |  |  |
| ostrack_t408__schmitt_1 | 55.1 | 58.0 | 49.3 |  |  |  |
| ostrack_t408__tiehi_1 | 7.0 | 8.8 | 7.5 | 8.9 |  |  |
| ostrack_t408__tielo_1 | 7.1 | 8.3 | 5.9 | 5.9 |  |  |
| **sum (CPU-bound seconds)** | **784** | **879** | **721** | **210** | **311** | **247** |

## Re-run against the committed Liberty

The bench output is written to `build/bench-char/libs/` and compared byte for byte with `libs/`:

* `ostrack_t272__tt_027C_0v40.lib`: identical
* `ostrack_t272__ss_n40C_0v40.lib`: identical
* `ostrack_t272__ff_125C_0v40.lib`: identical
* `ostrack_t272__tt_027C_1v80.lib`: identical
* `ostrack_t272__tt_027C_1v80_l0v40.lib`: identical
* `ostrack_t272__tt_027C_1v80_l0v90.lib`: identical
* `ostrack_t408__tt_027C_0v40.lib`: identical
* `ostrack_t408__ss_n40C_0v40.lib`: identical
* `ostrack_t408__ff_125C_0v40.lib`: identical
* `ostrack_t408__tt_027C_1v80.lib`: identical
* `ostrack_t408__tt_027C_1v80_l0v40.lib`: identical
* `ostrack_t408__tt_027C_1v80_l0v90.lib`: identical
