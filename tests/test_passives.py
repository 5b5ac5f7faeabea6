import math
from fractions import Fraction

import pytest

from cases import passive_cases
from cases import primitive_cases as cases
from duiprimkit import rules
from duiprimkit.cmim_bank import UNIT_CMAX, cmim_bank, unit_capacitance_ff
from duiprimkit.passive_cell import bank_cell, divider_cell
from duiprimkit.rppd_divider import HEAD, SHEET_AT_CORNER, body_resistance, rppd_divider, tap_nodes

passive_cells = cases.load_block("passive_cells")


# cap_cmim bank parameters

@pytest.mark.parametrize("w, l, columns, rows, message", [
    (1.135, 5.0, 1, 1, r"unit w = 1.135 um is below 1.14 um"),
    (5.0, 1.135, 1, 1, r"unit l = 1.135 um is below 1.14 um"),
    (1.14, 1.14, 1, 1, r"unit area 1.2996 um2 is below 1.3 um2 \(MIM.f\)"),
    (75.005, 75.0, 1, 1, r"above 5625.0 um2 \(MIM.g\)"),
    (73.0, 73.0, 1, 1, r"above the kit's cmim limit of 8.0 pF"),
    (5.0, 5.002, 1, 1, "off the 0.005 um grid"),
    (5.0, 5.0, -1, 1, "columns must be a whole number of at least 1"),
    (5.0, 5.0, 2, 0, "rows must be a whole number of at least 1"),
    (5.0, 5.0, 2.0, 1, "columns must be a whole number"),
    (5.0, 5.0, True, 1, "columns must be a whole number"),
])
def test_bank_refuses_illegal_parameters(w, l, columns, rows, message):
    with pytest.raises(ValueError, match=message):
        cmim_bank(w, l, columns, rows)


# 72.95 x 73 um is 7.988 pF with its perimeter, just under the kit's 8 pF, and 73 x 73 um above.
# The capacitance limit binds before MIM.g, so no unit reaches 5625 um2.
@pytest.mark.parametrize("w, l", [(1.14, 1.145), (72.95, 73.0)])
def test_bank_takes_units_just_inside_the_limits(w, l):
    bank = cmim_bank(w, l, 1, 1)
    assert len(bank.geometry["units"]) == 1


def test_largest_unit_capacitance_by_hand():
    # 72.95 x 73 um: 1.5 fF/um2 x 5325.35 um2 = 7988.025 fF and 0.04 fF/um x 291.9 um = 11.676 fF
    assert unit_capacitance_ff(72.95, 73.0) == pytest.approx(7988.025 + 11.676, abs=1e-6)
    assert unit_capacitance_ff(73.0, 73.0) > UNIT_CMAX * 1000


# cap_cmim bank layout and subcircuit

def test_bank_subcircuit_repeats_one_cap_per_unit():
    bank = cmim_bank(5.0, 4.0, 3, 2, name="bank")
    devices = cases.devices(bank.subcircuit)
    assert len(devices) == 6
    for nets, model, parameters in devices.values():
        assert model == "cap_cmim"
        assert nets == ("top", "bottom")
        assert parameters == {"w": Fraction(5, 10**6), "l": Fraction(4, 10**6)}
    assert bank.subcircuit.splitlines()[0] == ".subckt bank top bottom"
    assert "m=" not in bank.subcircuit.lower()


def test_bank_plates_cover_every_unit():
    bank = cmim_bank(5.0, 4.0, 3, 2)
    mim = cases.region(bank.cell, rules.MIM)
    vias = cases.region(bank.cell, rules.VMIM)
    top = cases.region(bank.cell, rules.TOPMETAL1).merged()
    bottom = cases.region(bank.cell, rules.METAL5).merged()
    assert mim.count() == 6 and top.count() == 1 and bottom.count() == 1
    assert mim.space_check(round(rules.MIM_B / cases.DBU)).is_empty()
    assert (mim.sized(round(rules.MIM_C / cases.DBU)) - bottom).is_empty()
    assert (vias.sized(round(rules.MIM_D / cases.DBU)) - mim).is_empty()
    assert (vias.sized(round(rules.TV1_D / cases.DBU)) - top).is_empty()
    for unit in mim.each():
        assert vias.interacting(cases.db.Region(unit)).count() == bank.geometry["vias_per_unit"] > 0


# The least unit, 1.14 um across, would get a top plate of 1.14 + 2 x 0.06 = 1.26 um, under TM1.a.
@pytest.mark.parametrize("w, l, columns, rows", [(1.14, 1.145, 1, 1), (1.14, 1.145, 1, 3), (1.2, 8.0, 6, 1)])
def test_top_plate_meets_topmetal1_width(w, l, columns, rows):
    x0, y0, x1, y1 = cmim_bank(w, l, columns, rows).geometry["top_plate"]
    assert min(x1 - x0, y1 - y0) >= rules.TM1_A - 1e-9


def test_bank_ports_on_their_plates():
    bank = cmim_bank(5.0, 5.0, 2, 1)
    top = cases.region(bank.cell, rules.TOPMETAL1)
    bottom = cases.region(bank.cell, rules.METAL5)
    assert [port.layer for port in bank.port("top")] == [rules.TOPMETAL1]
    assert cases.covers(top, bank.port("top")[0].box)
    assert all(cases.covers(bottom, port.box) for port in bank.port("bottom"))
    # the tabs stand clear of the top plate, so a via stack can land on them
    assert all((cases.box_region(port.box) & top).is_empty() for port in bank.port("bottom"))


# rppd divider parameters

@pytest.mark.parametrize("w, l, bodies, taps, message", [
    (0.495, 5.0, 4, {}, r"body w = 0.495 um is below 0.5 um \(Rppd.a\)"),
    (1.0, 0.495, 4, {}, r"body l = 0.495 um is below 0.5 um \(Rppd.e\)"),
    (1.0, 5.002, 4, {}, "off the 0.005 um grid"),
    (1.0, 5.0, -2, {}, "the body count must be a whole number of at least 1"),
    (1.0, 5.0, 0, {}, "the body count must be a whole number of at least 1"),
    (1.0, 5.0, 4.0, {}, "the body count must be a whole number"),
    (1.0, 5.0, 8, {"tap": 0.3}, r"no whole number of the 8 bodies makes the ratio 0.3; the nearest is 2/8"),
    (1.0, 5.0, 8, {"tap": 0.0}, "between 0 and 1"),
    (1.0, 5.0, 8, {"tap": 1.0}, "between 0 and 1"),
    (1.0, 5.0, 8, {"tap": -0.25}, "between 0 and 1"),
    (1.0, 5.0, 8, {"tap": "0.25"}, "must be a number"),
    (1.0, 5.0, 8, {"low": 0.25, "high": 2 / 8}, "two taps name the same node"),
    (1.0, 5.0, 8, {"top": 0.25}, "is taken"),
    (1.0, 5.0, 8, {"n3": 0.25}, "is taken"),
])
def test_divider_refuses_illegal_parameters(w, l, bodies, taps, message):
    with pytest.raises(ValueError, match=message):
        rppd_divider(w, l, bodies, taps)


@pytest.mark.parametrize("bodies, ratio, node", [(8, 0.25, 2), (8, 0.625, 5), (3, Fraction(1, 3), 1),
                                                 (7, 6 / 7, 6)])
def test_tap_nodes(bodies, ratio, node):
    assert tap_nodes(bodies, {"tap": ratio}) == {"tap": node}


# rppd divider layout and subcircuit

@pytest.mark.parametrize("bodies", [1, 2, 5, 8])
def test_divider_subcircuit_joins_bodies_in_series(bodies):
    divider = rppd_divider(1.0, 5.0, bodies, {} if bodies < 2 else {"tap": 1 / bodies})
    devices = cases.devices(divider.subcircuit)
    assert len(devices) == bodies
    chain = [nets for nets, model, parameters in devices.values()]
    assert all(model == "rppd" for _, model, _ in devices.values())
    assert chain[0][1] == "bottom" and chain[-1][0] == "top"
    assert all(chain[index][0] == chain[index + 1][1] for index in range(bodies - 1))
    assert all(nets[2] == "b" for nets in chain)
    assert "m=" not in divider.subcircuit.lower()


def test_divider_draws_every_layer_of_the_kit_rppd():
    divider = rppd_divider(1.0, 5.0, 4, {"tap": 0.5})
    poly = cases.region(divider.cell, rules.GATPOLY)
    body = cases.region(divider.cell, rules.POLYRES)
    salblock = cases.region(divider.cell, rules.SALBLOCK)
    implant = cases.region(divider.cell, rules.PSD)
    block = cases.region(divider.cell, rules.EXTBLOCK)
    contacts = cases.region(divider.cell, rules.CONT)
    assert poly.count() == body.count() == 4
    assert (body - (poly & salblock & implant & block)).is_empty()
    for layer, enclosure in ((implant, rules.RPPD_B), (block, rules.RPPD_D)):
        assert (poly.sized(round(enclosure / cases.DBU)) - layer).is_empty()
    # Rppd.c is both a least and a greatest space
    gap = round(rules.RPPD_C / cases.DBU)
    assert salblock.separation_check(contacts, gap).is_empty()
    assert not salblock.separation_check(contacts, gap + 1).is_empty()
    assert (contacts - poly).is_empty()


def test_divider_bodies_are_straight_at_the_drawn_length():
    divider = rppd_divider(1.0, 5.0, 4)
    for body in cases.region(divider.cell, rules.POLYRES).each():
        assert body.is_box()
        assert body.bbox().height() * cases.DBU == pytest.approx(5.0)
        assert body.bbox().width() * cases.DBU == pytest.approx(1.0)
    for poly in cases.region(divider.cell, rules.GATPOLY).each():
        assert poly.bbox().height() * cases.DBU == pytest.approx(5.0 + 2 * HEAD)


def test_divider_ports_sit_on_their_nodes():
    divider = rppd_divider(1.0, 5.0, 8, {"low": 0.25, "high": 0.625})
    metal = cases.region(divider.cell, rules.METAL1)
    contacts = cases.region(divider.cell, rules.CONT)
    expected_contacts = {"bottom": 1, "low": 2, "high": 2, "top": 1}
    per_head = contacts.count() // 16
    for name, heads in expected_contacts.items():
        [port] = divider.port(name)
        assert cases.covers(metal, port.box)
        node = metal.merged().interacting(cases.box_region(port.box))
        assert contacts.interacting(node).count() == heads * per_head
    # node 2 joins bodies 1 and 2 at the bottom, node 5 bodies 4 and 5 at the top
    assert divider.port("low")[0].box[3] < 0 < divider.port("high")[0].box[1]


def test_divider_pins_lie_half_a_gap_past_their_heads():
    divider = rppd_divider(1.0, 5.0, 8, {"low": 0.25, "high": 0.625})
    pitch = divider.geometry["pitch"]
    gap = pitch - 1.0
    middles = {name: (port.box[0] + port.box[2]) / 2 for port in divider.ports for name in [port.name]}
    assert middles["bottom"] == pytest.approx(-gap / 2)
    assert middles["low"] == pytest.approx(pitch + 1.0 + gap / 2)
    assert middles["high"] == pytest.approx(4 * pitch + 1.0 + gap / 2)
    assert middles["top"] == pytest.approx(7 * pitch + 1.0 + gap / 2)


def test_divider_nodes_do_not_touch():
    divider = rppd_divider(1.0, 5.0, 8)
    metal = cases.region(divider.cell, rules.METAL1)
    assert metal.merged().count() == 9
    assert metal.space_check(round(rules.M1_E / cases.DBU)).is_empty()


# Hand calculations against the kit's models in ngspice

def test_bank_capacitance_against_hand_calculation(tmp_path):
    # 2 x 3 units of 5 x 4 um: 6 x (1.5 x 20 + 0.04 x 18) fF = 6 x 30.72 fF = 184.32 fF
    bank = cmim_bank(5.0, 4.0, 2, 3, name="bank")
    assert bank.geometry["capacitance_ff"] == pytest.approx(184.32)
    deck = passive_cases.capacitance_deck(bank.subcircuit, "bank")
    simulated = passive_cases.simulate(deck, tmp_path, ["capacitance"])["capacitance"] * 1e15
    assert simulated == pytest.approx(184.32, rel=0.005)


def test_divider_resistance_and_taps_against_hand_calculation(tmp_path):
    # one body of 1 x 5 um: 260 ohm x 5 / 1.012 + 2 x 35 ohm um / 1 um = 1284.58 + 70 = 1354.58 ohm
    divider = rppd_divider(1.0, 5.0, 8, {"low": 0.25, "high": 0.625}, name="divider")
    assert body_resistance(1.0, 5.0) == pytest.approx(1354.585, abs=1e-3)
    ports = passive_cases.subcircuit_ports(divider.subcircuit)
    deck = passive_cases.resistance_deck(divider.subcircuit, "divider", ports, ["low", "high"])
    values = passive_cases.simulate(deck, tmp_path, ["resistance", "tap_low", "tap_high"])
    assert values["resistance"] == pytest.approx(8 * 1354.585, rel=0.005)
    assert values["tap_low"] == pytest.approx(0.25, abs=1e-6)
    assert values["tap_high"] == pytest.approx(0.625, abs=1e-6)


# A divider keeps one ratio at every corner, which is why it cannot bias the cascode gate alone
# (Design review of the plan, finding S1). By hand, a body of 1 x 5 um is 286 x 5 / 1.012 + 70 =
# 1483.04 ohm at res_wcs and 234 x 5 / 1.012 + 70 = 1226.13 ohm at res_bcs.
@pytest.mark.parametrize("corner, body", [("res_wcs", 1483.04), ("res_bcs", 1226.13)])
def test_divider_ratio_holds_at_the_resistor_corners(tmp_path, corner, body):
    assert body_resistance(1.0, 5.0, SHEET_AT_CORNER[corner]) == pytest.approx(body, abs=0.01)
    divider = rppd_divider(1.0, 5.0, 8, {"low": 0.25, "high": 0.625}, name="divider")
    ports = passive_cases.subcircuit_ports(divider.subcircuit)
    deck = passive_cases.resistance_deck(divider.subcircuit, "divider", ports, ["low", "high"], corner)
    values = passive_cases.simulate(deck, tmp_path, ["resistance", "tap_low", "tap_high"])
    assert values["resistance"] == pytest.approx(8 * body, rel=0.005)
    assert values["tap_low"] == pytest.approx(0.25, abs=1e-6)
    assert values["tap_high"] == pytest.approx(0.625, abs=1e-6)


def test_simulation_without_the_value_fails(tmp_path):
    deck = "* no print\nV1 a 0 dc 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="printed 0 values of resistance"):
        passive_cases.simulate(deck, tmp_path, ["resistance"])


def test_simulation_of_a_broken_deck_fails(tmp_path):
    deck = "* unknown model\nX1 a 0 nokit_cap\nV1 a 0 dc 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        passive_cases.simulate(deck, tmp_path, ["v(a)"])


# Test cells

def test_test_cells_match_their_schematics():
    built = {name: bank_cell(name, *size) for name, size in passive_cells.BANKS.items()}
    divider = passive_cells.DIVIDER
    built[divider["name"]] = divider_cell(**divider, bulk="VSS")
    for name, cell in built.items():
        schematic = (cases.PA_STAGE / f"{name}.spice").read_text()
        ours = sorted((model, tuple(sorted(parameters.items()))) for _, model, parameters in
                      cases.devices(cell.subcircuit).values())
        theirs = sorted((model, tuple(sorted(parameters.items()))) for _, model, parameters in
                        cases.devices(schematic).values())
        assert ours == theirs, name


def test_divider_test_cell_taps_are_unequal():
    taps = passive_cells.DIVIDER["taps"]
    assert len(taps) == 2 and len(set(taps.values())) == 2
    assert not math.isclose(sum(taps.values()), 1.0)
