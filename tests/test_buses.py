import gdstk
import pytest

from blocks.pa_stage import buses
from cases import bus_cases
from cases.primitive_cases import load_block
from duiprimkit import rules

stage = load_block("stage")
SPANS = {"left": (0.0, 40.0), "right": (60.0, 100.0)}
BAND = (-1.0, 20.0)


def cuts(path, width, currents, **options):
    layout, cell = bus_cases.two_cells(path, width, **options)
    return buses.bus_cuts(layout, cell, "RFOUT", SPANS, currents, BAND)


# Currents by hand

def test_design_currents():
    assert buses.cell_currents() == pytest.approx({"pa_cell_400": 60.0, "pa_cell_300": 45.0, "pa_cell_175": 26.25})


def test_cut_current_by_hand():
    currents = {"left": 40.0, "right": 20.0}
    assert buses.cut_current(10.0, SPANS, currents, 50.0) == pytest.approx(10.0)
    assert buses.cut_current(50.0, SPANS, currents, 50.0) == pytest.approx(40.0)
    assert buses.cut_current(55.0, SPANS, currents, 50.0) == pytest.approx(20.0)
    assert buses.cut_current(90.0, SPANS, currents, 50.0) == pytest.approx(5.0)
    assert buses.cut_current(30.0, SPANS, currents, 80.0) == pytest.approx(30.0)
    assert buses.cut_current(70.0, SPANS, currents, 80.0) == pytest.approx(40.0 + 5.0)


def test_capacity_by_hand():
    # 2 um of TopMetal1 and 3 um of TopMetal2 carry 15 * 2 + 16 * 3 = 78 mA at 105 C and half at 125 C
    assert buses.capacity_ma(2.0, 3.0) == pytest.approx(39.0)
    assert buses.topmetal2_needed(39.0, 2.0) == pytest.approx(3.0)
    assert buses.topmetal2_needed(10.0, 2.0) == 0.0


# A bus just too narrow for its current

@pytest.mark.parametrize("width, overloaded", [(5.0, False), (4.99, True)])
def test_bus_just_too_narrow(tmp_path, width, overloaded):
    # 40 mA reaches the label from the left and needs 40 / 8 = 5 um of TopMetal2 at 125 C
    rows = cuts(tmp_path / "bus.gds", width, {"left": 40.0, "right": 20.0})
    assert bool(buses.overloaded(rows)) == overloaded


@pytest.mark.parametrize("left, right", [(40.0, 20.0), (20.0, 40.0)])
def test_label_takes_the_greater_side(tmp_path, left, right):
    # The label stands in the gap, where the bus must carry the greater of its two sides
    rows = cuts(tmp_path / "bus.gds", 4.0, {"left": left, "right": right})
    [at_label] = [row for row in rows if row[0] == 50.0]
    assert at_label[1] == pytest.approx(40.0)
    assert buses.overloaded(rows)
    assert not buses.overloaded(cuts(tmp_path / "wide.gds", 5.0, {"left": left, "right": right}))


def test_topmetal1_off_the_net_does_not_count(tmp_path):
    layout, cell = bus_cases.bus(tmp_path / "bus.gds", [(rules.TOPMETAL2, (0.0, 0.0, 100.0, 3.5)),
                                                        (rules.TOPMETAL1, (0.0, 0.0, 100.0, 1.6))],
                                 [(rules.TOPMETAL2, "RFOUT", 50.0, 1.75)])
    rows = buses.bus_cuts(layout, cell, "RFOUT", SPANS, {"left": 40.0, "right": 20.0}, BAND)
    assert buses.overloaded(rows) and rows[0][2] == 0.0


def test_topmetal1_under_the_bus_counts(tmp_path):
    # 1.6 um of TopMetal1 carries 12 mA at 125 C, so 3.5 um of TopMetal2 beside it carry 40 mA
    rows = cuts(tmp_path / "bus.gds", 3.5, {"left": 40.0, "right": 20.0}, topmetal1=1.6)
    assert not buses.overloaded(rows)
    rows = cuts(tmp_path / "narrow.gds", 3.49, {"left": 40.0, "right": 20.0}, topmetal1=1.6)
    assert buses.overloaded(rows)


def test_missing_label_fails(tmp_path):
    layout, cell = bus_cases.bus(tmp_path / "bus.gds", [(rules.TOPMETAL2, (0.0, 0.0, 100.0, 5.0))],
                                 [(rules.TOPMETAL2, "VSS", 50.0, 2.5)])
    with pytest.raises(buses.BusError, match="no RFOUT label"):
        buses.bus_cuts(layout, cell, "RFOUT", SPANS, {"left": 1.0, "right": 1.0}, BAND)


def test_label_off_its_metal_fails(tmp_path):
    layout, cell = bus_cases.bus(tmp_path / "bus.gds", [(rules.TOPMETAL2, (0.0, 0.0, 100.0, 5.0))],
                                 [(rules.TOPMETAL2, "RFOUT", 50.0, 9.0)])
    with pytest.raises(buses.BusError):
        buses.bus_cuts(layout, cell, "RFOUT", SPANS, {"left": 1.0, "right": 1.0}, BAND)


def test_empty_strap_fails():
    with pytest.raises(buses.BusError, match="empty strap"):
        buses.cut_current(10.0, {"left": (40.0, 40.0)}, {"left": 1.0}, 50.0)


# The drawn stage

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    _, layout, _ = bus_cases.drawn_stage(stage, tmp_path_factory.mktemp("buses") / "pa_stage.gds")
    return layout, layout.cell("pa_stage"), stage.place_cells(gdstk.Cell("scratch"))


@pytest.mark.parametrize("net, strap", [("RFOUT", "drain_strap"), ("VSS", "source_strap")])
def test_stage_buses_carry_the_design_current(drawn, net, strap):
    layout, cell, placed = drawn
    spans = {name: (placed[suffix][strap][0], placed[suffix][strap][2]) for name, suffix in stage.SUFFIX.items()}
    # Within the cells' height the two nets have no metal that runs across the bus
    band = (0.0, max(geometry["ring"][3] for geometry in placed.values()))
    rows = buses.bus_cuts(layout, cell, net, spans, buses.cell_currents(), band)
    assert not buses.overloaded(rows), [tuple(round(value, 3) for value in row) for row in buses.overloaded(rows)[:5]]

    # Each channel between cells carries the design current of the cells beyond it
    channel_400 = sum(placed["300"]["channel"]) / 2
    channel_175 = sum(placed["175"]["channel"]) / 2
    def current_at(x):
        return min(rows, key=lambda row: abs(row[0] - x))[1]

    assert current_at(channel_400) == pytest.approx(60.0)
    assert current_at(channel_175) == pytest.approx(26.25)
