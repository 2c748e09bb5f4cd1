# Retarget benchmark (`make bench-retarget`)

17 cells of ostrack_t272 -> t408 in 0.41 s: **24.3 ms per cell** on average, slowest ostrack_t272__lsdcvs_1 83 ms (bound: 1 s per cell).

Per cell: LayoutToNetlist extraction of the source, re-emission, pins onto track crossings, extraction of the result and NetlistComparer, LEF macro. The total also holds the GDS read and the GDS, LEF, JSON and Markdown writes. Fastest of 3 runs; load average at the end 12.3, 12.4, 8.7 (8 shared cores).

| cell | ms | area um2 t272 -> t408 | devices | netlist | pins extended |
|---|---|---|---|---|---|
| ostrack_t272__tap_1 | 8.4 | 1.2512 -> 1.8768 | 0 | equal | 0 |
| ostrack_t272__fill_1 | 6.5 | 1.2512 -> 1.8768 | 0 | equal | 0 |
| ostrack_t272__fill_2 | 6.5 | 2.5024 -> 3.7536 | 0 | equal | 0 |
| ostrack_t272__fill_4 | 6.5 | 5.0048 -> 7.5072 | 0 | equal | 0 |
| ostrack_t272__inv_1 | 15.9 | 3.7536 -> 5.6304 | 2 | equal | 2 |
| ostrack_t272__inv_2 | 21.8 | 5.0048 -> 7.5072 | 4 | equal | 1 |
| ostrack_t272__nand2_1 | 21.9 | 5.0048 -> 7.5072 | 4 | equal | 3 |
| ostrack_t272__nor2_1 | 21.6 | 5.0048 -> 7.5072 | 4 | equal | 3 |
| ostrack_t272__a21oi_1 | 28.5 | 6.256 -> 9.384 | 6 | equal | 4 |
| ostrack_t272__schmitt_1 | 35.4 | 11.2608 -> 16.8912 | 6 | equal | 1 |
| ostrack_t272__buf_1 | 16.7 | 6.256 -> 9.384 | 4 | equal | 2 |
| ostrack_t272__buf_2 | 17.1 | 8.7584 -> 13.1376 | 6 | equal | 1 |
| ostrack_t272__buf_4 | 25.4 | 11.2608 -> 16.8912 | 10 | equal | 2 |
| ostrack_t272__tiehi_1 | 11.9 | 3.7536 -> 5.6304 | 3 | equal | 1 |
| ostrack_t272__tielo_1 | 9.8 | 3.7536 -> 5.6304 | 2 | equal | 1 |
| ostrack_t272__lssa_1 | 69.1 | 57.5552 -> 86.3328 | 30 | equal | 2 |
| ostrack_t272__lsdcvs_1 | 83.2 | 57.5552 -> 86.3328 | 30 | equal | 1 |
