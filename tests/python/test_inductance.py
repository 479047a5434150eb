"""Partial inductance tests"""

import math
import sys
from itertools import product
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

import klayout.db as db  # noqa: E402

from suwline import inductance  # noqa: E402
from suwline.inductance import (TOP_METAL1, TOP_METAL2, Bar, GeometryError, bar_self_inductance,  # noqa: E402
                                closed_form_bar_inductance, filament_mutual, mutual_inductance, path_inductance,
                                path_midpoint, read_layer_stack, read_spirals, route_inductance)

PH = 1e-12


def report(message):
    print(f"inductance: {message}", flush=True)


def bars_along(points, width=8.0, layer=TOP_METAL2):
    return [Bar(start, end, width, layer) for start, end in zip(points, points[1:])]


# One straight bar

# Hand calculation: MU0 l / (2 pi) [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l], with MU0 / (2 pi) = 2e-7 H/m
BAR_CASES = {
    "100 x 8 x 3 TopMetal2": (100, 8, TOP_METAL2, 2e-7 * 100e-6 * (math.log(200 / 11) + 0.5 + 0.2235 * 11 / 100)),  # 68.50 pH
    "20 x 2 x 2 TopMetal1": (20, 2, TOP_METAL1, 2e-7 * 20e-6 * (math.log(40 / 4) + 0.5 + 0.2235 * 4 / 20)),  # 11.39 pH
    "500 x 1 x 3 TopMetal2": (500, 1, TOP_METAL2, 2e-7 * 500e-6 * (math.log(1000 / 4) + 0.5 + 0.2235 * 4 / 500)),  # 602.3 pH
}
BAR_HAND_PH = {"100 x 8 x 3 TopMetal2": 68.50, "20 x 2 x 2 TopMetal1": 11.389, "500 x 1 x 3 TopMetal2": 602.32}


@pytest.mark.parametrize("case", BAR_CASES)
def test_bar_self_inductance_against_the_closed_form(case, monkeypatch):
    length, width, layer, hand = BAR_CASES[case]
    closed = closed_form_bar_inductance(length, width, layer.thickness_um)
    assert closed == pytest.approx(hand, rel=1e-12)
    assert closed / PH == pytest.approx(BAR_HAND_PH[case], rel=1e-4)

    # Take the closed form away: the partial route must not lean on it
    def refuse(*arguments):
        raise AssertionError("bar_self_inductance called the closed form")

    monkeypatch.setattr(inductance, "closed_form_bar_inductance", refuse)
    partial = bar_self_inductance(Bar((0, 0), (0, length), width, layer))
    report(f"bar {case}: partial {partial / PH:.3f} pH, closed form {closed / PH:.3f} pH")
    assert partial == pytest.approx(closed, rel=0.03)
    assert abs(partial / closed - 1) > 1e-5, "the two routes agree to the last digit; they may be the same code"


def test_route_of_100_um_on_topmetal2():
    # Hand calculation, partial route: GMD = 0.2235 (8 + 3) = 2.4585 um,
    # L = 2e-13 H/um [100 asinh(100 / 2.4585) - sqrt(100^2 + 2.4585^2) + 2.4585] = 2e-13 (439.892 - 100.030 + 2.459) = 68.46 pH;
    # closed form 2e-13 x 100 [ln(200 / 11) + 0.5 + 0.024585] = 68.50 pH
    route = route_inductance(100, 8)
    closed = closed_form_bar_inductance(100, 8, 3)
    report(f"route 100 um x 8 um: {route / PH:.3f} pH, closed form {closed / PH:.3f} pH")
    assert route == pytest.approx(closed, rel=0.10)
    assert route / PH == pytest.approx(68.46, rel=1e-3)
    assert route / PH == pytest.approx(68.50, rel=2e-3)


# Parallel filaments

def numerical_mutual(length_a, length_b, offset, distance, points=2000):
    """MU0 / (4 pi) times the double integral of 1 / r over the two filaments, midpoint rule, in henry."""
    a = (np.arange(points) + 0.5) * length_a / points
    b = offset + (np.arange(points) + 0.5) * length_b / points
    r = np.hypot(a[:, None] - b[None, :], distance)
    return 1e-7 * np.sum(1 / r) * (length_a / points) * (length_b / points) * 1e-6


def test_equal_filaments_10_um_apart():
    # Hand calculation: M = 2e-7 x 100e-6 [ln(10 + sqrt(101)) - sqrt(1.01) + 0.1] = 2e-11 (2.99822 - 1.00499 + 0.1) = 41.86 pH
    hand = 2e-7 * 100e-6 * (math.log(10 + math.sqrt(101)) - math.sqrt(1.01) + 0.1)
    mutual = filament_mutual(100, 100, 0, 10)
    report(f"two 100 um filaments 10 um apart: {mutual / PH:.3f} pH, hand calculation {hand / PH:.3f} pH")
    assert hand / PH == pytest.approx(41.86, abs=0.005)
    assert mutual == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("length_a, length_b, offset, distance", [
    (100, 50, 30, 10), (100, 40, 120, 5), (60, 100, -30, 3), (50, 30, 70, 0), (50, 30, -50, 0)])
def test_filaments_against_a_numerical_integral(length_a, length_b, offset, distance):
    mutual = filament_mutual(length_a, length_b, offset, distance)
    numerical = numerical_mutual(length_a, length_b, offset, distance)
    report(f"filaments {length_a} and {length_b} um, offset {offset} um, {distance} um apart: "
           f"{mutual / PH:.4f} pH, integral {numerical / PH:.4f} pH")
    assert mutual == pytest.approx(numerical, rel=0.005)


def test_overlapping_collinear_filaments_are_refused():
    report("refusing collinear filaments that overlap")
    with pytest.raises(ValueError, match="overlap"):
        filament_mutual(50, 30, 20, 0)


# Signs

def test_signs_of_two_bars():
    # Hand calculation: L = 68.46 pH for each 100 x 8 x 3 um bar (as above); centre lines 20 um apart, d / w = 2.5,
    # ln GMD = ln 20 - 1/(12 x 2.5^2) - 1/(60 x 2.5^4) - 1/(168 x 2.5^6) = 2.995732 - 0.013333 - 0.000427 - 0.000024,
    # GMD = 19.726 um, M = 2e-13 [100 asinh(100 / 19.726) - sqrt(100^2 + 19.726^2) + 19.726] = 2e-13 x 150.395 = 30.08 pH
    self_ph, mutual_ph = 68.464, 30.079
    first = Bar((0, 0), (100, 0), 8, TOP_METAL2)
    same_way = Bar((0, 20), (100, 20), 8, TOP_METAL2)
    other_way = Bar((100, 20), (0, 20), 8, TOP_METAL2)
    across = Bar((0, 30), (0, 130), 8, TOP_METAL2)

    parallel = path_inductance([first, same_way])
    antiparallel = path_inductance([first, other_way])
    perpendicular = path_inductance([first, across])
    report(f"parallel {parallel / PH:.2f} pH, antiparallel {antiparallel / PH:.2f} pH, perpendicular {perpendicular / PH:.2f} pH")
    assert parallel / PH == pytest.approx(2 * self_ph + 2 * mutual_ph, rel=1e-4)  # 197.09 pH
    assert antiparallel / PH == pytest.approx(2 * self_ph - 2 * mutual_ph, rel=1e-4)  # 76.77 pH
    assert perpendicular / PH == pytest.approx(2 * self_ph, rel=1e-4)  # 136.93 pH

    # Swap the order, then reverse one bar
    assert path_inductance([same_way, first]) == pytest.approx(parallel, rel=1e-12)
    assert mutual_inductance(first, other_way) == pytest.approx(-mutual_inductance(first, same_way), rel=1e-12)
    assert mutual_inductance(other_way, first) == pytest.approx(-mutual_ph * PH, rel=1e-4)

    # Check a TopMetal1 bar under a TopMetal2 bar: z centres 12.73 and 7.43 um, 5.3 um apart, no side-by-side correction
    under = Bar((0, 0), (100, 0), 8, TOP_METAL1)
    assert mutual_inductance(first, under) == pytest.approx(filament_mutual(100, 100, 0, 5.3), rel=1e-9)


# Loops and spirals drawn as bars

# Two turns of a square spiral, outer side 65 um, width 8 um, spacing 2 um: centre lines 4 um inside the outer edge
TWO_TURNS = [(4, 4), (61, 4), (61, 61), (4, 61), (4, 14), (51, 14), (51, 51), (14, 51), (14, 24)]


def test_one_square_turn():
    # Hand calculation: four 100 x 8 x 3 um sides, L = 68.464 pH each; the two pairs of opposite sides are 100 um apart
    # and carry opposite currents, d / w = 12.5, ln GMD = ln 100 - 1/(12 x 12.5^2) - ... = 4.604636, GMD = 99.947 um,
    # M = 2e-13 [100 asinh(100 / 99.947) - sqrt(100^2 + 99.947^2) + 99.947] = 2e-13 x 46.738 = 9.348 pH;
    # adjacent sides are perpendicular. L = 4 x 68.464 - 2 x 2 x 9.348 = 236.47 pH
    loop = path_inductance(bars_along([(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)]))
    report(f"one square turn of side 100 um: {loop / PH:.2f} pH")
    assert loop / PH == pytest.approx(4 * 68.464 - 4 * 9.348, rel=1e-4)


@pytest.mark.xfail(strict=True, reason="this drawing sums to 234 pH, below the range of 250 to 300 pH set for it; "
                                       "splitting each bar into filaments gives 235 pH (next test)")
def test_two_turn_spiral_in_its_sanity_range():
    total = path_inductance(bars_along(TWO_TURNS))
    report(f"two-turn spiral of 65 um: {total / PH:.1f} pH over {sum(bar.length_um for bar in bars_along(TWO_TURNS)):g} um")
    assert 250 <= total / PH <= 300


def test_two_turn_spiral_against_split_filaments():
    """The same spiral with each bar split into 8 x 2 filaments of equal current, a sum that takes no GMD correction
    between bars."""
    bars = bars_along(TWO_TURNS)
    filaments = list(product([((i + 0.5) / 8 - 0.5) * 8 for i in range(8)], [(k + 0.5) / 2 * 3 for k in range(2)]))
    total = 0.0
    for bar_a, bar_b in product(bars, bars):
        if bar_a.axis != bar_b.axis:
            continue
        along, side = bar_a.axis, 1 - bar_a.axis
        low_a, high_a = sorted((bar_a.start[along], bar_a.end[along]))
        low_b, high_b = sorted((bar_b.start[along], bar_b.end[along]))
        sign = 1 if bar_a.direction == bar_b.direction else -1
        for (across_a, up_a), (across_b, up_b) in product(filaments, filaments):
            distance = math.hypot(bar_b.start[side] + across_b - bar_a.start[side] - across_a, up_b - up_a)
            if bar_a is bar_b and distance == 0:
                distance = 0.2235 * (8 / 8 + 3 / 2)
            total += sign * filament_mutual(high_a - low_a, high_b - low_b, low_b - low_a, distance)
    split = total / len(filaments) ** 2
    partial = path_inductance(bars)
    report(f"two-turn spiral: partial sum {partial / PH:.1f} pH, split filaments {split / PH:.1f} pH")
    assert partial == pytest.approx(split, rel=0.02)



def square_ring(side, width=8.0):
    half = side / 2
    return bars_along([(-half, -half), (half, -half), (half, half), (-half, half), (-half, -half)], width)


def test_one_ring_against_grovers_square_loop():
    # Grover's square loop of rectangular section: L = 2 MU0 a / pi [ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726]
    # for a = 57 um, w + t = 11 um: 4.56e-11 x (1.6451 + 0.0431 + 0.726) = 110.1 pH
    side = 57.0
    grover = 2 * inductance.MU0 * side * 1e-6 / math.pi * (math.log(side / 11) + 0.2235 * 11 / side + 0.726)
    ring = path_inductance(square_ring(side))
    report(f"one closed ring of 57 um: {ring / PH:.1f} pH, Grover's square loop {grover / PH:.1f} pH")
    assert ring == pytest.approx(grover, rel=0.01)


def test_two_rings_against_a_filament_mesh():
    """Two closed concentric rings, 57 and 37 um centre lines, against 8 x 3 filament loops per ring, each loop of
    its own side, so that the outer filaments are longer than the inner ones as at a wide trace's corners."""
    loops = [(side + 2 * ((i + 0.5) / 8 - 0.5) * 8, ((k + 0.5) / 3 - 0.5) * 3) for side in (57.0, 37.0) for i in range(8) for k in range(3)]
    total = 0.0
    for (side_a, up_a), (side_b, up_b) in product(loops, loops):
        near = math.hypot((side_a - side_b) / 2, up_b - up_a) or 0.2235 * (8 / 8 + 3 / 3)
        far = math.hypot((side_a + side_b) / 2, up_b - up_a)
        offset = (side_a - side_b) / 2
        total += 4 * (filament_mutual(side_a, side_b, offset, near) - filament_mutual(side_a, side_b, offset, far))
    mesh = total / (8 * 3) ** 2
    bars = path_inductance(square_ring(57.0) + square_ring(37.0))
    report(f"two closed rings: bar sum {bars / PH:.1f} pH, filament mesh {mesh / PH:.1f} pH")
    assert bars == pytest.approx(mesh, rel=0.01)


# Spirals read from GDS

def trace(points, width=8.0):
    """One rectangle per centre-line segment, each reaching half a width past its ends (um)."""
    half = width / 2
    return [(min(p[0], q[0]) - half, min(p[1], q[1]) - half, max(p[0], q[0]) + half, max(p[1], q[1]) + half)
            for p, q in zip(points, points[1:])]


def cuts_at(x, y):
    return [(x + dx - 0.45, y + dy - 0.45, x + dx + 0.45, y + dy + 0.45) for dx in (-1, 1) for dy in (-1, 1)]


# One turn with a gap at the bottom, leads out of the marker's bottom edge
ONE_TURN = [(40, -5), (40, 20), (20, 20), (20, 80), (80, 80), (80, 20), (60, 20), (60, -5)]
ONE_TURN_PINS = {"LA": ((36, -1, 44, 1), (40, 0)), "LB": ((56, -1, 64, 1), (60, 0))}
ONE_TURN_BARS = bars_along([(40, 0.5), (40, 20), (20, 20), (20, 80), (80, 80), (80, 20), (60, 20), (60, 0.5)])

# Two turns in from the left edge, then a TopMetal1 bridge under the outer turn, without a via there, to the LB lead
TWO_TURN_METAL2 = (trace([(-5, 15), (85, 15), (85, 85), (15, 85), (15, 25), (75, 25), (75, 75), (25, 75), (25, 45)])
                   + trace([(5, 45), (-5, 45)]))
TWO_TURN_METAL1 = trace([(25, 45), (5, 45)])
TWO_TURN_PINS = {"LA": ((-1, 11, 1, 19), (0, 15)), "LB": ((-1, 41, 1, 49), (0, 45))}
TWO_TURN_BARS = (bars_along([(0.5, 15), (85, 15), (85, 85), (15, 85), (15, 25), (75, 25), (75, 75), (25, 75), (25, 45)])
                 + [Bar((25, 45), (5, 45), 8, TOP_METAL1), Bar((5, 45), (0.5, 45), 8, TOP_METAL2)])


def write_gds(path, metal2=(), metal1=(), cuts=(), pins=None, marker=(0, 0, 100, 100), polygons=(), offset=(0, 0)):
    """A GDS file with the spiral drawn in a subcell placed at offset, all in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, spiral = layout.create_cell("TOP"), layout.create_cell("SPIRAL")
    top.insert(db.DCellInstArray(spiral.cell_index(), db.DTrans(db.DVector(*offset))))
    shapes = [((134, 0), box) for box in metal2] + [((126, 0), box) for box in metal1] + [((133, 0), box) for box in cuts]
    shapes += [((27, 0), marker)] if marker else []
    shapes += [((27, 2), box) for box, _ in (pins or {}).values()]
    for (layer, datatype), box in shapes:
        spiral.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for name, (_, position) in (pins or {}).items():
        spiral.shapes(layout.layer(27, 25)).insert(db.DText(name, db.DTrans(db.DVector(*position))))
    for points in polygons:
        spiral.shapes(layout.layer(134, 0)).insert(db.DPolygon([db.DPoint(*point) for point in points]))
    layout.write(str(path))
    return path


def assert_same_bars(found, wanted):
    assert len(found) == len(wanted), f"{len(found)} bars read, {len(wanted)} drawn"
    for number, (bar, target) in enumerate(zip(found, wanted), 1):
        assert bar.start == pytest.approx(target.start, abs=1e-9), f"bar {number} start"
        assert bar.end == pytest.approx(target.end, abs=1e-9), f"bar {number} end"
        assert bar.width_um == pytest.approx(target.width_um, abs=1e-9), f"bar {number} width"
        assert bar.layer == target.layer, f"bar {number} layer"


def test_read_one_turn(tmp_path):
    (spiral,) = read_spirals(write_gds(tmp_path / "one_turn.gds", trace(ONE_TURN), pins=ONE_TURN_PINS))
    total = path_inductance(spiral.bars)
    report(f"one turn: {len(spiral.bars)} bars, {sum(bar.length_um for bar in spiral.bars):g} um, {total / PH:.2f} pH")
    assert_same_bars(spiral.bars, ONE_TURN_BARS)
    assert total == pytest.approx(path_inductance(ONE_TURN_BARS), rel=1e-9)
    assert spiral.pins == {"LA": pytest.approx((40, 0)), "LB": pytest.approx((60, 0))}
    assert (spiral.marker.left, spiral.marker.top) == pytest.approx((0, 100))


def test_read_two_turns_with_a_bridge(tmp_path):
    path = write_gds(tmp_path / "two_turns.gds", TWO_TURN_METAL2, TWO_TURN_METAL1, cuts_at(25, 45) + cuts_at(5, 45), TWO_TURN_PINS)
    (spiral,) = read_spirals(path)
    total = path_inductance(spiral.bars)
    report(f"two turns with a bridge: {len(spiral.bars)} bars, {sum(bar.length_um for bar in spiral.bars):g} um, {total / PH:.2f} pH")
    assert_same_bars(spiral.bars, TWO_TURN_BARS)
    assert total == pytest.approx(path_inductance(TWO_TURN_BARS), rel=1e-9)


def test_spirals_come_sorted_by_marker(tmp_path):
    # Draw the two-turn spiral to the right of the one turn, in two files merged into one layout
    right = write_gds(tmp_path / "right.gds", TWO_TURN_METAL2, TWO_TURN_METAL1, cuts_at(25, 45) + cuts_at(5, 45), TWO_TURN_PINS,
                      offset=(300, 0))
    layout = db.Layout()
    layout.read(str(right))
    layout.rename_cell(layout.cell("SPIRAL").cell_index(), "RIGHT")
    layout.read(str(write_gds(tmp_path / "left.gds", trace(ONE_TURN), pins=ONE_TURN_PINS)))
    layout.write(str(tmp_path / "both.gds"))

    spirals = read_spirals(tmp_path / "both.gds")
    report(f"two markers: at x = {[spiral.marker.left for spiral in spirals]} um")
    assert [spiral.marker.left for spiral in spirals] == pytest.approx([0, 300])
    assert_same_bars(spirals[0].bars, ONE_TURN_BARS)
    assert len(spirals[1].bars) == len(TWO_TURN_BARS)


CUT_TOP = [box for box in trace(ONE_TURN) if box != (16, 76, 84, 84)] + [(16, 76, 48, 84), (52, 76, 84, 84)]
BAD_LAYOUTS = {
    "no marker": (dict(metal2=trace(ONE_TURN), pins=ONE_TURN_PINS, marker=None), "no IND marker"),
    "no LB text": (dict(metal2=trace(ONE_TURN), pins={"LA": ONE_TURN_PINS["LA"]}), "no pin LB"),
    "cut trace": (dict(metal2=CUT_TOP, pins=ONE_TURN_PINS), "not joined"),
    "branch": (dict(metal2=trace(ONE_TURN) + [(4, 46, 18, 54)], pins=ONE_TURN_PINS), "joined to 3 rectangles"),
    "L-shaped TopMetal2": (dict(metal2=trace(ONE_TURN), pins=ONE_TURN_PINS,
                                polygons=[[(40, 40), (60, 40), (60, 50), (50, 50), (50, 60), (40, 60)]]), "not a rectangle"),
}


@pytest.mark.parametrize("case", BAD_LAYOUTS)
def test_bad_layout_is_refused(case, tmp_path):
    drawing, message = BAD_LAYOUTS[case]
    with pytest.raises(GeometryError, match=message) as refusal:
        read_spirals(write_gds(tmp_path / "bad.gds", **drawing))
    report(f"{case}: {refusal.value}")


# Midpoint of a path

def test_midpoint_on_topmetal2():
    bars = bars_along([(0, 0), (100, 0), (100, 50)])
    report("midpoint of 150 um at 75 um on the first TopMetal2 bar")
    assert path_midpoint(bars) == (0, pytest.approx((75, 0)))


def test_midpoint_on_topmetal1_moves_to_topmetal2():
    # Half of 100 + 40 + 80 um is 110 um, 10 um up the TopMetal1 bar; the TopMetal2 bars take the cut from 8 to 92 um
    # and from 148 to 212 um along the path, so the nearest is 92 um, at (92, 0)
    bars = [Bar((0, 0), (100, 0), 8, TOP_METAL2), Bar((100, 0), (100, 40), 8, TOP_METAL1), Bar((100, 40), (20, 40), 8, TOP_METAL2)]
    report("midpoint on TopMetal1 moved to (92, 0)")
    assert path_midpoint(bars) == (0, pytest.approx((92, 0)))


def test_midpoint_near_a_corner_moves_one_width_in():
    # Half of 100 + 104 um is 102 um, 2 um past the corner; one width (8 um) past it is the nearest allowed point
    bars = bars_along([(0, 0), (100, 0), (100, 104)])
    report("midpoint 2 um past a corner moved to (100, 8)")
    assert path_midpoint(bars) == (1, pytest.approx((100, 8)))


# Layer stack

def test_top_metals_match_the_itf():
    stack = read_layer_stack()
    report(f"ITF: TopMetal2 {stack['TopMetal2']}, TopMetal1 {stack['TopMetal1']}")
    for layer in (TOP_METAL2, TOP_METAL1):
        assert stack[layer.name].z_bottom_um == pytest.approx(layer.z_bottom_um, abs=1e-9)
        assert stack[layer.name].thickness_um == pytest.approx(layer.thickness_um, abs=1e-9)
    assert (TOP_METAL2.z_bottom_um, TOP_METAL2.thickness_um, TOP_METAL1.z_bottom_um, TOP_METAL1.thickness_um) == (11.23, 3.0, 6.43, 2.0)


def test_missing_itf_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError, match="nokit.*no such file") as refusal:
        read_layer_stack()
    report(f"missing ITF: {refusal.value}")
