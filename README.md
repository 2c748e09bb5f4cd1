# ostrack

A SKY130 standard-cell library for sub-threshold sensor front ends, and the Python tool
that makes it: cells are generated on a 2.72 um row template that abuts
`sky130_fd_sc_hd` (`t272`) and re-emitted on a 12-track 4.08 um template (`t408`).

## Set-up and use (two commands)

```sh
make        # venv + pip install (requirements.txt), then build both libraries into build/
make test   # the sign-off -> reports/signoff.csv and a one-screen summary
```

`reports/signoff.csv` has one row per template and cell and one column per check: `magic_drc`,
`klayout_drc` (cell between taps), `abut_magic`, `abut_klayout` (abutment array), `hd_row` (t272 in a row with
hd cells), `lvs`, `pex_tt`, `pex_slow`, `pex_0v30` (extracted netlist against the Verilog model: tt 0.4 V,
ss -40 C 0.4 V, tt 0.3 V), `hyst` (Schmitt hysteresis on the PEX), `kit_xor`, `liberty`, `resim`, `routed`;
`0`/`match`/`pass` when clean, `n/a` where a check does not apply. Every check has damaged copies that it must
catch; the summary lists each damage class as caught or not.

Needs on PATH: magic, netgen, klayout, ngspice (and openroad, sta, yosys for later steps),
the kit at `$PDK_ROOT` (`$PDK` = sky130A). `.ci/run` calls the same two commands.

Single steps: `make drc`, `make lvs`, `make pex`, `make kitxor`, `make damage`, `make viewcheck`,
`make libcheck`, `make pnr`, `make unit` (most also per template, e.g. `make drc-t272`);
`make views` refreshes the committed LEF/CDL/Verilog. `python -m ostrack build -t my.yaml` tries a template
file of your own; `KLAYOUT_PATH=$PWD/klayout klayout` opens the GUI with our PCells (docs/templates.md).

Long jobs (not in `make test`; each prints progress and writes a report):

| target | what | report |
|---|---|---|
| `make char` | Liberty of every cell and corner from the Magic PEX (R and C) with ngspice; only cells whose inputs changed | `libs/<lib>/lib/`, docs/libchar.md |
| `make bench-char` | characterisation from scratch, seconds per cell and corner | `reports/bench-char.md` |
| `make compare-kit` | our cells (both templates) against `sky130_fd_sc_hd` at 0.40 V on one bench | `reports/compare-kit.md` |
| `make ls-bench` | the 100 kHz 0.4 V -> 1.8 V shifter bench on the **extracted** shifters of both templates (schematics and the kit's shifter as reference rows) | `reports/level-shifters.md` |
| `make minvddl`, `make mc` | minimum VDDL per corner (bisection) and 1000-run local-mismatch Monte Carlo at 0.3 / 0.4 V, extracted netlists | same, `reports/ls/mc_hist.png` |
| `make dcvs-limit` | device currents and a width sweep: why no plain DCVS of sane area converts 0.4 V at slow-n -25 C | `reports/ls/dcvs_limit*.csv` |
| `make sizing` | the 0.4 V sizing study of the logic cells | `docs/sizing.md`, `build/sizing/sizing.csv` |
| `make bench-retarget` | retarget the whole library, seconds per cell | `reports/bench-retarget.md` |

`make test` checks the committed Liberty cheaply instead of re-characterising (`make libcheck`: input
hashes, per-cell output digests, OpenSTA with no warning and a path through every cell, Yosys, function
equivalence, one re-simulated arc per cell at tt and ss, damaged copies).

The sign-off machine has 2 cores, so `make test` runs `-j2` (`JOBS`); on a clean clone `.ci/run`
takes about 9 minutes there (`reports/ci-time.md`). ngspice's OpenMP threads are set to wait
passively (`OMP_WAIT_POLICY`, ostrack/__init__.py): with the default busy-wait two ngspice processes
on two CPUs ran ~20x slower.

## Layout of the repository

| path | what |
|---|---|
| `ostrack/tech.py` | kit layers, device names, and the rules we draw to (named as in the kit) |
| `ostrack/templates/*.yaml`, `templates.py` | row templates as data, checked on load; reasons in `docs/templates.md` |
| `ostrack/pcells.py` | our PCells: fingered FET, tap, contact row, rail (also a KLayout library `ostrack`) |
| `ostrack/cellgen.py` | cell descriptions (two rows of columns) and the composer |
| `ostrack/cells/` | the library's cells (logic, buffers, ties, tap, fill; `shifters.py`: the level shifters) |
| `ostrack/retarget.py` | the retargeter: `ostrack retarget IN.gds --from t272 --to t408 [--cell N / --all] -o OUT.gds` (docs/retarget.md) |
| `ostrack/views/` | LEF written from the GDS, CDL and Verilog views |
| `ostrack/verify/` | Magic DRC, KLayout deck, netgen LVS, PEX benches, kit look-alike XOR, contexts, damage tests, sign-off report and summary |
| `ostrack/char.py`, `libchar.py` | ngspice NLDM characterisation and the Liberty writer/checker |
| `ostrack/lsbench.py` | level-shifter benches (ls-bench, minvddl, mc, dcvs-limit) |
| `ostrack/pnr.py` | ORFS platform derived at run time, the every-cell block, its sign-off |
| `schematics/` | hand-written schematics (not derived from layout); `schematics/paper/`: the paper-sized shifter |
| `libs/<library>/` | committed small views: LEF, CDL, Verilog, Liberty |
| `klayout/pymacros/` | autorun macro that registers the `ostrack` PCell library in the KLayout GUI |
| `tests/`, `tests/cases/` | pytest; test inputs we wrote (hand-drawn cells, the P&R block, char test cells) |
| `build/` | everything rebuilt from source (GDS, extraction, contexts); never committed |

Names: libraries `ostrack_t272`, `ostrack_t408`; cells `ostrack_<template>__<function>_<drive>`.

## Python packages

`klayout` (layout database, LayoutToNetlist, report databases), `gdstk` (hand-drawn test
cells), `PyYAML` (templates), `liberty-parser` (reading Liberty), `matplotlib` (MC histogram),
`pytest`. See `requirements.txt`.
