# P&R of tests/cases/block on both templates with OpenROAD-flow-scripts ($FLOW_HOME), then
# sign-off of the merged GDS (Magic, KLayout, netgen) and timing of the routed block at every
# spec.yaml block.timing_corners corner (OpenRCX with the kit's rules of the corner's RC corner,
# OpenSTA with the SDC generated from spec block.sdc + block.derates). Outputs: build/pnr/<t>/,
# reports/pnr.md, reports/pnr_<t>.png, build/ostrack_<t>/signoff/col_routed.json,
# routed_damage.json ({"via1_removed": {"caught": bool, ...}, "met1_short": {...}}: damaged
# copies of the routed GDS through the same sign-off; setup/hold_slack_just_past: the block
# re-timed with its worst slack one step past / inside the spec bound) and timing.json (per corner: Liberty,
# RC corner and rules, SPEF, written SDC, worst setup/hold slack; spec_problems). Exits
# non-zero when a block fails DRC or LVS, misses a library cell, a level shifter misses its
# VDDL via2s, a damaged copy is not caught, a corner misses a spec slack bound, or the run
# differs from the spec (ostrack.pnr.spec_problems). tests/test_pnr_spec.py reads timing.json.
# `make pnr-timing-<t>` re-times a routed block only (after editing block.timing_corners, say).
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

pnr-timing-%: build/ostrack_%/.built
	$(PY) -m ostrack.pnr -t $* --build build --step timing
