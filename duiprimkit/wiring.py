"""Wires and via stacks between the metals of SG13G2, from Metal1 to TopMetal2."""

from . import rules
from .shapes import rect, square_array

LEVELS = (rules.METAL1, rules.METAL2, rules.METAL3, rules.METAL4, rules.METAL5, rules.TOPMETAL1, rules.TOPMETAL2)

# Cut under each level: layer, size, space and the enclosure that both metals keep on every side. The
# enclosures are the endcap values, so a cut array may sit anywhere in a box.
CUT_UNDER = {
    rules.METAL2: (rules.VIA1, rules.V1_A, rules.V1_B1, max(rules.V1_C1, rules.MN_C1)),
    rules.METAL3: (rules.VIA2, rules.VN_A, rules.VN_B1, rules.VN_C1),
    rules.METAL4: (rules.VIA3, rules.VN_A, rules.VN_B1, rules.VN_C1),
    rules.METAL5: (rules.VIA4, rules.VN_A, rules.VN_B1, rules.VN_C1),
    rules.TOPMETAL1: (rules.TOPVIA1, rules.TV1_A, rules.TV1_B, max(rules.TV1_C, rules.TV1_D)),
    rules.TOPMETAL2: (rules.TOPVIA2, rules.TV2_A, rules.TV2_B, max(rules.TV2_C, rules.TV2_D)),
}

LEAST_WIDTH = {rules.METAL1: rules.M1_A, rules.METAL2: rules.MN_A, rules.METAL3: rules.MN_A, rules.METAL4: rules.MN_A,
               rules.METAL5: rules.MN_A, rules.TOPMETAL1: rules.TM1_A, rules.TOPMETAL2: rules.TM2_A}


def level(layer):
    if layer not in LEVELS:
        raise ValueError(f"layer {layer} is not a metal")
    return LEVELS.index(layer)


def wire(cell, layer, box):
    """One rectangle of metal, refused below the layer's least width."""
    narrow = min(box[2] - box[0], box[3] - box[1])
    if narrow < LEAST_WIDTH[layer] - 1e-9:
        raise ValueError(f"a wire of {narrow:.3f} um on layer {layer} is below its least width {LEAST_WIDTH[layer]} um")
    return rect(cell, layer, *box)


def stack(cell, box, lower, upper):
    """Every metal from lower to upper over box, joined by full arrays of each cut; returns box.

    A cut that does not fit in the box is refused, since the stack would be open there.
    """
    first, last = level(lower), level(upper)
    if first > last:
        raise ValueError(f"stack from {lower} up to {upper} runs downwards")
    for layer in LEVELS[first:last + 1]:
        wire(cell, layer, box)
    for layer in LEVELS[first + 1:last + 1]:
        cut, size, space, enclosure = CUT_UNDER[layer]
        inside = (box[0] + enclosure, box[1] + enclosure, box[2] - enclosure, box[3] - enclosure)
        if square_array(cell, cut, inside, size, space) == 0:
            raise ValueError(f"no {cut} cut fits in the stack box {box}")
    return box
