"""Partial inductance of drawn bars"""

import math
import os
import re
from collections import deque
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import klayout.db as db

MU0 = 4e-7 * math.pi

# Greenhouse's geometric mean distance of a rectangle's section, as a share of width plus thickness
SECTION_GMD = 0.2235

# GDS layers of the spiral
IND_MARKER = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TOP_METAL2_GDS = (134, 0)
TOP_METAL1_GDS = (126, 0)
TOP_VIA2_GDS = (133, 0)

ITF_FILE = Path("ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")


class GeometryError(Exception):
    """A drawn spiral that cannot be read as a single chain of bars from LA to LB."""


@dataclass(frozen=True)
class Layer:
    name: str
    z_bottom_um: float
    thickness_um: float


# TopMetal stack of sg13g2_typ.itf
# Heights count from the bottom of Activ, the silicon surface: the 0.4 um Trench listed below it lies
# in the silicon, and counting it would put TopMetal1 at 6.83 um. oxTopMetal2 is listed twice, as two
# 1.5 um layers that together cover the 3.0 um of TopMetal2; both lie above its bottom, so neither
# entry moves a conductor.
TOP_METAL2 = Layer("TopMetal2", 11.23, 3.0)
TOP_METAL1 = Layer("TopMetal1", 6.43, 2.0)


@dataclass(frozen=True)
class Bar:
    """A straight, axis-aligned piece of conductor; the current flows from start to end (um)."""

    start: tuple[float, float]
    end: tuple[float, float]
    width_um: float
    layer: Layer

    def __post_init__(self):
        object.__setattr__(self, "start", (float(self.start[0]), float(self.start[1])))
        object.__setattr__(self, "end", (float(self.end[0]), float(self.end[1])))
        if (self.start[0] != self.end[0]) == (self.start[1] != self.end[1]):
            raise ValueError(f"bar {self.start} to {self.end} is not along x or y, or has no length")
        if self.width_um <= 0:
            raise ValueError(f"bar {self.start} to {self.end} has width {self.width_um} um")

    @property
    def axis(self):
        return 0 if self.start[1] == self.end[1] else 1

    @property
    def length_um(self):
        return abs(self.end[self.axis] - self.start[self.axis])

    @property
    def direction(self):
        step = math.copysign(1.0, self.end[self.axis] - self.start[self.axis])
        return (step, 0.0) if self.axis == 0 else (0.0, step)

    @property
    def z_centre_um(self):
        return self.layer.z_bottom_um + self.layer.thickness_um / 2

    def point_at(self, distance_um):
        return tuple(origin + step * distance_um for origin, step in zip(self.start, self.direction))


# Grover's filament formulas

def filament_mutual(length_a_um, length_b_um, offset_um, distance_um):
    """Mutual inductance in henry of filament a from 0 to length_a and filament b from offset to
    offset + length_b on a parallel line at distance, all in um."""
    if length_a_um < 0 or length_b_um < 0 or distance_um < 0:
        raise ValueError("filament lengths and distance must not be negative")
    if distance_um == 0:
        if offset_um < length_a_um and offset_um + length_b_um > 0:
            raise ValueError(f"collinear filaments overlap (0 to {length_a_um} um and {offset_um} to {offset_um + length_b_um} um)")

        # Take |u| ln|u|, not u ln|u|: the latter turns the sign of a filament lying before the other.
        def g(u):
            return abs(u) * math.log(abs(u)) - abs(u) if u else 0.0
    else:
        def g(u):
            return u * math.asinh(u / distance_um) - math.hypot(u, distance_um)

    far = offset_um + length_b_um
    total = g(far) - g(far - length_a_um) - g(offset_um) + g(offset_um - length_a_um)
    return MU0 / (4 * math.pi) * total * 1e-6


def bar_self_inductance(bar):
    """The bar's length with itself at the geometric mean distance of its section."""
    distance = SECTION_GMD * (bar.width_um + bar.layer.thickness_um)
    return filament_mutual(bar.length_um, bar.length_um, 0.0, distance)


def closed_form_bar_inductance(length_um, width_um, thickness_um):
    """Rosa's closed form for a straight rectangular bar, in henry."""
    section = width_um + thickness_um
    return MU0 * length_um * 1e-6 / (2 * math.pi) * (math.log(2 * length_um / section) + 0.5 + SECTION_GMD * section / length_um)


def side_by_side_distance(distance_um, width_um):
    """Greenhouse's geometric mean distance of two equal, thin bars side by side."""
    ratio = distance_um / width_um
    return math.exp(math.log(distance_um) - 1 / (12 * ratio ** 2) - 1 / (60 * ratio ** 4) - 1 / (168 * ratio ** 6))


def mutual_inductance(bar_a, bar_b):
    """Signed mutual inductance in henry: + when the currents run the same way, 0 when perpendicular."""
    if bar_a.axis != bar_b.axis:
        return 0.0
    along, across = bar_a.axis, 1 - bar_a.axis
    low_a, high_a = sorted((bar_a.start[along], bar_a.end[along]))
    low_b, high_b = sorted((bar_b.start[along], bar_b.end[along]))
    distance = math.hypot(bar_b.start[across] - bar_a.start[across], bar_b.z_centre_um - bar_a.z_centre_um)

    # Correct only bars clear of each other, where Greenhouse's series holds
    same_width = math.isclose(bar_a.width_um, bar_b.width_um, rel_tol=1e-9)
    if bar_a.layer == bar_b.layer and same_width and distance >= bar_a.width_um:
        distance = side_by_side_distance(distance, bar_a.width_um)

    sign = 1.0 if bar_a.direction == bar_b.direction else -1.0
    return sign * filament_mutual(high_a - low_a, high_b - low_b, low_b - low_a, distance)


def path_inductance(bars):
    """Sum of the bars' self inductances and twice the mutual inductance of every pair, in henry."""
    total = sum(bar_self_inductance(bar) for bar in bars)
    for index, bar in enumerate(bars):
        total += 2 * sum(mutual_inductance(bar, other) for other in bars[index + 1:])
    return total


def route_inductance(length_um, width_um, layer=TOP_METAL2):
    return bar_self_inductance(Bar((0.0, 0.0), (length_um, 0.0), width_um, layer))


# Layer stack

def read_layer_stack(itf_path=None):
    """{name: Layer} of every conductor in the kit's typical ITF file."""
    path = Path(itf_path) if itf_path else Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / ITF_FILE
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file; the layer stack is read from the kit's ITF under $PDK_ROOT")
    text = "\n".join(line for line in path.read_text().splitlines() if not line.lstrip().startswith("$"))
    entries = []
    for kind, name, body in re.findall(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", text, re.MULTILINE):
        thickness = re.search(r"THICKNESS\s*=\s*([0-9.eE+-]+)", body)
        if not thickness:
            raise ValueError(f"{path}: {kind} {name} gives no THICKNESS")
        entries.append((kind, name, float(thickness[1])))
    if not any(kind == "CONDUCTOR" for kind, _, _ in entries):
        raise ValueError(f"{path}: no CONDUCTOR layer")

    # Stack the dielectrics from the bottom up
    height, bottoms = 0.0, {}
    for kind, name, thickness in reversed(entries):
        if kind == "CONDUCTOR":
            bottoms[name] = (height, thickness)
        else:
            height += thickness

    # Count from the lowest conductor's bottom
    surface = min(bottom for bottom, _ in bottoms.values())
    return {name: Layer(name, round(bottom - surface, 6), thickness) for name, (bottom, thickness) in bottoms.items()}


# Spirals in GDS

@dataclass
class Spiral:
    """One IND marker's bars from LA to LB, with the marker and the centres of its pins in um."""

    marker: db.DBox
    bars: list
    pins: dict


def flat_shapes(layout, cell, gds_layer):
    """(polygon or text, transformed into the cell) of every shape on a GDS layer, in dbu."""
    index = layout.find_layer(*gds_layer)
    if index is None:
        return []
    found = []
    shapes = layout.begin_shapes(cell, index)
    while not shapes.at_end():
        shape, trans = shapes.shape(), shapes.trans()
        if shape.is_text():
            found.append(shape.text.transformed(trans))
        elif shape.polygon is not None:
            found.append(shape.polygon.transformed(trans))
        shapes.next()
    return found


def rectangles(polygons, what, dbu, where=None):
    """The boxes of the polygons that overlap where (all if None); any other shape there is refused."""
    boxes = []
    for polygon in (shape for shape in polygons if isinstance(shape, db.Polygon)):
        if where is None or polygon.bbox().overlaps(where):
            if not polygon.is_box():
                raise GeometryError(f"{what}: a shape that is not a rectangle at {polygon.to_dtype(dbu)} um")
            boxes.append(polygon.bbox())
    return boxes


def centre(box):
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


def shared(box_a, box_b):
    """The region two boxes share when they overlap or abut along an edge, else None."""
    region = box_a & box_b
    return region if not region.empty() and (region.width() > 0 or region.height() > 0) else None


def read_spirals(gds_path, cell_name=None):
    """One Spiral per IND marker of the cell (the top cell unless named), sorted by marker x then y."""
    layout = db.Layout()
    layout.read(str(gds_path))

    # Pick the cell
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise GeometryError(f"{gds_path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise GeometryError(f"{gds_path}: {len(tops)} top cells; name the one to read")
        cell = tops[0]

    # Collect the layers
    dbu = layout.dbu
    markers = rectangles(flat_shapes(layout, cell, IND_MARKER), "IND marker 27/0", dbu)
    if not markers:
        raise GeometryError(f"{gds_path}: no IND marker (27/0) in cell {cell.name}")
    pins = rectangles(flat_shapes(layout, cell, IND_PIN), "IND pin 27/2", dbu)
    texts = [text for text in flat_shapes(layout, cell, IND_TEXT) if isinstance(text, db.Text)]
    metals = {TOP_METAL2: flat_shapes(layout, cell, TOP_METAL2_GDS), TOP_METAL1: flat_shapes(layout, cell, TOP_METAL1_GDS)}
    cuts = rectangles(flat_shapes(layout, cell, TOP_VIA2_GDS), "TopVia2 133/0", dbu)

    spirals = [read_spiral(marker, pins, texts, metals, cuts, dbu) for marker in markers]
    return sorted(spirals, key=lambda spiral: (spiral.marker.left, spiral.marker.bottom))


def read_spiral(marker, pins, texts, metals, cuts, dbu):
    where = f"IND marker at ({marker.left * dbu:g}, {marker.bottom * dbu:g}) um"

    # Name the pins by their texts
    named = {}
    for pin in (pin for pin in pins if pin.overlaps(marker)):
        for text in (text for text in texts if pin.contains(text.position()) and text.string in ("LA", "LB")):
            if text.string in named:
                raise GeometryError(f"{where}: two pins labelled {text.string}")
            named[text.string] = pin
    for name in ("LA", "LB"):
        if name not in named:
            raise GeometryError(f"{where}: no pin {name} (a 27/2 rectangle across its edge with the text {name} on 27/25 inside it)")

    # Clip the metal to the marker
    nodes = [(layer, box & marker) for layer, polygons in metals.items()
             for box in rectangles(polygons, f"{where}: {layer.name}", dbu, marker)]

    # Join the rectangles
    neighbours = [set() for _ in nodes]
    for (first, (layer_a, box_a)), (second, (layer_b, box_b)) in combinations(enumerate(nodes), 2):
        if shared(box_a, box_b) is not None and (layer_a == layer_b or any(cut.inside(box_a) and cut.inside(box_b) for cut in cuts)):
            neighbours[first].add(second)
            neighbours[second].add(first)

    # Find the rectangle under each pin
    ends = []
    for name in ("LA", "LB"):
        under = [index for index, (_, box) in enumerate(nodes) if named[name].overlaps(box)]
        if len(under) != 1:
            raise GeometryError(f"{where}: the {name} pin covers {len(under)} metal rectangles, not one")
        ends.append(under[0])

    path = walk(neighbours, *ends)
    if path is None:
        raise GeometryError(f"{where}: LA and LB are not joined by TopMetal2, TopMetal1 and TopVia2")

    # Check the chain
    for step, index in enumerate(path):
        if neighbours[index] != set(path[max(step - 1, 0):step]) | set(path[step + 1:step + 2]):
            layer, box = nodes[index]
            raise GeometryError(f"{where}: the {layer.name} rectangle {box.to_dtype(dbu)} on the path from LA to LB "
                                f"is joined to {len(neighbours[index])} rectangles; a spiral must be a single chain")

    # Lay a bar along each rectangle
    bars = []
    for step, index in enumerate(path):
        layer, box = nodes[index]
        entry = centre(named["LA"] & box) if step == 0 else centre(shared(box, nodes[path[step - 1]][1]))
        leave = centre(named["LB"] & box) if step == len(path) - 1 else centre(shared(box, nodes[path[step + 1]][1]))
        long_x = box.width() > box.height() or (box.width() == box.height() and abs(leave[0] - entry[0]) >= abs(leave[1] - entry[1]))
        middle = centre(box)
        if long_x:
            start, end = (entry[0], middle[1]), (leave[0], middle[1])
        else:
            start, end = (middle[0], entry[1]), (middle[0], leave[1])
        if start != end:
            width = min(box.width(), box.height()) * dbu
            bars.append(Bar((start[0] * dbu, start[1] * dbu), (end[0] * dbu, end[1] * dbu), width, layer))

    pin_centres = {name: (centre(box)[0] * dbu, centre(box)[1] * dbu) for name, box in named.items()}
    return Spiral(marker.to_dtype(dbu), bars, pin_centres)


def walk(neighbours, start, goal):
    """The shortest chain of node indices from start to goal, or None."""
    previous = {start: None}
    queue = deque([start])
    while queue and goal not in previous:
        node = queue.popleft()
        for neighbour in sorted(neighbours[node] - previous.keys()):
            previous[neighbour] = node
            queue.append(neighbour)
    if goal not in previous:
        return None
    path = [goal]
    while previous[path[-1]] is not None:
        path.append(previous[path[-1]])
    return path[::-1]


def path_midpoint(bars, layer=TOP_METAL2):
    """(bar index, (x, y)) of the point at half the path's length, moved along the path to the nearest
    point of a bar on layer that lies at least one width from that bar's ends."""
    half = sum(bar.length_um for bar in bars) / 2
    best, position = None, 0.0
    for index, bar in enumerate(bars):
        if bar.layer == layer and bar.length_um >= 2 * bar.width_um:
            along = min(max(half - position, bar.width_um), bar.length_um - bar.width_um)
            miss = abs(position + along - half)
            if best is None or miss < best[0]:
                best = (miss, index, along)
        position += bar.length_um
    if best is None:
        raise GeometryError(f"no {layer.name} bar is longer than twice its width")
    _, index, along = best
    return index, bars[index].point_at(along)


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Print the partial-inductance sum of every spiral in each GDS file.")
    parser.add_argument("gds", nargs="+", help="GDS files, each read in its top cell")
    arguments = parser.parse_args()
    for path in arguments.gds:
        try:
            spirals = read_spirals(path)
        except (GeometryError, RuntimeError) as error:
            raise SystemExit(f"inductance: {path}: {error}")
        for number, spiral in enumerate(spirals, 1):
            print(f"{Path(path).stem} spiral {number}: {path_inductance(spiral.bars) * 1e12:.1f} pH over {len(spiral.bars)} bars")


if __name__ == "__main__":
    main()
