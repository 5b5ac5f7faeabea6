# duiprimkit

```
make         # installs the Python dependencies and builds every layout and netlist into build/
make test    # runs the unit tests, the ring check, signoff run signoff/pa_stage.toml and signoff run signoff/primitives.toml
```

duiprimkit is a Python library that draws compact primitives for the IHP SG13G2 kit with gdstk, each with its SPICE subcircuit. Its first block is the programmable power stage of a 2.4 GHz cascode PA. This release holds the NMOS array, cascode pair and guard ring primitives and the stage's three power cells.

## Tools

The project needs `signoff`, the sign-off command of this machine, with the ihp-sg13g2 kit under `$PDK_ROOT`. It runs the kit's DRC, LVS and extraction, compares the specification with its locked copy and plants the faults listed in `signoff/pa_stage.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

Python 3.9 or newer with gdstk, numpy, klayout and pytest is needed, and `make` installs them with pip. The package is run from the tree with `PYTHONPATH` set by the Makefile, never installed.

## Layout

| Folder | Contents |
|---|---|
| duiprimkit/ | layer and rule values, the primitives, and the ring check |
| blocks/pa_stage/ | layout script and hand-written schematics of the power cells |
| blocks/primitives/ | the sweep generator, which draws each size of tests/cases/primitive_sizes.toml with its schematic, and the random draw |
| signoff/ | the sign-off configurations of the stage and the primitive sweep, the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases/ and fault patches in tests/faults/ |
| doc/ | design notes and the review table of the plan |

## Other targets

| Target | What it does |
|---|---|
| `make cells` | draws the three power cells into build/gds and their subcircuits into build/spice |
| `make primitives` | draws every size of the primitive sweep into build/primitives/gds and its schematic into build/primitives/spice |
| `make ring-check` | requires a closed p+ ring tied to VSS around every NMOS array of each power cell and each cascode pair of the sweep |
| `make unit` | runs the unit tests alone |
| `make draw SEED=N COUNT=M` | draws M cells of random legal sizes from seed N into build/draw and prints each size with its DRC and LVS verdict, as a score that gates nothing |
