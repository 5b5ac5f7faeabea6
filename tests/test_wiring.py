import gdstk
import pytest

from duiprimkit import rules
from duiprimkit.wiring import stack, wire


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def test_stack_to_top_metal2_draws_every_level_and_cut():
    cell = gdstk.Cell("stack")
    stack(cell, (0.0, 0.0, 2.0, 2.0), rules.METAL1, rules.TOPMETAL2)
    for layer in (rules.METAL1, rules.METAL2, rules.METAL3, rules.METAL4, rules.METAL5, rules.TOPMETAL1,
                  rules.TOPMETAL2):
        assert len(shapes(cell, layer)) == 1
    # 2 um less twice the TopVia2 enclosure of 0.5 um leaves room for one 0.9 um cut
    assert len(shapes(cell, rules.TOPVIA2)) == 1
    assert len(shapes(cell, rules.TOPVIA1)) == 1
    assert len(shapes(cell, rules.VIA1)) == 16


def test_stack_with_no_room_for_a_cut_refused():
    cell = gdstk.Cell("tight")
    # 1.7 um less twice 0.42 um leaves 0.86 um, room for one TopVia1 of 0.42 um, and 1.2 um for none
    stack(cell, (0.0, 0.0, 1.7, 1.7), rules.METAL4, rules.TOPMETAL1)
    with pytest.raises(ValueError, match="TopMetal1|least width"):
        stack(gdstk.Cell("narrow"), (0.0, 0.0, 1.2, 1.2), rules.METAL4, rules.TOPMETAL1)
    with pytest.raises(ValueError, match="no .* cut fits"):
        stack(gdstk.Cell("short"), (0.0, 0.0, 0.25, 0.25), rules.METAL2, rules.METAL3)


def test_stack_downwards_and_non_metal_refused():
    with pytest.raises(ValueError, match="downwards"):
        stack(gdstk.Cell("down"), (0.0, 0.0, 2.0, 2.0), rules.METAL3, rules.METAL2)
    with pytest.raises(ValueError, match="not a metal"):
        stack(gdstk.Cell("poly"), (0.0, 0.0, 2.0, 2.0), rules.GATPOLY, rules.METAL2)


@pytest.mark.parametrize("layer, least", [(rules.METAL2, rules.MN_A), (rules.TOPMETAL1, rules.TM1_A),
                                          (rules.TOPMETAL2, rules.TM2_A)])
def test_wire_at_and_below_least_width(layer, least):
    wire(gdstk.Cell("at"), layer, (0.0, 0.0, 10.0, least))
    with pytest.raises(ValueError, match="below its least width"):
        wire(gdstk.Cell("below"), layer, (0.0, 0.0, 10.0, least - rules.GRID))
