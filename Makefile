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

.PHONY: all install cells coupling primitives primitives-config ring-check latchup-check unit test draw pcell-xor \
	pcell-xor-check picture clean

all: install cells primitives

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "gdstk>=1.0" numpy klayout pytest scikit-rf \
		"tomli; python_version < '3.11'"

cells:
	$(PYTHON) blocks/pa_stage/power_cells.py --out build
	$(PYTHON) blocks/pa_stage/passive_cells.py --out build
	$(PYTHON) blocks/pa_stage/stage.py --out build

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

# The power cells, the whole stage and the sweep's cascode pairs tie their rings to VSS. A lone array of the sweep ties
# its ring to its bulk pin B, so its arrays are checked with --net B. The rppd dividers hold no NMOS
# and are left out, since the check fails a cell without an array.
ring-check: cells primitives
	for cell in $(CELLS) pa_stage; do $(PYTHON) -m duiprimkit.ring_check build/gds/$$cell.gds $$cell || exit 1; done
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

# Rule LU.b, all N+Activ within 20 um of a contacted tie, on every cell we draw: the power cells, the
# whole stage, the passive test cells of passive_cells.py and each cell of the sweep. The passive cells and the sweep's
# banks and dividers hold no NMOS, so they are checked with --passive. A tie counts only where its contacts' Metal1 is
# on VSS, or on B for a lone array of the sweep, which ties its ring to its bulk pin. Every cell is checked before the
# target fails, and a GDS of build/gds or build/primitives/gds that none of the lists names fails it,
# since it would go unjudged; make clean removes one left by an older build.
PASSIVE_CELLS = cmim_bank_small cmim_bank_large rppd_divider_taps

latchup-check: cells primitives
	@failed=""; checked=""; \
	powers=$$(ls build/gds/pa_cell_*.gds build/gds/pa_stage.gds 2>/dev/null); \
	[ -n "$$powers" ] || { echo "no power cell in build/gds to check" >&2; exit 1; }; \
	for gds in $$powers; do \
		$(PYTHON) -m duiprimkit.latchup_check $$gds || failed="$$failed $$gds"; checked="$$checked $$gds"; \
	done; \
	for cell in $(PASSIVE_CELLS); do \
		gds=build/gds/$$cell.gds; checked="$$checked $$gds"; \
		$(PYTHON) -m duiprimkit.latchup_check $$gds --passive || failed="$$failed $$gds"; \
	done; \
	for kind in sg13_lv_nmos sg13_hv_nmos cascode_pair cmim_bank rppd_divider; do \
		names=$$($(PYTHON) blocks/primitives/sizes.py --sizes $(PRIMITIVE_SIZES) --names $$kind) || exit 1; \
		[ -n "$$names" ] || { echo "no $$kind in $(PRIMITIVE_SIZES) to check" >&2; exit 1; }; \
		case $$kind in cmim_bank|rppd_divider) option=--passive;; sg13_lv_nmos|sg13_hv_nmos) option="--net B";; \
			*) option=;; esac; \
		for cell in $$names; do \
			gds=build/primitives/gds/$$cell.gds; checked="$$checked $$gds"; \
			$(PYTHON) -m duiprimkit.latchup_check $$gds $$option || failed="$$failed $$gds"; \
		done; \
	done; \
	for gds in build/gds/*.gds build/primitives/gds/*.gds; do \
		case "$$checked " in *" $$gds "*) ;; *) echo "$$gds: not named by any list of the target" >&2; \
			failed="$$failed $$gds";; esac; \
	done; \
	[ -z "$$failed" ] || { echo "latchup-check failed on:$$failed" >&2; exit 1; }

# Some tests simulate the sweep's benches on its extracted cells, so they need the build
unit: cells primitives
	$(PYTHON) -m pytest -q tests

test: unit ring-check latchup-check pcell-xor-check
	signoff run signoff/pa_stage.toml
	signoff run signoff/primitives.toml

draw:
	$(PYTHON) blocks/primitives/draw.py --seed $(SEED) --count $(COUNT) --out build/draw

# Our arrays against the kit's nmos and nmosHV PCells, which need the kit under PDK_ROOT

pcell-xor:
	$(PYTHON) -m duiprimkit.pcell_xor --sizes blocks/primitives/pcell_xor.toml --out build/pcell_xor --report doc/pcell_xor.md

pcell-xor-check:
	$(PYTHON) -m duiprimkit.pcell_xor --sizes blocks/primitives/pcell_xor.toml --out build/pcell_xor --check doc/pcell_xor.md

# A picture of the stage's layout for the design notes
picture: cells
	$(PYTHON) blocks/pa_stage/picture.py --gds build/gds/pa_stage.gds --cell pa_stage --out doc/pa_stage.png

clean:
	rm -rf build
