"""Draws the three power cells of the programmable stage into build/."""

import argparse
import pathlib

import gdstk

from duiprimkit.power_cell import power_cell

RATIO = {"pa_cell_400": 16, "pa_cell_300": 12, "pa_cell_175": 7}
LV_WIDTH_PER_COUNT = 25.0       # um of LV gate width for one count of the ratio, times s
LV_LENGTH = 0.13
HV_LENGTH = 0.45
UNIT_FINGERS = 4                # fingers for one count of the ratio, in both devices
STRAP_NAMES = {"s": "source", "d": "drain"}

# Design current of the straps per um of LV width. It is an estimate, not a measurement, and the
# design notes show its arithmetic. The power bench is to measure it.
CURRENT_DENSITY_MA_PER_UM = 0.05


def cell_sizes(name, s, k):
    count = RATIO[name]
    lv_width = s * LV_WIDTH_PER_COUNT * count
    fingers = UNIT_FINGERS * count
    return (lv_width, LV_LENGTH, fingers), (lv_width * k, HV_LENGTH, fingers)


def build(name, s, k):
    lv, hv = cell_sizes(name, s, k)
    return power_cell(name, lv, hv, CURRENT_DENSITY_MA_PER_UM * lv[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--s", type=float, default=1.0, help="scale of the LV widths")
    parser.add_argument("--k", type=float, default=2.5, help="HV to LV width ratio")
    parser.add_argument("--out", default="build")
    arguments = parser.parse_args()
    gds_folder = pathlib.Path(arguments.out) / "gds"
    spice_folder = pathlib.Path(arguments.out) / "spice"
    gds_folder.mkdir(parents=True, exist_ok=True)
    spice_folder.mkdir(parents=True, exist_ok=True)
    for name in RATIO:
        cell = build(name, arguments.s, arguments.k)
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(cell.cell)
        library.write_gds(gds_folder / f"{name}.gds")
        (spice_folder / f"{name}.spice").write_text(cell.subcircuit)
        print(f"{name}: {cell.geometry['bbox'][2] - cell.geometry['bbox'][0]:.3f} x "
              f"{cell.geometry['bbox'][3] - cell.geometry['bbox'][1]:.3f} um, {cell.geometry['area_um2']:.1f} um2")
        for device in ("lv", "hv"):
            array = cell.geometry[device]
            cuts = ", ".join(f"{count} {kind}" for kind, count in array["line_cuts"].items())
            straps = ", ".join(f"{count} Via2 in the {STRAP_NAMES[terminal]} strap"
                               for terminal, count in array["strap_via2"].items())
            print(f"  {device}: line {array['line_width']:.2f} um with {cuts}, strap {array['strap_height']:.2f} um, "
                  f"{straps}")


if __name__ == "__main__":
    main()
