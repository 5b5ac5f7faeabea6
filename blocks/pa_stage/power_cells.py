"""Draws the three power cells of the programmable stage into build/."""

import argparse
import pathlib
import sys

import gdstk

from duiprimkit.power_cell import power_cell

RATIO = {"pa_cell_400": 16, "pa_cell_300": 12, "pa_cell_175": 7}
LV_WIDTH_PER_COUNT = 25.0       # um of LV gate width for one count of the ratio, times s
LV_LENGTH = 0.13
HV_LENGTH = 0.45
UNIT_FINGERS = 4                # fingers for one count of the ratio, in both devices

# Design current per um of LV width, which sizes the finger lines, their cuts and the straps. It is
# an estimate from the power rows of the specification, worked out in the design notes, until the
# power bench measures the supply current at the 1 dB point of code 111.
CURRENT_DENSITY_MA_PER_UM = 0.15


def cell_sizes(name, s, k):
    count = RATIO[name]
    lv_width = s * LV_WIDTH_PER_COUNT * count
    fingers = UNIT_FINGERS * count
    return (lv_width, LV_LENGTH, fingers), (lv_width * k, HV_LENGTH, fingers)


# Lines of the HV array, whose source lines are the middle node and whose drain lines are the output
HV_LINES = {"taper": 4, "metal1_width": 0.21}


def build(name, s, k, hv_lines=HV_LINES, match_pitch=True):
    lv, hv = cell_sizes(name, s, k)
    return power_cell(name, lv, hv, CURRENT_DENSITY_MA_PER_UM * lv[0], hv_lines=hv_lines, match_pitch=match_pitch,
                      backed=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--s", type=float, default=1.0, help="scale of the LV widths")
    parser.add_argument("--k", type=float, default=2.5, help="HV to LV width ratio")
    parser.add_argument("--out", default="build")
    arguments = parser.parse_args()

    # All three cells are built before any is written, so that a refused size leaves nothing behind.
    try:
        cells = {name: build(name, arguments.s, arguments.k) for name in RATIO}
    except ValueError as error:
        sys.exit(f"power cells refused: {error}")

    gds_folder = pathlib.Path(arguments.out) / "gds"
    spice_folder = pathlib.Path(arguments.out) / "spice"
    gds_folder.mkdir(parents=True, exist_ok=True)
    spice_folder.mkdir(parents=True, exist_ok=True)
    for name, cell in cells.items():
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(cell.cell)
        library.write_gds(gds_folder / f"{name}.gds")
        (spice_folder / f"{name}.spice").write_text(cell.subcircuit)
        print(f"{name}: {cell.geometry['bbox'][2] - cell.geometry['bbox'][0]:.3f} x "
              f"{cell.geometry['bbox'][3] - cell.geometry['bbox'][1]:.3f} um, {cell.geometry['area_um2']:.1f} um2")
        for device in ("lv", "hv"):
            array = cell.geometry[device]
            cuts = ", ".join(f"{count} {kind}" for kind, count in array["line_cuts"].items())
            steps = array["step_widths"]["s"]
            shape = f" in steps of {', '.join(f'{width:.2f}' for width in steps)} um" if len(steps) > 1 else ""
            metal1 = sorted(set(array["metal1_widths"]["s"]))
            under = f" over Metal1 of {metal1[0]:.2f} um" if metal1 != sorted(set(steps)) else ""
            print(f"  {device} line: {array['line_width']:.2f} um{shape}{under} with {cuts}, pitch {array['pitch']:.2f} um")
        straps = ", ".join(f"{strap} {height:.2f} um" for strap, height in cell.geometry["strap_heights"].items())
        print(f"  straps: {straps}, {cell.geometry['middle_current_ma']:.3f} mA along the middle strap")
        via2 = {"source": cell.geometry["lv"]["strap_cuts"]["s"]["Via2"], "middle": cell.geometry["middle_cuts"]["Via2"],
                "drain": cell.geometry["hv"]["strap_cuts"]["d"]["Via2"]}
        print("  Via2, Via3 and Via4 in each strap: " + ", ".join(f"{strap} {count}" for strap, count in via2.items()))

if __name__ == "__main__":
    main()
