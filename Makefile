# ketline
SHELL := /bin/bash
# Print each timed command's wall time and CPU, its workers' included
export TIMEFORMAT := make: %R s wall, %U s user and %S s system CPU
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
# CI's corner is tt_027 (the defaults of `ketline characterise` and `ketline pad`); `make full` adds
# these, each judged by its configuration under signoff/full/
FULL_CELL_CORNERS := ss_n40,ff_n40,ss_125
FULL_PAD_CORNERS := ss_125

.PHONY: setup run check test pad full clean

setup: $(STAMP)

$(STAMP): pyproject.toml constraints.txt
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else "ketline needs Python 3.11, found " + sys.version.split()[0])'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -c constraints.txt -e ".[test]"
	touch $@

# Main job: the hd cells and the pad's strongest mode with its tau at tt_027, the device fit at every
# corner, then signoff
run: setup
	$(BIN)/ketline characterise
	$(BIN)/ketline fit
	$(BIN)/ketline pad --tau
	signoff run signoff/cells.toml
	signoff run signoff/driver.toml
	signoff run signoff/pad.toml

# Tests: unit tests, a fresh characterisation of the sample, the fit and the pad (whose median against
# the kit's table must hold), the tests of what they wrote, and the pending list
check: setup
	time $(BIN)/python -m pytest -q -m "not built"
	time $(BIN)/ketline characterise
	time $(BIN)/ketline fit
	time $(BIN)/ketline pad --tau
	time $(BIN)/python -m pytest -q -m built
	$(BIN)/ketline pending

test: setup
	$(BIN)/python -m pytest -q -m "not built"

pad: setup
	$(BIN)/ketline pad --tau

# The corners that CI leaves out, with the tests of what they wrote and their signoff; the pad's
# signoff starts once its library exists and runs beside the rest
full: setup
	time $(BIN)/ketline pad --corners $(FULL_PAD_CORNERS) --reduction-loads 3
	mkdir -p build
	{ time signoff run signoff/full/pad.toml; } > build/signoff-pad-full.txt 2>&1 & pad=$$!; \
	time $(BIN)/ketline characterise --corners $(FULL_CELL_CORNERS) && \
	time $(BIN)/ketline fit && \
	time $(BIN)/ketline pad --tau --corners $(FULL_PAD_CORNERS) --reduction-loads 3 && \
	time $(BIN)/python -m pytest -q -m built --built-corners $(FULL_CELL_CORNERS),$(FULL_PAD_CORNERS) && \
	time signoff run signoff/full/cells.toml && \
	time signoff run signoff/full/driver.toml; \
	status=$$?; wait $$pad; pad_status=$$?; cat build/signoff-pad-full.txt; \
	[ $$status -eq 0 ] && [ $$pad_status -eq 0 ]
	$(BIN)/ketline pending

clean:
	rm -rf build
