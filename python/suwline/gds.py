"""GDS cells and layers"""

from pathlib import Path

import klayout.db as db


class GdsError(Exception):
    """A GDS file that is missing, empty or unreadable, or lacks the cell asked for."""


def read_cell(gds_path, cell_name, error=GdsError):
    """The layout of a GDS file and its named cell; anything missing or unreadable raises error."""
    path = Path(gds_path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise error(f"{path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: klayout cannot read the file ({failure})") from failure
    cell = layout.cell(cell_name)
    if cell is None:
        raise error(f"{path}: no cell {cell_name}")
    return layout, cell


def layer_region(layout, cell, gds_layer):
    """The merged shapes of a (layer, datatype) over the flattened cell; empty where the layer is missing."""
    index = layout.find_layer(*gds_layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
