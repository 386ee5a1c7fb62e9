"""Reads a GDS layout and picks its top cell for the layout rule scripts."""

import os

import klayout.db as db


def read(path, top_name, fail):
    """Returns the layout and the named top cell, or the only one; calls fail otherwise."""
    if not os.path.isfile(path):
        fail(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    if top_name:
        if not layout.has_cell(top_name):
            fail(f"{path} has no cell {top_name}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells; name one")
    return layout, tops[0]
