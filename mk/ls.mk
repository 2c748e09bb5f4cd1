# Level-shifter benches (ostrack/lsbench.py). Included from the top Makefile (include mk/*.mk).
# LS_NETLIST_DIR holds lssa_1.cdl and lsdcvs_1.cdl (and paper/lssa_paper.cdl); point it at a
# directory of extracted netlists with the same names to bench the layouts.
PY ?= python3
LS_NETLIST_DIR ?= schematics
LS_JOBS ?= 2
LS_WORK ?= build/ls
LS_OUT ?= reports/ls
LS_MC_RUNS ?= 1000
LS_ARGS = --netlist-dir $(LS_NETLIST_DIR) --jobs $(LS_JOBS) --work $(LS_WORK) --out $(LS_OUT)

.PHONY: ls-bench ls-bench-pex minvddl mc ls-report

## ls-bench: 0.4 V -> 1.8 V at tt 27 C / slow-n -25 C / fast-n 125 C, all shifters + kit lsbuf_lh
ls-bench:
	$(PY) -m ostrack.lsbench ls-bench $(LS_ARGS)

## ls-bench-pex: the same bench on both shifters' Magic PEX netlists (R and C), per template
ls-bench-pex: build
	@for t in $(TEMPLATES); do $(PY) -m ostrack.lsbench ls-bench --pex $$t --jobs $(LS_JOBS) --work $(LS_WORK)/pex_$$t --out $(LS_OUT) || exit 1; done

## minvddl: lowest VDDL that still passes ls-bench, per shifter and corner (bisection)
minvddl:
	$(PY) -m ostrack.lsbench minvddl $(LS_ARGS)

## mc: local-mismatch Monte Carlo of lssa_1 at tt 27 C, VDDL 0.3 and 0.4 V
mc:
	$(PY) -m ostrack.lsbench mc $(LS_ARGS) --runs $(LS_MC_RUNS)

## ls-report: rebuild reports/level-shifters.md from the CSVs
ls-report:
	$(PY) -m ostrack.lsbench report --out $(LS_OUT)
