"""Supply bench tests"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

# Hold ngspice and numpy to one thread, here and in the subprocesses, as signoff does.
os.environ.update({"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"})
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.equations import cell_for  # noqa: E402
from suwline.sparam import STATES, State  # noqa: E402
from suwline.supply import (DECK_ORDER, DOWN, NOMINAL, STEPS, SUPPLIES, UP, data_name, read_supplies,  # noqa: E402
                            supply_delays, supply_figures)

from bench_runs import CASES, SPARAM_BREAKS, printed_figures, run_deck, tool  # noqa: E402

FIGURES = ("shift_ps", "shift_down_ps", "shift_up_ps")


def report(message):
    print(f"supply bench: {message}", flush=True)


def specification_limit():
    """The largest shift that the line's specification allows, ps."""
    rows = tomllib.loads((ROOT / "signoff" / "ttd.limits.toml").read_text())["spec"]
    found = [row for row in rows if row["figure"] == "supply.shift_ps"]
    assert len(found) == 1, "signoff/ttd.limits.toml should hold one row for supply.shift_ps"
    return found[0]["max"]


LIMIT = specification_limit()


# Hand calculation of the supply ladder

# A shunt C at a node of a matched 50 ohm line sees the two halves in parallel, Z0/2, so the wave passes
# S21 = 1 / (1 + j w C Z0/2). Its phase is -atan(w C Z0/2), and minus the derivative over w gives the group delay
# tau(C) = (C Z0/2) / (1 + (w C Z0/2)^2). The cells' own delay does not follow the supply, so a step that moves
# the shunt from C0 to C shifts the delay by tau(C) - tau(C0).

IMPEDANCE = 50.0
FREQUENCY = 6e9
OMEGA = 2 * math.pi * FREQUENCY
CELL = cell_for(IMPEDANCE, 2.75e-12)
CELLS = 8


def shunt_delay(capacitance):
    half = capacitance * IMPEDANCE / 2
    return half / (1 + (OMEGA * half) ** 2)


class HandLadder:
    """The supply ladder of tests/cases/supply_ladder.sp with one file's values, worked by hand."""

    def __init__(self, variant):
        self.values = {}
        for line in (CASES / variant).read_text().splitlines():
            if line.startswith(".param"):
                self.values.update({name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)})

    def sensitivity(self, state):
        high = state.code[:2].count("1") + (state.end == "high")
        by_b3 = self.values["sensitivity_b3_high" if state.code[2] == "1" else "sensitivity_b3_low"]
        return by_b3 * (1 + self.values["sensitivity_step"] * high)

    def capacitance(self, state, supply):
        return self.values["shunt_ff"] * 1e-15 * (1 + self.sensitivity(state) * (supply.factor - 1))

    def delay_ps(self, state, supply):
        return (CELLS * CELL.group_delay(FREQUENCY) + shunt_delay(self.capacitance(state, supply))) * 1e12

    def shift_ps(self, state, step):
        return self.delay_ps(state, step) - self.delay_ps(state, NOMINAL)

    def figures(self):
        """The figures and the state and step of the largest shift, the first in the deck's order among equals."""
        changes = [(state, step, self.shift_ps(state, step)) for state in DECK_ORDER for step in STEPS]
        worst = max(changes, key=lambda change: abs(change[2]))
        down = max((change[2] for change in changes if change[1] == DOWN), key=abs)
        up = max((change[2] for change in changes if change[1] == UP), key=abs)
        return {"shift_ps": abs(worst[2]), "shift_down_ps": down, "shift_up_ps": up}, worst[:2]


# Bench runs

def run_post(folder):
    """Run the post-script as signoff does, from the project root with the run folder in SIGNOFF_DIR."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([tool("python3"), "benches/supply_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


RUNS = {}


def bench_run(variant, base):
    """The run folder, printed figures and report of the bench on the ladder with one file, run once per session."""
    if variant not in RUNS:
        folder = base / Path(variant).stem
        folder.mkdir()
        report(f"running benches/supply.sp on supply_ladder.sp with {variant}")
        run_deck("supply.sp", ["supply_ladder.sp", variant], folder)
        done = run_post(folder)
        RUNS[variant] = folder, printed_figures(done), done.stderr
    return RUNS[variant]


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return tmp_path_factory.mktemp("supply_bench")


# Each figure against its hand value
VARIANTS = ["supply_tracking.sp", "supply_first.sp", "supply_last.sp", "supply_past.sp", "supply_inside.sp"]


@pytest.mark.parametrize("variant", VARIANTS)
def test_supply_bench_against_hand(variant, base):
    _, figures, _ = bench_run(variant, base)
    hand, _ = HandLadder(variant).figures()
    assert sorted(figures) == sorted(FIGURES)
    for name in FIGURES:
        assert len(figures[name]) == 1, f"{name} printed {len(figures[name])} times, once expected"
        value, wanted = figures[name][0], hand[name]
        report(f"{variant}: {name} = {value:.4f}, by hand {wanted:.4f}")
        assert abs(value - wanted) <= 0.02 * abs(wanted), f"{name} is more than 2 % from its hand value"


@pytest.mark.parametrize("variant", VARIANTS)
def test_every_state_stepped(variant, base):
    folder, _, _ = bench_run(variant, base)
    delays = supply_delays(read_supplies(folder))
    hand = HandLadder(variant)
    largest = hand.figures()[0]["shift_ps"]

    # Hold each state's shift to its hand value, and a state that does not follow VDD to no shift
    for state in DECK_ORDER:
        for step in STEPS:
            measured = delays[state][step] - delays[state][NOMINAL]
            wanted = hand.shift_ps(state, step)
            if hand.sensitivity(state) == 0:
                assert abs(measured) < 1e-3, f"{state.label} shifts by {measured:.4f} ps with the supply {step.name}"
            else:
                assert abs(measured - wanted) <= 0.02 * largest, f"{state.label} with the supply {step.name}"
    moving = sum(hand.sensitivity(state) != 0 for state in STATES)
    report(f"{variant}: each state's shift agrees with its hand value, {moving} of 16 states follow VDD")


@pytest.mark.parametrize("variant", VARIANTS)
def test_largest_state_named(variant, base):
    _, _, log = bench_run(variant, base)
    _, (state, step) = HandLadder(variant).figures()
    named = re.search(r"the largest shift, \S+ ps, is in (.+)$", log, re.MULTILINE)
    assert named, f"the post-script named no largest shift:\n{log}"
    report(f"{variant}: the bench names {named[1]}, by hand {state.label} with {step.label}")
    assert named[1] == f"{state.label} with {step.label}"


def test_largest_first_and_last_in_the_deck():
    assert HandLadder("supply_first.sp").figures()[1] == (DECK_ORDER[0], DOWN)
    assert HandLadder("supply_last.sp").figures()[1] == (DECK_ORDER[-1], DOWN)
    assert DECK_ORDER[0] == State("000", "low") and DECK_ORDER[-1] == State("111", "high")


# Ladders just past the limit and just inside it
EDGES = [("supply_past.sp", True), ("supply_inside.sp", False)]


@pytest.mark.parametrize("variant, past", EDGES)
def test_limit_edges(variant, past, base):
    _, figures, _ = bench_run(variant, base)
    value = figures["shift_ps"][0]
    report(f"{variant}: shift_ps = {value:.4f} against at most {LIMIT}")
    assert (value > LIMIT) == past


def test_plain_ladder(base):
    folder, figures, _ = bench_run("supply_plain.sp", base)
    for name in FIGURES:
        report(f"supply_plain.sp: {name} = {figures[name][0]:.6f}")
        assert abs(figures[name][0]) < 1e-3

    # Take the nominal delay as eight Bloch delays
    delays = supply_delays(read_supplies(folder))
    hand = CELLS * CELL.group_delay(FREQUENCY) * 1e12
    report(f"plain ladder of 8 cells: {delays[State('000', 'low')][NOMINAL]:.4f} ps, by hand {hand:.4f} ps")
    for state in STATES:
        assert delays[state][NOMINAL] == pytest.approx(hand, rel=2e-3), state.label


# Broken data files, each refused with an error and no figure
BREAKS = SPARAM_BREAKS


@pytest.mark.parametrize("supply", SUPPLIES, ids=lambda supply: supply.name)
@pytest.mark.parametrize("case", BREAKS)
def test_broken_data(case, supply, base, tmp_path):
    source, _, _ = bench_run("supply_tracking.sp", base)
    folder = tmp_path / "run"
    shutil.copytree(source, folder)
    name = data_name(State("101", "high"), supply)
    breaker, message = BREAKS[case]
    breaker(folder / name)
    done = run_post(folder)
    report(f"{name} {case}: exit code {done.returncode}, {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr
    assert name in done.stderr


def test_post_script_needs_a_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([tool("python3"), "benches/supply_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "SIGNOFF_DIR" in done.stderr


# Figures on hand-made tables

def table(changes=None, nominal=40.0):
    """Delays of the sixteen states at the three supplies, nominal everywhere but for the given changes."""
    delays = {state: {supply: nominal for supply in SUPPLIES} for state in STATES}
    for (state, step), change in (changes or {}).items():
        delays[state][step] += change
    return delays


def test_figures_by_hand():
    figures, worst = supply_figures(table({
        (State("010", "low"), DOWN): 0.4,
        (State("010", "low"), UP): -0.3,
        (State("110", "high"), DOWN): -0.7,
        (State("001", "high"), UP): 0.5,
        (State("011", "low"), UP): -0.6,
    }))
    assert figures == pytest.approx({"shift_ps": 0.7, "shift_down_ps": -0.7, "shift_up_ps": -0.6})
    assert worst.state == State("110", "high") and worst.step == DOWN


def test_equal_shifts_name_the_first_in_the_deck():
    changes = {(state, step): 0.25 for state in STATES for step in STEPS}
    figures, worst = supply_figures(table(changes))
    assert figures == pytest.approx({"shift_ps": 0.25, "shift_down_ps": 0.25, "shift_up_ps": 0.25})
    assert (worst.state, worst.step) == (State("000", "low"), DOWN)


def test_no_supply_dependence():
    figures, _ = supply_figures(table())
    assert figures == {"shift_ps": 0.0, "shift_down_ps": 0.0, "shift_up_ps": 0.0}


def test_tables_with_a_hole():
    delays = table()
    del delays[State("110", "low")][UP]
    with pytest.raises(BenchDataError, match="110 fine low at the supply 10 % up"):
        supply_figures(delays)
    delays = table()
    delays[State("011", "high")][NOMINAL] = float("nan")
    with pytest.raises(BenchDataError, match="011 fine high at the nominal supply is not finite"):
        supply_figures(delays)
