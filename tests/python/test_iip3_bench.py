"""IIP3 bench tests"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

# Hold ngspice and numpy to one thread, here and in the subprocesses, as signoff does.
os.environ.update({"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"})
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.intercept import (LEVELS_DBM, POINTS, PRODUCTS_HZ, ROWS, STEP_S, START_S, STOP_S, TONES_HZ,  # noqa: E402
                               WINDOW_FIRST, WINDOW_ROWS, Run, bin_of, check_spectrum, data_name, iip3_figures,
                               iip3_points, measure, read_run)

from bench_runs import printed_figures, run_deck, tool  # noqa: E402

FIGURES = ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "iip3_tune_v", "slope_db_per_db", "onset_slope_db_per_db")

# VTUNE of each point at the 1.2 V of the test runs
VOLTS = (0.0, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 1.2)


def report(message):
    print(f"iip3 bench: {message}", flush=True)


def specification_minimum():
    """The minimum of the line's iip3 row."""
    rows = tomllib.loads((ROOT / "signoff" / "ttd.limits.toml").read_text())["spec"]
    found = [row for row in rows if row.get("figure") == "iip3.iip3_dbm"]
    if len(found) != 1 or "min" not in found[0]:
        pytest.fail("signoff/ttd.limits.toml holds no single iip3.iip3_dbm row with a minimum")
    return found[0]["min"]


# Hand calculation
#
# Two tones A cos w1 t + A cos w2 t at IN through a1 v + a3 v^3 give at OUT
#   a1 A + 9/4 a3 A^3 at w1 and at w2, 3/4 a3 A^3 from the tone itself and 3/2 a3 A^3 from the other, and
#   3/4 a3 A^3 at 2 w1 - w2 and at 2 w2 - w1.
# The small-signal line a1 A and the IM3 line 3/4 |a3| A^3 cross where A^2 = 4/3 |a1 / a3|.
# The matched IN sees half of the open-circuit amplitude 2A, which offers (2A)^2 / (8 x 50 ohm) = A^2 / 100 W
# from the source, that is 10 A^2 mW. So the intercept is 10 log10(10 x 4/3 |a1 / a3|) dBm.
#
# iip3_cubic.sp has a1 = 0.5 and a3 = -2, so A^2 = 1/3 V^2 and the intercept is 10 log10(10/3) = 5.229 dBm.
# The bench reads P + (P_fund - P_im3) / 2 at P = -20 dBm, where A^2 = 1e-3 V^2. The fundamental is then
# 0.5 - 9/4 x 2 x 1e-3 = 0.4955 times A against 3/4 x 2 x 1e-3 = 1.5e-3 times A for the IM3, which reads
# -20 + 10 log10(0.4955 / 1.5e-3) = 5.190 dBm, 0.04 dB below the crossing of the two lines.
# iip3_tuned.sp has a1 = 1 and a3 = 20 at VTUNE = 0.3 V: 10 log10(10 x 4/3 / 20) = -1.761 dBm, read as
# -20 + 10 log10(1.045 / 0.015) = -1.570 dBm. At both VTUNE ends a3 is 2: 8.239 dBm, read as 8.259 dBm.
# A linear stand-in with a1 = 1 puts A at OUT, A^2 / 100 W into the 50 ohm load, so each tone's output
# power is its available input power, P_in - 0 dB.

def hand_intercept_dbm(gain, cubic):
    """Where the small-signal and IM3 lines of gain v + cubic v^3 cross, in dBm available per tone."""
    return 10 * math.log10(10 * 4 / 3 * abs(gain / cubic))


def hand_reading_dbm(gain, cubic, level=-20):
    """What the bench reads at level from gain v + cubic v^3, with the fundamental that the cubic moves."""
    amplitude_squared = 10 ** (level / 10) / 10
    fundamental = abs(gain + 9 / 4 * cubic * amplitude_squared)
    product = 3 / 4 * abs(cubic) * amplitude_squared
    return level + 10 * math.log10(fundamental / product)


def tuned_cubic(volts):
    return 2 * (1 + 9 * math.exp(-((volts - 0.3) / 0.06) ** 2))


# Stand-ins by name: a1, a3 or a function of VTUNE for a3
CUBICS = {
    "iip3_cubic.sp": (0.5, -2.0),
    "iip3_intercept_past.sp": (1.0, -13.5365),
    "iip3_intercept_inside.sp": (1.0, -12.3786),
    "iip3_tuned.sp": (1.0, tuned_cubic),
}


def cubic_at(stand_in, volts):
    gain, cubic = CUBICS[stand_in]
    return gain, cubic(volts) if callable(cubic) else cubic


def hand_figures(stand_in):
    """The figures of a cubic stand-in, each read as the bench reads it, with the lines' crossings beside them."""
    readings = [hand_reading_dbm(*cubic_at(stand_in, volts)) for volts in VOLTS]
    crossings = [hand_intercept_dbm(*cubic_at(stand_in, volts)) for volts in VOLTS]
    worst = int(np.argmin(readings))
    return {"iip3_dbm": readings[worst], "iip3_low_dbm": readings[0], "iip3_high_dbm": readings[-1], "iip3_tune_v": VOLTS[worst],
            "crossing_dbm": crossings[worst], "crossing_low_dbm": crossings[0], "crossing_high_dbm": crossings[-1]}


def test_hand_calculation():
    report("case hand: the hand functions against the worked numbers")
    assert hand_intercept_dbm(0.5, -2) == pytest.approx(5.2288, abs=1e-4)
    assert hand_reading_dbm(0.5, -2) == pytest.approx(5.1895, abs=1e-4)
    assert hand_intercept_dbm(1, 20) == pytest.approx(-1.7609, abs=1e-4)
    assert hand_reading_dbm(1, 20) == pytest.approx(-1.5697, abs=1e-4)
    assert hand_reading_dbm(1, 2) == pytest.approx(8.2586, abs=1e-4)

    # Check the edges, read at -0.2 and 0.2 dBm, and their crossings on the same sides of 0 dBm
    assert hand_reading_dbm(1, -13.5365) == pytest.approx(-0.2, abs=1e-4)
    assert hand_reading_dbm(1, -12.3786) == pytest.approx(0.2, abs=1e-4)
    assert hand_intercept_dbm(1, -13.5365) < 0 < hand_intercept_dbm(1, -12.3786)

    # Check that the tuned stand-in's lowest point lies inside the sweep
    assert hand_figures("iip3_tuned.sp")["iip3_tune_v"] == 0.3


def test_deck_matches_the_module():
    report("case deck: the deck's time grid, VTUNE points and levels are those that the module reads")
    deck = (BENCHES / "iip3.sp").read_text()
    assert "{vdd}" in deck
    tran = re.search(r"^\s*tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", deck, re.M)
    assert tran, "the deck has no tran line of four values"
    step, stop, start, largest = (float(value) for value in tran.groups())
    assert (step, stop, start, largest) == (STEP_S, STOP_S, START_S, STEP_S)
    points = re.search(r"^\s*foreach point (.+)$", deck, re.M)[1].split()
    levels = re.search(r"^\s*foreach level (.+)$", deck, re.M)[1].split()
    assert tuple(points) == POINTS
    assert tuple(int(level) for level in levels) == LEVELS_DBM
    assert "set num_threads=1" in deck


def test_bins_are_exact():
    report("case bins: every tone, product and bin between them is a whole number of cycles in the window")
    assert (ROWS, WINDOW_FIRST, WINDOW_ROWS) == (10101, 50, 10000)
    assert [bin_of(frequency) for frequency in TONES_HZ + PRODUCTS_HZ] == [119, 121, 117, 123]
    with pytest.raises(BenchDataError, match="bin is not exact"):
        bin_of(5.96e9)


# Bench runs, each once per session
RUNS = {}


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return tmp_path_factory.mktemp("iip3_benches")


def bench_run(stand_in, base):
    """The run folder of the deck on a stand-in, run once per session."""
    if stand_in not in RUNS:
        folder = base / Path(stand_in).stem
        folder.mkdir()
        report(f"running benches/iip3.sp on tests/cases/{stand_in}, 27 transients")
        run_deck("iip3.sp", stand_in, folder)
        RUNS[stand_in] = folder
    return RUNS[stand_in]


def run_post(folder, vdd="1.2"):
    """Run the post-script as signoff does, from the project root with the folder in SIGNOFF_DIR and SIGNOFF_VDD set to vdd."""
    environment = {name: value for name, value in os.environ.items() if name not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([tool("python3"), "benches/iip3_post.py"], cwd=ROOT, env=environment, capture_output=True, text=True)


def bench_figures(stand_in, base):
    figures = printed_figures(run_post(bench_run(stand_in, base)))
    assert list(figures) == list(FIGURES)
    for name, values in figures.items():
        assert len(values) == 1, f"{name} printed {len(values)} times, once expected"
    return {name: values[0] for name, values in figures.items()}


def check_against_hand(stand_in, base):
    figures = bench_figures(stand_in, base)
    hand = hand_figures(stand_in)
    for name, crossing in (("iip3_dbm", "crossing_dbm"), ("iip3_low_dbm", "crossing_low_dbm"), ("iip3_high_dbm", "crossing_high_dbm")):
        report(f"{stand_in}: {name} = {figures[name]:.4f}, read by hand {hand[name]:.4f}, lines cross at {hand[crossing]:.4f}")

        # Hold the bench to the lines' crossing within 0.5 dB, and to the hand reading within 0.02 dB
        assert abs(figures[name] - hand[crossing]) <= 0.5
        assert figures[name] == pytest.approx(hand[name], abs=0.02)
    return figures, hand


def test_known_cubic(base):
    figures, _ = check_against_hand("iip3_cubic.sp", base)
    report(f"iip3_cubic.sp: slope {figures['slope_db_per_db']:.4f}, onset slope {figures['onset_slope_db_per_db']:.4f}")
    assert figures["slope_db_per_db"] == pytest.approx(3, abs=0.01)
    assert figures["onset_slope_db_per_db"] == pytest.approx(3, abs=0.01)


def test_lowest_intercept_inside_the_sweep(base):
    figures, hand = check_against_hand("iip3_tuned.sp", base)
    report(f"iip3_tuned.sp: iip3_tune_v = {figures['iip3_tune_v']:g} V, by hand {hand['iip3_tune_v']:g} V")
    assert figures["iip3_tune_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["iip3_dbm"] < figures["iip3_low_dbm"] - 9
    assert figures["slope_db_per_db"] == pytest.approx(3, abs=0.01)


@pytest.mark.parametrize("stand_in, past", [("iip3_intercept_past.sp", True), ("iip3_intercept_inside.sp", False)])
def test_row_edges(stand_in, past, base):
    minimum = specification_minimum()
    figures, _ = check_against_hand(stand_in, base)
    report(f"{stand_in}: iip3_dbm = {figures['iip3_dbm']:.4f} against at least {minimum}")
    assert (figures["iip3_dbm"] < minimum) == past


def test_linear_is_undecided(base):
    done = run_post(bench_run("iip3_linear.sp", base))
    report(f"iip3_linear.sp: exit code {done.returncode}, {(done.stderr.strip().splitlines() or [''])[-1]}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "below the numerical noise floor" in done.stderr
    assert "the intercept is undecided" in done.stderr


def test_quintic_is_refused(base):
    done = run_post(bench_run("iip3_quintic.sp", base))
    report(f"iip3_quintic.sp: exit code {done.returncode}, {(done.stderr.strip().splitlines() or [''])[-1]}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "not in its cubic region" in done.stderr


def test_tone_levels(base):
    folder = bench_run("iip3_linear.sp", base)
    for level in LEVELS_DBM:
        spectrum = measure(read_run(folder / data_name("0.3", level)))
        report(f"iip3_linear.sp at {level} dBm: drive offers {spectrum.input_dbm[0]:.4f} and {spectrum.input_dbm[1]:.4f} dBm, "
               f"OUT delivers {spectrum.fundamental_dbm[0]:.4f} and {spectrum.fundamental_dbm[1]:.4f} dBm")

        # The matched linear stand-in delivers each tone's available power to the load
        for value in spectrum.input_dbm + spectrum.fundamental_dbm:
            assert value == pytest.approx(level, abs=0.01)


def test_vtune_points(base):
    folder = bench_run("iip3_cubic.sp", base)
    points = iip3_points(folder, 1.2)
    report("iip3_cubic.sp: VTUNE points " + " ".join(f"{point.tune:g}" for point in points))
    assert [point.name for point in points] == list(POINTS)
    assert np.allclose([point.tune for point in points], VOLTS, atol=1e-9)


@pytest.mark.parametrize("told, message", [
    ("1.08", "the deck ran at VDD = 1.2 V where signoff asked for 1.08 V"),
    ("1.2 V", "SIGNOFF_VDD is '1.2 V', not a number"),
])
def test_post_rejects_vdd(told, message, base):
    report(f"case vdd_{told!r}: a run at 1.2 V read with SIGNOFF_VDD = {told!r}")
    done = run_post(bench_run("iip3_cubic.sp", base), vdd=told)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_vdd_from_the_data(base):
    report("case vdd_from_data: without SIGNOFF_VDD the post-script takes VDD from the data files")
    figures = printed_figures(run_post(bench_run("iip3_cubic.sp", base), vdd=None))
    assert figures["iip3_dbm"] == [pytest.approx(hand_reading_dbm(0.5, -2), abs=0.02)]


def test_post_needs_a_folder():
    report("case no_folder: neither an argument nor SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([tool("python3"), "benches/iip3_post.py"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "SIGNOFF_DIR" in done.stderr


# Broken data files, each a copy of a good run broken one way

BROKEN = data_name("0.3", -10)


def rewrite(change):
    """A break that applies change to the lists of words of a data file's lines, the header first."""
    def breaker(path):
        lines = [line.split() for line in path.read_text().splitlines()]
        change(lines)
        path.write_text("\n".join(" ".join(words) for words in lines) + "\n")
    return breaker


def put(row, column, word):
    """A break that puts word in one place; row 0 is the header."""
    def change(lines):
        lines[row][column] = word
    return rewrite(change)


def scale(column, factor, first=1):
    """A break that multiplies one column by factor from row first on."""
    def change(lines):
        for words in lines[first:]:
            words[column] = f"{float(words[column]) * factor:.10e}"
    return rewrite(change)


def shift(column, offset):
    """A break that adds offset to one column in every row."""
    def change(lines):
        for words in lines[1:]:
            words[column] = f"{float(words[column]) + offset:.10e}"
    return rewrite(change)


def break_missing(path):
    path.unlink()


def break_empty(path):
    path.write_text("")


@rewrite
def break_truncated(lines):
    del lines[-500:]


@rewrite
def break_cut_row(lines):
    del lines[-1][3:]


@rewrite
def break_header_columns(lines):
    del lines[0][4]


@rewrite
def break_step(lines):
    for row, words in enumerate(lines[1:]):
        words[0] = f"{START_S + 2.5e-12 * row:.10e}"


BREAKS = {
    "missing": (break_missing, "no such file; the deck wrote no data for this run"),
    "empty": (break_empty, "the file is empty"),
    "truncated": (break_truncated, f"the file holds 9601 data rows where {ROWS} were expected"),
    "cut_row": (break_cut_row, f"line {ROWS + 1}: the data row has 3 columns where 5 were expected"),
    "garbled": (put(700, 2, "1.2.3e-02"), "line 701, column 3 (v(out)): '1.2.3e-02' is not a number"),
    "nan": (put(900, 2, "nan"), "line 901, column 3 (v(out)): nan is not a finite number"),
    "overflow": (put(900, 1, "1e999"), "line 901, column 2 (v(drive)): 1e999 is not a finite number"),
    "header": (put(0, 2, "v(in)"), "line 1, column 3: the header names v(in) where v(out) was expected"),
    "header_columns": (break_header_columns, "line 1: the header has 4 columns where 5 were expected"),
    "step": (break_step, "line 3: the point is at 9.9025e-09 s where 9.902e-09 s was expected"),
    "start": (shift(0, 1e-9), "line 2: the point is at 1.09e-08 s where 9.9e-09 s was expected"),
    "tune": (shift(3, 0.01), "VTUNE is 0.31 V where 0.3 V was expected"),
    "mixed": (put(5000, 3, "3.5000000000e-01"), "line 5001: v(vtune) is 0.35 V where line 2 has 0.3 V; the file mixes runs"),
    "level": (scale(1, 1.1), "offers -9.17"),
    "leak": (scale(2, 1.01, first=5000), "within 20 dB of the IM3"),
}


@pytest.mark.parametrize("case", BREAKS)
def test_post_rejects(case, base, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()

    # Link the good files and copy the one to break, since a run folder holds some 23 MB
    for path in bench_run("iip3_cubic.sp", base).glob("iip3_*.data"):
        if path.name == BROKEN:
            shutil.copy(path, folder / path.name)
        else:
            (folder / path.name).symlink_to(path)
    breaker, message = BREAKS[case]
    breaker(folder / BROKEN)
    done = run_post(folder)
    report(f"case {case}: exit code {done.returncode}, {(done.stderr.strip().splitlines() or [''])[-1]}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr
    assert BROKEN in done.stderr


# Measurement code on hand-made runs

def hand_run(gain, cubic, level, tones=TONES_HZ, tune=0.3):
    """A run of gain v + cubic v^3 computed on the deck's grid, without ngspice."""
    time = START_S + STEP_S * np.arange(ROWS)
    amplitude = 2 * math.sqrt(0.1 * 10 ** (level / 10))
    drive = sum(amplitude * np.sin(2 * math.pi * tone * time) for tone in tones)
    port = drive / 2
    return Run(time, drive, gain * port + cubic * port ** 3, tune, 1.2)


def test_measure_by_hand():
    spectrum = measure(hand_run(0.5, -2, -20))
    intercept = -20 + (spectrum.fundamental_dbm[0] - spectrum.product_dbm[0]) / 2
    report(f"case measure: a cubic on the exact grid reads {intercept:.6f} dBm, by hand {hand_reading_dbm(0.5, -2):.6f}")
    assert spectrum.input_dbm == pytest.approx((-20, -20), abs=1e-9)
    assert intercept == pytest.approx(hand_reading_dbm(0.5, -2), abs=1e-6)
    assert spectrum.beside_dbm < spectrum.product_dbm[0] - 150


def test_leakage_is_refused():
    report("case leakage: a tone 100 kHz off its bin spreads into the bins beside it")
    spectrum = measure(hand_run(0.5, -2, -20, tones=(5.9501e9, 6.05e9)))
    with pytest.raises(BenchDataError, match="the run had not settled or its window is not whole periods"):
        check_spectrum(spectrum, -20, "hand")


def test_figures_need_every_point(base):
    points = iip3_points(bench_run("iip3_cubic.sp", base), 1.2)
    with pytest.raises(BenchDataError, match="lack the VTUNE point 0.35"):
        iip3_figures([point for point in points if point.name != "0.35"])
