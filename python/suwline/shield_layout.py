"""Shield layout figures"""

from pathlib import Path

from suwline.gds import layer_region, read_cell

# GDS layers of the shield
METAL1 = (8, 0)
ACTIV = (1, 0)


class LayoutError(Exception):
    """A shield layout that is missing, cannot be read, or lacks the Metal1 strips or the Activ tap."""


def merged_layer(layout, cell, gds_layer, what, path):
    """The merged region of a GDS layer over the flattened cell; an empty layer is refused."""
    region = layer_region(layout, cell, gds_layer)
    if region.is_empty():
        raise LayoutError(f"{path}: no {what} ({gds_layer[0]}/{gds_layer[1]}) in cell {cell.name}")
    return region


def holes(region):
    return sum(polygon.holes() for polygon in region.each())


def check_netlist(netlist_path, cell_name, ports=("VSS",)):
    """Refuse a netlist that does not hold the cell with the shield's ports, so that the figures belong to the circuit signed off."""
    path = Path(netlist_path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            if tuple(words[2:]) != tuple(ports):
                raise LayoutError(f"{path}: the subcircuit {cell_name} has the ports {' '.join(words[2:])}, not {' '.join(ports)}")
            return
    raise LayoutError(f"{path}: no subcircuit {cell_name}")


def shield_figures(gds_path, cell_name):
    """loops, the holes of the merged Metal1 and of the merged Activ, and coverage_pct, the merged Metal1
    as a share of the cell's bounding box."""
    path = Path(gds_path)
    layout, cell = read_cell(path, cell_name, LayoutError)

    # Merge each layer
    metal = merged_layer(layout, cell, METAL1, "Metal1 strips", path)
    tap = merged_layer(layout, cell, ACTIV, "Activ tap", path)

    # Measure the cell
    box = cell.bbox()
    return {
        "loops": holes(metal) + holes(tap),
        "coverage_pct": metal.area() / box.area() * 100,
    }
