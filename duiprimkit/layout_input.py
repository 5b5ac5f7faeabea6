"""The flattened top cell of a GDS file, for the geometric checks."""

import os

import klayout.db as db


class LayoutError(Exception):
    pass


def flat_top(path, cell_name=None):
    """The layout and its named cell, or its only top cell, flattened."""
    if not os.path.isfile(path):
        raise LayoutError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"no cell named {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} needs exactly one top cell or a cell name, it has {len(tops)} ({names})")
        top = tops[0]
    top.flatten(True)
    return layout, top
