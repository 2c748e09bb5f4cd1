# ostrack

A SKY130 standard-cell library for sub-threshold sensor front ends, and the Python tool
that makes it: cells are generated on a 2.72 um row template that abuts
`sky130_fd_sc_hd` (`t272`) and re-emitted on a 12-track 4.08 um template (`t408`).

## Set-up and use (two commands)

```sh
make        # venv + pip install (requirements.txt), then build both libraries into build/
make test   # the sign-off: DRC, LVS, damage tests, views, unit tests -> reports/signoff.csv
```

Needs on PATH: magic, netgen, klayout, ngspice (and openroad, sta, yosys for later steps),
the kit at `$PDK_ROOT` (`$PDK` = sky130A). `.ci/run` calls the same two commands.

Single steps: `make drc`, `make lvs`, `make pex`, `make kitxor`, `make damage`, `make viewcheck`,
`make libcheck`, `make pnr`, `make unit` (most also per template, e.g. `make drc-t272`);
`make views` refreshes the committed LEF/CDL/Verilog. `python -m ostrack build -t my.yaml` tries a template
file of your own; `KLAYOUT_PATH=$PWD/klayout klayout` opens the GUI with our PCells (docs/templates.md).

Long jobs (not in `make test`; each prints progress and writes a report): `make char` (Liberty,
`libs/<lib>/lib/`, docs/libchar.md), `make bench-char`, `make compare-kit`
(`reports/compare-kit.md`), `make ls-bench`, `make minvddl`, `make mc`
(`reports/level-shifters.md`), `make ls-bench-pex` (the same bench on the extracted shifters),
`make sizing` (the 0.4 V sizing study of the logic cells: `docs/sizing.md`, `build/sizing/sizing.csv`),
`make bench-retarget`. `make test` checks the committed Liberty
cheaply instead (`make libcheck`: input hashes, OpenSTA, Yosys, one re-simulated arc per cell).

The machine reports 8 CPUs but is sized for 2: under sustained load on all of them ngspice was once
seen ~35x slower than alone (1760 s against 49 s for one unit), so `make test` uses `-j2` (`JOBS`).

## Layout of the repository

| path | what |
|---|---|
| `ostrack/tech.py` | kit layers, device names, and the rules we draw to (named as in the kit) |
| `ostrack/templates/*.yaml`, `templates.py` | row templates as data, checked on load; reasons in `docs/templates.md` |
| `ostrack/pcells.py` | our PCells: fingered FET, tap, contact row, rail (also a KLayout library `ostrack`) |
| `ostrack/cellgen.py` | cell descriptions (two rows of columns) and the composer |
| `ostrack/cells/` | the library's cells |
| `ostrack/views/` | LEF written from the GDS |
| `ostrack/verify/` | Magic DRC, KLayout deck, netgen LVS, contexts, damage tests, sign-off report |
| `schematics/` | hand-written schematics (not derived from layout) |
| `libs/<library>/` | committed small views (LEF, later Liberty) |
| `build/` | everything rebuilt from source (GDS, extraction, contexts); never committed |

Names: libraries `ostrack_t272`, `ostrack_t408`; cells `ostrack_<template>__<function>_<drive>`.

## Python packages

`klayout` (layout database, LVS connectivity, report databases), `gdstk` (hand-drawn test
cells), `PyYAML` (templates), `pytest`. See `requirements.txt`.
