# duiprimkit

```
make         # installs the Python dependencies and builds every layout and netlist into build/
make test    # runs the unit tests, the ring check, the latch-up check, the XOR against the kit's PCells, signoff run signoff/pa_stage.toml and signoff run signoff/primitives.toml
```

duiprimkit is a Python library that draws compact primitives for the IHP SG13G2 kit with gdstk, each with its SPICE subcircuit. Its first block is the programmable power stage of a 2.4 GHz cascode PA. The code is changed only with the RF drive off. This release holds the NMOS array, cascode pair, guard ring, cap_cmim bank and rppd divider primitives, the stage's three power cells, a test cell for each passive primitive, and the whole stage, drawn by blocks/pa_stage/stage.py from those cells and primitives, with its hand-written schematic and its power, power_mc, stress, ladder and stability benches. signoff holds the stage's layout, extracted with rc, to the specification's rows. The temperature and process monitor is not drawn yet, and a room beside the power cells is kept for it.

## Using the library

Each primitive is a function of its sizes that returns the drawn gdstk cell, its ports and its SPICE subcircuit. The example below draws an sg13_lv_nmos array of eight fingers whose lines and straps carry 4 mA, and writes its layout and subcircuit. It is run by tests/test_readme.py. The cell carries no pin labels and no substrate tie. The level above labels each port of `ports` on its layer and ties the bulk, as the primitive sweep does.

```python
import gdstk

from duiprimkit.nmos_array import nmos_array

array = nmos_array("sg13_lv_nmos", w=40.0, l=0.13, ng=8, current_ma=4.0, name="lv_array")
library = gdstk.Library(unit=1e-6, precision=5e-9)
library.add(array.cell)
library.write_gds("lv_array.gds")
with open("lv_array.spice", "w") as netlist:
    netlist.write(array.subcircuit)
```

## Tools

The project needs `signoff`, the sign-off command of this machine, with the ihp-sg13g2 kit under `$PDK_ROOT`. It runs the kit's DRC, LVS and extraction, compares the specification with its locked copy and plants the faults listed in `signoff/pa_stage.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

Python 3.9 or newer with gdstk, numpy, klayout, pytest and scikit-rf is needed, and `make` installs them with pip. scikit-rf is used only by the unit tests, which read the stability bench's Touchstone files with it. The package is run from the tree with `PYTHONPATH` set by the Makefile, never installed. `.ci/run` runs `make` and `make test` and stops them with a failure when they pass the specification's 60 minutes.

## Layout

| Folder | Contents |
|---|---|
| duiprimkit/ | layer and rule values, the primitives, the ring check, the latch-up check and the XOR against the kit's PCells |
| blocks/pa_stage/ | layout scripts and hand-written schematics of the power cells, the passive test cells and the whole stage, the picture of the stage's layout, the coupling script of the power cells, the design of the bench networks and the sizing study's own runs |
| benches/ | the stage's ngspice benches and their post scripts |
| blocks/primitives/ | the sweep generator, which draws each size of tests/cases/primitive_sizes.toml with its schematic, the writer of the sweep's bench decks and sign-off configuration, the random draw, and the sizes of the XOR |
| signoff/ | the sign-off configurations of the stage and the primitive sweep, the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases/ and fault patches in tests/faults/ |
| doc/ | design notes, the review table of the plan and the XOR report |

## Other targets

| Target | What it does |
|---|---|
| `make cells` | draws the three power cells, the passive test cells and the whole stage into build/gds, and the power cells' subcircuits into build/spice |
| `make coupling` | prints each power cell's capacitance from MID to OUT, MID to VSS and IN to OUT from a capacitance-only extraction |
| `make primitives` | draws every size of the primitive sweep into build/primitives/gds, its schematic into build/primitives/spice and its bench decks into build/primitives/benches, and fails if signoff/primitives.toml is not the one that the sizes give |
| `make primitives-config` | rewrites signoff/primitives.toml from the sizes and the locked corners |
| `make ring-check` | requires a closed p+ ring around every NMOS array of each power cell, of the whole stage and of each cascode pair of the sweep, tied to VSS through any metal up to TopMetal2, and of each lone array of the sweep, tied to its bulk pin B |
| `make latchup-check` | requires every portion of N+Activ in PWell of each power cell, of the whole stage, of each passive test cell and of each cell of the sweep to lie within 20 um (rule LU.b) of a pSD-PWell tie that holds a contact on VSS, or on B for the sweep's lone arrays, checks the passive cells and the sweep's banks and dividers with `--passive`, and fails on a GDS in build/gds or build/primitives/gds that it does not check |
| `make unit` | runs the unit tests alone |
| `make pcell-xor` | draws each size of blocks/primitives/pcell_xor.toml with nmos_array and with the kit's PCell, XORs them and writes doc/pcell_xor.md |
| `make pcell-xor-check` | recomputes that report and fails if a channel differs or a table has changed |
| `make picture` | draws doc/pa_stage.png, a picture of the stage's layout in the kit's layer colours, from build/gds/pa_stage.gds with blocks/pa_stage/picture.py, and writes the command line and the cell into its tEXt chunks |
| `make draw SEED=N COUNT=M` | draws M cells of random legal sizes from seed N into build/draw and prints each size with its DRC and LVS verdict, as a score that gates nothing |

## Stage studies

These run outside `make test` and write into build/.

| Command | What it does |
|---|---|
| `python3 blocks/pa_stage/networks.py` | designs the benches' matching networks for code 111 at tt from AC runs of the hybrid, or with `--cells stage` of the extracted stage and with `--cells schematic` of the stage's schematic, and prints their values |
| `python3 blocks/pa_stage/study.py cascode` | prints the cascode bias over the supply at five corners |
| `python3 blocks/pa_stage/study.py settling` | runs the stress and ladder benches at their cycle count and at ten times as many |
| `python3 blocks/pa_stage/study.py hold` | runs the power bench with its holds and with three times those holds at tt, slow, fast and ff, 1.62 V, 125 C or at `--points`, prints each code's change of P1dB, and fails where one moves by more than 0.2 dB |
| `python3 blocks/pa_stage/study.py sweep` | runs the power bench with the sweep it ran up to 5c9b20a and with its own at the slow and fast corners or at `--points`, and prints both sets of figures and their differences |
| `python3 blocks/pa_stage/study.py stress` | runs the stress bench with 12 cycles read over a window of 4 cycles and with its own at ss, 1.98 V, 125 C and ff, 1.98 V, -40 C or at `--points`, and prints both sets of peaks and their differences, with `--ladder-cycles N` also the ladder at its cycles and at N |
| `python3 blocks/pa_stage/study.py network` | prints the stage's input impedance and bare gain at 2.4 GHz and its mu figures, with and without its stability network |
| `python3 blocks/pa_stage/study.py crossings` | runs the power, stress, ladder and stability benches at the crossings of the operating ranges |
| `python3 blocks/pa_stage/study.py bench --bench NAME` | runs a bench of signoff/pa_stage.toml with its post script at the CI corners, at the six stress points for stress, at the mismatch samples for power_mc, or at `--points`, with `--set NAME=VALUE` for a parameter of its deck, and for stability also prints the least of each column that the deck wrote |
| `python3 blocks/pa_stage/study.py cost` | writes the stage with every MOS instance split one device a finger, prints its device count and times the ladder deck on it at tt or at `--points`, one run alone, with `--stage PATH` for another stage netlist and `--spice-options TEXT` in place of the configuration's ngspice options |
| `python3 blocks/pa_stage/coupling.py --variants` | compares the drawings of the HV array of pa_cell_400 on coupling, area and cuts |

Each needs `PYTHONPATH` set to the project's root, and study.py takes `--jobs N` for the ngspice runs it makes side by side. With `--cells extracted`, study.py runs on the hybrid, the stage's schematic with the three power cells as `signoff extract signoff/pa_stage.toml` writes them into build/extracted, in place of their hand-written subcircuits, and networks.py always does unless given `--cells schematic`. With `--cells stage` they run on the whole stage as `signoff extract` writes it. Each such run extracts again into that folder, so two of them must not run at once in one tree. One unit test runs the stability bench on the hybrid.
