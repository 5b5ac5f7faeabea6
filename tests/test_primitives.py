import itertools
import math
import os
import subprocess
import sys

import numpy
import pytest

from cases import primitive_cases as cases
from duiprimkit import rules
from duiprimkit.cascode_pair import cascode_pair
from duiprimkit.guard_ring import guard_ring
from duiprimkit.nmos_array import (LINE_SECTIONS, LINE_WMAX, LINE_WMIN, STRAP_METALS, STRAP_MIN,
                                   finger_line_capacity_ma, finger_line_width, lateral_current, metal1_share,
                                   nmos_array, strap_height, worst_shares)

power_cells = cases.load_power_cells()

CELLS = ["pa_cell_400", "pa_cell_300", "pa_cell_175"]
RATIO = {"pa_cell_400": 16, "pa_cell_300": 12, "pa_cell_175": 7}
ARRAYS = [("sg13_lv_nmos", 25.0, 0.13, 4, 1.25), ("sg13_hv_nmos", 15.0, 0.45, 3, 1.25)]
PINS = ["IN", "MID", "CG", "OUT", "VSS"]


@pytest.fixture(scope="module")
def built():
    return {name: power_cells.build(name, 1.0, 2.5) for name in CELLS}


def strap_capacity(height):
    return sum(rules.line_capacity_ma(layer, height) for layer in STRAP_METALS)


# Parameter checks

@pytest.mark.parametrize("device, w, l, ng, options, message", [
    ("nokit", 10.0, 0.13, 4, {}, "unknown device kind 'nokit'"),
    ("sg13_lv_nmos", 10.0, 0.125, 4, {}, "sg13_lv_nmos needs l of at least 0.13 um"),
    ("sg13_hv_nmos", 10.0, 0.445, 4, {}, "sg13_hv_nmos needs l of at least 0.45 um"),
    ("sg13_lv_nmos", 0.295 * 4, 0.13, 4, {}, "the least that takes a contact"),
    ("sg13_lv_nmos", 4.008, 0.13, 4, {}, "off the 0.005 um grid"),
    ("sg13_lv_nmos", 20.005 * 4, 0.13, 4, {}, "above our bound"),
    ("sg13_lv_nmos", 10.0, 0.13, 0, {}, "whole number of at least 1"),
    ("sg13_lv_nmos", 10.0, 0.13, -2, {}, "whole number of at least 1"),
    ("sg13_lv_nmos", 10.0, 0.13, 2.5, {}, "whole number of at least 1"),
    ("sg13_lv_nmos", 10.0, 0.13, True, {}, "whole number of at least 1"),
    ("sg13_lv_nmos", 10.0, 0.13, 4, {"current_ma": -0.1}, "current must not be negative"),
    ("sg13_hv_nmos", 20.0, 2.0, 2, {"top_metal": rules.METAL3, "current_ma": 0.01}, "carries no current"),
    ("sg13_hv_nmos", 20.0, 2.0, 2, {"top_metal": rules.METAL3, "strap_current": {"s": 0.5}}, "carries no current"),
    ("sg13_hv_nmos", 20.0, 2.0, 2, {"top_metal": rules.METAL1}, "one of Metal2 to Metal5"),
    ("sg13_hv_nmos", 20.0, 2.0, 2, {"top_metal": rules.TOPMETAL1}, "one of Metal2 to Metal5"),
])
def test_illegal_parameters_refused(device, w, l, ng, options, message):
    with pytest.raises(ValueError, match=message):
        nmos_array(device, w, l, ng, **options)


def test_narrow_finger_message_quotes_least_width_as_written():
    with pytest.raises(ValueError, match=r"below 0\.30 um, the least"):
        nmos_array("sg13_lv_nmos", 0.295 * 4, 0.13, 4)


@pytest.mark.parametrize("device, w, l, ng", [
    ("sg13_lv_nmos", 10.0, rules.GAT_A1, 4),
    ("sg13_hv_nmos", 10.0, rules.GAT_A3, 4),
    ("sg13_lv_nmos", 0.30 * 4, 0.13, 4),
    ("sg13_hv_nmos", 0.30 * 3, 0.45, 3),
    ("sg13_lv_nmos", rules.FINGER_WMAX * 2, 0.13, 2),
])
def test_least_and_largest_sizes_accepted(device, w, l, ng):
    array = nmos_array(device, w, l, ng, current_ma=0.02 * w)
    assert array.geometry["finger"] == pytest.approx(w / ng)


# Grid

def assert_on_grid(cell):
    points = numpy.concatenate([polygon.points for polygon in cell.get_polygons()]
                               + [numpy.array([label.origin]) for label in cell.get_labels()])
    steps = points / rules.GRID
    assert numpy.abs(steps - numpy.round(steps)).max() < 1e-6


@pytest.mark.parametrize("name", CELLS)
def test_power_cell_on_grid(built, name):
    assert_on_grid(built[name].cell)


# The lengths of 0.455 and 0.175 um are off the 10 nm grid, so half a pitch needs snapping.
@pytest.mark.parametrize("device, w, l, ng, current", [("sg13_hv_nmos", 15.0, 0.455, 3, 1.25),
                                                       ("sg13_lv_nmos", 7.0, 0.175, 7, 1.0)])
def test_odd_finger_array_on_grid(device, w, l, ng, current):
    assert_on_grid(nmos_array(device, w, l, ng, current_ma=current).cell)


# Subcircuits

@pytest.mark.parametrize("device, w, l, ng, current", ARRAYS)
def test_array_subcircuit_uses_kit_device(device, w, l, ng, current):
    subcircuit = nmos_array(device, w, l, ng, current_ma=current).subcircuit
    [(nets, model, parameters)] = cases.devices(subcircuit).values()
    assert model == device
    assert nets == ("d", "g", "s", "b")
    assert parameters == {"w": cases.spice_value(f"{w}u"), "l": cases.spice_value(f"{l}u"), "ng": ng}
    assert f" w={w:g}u l={l:g}u ng={ng}\n" in subcircuit
    assert "m=" not in subcircuit.lower()


def merged(devices):
    """Total width and fingers of parallel instances, keyed by nets, model and length."""
    totals = {}
    for nets, model, parameters in devices.values():
        key = (nets, model, parameters["l"])
        width, fingers = totals.get(key, (0, 0))
        totals[key] = (width + parameters["w"], fingers + parameters["ng"])
    return totals


# The schematic writes the HV array as one instance a count, since the kit's HV model card gives
# each instance 35 ohm of gate resistance whatever its finger count.
@pytest.mark.parametrize("name", CELLS)
def test_power_cell_subcircuit_matches_schematic(built, name):
    schematic = cases.devices((cases.PA_STAGE / f"{name}.spice").read_text())
    assert merged(cases.devices(built[name].subcircuit)) == merged(schematic)
    hv = [parameters for nets, model, parameters in schematic.values() if model == "sg13_hv_nmos"]
    assert len(hv) == RATIO[name]
    assert all(parameters["ng"] == 4 for parameters in hv)
    assert len(schematic) == RATIO[name] + 1


@pytest.mark.parametrize("instance", ["XLV", "XHV"])
@pytest.mark.parametrize("parameter", ["w", "ng"])
def test_power_cells_keep_ratio(built, instance, parameter):
    per_count = {cases.devices(built[name].subcircuit)[instance][2][parameter] / RATIO[name] for name in CELLS}
    assert len(per_count) == 1


# Finger lines

@pytest.mark.parametrize("device, w, l, ng, current", ARRAYS + [("sg13_hv_nmos", 0.9, 0.45, 3, 0.1)])
def test_every_line_has_upper_metals(device, w, l, ng, current):
    cell = nmos_array(device, w, l, ng, current_ma=current).cell
    metal1 = cases.region(cell, rules.METAL1).merged()
    metals = [cases.region(cell, layer).merged() for layer in STRAP_METALS]
    cuts = [cases.region(cell, layer) for layer in (rules.VIA1, rules.VIA2, rules.VIA3, rules.VIA4)]
    contacts = cases.region(cell, rules.CONT).interacting(cases.region(cell, rules.ACTIV))
    columns = cases.contact_columns(contacts)
    assert len(columns) == ng + 1
    for column in columns:
        assert all((column - metal).is_empty() for metal in [metal1] + metals)
        line = metal1.interacting(column)
        assert line.count() == 1
        below = line
        for cut, metal in zip(cuts, metals):
            assert not cut.inside(below & metal).is_empty()
            below = below & metal


@pytest.mark.parametrize("top_metal, kept", [(rules.METAL2, 1), (rules.METAL3, 2), (rules.METAL4, 3), (rules.METAL5, 4)])
def test_capacitor_lines_stop_at_top_metal(top_metal, kept):
    array = nmos_array("sg13_hv_nmos", 40.0, 2.0, 2, top_metal=top_metal)
    metals = STRAP_METALS[:kept]
    cuts = (rules.VIA1, rules.VIA2, rules.VIA3, rules.VIA4)
    for layer in metals + cuts[:kept]:
        assert not cases.region(array.cell, layer).is_empty(), f"{layer} missing"
    for layer in STRAP_METALS[kept:] + cuts[kept:]:
        assert cases.region(array.cell, layer).is_empty(), f"{layer} drawn above {top_metal}"
    assert sorted(array.geometry["line_cuts"]) == sorted(["contact"] + [f"Via{n}" for n in range(1, kept + 1)])


# Hand calculation from the sheet resistance of section 2.13: Metal1 at 85 mohm/sq against four
# upper metals at 103 takes (1/85) / (1/85 + 4/103) = 0.2325. Metal2 at 73 against Metal1 at 135 and
# three upper metals at 103 takes 0.2727, and in the gap, against three at 103, 0.3199.
def test_worst_shares_against_hand_calculation():
    over_finger = worst_shares(LINE_SECTIONS[0])
    in_gap = worst_shares(LINE_SECTIONS[1])
    assert over_finger[rules.METAL1] == pytest.approx(0.2325, abs=1e-4)
    assert over_finger[rules.METAL2] == over_finger[rules.METAL5] == pytest.approx(0.2727, abs=1e-4)
    assert in_gap[rules.METAL2] == in_gap[rules.METAL4] == pytest.approx(0.3199, abs=1e-4)


def test_worst_shares_independent_of_order():
    forward = worst_shares((rules.METAL1, rules.METAL2, rules.METAL3))
    backward = worst_shares((rules.METAL3, rules.METAL2, rules.METAL1))
    assert forward == pytest.approx(backward)


# A 0.88 um line is bound by Metal1 over the finger, 0.5 x 1 mA/um x 0.88 um / 0.2325 = 1.892 mA.
def test_finger_line_capacity_against_hand_calculation():
    assert finger_line_capacity_ma(0.88) == pytest.approx(1.892, abs=2e-3)


# A 0.8 um LV finger takes two contacts of 0.15 mA at 125 C, so a line carries 0.3 mA and a
# finger 0.15 mA. Via1 and Via2 allow more.
@pytest.mark.parametrize("finger_current, refused", [(0.1495, False), (0.1505, True)])
def test_line_contacts_limit_current(finger_current, refused):
    ng = 4
    arguments = ("sg13_lv_nmos", 0.8 * ng, 0.13, ng)
    if refused:
        with pytest.raises(ValueError, match="2 contact cuts for 0.301 mA"):
            nmos_array(*arguments, current_ma=finger_current * ng)
    else:
        nmos_array(*arguments, current_ma=finger_current * ng)


# A line of 1.98 um over 2.09 um of diffusion takes the most columns that keep Cnt.b and V1.b,
# four of contacts and three of each via. A least line takes one of each.
@pytest.mark.parametrize("arguments, contact_columns, via_columns", [
    (("sg13_lv_nmos", 160.0, 0.13, 8, 17.0), 4, 3),
    (("sg13_lv_nmos", 0.3, 0.13, 1, 0.0), 1, 1),
])
def test_cut_columns_of_a_line(arguments, contact_columns, via_columns):
    *sizes, current = arguments
    array = nmos_array(*sizes, current_ma=current)
    half = array.geometry["line_width"] / 2
    for layer, columns in ((rules.CONT, contact_columns), (rules.VIA1, via_columns), (rules.VIA4, via_columns)):
        cuts = cases.region(array.cell, layer)
        for index, (x, _, _) in enumerate(array.geometry["lines"]):
            if 0 < index < len(array.geometry["lines"]) - 1:
                finger = array.geometry["finger"]
                line = cuts.interacting(cases.box_region((x - half, 0.0, x + half, finger)))
                assert len({cut.bbox().left for cut in line.each()}) == columns


def test_contacts_keep_clear_of_gates_and_inside_activ():
    array = nmos_array("sg13_lv_nmos", 160.0, 0.13, 8, current_ma=17.0)
    contacts = cases.region(array.cell, rules.CONT)
    gates = cases.region(array.cell, rules.GATPOLY) & cases.region(array.cell, rules.ACTIV)
    on_activ = contacts.interacting(cases.region(array.cell, rules.ACTIV))
    assert (on_activ - cases.region(array.cell, rules.ACTIV).sized(-round(rules.CNT_C / cases.DBU))).is_empty()
    assert on_activ.separation_check(gates, round(rules.CNT_F / cases.DBU)).is_empty()


# Guard ring

@pytest.mark.parametrize("inner_box", [(0, 0, 10.0, 5.0), (0, 0, 3.33, 2.17), (0, 0, 1.005, 0.5),
                                       (-2.3, 1.1, 7.77, 4.445)])
def test_ring_corner_contacts_keep_cnt_b(inner_box):
    ring = guard_ring(inner_box)
    contacts = [polygon.bounding_box() for polygon in ring.cell.get_polygons(layer=rules.CONT[0],
                                                                            datatype=rules.CONT[1])]
    for ((ax0, ay0), (ax1, ay1)), ((bx0, by0), (bx1, by1)) in itertools.combinations(contacts, 2):
        distance = math.hypot(max(0, bx0 - ax1, ax0 - bx1), max(0, by0 - ay1, ay0 - by1))
        assert distance >= rules.CNT_B - 1e-9, ((ax0, ay0), (bx0, by0))


@pytest.mark.parametrize("inner_box", [(0, 0, 10.0, 5.0), (0, 0, 1.005, 0.5)])
def test_ring_activ_closed_under_psd(inner_box):
    ring = guard_ring(inner_box)
    activ = cases.region(ring.cell, rules.ACTIV).merged()
    psd = cases.region(ring.cell, rules.PSD)
    assert activ.count() == 1 and next(iter(activ.each())).holes() == 1
    assert (activ.sized(round(rules.PSD_C1 / cases.DBU)) - psd).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_power_cell_ties_the_substrate_between_its_arrays(built, name):
    cell = built[name].cell
    activ = cases.region(cell, rules.ACTIV)
    psd = cases.region(cell, rules.PSD)
    tie = built[name].geometry["middle_tie"]
    p_plus = (activ & psd).merged()
    assert p_plus.count() == 1 and next(iter(p_plus.each())).holes() == 2
    contacts = cases.region(cell, rules.CONT) & cases.box_region(tie)
    assert not contacts.is_empty() and (contacts - cases.region(cell, rules.METAL1)).is_empty()

    # clearances to the gate straps and the thick oxide
    tie_activ = cases.box_region(tie)
    tie_metal1 = cases.region(cell, rules.METAL1).interacting(tie_activ)
    gate_metal1 = cases.region(cell, rules.METAL1) - tie_metal1.merged()
    assert tie_metal1.separation_check(gate_metal1, round(rules.M1_E / cases.DBU)).is_empty()
    assert tie_activ.separation_check(cases.region(cell, rules.GATPOLY), round(rules.GAT_D / cases.DBU)).is_empty()
    assert tie_activ.separation_check(cases.region(cell, rules.THICKGATEOX), round(rules.TGO_B / cases.DBU)).is_empty()
    assert (tie_activ & cases.region(cell, rules.THICKGATEOX)).is_empty()


# Strap and line sizing

@pytest.mark.parametrize("height", [1.0, 1.5, 2.37])
def test_strap_height_grows_past_capacity(height):
    carried = strap_capacity(height)
    assert strap_height(carried) == pytest.approx(height)
    assert strap_height(carried + 1e-3) > height


def test_explicit_strap_below_need_refused():
    needed = strap_height(12.0 / 2)
    assert needed > STRAP_MIN
    with pytest.raises(ValueError, match="below the .* um that its 6.000 mA needs"):
        nmos_array("sg13_lv_nmos", 80.0, 0.13, 16, current_ma=12.0, strap=needed - rules.GRID)


def test_explicit_strap_at_need_drawn():
    needed = strap_height(12.0 / 2)
    array = nmos_array("sg13_lv_nmos", 80.0, 0.13, 16, current_ma=12.0, strap=needed)
    for terminal in ("s", "d"):
        [port] = array.port(terminal)
        assert port.box[3] - port.box[1] == pytest.approx(needed)
        for layer in STRAP_METALS:
            assert cases.covers(cases.region(array.cell, layer), port.box)


# A strap of 2 um in four metals carries 4 x 0.5 x 2 mA/um x 2 um = 8 mA, and takes half the
# design current, so 16 mA is the most that it holds.
@pytest.mark.parametrize("design_current, refused", [(15.99, False), (16.01, True)])
def test_design_current_against_strap_height(design_current, refused):
    arguments = ("sg13_lv_nmos", 80.0, 0.13, 16)
    if refused:
        with pytest.raises(ValueError, match="strap of 2.0 um is below"):
            nmos_array(*arguments, current_ma=design_current, strap=2.0)
    else:
        array = nmos_array(*arguments, current_ma=design_current, strap=2.0)
        assert array.geometry["strap_heights"] == {"s": 2.0, "d": 2.0}


# Lateral current along a strap

# Hand calculation: feeds of +3, -1, +2 and -4 mA from the left give running sums of 3, 2, 4 and 0,
# so the largest lies at the right. Its mirror image has it at the left, and +5, -4, +1, -2 gives
# 5, 1, 2 and 0 with a smaller peak after the largest.
@pytest.mark.parametrize("feeds, largest", [
    ([(0.0, 3.0), (1.0, -1.0), (2.0, 2.0), (3.0, -4.0)], 4.0),
    ([(0.0, -4.0), (1.0, 2.0), (2.0, -1.0), (3.0, 3.0)], 4.0),
    ([(0.0, 5.0), (1.0, -4.0), (2.0, 1.0), (3.0, -2.0)], 5.0),
    ([(3.0, -4.0), (0.0, 3.0), (2.0, 2.0), (1.0, -1.0)], 4.0),
])
def test_lateral_current_against_hand_calculation(feeds, largest):
    assert lateral_current(feeds) == pytest.approx(largest)


@pytest.mark.parametrize("feeds, message", [([(0.0, 1.0), (1.0, -0.9)], "sum to zero"), ([], "at least one feed")])
def test_lateral_current_bad_feeds_refused(feeds, message):
    with pytest.raises(ValueError, match=message):
        lateral_current(feeds)


def test_finger_line_widens_past_capacity():
    assert finger_line_width(finger_line_capacity_ma(0.5)) == pytest.approx(0.5)
    assert finger_line_width(finger_line_capacity_ma(0.5) + 1e-3) > 0.5


def test_finger_line_beyond_widest_refused():
    with pytest.raises(ValueError, match="use more fingers"):
        finger_line_width(finger_line_capacity_ma(LINE_WMAX) + 1e-3)


# Gates

@pytest.mark.parametrize("device, w, l, ng, current", ARRAYS)
def test_gate_straps_at_both_ends(device, w, l, ng, current):
    array = nmos_array(device, w, l, ng, current_ma=current)
    activ = cases.region(array.cell, rules.ACTIV)
    gatpoly = cases.region(array.cell, rules.GATPOLY)
    gate_contacts = cases.region(array.cell, rules.CONT).inside(gatpoly)
    *straps, bar = [port.box for port in array.port("g")]
    straps.sort(key=lambda strap: strap[1])
    assert straps[0][3] < array.geometry["activ"][1] and straps[1][1] > array.geometry["activ"][3]
    for strap in straps:
        assert not gate_contacts.interacting(cases.box_region(strap)).is_empty()
        assert bar[0] < strap[2] and strap[0] < bar[2] and bar[1] <= strap[1] and strap[3] <= bar[3]
    assert (activ & gatpoly).merged().count() == ng
    [poly] = gatpoly.merged().each()
    assert poly.holes() == ng - 1


# Cascode pair and power cell

def test_cascode_middle_strap_joins_arrays():
    pair = cascode_pair((25.0, 0.13, 4), (62.5, 0.45, 4), 1.25)
    dx, dy = pair.geometry["hv_offset"]
    lv_drain = pair.geometry["lv"]["drain_strap"]
    x0, y0, x1, y1 = pair.geometry["hv"]["source_strap"]
    hv_source = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    [middle] = pair.port("MID")
    metal2 = cases.region(pair.cell, rules.METAL2)
    for strap in (lv_drain, hv_source):
        assert cases.box(strap).inside(cases.box(middle.box))
    assert cases.covers(metal2, middle.box)

    thick = cases.region(pair.cell, rules.THICKGATEOX)
    activ = cases.region(pair.cell, rules.ACTIV)
    lower, upper = activ.not_interacting(thick), activ.interacting(thick)
    assert lower.count() == 1 and upper.count() == 1
    assert lower.bbox().top <= cases.box(middle.box).bottom < cases.box(middle.box).top <= upper.bbox().bottom


@pytest.mark.parametrize("pin", PINS)
def test_power_cell_pin_labelled_inside_port(built, pin):
    cell = built["pa_cell_175"]
    [port] = cell.port(pin)
    text_layer = rules.TEXT_OF[port.layer]
    [label] = [label for label in cell.cell.labels if label.text == pin]
    assert (label.layer, label.texttype) == text_layer
    x, y = label.origin
    assert port.box[0] <= x <= port.box[2] and port.box[1] <= y <= port.box[3]
    assert cases.covers_point(cases.region(cell.cell, port.layer), label.origin)


# In the power cells the LV drain lines and the HV source lines share one pitch and interleave, so
# the middle strap carries at most the current of one finger, 0.15 mA/um x 6.25 um = 0.9375 mA.
@pytest.mark.parametrize("name", CELLS)
def test_middle_strap_current_against_hand_calculation(built, name):
    geometry = built[name].geometry
    assert geometry["lv"]["pitch"] == geometry["hv"]["pitch"]
    assert geometry["middle_current_ma"] == pytest.approx(power_cells.CURRENT_DENSITY_MA_PER_UM * 6.25)
    assert geometry["strap_heights"]["middle"] == strap_height(geometry["middle_current_ma"])


# With unequal pitches the HV source lines run past the LV drain lines, and the middle strap
# carries more than one finger's current from the ends inwards.
def test_middle_strap_grows_with_unequal_pitch():
    pair = cascode_pair((24.0, 0.13, 16), (60.0, 0.45, 16), 1.6)
    assert pair.geometry["lv"]["pitch"] < pair.geometry["hv"]["pitch"]
    assert pair.geometry["middle_current_ma"] > 1.6 / 16 + 1e-6


@pytest.mark.parametrize("name", CELLS)
def test_source_tie_in_every_strap_metal(built, name):
    [port] = built[name].port("VSS")
    ring = built[name].geometry["ring"]
    assert port.box[0] == ring[0] and port.box[2] == ring[2]
    for layer in STRAP_METALS:
        assert cases.covers(cases.region(built[name].cell, layer), port.box)


# Refused sizes of the power cells

@pytest.mark.parametrize("option, message", [(("--s", "1.001"), "off the 0.005 um grid"),
                                             (("--k", "0.005"), "the least that takes a contact")])
def test_power_cells_refused_write_nothing(tmp_path, option, message):
    out = tmp_path / "out"
    environment = dict(os.environ, PYTHONPATH=str(cases.PA_STAGE.parents[1]))
    result = subprocess.run([sys.executable, str(cases.PA_STAGE / "power_cells.py"), *option, "--out", str(out)],
                            capture_output=True, text=True, timeout=120, env=environment)
    assert result.returncode != 0
    assert "power cells refused" in result.stderr and message in result.stderr
    assert not out.exists()


# Tapered lines

HV_UNIT = ("sg13_hv_nmos", 62.5, 0.45, 4)
CELL_LINES = {"taper": 4, "metal1_width": 0.21}


@pytest.mark.parametrize("options, message", [
    ({"taper": 0}, "taper must be a whole number"),
    ({"taper": 2.0}, "taper must be a whole number"),
    ({"taper": True}, "taper must be a whole number"),
    ({"metal1_width": 0.20}, "metal1_width must be at least 0.21"),
    ({"metal1_width": 0.215}, "with its half on the 0.005 um grid"),
    ({"pitch": 0.0}, "pitch must be positive"),
    ({"pitch": 1.123}, "pitch must be positive and on the 0.005 um grid"),
])
def test_illegal_line_options_refused(options, message):
    with pytest.raises(ValueError, match=message):
        nmos_array(*HV_UNIT, current_ma=3.75, **options)


# Hand calculation at the middle of each range of section 2.13, Metal1 at 110 mohm/sq and the upper
# metals at 88: a 0.21 um Metal1 under four 0.6 um upper metals takes
# (0.21 / 110) / (0.21 / 110 + 4 x 0.6 / 88) = 0.0654.
def test_metal1_share_against_hand_calculation():
    assert metal1_share(0.21, 0.6) == pytest.approx(0.0654, abs=1e-4)
    assert metal1_share(0.6, 0.6) == pytest.approx(0.1667, abs=1e-4)


# A 0.6 um line over 0.21 um of Metal1 is bound in the gap, where Metal2 at 73 mohm/sq against three
# at 103 takes 0.31987 and carries 0.5 x 2 mA/um x 0.6 um / 0.31987 = 1.8757 mA. Over the finger the bound
# is Metal1 under 0.36 um, 0.5 x 0.36 mA / 0.0959 = 1.8776 mA, with a worst share of
# (0.21 / 85) / (0.21 / 85 + 4 x 0.6 / 103) = 0.0959.
def test_narrow_metal1_capacity_against_hand_calculation():
    assert finger_line_capacity_ma(0.6, metal1_width=0.21) == pytest.approx(1.8757, abs=1e-4)
    assert finger_line_capacity_ma(0.6, metal1_width=0.21, gap=False) == pytest.approx(1.8776, abs=2e-4)


# The power cells' HV line carries 1.875 mA at the design current, just under the 1.8757 mA of a 0.6 um
# line, and a line just past that takes the next width.
@pytest.mark.parametrize("line_current, width", [(1.875, 0.6), (1.8758, 0.61)])
def test_narrow_metal1_line_widens_past_capacity(line_current, width):
    assert finger_line_width(line_current, metal1_width=0.21) == pytest.approx(width)
    array = nmos_array(*HV_UNIT, current_ma=line_current * 2, **CELL_LINES)
    assert array.geometry["line_width"] == pytest.approx(width)


def test_narrow_metal1_line_beyond_widest_refused():
    with pytest.raises(ValueError, match="use more fingers"):
        finger_line_width(finger_line_capacity_ma(LINE_WMAX, metal1_width=0.21) + 1e-3, metal1_width=0.21)


# Each step is the least width that carries the current at its strap end: a source line carries what
# its finger collects above the step's lower edge, a drain line what it collects below the upper edge.
def test_steps_carry_their_current_and_no_less_would():
    array = nmos_array(*HV_UNIT, current_ma=3.75, **CELL_LINES)
    geometry = array.geometry
    bounds, finger, line_current = geometry["step_bounds"], geometry["finger"], 1.875
    for terminal in ("s", "d"):
        for step, width in enumerate(geometry["step_widths"][terminal]):
            height = bounds[step] if terminal == "s" else bounds[step + 1]
            collected = (finger - height if terminal == "s" else height) / finger
            current = line_current * min(1.0, max(0.0, collected))
            assert finger_line_capacity_ma(width, metal1_width=0.21, gap=False) >= current - 1e-9
            strap_end = step == (0 if terminal == "s" else len(bounds) - 2)
            if width > 0.21 + 1e-9 and not strap_end:
                assert finger_line_capacity_ma(width - 0.01, metal1_width=0.21, gap=False) < current
    assert geometry["step_widths"]["s"] == list(reversed(geometry["step_widths"]["d"]))
    assert geometry["step_widths"]["s"] == sorted(geometry["step_widths"]["s"], reverse=True)


# Unequal steps in both orders: the pitch follows the widest pair of neighbouring steps wherever it lies
@pytest.mark.parametrize("taper", [1, 2, 4])
def test_pitch_from_widest_pair_of_steps(taper):
    geometry = nmos_array(*HV_UNIT, current_ma=3.75, taper=taper, metal1_width=0.21).geometry
    pairs = [(s + d) / 2 for s, d in zip(geometry["step_widths"]["s"], geometry["step_widths"]["d"])]
    assert geometry["pitch"] == pytest.approx(max(0.45 + 0.38, max(pairs) + rules.MN_E), abs=0.01)


def test_pitch_option_widens_to_it():
    assert nmos_array(*HV_UNIT, current_ma=3.75, pitch=1.4, **CELL_LINES).geometry["pitch"] == pytest.approx(1.4)
    least = nmos_array(*HV_UNIT, current_ma=3.75, **CELL_LINES).geometry["pitch"]
    assert nmos_array(*HV_UNIT, current_ma=3.75, pitch=0.5, **CELL_LINES).geometry["pitch"] == pytest.approx(least)


# A 1.5 um HV finger takes four contacts on a 0.21 um line, 0.6 mA a line or 1.2 mA for the array
@pytest.mark.parametrize("current, refused", [(1.1995, False), (1.2005, True)])
def test_tapered_line_contacts_limit_current(current, refused):
    arguments = ("sg13_hv_nmos", 6.0, 0.45, 4)
    if refused:
        with pytest.raises(ValueError, match="4 contact cuts for 0.600 mA"):
            nmos_array(*arguments, current_ma=current, **CELL_LINES)
    else:
        nmos_array(*arguments, current_ma=current, **CELL_LINES)


# Two fingers of 3 um in two steps: the source line's lower step is 0.37 um and its upper 0.21 um, so
# its three Via2 in the lower step take half the line current I and, where the upper metals narrow,
# the current that moves into Metal1 as its share rises from 0.1019 to 0.1667, or
# I / 2 x (1 + 0.0647). Three Via2 at 0.2 mA hold that up to I = 1.1271 mA.
@pytest.mark.parametrize("current, refused", [(1.1265, False), (1.1277, True)])
def test_step_vias_carry_the_shift_into_metal1(current, refused):
    arguments = ("sg13_hv_nmos", 6.0, 0.45, 2)
    options = {"taper": 2, "metal1_width": 0.21}
    if refused:
        with pytest.raises(ValueError, match="3 Via2 cuts for 0.600 mA"):
            nmos_array(*arguments, current_ma=current, **options)
    else:
        geometry = nmos_array(*arguments, current_ma=current, **options).geometry
        assert geometry["step_widths"]["s"] == [0.37, 0.21]


def test_taper_one_draws_as_before():
    plain = nmos_array(*HV_UNIT, current_ma=3.75)
    stepped = nmos_array(*HV_UNIT, current_ma=3.75, taper=1)
    for layer in [rules.METAL1, rules.CONT] + list(STRAP_METALS) + [rules.VIA1, rules.VIA2]:
        assert (cases.region(plain.cell, layer) ^ cases.region(stepped.cell, layer)).is_empty()


@pytest.mark.parametrize("options", [CELL_LINES, {"taper": 3}])
def test_tapered_lines_keep_metal_space(options):
    array = nmos_array(*HV_UNIT, current_ma=3.75, **options)
    for layer, space in [(rules.METAL1, rules.M1_E)] + [(layer, rules.MN_E) for layer in STRAP_METALS]:
        metal = cases.region(array.cell, layer).merged()
        assert metal.isolated_check(round(space * 1000), False, cases.db.Metrics.Projection).is_empty()
        assert metal.width_check(round(LINE_WMIN * 1000)).is_empty()


def test_power_cell_hv_lines_face_at_least_half_a_micron():
    geometry = power_cells.build("pa_cell_400", 1.0, 2.5).geometry
    hv = geometry["hv"]
    assert hv["pitch"] == pytest.approx(geometry["lv"]["pitch"])
    for s, d in zip(hv["step_widths"]["s"], hv["step_widths"]["d"]):
        assert hv["pitch"] - (s + d) / 2 >= 0.5


def test_pair_refuses_unknown_hv_line_option():
    with pytest.raises(ValueError, match="hv_lines takes taper, metal1_width and pitch, not steps"):
        cascode_pair((25.0, 0.13, 4), (62.5, 0.45, 4), 3.75, hv_lines={"steps": 4})


# A strap backed by TopMetal1 adds 0.5 x 15 mA/um to the 4 mA/um of its four metals, so 2 um holds
# 2 x 11.5 = 23 mA along it, and it is never under TopMetal1's least width.
@pytest.mark.parametrize("along, height", [(22.99, 2.0), (23.01, 2.01)])
def test_backed_strap_height(along, height):
    assert strap_height(along, backed=True) == pytest.approx(height)
    assert strap_height(along) > 5.0


def test_backed_strap_not_under_top_metal_width():
    assert strap_height(0.1, backed=True) == pytest.approx(rules.TM1_A)
    assert strap_height(0.1) == pytest.approx(STRAP_MIN)


# Each backed outer strap of a power cell carries the whole array current up through its TopVia1,
# at 0.5 x 1.4 mA a cut at 125 C.
@pytest.mark.parametrize("name", ["pa_cell_400", "pa_cell_300", "pa_cell_175"])
def test_power_cell_top_vias_carry_the_design_current(name):
    module = power_cells
    cell = module.build(name, 1.0, 2.5)
    current = module.CURRENT_DENSITY_MA_PER_UM * module.cell_sizes(name, 1.0, 2.5)[0][0]
    for strap in ("source", "drain"):
        assert cell.geometry["top_vias"][strap] * rules.DERATE_125C * rules.JMAXTV1 >= current
    for box in (cell.geometry["tie"], cell.geometry["drain_strap"]):
        assert cases.covers(cases.region(cell.cell, rules.TOPMETAL1), box)


def test_backed_pair_grows_a_strap_too_short_for_its_top_vias():
    module = power_cells
    # 300 um of LV width at 0.15 mA/um needs 65 cuts, more than one row over the 1.96 um its lateral
    # current alone needs
    cell = module.build("pa_cell_300", 1.0, 2.5)
    assert cell.geometry["strap_heights"]["source"] > strap_height(45.0 / 2, backed=True)
    assert cell.geometry["top_vias"]["source"] >= 65
