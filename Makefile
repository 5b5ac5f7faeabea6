# Layouts, netlists, unit tests and sign-off of the duiprimkit power cells

PYTHON ?= python3
CELLS = pa_cell_400 pa_cell_300 pa_cell_175

# The package is run from the tree, never installed, so that a fault copy of the project builds
# from its own sources.
export PYTHONPATH := $(CURDIR)

.PHONY: all install cells ring-check unit test clean

all: install cells

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "gdstk>=1.0" numpy klayout pytest

cells:
	$(PYTHON) blocks/pa_stage/power_cells.py --out build

ring-check: cells
	for cell in $(CELLS); do $(PYTHON) -m duiprimkit.ring_check build/gds/$$cell.gds || exit 1; done

unit:
	$(PYTHON) -m pytest -q tests

test: unit ring-check
	signoff run signoff/pa_stage.toml

clean:
	rm -rf build
