"""Draws the test cells of the cap_cmim bank and the rppd divider into build/."""

import argparse
import pathlib
import sys

import gdstk

from duiprimkit.passive_cell import bank_cell, divider_cell

BANKS = {"cmim_bank_small": (5.0, 5.0, 2, 1), "cmim_bank_large": (20.0, 20.0, 4, 4)}
DIVIDER = {"name": "rppd_divider_taps", "w": 1.0, "l": 5.0, "bodies": 8, "taps": {"tap1": 0.25, "tap2": 0.625}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    arguments = parser.parse_args()

    try:
        cells = {name: bank_cell(name, *size) for name, size in BANKS.items()}
        cells[DIVIDER["name"]] = divider_cell(**DIVIDER, bulk="VSS")
    except ValueError as error:
        sys.exit(f"passive cells refused: {error}")

    gds_folder = pathlib.Path(arguments.out) / "gds"
    gds_folder.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(cell.cell)
        library.write_gds(gds_folder / f"{name}.gds")
        x0, y0, x1, y1 = cell.geometry["bbox"]
        print(f"{name}: {x1 - x0:.3f} x {y1 - y0:.3f} um, {(x1 - x0) * (y1 - y0):.1f} um2")


if __name__ == "__main__":
    main()
