"""Own extraction of cells that hold spirals"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from suwline.gds import read_cell
from suwline.inductance import (IND_MARKER, IND_PIN, IND_TEXT, TOP_METAL1_GDS, TOP_METAL2, TOP_METAL2_GDS, GeometryError, path_midpoint,
                                read_spirals)

# Layers that only mark the spiral for the kit's LVS deck, and the text that names it
MARKS = [IND_MARKER, IND_PIN, IND_TEXT, (63, 0)]
TOP_METAL2_TEXT = (134, 25)

# Length of trace taken out at each cut, um
CUT_UM = 2.0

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

    # Take the outer side from the top edge, away from the pins, and step in to the inner diameter
    outer = (top_metal2 + top_metal1).bbox().width() * dbu
    inner = outer - 2 * (turns - 1) * space - 2 * turns * width
    return width, space, inner, turns


def cut_copy(gds, cell_name, folder):
    """Write a copy of the cell with every spiral's TopMetal2 trace cut at its midpoint and its marks removed.

    Returns the copy's path and, per spiral, its sizes and the labels on the two sides of its cut.
    """
    layout, cell = read_cell(gds, cell_name, ExtractionError)
    cell.flatten(True)
    dbu = layout.dbu
    spirals = read_spirals(gds, cell_name)
    report(f"{cell_name}: {len(spirals)} spirals in {gds}")

    # Cut each trace and label both sides of the cut
    top_metal2 = layout.layer(*TOP_METAL2_GDS)
    text = layout.layer(*TOP_METAL2_TEXT)
    trace = db.Region(cell.shapes(top_metal2))
    cuts = []
    for number, spiral in enumerate(spirals, 1):
        index, (x, y) = path_midpoint(spiral.bars, TOP_METAL2)
        bar = spiral.bars[index]
        along = bar.direction
        half_x, half_y = (CUT_UM / 2, bar.width_um / 2) if bar.axis == 0 else (bar.width_um / 2, CUT_UM / 2)
        trace -= db.Region(db.DBox(x - half_x, y - half_y, x + half_x, y + half_y).to_itype(dbu))

        # Put each label half a width beyond its side of the cut, the LA side first
        labels = []
        offset = CUT_UM / 2 + bar.width_um / 2
        for side, sign in (("a", -1), ("b", 1)):
            name = f"spiral{number}{side}"
            place = db.DPoint(x + along[0] * sign * offset, y + along[1] * sign * offset)
            cell.shapes(text).insert(db.Text(name, db.Trans(place.to_itype(dbu).to_v())))
            labels.append(name)
        cuts.append((sizes(layout, cell, spiral), labels))
        report(f"{cell_name}: spiral {number} cut at ({x:g}, {y:g}) um, on a bar from {bar.start} to {bar.end}")
    cell.shapes(top_metal2).clear()
    cell.shapes(top_metal2).insert(trace)

    # Drop the marks that only the kit's LVS deck reads
    for mark in MARKS:
        index = layout.find_layer(*mark)
        if index is not None:
            cell.shapes(index).clear()

    copy = folder / f"{cell_name}.gds"
    layout.write(str(copy))
    return copy, cuts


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


def net_names(ext_text):
    """{label: net} from the equiv lines of a Magic .ext file; a net's own name maps to itself."""
    names = {name: name for name in re.findall(r'^node "([^"]+)"', ext_text, re.M)}
    for net, alias in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext_text, re.M):
        names[alias] = names.get(net, net)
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


def main():
    parser = argparse.ArgumentParser(description="Extract cells that hold spirals: Magic's capacitance with the spiral models inserted.")
    parser.add_argument("cells", nargs="+", help="cell names; each is read from GDS_FOLDER/CELL.gds")
    parser.add_argument("--gds", default="build/gds", help="folder of the GDS views (default build/gds)")
    parser.add_argument("--spice", default="build/spice", help="folder of the schematic views (default build/spice)")
    parser.add_argument("--out", default="build/extracted", help="folder of the extracted netlists (default build/extracted)")
    parser.add_argument("--work", default="build/extraction", help="folder of the copies and Magic's files (default build/extraction)")
    arguments = parser.parse_args()
    try:
        for cell_name in arguments.cells:
            extract(Path(arguments.gds) / f"{cell_name}.gds", cell_name, Path(arguments.out), Path(arguments.work),
                    Path(arguments.spice) / f"{cell_name}.spice")
    except (ExtractionError, GeometryError, OSError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
