"""MIM bench tests"""

import functools
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.capacitance import FREQUENCY_HZ, mim_bench, mim_figures  # noqa: E402

import bench_runs  # noqa: E402
from bench_runs import printed_figures, run_deck, tool  # noqa: E402

FIGURES = ("capacitance_ff", "q")
OMEGA = 2 * math.pi * FREQUENCY_HZ

# Cells and TOP sources of the decks
CELLS = {"mim": "mim_capacitor_array", "mim_pair": "mim_capacitor_array_pair"}
SOURCES = {"mim": ["vtop"], "mim_pair": ["vtop1", "vtop2"]}


def report(message):
    print(f"mim bench: {message}", flush=True)


def run_post(folder, deck="mim", by_environment=False):
    return bench_runs.run_post("mim_post.py", ["--cell", CELLS[deck]], folder, by_environment)


# Hand calculation
#
# Each stand-in is C in series with R. A series R-C has Y = jwC / (1 + jwRC), so it reads
# Im(Y) / w = C / (1 + (wRC)^2) and Q = Im(Y) / Re(Y) = 1 / (wRC), with w = 2 pi 6 GHz = 3.76991e10 rad/s.
#   2 pF and 0.5 ohm: wRC = 0.0376991, Q = 26.5258, and it reads 2000 / 1.001421 = 1997.16 fF
#   2.2 pF and 0.4 ohm: wRC = 0.0331752, Q = 30.1430, and it reads 2197.58 fF
#   1.79 pF and 0.2 ohm: Q = 74.0945, and it reads 1789.67 fF, past the 1800 fF row
#   1.81 pF and 0.2 ohm: Q = 73.2758, and it reads 1809.66 fF, inside it
SERIES_BY_HAND = {"capacitance_ff": 1997.16, "q": 26.5258}


@dataclass(frozen=True)
class HandCapacitor:
    """The series_capacitor of tests/cases, with its values in pF and ohm."""

    capacitance: float
    resistance: float

    def figures(self):
        loss = OMEGA * self.resistance * self.capacitance * 1e-12
        return {"capacitance_ff": self.capacitance * 1000 / (1 + loss ** 2), "q": 1 / loss}


# The halves of the stand-in files
SERIES = HandCapacitor(2, 0.5)
SECOND = HandCapacitor(2.2, 0.4)
PAST = HandCapacitor(1.79, 0.2)
INSIDE = HandCapacitor(1.81, 0.2)


def test_hand_calculation():
    report("case hand: the hand function against the worked numbers")
    for name, value in SERIES_BY_HAND.items():
        assert SERIES.figures()[name] == pytest.approx(value, rel=1e-5), name
    assert SECOND.figures()["capacitance_ff"] == pytest.approx(2197.58, rel=1e-5)
    assert PAST.figures()["capacitance_ff"] == pytest.approx(1789.67, rel=1e-5)
    assert INSIDE.figures()["capacitance_ff"] == pytest.approx(1809.66, rel=1e-5)


def test_decks_use_vdd():
    report("case vdd: each deck uses {vdd}, which signoff asks of every deck")
    for deck in CELLS:
        assert "{vdd}" in (BENCHES / f"{deck}.sp").read_text(), deck


# Bench runs, each once per session
RUNS = {}


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return tmp_path_factory.mktemp("mim_benches")


def bench_run(deck, stand_in, base):
    """The run folder of a deck on a stand-in, run once per session."""
    key = (deck, stand_in)
    if key not in RUNS:
        folder = base / Path(stand_in).stem
        folder.mkdir()
        report(f"running benches/{deck}.sp on tests/cases/{stand_in}")
        run_deck(f"{deck}.sp", stand_in, folder)
        RUNS[key] = folder
    return RUNS[key]


def bench_figures(deck, stand_in, base):
    return printed_figures(run_post(bench_run(deck, stand_in, base), deck))


# Decks on ideal stand-ins
DECK_CASES = {
    "series": ("mim", "mim_series.sp", [SERIES]),
    "past": ("mim", "mim_capacitance_past.sp", [PAST]),
    "inside": ("mim", "mim_capacitance_inside.sp", [INSIDE]),
    "pair": ("mim_pair", "mim_pair_ideal.sp", [SERIES, SECOND]),
    "pair_exchanged": ("mim_pair", "mim_pair_exchanged.sp", [SECOND, SERIES]),
    "pair_edges": ("mim_pair", "mim_pair_edges.sp", [INSIDE, PAST]),
}


@pytest.mark.parametrize("case", DECK_CASES)
def test_deck(case, base):
    deck, stand_in, halves = DECK_CASES[case]
    figures = bench_figures(deck, stand_in, base)
    report(f"case {case}: " + ", ".join(f"{name} {[round(value, 4) for value in values]}" for name, values in figures.items()))

    # Check the names in order, once per half
    assert list(figures) == list(FIGURES)

    # Check every figure, half by half; ideal elements read to 0.1 %
    for name in FIGURES:
        assert len(figures[name]) == len(halves), f"{name} printed {len(figures[name])} times, once per half expected"
        for number, (value, hand) in enumerate(zip(figures[name], halves), 1):
            assert value == pytest.approx(hand.figures()[name], rel=1e-3), f"{name} of half {number}"


def test_signoff_dir(base):
    report("case signoff_dir: the folder given in SIGNOFF_DIR")
    figures = printed_figures(run_post(bench_run("mim", "mim_series.sp", base), by_environment=True))
    assert figures["capacitance_ff"] == [pytest.approx(SERIES_BY_HAND["capacitance_ff"], rel=1e-3)]
    assert figures["q"] == [pytest.approx(SERIES_BY_HAND["q"], rel=1e-3)]


# Datasheet rows, read from the signoff file when the tests run

@functools.cache
def signoff_file():
    """signoff/primitives.toml with the [[spec]] rows of the file that it includes added to its own."""
    top = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    if "include" in top:
        top["spec"] = top.get("spec", []) + tomllib.loads((ROOT / top["include"]).read_text()).get("spec", [])
    return top


def row_of(name):
    """The [[spec]] row named name; none fails the test."""
    rows = [row for row in signoff_file().get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        pytest.fail(f"signoff/primitives.toml has {len(rows)} [[spec]] rows {name} where one was expected")
    row = rows[0]
    if "min" not in row and "max" not in row:
        pytest.fail(f"the [[spec]] row {name} has neither min nor max")
    if row.get("figure", "").split(".")[-1] not in FIGURES:
        pytest.fail(f"the [[spec]] row {name} holds the figure {row.get('figure')!r}, which benches/mim_post.py does not print")
    return row


def failing_side(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


# Stand-ins just past each row and just inside it, by half
ROWS = {"mim_capacitance": "mim", "mim_pair_capacitance": "mim_pair"}
EDGES = [
    ("mim_capacitance", "mim_capacitance_past.sp", [True]),
    ("mim_capacitance", "mim_capacitance_inside.sp", [False]),
    ("mim_capacitance", "mim_series.sp", [False]),
    ("mim_pair_capacitance", "mim_pair_edges.sp", [False, True]),
    ("mim_pair_capacitance", "mim_pair_ideal.sp", [False, False]),
]


@pytest.mark.parametrize("name, stand_in, past", EDGES)
def test_datasheet_edges(name, stand_in, past, base):
    row = row_of(name)
    values = bench_figures(ROWS[name], stand_in, base)[row["figure"].split(".")[-1]]
    report(f"{stand_in}: {row['figure']} = {values} against min {row.get('min')} max {row.get('max')}")
    assert [failing_side(row, value) for value in values] == past


@pytest.mark.parametrize("name", ROWS)
def test_row_names_the_bench(name):
    deck = ROWS[name]
    row = row_of(name)
    bench_name = row["figure"].split(".")[0]
    bench = {bench.get("name"): bench for bench in signoff_file().get("bench", [])}.get(bench_name)
    report(f"{name}: figure {row['figure']}, bench {bench}")
    assert bench, f"the row {name} names the bench {bench_name}, which signoff/primitives.toml does not hold"
    assert bench.get("deck") == f"benches/{deck}.sp"

    # Check the post-script and its cell, whose default is the single capacitor
    words = shlex.split(bench.get("post", ""))
    assert "benches/mim_post.py" in words
    cell = words[words.index("--cell") + 1] if "--cell" in words else "mim_capacitor_array"
    assert cell == CELLS[deck]


# Measurement code on hand-made admittances

def test_figures_by_hand():
    admittance = complex(0.002, 0.0754)
    figures = mim_figures(admittance)
    assert figures["capacitance_ff"] == pytest.approx(0.0754 / OMEGA * 1e15)
    assert figures["q"] == pytest.approx(37.7)


@pytest.mark.parametrize("admittance, message", [
    (complex(0.0, 0.0754), "Re(Y) = 0 S is not positive, so Q has no value"),
    (complex(-0.001, 0.0754), "Re(Y) = -0.001 S is not positive, so Q has no value"),
    (complex(0.002, -0.0754), "Im(Y) = -0.0754 S is not positive, so the cell reads no capacitance"),
    (complex(0.002, math.inf), "is not finite; the simulation failed"),
])
def test_figures_refuse(admittance, message):
    report(f"case figures: Y = {admittance}")
    with pytest.raises(BenchDataError, match=re.escape(message)):
        mim_figures(admittance)


# Broken data files, each a copy of a good run broken one way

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


def break_missing(path):
    path.unlink()


def break_empty(path):
    path.write_text("")


@rewrite
def break_rows(lines):
    del lines[1:]


@rewrite
def break_extra_row(lines):
    lines.append(list(lines[-1]))


@rewrite
def break_cut_row(lines):
    del lines[1][2:]


@rewrite
def break_header_columns(lines):
    lines[0].append("i(vtop)")


BREAKS = {
    "missing": (break_missing, "mim.data: no such file"),
    "empty": (break_empty, "mim.data: the file is empty"),
    "header_only": (break_rows, "mim.data: the file holds a header but no data row"),
    "two_rows": (break_extra_row, "mim.data: the file holds 2 data rows where one was expected"),
    "cut_row": (break_cut_row, "mim.data, line 2: the data row has 2 columns where 3 were expected"),
    "garbled": (put(1, 1, "garbled"), "mim.data, line 2, column 2 (i(vtop)): 'garbled' is not a number"),
    "nan": (put(1, 2, "-nan"), "mim.data, line 2, column 3 (i(vtop)): -nan is not a finite number"),
    "overflow": (put(1, 2, "-1e999"), "mim.data, line 2, column 3 (i(vtop)): -1e999 is not a finite number"),
    "header": (put(0, 1, "i(vbot)"), "mim.data, line 1, column 2: the header names i(vbot) where i(vtop) was expected"),
    "header_columns": (break_header_columns, "mim.data, line 1: the header has 4 columns where 3 were expected"),
    "frequency": (put(1, 0, "5.0e+09"), "mim.data: the run is at 5e+09 Hz, not 6e+09 Hz"),
    "lossless": (put(1, 1, "0.0e+00"), "i(vtop): Re(Y) = 0 S is not positive, so Q has no value"),
    "gain": (put(1, 1, "1.0e-03"), "i(vtop): Re(Y) = -0.001 S is not positive, so Q has no value"),
    "inductive": (put(1, 2, "7.5e-02"), "i(vtop): Im(Y) = -0.075 S is not positive, so the cell reads no capacitance"),
}


@pytest.mark.parametrize("case", BREAKS)
def test_post_rejects(case, base, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(bench_run("mim", "mim_series.sp", base), folder)
    breaker, message = BREAKS[case]
    breaker(folder / "mim.data")
    done = run_post(folder)
    report(f"case {case}: exit code {done.returncode}, {(done.stderr.strip().splitlines() or [''])[-1]}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("case", ["missing", "nan", "lossless"])
def test_reader_rejects(case, base, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(bench_run("mim", "mim_series.sp", base), folder)
    breaker, message = BREAKS[case]
    breaker(folder / "mim.data")
    report(f"case {case}: the module refuses the data file")
    with pytest.raises(BenchDataError, match=re.escape(message)):
        mim_bench(folder / "mim.data", SOURCES["mim"])


def test_post_rejects_half_2(base, tmp_path):
    report("case half_2: a pair whose second half has no loss prints nothing for either half")
    folder = tmp_path / "run"
    shutil.copytree(bench_run("mim_pair", "mim_pair_ideal.sp", base), folder)
    put(1, 3, "0.0e+00")(folder / "mim_pair.data")
    done = run_post(folder, "mim_pair")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "i(vtop2): Re(Y) = 0 S is not positive" in done.stderr


def test_post_rejects_other_bench(base, tmp_path):
    report("case other_bench: mim data read as mim_pair data")
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(bench_run("mim", "mim_series.sp", base) / "mim.data", folder / "mim_pair.data")
    done = run_post(folder, "mim_pair")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "mim_pair.data, line 1: the header has 3 columns where 5 were expected" in done.stderr


def test_post_needs_folder():
    report("case no_folder: neither an argument nor SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([tool("python3"), "benches/mim_post.py"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "set SIGNOFF_DIR" in done.stderr
