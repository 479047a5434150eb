"""rppd body marker tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "gds"
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline.gds import GdsError, layer_region, read_cell  # noqa: E402

# GDS layers of an rppd body, by the kit's names
GATPOLY, SALBLOCK, POLYRES = (5, 0), (28, 0), (128, 0)

# Resistor bodies that each cell holds
BODIES = {"switch": 1, "switch_pair": 2, "switch_w100": 1, "switch_w25": 1, "trombone_bit_11": 10, "trombone_bit_22": 10}


def report(message):
    print(f"rppd layers: {message}", flush=True)


def marker_faults(gds, name):
    """The number of rppd bodies (GatPoly AND SalBlock) in a cell, and every place where PolyRes differs from them."""
    layout, cell = read_cell(gds, name)
    bodies = (layer_region(layout, cell, GATPOLY) & layer_region(layout, cell, SALBLOCK)).merged()
    marker = layer_region(layout, cell, POLYRES)
    faults = []
    for kind, left in (("body without PolyRes", bodies - marker), ("PolyRes off a body", marker - bodies)):
        for polygon in left.each():
            centre = polygon.bbox().center()
            faults.append(f"{kind} at ({centre.x * layout.dbu:.2f}, {centre.y * layout.dbu:.2f}) um")
    return bodies.count(), faults


def edited(source, target, edit):
    """Write a copy of a built GDS after edit(layout, cell) has changed it."""
    layout, cell = read_cell(source, source.stem)
    edit(layout, cell)
    layout.write(str(target))
    return target


def without_poly_res(layout, cell):
    cell.clear(layout.layer(*POLYRES))


def poly_res_over_the_heads(layout, cell):
    """PolyRes over the resistor's whole poly, heads included."""
    heads = layer_region(layout, cell, GATPOLY).interacting(layer_region(layout, cell, SALBLOCK))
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
    count, faults = marker_faults(gds, gds.stem)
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
    count, faults = marker_faults(copy, cell)
    report(f"{cell}, {edit.__name__}: {'; '.join(faults)}")
    assert count == BODIES[cell]
    assert [fault.split(" at ")[0] for fault in faults] == expected


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(GdsError, match="switch.gds: no such file"):
        marker_faults(tmp_path / "switch.gds", "switch")


def test_an_empty_gds_fails(tmp_path):
    empty = tmp_path / "switch.gds"
    empty.write_bytes(b"")
    with pytest.raises(GdsError, match="switch.gds: the file is empty"):
        marker_faults(empty, "switch")


def test_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "switch.gds"
    garbled.write_bytes((BUILT / "switch.gds").read_bytes()[:300] + b"\x00garbled")
    with pytest.raises(GdsError, match="klayout cannot read"):
        marker_faults(garbled, "switch")


def test_a_missing_cell_fails():
    with pytest.raises(GdsError, match="no cell switch_pair"):
        marker_faults(BUILT / "switch.gds", "switch_pair")
