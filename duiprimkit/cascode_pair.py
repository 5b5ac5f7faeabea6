"""An sg13_lv_nmos array under an sg13_hv_nmos array sharing one middle strap."""

import gdstk

from .nmos_array import draw_strap, lateral_current, nmos_array
from .primitive import Port, Primitive
from .shapes import snap


def middle_current(lower, upper, dx):
    """Largest current along the middle strap, from the LV drain lines into the HV source lines."""
    feeds = [(x, current) for x, terminal, current in lower.geometry["lines"] if terminal == "d"]
    feeds += [(x + dx, -current) for x, terminal, current in upper.geometry["lines"] if terminal == "s"]
    return lateral_current(feeds)


def cascode_pair(lv, hv, current_ma, name="cascode_pair", hv_lines=None, match_pitch=False, backed=False,
                 outer_strap=None):
    """lv and hv are (w, l, ng). The LV drain strap is the HV source strap, drawn once in Metal2 to
    Metal5, so the middle net runs on the shortest and widest metal there is.

    hv_lines gives the HV array's taper, metal1_width and pitch, as nmos_array takes them, and
    match_pitch draws the HV array at least at the LV array's pitch, and backed sizes the outer source
    and drain straps for TopMetal1 that the level above draws over them. outer_strap gives both of
    them a greater height."""
    hv_lines = dict(hv_lines or {})
    unknown = set(hv_lines) - {"taper", "metal1_width", "pitch"}
    if unknown:
        raise ValueError(f"hv_lines takes taper, metal1_width and pitch, not {', '.join(sorted(unknown))}")

    # The middle strap carries only what flows between the LV drain lines and the HV source lines
    # beside them, so it is sized from the line positions once both arrays are placed.
    lower_backed, upper_backed = (("s",), ("d",)) if backed else ((), ())
    lower = nmos_array("sg13_lv_nmos", *lv, current_ma=current_ma, name=f"{name}_lv", backed=lower_backed)
    if match_pitch:
        hv_lines["pitch"] = max(hv_lines.get("pitch") or 0.0, lower.geometry["pitch"])
    upper = nmos_array("sg13_hv_nmos", *hv, current_ma=current_ma, name=f"{name}_hv", backed=upper_backed, **hv_lines)
    lower_centre = (lower.geometry["activ"][0] + lower.geometry["activ"][2]) / 2
    upper_centre = (upper.geometry["activ"][0] + upper.geometry["activ"][2]) / 2
    dx = snap(lower_centre - upper_centre)
    along_middle = middle_current(lower, upper, dx)
    lower = nmos_array("sg13_lv_nmos", *lv, current_ma=current_ma, name=f"{name}_lv", strap_vias=("s",), backed=lower_backed,
                       strap_current={"d": along_middle}, strap={"s": outer_strap})
    upper = nmos_array("sg13_hv_nmos", *hv, current_ma=current_ma, name=f"{name}_hv", strap_vias=("d",), backed=upper_backed,
                       strap_current={"s": along_middle}, strap={"d": outer_strap}, **hv_lines)

    # HV source strap onto the LV drain strap
    dy = snap(lower.geometry["drain_strap"][1] - upper.geometry["source_strap"][1])
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(lower.cell))
    cell.add(gdstk.Reference(upper.cell, (dx, dy)))
    cell.flatten()

    def moved(box):
        return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))

    middle = lower.geometry["drain_strap"]
    upper_middle = moved(upper.geometry["source_strap"])
    middle = (min(middle[0], upper_middle[0]), middle[1], max(middle[2], upper_middle[2]), middle[3])
    middle_cuts = draw_strap(cell, middle)
    ports = [Port("IN", p.layer, p.box) for p in lower.port("g")]
    ports += [Port("CG", p.layer, moved(p.box)) for p in upper.port("g")]
    ports += [Port("MID", lower.port("d")[0].layer, middle),
              Port("OUT", upper.port("d")[0].layer, moved(upper.geometry["drain_strap"])),
              Port("VSS", lower.port("s")[0].layer, lower.geometry["source_strap"])]

    lv_line = lower.subcircuit.splitlines()[1].split(None, 5)[5]
    hv_line = upper.subcircuit.splitlines()[1].split(None, 5)[5]
    subcircuit = (f".subckt {name} IN MID CG OUT VSS\n"
                  f"XLV MID IN VSS VSS {lv_line}\n"
                  f"XHV OUT CG MID VSS {hv_line}\n"
                  f".ends {name}\n")
    (x0, y0), (x1, y1) = cell.bounding_box()
    heights = {"source": lower.geometry["strap_heights"]["s"], "middle": lower.geometry["strap_heights"]["d"],
               "drain": upper.geometry["strap_heights"]["d"]}
    geometry = {"bbox": (x0, y0, x1, y1), "lv": lower.geometry, "hv": upper.geometry, "hv_offset": (dx, dy),
                "lv_gate_bar": lower.geometry["gate_bar"], "hv_gate_bar": moved(upper.geometry["gate_bar"]),
                "source_strap": lower.geometry["source_strap"], "middle_strap": middle,
                "drain_strap": moved(upper.geometry["drain_strap"]), "strap_heights": heights,
                "middle_current_ma": along_middle, "middle_cuts": middle_cuts}
    return Primitive(cell, ports, subcircuit, geometry)
