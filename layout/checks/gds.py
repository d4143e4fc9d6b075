# Reading a GDS for our layout checks, and the fault they raise

import os

import klayout.db as db


class Miss(Exception):
    pass


def read(path):
    """The layout and its one top cell, in a database unit of 1 nm."""
    if not os.path.isfile(path):
        raise Miss(f"{path}: not a readable GDS (no such file)")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Miss(f"{path}: not a readable GDS ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Miss(f"{path}: {len(tops)} top cells, where one is expected")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise Miss(f"{path}: a database unit of {layout.dbu} um, where 0.001 is expected")
    return layout, tops[0]
