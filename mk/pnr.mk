# P&R of tests/cases/block on both templates with OpenROAD-flow-scripts ($FLOW_HOME), then
# sign-off of the merged GDS (Magic, KLayout, netgen). Outputs: build/pnr/<t>/, reports/pnr.md,
# reports/pnr_<t>.png, build/ostrack_<t>/signoff/col_routed.json. Exits non-zero when a
# block fails DRC or LVS or misses a library cell. NUM_CORES defaults to nproc.
NUM_CORES ?= $(shell nproc)
PNR_TEMPLATES ?= $(TEMPLATES)

.PHONY: pnr pnr-report $(PNR_TEMPLATES:%=pnr-%)
pnr: build
	@rc=0; for t in $(PNR_TEMPLATES); do \
	  NUM_CORES=$(NUM_CORES) $(PY) -m ostrack.pnr -t $$t --build build || rc=1; done; \
	$(PY) -m ostrack.pnr report --build build || rc=1; exit $$rc

pnr-%: build/ostrack_%/.built
	NUM_CORES=$(NUM_CORES) $(PY) -m ostrack.pnr -t $* --build build

pnr-report:
	$(PY) -m ostrack.pnr report --build build
