# Characterisation runtime (`make bench-char`)

Measured by `python -m ostrack.libchar bench -j 8` on 8 cores (load average 0.8 before, 1.9 after). Each number is the wall time of one cell at one corner, characterised alone with jobs=1 (11x11 tables, one ngspice run per sensitising vector + one leakage run + the corner time-scale probe), while up to 8 such units ran side by side. Physical-only cells (tap, fill) are not simulated.

Total wall time, PEX extraction + all units of t272, t408: **1112 s** (units only: 1108 s).

## ostrack_t272

| cell | tt_027C_0v40 | ss_n40C_0v40 | ff_125C_0v40 | tt_027C_1v80 | tt_027C_1v80_l0v40 | tt_027C_1v80_l0v90 |
|---|---:|---:|---:|---:|---:|---:|
| ostrack_t272__a21oi_1 | 193.7 | 126.7 | 397.4 |  |  |  |
| ostrack_t272__buf_1 | 63.2 | 33.5 | 117.2 | 30.6 |  |  |
| ostrack_t272__buf_2 | 84.4 | 42.4 | 170.8 | 43.5 |  |  |
| ostrack_t272__buf_4 | 67.4 | 46.4 | 112.4 | 72.8 |  |  |
| ostrack_t272__inv_1 | 41.5 | 20.1 | 89.5 |  |  |  |
| ostrack_t272__inv_2 | 59.4 | 26.6 | 128.7 |  |  |  |
| ostrack_t272__lsdcvs_1 |  |  |  |  |  | 149.9 |
| ostrack_t272__lssa_1 |  |  |  |  | 489.3 |  |
| ostrack_t272__nand2_1 | 66.6 | 45.3 | 243.5 |  |  |  |
| ostrack_t272__nor2_1 | 66.0 | 44.9 | 100.8 |  |  |  |
| ostrack_t272__schmitt_1 | 36.3 | 27.5 | 62.5 |  |  |  |
| ostrack_t272__tiehi_1 | 4.0 | 3.8 | 4.3 | 4.0 |  |  |
| ostrack_t272__tielo_1 | 4.4 | 4.2 | 4.0 | 3.8 |  |  |
| **sum (CPU-bound seconds)** | **687** | **421** | **1431** | **155** | **489** | **150** |

## ostrack_t408

| cell | tt_027C_0v40 | ss_n40C_0v40 | ff_125C_0v40 | tt_027C_1v80 | tt_027C_1v80_l0v40 | tt_027C_1v80_l0v90 |
|---|---:|---:|---:|---:|---:|---:|
| ostrack_t408__a21oi_1 | 196.9 | 128.5 | 313.9 |  |  |  |
| ostrack_t408__buf_1 | 61.9 | 29.2 | 115.4 | 30.9 |  |  |
| ostrack_t408__buf_2 | 82.2 | 38.9 | 160.2 | 44.3 |  |  |
| ostrack_t408__buf_4 | 61.6 | 43.3 | 104.1 | 69.8 |  |  |
| ostrack_t408__inv_1 | 39.6 | 22.8 | 84.1 |  |  |  |
| ostrack_t408__inv_2 | 59.2 | 28.3 | 124.7 |  |  |  |
| ostrack_t408__lsdcvs_1 |  |  |  |  |  | 141.6 |
| ostrack_t408__lssa_1 |  |  |  |  | 433.1 |  |
| ostrack_t408__nand2_1 | 71.9 | 46.4 | 244.7 |  |  |  |
| ostrack_t408__nor2_1 | 62.4 | 44.5 | 104.1 |  |  |  |
| ostrack_t408__schmitt_1 | 38.3 | 26.5 | 64.5 |  |  |  |
| ostrack_t408__tiehi_1 | 4.2 | 4.1 | 3.9 | 4.4 |  |  |
| ostrack_t408__tielo_1 | 4.3 | 4.0 | 4.4 | 4.5 |  |  |
| **sum (CPU-bound seconds)** | **683** | **417** | **1324** | **154** | **433** | **142** |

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
