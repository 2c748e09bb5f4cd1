# Liberty for every cell and corner (ostrack/libchar.py, docs/libchar.md). Included from the
# top Makefile. `make char` re-extracts PEX and re-characterises whatever changed (a cell whose
# PEX netlist, CellSpec, corner, ostrack/char.py or the spec.yaml parts its corner reads changed);
# unchanged files are left alone. Corners, grids, limits and bounds come from spec.yaml.
# CHAR_FORCE=1 ignores the caches. `make libcheck` is the cheap sign-off step (no full
# re-characterisation): input hashes, output digests, OpenSTA, yosys, function equivalence, every
# cell of every file against the independent bench (ostrack/verify/libindep.py), damaged-copy
# controls. `python -m ostrack.libchar stamp` adds output digests to files made before they
# existed (fresh cells only).
CHAR_JOBS ?= $(shell nproc)
LIBCHECK_JOBS ?= $(JOBS)
CHAR_ARGS = $(if $(filter 1,$(CHAR_FORCE)),--force,)

# (char-% and libcheck-% are pattern rules: make never applies a pattern rule to a .PHONY target)
.PHONY: char bench-char compare-kit libcheck

## char: libs/ostrack_<t>/lib/ostrack_<t>__<corner>.lib for every template and corner
char: build
	$(PY) -m ostrack.libchar char $(TEMPLATES:%=-t %) -j $(CHAR_JOBS) $(CHAR_ARGS)

char-%: build/ostrack_%/.built
	$(PY) -m ostrack.libchar char -t $* -j $(CHAR_JOBS) $(CHAR_ARGS)

## bench-char: everything from scratch into build/bench-char, seconds per cell and corner -> reports/bench-char.md
bench-char: build
	$(PY) -m ostrack.libchar bench $(TEMPLATES:%=-t %) -j $(CHAR_JOBS)

## compare-kit: our cells (every template) vs sky130_fd_sc_hd at 0.40 V -> reports/compare-kit.md and .csv
## (KIT_CELLS=inv_1,nand2_1: a subset, report in build/kitcmp/compare-kit.md and .csv)
compare-kit: build
	$(PY) -m ostrack.libchar kit $(TEMPLATES:%=-t %) -j $(CHAR_JOBS) $(if $(KIT_CELLS),--cells $(KIT_CELLS),)

## libcheck: sign-off columns liberty and resim (build/<lib>/signoff/col_liberty.json, col_resim.json)
libcheck: $(TEMPLATES:%=libcheck-%)
libcheck-%: build/ostrack_%/.built
	$(PY) -m ostrack.libchar check -t $* -j $(LIBCHECK_JOBS)
