# Layouts, netlists, unit tests and sign-off of the duiprimkit power cells, passive test cells and primitive sweep

PYTHON ?= python3
CELLS = pa_cell_400 pa_cell_300 pa_cell_175
PRIMITIVE_SIZES = tests/cases/primitive_sizes.toml
SEED ?= 1
COUNT ?= 12

# The package is run from the tree, never installed, so that a fault copy of the project builds
# from its own sources.
export PYTHONPATH := $(CURDIR)

# One thread a run. numpy's thread pool alone costs about 0.9 s of CPU at each import.
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all install cells coupling primitives primitives-config ring-check unit test draw pcell-xor pcell-xor-check clean

all: install cells primitives

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "gdstk>=1.0" numpy klayout pytest scikit-rf \
		"tomli; python_version < '3.11'"

cells:
	$(PYTHON) blocks/pa_stage/power_cells.py --out build
	$(PYTHON) blocks/pa_stage/passive_cells.py --out build

# MID to OUT, MID to VSS and IN to OUT of each power cell from a capacitance-only extraction
coupling: cells
	$(PYTHON) blocks/pa_stage/coupling.py

primitives:
	$(PYTHON) blocks/primitives/sizes.py --sizes $(PRIMITIVE_SIZES) --out build/primitives
	$(PYTHON) blocks/primitives/benches.py --sizes $(PRIMITIVE_SIZES) --out build/primitives/benches \
		--check signoff/primitives.toml

# Rewrites the sweep's configuration after a change of its sizes or of the locked corners
primitives-config:
	$(PYTHON) blocks/primitives/benches.py --sizes $(PRIMITIVE_SIZES) --out build/primitives/benches \
		--config signoff/primitives.toml

# The power cells and the sweep's cascode pairs tie their rings to VSS. A lone array of the sweep ties
# its ring to its bulk pin B, so its arrays are checked with --net B. The rppd dividers hold no NMOS
# and are left out, since the check fails a cell without an array.
ring-check: cells primitives
	for cell in $(CELLS); do $(PYTHON) -m duiprimkit.ring_check build/gds/$$cell.gds || exit 1; done
	pairs=$$($(PYTHON) blocks/primitives/sizes.py --sizes $(PRIMITIVE_SIZES) --names cascode_pair) || exit 1; \
	[ -n "$$pairs" ] || { echo "no cascode pair in $(PRIMITIVE_SIZES) to check" >&2; exit 1; }; \
	for cell in $$pairs; do $(PYTHON) -m duiprimkit.ring_check build/primitives/gds/$$cell.gds || exit 1; done
	for kind in sg13_lv_nmos sg13_hv_nmos; do \
		arrays=$$($(PYTHON) blocks/primitives/sizes.py --sizes $(PRIMITIVE_SIZES) --names $$kind) || exit 1; \
		[ -n "$$arrays" ] || { echo "no $$kind array in $(PRIMITIVE_SIZES) to check" >&2; exit 1; }; \
		for cell in $$arrays; do \
			$(PYTHON) -m duiprimkit.ring_check build/primitives/gds/$$cell.gds --net B || exit 1; \
		done; \
	done

# Some tests simulate the sweep's benches on its extracted cells, so they need the build
unit: cells primitives
	$(PYTHON) -m pytest -q tests

test: unit ring-check pcell-xor-check
	signoff run signoff/pa_stage.toml
	signoff run signoff/primitives.toml

draw:
	$(PYTHON) blocks/primitives/draw.py --seed $(SEED) --count $(COUNT) --out build/draw

# Our arrays against the kit's nmos and nmosHV PCells, which need the kit under PDK_ROOT

pcell-xor:
	$(PYTHON) -m duiprimkit.pcell_xor --sizes blocks/primitives/pcell_xor.toml --out build/pcell_xor --report doc/pcell_xor.md

pcell-xor-check:
	$(PYTHON) -m duiprimkit.pcell_xor --sizes blocks/primitives/pcell_xor.toml --out build/pcell_xor --check doc/pcell_xor.md

clean:
	rm -rf build
