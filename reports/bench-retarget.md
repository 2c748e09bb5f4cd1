# Retarget benchmark (`make bench-retarget`)

17 cells of ostrack_t272 -> t408 in 0.42 s: **24.7 ms per cell** on average, slowest ostrack_t272__lsdcvs_1 96 ms (bound: 1 s per cell).

Per cell: LayoutToNetlist extraction of the source, re-emission, pins onto track crossings, extraction of the result and NetlistComparer, LEF macro. The total also holds the GDS read and the GDS, LEF, JSON and Markdown writes. Fastest of 3 runs; load average at the end 13.8, 11.5, 7.4 (8 shared cores).

| cell | ms | area um2 t272 -> t408 | devices | netlist | pins extended |
|---|---|---|---|---|---|
| ostrack_t272__tap_1 | 6.9 | 1.2512 -> 1.8768 | 0 | equal | 0 |
| ostrack_t272__fill_1 | 5.5 | 1.2512 -> 1.8768 | 0 | equal | 0 |
| ostrack_t272__fill_2 | 5.5 | 2.5024 -> 3.7536 | 0 | equal | 0 |
| ostrack_t272__fill_4 | 6.0 | 5.0048 -> 7.5072 | 0 | equal | 0 |
| ostrack_t272__inv_1 | 14.5 | 3.7536 -> 5.6304 | 2 | equal | 2 |
| ostrack_t272__inv_2 | 20.5 | 5.0048 -> 7.5072 | 4 | equal | 1 |
| ostrack_t272__nand2_1 | 20.2 | 5.0048 -> 7.5072 | 4 | equal | 3 |
| ostrack_t272__nor2_1 | 20.1 | 5.0048 -> 7.5072 | 4 | equal | 3 |
| ostrack_t272__a21oi_1 | 25.8 | 6.256 -> 9.384 | 6 | equal | 4 |
| ostrack_t272__schmitt_1 | 22.3 | 11.2608 -> 16.8912 | 6 | equal | 1 |
| ostrack_t272__buf_1 | 13.6 | 6.256 -> 9.384 | 4 | equal | 2 |
| ostrack_t272__buf_2 | 16.4 | 8.7584 -> 13.1376 | 6 | equal | 1 |
| ostrack_t272__buf_4 | 26.2 | 11.2608 -> 16.8912 | 10 | equal | 2 |
| ostrack_t272__tiehi_1 | 16.4 | 3.7536 -> 5.6304 | 3 | equal | 1 |
| ostrack_t272__tielo_1 | 13.3 | 3.7536 -> 5.6304 | 2 | equal | 1 |
| ostrack_t272__lssa_1 | 82.6 | 57.5552 -> 86.3328 | 30 | equal | 2 |
| ostrack_t272__lsdcvs_1 | 95.8 | 57.5552 -> 86.3328 | 30 | equal | 1 |
