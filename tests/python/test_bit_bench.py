"""Bit bench tests"""

import functools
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
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.bit import BIT_STATES, bit_figures, data_name, read_bit_states, state_figures  # noqa: E402
from suwline.equations import Ladder, cascade, s_parameters, series_transmission  # noqa: E402
from suwline.sparam import SPARAM_SWEEP, two_port  # noqa: E402

from bench_runs import BENCHES, CASES, SPARAM_BREAKS, printed_figures, run_deck, run_post, tool  # noqa: E402

FIGURES = ("step_ps", "s11_db", "s22_db", "loss_db", "loss_change_db", "delay_spread_ps")


def report(message):
    print(f"bit bench: {message}", flush=True)


BENCH_NAMES = ("bit_11", "bit_22")
ROW_FIGURES = ("step_ps", "s11_db", "s22_db", "loss_change_db", "delay_spread_ps")


def bit_rows():
    """{bench: {figure: (min, max)}} of the bits' rows in signoff/ttd.toml."""
    rows = {bench: {} for bench in BENCH_NAMES}
    for row in tomllib.loads((ROOT / "signoff" / "ttd.toml").read_text())["spec"]:
        bench, figure = row["figure"].split(".", 1)
        if bench in rows:
            assert figure not in rows[bench], f"signoff/ttd.toml holds two rows for {row['figure']}"
            rows[bench][figure] = (row.get("min"), row.get("max"))
    return rows


ROWS = bit_rows()


def failing_side(bench, name, value):
    low, high = ROWS[bench][name]
    return (low is not None and value < low) or (high is not None and value > high)


# Hand calculation of the stand-in

LEAD_HALF = 243.8e-12
SWITCH_ON = 1e-3
FREQUENCIES = SPARAM_SWEEP.frequencies


def grid_index(frequency):
    """The point of the bench's 10 MHz grid at frequency in Hz."""
    return round((frequency - SPARAM_SWEEP.start) / (FREQUENCIES[1] - FREQUENCIES[0]))


AT_6_GHZ, AT_10_GHZ = grid_index(6e9), grid_index(10e9)
BAND = slice(grid_index(2e9), grid_index(12e9) + 1)


def series(impedance):
    return np.array([[1, impedance], [0, 1]], dtype=complex)


def shunt(admittance):
    return np.array([[1, 0], [admittance, 1]], dtype=complex)


class HandBit:
    """The stand-in of tests/cases/bit_stand_in.sp with one file's values in the bench's fixture, worked as a
    cascade of the ABCD matrices of its elements.

    A series switch is 1 mohm while on, as in the stand-in, and every switch is open while off, where the
    stand-in's is 1 Tohm.
    """

    def __init__(self, variant):
        self.values = {}
        for line in (CASES / variant).read_text().splitlines():
            if line.startswith(".param"):
                self.values.update({name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)})

    def cell(self, tau_name, ohm_name):
        tau, ohm = self.values[tau_name] * 1e-12, self.values[ohm_name]
        return Ladder(ohm * tau, tau / ohm)

    def arm(self, state, frequency):
        if state == "low":
            cells = [self.cell("through_ps", "through_ohm").abcd(frequency)]
            loss = self.values["through_loss_ohm"]
        else:
            entry = self.cell("entry_ps", "delay_ohm").abcd(frequency)
            cells = [entry, *[self.cell("delay_ps", "delay_ohm").abcd(frequency)] * 8]
            loss = self.values["delay_loss_ohm"]
        return [series(SWITCH_ON), *cells, series(loss), series(SWITCH_ON)]

    def abcd(self, state, frequency):
        omega = 2 * math.pi * frequency
        junction = self.values["junction_ff"]
        at_in = (junction + self.values[f"in_{state}_ff"]) * 1e-15
        at_out = (junction + self.values[f"out_{state}_ff"]) * 1e-15
        return cascade([series(1j * omega * LEAD_HALF), shunt(1j * omega * at_in), *self.arm(state, frequency),
                        shunt(1j * omega * at_out), series(1j * omega * LEAD_HALF)])

    @functools.cache
    def s_parameters(self, state):
        """S11, S21, S12 and S22 at every point of the bench's grid, one row each."""
        return np.array([s_parameters(self.abcd(state, frequency)) for frequency in FREQUENCIES])

    def state(self, state):
        s = self.s_parameters(state)
        phase = np.unwrap(np.angle(s[:, 1]))
        delay = -np.gradient(phase, 2 * math.pi * FREQUENCIES) * 1e12
        return {
            "delay_ps": delay[AT_6_GHZ],
            "spread_ps": delay[BAND].max() - delay[BAND].min(),
            "s11_db": 20 * math.log10(np.abs(s[BAND, 0]).max()),
            "s22_db": 20 * math.log10(np.abs(s[BAND, 3]).max()),
            "s21_db": 20 * math.log10(abs(s[AT_10_GHZ, 1])),
        }

    def figures(self):
        low, high = self.state("low"), self.state("high")
        return {
            "step_ps": high["delay_ps"] - low["delay_ps"],
            "s11_db": max(low["s11_db"], high["s11_db"]),
            "s22_db": max(low["s22_db"], high["s22_db"]),
            "loss_db": -min(low["s21_db"], high["s21_db"]),
            "loss_change_db": abs(high["s21_db"] - low["s21_db"]),
            "delay_spread_ps": max(low["spread_ps"], high["spread_ps"]),
        }


@functools.cache
def hand_bit(variant):
    return HandBit(variant)


# Bench runs

RUNS = {}


def bench_run(variant, bench, base):
    """The run folder and printed figures of a bit deck on the stand-in with one file, run once per session."""
    key = (variant, bench)
    if key not in RUNS:
        folder = base / f"{bench}_{Path(variant).stem}"
        folder.mkdir()
        report(f"running benches/{bench}.sp on bit_stand_in.sp with {variant}")
        run_deck(f"{bench}.sp", ["bit_stand_in.sp", variant], folder)
        RUNS[key] = folder, printed_figures(run_post("bit_post.py", [], folder, by_environment=True))
    return RUNS[key]


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return tmp_path_factory.mktemp("bit_bench")


# Every stand-in with the decks of the cells whose rows it is drawn against. The match and spread rows are
# the same for both bits, so their stand-ins run on both decks.
VARIANTS = {
    "bit_11_nominal.sp": ("bit_11",),
    "bit_22_nominal.sp": ("bit_22",),
    "bit_11_step_above_past.sp": ("bit_11",),
    "bit_11_step_above_inside.sp": ("bit_11",),
    "bit_11_step_below_past.sp": ("bit_11",),
    "bit_11_step_below_inside.sp": ("bit_11",),
    "bit_22_step_above_past.sp": ("bit_22",),
    "bit_22_step_above_inside.sp": ("bit_22",),
    "bit_22_step_below_past.sp": ("bit_22",),
    "bit_22_step_below_inside.sp": ("bit_22",),
    "bit_s11_low_past.sp": BENCH_NAMES,
    "bit_s11_high_past.sp": BENCH_NAMES,
    "bit_s11_low_inside.sp": BENCH_NAMES,
    "bit_s11_high_inside.sp": BENCH_NAMES,
    "bit_s22_high_past.sp": BENCH_NAMES,
    "bit_s22_low_inside.sp": BENCH_NAMES,
    "bit_11_loss_past.sp": ("bit_11",),
    "bit_11_loss_inside.sp": ("bit_11",),
    "bit_22_loss_past.sp": ("bit_22",),
    "bit_22_loss_inside.sp": ("bit_22",),
    "bit_spread_low_past.sp": BENCH_NAMES,
    "bit_spread_low_inside.sp": BENCH_NAMES,
    "bit_spread_high_past.sp": BENCH_NAMES,
    "bit_spread_high_inside.sp": BENCH_NAMES,
}

RUNS_ON = [(variant, bench) for variant, benches in VARIANTS.items() for bench in benches]

# Agreement of the bench with the hand cascade, in ps or dB
AGREEMENT = {"step_ps": 5e-4, "delay_spread_ps": 5e-4, "s11_db": 5e-4, "s22_db": 5e-4, "loss_db": 1e-4,
             "loss_change_db": 1e-4}


@pytest.mark.parametrize("variant, bench", RUNS_ON)
def test_bit_bench_against_hand(variant, bench, base):
    _, figures = bench_run(variant, bench, base)
    hand = hand_bit(variant).figures()
    assert sorted(figures) == sorted(FIGURES)
    for name in FIGURES:
        assert len(figures[name]) == 1, f"{name} printed {len(figures[name])} times, once expected"
        value, wanted = figures[name][0], hand[name]
        report(f"{variant} on {bench}: {name} = {value:.4f}, by hand {wanted:.4f}")
        assert abs(value - wanted) <= AGREEMENT[name], f"{name} is more than {AGREEMENT[name]} from its hand value"


# Stand-ins drawn just past a row and just inside it
DRAWN = [
    ("step_ps", "bit_11_step_above_past.sp", True),
    ("step_ps", "bit_11_step_above_inside.sp", False),
    ("step_ps", "bit_11_step_below_past.sp", True),
    ("step_ps", "bit_11_step_below_inside.sp", False),
    ("step_ps", "bit_22_step_above_past.sp", True),
    ("step_ps", "bit_22_step_above_inside.sp", False),
    ("step_ps", "bit_22_step_below_past.sp", True),
    ("step_ps", "bit_22_step_below_inside.sp", False),
    ("s11_db", "bit_s11_low_past.sp", True),
    ("s11_db", "bit_s11_high_past.sp", True),
    ("s11_db", "bit_s11_low_inside.sp", False),
    ("s11_db", "bit_s11_high_inside.sp", False),
    ("s22_db", "bit_s22_high_past.sp", True),
    ("s22_db", "bit_s22_low_inside.sp", False),
    ("loss_change_db", "bit_11_loss_past.sp", True),
    ("loss_change_db", "bit_11_loss_inside.sp", False),
    ("loss_change_db", "bit_22_loss_past.sp", True),
    ("loss_change_db", "bit_22_loss_inside.sp", False),
    ("delay_spread_ps", "bit_spread_low_past.sp", True),
    ("delay_spread_ps", "bit_spread_low_inside.sp", False),
    ("delay_spread_ps", "bit_spread_high_past.sp", True),
    ("delay_spread_ps", "bit_spread_high_inside.sp", False),
]
EDGES = [(name, variant, bench, past) for name, variant, past in DRAWN for bench in VARIANTS[variant]]


@pytest.mark.parametrize("name, variant, bench, past", EDGES)
def test_row_edges(name, variant, bench, past, base):
    _, figures = bench_run(variant, bench, base)
    value = figures[name][0]
    report(f"{variant} on {bench}: {name} = {value:.4f} against {ROWS[bench][name]}")
    assert failing_side(bench, name, value) == past


@pytest.mark.parametrize("bench", BENCH_NAMES)
def test_every_row_has_its_edges(bench):
    # Each row of a bit's figure, with a stand-in past it and one inside it on each side that it bounds
    assert sorted(ROWS[bench]) == sorted(ROW_FIGURES)
    for name, bounds in ROWS[bench].items():
        edges = [past for figure, _, edge_bench, past in EDGES if figure == name and edge_bench == bench]
        sides = sum(bound is not None for bound in bounds)
        report(f"{bench}.{name} {bounds}: {edges.count(True)} stand-ins past, {edges.count(False)} inside")
        assert edges.count(True) >= sides and edges.count(False) >= sides


@pytest.mark.parametrize("variant", ["bit_11_nominal.sp", "bit_22_nominal.sp"])
def test_nominal_stand_ins_meet_the_rows(variant, base):
    bench = VARIANTS[variant][0]
    _, figures = bench_run(variant, bench, base)
    for name in ROWS[bench]:
        assert not failing_side(bench, name, figures[name][0]), f"{name} = {figures[name][0]} on {variant}"


# Where a worst is picked, the stand-in whose worse state is B low and the one whose worse state is B high
WORSE = [
    ("s11_db", "bit_s11_low_past.sp", "low"),
    ("s11_db", "bit_s11_high_past.sp", "high"),
    ("s22_db", "bit_s22_low_inside.sp", "low"),
    ("s22_db", "bit_s22_high_past.sp", "high"),
    ("loss_db", "bit_11_loss_inside.sp", "low"),
    ("loss_db", "bit_11_loss_past.sp", "high"),
    ("delay_spread_ps", "bit_spread_low_past.sp", "low"),
    ("delay_spread_ps", "bit_spread_high_past.sp", "high"),
]

# The state figure that each worst is taken from, with the sign that makes a larger value worse
FROM_STATE = {"s11_db": ("s11_db", 1), "s22_db": ("s22_db", 1), "loss_db": ("s21_db", -1),
              "delay_spread_ps": ("spread_ps", 1)}


@pytest.mark.parametrize("name, variant, worse", WORSE)
def test_worse_state_picked(name, variant, worse, base):
    folder, figures = bench_run(variant, VARIANTS[variant][0], base)
    states = {state: state_figures(response) for state, response in read_bit_states(folder).items()}
    key, sign = FROM_STATE[name]
    other = "high" if worse == "low" else "low"
    report(f"{variant}: {key} {states[worse][key]:.4f} with B {worse}, {states[other][key]:.4f} with B {other}, "
            f"{name} = {figures[name][0]:.4f}")
    assert sign * states[worse][key] > sign * states[other][key] + 0.1
    assert figures[name][0] == pytest.approx(sign * states[worse][key], rel=1e-5)


# Figures held to closed forms

@pytest.mark.parametrize("variant", ["bit_11_nominal.sp", "bit_22_nominal.sp"])
def test_step_of_ideal_ladders(variant, base):
    # Both arms are cells of one L and C, and the delay arm has eight more of them than the through arm
    _, figures = bench_run(variant, VARIANTS[variant][0], base)
    values = hand_bit(variant).values
    assert values["through_ps"] == values["entry_ps"] == values["delay_ps"]
    assert values["through_ohm"] == values["delay_ohm"]
    inductance = values["delay_ohm"] * values["delay_ps"] * 1e-12
    capacitance = values["delay_ps"] * 1e-12 / values["delay_ohm"]
    hand = 8 * math.sqrt(inductance * capacitance) * 1e12
    report(f"{variant}: eight cells of {inductance * 1e12:.3f} pH and {capacitance * 1e15:.3f} fF, "
           f"step {figures['step_ps'][0]:.4f} ps, 8 sqrt(LC) = {hand:.4f} ps")
    assert figures["step_ps"][0] == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("variant, where", [("bit_11_loss_past.sp", "delay"), ("bit_22_loss_past.sp", "through")])
def test_loss_change_of_a_series_resistor(variant, where, base):
    _, figures = bench_run(variant, VARIANTS[variant][0], base)
    hand = hand_bit(variant)
    low, high = (abs(hand.s_parameters(state)[AT_10_GHZ, 1]) for state in ("low", "high"))
    ratio = 20 * math.log10(max(low, high) / min(low, high))

    # Take the resistor alone in a matched line of the arm's impedance Z, which passes 2Z / (2Z + R)
    resistance = hand.values[f"{where}_loss_ohm"]
    alone = -20 * math.log10(series_transmission(resistance, hand.values[f"{where}_ohm"]))
    report(f"{variant}: {resistance} ohm in the {where} arm, loss_change_db = {figures['loss_change_db'][0]:.5f}, "
           f"by hand {ratio:.5f}, {alone:.5f} for the resistor alone")
    assert figures["loss_change_db"][0] == pytest.approx(ratio, abs=AGREEMENT["loss_change_db"])
    assert figures["loss_change_db"][0] == pytest.approx(alone, rel=0.03)


@pytest.mark.parametrize("variant, state", [("bit_s11_low_past.sp", "low"), ("bit_s11_high_past.sp", "high")])
def test_shunt_capacitance_reflection(variant, state, base):
    folder, figures = bench_run(variant, VARIANTS[variant][0], base)
    hand = hand_bit(variant)
    measured = read_bit_states(folder)[state].s[:, 0, 0]
    wanted = hand.s_parameters(state)[:, 0]
    worst = int(np.argmax(np.abs(wanted[BAND]))) + BAND.start
    report(f"{variant}: {hand.values[f'in_{state}_ff']} fF more at IN with B {state}, |S11| {abs(measured[worst]):.5f} "
           f"at {FREQUENCIES[worst] / 1e9:.2f} GHz, by hand {abs(wanted[worst]):.5f}")
    assert np.abs(measured - wanted).max() < 1e-4
    assert figures["s11_db"][0] == pytest.approx(20 * math.log10(abs(wanted[worst])), abs=AGREEMENT["s11_db"])


# The decks

def test_decks_differ_only_in_the_cell():
    eleven = (BENCHES / "bit_11.sp").read_text()
    twenty_two = (BENCHES / "bit_22.sp").read_text()
    assert eleven.count("trombone_bit_11") == 2 and "trombone_bit_22" not in eleven
    assert twenty_two.replace("trombone_bit_22", "trombone_bit_11") == eleven


def test_fixture_is_the_lead_half_section():
    chosen = tomllib.loads((ROOT / "study" / "line.toml").read_text())["chosen"]["spiral"]
    lead = [role["section_6ghz_ph"] for role in chosen if role["role"] == "lead_half"]
    assert len(lead) == 1, "study/line.toml should hold one lead_half spiral"
    for deck in ("bit_11.sp", "bit_22.sp"):
        inductors = re.findall(r"(?m)^l\w+ (\w+) (\w+) (\S+)p$", (BENCHES / deck).read_text())
        report(f"{deck}: fixture {inductors}, lead half section {lead[0]} pH")
        assert sorted(inductors) == [("in", "bit_in", str(lead[0])), ("out", "bit_out", str(lead[0]))]
        assert LEAD_HALF == pytest.approx(lead[0] * 1e-12)


# Broken data files, each refused with an error and no figure
BREAKS = SPARAM_BREAKS


@pytest.mark.parametrize("state", BIT_STATES)
@pytest.mark.parametrize("case", BREAKS)
def test_broken_data(case, state, base, tmp_path):
    source, _ = bench_run("bit_11_nominal.sp", "bit_11", base)
    folder = tmp_path / "run"
    shutil.copytree(source, folder)
    breaker, message = BREAKS[case]
    breaker(folder / data_name(state))
    done = run_post("bit_post.py", [], folder, by_environment=True)
    report(f"{data_name(state)} {case}: exit code {done.returncode}, {done.stderr.strip().splitlines()[-1]}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr
    assert data_name(state) in done.stderr


def test_both_states_missing(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    done = run_post("bit_post.py", [], folder)
    assert done.returncode != 0 and done.stdout == "" and "bit_0.data: no such file" in done.stderr


def test_folder_as_argument(base):
    folder, figures = bench_run("bit_11_nominal.sp", "bit_11", base)
    assert printed_figures(run_post("bit_post.py", [], folder)) == figures


def test_post_script_needs_a_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([tool("python3"), "benches/bit_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "SIGNOFF_DIR" in done.stderr


# Figures on hand-made states

def made_state(delay=20.0, spread=0.5, s11=-30.0, s22=-30.0, s21=-0.1):
    return {"delay_ps": delay, "spread_ps": spread, "s11_db": s11, "s22_db": s22, "s21_db": s21}


def test_figures_by_hand():
    low = made_state(delay=9.5, spread=1.25, s11=-24.0, s22=-27.5, s21=-0.75)
    high = made_state(delay=20.75, spread=0.5, s11=-26.0, s22=-22.5, s21=-0.25)
    figures = bit_figures({"low": low, "high": high})
    assert figures == pytest.approx({"step_ps": 11.25, "s11_db": -24.0, "s22_db": -22.5, "loss_db": 0.75,
                                     "loss_change_db": 0.5, "delay_spread_ps": 1.25})

    # Exchange the two states: the worsts and the loss change stay, and the step changes sign
    exchanged = bit_figures({"low": high, "high": low})
    assert exchanged == pytest.approx(dict(figures, step_ps=-11.25))


def test_states_lacking_or_not_finite():
    with pytest.raises(BenchDataError, match="lack B high"):
        bit_figures({"low": made_state()})
    with pytest.raises(BenchDataError, match="lack B low and B high"):
        bit_figures({})
    with pytest.raises(BenchDataError, match="spread_ps of B high is not finite"):
        bit_figures({"low": made_state(), "high": made_state(spread=float("nan"))})


def test_state_figures_of_a_hand_made_response():
    # A matched shunt C of 100 fF passes 1 / (1 + j w C Z0/2) and reflects -(j w C Z0/2) / (1 + j w C Z0/2)
    half = 100e-15 * 25.0
    omega = 2 * math.pi * FREQUENCIES
    s21 = 1 / (1 + 1j * omega * half)
    s11 = -1j * omega * half * s21
    figures = state_figures(two_port(FREQUENCIES, s11, s21, s21, s11))
    delay = half / (1 + (omega * half) ** 2) * 1e12
    assert figures["delay_ps"] == pytest.approx(delay[AT_6_GHZ], rel=1e-5)
    assert figures["spread_ps"] == pytest.approx(delay[grid_index(2e9)] - delay[grid_index(12e9)], rel=1e-4)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs(s11[grid_index(12e9)])), abs=1e-9)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(abs(s21[AT_10_GHZ])), abs=1e-9)
