PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIG := signoff/plaq.toml

# runs a recipe line and prints its wall time, so CI shows each step
timed = @start=$$(date +%s); $(2); status=$$?; echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: library check install layouts lef extract block characterise models commit-models test qa proofs signoff pending clean
SOURCES := $(shell git ls-files plaq rules pyproject.toml 2>/dev/null)

library: build/.extracted build/.block build/.models

install: $(BIN)/plaq-build

$(BIN)/plaq-build: pyproject.toml
	$(call timed,install,$(PYTHON) -m venv $(VENV) && $(BIN)/pip install --quiet --no-cache-dir -e . && touch $@)

layouts: build/.layouts

build/.layouts: $(BIN)/plaq-build $(SOURCES)
	$(call timed,layouts,$(BIN)/plaq-build --gds build/gds --lef build/lef && touch $@)

# copies the rebuilt abstracts over the committed ones, after a generator change
lef: build/.layouts
	cp build/lef/*.lef lef/

extract: build/.extracted

build/.extracted: build/.layouts $(wildcard cells/*/*.cdl) $(CONFIG)
	$(call timed,extract,signoff extract $(CONFIG) && touch $@)

block: build/.block

build/.block: build/.layouts $(wildcard block/*)
	$(call timed,block,mkdir -p build/block && $(BIN)/python block/values.py build/block/values.tcl \
		&& { openroad -exit -no_init -no_splash -log build/block/flow.log block/flow.tcl >/dev/null \
		|| { tail -n 20 build/block/flow.log; false; }; } \
		&& $(BIN)/python block/access.py build/block/plaq_block.def \
		&& $(BIN)/python block/merge.py && touch $@)

characterise: build/.charz

build/.charz: build/.extracted $(SOURCES)
	$(call timed,characterise,$(BIN)/python -m plaq.charz --out build/charz && touch $@)

models: build/.models

# Liberty and Verilog written from the characterisation, and the slices' vectors for signoff
build/.models: build/.charz $(SOURCES)
	$(call timed,models,$(BIN)/python -m plaq.views.liberty --charz build/charz --lef lef --out build/lib \
		&& $(BIN)/python -m plaq.views.verilog --lib build/lib/plaq_tt.lib --out build/verilog \
		&& $(BIN)/python -m plaq.views.vectors --out build/vectors/vectors.toml && touch $@)

# copies the rebuilt models over the committed ones, after a change to a cell or the characteriser
commit-models: build/.models
	cp build/lib/*.lib lib/
	for model in build/verilog/*.v; do cp $$model cells/$$(basename $$model .v)/; done
	cp build/vectors/vectors.toml signoff/

check: test qa proofs signoff pending

test: library
	$(call timed,pytest,$(BIN)/pytest -q tests)

# the kit's own checks on the library, then the kit's DRC on the arrays that plaq-abutment and plaq-wells wrote
qa: library
	$(call timed,qa,$(BIN)/plaq-grid build/gds/*.gds && $(BIN)/plaq-pins && $(BIN)/plaq-abutment && $(BIN)/plaq-wells \
		&& $(BIN)/plaq-balance \
		&& signoff run signoff/arrays.toml --only drc && signoff run signoff/wells.toml --only drc)

# what stands in for signoff arcs on the slices: fresh ngspice runs of the tables, the four-phase chain
# against the Verilog models, and the phases in OpenSTA; each writes its report under build/reports
proofs: library
	$(call timed,proofs,mkdir -p build/reports \
		&& $(BIN)/python -m plaq.standin --report build/reports/standin.md \
		&& $(BIN)/python -m plaq.chain --corner tt ss --report build/reports/four_phase_chain.md \
		&& $(BIN)/python -m plaq.sta --report build/reports/phase_timing.md)

signoff: library
	$(call timed,signoff,signoff run $(CONFIG))

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

clean:
	rm -rf build
