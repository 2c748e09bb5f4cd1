# Unmet list

Written by `make unmet` (`python -m ostrack.unmet`) and printed at the end of every `.ci/run`: each spec target (spec.yaml `targets`) not met by its last measured value, each part of the brief (spec.yaml `brief`) not built or not working, and each sign-off bound that failed. No release is cut while it holds a row (`make release`).

**74 rows.**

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
| 22 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section tt -40 C | converts at VDDL 0.4 V | does not convert: X does not fall (1.80 V at the end of an A-low half period, pass <= 0.18 V): AN rises only to 52 mV (VDDL 400 mV), the VDDL inverter's PMOS is too weak here | reports/ls/corners.csv (make ls-corners) |
| 23 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section ss -40 C | converts at VDDL 0.4 V | does not convert: X does not rise (0.81 V at the end of an A-high half period, pass >= 1.62 V) although AN falls to 0 mV: the VDDH stage does not flip within the half period; X does not fall (1.80 V at the end of an A-low half period, pass <= 0.18 V): AN rises only to -45 mV (VDDL 400 mV), the VDDL inverter's PMOS is too weak here | reports/ls/corners.csv (make ls-corners) |
| 24 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section ff -40 C | converts at VDDL 0.4 V | does not convert: X does not fall (1.80 V at the end of an A-low half period, pass <= 0.18 V): AN rises only to 298 mV (VDDL 400 mV; the VDDL inverter's PMOS is slow here) and the VDDH stage does not flip on that input within the half period | reports/ls/corners.csv (make ls-corners) |
| 25 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section sf -40 C | converts at VDDL 0.4 V | does not convert: X does not rise (0.86 V at the end of an A-high half period, pass >= 1.62 V) although AN falls to 0 mV: the VDDH stage does not flip within the half period; X does not fall (1.80 V at the end of an A-low half period, pass <= 0.18 V): AN rises only to -99 mV (VDDL 400 mV), the VDDL inverter's PMOS is too weak here | reports/ls/corners.csv (make ls-corners) |
| 26 | lssa_1 extracted (t272) 0.4 V -> 1.8 V, section sf -25 C | converts at VDDL 0.4 V | does not convert: X does not fall (1.80 V at the end of an A-low half period, pass <= 0.18 V): AN rises only to -49 mV (VDDL 400 mV), the VDDL inverter's PMOS is too weak here | reports/ls/corners.csv (make ls-corners) |
| 27 | lsdcvs_1 extracted (t272) 0.4 V -> 1.8 V, section tt 27 C | converts at VDDL 0.4 V | does not convert: X does not rise (0.00 V at the end of an A-high half period, pass >= 1.62 V) although AN falls to 0 mV: the VDDH stage does not flip within the half period | reports/ls/corners.csv (make ls-corners) |
| 28 | lsdcvs_1 extracted (t272) 0.4 V -> 1.8 V, section fs -25 C | converts at VDDL 0.4 V | does not convert: X does not rise (0.00 V at the end of an A-high half period, pass >= 1.62 V): AN falls only to 303 mV (VDDL 400 mV), the VDDL inverter's NMOS is too weak here | reports/ls/corners.csv (make ls-corners) |
| 29 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section tt -40 C | converts at VDDL 0.4 V | does not convert: X does not fall (1.80 V at the end of an A-low half period, pass <= 0.18 V): AN rises only to 45 mV (VDDL 400 mV), the VDDL inverter's PMOS is too weak here | reports/ls/corners.csv (make ls-corners) |
| 30 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section ss -40 C | converts at VDDL 0.4 V | does not convert: X does not rise (0.81 V at the end of an A-high half period, pass >= 1.62 V) although AN falls to 0 mV: the VDDH stage does not flip within the half period; X does not fall (1.80 V at the end of an A-low half period, pass <= 0.18 V): AN rises only to -40 mV (VDDL 400 mV), the VDDL inverter's PMOS is too weak here | reports/ls/corners.csv (make ls-corners) |
| 31 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section ff -40 C | converts at VDDL 0.4 V | does not convert: X does not fall (1.80 V at the end of an A-low half period, pass <= 0.18 V): AN rises only to 276 mV (VDDL 400 mV; the VDDL inverter's PMOS is slow here) and the VDDH stage does not flip on that input within the half period | reports/ls/corners.csv (make ls-corners) |
| 32 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section sf -40 C | converts at VDDL 0.4 V | does not convert: X does not rise (0.85 V at the end of an A-high half period, pass >= 1.62 V) although AN falls to 0 mV: the VDDH stage does not flip within the half period; X does not fall (1.80 V at the end of an A-low half period, pass <= 0.18 V): AN rises only to -90 mV (VDDL 400 mV), the VDDL inverter's PMOS is too weak here | reports/ls/corners.csv (make ls-corners) |
| 33 | lssa_1 extracted (t408) 0.4 V -> 1.8 V, section sf -25 C | converts at VDDL 0.4 V | does not convert: X does not fall (1.80 V at the end of an A-low half period, pass <= 0.18 V): AN rises only to -48 mV (VDDL 400 mV), the VDDL inverter's PMOS is too weak here | reports/ls/corners.csv (make ls-corners) |
| 34 | lsdcvs_1 extracted (t408) 0.4 V -> 1.8 V, section tt 27 C | converts at VDDL 0.4 V | does not convert: X does not rise (0.00 V at the end of an A-high half period, pass >= 1.62 V) although AN falls to 0 mV: the VDDH stage does not flip within the half period | reports/ls/corners.csv (make ls-corners) |
| 35 | lsdcvs_1 extracted (t408) 0.4 V -> 1.8 V, section fs -25 C | converts at VDDL 0.4 V | does not convert: X does not rise (0.00 V at the end of an A-high half period, pass >= 1.62 V): AN falls only to 311 mV (VDDL 400 mV), the VDDL inverter's NMOS is too weak here | reports/ls/corners.csv (make ls-corners) |
| 36 | lssa_1 extracted, tt 27 C, 0.4 V -> 1.8 V: delay (t272) | <= 120 ns | 450.8 ns | reports/ls/pex_t272/bench.csv (make ls-bench) |
| 37 | lssa_1 extracted, tt 27 C, 0.4 V -> 1.8 V: energy per transition (t272) | <= 70 fJ | 139.2 fJ | reports/ls/pex_t272/bench.csv (make ls-bench) |
| 38 | lssa_1 extracted: minimum VDDL at tt 27 C (t272) | <= 0.25 V | 0.2835 V | reports/ls/pex_t272/minvddl.csv (make minvddl) |
| 39 | lssa_1 extracted: minimum VDDL at slow-n -25 C (section fs) (t272) | <= 0.33 V | 0.369 V | reports/ls/pex_t272/minvddl.csv (make minvddl) |
| 40 | lssa_1 extracted, tt 27 C, 0.4 V -> 1.8 V: delay (t408) | <= 120 ns | 473.5 ns | reports/ls/pex_t408/bench.csv (make ls-bench) |
| 41 | lssa_1 extracted, tt 27 C, 0.4 V -> 1.8 V: energy per transition (t408) | <= 70 fJ | 140.9 fJ | reports/ls/pex_t408/bench.csv (make ls-bench) |
| 42 | lssa_1 extracted: minimum VDDL at tt 27 C (t408) | <= 0.25 V | 0.2835 V | reports/ls/pex_t408/minvddl.csv (make minvddl) |
| 43 | lssa_1 extracted: minimum VDDL at slow-n -25 C (section fs) (t408) | <= 0.33 V | 0.369 V | reports/ls/pex_t408/minvddl.csv (make minvddl) |
| 44 | lssa_1 area on t272 | <= 35 um2 | 57.56 um2 | libs/ostrack_t272/lef/ostrack_t272.lef |
| 45 | ostrack_t272__inv_2 area / kit inv_2 | <= 1 | 1.33 (5.00 / 3.75 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 46 | ostrack_t272__nand2_1 area / kit nand2_1 | <= 1 | 1.33 (5.00 / 3.75 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 47 | ostrack_t272__nor2_1 area / kit nor2_1 | <= 1 | 1.33 (5.00 / 3.75 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 48 | ostrack_t272__a21oi_1 area / kit a21oi_1 | <= 1 | 1.25 (6.26 / 5.00 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 49 | ostrack_t272__buf_1 area / kit buf_1 | <= 1 | 1.67 (6.26 / 3.75 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 50 | ostrack_t272__buf_2 area / kit buf_2 | <= 1 | 1.75 (8.76 / 5.00 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 51 | ostrack_t272__buf_4 area / kit buf_4 | <= 1 | 1.50 (11.26 / 7.51 um2) | libs/ostrack_t272/lef/ostrack_t272.lef, kit LEF |
| 52 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t272 a21oi_1 | <= 1 | 1.33 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 53 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t272 buf_1 | <= 1 | 1.47 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 54 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t272 buf_2 | <= 1 | 1.37 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 55 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t272 buf_4 | <= 1 | 1.41 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 56 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t272 inv_1 | <= 1 | 1.24 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 57 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t272 inv_2 | <= 1 | 1.41 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 58 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t272 nand2_1 | <= 1 | 1.27 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 59 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t272 nor2_1 | <= 1 | 1.27 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 60 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t408 a21oi_1 | <= 1 | 1.35 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 61 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t408 buf_1 | <= 1 | 1.51 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 62 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t408 buf_2 | <= 1 | 1.40 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 63 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t408 buf_4 | <= 1 | 1.43 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 64 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t408 inv_1 | <= 1 | 1.26 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 65 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t408 inv_2 | <= 1 | 1.45 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 66 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t408 nand2_1 | <= 1 | 1.29 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 67 | compare-kit energy per cycle, ours / kit, 0.4 V: ostrack_t408 nor2_1 | <= 1 | 1.29 (worst load 0.005 pF) | reports/compare-kit.csv (make compare-kit) |
| 68 | every-cell block timed at ss_n40C_0v40 (RC max) | setup >= 0 ns, hold >= 0 ns | not timed: the level shifters have no Liberty at this corner (lssa_1 does not convert at every corner; lsdcvs_1 needs VDDL 0.9 V) | spec.yaml block.timing_corners |
| 69 | every-cell block timed at ff_125C_0v40 (RC min) | setup >= 0 ns, hold >= 0 ns | not timed: the level shifters have no Liberty at this corner (lssa_1 does not convert at every corner; lsdcvs_1 needs VDDL 0.9 V) | spec.yaml block.timing_corners |
| 70 | every-cell block (t272, tt_027C_0v40): Liberty limit at u_lsdcvs/A | <= 50.00 (max_transition ns / max_capacitance pF) | 5543.12 (slack -5493.12) | build/ostrack_t272/signoff/timing.json |
| 71 | every-cell block (t272, tt_027C_0v40): Liberty limit at u_lsdcvs/X | <= 50.00 (max_transition ns / max_capacitance pF) | 58.13 (slack -8.13) | build/ostrack_t272/signoff/timing.json |
| 72 | every-cell block (t408, tt_027C_0v40): Liberty limit at u_lsdcvs/A | <= 50.00 (max_transition ns / max_capacitance pF) | 6418.29 (slack -6368.29) | build/ostrack_t408/signoff/timing.json |
| 73 | every-cell block (t408, tt_027C_0v40): Liberty limit at u_lsdcvs/X | <= 50.00 (max_transition ns / max_capacitance pF) | 72.26 (slack -22.26) | build/ostrack_t408/signoff/timing.json |
| 74 | ostrack_t272 beside sky130_fd_sc_hd in flipped rows, a cell diagonal to hd cells across a shared rail (shared case c-hdmix) | 0 from both decks (brief: rows that abut sky130_fd_sc_hd) | KLayout 4 (hvtp.1 2, hvtp.2 2), Magic 0; 6 such corners in 12 random mixes. Mixing is limited to placements without them (README) | make hdmix |
