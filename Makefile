PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIG := signoff/plaq.toml
STAGE := build/stage

# runs a recipe line and prints its wall time, so CI shows each step
timed = @start=$$(date +%s); $(2); status=$$?; echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: library check install layouts lef extract block characterise models datasheets commit-models test qa proofs signoff pending clean

# every cell has a folder under cells/, and a modelled cell keeps its Verilog model there. The ROM slice
# is tiled from the cells by plaq.rom into build/rom, apart from the library's GDS
ROM := plaq_rom16
CELLS := $(filter-out $(ROM),$(notdir $(wildcard cells/*)))
MODELLED := $(filter-out $(ROM),$(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.v))))
CORNERS := tt ss ff
KIT := $(PDK_ROOT)/sky130A/libs.tech

# each stage writes into $(STAGE) and copies over only the files whose content changed, so that
# the next stage runs only on a real change. The files have empty recipes, so make reads their
# times again once their stage has run
GDS := $(CELLS:%=build/gds/%.gds) build/rom/$(ROM).gds
ABSTRACTS := $(CELLS:%=build/lef/%.lef) build/lef/$(ROM).lef build/lef/plaq_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice) build/extracted/$(ROM).spice
DESCRIBED := $(CELLS:%=build/described/%.txt) build/described/modelled.txt build/described/spiceinit.txt
CHARZ := $(CORNERS:%=build/charz/%.json)

RULES := plaq/rules.py rules/plaq_slice.toml $(wildcard $(KIT)/klayout/drc/sky130A_mr.drc $(KIT)/magic/sky130A.tech)
GENERATORS := plaq/build.py plaq/layout.py plaq/tech.py plaq/lef.py plaq/tiler.py plaq/rom.py $(wildcard plaq/cells/*.py) $(RULES)

library: build/.extracted build/.block build/.models build/.datasheets

install: $(BIN)/plaq-build

$(BIN)/plaq-build: pyproject.toml
	$(call timed,install,$(PYTHON) -m venv $(VENV) && $(BIN)/pip install --quiet --no-cache-dir -e . && touch $@)

# layouts

layouts: build/.layouts

build/.layouts: $(BIN)/plaq-build $(GENERATORS)
	$(call timed,layouts,rm -rf $(STAGE)/gds $(STAGE)/lef $(STAGE)/rom \
		&& $(BIN)/plaq-build --gds $(STAGE)/gds --lef $(STAGE)/lef \
		&& $(BIN)/python -m plaq.rom --cells $(STAGE)/gds --gds $(STAGE)/rom/$(ROM).gds --lef $(STAGE)/lef/$(ROM).lef \
			--cdl $(STAGE)/rom/$(ROM).cdl \
		&& $(BIN)/python -m plaq.update copy $(STAGE)/gds build/gds \
		&& $(BIN)/python -m plaq.update copy $(STAGE)/rom build/rom \
		&& $(BIN)/python -m plaq.update copy $(STAGE)/lef build/lef && touch $@)

$(GDS) $(ABSTRACTS): build/.layouts ;

# copies the rebuilt abstracts over the committed ones, after a generator change
lef: build/.layouts
	$(BIN)/python -m plaq.update copy build/lef lef

# extraction

extract: build/.extracted

build/.extracted: $(GDS) $(wildcard cells/*/*.cdl) $(CONFIG)
	$(call timed,extract,rm -rf $(STAGE)/extracted && signoff extract $(CONFIG) --to $(STAGE)/extracted \
		&& $(BIN)/python -m plaq.update copy $(STAGE)/extracted build/extracted && touch $@)

$(EXTRACTED): build/.extracted ;

# what the characteriser and the views take from the generators: descriptions and SPICE init
build/.described: $(GENERATORS) plaq/benches.py | $(BIN)/plaq-build
	$(call timed,descriptions,$(BIN)/python -m plaq.update describe build/described && touch $@)

$(DESCRIBED): build/.described ;

block: build/.block

build/.block: $(GDS) $(ABSTRACTS) $(wildcard block/*) $(RULES) $(BIN)/plaq-build
	$(call timed,block,mkdir -p build/block && $(BIN)/python block/values.py build/block/values.tcl \
		&& { openroad -exit -no_init -no_splash -log build/block/flow.log block/flow.tcl >/dev/null \
		|| { tail -n 20 build/block/flow.log; false; }; } \
		&& $(BIN)/python block/access.py build/block/plaq_block.def \
		&& $(BIN)/python block/merge.py && touch $@)

# characterisation

# the buffer's residual drives every other slice, so the buffer counts as shared
CHARZ_SHARED := $(wildcard plaq/charz/*.py) plaq/cells/description.py build/described/modelled.txt \
	build/described/spiceinit.txt $(wildcard $(KIT)/combined/sky130.lib.spice) \
	build/extracted/plaq_buf_x1.spice build/described/plaq_buf_x1.txt cells/plaq_buf_x1/plaq_buf_x1.cdl
CHARZ_OWN := $(foreach cell,$(filter-out plaq_buf_x1,$(MODELLED)), \
	build/extracted/$(cell).spice build/described/$(cell).txt cells/$(cell)/$(cell).cdl)

# the cells whose own inputs changed, or none when a shared input changed or a corner is missing
STALE = $(if $(filter-out $(CHARZ_OWN),$?)$(filter-out $(wildcard $(CHARZ)),$(CHARZ)),,$(sort $(basename $(notdir $?))))

# a partial run is merged into the corners. If its shared figures (the residual) differ from those
# of the corners, the other cells were characterised against old ones, so a whole run follows
CHARACTERISE = $(if $(STALE),rm -rf $(STAGE)/charz \
		&& $(BIN)/python -m plaq.charz --out $(STAGE)/charz --cells $(STALE) \
		&& { $(BIN)/python -m plaq.update merge $(STAGE)/charz build/charz $(CORNERS) \
		|| $(BIN)/python -m plaq.charz --out build/charz; }, \
	$(BIN)/python -m plaq.charz --out build/charz)

characterise: build/.charz

build/.charz: $(CHARZ_SHARED) $(CHARZ_OWN)
	$(call timed,characterise,$(CHARACTERISE) && touch $@)

$(CHARZ): build/.charz ;

# views

VIEWS := plaq/views/liberty.py plaq/views/verilog.py plaq/views/vectors.py plaq/views/rom.py plaq/rom.py $(wildcard plaq/liberty.py) \
	plaq/cells/description.py build/described/modelled.txt $(MODELLED:%=build/described/%.txt)

models: build/.models

# Liberty and Verilog written from the characterisation, and the slices' vectors for signoff
build/.models: $(CHARZ) $(VIEWS) $(wildcard lef/*.lef) $(BIN)/plaq-build
	$(call timed,models,$(BIN)/python -m plaq.views.liberty --charz build/charz --lef lef --out build/lib \
		&& $(BIN)/python -m plaq.views.verilog --lib build/lib/plaq_tt.lib --out build/verilog \
		&& $(BIN)/python -m plaq.views.vectors --out build/vectors/vectors.toml && touch $@)

# datasheets, from the committed Liberty files, abstracts and reports, the measured setup of the
# characterisation and the layouts
DATASHEET_SOURCES := plaq/views/datasheet.py plaq/views/verilog.py plaq/liberty.py plaq/phase.py plaq/report.py \
	$(GENERATORS) $(wildcard lib/*.lib lef/*.lef) reports/spec_values.csv reports/phase_energy.md \
	reports/balance.md signoff/plaq.limits.toml

datasheets: build/.datasheets

build/.datasheets: $(GDS) $(CHARZ) $(DATASHEET_SOURCES) $(BIN)/plaq-build
	$(call timed,datasheets,$(BIN)/python -m plaq.views.datasheet --out build/datasheets && touch $@)

# copies the rebuilt models over the committed ones, after a change to a cell or the characteriser.
# The datasheets read the committed Liberty files, so they are written again after the copy
commit-models: build/.models
	$(BIN)/python -m plaq.update copy build/lib lib
	for model in build/verilog/*.v; do $(BIN)/python -m plaq.update copy $$model cells/$$(basename $$model .v) || exit; done
	$(BIN)/python -m plaq.update copy build/vectors/vectors.toml signoff
	$(MAKE) --no-print-directory build/.datasheets
	for page in build/datasheets/*.md build/datasheets/*.svg; do name=$$(basename $$page); \
		$(BIN)/python -m plaq.update copy $$page cells/$${name%.*} || exit; done

check: test qa proofs signoff pending

test: library
	$(call timed,pytest,$(BIN)/pytest -q tests)

# the kit's own checks on the library, then the kit's DRC on the arrays that plaq-abutment and plaq-wells wrote
qa: library
	$(call timed,qa,$(BIN)/plaq-grid build/gds/*.gds && $(BIN)/plaq-pins && $(BIN)/plaq-abutment && $(BIN)/plaq-wells \
		&& $(BIN)/plaq-balance \
		&& signoff run signoff/arrays.toml --only drc && signoff run signoff/wells.toml --only drc)

# what stands in for signoff arcs on the slices: fresh ngspice runs of the tables, the enable tables at
# their corners on every side state, the four-phase chain against the Verilog models, and the phases in
# OpenSTA; each writes its report under build/reports
proofs: library
	$(call timed,proofs,mkdir -p build/reports \
		&& $(BIN)/python -m plaq.standin --report build/reports/standin.md \
		&& $(BIN)/python -m plaq.charz.recheck --report build/reports/enable_recheck.md \
		&& $(BIN)/python -m plaq.chain --corner tt ss --report build/reports/four_phase_chain.md \
		&& $(BIN)/python -m plaq.sta --report build/reports/phase_timing.md)

signoff: library
	$(call timed,signoff,signoff run $(CONFIG))

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

clean:
	rm -rf build
