"""Guard ring and shield ring rule"""

import argparse
import sys

import klayout.db as db

from suwline import gds

# GDS layers by the kit's names
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "IND": (27, 0),
    "MIM": (36, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")

# Ring groups, the guard ring's shield stack by default
GUARD = ("Activ", "pSD")
SHIELD = "Metal1,Metal2,Metal3,Metal4,Metal5"

# Items that a ring must enclose, each the AND of its layers
#
# An rppd resistor is its body, as the kit's KLayout LVS deck defines it in its resistor derivations (POLY,
# rppd): PolyRes AND EXTBlock AND pSD AND SalBlock, the deck also taking out nSD, which no generator here
# draws. Follow the deck, so that every resistor that the kit's LVS sees is an item and a poly wire under the
# same implants is not. The deck also asks that the body touch GatPoly; a body without it is counted anyway,
# which can only add an item.
ITEMS = (
    ("MOS gate", ("GatPoly", "Activ")),
    ("rppd resistor", ("PolyRes", "EXTBlock", "pSD", "SalBlock")),
    ("MIM", ("MIM",)),
    ("spiral", ("IND",)),
)

# Items named on a ring's line before the rest are counted
NAMED = 3


class RuleError(Exception):
    """A rule that cannot run: the GDS is missing or unreadable, the cell is missing, or a layer name is unknown."""


def shield_layers(text):
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in METALS]
    if unknown:
        raise RuleError(f"unknown shield layer {', '.join(repr(name) for name in unknown)}; "
                        f"the shield takes {', '.join(METALS)}")
    return tuple(names)


def layer_region(layout, cell, name):
    """Shapes of a layer over the flattened cell; empty where the layer is missing."""
    return gds.layer_region(layout, cell, LAYERS[name])


def group_region(layout, cell, names):
    """The merged AND of the named layers, and None; or None and the reason it is empty."""
    region = None
    for name in names:
        shapes = layer_region(layout, cell, name)
        if shapes.is_empty():
            layer, datatype = LAYERS[name]
            return None, f"{name} ({layer}/{datatype}) missing in cell {cell.name}"
        region = shapes if region is None else region & shapes
    region = region.merged()
    if region.is_empty():
        return None, f"no polygon of {' AND '.join(names)} in cell {cell.name}"
    return region, None


def ring_loops(region):
    """The holes of the polygon with the largest bounding box, each as a region."""
    ring = max(region.each(), key=lambda polygon: polygon.bbox().area())
    return [db.Region(db.Polygon(list(ring.each_point_hole(number)))) for number in range(ring.holes())]


def outside_items(items, loops):
    """The (kind, polygon) items that lie inside no loop."""
    left = []
    for kind, region in items:
        for loop in loops:
            region = region.not_inside(loop)
        left.extend((kind, polygon) for polygon in region.each())
    return left


def item_names(items, dbu):
    names = []
    for kind, polygon in items[:NAMED]:
        centre = polygon.bbox().center()
        names.append(f"{kind} at ({centre.x * dbu:.1f}, {centre.y * dbu:.1f}) um")
    if len(items) > NAMED:
        names.append(f"and {len(items) - NAMED} more")
    return ", ".join(names)


def check(gds_path, cell_name, rings=1, shield=SHIELD):
    """Print each ring's line, the figures and the verdict; True when both rings pass."""
    if rings < 1:
        raise RuleError(f"--rings is {rings}; a line has at least one ring")
    groups = (("guard", GUARD), ("shield", shield_layers(shield)))
    layout, cell = gds.read_cell(gds_path, cell_name, RuleError)

    # Gather the items
    items = []
    for kind, names in ITEMS:
        region = layer_region(layout, cell, names[0])
        for name in names[1:]:
            region = region & layer_region(layout, cell, name)
        items.append((kind, region.merged()))
    count = sum(region.count() for _, region in items)

    # Check each ring
    figures = {"items": count}
    reasons = []
    outside = set()
    measured = True
    for group, names in groups:
        region, missing = group_region(layout, cell, names)
        if missing:
            print(f"{group} ring: {missing}", flush=True)
            reasons.append(f"{group} ring: {missing}")
            measured = False
            continue
        loops = ring_loops(region)
        left = outside_items(items, loops)
        outside.update(left)
        figures[f"{group}_loops"] = len(loops)
        plural = "loop" if len(loops) == 1 else "loops"
        noun = "item" if len(left) == 1 else "items"
        if len(loops) != rings:
            reasons.append(f"{group} ring has {len(loops)} {plural}, not {rings}")
        if left:
            reasons.append(f"{len(left)} {noun} outside the {group} ring")
            print(f"{group} ring: {len(loops)} {plural}, {len(left)} {noun} outside: {item_names(left, layout.dbu)}",
                  flush=True)
        else:
            print(f"{group} ring: {len(loops)} {plural}, nothing outside", flush=True)

    # Print the figures
    # Leave out the outside count when a ring is missing, as its loops are left out: in a cell without items
    # it would be a zero that a bench could take for a pass.
    if measured:
        figures["outside"] = len(outside)
    figures["rings"] = rings
    for name, value in figures.items():
        print(f"{name} = {value}")

    # Give the verdict
    if reasons:
        print(f"ring rule: fail: {'; '.join(reasons)}", flush=True)
        return False
    print("ring rule: pass", flush=True)
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m suwline.ring_rule",
        description="Check that the p+ guard ring and the metal shield ring are closed around every MOS gate, "
                    "rppd resistor, MIM and spiral of a cell.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("cell", help="cell to check, read with its subcells")
    parser.add_argument("--rings", type=int, default=1, help="loops each ring must have (default 1; 2 for a tiled pair)")
    parser.add_argument("--shield", default=SHIELD, help=f"comma list of the shield ring's metals (default {SHIELD})")
    arguments = parser.parse_args(argv)
    try:
        passed = check(arguments.gds, arguments.cell, arguments.rings, arguments.shield)
    except RuleError as error:
        print(f"ring rule: fail: {error}", flush=True)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
