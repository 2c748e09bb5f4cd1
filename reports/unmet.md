# Unmet list

Written by `make unmet` (`python -m ostrack.unmet`) and printed at the end of every `.ci/run`: each spec target (spec.yaml `targets`) not met by its last measured value, each part of the brief (spec.yaml `brief`) not built or not working, and each sign-off bound that failed. No release is cut while it holds a row (`make release`).

**78 rows.**

| # | what | target | measured | where measured |
|---:|---|---|---|---|
| 1 | cell ostrack_t272__schmitt_nand2_1 | built, signed off, views lef/cdl/verilog/lib | not built | libs/ostrack_t272/ |
| 2 | cell ostrack_t408__schmitt_nand2_1 | built, signed off, views lef/cdl/verilog/lib | not built | libs/ostrack_t408/ |
| 3 | template t333 | row template, library and views built | not built: no ostrack/templates/t333.yaml | ostrack/templates |
| 4 | cell ostrack_t333__lssa_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 5 | cell ostrack_t333__lsdcvs_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 6 | cell ostrack_t333__inv_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 7 | cell ostrack_t333__inv_2 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 8 | cell ostrack_t333__nand2_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 9 | cell ostrack_t333__nor2_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 10 | cell ostrack_t333__a21oi_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 11 | cell ostrack_t333__schmitt_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 12 | cell ostrack_t333__schmitt_nand2_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 13 | cell ostrack_t333__tiehi_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 14 | cell ostrack_t333__tielo_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 15 | cell ostrack_t333__tap_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 16 | cell ostrack_t333__fill_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 17 | cell ostrack_t333__fill_2 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 18 | cell ostrack_t333__fill_4 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 19 | cell ostrack_t333__buf_1 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 20 | cell ostrack_t333__buf_2 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 21 | cell ostrack_t333__buf_4 | built, signed off, views lef/cdl/verilog/lib | not built (no template t333) | libs/ostrack_t333/ |
| 22 | hd-abutting cell drawn by others, plain sky130_fd_pr__nfet_01v8 (hand_inv3svt_1), retargeted t272 -> t408 | retargets; DRC and LVS clean | refused: cell hand_inv3svt_1: ['sky130_fd_pr__nfet_01v8'] cannot sit under the lvtn band of t408 (lvtn.3a) | ostrack retarget on tests/cases/handdrawn.py SVT_CELLS (make unmet) |
| 23 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section tt -40 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 24 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section tt 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 25 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section tt 125 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 26 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section ss -40 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 27 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section ss 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 28 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section ss 125 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 29 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section ff -40 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 30 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section ff 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 31 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section ff 125 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 32 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section sf -40 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 33 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section sf 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 34 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section sf 125 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 35 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section fs -40 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 36 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section fs 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 37 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section fs 125 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 38 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section sf -25 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 39 | lsdcvs_1 extracted (t272) 0.4 V -> 1.8 V, section tt 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 40 | lsdcvs_1 extracted (t272) 0.4 V -> 1.8 V, section fs -25 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 41 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section tt -40 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 42 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section tt 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 43 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section tt 125 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 44 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section ss -40 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 45 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section ss 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 46 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section ss 125 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 47 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section ff -40 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 48 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section ff 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 49 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section ff 125 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 50 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section sf -40 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 51 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section sf 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 52 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section sf 125 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 53 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section fs -40 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 54 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section fs 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 55 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section fs 125 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 56 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section sf -25 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 57 | lsdcvs_1 extracted (t408) 0.4 V -> 1.8 V, section tt 27 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 58 | lsdcvs_1 extracted (t408) 0.4 V -> 1.8 V, section fs -25 C | converts at VDDL 0.4 V | not measured | reports/ls/corners.csv (make ls-corners) |
| 59 | lssa_1 extracted, tt 27 C, 0.4 V -> 1.8 V: delay (t272) | <= 120 ns | 450.8 ns | reports/ls/pex_t272/bench.csv (make ls-bench) |
| 60 | lssa_1 extracted, tt 27 C, 0.4 V -> 1.8 V: energy per transition (t272) | <= 70 fJ | 139.2 fJ | reports/ls/pex_t272/bench.csv (make ls-bench) |
| 61 | lssa_1 extracted: minimum VDDL at tt 27 C (t272) | <= 0.25 V | 0.2835 V | reports/ls/pex_t272/minvddl.csv (make minvddl) |
| 62 | lssa_1 extracted: minimum VDDL at slow-n -25 C (section fs) (t272) | <= 0.33 V | 0.369 V | reports/ls/pex_t272/minvddl.csv (make minvddl) |
| 63 | lssa_1 extracted, tt 27 C, 0.4 V -> 1.8 V: delay (t408) | <= 120 ns | 473.5 ns | reports/ls/pex_t408/bench.csv (make ls-bench) |
| 64 | lssa_1 extracted, tt 27 C, 0.4 V -> 1.8 V: energy per transition (t408) | <= 70 fJ | 140.9 fJ | reports/ls/pex_t408/bench.csv (make ls-bench) |
| 65 | lssa_1 extracted: minimum VDDL at tt 27 C (t408) | <= 0.25 V | 0.2835 V | reports/ls/pex_t408/minvddl.csv (make minvddl) |
| 66 | lssa_1 extracted: minimum VDDL at slow-n -25 C (section fs) (t408) | <= 0.33 V | 0.369 V | reports/ls/pex_t408/minvddl.csv (make minvddl) |
| 67 | lssa_1 area on t272 | <= 35 um2 | 57.56 um2 | libs/ostrack_t272/lef/ostrack_t272.lef |
| 68 | ostrack_t272__inv_2 area / kit inv_2 | <= 1 | 1.33 (5.00 / 3.75 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 69 | ostrack_t272__nand2_1 area / kit nand2_1 | <= 1 | 1.33 (5.00 / 3.75 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 70 | ostrack_t272__nor2_1 area / kit nor2_1 | <= 1 | 1.33 (5.00 / 3.75 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 71 | ostrack_t272__a21oi_1 area / kit a21oi_1 | <= 1 | 1.25 (6.26 / 5.00 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 72 | ostrack_t272__buf_1 area / kit buf_1 | <= 1 | 1.67 (6.26 / 3.75 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 73 | ostrack_t272__buf_2 area / kit buf_2 | <= 1 | 1.75 (8.76 / 5.00 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 74 | ostrack_t272__buf_4 area / kit buf_4 | <= 1 | 1.50 (11.26 / 7.51 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 75 | compare-kit energy per cycle, ours / kit, 0.4 V | <= 1 | not measured | reports/compare-kit.csv (make compare-kit) |
| 76 | every-cell block timed at ss_n40C_0v40 (RC max) | setup >= 0 ns, hold >= 0 ns | not timed: the level shifters have no Liberty at this corner (lssa_1 does not convert at every corner; lsdcvs_1 needs VDDL 0.9 V) | spec.yaml block.timing_corners |
| 77 | every-cell block timed at ff_125C_0v40 (RC min) | setup >= 0 ns, hold >= 0 ns | not timed: the level shifters have no Liberty at this corner (lssa_1 does not convert at every corner; lsdcvs_1 needs VDDL 0.9 V) | spec.yaml block.timing_corners |
| 78 | sign-off (make test) | every check clean, every damage class caught | not run in this build | build/signoff-fails.json |
