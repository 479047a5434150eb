"""Own extraction of cells that hold spirals"""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from suwline import coupling
from suwline.gds import layer_region, read_cell
from suwline.inductance import (IND_MARKER, IND_PIN, IND_TEXT, TOP_METAL1, TOP_METAL1_GDS, TOP_METAL2, TOP_METAL2_GDS, Bar,
                                GeometryError, path_midpoint, read_spirals)

# Layers that only mark the spiral for the kit's LVS deck, and the text that names it
MARKS = [IND_MARKER, IND_PIN, IND_TEXT, (63, 0)]
TOP_METAL2_TEXT = (134, 25)

# Length of trace taken out at each cut, um
CUT_UM = 2.0

# Routes longer than this are cut and carry their inductance, um
ROUTE_CUT_UM = 20.0

# Metal and text layers of each layer that a cut may cross
CUT_LAYERS = {TOP_METAL2.name: (TOP_METAL2_GDS, TOP_METAL2_TEXT), TOP_METAL1.name: (TOP_METAL1_GDS, (126, 25))}

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o {cell}.spice
}} problem]}} {{ puts "extraction failed: $problem" }} else {{ puts "extraction finished" }}
quit -noprompt
"""


class ExtractionError(Exception):
    """An extraction that cannot run or whose result cannot be read."""


def report(message):
    print(f"extraction: {message}", file=sys.stderr, flush=True)


def sizes(layout, cell, spiral):
    """The inductor2 sizes of one spiral read from its drawing, as the kit's deck reads them: (w, s, d, nr_r) in um."""
    dbu = layout.dbu
    marker = db.Region(spiral.marker.to_itype(dbu))
    top_metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*TOP_METAL2_GDS))) & marker
    top_metal1 = db.Region(cell.begin_shapes_rec(layout.layer(*TOP_METAL1_GDS))) & marker
    turns = top_metal2.merged().count()
    width = min(bar.width_um for bar in spiral.bars if bar.layer == TOP_METAL2)

    # Take the least space between TopMetal2 edges that face each other
    spaces = [pair.distance() * dbu for pair in top_metal2.merged().space_check(int(20 / dbu), False, db.Metrics.Projection)]
    if turns > 1 and not spaces:
        raise ExtractionError(f"{cell.name}: the spiral at {spiral.marker} has {turns} turns but no space between them")
    space = min(spaces) if spaces else 0.0

    # Take the outer side along the edge that holds the pins, where the leads add nothing, and step in to the
    # inner diameter
    drawn = (top_metal2 + top_metal1).bbox()
    (_, la_y), (_, lb_y) = spiral.pins["LA"], spiral.pins["LB"]
    outer = (drawn.width() if abs(la_y - lb_y) < 1e-6 else drawn.height()) * dbu
    inner = outer - 2 * (turns - 1) * space - 2 * turns * width
    return width, space, inner, turns


def cut_copy(gds, cell_name, folder, routes=None, ports=None, switches=()):
    """Write a copy of the cell with every spiral's TopMetal2 trace cut at its midpoint and its marks removed.

    Returns the copy's path and, per spiral, its sizes and the labels on the two sides of its cut. With routes,
    it also cuts every route longer than ROUTE_CUT_UM near its midpoint, keeps only the texts that name one of
    the ports, deletes each switch cell's layers inside its box (cut_switches), and returns besides the routes'
    cuts, the spirals and the switches' labels.
    """
    layout, cell = read_cell(gds, cell_name, ExtractionError)
    cell.flatten(True)
    dbu = layout.dbu
    # Read the spirals, of which a cell of the line may have none
    spirals = [] if routes is not None and layer_region(layout, cell, IND_MARKER).is_empty() else read_spirals(gds, cell_name)
    report(f"{cell_name}: {len(spirals)} spirals in {gds}")

    # Drop the texts of the subcells, whose names the cell's nets do not carry
    if ports is not None:
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text() and shape.text_string not in ports]
            for shape in texts:
                cell.shapes(index).erase(shape)

    # Read the sizes before any cut splits a turn, then cut each trace and label both sides of the cut
    drawn = [sizes(layout, cell, spiral) for spiral in spirals]
    gaps, cuts = {}, []
    for number, spiral in enumerate(spirals, 1):
        labels, (x, y), bar = cut_bar(layout, cell, spiral.bars, TOP_METAL2, f"spiral{number}", gaps)
        cuts.append((drawn[number - 1], labels))
        report(f"{cell_name}: spiral {number} cut at ({x:g}, {y:g}) um, on a bar from {bar.start} to {bar.end}")

    # Cut each long route the same way
    route_cuts = []
    long_routes = cut_routes(routes or [])
    for route in routes or []:
        if route not in long_routes:
            report(f"{cell_name}: route {route.name} is {route.length_um:g} um long and keeps no cut")
            continue
        try:
            labels, (x, y), bar = cut_bar(layout, cell, route.bars(), route.layer, f"route{len(route_cuts) + 1}", gaps)
        except GeometryError:
            raise ExtractionError(f"{cell_name}: route {route.name} has no straight bar of at least twice its width to cut") from None
        route_cuts.append((route, labels))
        report(f"{cell_name}: route {route.name} cut at ({x:g}, {y:g}) um, on a bar from {bar.start} to {bar.end}")

    # Take the gaps out of the metal
    for metal, gap in gaps.items():
        shapes = cell.shapes(layout.layer(*metal))
        trace = db.Region(shapes) - gap
        shapes.clear()
        shapes.insert(trace)

    # Take the switch cells out, once the cuts have parted the spirals' and the routes' ends
    switch_labels = cut_switches(layout, cell, switches, Path(gds).parent, cell_name) if switches else {}

    # Drop the marks that only the kit's LVS deck reads
    for mark in MARKS:
        index = layout.find_layer(*mark)
        if index is not None:
            cell.shapes(index).clear()

    copy = folder / f"{cell_name}.gds"
    layout.write(str(copy))
    if routes is None:
        return copy, cuts
    return copy, cuts, route_cuts, spirals, switch_labels


def cut_bar(layout, cell, bars, layer, name, gaps):
    """Mark CUT_UM of the chain of bars at its midpoint on layer as a gap in gaps {metal: region}, and put a label NAMEa on the side towards the
    chain's start and NAMEb on the other, half a width beyond the cut. Returns the labels, the cut and its bar."""
    dbu = layout.dbu
    metal, text = CUT_LAYERS[layer.name]
    index, (x, y) = path_midpoint(bars, layer)
    bar = bars[index]
    along = bar.direction
    half_x, half_y = (CUT_UM / 2, bar.width_um / 2) if bar.axis == 0 else (bar.width_um / 2, CUT_UM / 2)
    gaps.setdefault(metal, db.Region()).insert(db.DBox(x - half_x, y - half_y, x + half_x, y + half_y).to_itype(dbu))

    # Put each label half a width beyond its side of the cut, the start's side first
    labels = []
    offset = CUT_UM / 2 + bar.width_um / 2
    for side, sign in (("a", -1), ("b", 1)):
        label = f"{name}{side}"
        place = db.DPoint(x + along[0] * sign * offset, y + along[1] * sign * offset)
        cell.shapes(layout.layer(*text)).insert(db.Text(label, db.Trans(place.to_itype(dbu).to_v())))
        labels.append(label)
    return labels, (x, y), bar


def run_magic(copy, cell_name, folder):
    """Extract the copy with Magic, wiring capacitance only, and return its netlist and its .ext text."""
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise ExtractionError(f"no Magic set-up for the kit at {rcfile}")
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=copy.resolve(), cell=cell_name))
    netlist, ext = folder / f"{cell_name}.spice", folder / f"{cell_name}.ext"
    for old in (netlist, ext):
        old.unlink(missing_ok=True)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script.resolve())], cwd=folder,
                              capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise ExtractionError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"Magic did not finish {cell_name} in 600 s") from None
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "extraction finished" not in done.stdout or not netlist.is_file() or not ext.is_file():
        raise ExtractionError(f"Magic failed on {cell_name} (exit code {done.returncode}); see {folder / 'magic.log'}")
    return netlist.read_text(), ext.read_text()


def schematic_inductances(schematic):
    """{(w, s, d, nr_r): ldc} of every inductor2 instance in a schematic view, sizes in um and ldc in henry."""
    path = Path(schematic)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file; make writes the schematic, which carries each spiral's inductance")
    found = {}
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) < 2 or not words[0].upper().startswith("X") or "inductor2" not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            sizes = tuple(float(values[key].rstrip("u")) for key in ("w", "s", "d")) + (int(values["nr_r"]),)
            inductance = float(values["ldc"].rstrip("p")) * 1e-12
        except (KeyError, ValueError):
            raise ExtractionError(f"{path}: an inductor2 instance without readable w, s, d, nr_r and ldc: {line.strip()}") from None
        if found.get(sizes, inductance) != inductance:
            raise ExtractionError(f"{path}: two inductor2 instances of sizes {sizes} carry different inductances")
        found[sizes] = inductance
    if not found:
        raise ExtractionError(f"{path}: no inductor2 instance")
    return found


def inductance_of(sizes, inductances, cell_name, number):
    """The schematic's inductance of a drawn spiral, matched by its sizes to the nearest nanometre."""
    for known, inductance in inductances.items():
        if known[3] == sizes[3] and all(abs(a - b) < 1e-3 for a, b in zip(known[:3], sizes[:3])):
            return inductance
    drawn = f"w={sizes[0]:g}u s={sizes[1]:g}u d={sizes[2]:g}u nr_r={sizes[3]}"
    raise ExtractionError(f"{cell_name}: spiral {number} is drawn as {drawn}, which no inductor2 instance of the schematic has")


def net_names(ext_text, netlist=None):
    """{label: net} from the node, substrate and equiv lines of a Magic .ext file, where nodes of one name are one net.

    Each net takes the name of its first node line, or with netlist, Magic's netlist text, the name that the
    netlist uses for it.
    """
    nodes = re.findall(r'^(?:node|substrate) "([^"]+)"', ext_text, re.M)
    parent = {name: name for name in nodes}

    def root(name):
        parent.setdefault(name, name)
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext_text, re.M):
        parent[root(second)] = root(first)
    members = {}
    for name in list(parent):
        members.setdefault(root(name), []).append(name)

    # Name each net by its first node line, or by the name in Magic's netlist
    used = set()
    if netlist is not None:
        for line in netlist.replace("\n+", " ").splitlines():
            if line.strip() and not line.startswith("*"):
                used.update(word for word in line.split()[1:] if "=" not in word)
    order = {name: index for index, name in reversed(list(enumerate(nodes)))}
    names = {}
    for group in members.values():
        chosen = [name for name in group if name in used]
        if len(chosen) > 1:
            raise ExtractionError(f"Magic's netlist names one net {' and '.join(sorted(chosen))}")
        net = chosen[0] if chosen else min(group, key=lambda name: order.get(name, len(order)))
        names.update({name: net for name in group})
    return names


def stitched(cell_name, netlist, names, cuts, ground, inductances):
    """The cell's netlist: Magic's wiring with each spiral's model between the two sides of its cut."""
    lines = [line for line in netlist.replace("\n+", " ").splitlines() if line.strip() and not line.startswith("*")]
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or not lines[-1].lower().startswith(".ends"):
        raise ExtractionError(f"{cell_name}: Magic's netlist does not hold one subcircuit")
    if header[0].split()[1] != cell_name:
        raise ExtractionError(f"{cell_name}: Magic's netlist holds {header[0].split()[1]}")
    ports = header[0].split()[2:]
    if ground not in ports:
        raise ExtractionError(f"{cell_name}: the ground port {ground} is not among {' '.join(ports)}")

    # Insert one model per spiral
    body = []
    for number, ((width, space, inner, turns), labels) in enumerate(cuts, 1):
        ends = []
        for label in labels:
            if label not in names:
                raise ExtractionError(f"{cell_name}: the label {label} at the cut of spiral {number} is on no net")
            ends.append(names[label])
        if ends[0] == ends[1]:
            raise ExtractionError(f"{cell_name}: the cut of spiral {number} left both sides on net {ends[0]}")
        inductance = inductance_of((width, space, inner, turns), inductances, cell_name, number)
        body.append(f"XL{number} {ends[0]} {ends[1]} {ground} inductor2 w={width:g}u s={space:g}u d={inner:g}u nr_r={turns} "
                    f"ldc={inductance * 1e12:.2f}p ext=1")

    # Keep Magic's elements
    for line in lines:
        if line.lower().startswith((".subckt", ".ends")):
            continue
        if line[0].upper() not in "CRX":
            raise ExtractionError(f"{cell_name}: an element that Magic should not write: {line[:60]}")
        body.append(line)
    return "\n".join([
        f"* {cell_name}: extracted by python/suwline/extraction.py (make): Magic's wiring capacitance of a copy with",
        "* each spiral's TopMetal2 trace cut at its midpoint, and the spiral's model inductor2 between the two sides",
        "* with the inductance that the schematic gives a spiral of its drawn sizes",
        f".subckt {cell_name} {' '.join(ports)}",
        *body,
        f".ends {cell_name}",
    ]) + "\n"


def extract(gds, cell_name, out, work, schematic, ground="VSS"):
    """Extract one cell into out/CELL.spice, working in work/CELL, with the spirals' inductances from its schematic."""
    inductances = schematic_inductances(schematic)
    folder = work / cell_name
    folder.mkdir(parents=True, exist_ok=True)
    copy, cuts = cut_copy(gds, cell_name, folder)
    netlist, ext = run_magic(copy, cell_name, folder)
    text = stitched(cell_name, netlist, net_names(ext), cuts, ground, inductances)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell_name}.spice"
    path.write_text(text)
    report(f"wrote {path}")
    return path


# Routes

# Temperature coefficients of the metals' sheet resistance, tc1 per K and tc2 per K2 about 27 C (the kit's SG13G2
# Process Specification, Resistances, Line Width Deltas, Temperature Coefficients: TC1RSTM1 and TC1RSTM2; it
# gives no second-order term)
METAL_TC = {TOP_METAL2.name: (3.8e-3, 0.0), TOP_METAL1.name: (3.7e-3, 0.0)}

# Sheet resistance at 27 C, ohm per square (the kit's typical ITF stack, RPSQ)
METAL_SHEET_OHM = {TOP_METAL2.name: 0.011, TOP_METAL1.name: 0.018}

ROUTE_KEYS = {"name", "layer", "width_um", "points"}
ROUTE_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


@dataclass(frozen=True)
class Route:
    """A signal route of a cell: its centre line from its first point to its last, in um, on one layer."""

    name: str
    layer: object
    width_um: float
    points: tuple

    @property
    def length_um(self):
        return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(self.points, self.points[1:]))

    def bars(self):
        return [Bar(start, end, self.width_um, self.layer) for start, end in zip(self.points, self.points[1:])]

    def resistance_ohm(self):
        """Sheet resistance times the squares of the centre line at 27 C."""
        return METAL_SHEET_OHM[self.layer.name] * self.length_um / self.width_um


def cut_routes(routes):
    """The routes that the cut copy cuts, those longer than ROUTE_CUT_UM, in the order of their numbers in the
    extracted netlist (RRn, LRn)."""
    return [route for route in routes if route.length_um > ROUTE_CUT_UM]


def read_routes(path):
    """The routes of a route file, build/routes/CELL.toml; a missing or garbled file raises ExtractionError."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file; the line's generators write one route file for each cell they draw")
    try:
        entries = tomllib.loads(path.read_text()).get("route")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: not a TOML file ({error})") from None
    if not isinstance(entries, list) or not entries:
        raise ExtractionError(f"{path}: no [[route]] table")
    routes = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: route {number}"
        if not isinstance(entry, dict) or set(entry) - ROUTE_KEYS or not {"name", "width_um", "points"} <= set(entry):
            raise ExtractionError(f"{where} must have name, width_um and points, may have layer, and nothing else")
        name, width, points = entry["name"], entry["width_um"], entry["points"]
        if not isinstance(name, str) or not ROUTE_NAME.fullmatch(name):
            raise ExtractionError(f"{where}: the name {name!r} is not a word")
        layer = {TOP_METAL2.name: TOP_METAL2, TOP_METAL1.name: TOP_METAL1}.get(entry.get("layer", TOP_METAL2.name))
        if layer is None:
            raise ExtractionError(f"{where} ({name}): the layer {entry['layer']!r} is neither TopMetal2 nor TopMetal1")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not width > 0:
            raise ExtractionError(f"{where} ({name}): width_um {width!r} is not a positive number")
        if (not isinstance(points, list) or len(points) < 2
                or not all(isinstance(point, list) and len(point) == 2
                           and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in point)
                           for point in points)):
            raise ExtractionError(f"{where} ({name}): points must be two or more [x, y] pairs of numbers")
        points = tuple((float(x), float(y)) for x, y in points)
        for start, end in zip(points, points[1:]):
            if (start[0] != end[0]) == (start[1] != end[1]):
                raise ExtractionError(f"{where} ({name}): the step from {start} to {end} is not along x or y")
        routes.append(Route(name, layer, float(width), points))
    names = [route.name for route in routes]
    if len(set(names)) != len(names):
        raise ExtractionError(f"{path}: two routes share a name")
    return routes


def schematic_ports(schematic, cell_name):
    """The ports of the cell's subcircuit in its schematic view."""
    text = Path(schematic).read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return [word for word in words[2:] if "=" not in word]
    raise ExtractionError(f"{schematic}: no subcircuit {cell_name}")


# Switch cells

# The kit's layers of a switch cell: Activ, GatPoly, Cont, pSD, SalBlock, EXTBlock, PolyRes, Metal1, Via1,
# Metal2, Via2, Metal3, and the pins and texts of the three metals. The cut deletes these and whatever else the
# switch's own GDS draws inside each switch's box.
SWITCH_LAYERS = [(1, 0), (5, 0), (6, 0), (14, 0), (28, 0), (111, 0), (128, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
                 (8, 2), (8, 25), (10, 2), (10, 25), (30, 2), (30, 25)]

# Layer numbers above Metal3, which the cut keeps over a switch: Via3 to TopMetal2, MIM and Vmim
KEPT_LAYERS = {49, 50, 66, 67, 125, 126, 133, 134, 36, 129}

# Metal and text layers of each metal, bottom up, and the cuts between neighbours
METAL_LAYERS = {"Metal1": ((8, 0), (8, 25)), "Metal2": ((10, 0), (10, 25)), "Metal3": ((30, 0), (30, 25)),
                "Metal4": ((50, 0), (50, 25)), "Metal5": ((67, 0), (67, 25)), "TopMetal1": (TOP_METAL1_GDS, (126, 25)),
                "TopMetal2": (TOP_METAL2_GDS, TOP_METAL2_TEXT)}
VIA_LAYERS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]

# Conductors below Metal1, which no label can carry across a box's edge
ACTIV, GATPOLY = (1, 0), (5, 0)

# Width of the band outside a box's edge where a piece of metal leaving it takes its label, um
LABEL_BAND_UM = 0.1

SWITCH_PORTS = ("A", "B", "CTRL", "VSS")
SWITCH_KEYS = {"name", "cell", "box", "pins"}
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# Coefficients of a switch's resistors, tc1 per K and tc2 per K2 about 27 C. The kit's SG13G2 Process
# Specification (2.13 Resistances, Line Width Deltas, Temperature Coefficients) gives 3400 ppm/K for Metal1
# (TC1RSMET1) and 3500 ppm/K for Metal2 and Metal3 (TC1RSMET2, TC1RSMET3), no second-order term, and no
# coefficient for contacts and vias (2.14 Contact & Via Resistances). Magic's resistors name no layer, so every
# wire of a switch takes the 3500 ppm/K of Metal2 and Metal3.
SWITCH_METAL_TC = (3.5e-3, 0.0)

# The gate net is salicided n-doped GatPoly: TC1NRSIL 3100 ppm/K and TC2NRSIL 0.3 ppm/K2 (2.7 Rsil)
GATE_POLY_TC = (3.1e-3, 0.3e-6)


@dataclass(frozen=True)
class SwitchPlace:
    """A switch cell drawn in a cell of the line: its schematic instance, its cell and its outline (x0, y0, x1, y1)
    in um, and for each port either the cell's net by name or (metal, (x, y)), a point on the cell's own metal
    just outside the outline where the port's net continues."""

    name: str
    cell: str
    box: tuple
    pins: dict

    def points(self):
        return {port: pin for port, pin in self.pins.items() if not isinstance(pin, str)}


def is_numbers(value, count):
    return (isinstance(value, list) and len(value) == count
            and all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value))


def read_switches(path):
    """The switch cells of a route file's [[cell]] tables; a file without any has none."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file; the line's generators write one route file for each cell they draw")
    try:
        entries = tomllib.loads(path.read_text()).get("cell", [])
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: not a TOML file ({error})") from None
    if not isinstance(entries, list):
        raise ExtractionError(f"{path}: cell must be [[cell]] tables")
    switches = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: cell {number}"
        if not isinstance(entry, dict) or set(entry) != SWITCH_KEYS:
            raise ExtractionError(f"{where} must have name, cell, box and pins, and nothing else")
        name, cell, box, pins = entry["name"], entry["cell"], entry["box"], entry["pins"]
        for what, value in (("name", name), ("cell", cell)):
            if not isinstance(value, str) or not ROUTE_NAME.fullmatch(value):
                raise ExtractionError(f"{where}: the {what} {value!r} is not a word")
        if not is_numbers(box, 4) or not (box[0] < box[2] and box[1] < box[3]):
            raise ExtractionError(f"{where} ({name}): box must be [x0, y0, x1, y1] in um with x0 < x1 and y0 < y1")
        if not isinstance(pins, dict) or set(pins) != set(SWITCH_PORTS):
            raise ExtractionError(f"{where} ({name}): pins must give A, B, CTRL and VSS, and nothing else")
        read = {}
        for port in SWITCH_PORTS:
            pin = pins[port]
            if isinstance(pin, str) and ROUTE_NAME.fullmatch(pin):
                read[port] = pin
            elif (isinstance(pin, dict) and set(pin) == {"layer", "at"} and pin["layer"] in METAL_LAYERS
                  and is_numbers(pin["at"], 2)):
                read[port] = (pin["layer"], (float(pin["at"][0]), float(pin["at"][1])))
            else:
                raise ExtractionError(f"{where} ({name}): pin {port} must be a net's name or {{layer, at}} with one of "
                                      f"{', '.join(METAL_LAYERS)} and a point [x, y] in um")
        switches.append(SwitchPlace(name, cell, tuple(float(value) for value in box), read))

    # Refuse two switches of one name or with overlapping boxes
    names = [switch.name for switch in switches]
    if len(set(names)) != len(names):
        raise ExtractionError(f"{path}: two [[cell]] tables share a name")
    for index, first in enumerate(switches):
        for second in switches[index + 1:]:
            if (min(first.box[2], second.box[2]) > max(first.box[0], second.box[0])
                    and min(first.box[3], second.box[3]) > max(first.box[1], second.box[1])):
                raise ExtractionError(f"{path}: the boxes of {first.name} and {second.name} overlap")
    return switches


# Signed-off switch netlists

@dataclass(frozen=True)
class SwitchNetlist:
    """The rc subcircuit of a switch cell as signoff extracted it, with every resistor's coefficients."""

    cell: str
    path: Path
    ports: list
    text: str
    resistors: int
    gate_resistors: int
    devices: int


def element_model(words):
    """The model or subcircuit of an X line: its last word before the first parameter."""
    plain = [word for word in words if "=" not in word]
    return plain[-1] if len(plain) > 1 else None


def switch_netlist(folder, cell):
    """The signed-off rc netlist of a switch cell, FOLDER/CELL.spice, with SWITCH_METAL_TC on every resistor, or
    GATE_POLY_TC where the resistor lies on a net that reaches a MOS gate."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file; make writes the switch cells' netlists with signoff extract before "
                              "the line's extraction")
    lines = [line.strip() for line in path.read_text().replace("\n+", " ").splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    headers = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(headers) != 1 or headers[0] != 0 or not lines[-1].lower().startswith(".ends") or len(lines[0].split()) < 2:
        raise ExtractionError(f"{path}: does not hold one subcircuit from .subckt to .ends")
    header = lines[0].split()
    if header[1] != cell:
        raise ExtractionError(f"{path}: holds the subcircuit {header[1]}, not {cell}")
    ports = header[2:]
    if sorted(ports) != sorted(SWITCH_PORTS):
        raise ExtractionError(f"{path}: the ports {' '.join(ports)} are not {' '.join(SWITCH_PORTS)}")

    # Find the gate nets
    body = [line.split() for line in lines[1:-1]]
    gates, devices = set(), 0
    for words in body:
        if words[0][0].upper() == "X" and element_model(words) in MOS_MODELS and len(words) >= 6:
            gates.add(words[2])
            devices += 1
    if not devices:
        raise ExtractionError(f"{path}: holds no MOS device")

    # Give each resistor its coefficients
    written, resistors, on_gate = [lines[0]], 0, 0
    for words in body:
        kind = words[0][0].upper()
        if kind not in "CRX" or (kind in "CR" and len(words) != 4):
            raise ExtractionError(f"{path}: an element that the switch's rc netlist should not hold: {' '.join(words)[:60]}")
        if kind == "R":
            try:
                float(words[3])
            except ValueError:
                raise ExtractionError(f"{path}: the resistor {words[0]} has no value in ohm: {words[3]}") from None
            gate = bool(gates & {words[1], words[2]})
            tc1, tc2 = GATE_POLY_TC if gate else SWITCH_METAL_TC
            written.append(f"{' '.join(words)} tc1={tc1:g} tc2={tc2:g}")
            resistors += 1
            on_gate += gate
        else:
            written.append(" ".join(words))
    if not resistors:
        raise ExtractionError(f"{path}: holds no resistor, so it is not an rc netlist")
    written.append(f".ends {cell}")
    return SwitchNetlist(cell, path, ports, "\n".join(written), resistors, on_gate, devices)


# The cut of the switch cells

def metal_connectivity(layout, cell):
    """KLayout's nets of the cell's metals from Metal1 to TopMetal2 and the vias between them, and each metal's
    layer in that extraction."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = {name: l2n.make_layer(layout.layer(*metal), name) for name, (metal, _) in METAL_LAYERS.items()}
    for metal in metals.values():
        l2n.connect(metal)
    order = list(metals.values())
    for index, via in enumerate(VIA_LAYERS):
        cut = l2n.make_layer(layout.layer(*via), f"via{index + 1}")
        l2n.connect(cut)
        l2n.connect(order[index], cut)
        l2n.connect(cut, order[index + 1])
    l2n.extract_netlist()
    return l2n, metals


def gate_region(layout, cell, box=None):
    """Activ AND GatPoly of the flattened cell, inside a box (a db.Box) where one is given."""
    gates = layer_region(layout, cell, ACTIV) & layer_region(layout, cell, GATPOLY)
    return (gates & db.Region(box)) if box is not None else gates


def inside_point(region):
    """A point in dbu inside the first polygon of a region, or None for an empty region."""
    for polygon in region.each():
        for part in polygon.decompose_convex():
            points = list(part.each_point())
            return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))
    return None


def cut_switches(layout, cell, switches, gds_folder, cell_name):
    """Delete the layers of every switch cell up to Metal3 inside its box and label the cell's metal where it
    leaves the box, so that Magic extracts the cell without the switches and with their nets.

    Each piece of Metal1 to Metal3 that leaves a box takes a label by its net in the layout before the cut: the
    label of the switch's pin whose point lies on that net, or else, where two or more pieces of one net leave
    the box, one label for all of them, because the switch's metal joined them. Returns {switch: {port or
    join: label}}.
    """
    dbu = layout.dbu
    l2n, metals = metal_connectivity(layout, cell)
    references, layer_sets = {}, {}
    planned = []
    for place in switches:
        box = db.DBox(*place.box).to_itype(dbu)
        box_region = db.Region(box)

        # Hold the box to the switch cell's own devices
        if place.cell not in references:
            switch_layout, switch_cell = read_cell(Path(gds_folder) / f"{place.cell}.gds", place.cell, ExtractionError)
            drawn = set()
            for index in switch_layout.layer_indexes():
                if not switch_cell.bbox_per_layer(index).empty():
                    info = switch_layout.get_info(index)
                    drawn.add((info.layer, info.datatype))
            kept = sorted(layer for layer in drawn if layer[0] in KEPT_LAYERS)
            if kept:
                raise ExtractionError(f"{place.cell}.gds draws {kept} above Metal3, which the cut keeps over a switch")
            layer_sets[place.cell] = sorted(set(SWITCH_LAYERS) | drawn)
            references[place.cell] = gate_region(switch_layout, switch_cell).merged()
        reference = references[place.cell]
        found = gate_region(layout, cell, box).merged()
        if found.is_empty():
            raise ExtractionError(f"{cell_name}: the box of {place.name} holds no device of {place.cell}")
        if found.count() != reference.count() or abs(found.area() - reference.area()) > 1e-6 * reference.area():
            raise ExtractionError(f"{cell_name}: the box of {place.name} holds {found.count()} gates of "
                                  f"{found.area() * dbu * dbu:g} um2, where {place.cell} draws {reference.count()} of "
                                  f"{reference.area() * dbu * dbu:g} um2")

        # Refuse diffusion or poly that leaves the box, which no label can carry
        for name, layer in (("Activ", ACTIV), ("GatPoly", GATPOLY)):
            if not (layer_region(layout, cell, layer) - box_region).interacting(box_region).is_empty():
                raise ExtractionError(f"{cell_name}: {name} of the cell leaves the box of {place.name}, which the cut "
                                      "cannot carry")

        # Find each pin point's net before the cut
        pin_nets = {}
        for port, (metal, (x, y)) in place.points().items():
            net = l2n.probe_net(metals[metal], db.DPoint(x, y))
            if net is None:
                raise ExtractionError(f"{cell_name}: the pin {port} of {place.name} at ({x:g}, {y:g}) um is on no {metal}")
            pin_nets[port] = net.cluster_id

        # Group the pieces of metal that leave the box by their nets before the cut
        band = db.Region(box.enlarged(round(LABEL_BAND_UM / dbu))) - box_region
        groups = {}
        for metal in ("Metal1", "Metal2", "Metal3"):
            outside = (layer_region(layout, cell, METAL_LAYERS[metal][0]) - box_region).interacting(box_region)
            for piece in outside.each():
                point = inside_point(db.Region(piece) & band)
                if point is None:
                    continue
                net = l2n.probe_net(metals[metal], db.DPoint(point.x * dbu, point.y * dbu))
                if net is not None:
                    groups.setdefault(net.cluster_id, []).append((metal, point))
        planned.append((place, box, pin_nets, groups))

    # Label the pieces and the pin points
    labels = {}
    for place, box, pin_nets, groups in planned:
        labels[place.name] = {}
        joins = 0
        for net, pieces in groups.items():
            ports = [port for port in place.points() if pin_nets[port] == net]
            if ports:
                label = f"{place.name}_{ports[0]}"
            elif len(pieces) > 1:
                joins += 1
                label = f"{place.name}_join{joins}"
                labels[place.name][f"join{joins}"] = label
            else:
                continue
            for metal, point in pieces:
                cell.shapes(layout.layer(*METAL_LAYERS[metal][1])).insert(db.Text(label, db.Trans(point.to_v())))
        for port, (metal, (x, y)) in place.points().items():
            label = f"{place.name}_{port}"
            cell.shapes(layout.layer(*METAL_LAYERS[metal][1])).insert(db.DText(label, db.DTrans(db.DVector(x, y))))
            labels[place.name][port] = label
        report(f"{cell_name}: {place.name} ({place.cell}) cut out, {sum(len(pieces) for pieces in groups.values())} pieces of "
               f"metal leave its box, {joins} joined by a label")

    # Delete the switch's layers inside each box, keeping the texts outside
    for place, box, _, _ in planned:
        box_region = db.Region(box)
        for layer in layer_sets[place.cell]:
            index = layout.find_layer(*layer)
            if index is None:
                continue
            shapes = cell.shapes(index)
            texts = [shape.text for shape in shapes.each() if shape.is_text() and not box.contains(shape.text.trans.disp.to_p())]
            kept = db.Region(shapes) - box_region
            shapes.clear()
            shapes.insert(kept)
            for text in texts:
                shapes.insert(text)

    # Hold each pin point to the metal left after the cut
    left = {}
    for place, box, _, _ in planned:
        for port, (metal, (x, y)) in place.points().items():
            if metal not in left:
                left[metal] = layer_region(layout, cell, METAL_LAYERS[metal][0])
            spot = db.Region(db.DBox(x, y, x, y).enlarged(dbu, dbu).to_itype(dbu))
            if spot.inside(left[metal]).is_empty():
                raise ExtractionError(f"{cell_name}: the pin {port} of {place.name} at ({x:g}, {y:g}) um lies on {metal} "
                                      "that the cut deletes; a pin point must lie just outside the box")
    return labels


def switch_nets(cell_name, names, switches, labels):
    """{switch: {port: net}} of the switches in Magic's netlist, and the pairs of ports on one net that the route
    file does not join, per switch."""
    nets, joined = {}, {}
    for place in switches:
        nets[place.name] = {}
        for key, label in labels[place.name].items():
            if label not in names:
                where = "the pin point" if key in SWITCH_PORTS else "a piece of metal leaving the box"
                raise ExtractionError(f"{cell_name}: the label {label} on {where} of {place.name} is on no net")
        for port in SWITCH_PORTS:
            pin = place.pins[port]
            if isinstance(pin, str):
                if pin not in names:
                    raise ExtractionError(f"{cell_name}: the pin {port} of {place.name} names the net {pin}, which the "
                                          "extracted cell does not have")
                nets[place.name][port] = names[pin]
            else:
                nets[place.name][port] = names[labels[place.name][port]]
        pairs = []
        for index, first in enumerate(SWITCH_PORTS):
            for second in SWITCH_PORTS[index + 1:]:
                given = isinstance(place.pins[first], str) and place.pins[first] == place.pins[second]
                if nets[place.name][first] == nets[place.name][second] and not given:
                    pairs.append((first, second))
        joined[place.name] = pairs
        if pairs:
            report(f"{cell_name}: {place.name} has " + ", ".join(f"{a} and {b}" for a, b in pairs)
                   + f" on one net, {nets[place.name][pairs[0][0]]}")
    return nets, joined


# Stitching

def model_line(name, ends, ground, sizes, inductance, lext):
    width, space, inner, turns = sizes
    extra = f" lext={lext * 1e12:.3f}p" if lext else ""
    return (f"{name} {ends[0]} {ends[1]} {ground} inductor2 w={width:g}u s={space:g}u d={inner:g}u nr_r={turns} "
            f"ldc={inductance * 1e12:.2f}p ext=1{extra}")


def resistor_line(name, ends, ohm, layer):
    tc1, tc2 = METAL_TC[layer.name]
    return f"{name} {ends[0]} {ends[1]} {ohm:.6g} tc1={tc1:g} tc2={tc2:g}"


def cut_ends(cell_name, names, labels, what):
    ends = []
    for label in labels:
        if label not in names:
            raise ExtractionError(f"{cell_name}: the label {label} at the cut of {what} is on no net")
        ends.append(names[label])
    if ends[0] == ends[1]:
        raise ExtractionError(f"{cell_name}: the cut of {what} left both sides on net {ends[0]}")
    return ends


@dataclass
class LineParts:
    """What the line's extraction inserts: spirals and routes with their nets, inductances and coupling, and the
    switches with their nets, the ports of each that share a net unasked, and the switch cells' netlists."""

    spirals: list
    routes: list
    pairs: list
    hosts: dict
    switches: list = ()
    switch_nets: dict = None
    joined: dict = None
    netlists: dict = None


def line_parts(cell_name, names, cuts, route_cuts, spirals, inductances):
    """The spirals (number, ends, sizes, inductance, spiral) and cut routes (number, ends, route, inductance, bars)
    of a cut cell, the coupled pairs, and the spiral that takes each route's inductance in the netlist that
    signoff reads."""
    placed = []
    for number, ((drawn, labels), spiral) in enumerate(zip(cuts, spirals), 1):
        ends = cut_ends(cell_name, names, labels, f"spiral {number}")
        placed.append((number, ends, drawn, inductance_of(drawn, inductances, cell_name, number), spiral))
    markers = [(s.marker.left, s.marker.bottom, s.marker.right, s.marker.top) for s in spirals]
    routed = []
    for number, (route, labels) in enumerate(route_cuts, 1):
        ends = cut_ends(cell_name, names, labels, f"route {route.name}")
        bars = coupling.route_bars(route.points, route.width_um, route.layer, markers)
        routed.append((number, ends, route, coupling.chain_inductance(bars), bars))

    # Couple every pair within two pitches
    elements = [coupling.Element(f"LS{number}", spiral.bars, (spiral.marker.left, spiral.marker.bottom, spiral.marker.right,
                                                               spiral.marker.top)) for number, _, _, _, spiral in placed]
    for number, _, route, _, bars in routed:
        xs, ys = [x for x, _ in route.points], [y for _, y in route.points]
        half = route.width_um / 2
        elements.append(coupling.Element(f"LR{number}", bars, (min(xs) - half, min(ys) - half, max(xs) + half, max(ys) + half)))
    pairs = []
    if placed:
        pitch = coupling.pitch_um([min(spiral.marker.width(), spiral.marker.height()) for spiral in spirals])
        pairs = [pair for pair in coupling.coupled_pairs(elements, pitch) if pair[0].bars and pair[1].bars]

    # Give each route's inductance to a spiral on one of its nets
    hosts = {}
    for number, ends, route, _, _ in routed:
        for spiral_number, spiral_ends, _, _, _ in placed:
            if set(ends) & set(spiral_ends):
                hosts[number] = spiral_number
                break
    return LineParts(placed, routed, pairs, hosts)


def stitched_line(cell_name, netlist, names, parts, ground, coupled, order=None):
    """The line cell's netlist: Magic's wiring capacitance, each spiral's model between the sides of its cut and
    each route's resistance between the sides of its cut.

    With coupled, each spiral's model hands half its inductance to an inductor in series, each route carries its
    inductance as an inductor, and K lines couple every pair. Without it, which is the form that signoff's pex
    accepts, each route's inductance goes into the model of a spiral on one of its nets and nothing is coupled.
    """
    lines = [line for line in netlist.replace("\n+", " ").splitlines() if line.strip() and not line.startswith("*")]
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or not lines[-1].lower().startswith(".ends") or header[0].split()[1] != cell_name:
        raise ExtractionError(f"{cell_name}: Magic's netlist does not hold the one subcircuit {cell_name}")
    ports = header[0].split()[2:]
    if ground not in ports:
        raise ExtractionError(f"{cell_name}: the ground port {ground} is not among {' '.join(ports)}")

    # Write the ports in the schematic's order, which a bench that instantiates the cell assumes
    if order is not None:
        if sorted(order) != sorted(ports):
            raise ExtractionError(f"{cell_name}: Magic's ports {' '.join(ports)} are not the schematic's {' '.join(order)}")
        ports = list(order)

    # Insert the spirals
    body, notes = [], []
    hosted = {}
    for number, host in parts.hosts.items():
        hosted[host] = hosted.get(host, 0.0) + next(route[3] for route in parts.routes if route[0] == number)
    for number, ends, drawn, inductance, _ in parts.spirals:
        if coupled:
            middle = f"spiral{number}m"
            body.append(f"LS{number} {ends[0]} {middle} {inductance / 2 * 1e12:.3f}p")
            body.append(model_line(f"XL{number}", (middle, ends[1]), ground, drawn, inductance, inductance / 2))
        else:
            body.append(model_line(f"XL{number}", ends, ground, drawn, inductance, -hosted.get(number, 0.0)))

    # Insert the switches
    for place in parts.switches:
        netlist = parts.netlists[place.cell]
        nets = parts.switch_nets[place.name]
        body.append(f"{place.name} {' '.join(nets[port] for port in netlist.ports)} {place.cell}")
        notes.append(f"* switch {place.name} ({place.cell}): " + ", ".join(f"{port} {nets[port]}" for port in SWITCH_PORTS))

    # Insert the routes
    for number, ends, route, inductance, _ in parts.routes:
        if coupled:
            middle = f"route{number}m"
            body.append(resistor_line(f"RR{number}", (ends[0], middle), route.resistance_ohm(), route.layer))
            body.append(f"LR{number} {middle} {ends[1]} {inductance * 1e12:.3f}p")
        else:
            body.append(resistor_line(f"RR{number}", ends, route.resistance_ohm(), route.layer))
            if number not in parts.hosts:
                notes.append(f"* route {route.name}: {inductance * 1e12:.1f} pH left out, no spiral on its nets")
        notes.append(f"* route {route.name} (RR{number}, LR{number}): {route.length_um:g} um of {route.width_um:g} um "
                     f"{route.layer.name}, {route.resistance_ohm():.4f} ohm at 27 C, {inductance * 1e12:.2f} pH"
                     + (f", in XL{parts.hosts[number]}" if not coupled and number in parts.hosts else ""))

    # Couple the pairs
    for index, (first, second, mutual) in enumerate(parts.pairs, 1):
        if coupled:
            first_l = self_of(parts, first.name) * (0.5 if first.name.startswith("LS") else 1.0)
            second_l = self_of(parts, second.name) * (0.5 if second.name.startswith("LS") else 1.0)
            body.append(f"K{index} {first.name} {second.name} {mutual / (first_l * second_l) ** 0.5:.6f}")
        notes.append(f"* {first.name} and {second.name}: {mutual * 1e12:.3f} pH mutual" + ("" if coupled else ", not coupled"))

    # Keep Magic's elements
    names_used = {line.split()[0].upper() for line in lines}
    clashes = sorted(place.name for place in parts.switches if place.name.upper() in names_used)
    if clashes:
        raise ExtractionError(f"{cell_name}: Magic's netlist has elements named {' '.join(clashes)}, as the switches are")
    kept = []
    for line in lines:
        if line.lower().startswith((".subckt", ".ends")):
            continue
        if line[0].upper() not in "CX":
            raise ExtractionError(f"{cell_name}: an element that Magic's capacitance pass should not write: {line[:60]}")
        kept.append(line)

    # Drop the capacitors of a node that nothing else touches, such as the body of a resistor that Magic keeps as a
    # node of its own, because a node held by capacitors alone has no DC path and leaves ngspice a singular matrix
    touched = {ground, *ports}
    for line in body + [line for line in kept if line[0].upper() != "C"]:
        words = [word for word in line.split()[1:] if "=" not in word]
        touched.update(words[:-1] if line[0].upper() in "XK" else words[:2])
    floating = sorted({word for line in kept if line[0].upper() == "C" for word in line.split()[1:3]} - touched)
    dropped = [line for line in kept if line[0].upper() == "C" and set(line.split()[1:3]) & set(floating)]
    body.extend(line for line in kept if line not in dropped)
    if floating:
        notes.append(f"* {len(dropped)} capacitors of {len(floating)} nodes that nothing else touches are left out: "
                     + " ".join(floating))
    form = (["* each spiral's model with half its inductance in series, each route's resistance and inductance,",
             "* and K lines for every pair within two pitches"] if coupled else
            ["* each spiral's model with the inductance of the routes on its nets, and each route's resistance;",
             "* signoff's pex takes no inductor and no K line, so this form couples nothing"])
    switch_form = []
    netlists = [parts.netlists[cell] for cell in sorted({place.cell for place in parts.switches})]
    if parts.switches:
        joined = parts.joined or {}
        both = sum(1 for pairs in joined.values() if ("A", "B") in pairs)
        other = sorted(name for name, pairs in joined.items() if pairs and ("A", "B") not in pairs)
        switch_form = [
            "* Each switch cell's layers up to Metal3 are deleted inside its box, and the switch is the signed-off cell's",
            "* own rc netlist from signoff extract, included below with temperature coefficients on every resistor:",
            f"* tc1={SWITCH_METAL_TC[0]:g} tc2={SWITCH_METAL_TC[1]:g} on the wires (the process specification's Metal2 and",
            "* Metal3 figure),",
            f"* tc1={GATE_POLY_TC[0]:g} tc2={GATE_POLY_TC[1]:g} (Rsil) on the resistors of a net that reaches a MOS gate",
            *[f"* {netlist.cell}: {netlist.path}, {netlist.devices} MOS, {netlist.resistors} resistors, "
              f"{netlist.gate_resistors} of them on a gate net" for netlist in netlists],
            f"* switches with A and B on one net: {both}",
            f"* switches with other ports on one net: {len(other)}" + (f" ({' '.join(other)})" if other else ""),
        ]
    return "\n".join([
        f"* {cell_name}: extracted by python/suwline/extraction.py, generated from a copy with every spiral and every",
        f"* route longer than {ROUTE_CUT_UM:g} um cut near its midpoint: Magic's wiring capacitance,",
        *form,
        *switch_form,
        "* The wires outside the switches carry no resistance but the routes' own, because Magic's resistance",
        "* extraction stopped with a segmentation fault on the line's bits",
        *notes,
        *[netlist.text for netlist in netlists],
        f".subckt {cell_name} {' '.join(ports)}",
        *body,
        f".ends {cell_name}",
    ]) + "\n"


def self_of(parts, name):
    """The self inductance of a spiral LSn or a route LRn, henry."""
    number = int(name[2:])
    if name.startswith("LS"):
        return next(spiral[3] for spiral in parts.spirals if spiral[0] == number)
    return next(route[3] for route in parts.routes if route[0] == number)


def extract_line(gds, cell_name, out, work, schematic, routes_path, ground="VSS", switch_folder=None):
    """Extract a cell of the line into out/CELL.spice, the form that signoff reads, and out/CELL.coupled.spice,
    the form with every coupling, each switch stitched in from its cell's netlist in switch_folder (default out);
    returns both paths."""
    started = time.perf_counter()
    routes = read_routes(routes_path)
    switches = read_switches(routes_path)
    folder_of_switches = Path(switch_folder if switch_folder is not None else out)
    netlists = {cell: switch_netlist(folder_of_switches, cell) for cell in sorted({place.cell for place in switches})}
    for netlist in netlists.values():
        report(f"{cell_name}: {netlist.cell} from {netlist.path}, {netlist.resistors} resistors, {netlist.gate_resistors} "
               "on a gate net")
    ports = schematic_ports(schematic, cell_name)
    folder = work / cell_name
    folder.mkdir(parents=True, exist_ok=True)
    copy, cuts, route_cuts, spirals, labels = cut_copy(gds, cell_name, folder, routes, set(ports), switches)
    netlist, ext = run_magic(copy, cell_name, folder)
    names = net_names(ext, netlist)
    inductances = schematic_inductances(schematic) if spirals else {}
    parts = line_parts(cell_name, names, cuts, route_cuts, spirals, inductances)
    parts.switches, parts.netlists = switches, netlists
    parts.switch_nets, parts.joined = switch_nets(cell_name, names, switches, labels)
    both = sum(1 for pairs in parts.joined.values() if ("A", "B") in pairs)
    report(f"{cell_name}: {len(parts.spirals)} spirals, {len(parts.routes)} cut routes, {len(parts.pairs)} coupled pairs, "
           f"{len(switches)} switches, {both} with A and B on one net")

    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for coupled, suffix in ((False, ""), (True, ".coupled")):
        path = out / f"{cell_name}{suffix}.spice"
        path.write_text(stitched_line(cell_name, netlist, names, parts, ground, coupled, ports))
        report(f"wrote {path}")
        paths.append(path)
    report(f"{cell_name}: extracted in {time.perf_counter() - started:.1f} s")
    return paths


def main():
    parser = argparse.ArgumentParser(description="Extract cells that hold spirals: Magic's capacitance with the spiral models inserted.")
    parser.add_argument("cells", nargs="+", help="cell names; each is read from GDS_FOLDER/CELL.gds")
    parser.add_argument("--gds", default="build/gds", help="folder of the GDS views (default build/gds)")
    parser.add_argument("--spice", default="build/spice", help="folder of the schematic views (default build/spice)")
    parser.add_argument("--out", default="build/extracted", help="folder of the extracted netlists (default build/extracted)")
    parser.add_argument("--work", default="build/extraction", help="folder of the copies and Magic's files (default build/extraction)")
    parser.add_argument("--routes", default="build/routes", help="folder of the route files; a cell with one is extracted as a cell "
                                                                "of the line (default build/routes)")
    parser.add_argument("--switches", help="folder of the switch cells' signed-off netlists, which a cell of the line "
                                           "stitches in (default the --out folder)")
    arguments = parser.parse_args()
    try:
        for cell_name in arguments.cells:
            gds, schematic = Path(arguments.gds) / f"{cell_name}.gds", Path(arguments.spice) / f"{cell_name}.spice"
            routes = Path(arguments.routes) / f"{cell_name}.toml"
            if routes.is_file():
                extract_line(gds, cell_name, Path(arguments.out), Path(arguments.work), schematic, routes,
                             switch_folder=arguments.switches)
            else:
                extract(gds, cell_name, Path(arguments.out), Path(arguments.work), schematic)
    except (ExtractionError, GeometryError, OSError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
