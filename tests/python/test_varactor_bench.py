"""Varactor bench tests"""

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

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.capacitance import FREQUENCY_HZ, read_sweep, sweep_points, varactor_bench, varactor_figures  # noqa: E402

import bench_runs  # noqa: E402
from bench_runs import printed_figures, run_deck, tool  # noqa: E402

FIGURES = ("capacitance_low_ff", "capacitance_high_ff", "swing_ff", "ratio", "q_low", "q_high", "q_min", "slope_ff_per_v", "slope_at_v")
OMEGA = 2 * math.pi * FREQUENCY_HZ

# Cells and LINE sources of the decks
CELLS = {"varactor": "mos_capacitance_array", "varactor_pair": "mos_capacitance_array_pair"}
SOURCES = {"varactor": ["vline"], "varactor_pair": ["vline1", "vline2"]}

# TUNE points by hand, VDD last
GRIDS = {
    1.08: [0.05 * step for step in range(22)] + [1.08],
    1.2: [0.05 * step for step in range(24)] + [1.2],
    1.32: [0.05 * step for step in range(27)] + [1.32],
}


def report(message):
    print(f"varactor bench: {message}", flush=True)


def run_post(folder, deck="varactor", vdd=1.2, by_environment=False):
    """Run the post-script with SIGNOFF_VDD set to vdd; vdd None leaves SIGNOFF_VDD out."""
    settings = {"SIGNOFF_VDD": None if vdd is None else str(vdd)}
    return bench_runs.run_post("varactor_post.py", ["--cell", CELLS[deck]], folder, by_environment, settings)


# Hand calculation
#
# Each stand-in is a capacitance C(v) = base + span (1 + sense tanh((v - centre) / width)) in series with R.
# A series R-C has Y = jwC / (1 + jwRC), so it reads Im(Y) / w = C / (1 + (wRC)^2) and Q = Im(Y) / Re(Y) = 1 / (wRC).
#
# The rising stand-in at VDD = 1.2 V, with w = 2 pi 6 GHz = 3.76991e10 rad/s and R = 10 ohm:
#   C(0) = 20 + 24 (1 + tanh(-0.425 / 0.08)) = 20.0012 fF and C(1.2) = 20 + 24 (1 + tanh(0.775 / 0.08)) = 68.0000 fF
#   wRC = 7.5403e-3 and 2.5635e-2, so they read 20.0000 and 67.9553 fF, a swing of 47.9553 fF and a ratio of 3.39776
#   Q = 1 / (wRC) = 132.621 at 0 V and 39.0086 at 1.2 V, so q_min is q_high
#   The steepest slope is 24 / 0.08 = 300 fF/V at 0.425 V. The grid points 0.40 and 0.45 V straddle it and read
#   48 tanh(0.3125) / 0.05 = 290.601 fF/V, or 290.359 fF/V through the series resistor, at 0.425 V.
# The falling stand-in has the tails of tanh the other way round. C(0) = 67.9988 fF and C(1.2) = 20.0000 fF read
# 67.9542 and 19.9989 fF, a swing of -47.9553 fF and a ratio of 0.294299. Q is 39.0092 at 0 V and 132.629 at 1.2 V,
# so q_min is q_low, and the slope is -290.359 fF/V at 0.425 V.
RISING_BY_HAND = {"capacitance_low_ff": 20.0000, "capacitance_high_ff": 67.9553, "swing_ff": 47.9553, "ratio": 3.39776,
                  "q_low": 132.621, "q_high": 39.0086, "q_min": 39.0086, "slope_ff_per_v": 290.359, "slope_at_v": 0.425}
FALLING_BY_HAND = {"capacitance_low_ff": 67.9542, "capacitance_high_ff": 19.9989, "swing_ff": -47.9553, "ratio": 0.294299,
                   "q_low": 39.0092, "q_high": 132.629, "q_min": 39.0092, "slope_ff_per_v": -290.359, "slope_at_v": 0.425}


@dataclass(frozen=True)
class HandVaractor:
    """One tanh_varactor of tests/cases, with its values in fF, V and ohm."""

    base: float = 20
    span: float = 24
    centre: float = 0.425
    width: float = 0.08
    sense: int = 1
    resistance: float = 10

    def capacitance_ff(self, volts):
        return self.base + self.span * (1 + self.sense * math.tanh((volts - self.centre) / self.width))

    def read_ff(self, volts):
        capacitance = self.capacitance_ff(volts)
        return capacitance / (1 + (OMEGA * self.resistance * capacitance * 1e-15) ** 2)

    def q(self, volts):
        return 1 / (OMEGA * self.resistance * self.capacitance_ff(volts) * 1e-15)

    def figures(self, vdd=1.2):
        points = GRIDS[vdd]
        low, high = self.read_ff(0), self.read_ff(vdd)

        # Find the steepest step of the grid
        slopes = [((self.read_ff(right) - self.read_ff(left)) / (right - left), (left + right) / 2)
                  for left, right in zip(points, points[1:])]
        slope, where = max(slopes, key=lambda pair: abs(pair[0]))

        return {"capacitance_low_ff": low, "capacitance_high_ff": high, "swing_ff": high - low, "ratio": high / low,
                "q_low": self.q(0), "q_high": self.q(vdd), "q_min": min(self.q(0), self.q(vdd)),
                "slope_ff_per_v": slope, "slope_at_v": where}


# The halves of the stand-in files
RISING = HandVaractor()
FALLING = HandVaractor(sense=-1)
SECOND = HandVaractor(base=16, span=23, centre=0.325, width=0.1, resistance=20)
SWING_PAST = HandVaractor(span=21.75)
SWING_INSIDE = HandVaractor(span=22.25)
Q_PAST = HandVaractor(resistance=39.8047)
Q_INSIDE = HandVaractor(resistance=38.2437)


def test_hand_calculation():
    report("case hand: the hand function against the worked numbers")
    for hand, worked in ((RISING, RISING_BY_HAND), (FALLING, FALLING_BY_HAND)):
        figures = hand.figures()
        for name, value in worked.items():
            assert figures[name] == pytest.approx(value, rel=2e-5), name

    # Check the edges by hand: 43.46 and 44.46 fF of swing, Q of 9.8 and 10.2 at 68 fF
    assert SWING_PAST.figures()["swing_ff"] == pytest.approx(43.4637, rel=1e-5)
    assert SWING_INSIDE.figures()["swing_ff"] == pytest.approx(44.4619, rel=1e-5)
    assert Q_PAST.figures()["q_min"] == pytest.approx(9.8, rel=1e-5)
    assert Q_INSIDE.figures()["q_min"] == pytest.approx(10.2, rel=1e-5)


def test_decks_use_vdd():
    report("case vdd: each deck uses {vdd}, which signoff asks of every deck")
    for deck in CELLS:
        assert "{vdd}" in (BENCHES / f"{deck}.sp").read_text(), deck


# Bench runs, each once per session
RUNS = {}


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return tmp_path_factory.mktemp("varactor_benches")


def bench_run(deck, stand_in, base, vdd=1.2):
    """The run folder of a deck on a stand-in at vdd, run once per session."""
    key = (deck, stand_in, vdd)
    if key not in RUNS:
        folder = base / f"{Path(stand_in).stem}_{vdd:g}"
        folder.mkdir()
        report(f"running benches/{deck}.sp on tests/cases/{stand_in} at VDD = {vdd:g} V")
        run_deck(f"{deck}.sp", stand_in, folder, vdd)
        RUNS[key] = folder
    return RUNS[key]


def bench_figures(deck, stand_in, base, vdd=1.2):
    return printed_figures(run_post(bench_run(deck, stand_in, base, vdd), deck, vdd))


# Decks on ideal stand-ins
DECK_CASES = {
    "rising": ("varactor", "varactor_rising.sp", [RISING]),
    "falling": ("varactor", "varactor_falling.sp", [FALLING]),
    "swing_past": ("varactor", "varactor_swing_past.sp", [SWING_PAST]),
    "swing_inside": ("varactor", "varactor_swing_inside.sp", [SWING_INSIDE]),
    "q_past": ("varactor", "varactor_q_past.sp", [Q_PAST]),
    "q_inside": ("varactor", "varactor_q_inside.sp", [Q_INSIDE]),
    "pair": ("varactor_pair", "varactor_pair_ideal.sp", [RISING, SECOND]),
    "pair_exchanged": ("varactor_pair", "varactor_pair_exchanged.sp", [SECOND, RISING]),
    "pair_swing_edges": ("varactor_pair", "varactor_pair_swing_edges.sp", [SWING_INSIDE, SWING_PAST]),
    "pair_q_edges": ("varactor_pair", "varactor_pair_q_edges.sp", [Q_PAST, Q_INSIDE]),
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


def test_falling_prints_its_sign(base):
    report("case falling_sign: a capacitance that falls with TUNE prints a negative swing and slope and a ratio below 1")
    figures = bench_figures("varactor", "varactor_falling.sp", base)
    assert figures["swing_ff"][0] < -40
    assert 0 < figures["ratio"][0] < 1
    assert figures["slope_ff_per_v"][0] < -200


def test_worst_q_end(base):
    report("case worst_q: q_min is the high end's Q on the rising stand-in, and the low end's on the falling one")
    rising = bench_figures("varactor", "varactor_rising.sp", base)
    falling = bench_figures("varactor", "varactor_falling.sp", base)
    assert rising["q_high"][0] < rising["q_low"][0]
    assert rising["q_min"] == rising["q_high"]
    assert falling["q_low"][0] < falling["q_high"][0]
    assert falling["q_min"] == falling["q_low"]


# Sweep points at each corner's VDD
@pytest.mark.parametrize("deck", ["varactor", "varactor_pair"])
@pytest.mark.parametrize("vdd", sorted(GRIDS))
def test_sweep_points(deck, vdd, base):
    stand_in = {"varactor": "varactor_rising.sp", "varactor_pair": "varactor_pair_ideal.sp"}[deck]
    folder = bench_run(deck, stand_in, base, vdd)
    sweep = read_sweep(folder / f"{deck}.data", SOURCES[deck])
    report(f"{deck} at VDD = {vdd:g} V: {len(sweep.tune)} points, " + " ".join(f"{volts:g}" for volts in sweep.tune))

    # Check the points against the hand grid, and against the one the module expects
    assert sweep.supply == pytest.approx(vdd, abs=1e-9)
    assert len(sweep.tune) == len(GRIDS[vdd])
    assert np.allclose(sweep.tune, GRIDS[vdd], atol=1e-9)
    assert np.allclose(sweep_points(vdd), GRIDS[vdd], atol=1e-12)

    # Check the high end at VDD
    figures = printed_figures(run_post(folder, deck, vdd))
    assert figures["capacitance_high_ff"][0] == pytest.approx(RISING.read_ff(vdd), rel=1e-3)
    assert figures["q_high"][0] == pytest.approx(RISING.q(vdd), rel=1e-3)


def test_vdd_from_the_data(base):
    report("case vdd_from_data: without SIGNOFF_VDD the post-script takes VDD from the data file")
    folder = bench_run("varactor", "varactor_rising.sp", base, 1.32)
    figures = printed_figures(run_post(folder, vdd=None))
    assert figures["capacitance_high_ff"] == [pytest.approx(RISING.read_ff(1.32), rel=1e-3)]


def test_signoff_dir(base):
    report("case signoff_dir: the folder given in SIGNOFF_DIR")
    figures = printed_figures(run_post(bench_run("varactor", "varactor_rising.sp", base), by_environment=True))
    assert figures["swing_ff"] == [pytest.approx(RISING_BY_HAND["swing_ff"], rel=1e-3)]


@pytest.mark.parametrize("told, message", [
    ("1.2", "the deck ran at VDD = 1.08 V where signoff asked for 1.2 V"),
    ("1.2 V", "SIGNOFF_VDD is '1.2 V', not a number"),
])
def test_post_rejects_vdd(told, message, base):
    report(f"case vdd_{told!r}: a run at 1.08 V read with SIGNOFF_VDD = {told!r}")
    done = run_post(bench_run("varactor", "varactor_rising.sp", base, 1.08), vdd=told)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


# Datasheet rows, read from the signoff file when the tests run

@functools.cache
def signoff_file():
    """signoff/primitives.toml with the [[spec]] rows of the file that it includes added to its own."""
    top = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    if "include" in top:
        top["spec"] = top.get("spec", []) + tomllib.loads((ROOT / top["include"]).read_text()).get("spec", [])
    return top


def rows_of(name):
    """The [[spec]] rows named name, or name_low and the like where two rows hold one limit; none fails the test."""
    rows = [row for row in signoff_file().get("spec", []) if row.get("name") == name or row.get("name", "").startswith(name + "_")]
    if not rows:
        pytest.fail(f"signoff/primitives.toml has no [[spec]] row {name}, so no limit holds the bench")
    for row in rows:
        if "min" not in row and "max" not in row:
            pytest.fail(f"the [[spec]] row {row['name']} has neither min nor max")
        if row.get("figure", "").split(".")[-1] not in FIGURES:
            pytest.fail(f"the [[spec]] row {row['name']} holds the figure {row.get('figure')!r}, which benches/varactor_post.py does not print")
    return rows


def failing_side(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


# Stand-ins just past each row and just inside it, by half
ROW_FAMILIES = {"varactor_swing": "varactor", "varactor_q": "varactor", "varactor_pair_swing": "varactor_pair", "varactor_pair_q": "varactor_pair"}
EDGES = [
    ("varactor_swing", "varactor_swing_past.sp", [True]),
    ("varactor_swing", "varactor_swing_inside.sp", [False]),
    ("varactor_q", "varactor_q_past.sp", [True]),
    ("varactor_q", "varactor_q_inside.sp", [False]),
    ("varactor_pair_swing", "varactor_pair_swing_edges.sp", [False, True]),
    ("varactor_pair_q", "varactor_pair_q_edges.sp", [True, False]),
]


@pytest.mark.parametrize("family, stand_in, past", EDGES)
def test_datasheet_edges(family, stand_in, past, base):
    rows = rows_of(family)
    figures = bench_figures(ROW_FAMILIES[family], stand_in, base)
    for half, expected in enumerate(past):
        failing = []
        for row in rows:
            value = figures[row["figure"].split(".")[-1]][half]
            report(f"{stand_in} half {half + 1}: {row['figure']} = {value:.4f} against min {row.get('min')} max {row.get('max')}")
            if failing_side(row, value):
                failing.append(row["name"])
        assert bool(failing) == expected, f"half {half + 1} of {stand_in} should {'fail' if expected else 'pass'} {family}"


@pytest.mark.parametrize("family", ROW_FAMILIES)
def test_rows_pass_the_rising_stand_in(family, base):
    deck = ROW_FAMILIES[family]
    stand_in = {"varactor": "varactor_rising.sp", "varactor_pair": "varactor_pair_ideal.sp"}[deck]
    figures = bench_figures(deck, stand_in, base)
    for row in rows_of(family):
        values = figures[row["figure"].split(".")[-1]]
        report(f"{stand_in}: {row['figure']} = {values} against min {row.get('min')} max {row.get('max')}")
        assert not any(failing_side(row, value) for value in values)


@pytest.mark.parametrize("family", ROW_FAMILIES)
def test_rows_name_the_bench(family):
    deck = ROW_FAMILIES[family]
    benches = {bench.get("name"): bench for bench in signoff_file().get("bench", [])}
    for row in rows_of(family):
        name = row["figure"].split(".")[0]
        bench = benches.get(name)
        report(f"{row['name']}: figure {row['figure']}, bench {bench}")
        assert bench, f"the row {row['name']} names the bench {name}, which signoff/primitives.toml does not hold"
        assert bench.get("deck") == f"benches/{deck}.sp"

        # Check the post-script and its cell, whose default is the single varactor
        words = shlex.split(bench.get("post", ""))
        assert "benches/varactor_post.py" in words
        cell = words[words.index("--cell") + 1] if "--cell" in words else "mos_capacitance_array"
        assert cell == CELLS[deck]


# Measurement code on hand-made sweeps

def hand_sweep(capacitance_ff, q):
    """Admittances of capacitances in fF at 6 GHz with Q as given, which may differ from point to point."""
    susceptance = OMEGA * np.asarray(capacitance_ff) * 1e-15
    return susceptance / np.asarray(q) + 1j * susceptance


@pytest.mark.parametrize("order", [1, -1])
def test_worst_q_either_end(order):
    tune = np.array([0.0, 0.5, 1.2])
    capacitance = np.array([20.0, 40.0, 60.0])
    q = np.array([12.0, 30.0, 25.0])[::order]
    figures = varactor_figures(tune, hand_sweep(capacitance, q))
    report(f"case worst_q_{order}: q_low {figures['q_low']:.3f}, q_high {figures['q_high']:.3f}, q_min {figures['q_min']:.3f}")
    assert figures["q_min"] == pytest.approx(12.0)
    assert figures["q_low" if order > 0 else "q_high"] == pytest.approx(12.0)
    assert figures["q_high" if order > 0 else "q_low"] == pytest.approx(25.0)


@pytest.mark.parametrize("place", ["first", "last"])
def test_steepest_slope_first_and_last(place):
    tune = np.array([0.0, 0.05, 0.1, 0.15, 1.08])
    steps = {"first": [20.0, 35.0, 36.0, 37.0, 50.0], "last": [20.0, 21.0, 22.0, 23.0, 60.0]}[place]
    figures = varactor_figures(tune, hand_sweep(steps, 50.0))
    report(f"case slope_{place}: {figures['slope_ff_per_v']:.3f} fF/V at {figures['slope_at_v']:.3f} V")
    slope, where = {"first": (300.0, 0.025), "last": (37 / 0.93, 0.615)}[place]
    assert figures["slope_ff_per_v"] == pytest.approx(slope)
    assert figures["slope_at_v"] == pytest.approx(where)


def test_steepest_slope_by_size():
    # A fall of 400 fF/V beats a rise of 300 fF/V, and prints with its sign
    tune = np.array([0.0, 0.05, 0.1, 0.15])
    figures = varactor_figures(tune, hand_sweep([40.0, 55.0, 35.0, 36.0], 50.0))
    assert figures["slope_ff_per_v"] == pytest.approx(-400.0)
    assert figures["slope_at_v"] == pytest.approx(0.075)


def test_sweep_points_by_hand():
    assert np.allclose(sweep_points(1.2), GRIDS[1.2])
    assert np.allclose(sweep_points(1.2005), [0.05 * step for step in range(24)] + [1.2005])
    assert np.allclose(sweep_points(1.202), [0.05 * step for step in range(25)] + [1.202])


# Broken data files, each a copy of a good run broken one way

def rewrite(change):
    """A break that applies change to the lists of words of a data file's lines, the header first."""
    def breaker(path):
        lines = [line.split() for line in path.read_text().splitlines()]
        change(lines)
        path.write_text("\n".join(" ".join(words) for words in lines) + "\n")
    return breaker


def put(row, column, word):
    """A break that puts word in one place; row 0 is the header, and -1 the last step."""
    def change(lines):
        lines[row][column] = word
    return rewrite(change)


def break_missing(path):
    path.unlink()


def break_empty(path):
    path.write_text("")


@rewrite
def break_steps(lines):
    del lines[1:]


@rewrite
def break_last_step(lines):
    lines.pop()


@rewrite
def break_extra_step(lines):
    lines.append(list(lines[-1]))


@rewrite
def break_cut_row(lines):
    del lines[-1][3:]


@rewrite
def break_header_columns(lines):
    del lines[0][1]


BREAKS = {
    "missing": (break_missing, "varactor.data: no such file"),
    "empty": (break_empty, "varactor.data: the file is empty"),
    "header_only": (break_steps, "the file holds a header but no step"),
    "truncated": (break_last_step, "the file holds 24 steps where 25 were expected (0 V to VDD = 1.2 V in 50 mV steps, VDD last)"),
    "extra_step": (break_extra_step, "the file holds 26 steps where 25 were expected"),
    "cut_row": (break_cut_row, "line 26: the data row has 3 columns where 5 were expected"),
    "garbled": (put(5, 3, "9.9.1e-04"), "line 6, column 4 (i(vline)): '9.9.1e-04' is not a number"),
    "nan": (put(7, 4, "nan"), "line 8, column 5 (i(vline)): nan is not a finite number"),
    "overflow": (put(7, 4, "-1e999"), "line 8, column 5 (i(vline)): -1e999 is not a finite number"),
    "header": (put(0, 3, "i(vtune)"), "line 1, column 4: the header names i(vtune) where i(vline) was expected"),
    "header_columns": (break_header_columns, "line 1: the header has 4 columns where 5 were expected"),
    "start": (put(1, 1, "1.0e-02"), "the sweep starts at TUNE = 0.01 V, not 0 V"),
    "end": (put(-1, 1, "1.15e+00"), "the sweep ends at TUNE = 1.15 V, not at VDD = 1.2 V"),
    "grid": (put(13, 1, "6.2e-01"), "step 13 is at TUNE = 0.62 V where 0.6 V was expected"),
    "frequency": (put(3, 0, "5.0e+09"), "line 4: the step is at 5e+09 Hz, not 6e+09 Hz"),
    "mixed_vdd": (put(10, 2, "1.32e+00"), "line 11: VDD is 1.32 V where line 2 has 1.2 V"),
    "lossless_low": (put(1, 3, "0.0e+00"), "i(vline) at TUNE = 0 V: Re(Y) = 0 S is not positive, so Q has no value"),
    "gain_high": (put(-1, 3, "1.0e-06"), "i(vline) at TUNE = 1.2 V: Re(Y) = -1e-06 S is not positive, so Q has no value"),
    "inductive_low": (put(1, 4, "1.0e-04"), "i(vline) at TUNE = 0 V: Im(Y) = -0.0001 S is not positive, so the cell reads no capacitance"),
}


@pytest.mark.parametrize("case", BREAKS)
def test_post_rejects(case, base, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(bench_run("varactor", "varactor_rising.sp", base), folder)
    breaker, message = BREAKS[case]
    breaker(folder / "varactor.data")
    done = run_post(folder)
    report(f"case {case}: exit code {done.returncode}, {(done.stderr.strip().splitlines() or [''])[-1]}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


@pytest.mark.parametrize("case", ["truncated", "nan", "start", "lossless_low"])
def test_reader_rejects(case, base, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(bench_run("varactor", "varactor_rising.sp", base), folder)
    breaker, message = BREAKS[case]
    breaker(folder / "varactor.data")
    report(f"case {case}: the module refuses the data file")
    with pytest.raises(BenchDataError, match=re.escape(message)):
        varactor_bench(folder / "varactor.data", SOURCES["varactor"], 1.2)


def test_post_rejects_half_2(base, tmp_path):
    report("case half_2: a pair whose second half has no loss at VDD prints nothing for either half")
    folder = tmp_path / "run"
    shutil.copytree(bench_run("varactor_pair", "varactor_pair_ideal.sp", base), folder)
    put(-1, 5, "0.0e+00")(folder / "varactor_pair.data")
    done = run_post(folder, "varactor_pair")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "i(vline2) at TUNE = 1.2 V: Re(Y) = 0 S is not positive" in done.stderr


def test_post_rejects_other_bench(base, tmp_path):
    report("case other_bench: varactor data read as varactor_pair data")
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(bench_run("varactor", "varactor_rising.sp", base) / "varactor.data", folder / "varactor_pair.data")
    done = run_post(folder, "varactor_pair")
    assert done.returncode != 0
    assert done.stdout == ""
    assert "varactor_pair.data, line 1: the header has 5 columns where 7 were expected" in done.stderr


def test_post_needs_folder():
    report("case no_folder: neither an argument nor SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([tool("python3"), "benches/varactor_post.py"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "set SIGNOFF_DIR" in done.stderr
