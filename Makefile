CELLS := osc_pg_1
OSCELL := target/release/oscell
PYTHON_EXE ?= /opt/eda/bin/python3
VENV := build/venv
export PDK_ROOT ?= /opt/pdk

SOURCES := $(wildcard oscell/src/*.rs) oscell/Cargo.toml Cargo.toml Cargo.lock
TECH := tech/sg13g2_template.toml tech/rule_terms.toml

# step with its wall time
define timed
	@start=$$(date +%s); $(2); status=$$?; echo "time $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all test views template faultcell cargo-test pytest proofs signoff fo4
.DELETE_ON_ERROR:
.SECONDARY:

all: $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/lef/%.lef)

$(OSCELL): $(SOURCES)
	$(call timed,cargo build,cargo build --release --locked)

.SECONDEXPANSION:
build/cells/%/solution.json: cells/$$*/$$*.cdl cells/$$*/solve.txt $(TECH) $(OSCELL)
	$(call timed,solve $*,$(OSCELL) solve $*)

build/gds/%.gds build/lef/%.lef: build/cells/%/solution.json
	$(call timed,write $*,$(OSCELL) write $*)

# copy the built LEF over the committed one
views: all
	cp $(CELLS:%=build/lef/%.lef) lef/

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

proofs: all
	$(call timed,proofs,for cell in $(CELLS); do $(OSCELL) proof $$cell || exit 1; done)

signoff: all
	$(call timed,signoff cells,signoff run signoff/osc_cells.toml)

# FO4 delays against a lumped load; build/bench keeps signoff's values.csv for the datasheets
fo4: all
	rm -f build/bench/fo4.csv build/bench/fo4_lumped.csv
	$(call timed,fo4,signoff sim signoff/osc_cells.toml fo4)
	$(call timed,fo4 lumped,signoff sim signoff/osc_cells.toml fo4_lumped)
	mkdir -p build/bench
	cp build/signoff/osc_cells.sim.fo4/spec/values.csv build/bench/fo4.csv
	cp build/signoff/osc_cells.sim.fo4_lumped/spec/values.csv build/bench/fo4_lumped.csv
	$(PYTHON_EXE) benches/fo4_compare.py build/bench/fo4.csv build/bench/fo4_lumped.csv

test: all
	@echo "== signoff/pending"; cat signoff/pending
	$(MAKE) --no-print-directory cargo-test
	$(MAKE) --no-print-directory pytest
	$(MAKE) --no-print-directory proofs
	$(MAKE) --no-print-directory signoff
	@echo "== signoff/pending"; cat signoff/pending
