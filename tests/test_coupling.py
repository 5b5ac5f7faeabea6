"""Tests of the coupling script of the power cells."""

from pathlib import Path

import pytest

from cases.primitive_cases import load_block
from duiprimkit import rules

coupling = load_block("coupling")
power_cells = load_block("power_cells")
CASE = (Path(__file__).parent / "cases" / "coupling_cell.spice").read_text()


def pairs_of(text):
    return coupling.wanted(*coupling.couplings(text, "pa_cell_test"), "pa_cell_test")


# Reading the netlist

# The case couples MID and OUT by 0.25 pF written one way round and 0.05 pF the other, so their sum
# is 0.3 pF whichever order the extraction writes the nets in.
def test_pairs_summed_in_both_orders():
    values = pairs_of(CASE)
    assert values[("MID", "OUT")] == pytest.approx(0.30e-12)
    assert values[("MID", "VSS")] == pytest.approx(0.40459e-12)
    assert values[("IN", "OUT")] == pytest.approx(1.5e-15)


@pytest.mark.parametrize("text, value", [("9.5773e-13", 9.5773e-13), ("0.5p", 0.5e-12), ("2fF", 2e-15),
                                         ("1.5n", 1.5e-9), ("0", 0.0)])
def test_capacitance_scales(text, value):
    assert coupling.capacitance(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3e-15", "1e-15x", "-2e-15", "nan", "1pp"])
def test_garbled_capacitance_refused(text):
    with pytest.raises(coupling.CouplingError):
        coupling.capacitance(text)


def test_one_capacitor_of_a_pair_left():
    assert pairs_of(CASE.replace("Cw2 MID OUT 2.5e-13\n", ""))[("MID", "OUT")] == pytest.approx(0.05e-12)


@pytest.mark.parametrize("change, message", [
    (("Cw2 MID OUT 2.5e-13", "Cw2 MID OUT 2.5e-1x3"), "line 7: '2.5e-1x3' is not a capacitance"),
    (("Cw2 MID OUT 2.5e-13", "Cw2 MID OUT 2.5e-13 m=2"), "line 7 is a capacitor of 5 fields"),
    (("Cw2 MID OUT 2.5e-13", "Cw2 MID MID 2.5e-13"), "joins MID to itself"),
    ((".ends pa_cell_test\n", ""), "has no .ends"),
    (("pa_cell_test IN", "pa_cell_other IN"), "no subcircuit pa_cell_test"),
])
def test_garbled_netlist_refused(change, message):
    text = CASE.replace(*change)
    assert text != CASE
    with pytest.raises(coupling.CouplingError, match=message):
        pairs_of(text)


@pytest.mark.parametrize("removed, message", [
    (["Cw2 MID OUT 2.5e-13\n", "Cw3 OUT MID 5.0e-14\n"], "no capacitance from MID to OUT"),
    (["Cw4 MID VSS 4.0459e-13\n"], "no capacitance from MID to VSS"),
])
def test_missing_pair_refused(removed, message):
    text = CASE
    for line in removed:
        text = text.replace(line, "")
    with pytest.raises(coupling.CouplingError, match=message):
        pairs_of(text)


def test_absent_input_to_output_is_none():
    assert pairs_of(CASE.replace("Cw5 IN OUT 1.5f\n", ""))[("IN", "OUT")] is None


def test_missing_port_refused():
    with pytest.raises(coupling.CouplingError, match="has no port IN"):
        pairs_of(CASE.replace("pa_cell_test IN MID", "pa_cell_test GATE MID"))


# Hand estimate from the facing metal

# Sidewall coupling of Magic's extraction rules for the kit (its Magic technology description, the
# nominal style of the extract section): c / (s + offset) aF for each um of two edges that face
# each other at a space of s um on one layer.
SIDEWALL = {rules.METAL1: (28.735, -0.057), rules.METAL2: (40.981, -0.033), rules.METAL3: (37.679, -0.045),
            rules.METAL4: (49.526, 0.004), rules.METAL5: (53.129, 0.021)}


def facing_estimate(hv):
    """MID to OUT of an HV array from its neighbouring source and drain lines over the finger alone."""
    gaps = len(hv["lines"]) - 1
    bounds = hv["step_bounds"]
    total = 0.0
    for step in range(len(bounds) - 1):
        length = bounds[step + 1] - bounds[step]
        for layer, (factor, offset) in SIDEWALL.items():
            widths = hv["metal1_widths"] if layer == rules.METAL1 else hv["step_widths"]
            space = hv["pitch"] - (widths["s"][step] + widths["d"][step]) / 2
            total += gaps * length * factor / (space + offset)
    return total * 1e-18


# The estimate leaves out the gaps to the straps and fringes to other layers, and the extraction
# must lie within a third of it, which catches a factor of 2 or a pair read as another.
@pytest.mark.parametrize("hv_lines", [power_cells.HV_LINES, {}], ids=["drawn", "untapered"])
def test_extraction_against_facing_metal(tmp_path, hv_lines):
    drawn, values = coupling.drawn_couplings(tmp_path, hv_lines, cells=["pa_cell_400"])
    estimate = facing_estimate(drawn["pa_cell_400"].geometry["hv"])
    assert 0.75 < values["pa_cell_400"][("MID", "OUT")] / estimate < 1.33


def test_drawn_cells_meet_half_of_the_first_coupling(tmp_path):
    netlists = coupling.extract(tmp_path)
    values = coupling.wanted(*coupling.couplings(netlists["pa_cell_400"], "pa_cell_400"), "pa_cell_400")
    assert values[("MID", "OUT")] <= 0.48e-12
