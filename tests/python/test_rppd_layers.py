"""rppd body marker tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "gds"
sys.dont_write_bytecode = True

import klayout.db as db  # noqa: E402

# GDS layers of an rppd body, by the kit's names
GATPOLY, SALBLOCK, POLYRES = (5, 0), (28, 0), (128, 0)

# Resistor bodies that each cell holds
BODIES = {"switch": 1, "switch_pair": 2}


def report(message):
    print(f"rppd layers: {message}", flush=True)


def read(gds):
    """The layout of a GDS file; a missing or unreadable file fails the test."""
    if not Path(gds).is_file():
        pytest.fail(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        pytest.fail(f"{gds}: klayout cannot read the file ({error})")
    return layout


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def marker_faults(layout, name):
    """The number of rppd bodies (GatPoly AND SalBlock) in a cell, and every place where PolyRes differs from them."""
    cell = layout.cell(name)
    if cell is None:
        pytest.fail(f"no cell {name}")
    bodies = (region(layout, cell, GATPOLY) & region(layout, cell, SALBLOCK)).merged()
    marker = region(layout, cell, POLYRES)
    faults = []
    for kind, left in (("body without PolyRes", bodies - marker), ("PolyRes off a body", marker - bodies)):
        for polygon in left.each():
            centre = polygon.bbox().center()
            faults.append(f"{kind} at ({centre.x * layout.dbu:.2f}, {centre.y * layout.dbu:.2f}) um")
    return bodies.count(), faults


def edited(source, target, edit):
    """Write a copy of a built GDS after edit(layout, cell) has changed it."""
    layout = read(source)
    edit(layout, layout.cell(source.stem))
    layout.write(str(target))
    return target


def without_poly_res(layout, cell):
    cell.clear(layout.layer(*POLYRES))


def poly_res_over_the_heads(layout, cell):
    """PolyRes over the resistor's whole poly, heads included."""
    heads = region(layout, cell, GATPOLY).interacting(region(layout, cell, SALBLOCK))
    cell.shapes(layout.layer(*POLYRES)).insert(heads)


def poly_res_on_the_left_half_only(layout, cell):
    """The pair with PolyRes dropped from its right switch's resistor."""
    marker = layout.layer(*POLYRES)
    centre = cell.bbox().center().x
    right = [shape for shape in cell.shapes(marker).each() if shape.bbox().center().x > centre]
    for shape in right:
        cell.shapes(marker).erase(shape)


@pytest.mark.parametrize("gds", sorted(BUILT.glob("*.gds")), ids=lambda path: path.stem)
def test_every_rppd_body_carries_poly_res_and_nothing_else_does(gds):
    count, faults = marker_faults(read(gds), gds.stem)
    report(f"{gds.stem}: {count} bodies, {len(faults)} faults")
    assert faults == []
    assert count == BODIES.get(gds.stem, 0)


def test_the_switch_and_its_pair_are_among_the_built_cells():
    built = {path.stem for path in BUILT.glob("*.gds")}
    assert set(BODIES) <= built, f"not built: {sorted(set(BODIES) - built)}"


@pytest.mark.parametrize("cell, edit, expected", [
    ("switch", without_poly_res, ["body without PolyRes"]),
    ("switch", poly_res_over_the_heads, ["PolyRes off a body", "PolyRes off a body"]),
    ("switch_pair", without_poly_res, ["body without PolyRes", "body without PolyRes"]),
    ("switch_pair", poly_res_on_the_left_half_only, ["body without PolyRes"]),
], ids=["switch_without", "switch_over_heads", "pair_without", "pair_one_half"])
def test_a_wrong_marker_fails(tmp_path, cell, edit, expected):
    copy = edited(BUILT / f"{cell}.gds", tmp_path / f"{cell}.gds", edit)
    count, faults = marker_faults(read(copy), cell)
    report(f"{cell}, {edit.__name__}: {'; '.join(faults)}")
    assert count == BODIES[cell]
    assert [fault.split(" at ")[0] for fault in faults] == expected


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no such file"):
        read(tmp_path / "switch.gds")


def test_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "switch.gds"
    garbled.write_bytes((BUILT / "switch.gds").read_bytes()[:300] + b"\x00garbled")
    with pytest.raises(pytest.fail.Exception, match="klayout cannot read"):
        read(garbled)


def test_a_missing_cell_fails():
    with pytest.raises(pytest.fail.Exception, match="no cell switch_pair"):
        marker_faults(read(BUILT / "switch.gds"), "switch_pair")
