"""Nets of a flattened cell's metal stack, found from their labels, for the ring and latch-up checks."""

import klayout.db as db

from duiprimkit import rules

# Conductors from Metal1 to TopMetal2, each cut between its two metals, so that a cell tied to VSS
# only through the upper metals of a whole stage counts as tied
METALS = [rules.METAL1, rules.VIA1, rules.METAL2, rules.VIA2, rules.METAL3, rules.VIA3, rules.METAL4, rules.VIA4,
          rules.METAL5, rules.TOPVIA1, rules.TOPMETAL1, rules.TOPVIA2, rules.TOPMETAL2]
LABELLED = [rules.METAL1, rules.METAL2, rules.METAL3, rules.METAL4, rules.METAL5, rules.TOPMETAL1, rules.TOPMETAL2]


def labelled_nets(layout, top, net):
    """Net extraction over Metal1 to TopMetal2, returning the extractor, its Metal1 layer and the
    cluster ids of nets labelled net."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [extractor.make_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}") for layer in METALS]
    for lower, upper in zip(layers, layers[1:]):
        extractor.connect(lower, upper)
    for conductor in layers:
        extractor.connect(conductor)
    extractor.extract_netlist()

    # A label counts only where it lies on its own metal
    labelled = set()
    for metal in LABELLED:
        conductor = layers[METALS.index(metal)]
        for text in db.Texts(top.begin_shapes_rec(layout.layer(*rules.TEXT_OF[metal]))).each():
            if text.string == net:
                found = extractor.probe_net(conductor, text.position())
                if found is not None:
                    labelled.add(found.cluster_id)
    return extractor, layers[0], labelled


def on_net(extractor, metal1_layer, labelled, point):
    """Whether the Metal1 at point is on one of the labelled nets."""
    found = extractor.probe_net(metal1_layer, point)
    return found is not None and found.cluster_id in labelled
