"""Spiral clearance and lead legs of the bits"""

import klayout.db as db
import pytest

from bench_runs import ROOT

from suwline.floorplan import CLEARANCE_UM, LEG_UM, FloorplanError, check, clearances, legs, read_routes
from suwline.inductance import read_spirals

GDS = ROOT / "build" / "gds"
ROUTES = ROOT / "build" / "routes"
BITS = ["trombone_bit_11", "trombone_bit_22"]


def built(cell):
    gds, routes = GDS / f"{cell}.gds", ROUTES / f"{cell}.toml"
    for path in (gds, routes):
        if not path.is_file():
            pytest.fail(f"{path}: no such file; run make")
    return gds, routes


@pytest.mark.parametrize("cell", BITS)
def test_bits_keep_the_clearance_and_the_legs(cell):
    gds, routes = built(cell)
    pairs, found = check(gds, cell, routes)
    print(f"{cell}: least clearance {pairs[0][0]:.3f} um, shortest leg {min(run for _, run in found):.3f} um "
          f"over {len(found)} route ends")
    assert pairs[0][0] >= CLEARANCE_UM - 1e-6
    assert min(run for _, run in found) >= LEG_UM - 1e-6


def two_spirals(folder, gap_um):
    """Two spiral_junction cells side by side, their outer turns gap_um apart."""
    source = db.Layout()
    source.read(str(GDS / "spiral_junction.gds"))
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("pair")
    child = layout.create_cell("spiral_junction")
    child.copy_tree(source.top_cell())
    side = source.top_cell().bbox().width()
    margin = 14.0
    step = int(round((side * source.dbu - 2 * margin + gap_um) / source.dbu))
    for x in (0, step):
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, 0))))
    top.flatten(True)
    path = folder / "pair.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("gap, passes", [(CLEARANCE_UM - 0.5, False), (CLEARANCE_UM, True)])
def test_clearance_just_past_and_at_the_limit(tmp_path, gap, passes):
    spirals = read_spirals(two_spirals(tmp_path, gap), "pair")
    least = clearances(spirals)[0][0]
    print(f"drawn {gap} um apart, read {least:.3f} um")
    assert abs(least - gap) < 1e-3
    assert (least >= CLEARANCE_UM - 1e-6) == passes


def pad_ends(cell):
    """Every route end on a pad of a built bit, with its spiral's outward direction."""
    gds, routes_path = built(cell)
    spirals = read_spirals(gds, cell)
    ends = []
    for name, width, points in read_routes(routes_path):
        for end, after in ((points[0], points[1]), (points[-1], points[-2])):
            if legs([(name, width, [end, after])], spirals):
                out = (after[0] - end[0], after[1] - end[1])
                norm = abs(out[0]) + abs(out[1])
                ends.append((end, (out[0] / norm, out[1] / norm)))
    return spirals, ends


def leg(end, out, run_um, width=8.0):
    """A route out of a pad end: straight out for run_um beyond half the width, then 30 um to one side."""
    corner = (end[0] + out[0] * (run_um + width / 2), end[1] + out[1] * (run_um + width / 2))
    return [end, corner, (corner[0] + out[1] * 30.0, corner[1] + out[0] * 30.0)]


@pytest.mark.parametrize("run, passes", [(LEG_UM - 0.1, False), (LEG_UM, True)])
def test_leg_just_past_and_at_the_limit(run, passes):
    spirals, ends = pad_ends("trombone_bit_11")
    end, out = ends[0]
    found = legs([("probe", 8.0, leg(end, out, run))], spirals)
    print(f"a leg of {run} um reads {found}")
    assert len(found) == 1
    assert abs(found[0][1] - run) < 1e-6
    assert (found[0][1] >= LEG_UM - 1e-6) == passes


def test_the_shortest_leg_is_found_in_either_order():
    spirals, ends = pad_ends("trombone_bit_22")
    (first, first_out), (second, second_out) = ends[0], ends[3]
    for runs in ((19.0, 25.0), (25.0, 19.0)):
        routes = [("first", 8.0, leg(first, first_out, runs[0])), ("second", 8.0, leg(second, second_out, runs[1]))]
        found = legs(routes, spirals)
        print(f"legs of {runs} um read {found}")
        assert min(run for _, run in found) == pytest.approx(19.0)


def test_a_leg_along_the_lead_side_is_refused():
    spirals, ends = pad_ends("trombone_bit_11")
    end, out = ends[0]
    along = [end, (end[0] + out[1] * 40.0, end[1] + out[0] * 40.0)]
    found = legs([("along", 8.0, along)], spirals)
    print(f"a route along the lead side reads {found}")
    assert found and found[0][1] < 0


def test_missing_and_garbled_route_files_fail(tmp_path):
    with pytest.raises(FloorplanError):
        read_routes(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[route]]\nname = \"in\"\nwidth_um = 8.0\npoints = [[1.0], [2.0, 3.0]]\n")
    with pytest.raises(FloorplanError):
        read_routes(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("# no routes\n")
    with pytest.raises(FloorplanError):
        read_routes(empty)
    broken = tmp_path / "broken.toml"
    broken.write_text("[[route]\nname = ")
    with pytest.raises(FloorplanError):
        read_routes(broken)
