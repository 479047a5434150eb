"""Spiral clearance and lead legs of a drawn cell"""

import argparse
import math
import sys
from pathlib import Path

from suwline import extraction
from suwline.inductance import GeometryError, read_spirals

# Lead of a spiral inside its IND marker before the outer turn, and the pad beyond the marker, um
LEAD_IN_UM = 4.0
PAD_UM = 6.0

# The plan's floorplan: trace clearance between spirals, and the right-angle leg out of a lead side, um
CLEARANCE_UM = 30.0
LEG_UM = 20.0

# Directions out of a marker's sides
OUTWARD = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}


class FloorplanError(ValueError):
    """A drawing or route file that the floorplan checks cannot read."""


def lead_side(spiral):
    """The side of the marker that carries both pins."""
    box = spiral.marker
    distances = {"left": [], "right": [], "bottom": [], "top": []}
    for x, y in spiral.pins.values():
        distances["left"].append(abs(x - box.left))
        distances["right"].append(abs(x - box.right))
        distances["bottom"].append(abs(y - box.bottom))
        distances["top"].append(abs(y - box.top))
    side = min(distances, key=lambda name: max(distances[name]))
    if max(distances[side]) > 2.0:
        raise FloorplanError(f"the spiral at {box} has its pins on no side of its marker")
    return side


def turns_box(spiral):
    """The outer turn's outline: the marker without its lead-in on the lead side, um as (left, bottom, right, top)."""
    box = spiral.marker
    left, bottom, right, top = box.left, box.bottom, box.right, box.top
    side = lead_side(spiral)
    if side == "left":
        left += LEAD_IN_UM
    elif side == "right":
        right -= LEAD_IN_UM
    elif side == "bottom":
        bottom += LEAD_IN_UM
    else:
        top -= LEAD_IN_UM
    return left, bottom, right, top


def box_gap(first, second):
    """Distance between two boxes, 0 where they touch or overlap."""
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return math.hypot(dx, dy)


def clearances(spirals):
    """Trace-to-trace distance of every pair of spirals, as (distance, first index, second index), least first."""
    boxes = [turns_box(spiral) for spiral in spirals]
    pairs = [(box_gap(boxes[i], boxes[j]), i, j) for i in range(len(boxes)) for j in range(i + 1, len(boxes))]
    return sorted(pairs)


def read_routes(path):
    """The routes of a route file as (name, width_um, [(x, y), ...]), read by the extraction's own reader."""
    try:
        routes = extraction.read_routes(path)
    except extraction.ExtractionError as error:
        raise FloorplanError(str(error)) from None
    return [(route.name, route.width_um, list(route.points)) for route in routes]


def pad_end(point, spirals):
    """The spiral and lead side whose pad a route end lies on, or None."""
    x, y = point
    for spiral in spirals:
        side = lead_side(spiral)
        box = spiral.marker
        for pin_x, pin_y in spiral.pins.values():
            if side in ("left", "right"):
                edge = box.left - PAD_UM if side == "left" else box.right + PAD_UM
                if abs(x - edge) < 0.01 and abs(y - pin_y) < 0.01:
                    return spiral, side
            else:
                edge = box.bottom - PAD_UM if side == "bottom" else box.top + PAD_UM
                if abs(y - edge) < 0.01 and abs(x - pin_x) < 0.01:
                    return spiral, side
    return None


def legs(routes, spirals):
    """Every route end on a pad as (route, straight run out of the lead side less half the width in um)."""
    found = []
    for name, width, points in routes:
        for end, after in ((points[0], points[1]), (points[-1], points[-2])):
            hit = pad_end(end, spirals)
            if hit is None:
                continue
            _, side = hit
            out = OUTWARD[side]
            run = (after[0] - end[0]) * out[0] + (after[1] - end[1]) * out[1]
            across = abs((after[0] - end[0]) * out[1]) + abs((after[1] - end[1]) * out[0])
            found.append((name, run - width / 2 if across < 1e-6 else -1.0))
    return found


def check(gds, cell, routes_path):
    """The least clearance and the shortest leg of a cell, and the pads that no route reaches."""
    try:
        spirals = read_spirals(gds, cell)
    except (GeometryError, FileNotFoundError) as error:
        raise FloorplanError(str(error)) from None
    routes = read_routes(routes_path)
    pairs = clearances(spirals)
    found = legs(routes, spirals)
    if len(found) != 2 * len(spirals):
        raise FloorplanError(f"{cell}: {len(found)} route ends on {2 * len(spirals)} spiral pads")
    return pairs, found


def main():
    parser = argparse.ArgumentParser(description="Print the least trace clearance between spirals and the shortest "
                                                 "right-angle leg out of a lead side in a drawn cell.")
    parser.add_argument("cell")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--routes", default="build/routes")
    arguments = parser.parse_args()
    try:
        pairs, found = check(Path(arguments.gds) / f"{arguments.cell}.gds", arguments.cell,
                             Path(arguments.routes) / f"{arguments.cell}.toml")
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"clearance_um = {pairs[0][0]:.3f}" if pairs else "clearance_um = inf")
    print(f"leg_um = {min(run for _, run in found):.3f}")


if __name__ == "__main__":
    main()
