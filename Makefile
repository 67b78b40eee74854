CELLS := osc_pg_1
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
OSCELL := target/release/oscell
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
CONFIG := signoff/osc_cells.toml
export PDK_ROOT ?= /opt/pdk

SOURCES := $(wildcard oscell/src/*.rs) oscell/Cargo.toml Cargo.toml Cargo.lock
TECH := tech/sg13g2_template.toml tech/rule_terms.toml
LIBS := $(CORNERS:%=build/lib/osc_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v) $(CELLS:%=build/doc/datasheets/%.md)

# step with its wall time
define timed
	@start=$$(date +%s); $(2); status=$$?; echo "time $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all layouts test views template faultcell cargo-test pytest proofs fo4 signoff resolve compare backends
.DELETE_ON_ERROR:
.SECONDARY:

all: layouts $(LIBS) $(MODELS)

layouts: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

$(OSCELL): $(SOURCES)
	$(call timed,cargo build,cargo build --release --locked)

# LAYOUT: builds replay cells/NAME/solve.txt; `make resolve CELL=NAME` searches and rewrites it
JOBS ?= 1
BACKEND ?= ilp
COMPARE := osc_pg_1 inv inv2 aoi221 maj3i muxcore fan18 mfa28 dffr30 sdffr40
COMPARE_CORES ?= 0,1
COMPARE_REUSE ?=
BACKENDS_CORES ?= 0,1
BACKENDS_CELL_LIMITS := --cell-limit muxcore=62700,420000000

# also searches the patched copy of each netlist fault of the cell and writes its patch again
resolve: $(OSCELL)
	@test -n "$(CELL)" || { echo "usage: make resolve CELL=NAME [JOBS=N] [BACKEND=ilp|smt]"; exit 2; }
	$(call timed,resolve $(CELL),$(OSCELL) resolve $(CELL) --backend $(BACKEND) --jobs $(JOBS))

# CI: the test netlists of up to 10 devices from scratch, once with each back end first; both
# searches get 200,000 CP-SAT units (1,340,000,000 z3 counts at the search's rate), so the first
# visit of aoi221's 8 sites, an eighth of that, reaches its third Metal1 placement, the one that
# routes; muxcore gets 62,700 units (420,000,000 z3 counts), where both searches route its 9
# sites and leave 8 undecided, because a search that takes 8 with Metal2 needs about 15 minutes
# of one core; a width left undecided is listed
backends: $(OSCELL) $(VENV)/bin/pytest
	$(call timed,backends,$(PYTHON_EXE) scripts/compare_backends.py --oscell $(OSCELL) --project . --out build/backends_small.rst --cores $(BACKENDS_CORES) --limit-ilp 200000 --limit-smt 1340000000 $(BACKENDS_CELL_LIMITS) muxcore inv inv2 aoi221)

# every back end on every cell from scratch, one core a search; COMPARE_REUSE names cells whose
# searches an earlier run left in build/compare
compare: $(OSCELL)
	$(call timed,compare,$(PYTHON_EXE) scripts/compare_backends.py --oscell $(OSCELL) --project . --out doc/studies/backends.rst --cores $(COMPARE_CORES) $(if $(COMPARE_REUSE),--reuse $(COMPARE_REUSE)) $(COMPARE))

.SECONDEXPANSION:
build/cells/%/solution.json: cells/$$*/$$*.cdl cells/$$*/solve.txt $(TECH) $(OSCELL)
	$(call timed,solve $*,$(OSCELL) solve $*)

build/gds/%.gds build/lef/%.lef: build/cells/%/solution.json
	$(call timed,write $*,$(OSCELL) write $*)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	$(call timed,extract $*,signoff extract $(CONFIG) $*)

# CHARACTERISATION, one ngspice process a cell and corner; the stem is CORNER/CELL
build/char/%.lib: build/extracted/$$(*F).spice build/lef/$$(*F).lef cells/$$(*F)/cell.toml signoff/osc_cells.limits.toml $(OSCELL)
	$(call timed,char $(*F) $(*D),$(OSCELL) char $(*F) --corner $(*D))

build/lib/osc_%.lib: $$(foreach cell,$(CELLS),build/char/$$*/$$(cell).lib)
	$(OSCELL) lib $* $(CELLS)

# FO4 BENCH: our cells in fo4, the kit cells in fo4_kit, so that two jobs share the rows; the
# lumped-load check runs at the one corner that its rows name
build/bench/%.values.csv: benches/%.sp $(CELLS:%=build/gds/%.gds) $(CONFIG)
	@mkdir -p build/bench
	$(call timed,$* bench,signoff sim $(CONFIG) $* > build/bench_$*.out)
	cp build/signoff/osc_cells.sim.$*/spec/values.csv $@

build/bench/fo4.csv: build/bench/fo4.values.csv build/bench/fo4_kit.values.csv
	{ cat build/bench/fo4.values.csv; tail -n +2 build/bench/fo4_kit.values.csv; } > $@

fo4: build/bench/fo4.csv build/bench/fo4_lumped.values.csv $(VENV)/bin/pytest
	$(call timed,fo4 compare,$(VENV)/bin/python benches/fo4_compare.py build/bench/fo4.csv build/bench/fo4_lumped.values.csv)

# VERILOG AND DATASHEETS
build/verilog/%.v build/doc/datasheets/%.md: $(LIBS) build/bench/fo4.csv cells/$$*/cell.toml build/lef/%.lef
	$(OSCELL) views $*

# copy the built views over the committed ones
views: all
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(LIBS) $(LIBS:.lib=.states) lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/
	cp $(CELLS:%=build/doc/datasheets/%.md) doc/datasheets/

template:
	$(PYTHON_EXE) scripts/measure_template.py -o tech/sg13g2_template.toml

# a planted fault's build: the patched oscell solves and writes one cell
faultcell:
	cargo build --release --locked
	$(OSCELL) solve $(CELL)
	$(OSCELL) write $(CELL)

$(VENV)/bin/pytest:
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest==8.3.4

cargo-test:
	$(call timed,cargo test,cargo test --release --locked)

pytest: $(VENV)/bin/pytest
	$(call timed,pytest,$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests/python)

proofs: layouts
	$(call timed,proofs,for cell in $(CELLS); do $(OSCELL) proof $$cell || exit 1; done)

signoff: all
	$(call timed,signoff cells,signoff run $(CONFIG))

# the lumped-load run goes with the build steps, two jobs at a time
test: all build/bench/fo4_lumped.values.csv
	@echo "== signoff/pending"; cat signoff/pending
	@for cell in $(CELLS); do for corner in $(CORNERS); do echo "counts $$cell $$corner: $$(tr '\n' ' ' < build/char/$$corner/$$cell.counts)"; done; done
	$(MAKE) --no-print-directory cargo-test
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory proofs
	$(MAKE) --no-print-directory backends
	$(MAKE) --no-print-directory fo4
	$(MAKE) --no-print-directory signoff
	@echo "== signoff/pending"; cat signoff/pending
