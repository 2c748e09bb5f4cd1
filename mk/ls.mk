# Level-shifter benches (ostrack/lsbench.py). Included from the top Makefile (include mk/*.mk).
# Every target benches lssa_1 and lsdcvs_1 on their EXTRACTED netlists (Magic PEX with R and C,
# the canonical form the Liberty is made from) of every template, and the schematics as a
# reference (plus the paper mapping and the kit's lsbuf_lh, which exist only as netlists).
# Knobs: LS_SOURCES (e.g. t272 or schematic,t408), LS_JOBS, LS_EXTRA (more lsbench options,
# e.g. a short check: LS_EXTRA="--corners tt@27 --no-convergence --compare-vddl").
PY ?= python3
LS_NETLIST_DIR ?= schematics
LS_SOURCES ?= schematic,$(subst $(eval) ,$(comma),$(TEMPLATES))
LS_JOBS ?= 2
LS_WORK ?= build/ls
LS_OUT ?= reports/ls
LS_MC_RUNS ?= 1000
LS_EXTRA ?=
comma := ,
LS_ARGS = --sources $(LS_SOURCES) --netlist-dir $(LS_NETLIST_DIR) --jobs $(LS_JOBS) --work $(LS_WORK) \
          --out $(LS_OUT) $(LS_EXTRA)

.PHONY: ls-bench ls-bench-pex minvddl mc ls-corners ls-report dcvs-limit

## ls-bench: 0.4 V -> 1.8 V at tt 27 C / slow-n -25 C / fast-n 125 C; exit status: extracted
## lssa_1 passes every paper corner on every template (lsdcvs_1 and the rest are comparisons)
ls-bench: $(VENV)/.ok build
	$(PY) -m ostrack.lsbench ls-bench $(LS_ARGS)

## ls-bench-pex: the same bench on the extracted netlists only
ls-bench-pex: $(VENV)/.ok build
	$(PY) -m ostrack.lsbench ls-bench $(LS_ARGS) --sources $(subst $(eval) ,$(comma),$(TEMPLATES))

## minvddl: lowest VDDL that still passes ls-bench, per shifter, netlist and corner (bisection)
minvddl: $(VENV)/.ok build
	$(PY) -m ostrack.lsbench minvddl $(LS_ARGS)

## mc: local-mismatch Monte Carlo of lssa_1 at tt 27 C, VDDL 0.3 and 0.4 V, per netlist source
mc: $(VENV)/.ok build
	$(PY) -m ostrack.lsbench mc $(LS_ARGS) --runs $(LS_MC_RUNS)

## dcvs-limit: device currents and a pull-down width sweep: why no plain DCVS converts 0.4 V
dcvs-limit: $(VENV)/.ok
	$(PY) -m ostrack.lsbench dcvs-limit --jobs $(LS_JOBS) --work $(LS_WORK) --out $(LS_OUT)

## ls-report: rebuild reports/level-shifters.md from the CSVs
ls-report: $(VENV)/.ok
	$(PY) -m ostrack.lsbench report --out $(LS_OUT)

## ls-corners: lssa_1 and lsdcvs_1, extracted (every template in LS_SOURCES; the schematic is left
## out), at every corner of the spec targets in studies.ls_corners (targets.lssa_1_converts: 5
## sections x -40/27/125 C + sf -25 C) at the target's VDDL, ls-bench deck and pass criterion
## -> reports/ls/corners.csv and a section of reports/level-shifters.md; exit status 1 only if a
## run gave no result
ls-corners: $(VENV)/.ok build
	$(PY) -m ostrack.lsbench ls-corners $(LS_ARGS)
