PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIG := signoff/plaq.toml

# runs a recipe line and prints its wall time, so CI shows each step
timed = @start=$$(date +%s); $(2); status=$$?; echo "step $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: library check install layouts lef extract test signoff pending clean

library: extract

install: $(BIN)/plaq-build

$(BIN)/plaq-build: pyproject.toml
	$(call timed,install,$(PYTHON) -m venv $(VENV) && $(BIN)/pip install --quiet --no-cache-dir -e . && touch $@)

layouts: install
	$(call timed,layouts,$(BIN)/plaq-build --gds build/gds --lef build/lef)

# copies the rebuilt abstracts over the committed ones, after a generator change
lef: layouts
	cp build/lef/*.lef lef/

extract: layouts
	$(call timed,extract,signoff extract $(CONFIG))

check: test signoff pending

test: library
	$(call timed,pytest,$(BIN)/pytest -q tests)

signoff: library
	$(call timed,signoff,signoff run $(CONFIG))

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || true

clean:
	rm -rf build
