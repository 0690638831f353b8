# ketline
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
CORNERS_ALL := tt_n40,tt_027,tt_125,ss_n40,ss_027,ss_125,ff_n40,ff_027,ff_125,ss_150

.PHONY: setup run check test pad full clean

setup: $(STAMP)

$(STAMP): pyproject.toml constraints.txt
	@$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else "ketline needs Python 3.11, found " + sys.version.split()[0])'
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -c constraints.txt -e ".[test]"
	touch $@

# Main job: the embedded sample of cells and corners, the device fit at every corner and the pad's
# strongest mode with its tau at tt_027 and ss_125, then signoff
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
	$(BIN)/python -m pytest -q -m "not built"
	$(BIN)/ketline characterise
	$(BIN)/ketline fit
	$(BIN)/ketline pad --tau
	$(BIN)/python -m pytest -q -m built
	$(BIN)/ketline pending

test: setup
	$(BIN)/python -m pytest -q -m "not built"

pad: setup
	$(BIN)/ketline pad --tau

full: setup
	$(BIN)/ketline characterise --corners $(CORNERS_ALL)
	$(BIN)/ketline fit
	signoff run signoff/full/driver.toml

clean:
	rm -rf build
