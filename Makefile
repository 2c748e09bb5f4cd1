# ostrack: `make` sets up and builds both libraries; `make test` runs the sign-off.
SHELL := /bin/bash
PYTHON ?= python3
VENV   := .venv
PY     := $(abspath $(VENV))/bin/python
TEMPLATES := t272 t408
JOBS   ?= 2
# the kit comes from the environment ($PDK_ROOT/$PDK), never from a path written here
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
export PDK_ROOT
export PDK ?= sky130A
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech),)
$(error PDK $(PDK): no such kit under PDK_ROOT ($(PDK_ROOT)): $(PDK_ROOT)/$(PDK)/libs.tech is missing)
endif
# ngspice (OpenMP) must not busy-wait when processes share the CPUs: see ostrack/__init__.py
export OMP_WAIT_POLICY ?= passive
export PYTHONPATH := $(CURDIR)

SOURCES := $(shell find ostrack schematics -name '*.py' -o -name '*.yaml' -o -name '*.cdl' 2>/dev/null)

.PHONY: all setup build views test drc lvs pex kitxor hdmix damage viewcheck unit report clean bench-retarget sizing retarget-foreign reportcheck \
        speccheck unmet release
all: setup build

setup: $(VENV)/.ok $(VENV)/bin/ostrack
$(VENV)/.ok: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@
# the `ostrack` command, as an editable install would make it (pip's editable install needs the
# `wheel` package, which the project does not import): a .pth that puts this folder on the venv's
# path, so `python -m ostrack` works from any folder, and a launcher of ostrack.cli.main
$(VENV)/bin/ostrack: $(VENV)/.ok
	$(PY) -c 'import sys, sysconfig; from pathlib import Path; \
	  Path(sysconfig.get_paths()["purelib"], "ostrack.pth").write_text(sys.argv[1] + "\n")' "$(CURDIR)"
	printf '#!%s\nimport sys\nfrom ostrack.cli import main\nsys.exit(main())\n' "$(PY)" > $@.tmp
	chmod +x $@.tmp && mv $@.tmp $@

build: $(TEMPLATES:%=build/ostrack_%/.built)
# t272 is generated; t408 is retargeted from the t272 GDS (not generated a second time)
build/ostrack_t272/.built: $(VENV)/.ok $(VENV)/bin/ostrack $(SOURCES)
	$(PY) -m ostrack build -t t272 -o build
	touch $@
build/ostrack_t408/.built: build/ostrack_t272/.built
	$(PY) -m ostrack build -t t408 --from t272 -o build
	touch $@

## sizing: the 0.4 V sizing study of the logic cells (ostrack/sizing.py) -> docs/sizing.md, build/sizing/sizing.csv
SIZING_JOBS ?= 6
sizing: $(VENV)/.ok
	$(PY) -m ostrack.sizing --jobs $(SIZING_JOBS)

bench-retarget: build/ostrack_t272/.built
	$(PY) -m ostrack.bench_retarget

## retarget-foreign: the cells drawn by others (tests/cases/foreign) t272 -> t408 -> reports/retarget-foreign.md
retarget-foreign: $(VENV)/.ok
	$(PY) -m ostrack.bench_retarget --foreign

# refresh the committed small views (LEF) from a fresh build
views: build
	@for t in $(TEMPLATES); do for d in lef cdl verilog; do mkdir -p libs/ostrack_$$t/$$d; \
	  cp build/ostrack_$$t/$$d/ostrack_$$t.* libs/ostrack_$$t/$$d/; done; done

# ---- sign-off steps, one target per template so `make -j` runs them side by side
drc: $(TEMPLATES:%=drc-%)
lvs: $(TEMPLATES:%=lvs-%)
damage: $(TEMPLATES:%=damage-%)
viewcheck: $(TEMPLATES:%=viewcheck-%)
pex: $(TEMPLATES:%=pex-%)
kitxor: $(TEMPLATES:%=kitxor-%)
hdmix: $(TEMPLATES:%=hdmix-%)
drc-%: build/ostrack_%/.built
	$(PY) -m ostrack.verify.signoff drc -t $* -j 1
lvs-%: build/ostrack_%/.built
	$(PY) -m ostrack.verify.signoff lvs -t $*
damage-%: build/ostrack_%/.built
	$(PY) -m ostrack.verify.damage -t $*
viewcheck-%: build/ostrack_%/.built
	$(PY) -m ostrack.verify.viewcheck -t $*
pex-%: build/ostrack_%/.built
	$(PY) -m ostrack.verify.pex -t $*
kitxor-%: build/ostrack_%/.built
	$(PY) -m ostrack.verify.lookalike -t $*
# t272 beside hd cells in flipped rows: shared case c-hdmix, random mixes, the README's rule kept
hdmix-%: build/ostrack_%/.built
	$(PY) -m ostrack.verify.hdmix -t $* -j 1
cells-report: build
	$(PY) -m ostrack.report_cells > /dev/null
# after pnr: tests/test_pnr_spec.py reads the routed block's timing.json
unit: build pnr
	$(PY) -m pytest -q tests --junitxml=build/unit.xml

## speccheck: what the flow used (committed Liberty, the routed block's SDC, derates and RC
## corners) against spec.yaml, plus damaged copies that must fail -> build/speccheck.json
speccheck: build pnr
	$(PY) -m ostrack.verify.speccheck

## reportcheck: every committed report that is cheap to make, made again and compared (ostrack/verify/reports.py)
reportcheck: build
	$(PY) -m ostrack.verify.reports regen

signoff-steps: drc lvs pex kitxor hdmix damage viewcheck libcheck reportcheck unit pnr speccheck

## unmet: every spec target not met and every part of the brief not built -> reports/unmet.md
unmet: $(VENV)/.ok
	$(PY) -m ostrack.unmet

## release VERSION=vMAJOR.MINOR: tags only while the unmet list is empty
release: $(VENV)/.ok
	@test -n "$(VERSION)" || { echo "release: give VERSION=vMAJOR.MINOR"; exit 2; }
	$(PY) -m ostrack.unmet --release $(VERSION)

test: build
	$(MAKE) -k -j$(JOBS) signoff-steps; rc=$$?; \
	$(PY) -m ostrack.verify.summary || rc=1; exit $$rc

report:
	$(PY) -m ostrack.verify.signoff report

clean:
	rm -rf build

# per-issue targets (level-shifter benches, P&R, characterisation) live in mk/
-include $(wildcard mk/*.mk)
