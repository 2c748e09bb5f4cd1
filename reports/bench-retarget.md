# Retarget benchmark (`make bench-retarget`)

17 cells of ostrack_t272 -> t408 in 0.54 s: **31.9 ms per cell** on average, slowest ostrack_t272__lssa_1 85 ms (bound: 1 s per cell, spec.yaml bounds.retarget_s_max).

Per cell: LayoutToNetlist extraction of the source, re-emission, pins onto track crossings, extraction of the result and NetlistComparer, LEF macro. The total also holds the GDS read and the GDS, LEF, JSON and Markdown writes. Fastest of 3 runs; load average at the end 2.5, 1.8, 1.8 (8 shared cores).

| cell | ms | area um2 t272 -> t408 | devices | netlist | pins extended |
|---|---|---|---|---|---|
| ostrack_t272__tap_1 | 13.4 | 1.2512 -> 1.8768 | 0 | equal | 0 |
| ostrack_t272__fill_1 | 9.5 | 1.2512 -> 1.8768 | 0 | equal | 0 |
| ostrack_t272__fill_2 | 8.2 | 2.5024 -> 3.7536 | 0 | equal | 0 |
| ostrack_t272__fill_4 | 9.2 | 5.0048 -> 7.5072 | 0 | equal | 0 |
| ostrack_t272__inv_1 | 20.5 | 3.7536 -> 5.6304 | 2 | equal | 0 |
| ostrack_t272__inv_2 | 26.1 | 5.0048 -> 7.5072 | 4 | equal | 0 |
| ostrack_t272__nand2_1 | 26.7 | 5.0048 -> 7.5072 | 4 | equal | 0 |
| ostrack_t272__nor2_1 | 27.6 | 5.0048 -> 7.5072 | 4 | equal | 0 |
| ostrack_t272__a21oi_1 | 32.9 | 6.256 -> 9.384 | 6 | equal | 0 |
| ostrack_t272__schmitt_1 | 44.9 | 11.2608 -> 16.8912 | 6 | equal | 0 |
| ostrack_t272__buf_1 | 28.8 | 6.256 -> 9.384 | 4 | equal | 0 |
| ostrack_t272__buf_2 | 32.6 | 8.7584 -> 13.1376 | 6 | equal | 0 |
| ostrack_t272__buf_4 | 39.1 | 11.2608 -> 16.8912 | 10 | equal | 0 |
| ostrack_t272__tiehi_1 | 22.1 | 3.7536 -> 5.6304 | 3 | equal | 0 |
| ostrack_t272__tielo_1 | 20.5 | 3.7536 -> 5.6304 | 2 | equal | 0 |
| ostrack_t272__lssa_1 | 84.6 | 57.5552 -> 86.3328 | 30 | equal | 0 |
| ostrack_t272__lsdcvs_1 | 84.6 | 57.5552 -> 86.3328 | 30 | equal | 0 |
