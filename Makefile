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
# CI fits the driver devices at tt_027 and ss_125 (the default of `ketline fit`); `make full` fits every corner
FULL_FIT_CORNERS := tt_n40,tt_027,tt_125,ss_n40,ss_027,ss_125,ff_n40,ff_027,ff_125,ss_150

.PHONY: setup run check test pad full clean

setup: $(STAMP)

$(STAMP): pyproject.toml constraints.txt
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else "ketline needs Python 3.11, found " + sys.version.split()[0])'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -c constraints.txt -e ".[test]"
	touch $@

# Main job: the hd cells and the pad in both drive modes with its tau at tt_027, the device fit at tt_027
# and ss_125, then signoff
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
	time $(BIN)/ketline pad
# Measure tau beside the built tests, which read nothing of it and leave it all but one core
	mkdir -p build
	{ time $(BIN)/ketline pad --tau; } > build/pad-tau.txt 2>&1 & tau=$$!; \
	time $(BIN)/python -m pytest -q -m built; built=$$?; \
	wait $$tau; tau_status=$$?; cat build/pad-tau.txt; \
	[ $$built -eq 0 ] && [ $$tau_status -eq 0 ]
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
	time $(BIN)/ketline fit --corners $(FULL_FIT_CORNERS) && \
	time $(BIN)/ketline pad --tau --corners $(FULL_PAD_CORNERS) --reduction-loads 3 && \
	time $(BIN)/python -m pytest -q -m built --built-corners $(FULL_CELL_CORNERS),$(FULL_PAD_CORNERS) --fit-corners $(FULL_FIT_CORNERS) && \
	time signoff run signoff/full/cells.toml && \
	time signoff run signoff/full/driver.toml; \
	status=$$?; wait $$pad; pad_status=$$?; cat build/signoff-pad-full.txt; \
	[ $$status -eq 0 ] && [ $$pad_status -eq 0 ]
	$(BIN)/ketline pending

clean:
	rm -rf build
