"""Spiral bench tests"""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

import klayout.db as db  # noqa: E402

from suwline.admittance import BenchDataError, read_currents  # noqa: E402
from suwline.inductance import path_inductance, read_spirals  # noqa: E402
from suwline.spiral_bench import FREQUENCY_HZ, Q_FREQUENCY_HZ, Half, bench_figures, spiral_figures, two_port  # noqa: E402

import bench_runs  # noqa: E402
from bench_runs import check_halves, printed_figures, run_deck, tool  # noqa: E402

FIGURES = ("inductance_ph", "inductance_6g_ph", "resistance_ohm", "q", "capacitance_ff", "partial_ph", "error_pct")
SPIRAL_HALF = Half("va", "vb")


def report(message):
    print(f"spiral bench: {message}", flush=True)


def run_post(folder, gds, cell="spiral", by_environment=False, cwd=ROOT):
    """Run the post-script; gds None leaves the layout at its default place."""
    options = ["--cell", cell] + ([] if gds is None else ["--gds", str(gds)])
    return bench_runs.run_post("spiral_post.py", options, folder, by_environment, cwd=cwd)


# Test turns in GDS
#
# Each turn is a square of TopMetal2, 8 um wide, whose centre line has sides of 100 um. It starts at the LA pin
# at (0, 0), runs right, up, left and down, and ends at the LB pin at (0, height); the left side stops
# short of the bottom one, so the two do not touch. The reader lays the bars from corner to corner:
# three of 100 um, then one of 100 - height um.
#
# TURN_PH holds the filament integration of each turn as the post-script reads it. Greenhouse's sum of the
# same bars, worked by hand below, comes out 0.2 % lower and checks it (test_turns_against_the_hand_sum).
#
# Hand calculation, with MU0 / (4 pi) = 1e-13 H/um and g(u) = u asinh(u / d) - sqrt(u^2 + d^2):
#   a bar alone, d = GMD 0.2235 (8 + 3) = 2.4585 um: 2e-13 [l asinh(l / d) - sqrt(l^2 + d^2) + d]
#     100 um: 2e-13 (439.892 - 100.030 + 2.459) = 68.464 pH, 91 um: 2e-13 (391.722 - 91.033 + 2.459) = 60.629 pH,
#     51 um: 2e-13 (190.026 - 51.059 + 2.459) = 28.285 pH
#   opposite sides 100 um apart with opposite currents, d / w = 12.5, d = GMD 99.947 um:
#     bottom and top: 1e-13 [g(100) - 2 g(0) + g(-100)] = 1e-13 (-53.208 + 199.893 - 53.208) = 9.348 pH
#     right, and left down to 9 um: 1e-13 [g(100) - g(0) - g(9) + g(-91)] = 1e-13 (-53.208 + 99.947 + 99.542 - 60.853) = 8.543 pH
#     right, and left down to 49 um: 1e-13 [g(100) - g(0) - g(49) + g(-51)] = 1e-13 (-53.208 + 99.947 + 88.160 - 87.197) = 4.770 pH
#   LB at 9 um: 3 x 68.464 + 60.629 - 2 x 9.348 - 2 x 8.543 = 230.24 pH
#   LB at 49 um: 3 x 68.464 + 28.285 - 2 x 9.348 - 2 x 4.770 = 205.44 pH
GREENHOUSE_PH = {9: 230.241, 49: 205.442}
TURN_PH = {9: 230.639, 49: 205.839}


def draw_turns(path, cell, heights, pitch=200.0):
    """A GDS file whose cell holds one test turn for each LB height, side by side from x = 0 at pitch (um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for number, height in enumerate(heights):
        shift = db.DVector(number * pitch, 0)

        # Draw the sides, the marker and the pins
        sides = [(-4, -4, 104, 4), (96, -4, 104, 104), (-4, 96, 104, 104), (-4, height - 4, 4, 104)]
        shapes = [((134, 0), box) for box in sides]
        shapes += [((27, 0), (-10, -10, 110, 110)), ((27, 2), (-4, -4, 4, 4)), ((27, 2), (-4, height - 4, 4, height + 4))]
        for (layer, datatype), box in shapes:
            top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box).moved(shift))

        # Label the pins
        for name, y in (("LA", 0), ("LB", height)):
            top.shapes(layout.layer(27, 25)).insert(db.DText(name, db.DTrans(shift + db.DVector(0, y))))
    layout.write(str(path))
    return path


def error_pct(inductance_ph, partial_ph):
    return abs(inductance_ph - partial_ph) / partial_ph * 100


def test_turns_against_the_hand_sum(tmp_path):
    spirals = read_spirals(draw_turns(tmp_path / "turns.gds", "spiral", sorted(TURN_PH)))
    for height, spiral in zip(sorted(TURN_PH), spirals):
        integrated = path_inductance(spiral.bars) * 1e12
        report(f"case turn_{height}: filament integration {integrated:.3f} pH, Greenhouse's hand sum {GREENHOUSE_PH[height]} pH")
        assert integrated == pytest.approx(TURN_PH[height], rel=1e-5)
        assert integrated == pytest.approx(GREENHOUSE_PH[height], rel=0.005)


# Decks on ideal stand-ins
#
# Hand calculation of Q at 6 GHz with LB shorted, w = 2 pi 6e9:
#   270 pH and 0.5 ohm: wL = 10.1788 ohm, Q = 10.1788 / 0.5 = 20.358
#   with 12 fF at LA: Y = 1 / (0.5 + j10.1788) + j w 12 fF = 4.8143e-3 - j0.098007 + j4.524e-4, Q = -Im Y / Re Y = 20.264
#   with 20 fF at LA: 4.8143e-3 - j0.098007 + j7.540e-4, Q = 20.201
#   250 pH, 0.4 ohm, 15 fF: 1 / (0.4 + j9.4248) + j5.655e-4 = 4.4951e-3 - j0.105347, Q = 23.436
#   125 pH, 0.3 ohm, 7 fF: 1 / (0.3 + j4.7124) + j2.639e-4 = 1.34550e-2 - j0.211086, Q = 15.688
DECK_CASES = {
    "series": ("spiral", "spiral_series.sp", [9],
               {"inductance_ph": [270], "inductance_6g_ph": [270], "resistance_ohm": [0.5], "q": [20.358], "capacitance_ff": [0],
                "partial_ph": [230.639], "error_pct": [17.066]}),

    # 12 fF at LA must read 12, not the 20 fF at LB
    "pi": ("spiral", "spiral_pi.sp", [9],
           {"inductance_ph": [270], "inductance_6g_ph": [270], "resistance_ohm": [0.5], "q": [20.264], "capacitance_ff": [12],
            "partial_ph": [230.639], "error_pct": [17.066]}),
    "pi_mirrored": ("spiral", "spiral_pi_mirrored.sp", [9],
                    {"inductance_ph": [270], "inductance_6g_ph": [270], "resistance_ohm": [0.5], "q": [20.201], "capacitance_ff": [20],
                     "partial_ph": [230.639], "error_pct": [17.066]}),

    # Half 1 has the left marker; (250 - 230.639) / 230.639 = 8.395 % and (205.839 - 125) / 205.839 = 39.273 %
    "pair": ("spiral_pair", "spiral_pair_ideal.sp", [9, 49],
             {"inductance_ph": [250, 125], "inductance_6g_ph": [250, 125], "resistance_ohm": [0.4, 0.3], "q": [23.436, 15.688],
              "capacitance_ff": [15, 7], "partial_ph": [230.639, 205.839], "error_pct": [8.395, 39.273]}),

    # Around the 10 % row: (256 - 230.639) / 230.639 = 10.996 %, (251.4 - 230.639) / 230.639 = 9.002 %,
    # and below the integration (230.639 - 206) / 230.639 = 10.683 %
    "error_past": ("spiral", "spiral_error_past.sp", [9],
                   {"inductance_ph": [256], "resistance_ohm": [0.5], "partial_ph": [230.639], "error_pct": [10.996]}),
    "error_inside": ("spiral", "spiral_error_inside.sp", [9],
                     {"inductance_ph": [251.4], "resistance_ohm": [0.5], "partial_ph": [230.639], "error_pct": [9.002]}),
    "error_below": ("spiral", "spiral_error_below.sp", [9],
                    {"inductance_ph": [206], "resistance_ohm": [0.5], "partial_ph": [230.639], "error_pct": [10.683]}),

    # A pair around the row in both orders: 9.002 % as above, and (228.5 - 205.839) / 205.839 = 11.009 %
    "pair_row": ("spiral_pair", "spiral_pair_row.sp", [9, 49],
                 {"inductance_ph": [251.4, 228.5], "resistance_ohm": [0.5, 0.4], "partial_ph": [230.639, 205.839],
                  "error_pct": [9.002, 11.009]}),
    "pair_row_exchanged": ("spiral_pair", "spiral_pair_row_exchanged.sp", [49, 9],
                           {"inductance_ph": [228.5, 251.4], "resistance_ohm": [0.4, 0.5], "partial_ph": [205.839, 230.639],
                            "error_pct": [11.009, 9.002]}),
}


@pytest.mark.parametrize("case", DECK_CASES)
def test_deck(case, tmp_path):
    cell, stand_in, heights, expected = DECK_CASES[case]
    report(f"case {case}: benches/{cell}.sp on tests/cases/{stand_in}, turns ending at {heights} um")
    run_deck(f"{cell}.sp", stand_in, tmp_path)
    gds = draw_turns(tmp_path / f"{cell}.gds", cell, heights)
    figures = printed_figures(run_post(tmp_path, gds, cell))
    report(f"case {case}: " + ", ".join(f"{name} {values}" for name, values in figures.items()))

    # Check the order of the names
    assert list(figures) == list(FIGURES)

    # Check every figure, half by half; ideal elements read to 0.1 %
    check_halves(figures, expected, 1e-3, 1e-3)

    # Check the error against its own printed parts
    for inductance, partial, error in zip(figures["inductance_ph"], figures["partial_ph"], figures["error_pct"]):
        assert error == pytest.approx(error_pct(inductance, partial), rel=1e-4)


def row_limit():
    """The max of the spiral_inductance row, in %."""
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    rows = [row for row in limits.get("spec", []) if row.get("name") == "spiral_inductance"]
    if len(rows) != 1 or "max" not in rows[0]:
        pytest.fail("signoff/primitives.limits.toml holds no spiral_inductance row with a max")
    return rows[0]["max"]


def test_error_either_side_of_the_row(tmp_path):
    limit = row_limit()
    report(f"case error_row: 11 % above the integration fails the {limit:g} % row, 9 % above passes, "
           "and a reading 10.7 % under it prints positive and fails")
    printed = {}
    for case in ("error_past", "error_inside", "error_below"):
        folder = tmp_path / case
        folder.mkdir()
        run_deck("spiral.sp", DECK_CASES[case][1], folder)
        printed[case] = printed_figures(run_post(folder, draw_turns(folder / "spiral.gds", "spiral", [9])))["error_pct"][0]
    report(f"case error_row: {printed}")
    assert printed["error_past"] > limit
    assert printed["error_inside"] < limit
    assert printed["error_below"] > limit


@pytest.mark.parametrize("case, failing", [("pair_row", 2), ("pair_row_exchanged", 1)])
def test_pair_fails_the_row_on_either_half(case, failing, tmp_path):
    limit = row_limit()
    _, stand_in, heights, _ = DECK_CASES[case]
    report(f"case {case}: half {failing} is 11 % above its turn and the other 9 %; signoff judges each printed error_pct")
    run_deck("spiral_pair.sp", stand_in, tmp_path)
    errors = printed_figures(run_post(tmp_path, draw_turns(tmp_path / "spiral_pair.gds", "spiral_pair", heights), "spiral_pair"))["error_pct"]
    report(f"case {case}: error_pct {errors}")
    assert [number for number, error in enumerate(errors, 1) if error > limit] == [failing]


def place(folder, source, q_source, cell="spiral"):
    """Copy the data files of a case into a run folder under the names that the deck writes; None leaves one out."""
    bench_runs.place(folder, ((f"{cell}.data", source), (f"{cell}_6g.data", q_source)))


def test_signoff_dir(tmp_path):
    report("case signoff_dir: the folder given in SIGNOFF_DIR")
    place(tmp_path, "spiral_good.data", "spiral_6g_good.data")
    figures = printed_figures(run_post(tmp_path, draw_turns(tmp_path / "spiral.gds", "spiral", [9]), by_environment=True))
    assert figures["inductance_ph"] == [pytest.approx(270, rel=1e-3)]
    assert figures["capacitance_ff"] == [pytest.approx(12, rel=1e-3)]
    assert figures["q"] == [pytest.approx(20.264, rel=1e-3)]


def test_default_gds(tmp_path):
    report("case default_gds: build/gds/spiral.gds under the folder the post-script starts in")
    place(tmp_path, "spiral_good.data", "spiral_6g_good.data")
    (tmp_path / "build" / "gds").mkdir(parents=True)
    draw_turns(tmp_path / "build" / "gds" / "spiral.gds", "spiral", [49])
    figures = printed_figures(run_post(tmp_path, None, cwd=tmp_path))
    assert figures["partial_ph"] == [pytest.approx(TURN_PH[49], rel=1e-4)]


def test_port_current_sign():
    report("case port_current_sign: ngspice counts a source's current out of the port")
    low = read_currents(CASES / "spiral_good.data", SPIRAL_HALF.sources, FREQUENCY_HZ)
    high = read_currents(CASES / "spiral_6g_good.data", SPIRAL_HALF.sources, Q_FREQUENCY_HZ)
    y11, y21 = two_port(low, SPIRAL_HALF)

    # Check each sign
    assert low["va"].real < 0
    assert y11.real > 0
    assert y21.real < 0
    figures = spiral_figures((y11, y21), two_port(high, SPIRAL_HALF), TURN_PH[9] * 1e-12)
    assert figures["inductance_ph"] == pytest.approx(270, rel=1e-3)
    assert figures["inductance_6g_ph"] == pytest.approx(270, rel=1e-3)
    assert figures["q"] == pytest.approx(20.264, rel=1e-3)
    flipped = spiral_figures((-y11, -y21), tuple(-value for value in two_port(high, SPIRAL_HALF)), TURN_PH[9] * 1e-12)
    assert flipped["inductance_ph"] == pytest.approx(-270, rel=1e-3)
    assert flipped["inductance_6g_ph"] == pytest.approx(-270, rel=1e-3)
    assert flipped["capacitance_ff"] == pytest.approx(-12, rel=1e-3)


# Broken data files, each case with a good file in the other place and a good layout
BAD_CASES = {
    "missing": (None, "spiral_6g_good.data", "spiral.data: no such file"),
    "empty": ("spiral_empty.data", "spiral_6g_good.data", "spiral.data: the file is empty"),
    "truncated": ("spiral_truncated.data", "spiral_6g_good.data", "spiral.data, line 2: the data row has 4 columns where 5 were expected"),
    "garbled": ("spiral_garbled.data", "spiral_6g_good.data", "spiral.data, line 2, column 4 (i(vb)): 'garbled' is not a number"),
    "nan": ("spiral_nan.data", "spiral_6g_good.data", "spiral.data, line 2, column 5 (i(vb)): -nan is not a finite number"),
    "columns": ("spiral_columns.data", "spiral_6g_good.data", "spiral.data, line 2: the data row has 6 columns where 5 were expected"),
    "rows": ("spiral_rows.data", "spiral_6g_good.data", "spiral.data: the file holds 2 data rows where one was expected"),
    "frequency": ("spiral_frequency.data", "spiral_6g_good.data", "spiral.data: the run is at 2e+09 Hz, not 1e+09 Hz"),
    "names": ("spiral_names.data", "spiral_6g_good.data",
              "spiral.data, line 1, column 2: the header names i(vb) where i(va) was expected"),
    "swapped": ("spiral_6g_good.data", "spiral_6g_good.data", "spiral.data: the run is at 6e+09 Hz, not 1e+09 Hz"),
    "open": ("spiral_open.data", "spiral_6g_good.data", "no current reaches LB at 1e+09 Hz (Y21 = 0)"),

    # 6 GHz file
    "q_missing": ("spiral_good.data", None, "spiral_6g.data: no such file"),
    "q_empty": ("spiral_good.data", "spiral_empty.data", "spiral_6g.data: the file is empty"),
    "q_truncated": ("spiral_good.data", "spiral_6g_truncated.data",
                    "spiral_6g.data, line 2: the data row has 2 columns where 5 were expected"),
    "q_garbled": ("spiral_good.data", "spiral_6g_garbled.data", "spiral_6g.data, line 2, column 2 (i(va)): 'garbled' is not a number"),
    "q_nan": ("spiral_good.data", "spiral_6g_nan.data", "spiral_6g.data, line 2, column 3 (i(va)): nan is not a finite number"),
    "q_swapped": ("spiral_good.data", "spiral_good.data", "spiral_6g.data: the run is at 1e+09 Hz, not 6e+09 Hz"),
    "q_lossless": ("spiral_good.data", "spiral_6g_lossless.data", "no loss at 6e+09 Hz (Re Z = 0)"),
    "q_open": ("spiral_good.data", "spiral_6g_open.data", "no current reaches LB at 6e+09 Hz (Y21 = 0)"),
}


@pytest.mark.parametrize("case", BAD_CASES)
def test_reader_rejects(case, tmp_path):
    source, q_source, message = BAD_CASES[case]
    report(f"case {case}: the reader rejects {source or 'a missing file'} with {q_source or 'a missing 6 GHz file'}")
    place(tmp_path, source, q_source)
    gds = draw_turns(tmp_path / "spiral.gds", "spiral", [9])
    with pytest.raises(BenchDataError, match=re.escape(message)):
        bench_figures(tmp_path / "spiral.data", tmp_path / "spiral_6g.data", [SPIRAL_HALF], gds, "spiral")


@pytest.mark.parametrize("case", BAD_CASES)
def test_post_rejects(case, tmp_path):
    source, q_source, message = BAD_CASES[case]
    report(f"case {case}: the post-script rejects {source or 'a missing file'} with {q_source or 'a missing 6 GHz file'}")
    place(tmp_path, source, q_source)
    done = run_post(tmp_path, draw_turns(tmp_path / "spiral.gds", "spiral", [9]))
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


# Broken layouts, each with good data files
def write_empty(path):
    path.write_bytes(b"")
    return path


def write_garbled(path):
    path.write_bytes(b"this is no GDS stream\n")
    return path


BAD_LAYOUTS = {
    "gds_missing": ("spiral", lambda path: path, "spiral.gds: no such file"),
    "gds_empty": ("spiral", write_empty, "spiral.gds: klayout cannot read the file"),
    "gds_garbled": ("spiral", write_garbled, "spiral.gds: klayout cannot read the file"),
    "no_marker": ("spiral", lambda path: draw_turns(path, "spiral", []), "spiral.gds: no IND marker (27/0) in cell spiral"),
    "two_for_spiral": ("spiral", lambda path: draw_turns(path, "spiral", [9, 49]),
                       "spiral.gds: cell spiral holds 2 IND markers (27/0) where 1 was expected, one per half"),
    "one_for_pair": ("spiral_pair", lambda path: draw_turns(path, "spiral_pair", [9]),
                     "spiral.gds: cell spiral_pair holds 1 IND marker (27/0) where 2 were expected, one per half"),
    "other_cell": ("spiral_pair", lambda path: draw_turns(path, "spiral", [9, 49]), "spiral.gds: no cell spiral_pair"),
}


@pytest.mark.parametrize("case", BAD_LAYOUTS)
def test_post_rejects_layout(case, tmp_path):
    cell, drawing, message = BAD_LAYOUTS[case]
    report(f"case {case}: the post-script rejects the layout for {cell}")
    data = {"spiral": ("spiral_good.data", "spiral_6g_good.data"), "spiral_pair": (None, None)}[cell]
    place(tmp_path, *data)
    if cell == "spiral_pair":
        run_deck("spiral_pair.sp", "spiral_pair_ideal.sp", tmp_path)
    done = run_post(tmp_path, drawing(tmp_path / "spiral.gds"), cell)
    report(f"case {case}: {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_post_rejects_other_bench(tmp_path):
    report("case other_bench: spiral data read as spiral_pair data")
    place(tmp_path, "spiral_good.data", "spiral_6g_good.data", "spiral_pair")
    done = run_post(tmp_path, draw_turns(tmp_path / "spiral_pair.gds", "spiral_pair", [9, 49]), "spiral_pair")
    assert done.returncode != 0
    assert "spiral_pair.data, line 1: the header has 5 columns where 9 were expected" in done.stderr


def test_post_needs_folder():
    report("case no_folder: neither an argument nor SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([tool("python3"), "benches/spiral_post.py"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "set SIGNOFF_DIR" in done.stderr
