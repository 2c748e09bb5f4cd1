# P&R of tests/cases/block on both templates with OpenROAD-flow-scripts ($FLOW_HOME), then
# sign-off of the merged GDS (Magic, KLayout, netgen). Outputs: build/pnr/<t>/, reports/pnr.md,
# reports/pnr_<t>.png, build/ostrack_<t>/signoff/col_routed.json and routed_damage.json
# ({"via1_removed": {"caught": bool, ...}, "met1_short": {...}}: damaged copies of the routed
# GDS through the same sign-off). Exits non-zero when a block fails DRC or LVS, misses a
# library cell, a level shifter misses its VDDL via2s, or a damaged copy is not caught.
# NUM_CORES defaults to nproc; PNR_TASKSET pins the run, e.g.
#   make pnr NUM_CORES=2 PNR_TASKSET="taskset -c 0,1"
NUM_CORES ?= $(shell nproc)
PNR_TEMPLATES ?= $(TEMPLATES)
PNR_TASKSET ?=

.PHONY: pnr pnr-report   # pnr-% stays out: a pattern rule never applies to a .PHONY target
pnr: build
	@rc=0; for t in $(PNR_TEMPLATES); do \
	  NUM_CORES=$(NUM_CORES) $(PNR_TASKSET) $(PY) -m ostrack.pnr -t $$t --build build || rc=1; done; \
	$(PY) -m ostrack.pnr report --build build || rc=1; exit $$rc

pnr-%: build/ostrack_%/.built
	NUM_CORES=$(NUM_CORES) $(PNR_TASKSET) $(PY) -m ostrack.pnr -t $* --build build

pnr-report:
	$(PY) -m ostrack.pnr report --build build
