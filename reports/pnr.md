# P&R of a block that uses every cell (ostrack_block)

Written by `make pnr` (`python -m ostrack.pnr`); source `tests/cases/block/ostrack_block.v`,
ORFS flat flow on a platform derived at run time from sky130hd, sign-off of the merged
6_final.gds: Magic drc(full) flattened, KLayout sky130A_mr (feol, beol, offgrid), netgen
LVS of the Magic extraction against the powered netlist + our CDL.

## ostrack_t272

![ostrack_t272 routed](pnr_t272.png)

| item | value |
|---|---|
| result | **FAIL** |
| die / core area | 1382.3 / 977.2 um2 |
| cell area (std cells) | 396.6 um2 |
| utilisation | 40.6 % |
| wire length (detailed route) | 627 um |
| Magic drc(full) | 33 |
| KLayout feol/beol/offgrid | 5 |
| netgen LVS | Top level cell failed pin matching. |
| DRT pin-access warnings | 0 |
| runtime (flow + sign-off) | 146 s + 9 s on 2 cores |
| Liberty | `ostrack_t272__tt_027C_0v40.provisional.lib` |

| cell | count |
|---|---|
| ostrack_t272__a21oi_1 | 6 |
| ostrack_t272__buf_1 | 10 |
| ostrack_t272__buf_2 | 2 |
| ostrack_t272__buf_4 | 1 |
| ostrack_t272__fill_1 | 30 |
| ostrack_t272__fill_2 | 35 |
| ostrack_t272__fill_4 | 91 |
| ostrack_t272__inv_1 | 14 |
| ostrack_t272__inv_2 | 2 |
| ostrack_t272__nand2_1 | 23 |
| ostrack_t272__nor2_1 | 21 |
| ostrack_t272__schmitt_1 | 4 |
| ostrack_t272__tap_1 | 13 |
| ostrack_t272__tiehi_1 | 1 |
| ostrack_t272__tielo_1 | 1 |
- magic_drc `Metal2 spacing < 0.14um (met2.2)`: ostrack_t272__buf_1 4, ostrack_t272__inv_1 11, ostrack_t272__schmitt_1 33
- magic_drc: every marker touches ostrack_t272__schmitt_1
- klayout_drc `m2.2`: ostrack_t272__buf_1 1, ostrack_t272__inv_1 2, ostrack_t272__schmitt_1 5
- klayout_drc: every marker touches ostrack_t272__schmitt_1
- LVS: see `build/pnr/t272/signoff/ostrack_block.lvs.out`

Every logic cell present: yes; cells not from the library: none.

## ostrack_t408

![ostrack_t408 routed](pnr_t408.png)

| item | value |
|---|---|
| result | **FAIL** |
| die / core area | 1992.7 / 1469.5 um2 |
| cell area (std cells) | 591.2 um2 |
| utilisation | 40.2 % |
| wire length (detailed route) | 737 um |
| Magic drc(full) | 24 |
| KLayout feol/beol/offgrid | 7 |
| netgen LVS | Top level cell failed pin matching. |
| DRT pin-access warnings | 0 |
| runtime (flow + sign-off) | 55 s + 8 s on 2 cores |
| Liberty | `ostrack_t408__tt_027C_0v40.provisional.lib` |

| cell | count |
|---|---|
| ostrack_t408__a21oi_1 | 6 |
| ostrack_t408__buf_1 | 10 |
| ostrack_t408__buf_2 | 2 |
| ostrack_t408__buf_4 | 1 |
| ostrack_t408__fill_1 | 26 |
| ostrack_t408__fill_2 | 21 |
| ostrack_t408__fill_4 | 100 |
| ostrack_t408__inv_1 | 14 |
| ostrack_t408__inv_2 | 2 |
| ostrack_t408__nand2_1 | 23 |
| ostrack_t408__nor2_1 | 21 |
| ostrack_t408__schmitt_1 | 4 |
| ostrack_t408__tap_1 | 11 |
| ostrack_t408__tiehi_1 | 1 |
| ostrack_t408__tielo_1 | 1 |
- magic_drc `Metal2 spacing < 0.14um (met2.2)`: ostrack_t408__fill_4 2, ostrack_t408__schmitt_1 24
- magic_drc: every marker touches ostrack_t408__schmitt_1
- klayout_drc `m2.2`: ostrack_t408__fill_4 1, ostrack_t408__schmitt_1 4
- klayout_drc `via.1a_b`: ostrack_t408__schmitt_1 2
- klayout_drc `via.2`: ostrack_t408__schmitt_1 1
- klayout_drc: every marker touches ostrack_t408__schmitt_1
- LVS: see `build/pnr/t408/signoff/ostrack_block.lvs.out`

Every logic cell present: yes; cells not from the library: none.
