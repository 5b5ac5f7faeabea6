import klayout.db as db
import pytest

from cases import bus_cases
from cases.primitive_cases import load_block
from duiprimkit import rules

stage = load_block("stage")
PINS = ["RFIN", "RFOUT", "VDD", "VSS", "ENA", "ENB", "ENC", "TEMP_P", "TEMP_N", "PROC"]
# Inner nets labelled where the benches read them
PROBES = ["gate400", "gate300", "gate175"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return bus_cases.drawn_stage(stage, tmp_path_factory.mktemp("stage") / "pa_stage.gds")


def test_every_pin_and_probe_labelled_once_on_its_metal_in_the_top_cell(drawn):
    top, layout, _ = drawn
    texts = {layer: metal for metal, layer in rules.TEXT_OF.items()}
    found = {}
    for text in top.labels:
        metal = texts[(text.layer, text.texttype)]
        found.setdefault(text.text, []).append((metal, text.origin))
    assert sorted(found) == sorted(PINS + PROBES)
    cell = layout.cell("pa_stage")
    for name, places in found.items():
        [(metal, (x, y))] = places
        region = db.Region(cell.begin_shapes_rec(layout.layer(*metal)))
        point = db.Box(db.Point(round(x / layout.dbu), round(y / layout.dbu)), db.Point(round(x / layout.dbu) + 1,
                                                                                        round(y / layout.dbu) + 1))
        assert not (region & db.Region(point)).is_empty(), f"{name} lies off its metal"


def test_monitor_place_holds_only_its_pins(drawn):
    _, layout, places = drawn
    x0, y0, x1, y1 = (round(value / layout.dbu) for value in places["monitor"])
    place = db.Region(db.Box(x0, y0, x1, y1))
    cell = layout.cell("pa_stage")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        inside = db.Region(cell.begin_shapes_rec(index)) & place
        if (info.layer, info.datatype) == rules.METAL2:
            assert inside.count() == 3
        else:
            assert inside.is_empty(), f"layer {info.layer}/{info.datatype} reaches into the monitor's place"


def test_stage_drawn_with_a_narrower_cell(monkeypatch):
    # The finger fault draws the 300 cell at half its width, which leaves a gap before the next channel
    monkeypatch.setitem(stage.power_cells.RATIO, "pa_cell_300", 6)
    top, _ = stage.draw()
    assert top.bounding_box() is not None


def test_capacitors_lie_over_the_decoupling_and_its_lines_stop_below_metal5(drawn):
    _, layout, places = drawn
    x0, y0, x1, y1 = places["decoupling"]
    assert len(places["capacitors"]) == 4
    for box in places["capacitors"]:
        assert x0 <= box[0] and box[2] <= x1 and y0 <= box[1] and box[3] <= y1, f"{box} reaches off the decoupling"
    array = layout.cell("decoupling_array")
    for layer in (rules.METAL4, rules.METAL5, rules.VIA3, rules.VIA4):
        assert db.Region(array.begin_shapes_rec(layout.layer(*layer))).is_empty()
    fingers = sum(1 for instance in layout.cell("pa_stage").each_inst() if instance.cell.name == "decoupling_array")
    assert fingers * stage.DECOUPLING[2] == 170


# Worked by hand: columns of 2 um from 0 to 10 um, 5 um apart, stepping on by 0.5 um past a blocked span
@pytest.mark.parametrize("blocked, columns", [
    ([], [0.0, 5.0]),
    ([(3.0, 4.0)], [0.0, 5.0]),
    ([(2.0, 3.0)], [0.0, 5.0]),
    ([(1.99, 3.0)], [3.0, 8.0]),
    ([(-1.0, 11.0)], []),
    ([(6.0, 7.0), (1.0, 2.0)], [2.0, 7.0]),
    ([(1.0, 2.0), (6.0, 7.0)], [2.0, 7.0]),
    ([(1.0, 2.0), (6.01, 7.0)], [2.0, 7.0]),
    ([(1.0, 2.0), (5.99, 7.0)], [2.0, 7.0]),
    ([(1.0, 2.0), (3.99, 7.0)], [7.0]),
])
def test_free_columns_keep_off_blocked_spans(blocked, columns):
    assert stage.free_columns(blocked, 0.0, 10.0, 2.0, 5.0) == columns
