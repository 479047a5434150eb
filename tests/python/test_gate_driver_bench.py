"""Gate driver bench tests"""

import functools
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import BenchDataError  # noqa: E402
from suwline.gate_driver import BENCHES as DECKS, SETTLE_BAND_V, bench_figures, half  # noqa: E402

import bench_runs  # noqa: E402
from bench_runs import NGSPICE_ERROR, printed_figures, tool  # noqa: E402

sys.path.insert(0, str(BENCHES))
import gate_driver as command  # noqa: E402

VDD = 1.2
SETTLES = ("settle_y_rise_ns", "settle_y_fall_ns", "settle_yb_rise_ns", "settle_yb_fall_ns")
FIGURES = ("high_drop_mv", "low_rise_mv", "settle_ns", *SETTLES)


def report(message):
    print(f"gate driver bench: {message}", flush=True)


# Cases: the .param values of tests/cases/gate_driver_stand_in.sp, nominal unless a case changes them
NOMINAL = {
    "y_up": 1e3, "y_down": 1e3, "y_drop": 0.0, "y_rise": 0.0,
    "yb_up": 1e3, "yb_down": 1e3, "yb_drop": 0.0, "yb_rise": 0.0,
    "gate_ohm": 12e3, "gate_100_ff": 150.0, "gate_25_ff": 40.0, "leak_ohm": 1e12,
}
NOMINAL |= {f"h2_{name}": value for name, value in NOMINAL.items() if name.startswith("y")}

CASES_BY_NAME = {
    "nominal": {},
    "y_rise_slow": {"y_up": 2e3},
    "yb_fall_slow": {"yb_down": 2e3},
    "settle_past": {"y_up": 3.45e3},
    "settle_inside": {"y_up": 3.2e3},
    "high_past": {"y_drop": 5.1e-3, "yb_drop": 1e-3},
    "high_inside": {"y_drop": 1e-3, "yb_drop": 4.9e-3},
    "low_past": {"y_rise": 1e-3, "yb_rise": 5.1e-3},
    "low_inside": {"y_rise": 4.9e-3, "yb_rise": 1e-3},
    "leaky": {"leak_ohm": 12e6},
    "slow": {"y_up": 20e3},
    "pair_unequal": {"h2_y_up": 1.5e3, "h2_yb_down": 2.5e3, "h2_y_drop": 2e-3, "h2_yb_rise": 3e-3},
    "pair_exchanged": {"y_up": 1.5e3, "yb_down": 2.5e3, "y_drop": 2e-3, "yb_rise": 3e-3, "h2_y_up": 1e3,
                       "h2_yb_down": 1e3, "h2_y_drop": 0.0, "h2_yb_rise": 0.0},
}


def values(case):
    return NOMINAL | CASES_BY_NAME[case]


def parameters(case):
    return "\n".join(f".param {name}={value:.12g}" for name, value in values(case).items())


def run_deck(cell, case, folder):
    """Run the cell's deck in folder on the stand-in with the case's values, as signoff puts its header in front."""
    title, *body = (BENCHES / f"{cell}.sp").read_text().splitlines()
    stand_in = (CASES / "gate_driver_stand_in.sp").read_text()
    deck = folder / f"{cell}.sp"
    deck.write_text("\n".join([title, f".param vdd={VDD}", stand_in, parameters(case), *body]) + "\n")
    done = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or NGSPICE_ERROR.search(log):
        pytest.fail(f"ngspice failed on {cell} with the case {case} (exit code {done.returncode}):\n{log}")


def run_post(folder, cell="gate_driver", by_environment=False):
    return bench_runs.run_post("gate_driver_post.py", ["--cell", cell], folder, by_environment)


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return tmp_path_factory.mktemp("gate_driver")


@functools.cache
def bench_run(cell, case, base):
    """The run folder of one deck on one case, run once for the whole module."""
    folder = base / f"{cell}_{case}"
    folder.mkdir()
    report(f"running benches/{cell}.sp on the case {case}")
    run_deck(cell, case, folder)
    return folder


def figures_of(cell, case, base):
    figures = printed_figures(run_post(bench_run(cell, case, base), cell))
    report(f"{cell} {case}: " + ", ".join(f"{name} {values}" for name, values in figures.items()))
    assert sorted(figures) == sorted(FIGURES)
    return figures


# Hand calculation
#
# After an edge, an output's source jumps to its other rail behind its resistance R, which feeds four
# 100 um gates and four 25 um gates, each a resistor R_g into its capacitance C. With e the deviation of
# each gate from its final level and u that of the output node,
#   u = (4 e_100 / R_g + 4 e_25 / R_g) / (1 / R + 8 / R_g),   C de/dt = (u - e) / R_g,
# a linear system whose two modes numpy gives exactly. Both gates start a full swing away, and the
# settling time is the last moment that either lies more than 10 mV from its final level. A's 100 ps
# ramp moves this by well under 1 ps, because the bench measures from the ramp's middle.

def hand_settle_ns(drive_ohm, given, swing=VDD):
    gates = [(4, given["gate_ohm"], given["gate_100_ff"] * 1e-15), (4, given["gate_ohm"], given["gate_25_ff"] * 1e-15)]
    total = 1 / drive_ohm + sum(count / ohm for count, ohm, _ in gates)
    matrix = np.array([[count / ohm / (total * own_ohm * farad) - (row == column) / (own_ohm * farad)
                        for column, (count, ohm, _) in enumerate(gates)]
                       for row, (_, own_ohm, farad) in enumerate(gates)])
    rates, modes = np.linalg.eig(matrix)
    weights = np.linalg.solve(modes, -swing * np.ones(len(gates)))

    def worst(time):
        return np.max(np.abs((modes @ (weights * np.exp(rates * time))).real))

    times = np.linspace(0, 200e-9, 20001)
    outside = [time for time in times if worst(time) > SETTLE_BAND_V]
    low, high = outside[-1], outside[-1] + times[1]
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if worst(middle) > SETTLE_BAND_V else (low, middle)
    return low * 1e9


def test_hand_calculation_of_one_gate():
    # A stiff source and 25 um gates of no capacitance leave each 100 um gate alone behind R_g, which
    # settles after R_g C ln(swing / band)
    given = NOMINAL | {"gate_25_ff": 1e-9}
    time = hand_settle_ns(1e-3, given)
    expected = given["gate_ohm"] * given["gate_100_ff"] * 1e-15 * np.log(VDD / SETTLE_BAND_V) * 1e9
    report(f"one gate: {time:.4f} ns against R_g C ln(V / 10 mV) = {expected:.4f} ns")
    assert time == pytest.approx(expected, rel=1e-3)


# The settling figures against the hand calculation, each output and edge with its own resistance
SETTLE_CASES = ["nominal", "y_rise_slow", "yb_fall_slow", "settle_past", "settle_inside"]


def by_hand(case, prefix=""):
    given = values(case)
    return {"settle_y_rise_ns": hand_settle_ns(given[f"{prefix}y_up"], given),
            "settle_y_fall_ns": hand_settle_ns(given[f"{prefix}y_down"], given),
            "settle_yb_rise_ns": hand_settle_ns(given[f"{prefix}yb_up"], given),
            "settle_yb_fall_ns": hand_settle_ns(given[f"{prefix}yb_down"], given)}


@pytest.mark.parametrize("case", SETTLE_CASES)
def test_settling_against_the_hand_calculation(case, base):
    figures = figures_of("gate_driver", case, base)
    expected = by_hand(case)
    for name, time in expected.items():
        report(f"{case}: {name} {figures[name][0]:.4f} ns, by hand {time:.4f} ns")
        assert figures[name][0] == pytest.approx(time, rel=0.01), name
    assert figures["settle_ns"][0] == pytest.approx(max(expected.values()), rel=0.01)


def test_the_worst_is_taken_in_both_orders(base):
    # Y's rise is the slowest in one case and YB's fall in the other
    slow_y = figures_of("gate_driver", "y_rise_slow", base)
    slow_yb = figures_of("gate_driver", "yb_fall_slow", base)
    assert slow_y["settle_ns"] == slow_y["settle_y_rise_ns"]
    assert slow_y["settle_y_rise_ns"][0] > 1.2 * max(slow_y[name][0] for name in SETTLES if name != "settle_y_rise_ns")
    assert slow_yb["settle_ns"] == slow_yb["settle_yb_fall_ns"]
    assert slow_yb["settle_yb_fall_ns"][0] > 1.2 * max(slow_yb[name][0] for name in SETTLES if name != "settle_yb_fall_ns")


def test_a_gate_that_does_not_settle_reads_the_window(base):
    figures = figures_of("gate_driver", "slow", base)
    hand = hand_settle_ns(20e3, values("slow"))
    report(f"slow: settle_ns {figures['settle_ns'][0]:.3f} ns, by hand {hand:.3f} ns, past the 60 ns window")
    assert hand > 60
    assert figures["settle_ns"][0] == pytest.approx(60, abs=0.1)


# The worst high drop and low rise, set by hand in the stand-in with the other output 1 mV off its rail, Y
# worse in one case and YB in the next; the switches' 1 Tohm open adds about 1e-9 V
LEVEL_CASES = {
    "nominal": (0.0, 0.0),
    "high_past": (5.1, 0.0),
    "high_inside": (4.9, 0.0),
    "low_past": (0.0, 5.1),
    "low_inside": (0.0, 4.9),
}


@pytest.mark.parametrize("case", LEVEL_CASES)
def test_levels(case, base):
    figures = figures_of("gate_driver", case, base)
    drop, rise = LEVEL_CASES[case]
    assert figures["high_drop_mv"][0] == pytest.approx(drop, abs=1e-4)
    assert figures["low_rise_mv"][0] == pytest.approx(rise, abs=1e-4)


def test_levels_are_read_at_the_gates(base):
    # 12 Mohm from each 100 um gate to VSS: four such branches of 12.012 Mohm behind Y's 1 kohm, and each
    # gate 12 Mohm / 12.012 Mohm of Y, so Y drops 0.400 mV and the gates 1.598 mV below 1.2 V
    figures = figures_of("gate_driver", "leaky", base)
    branch = 12e6 + 12e3
    output = VDD * (branch / 4) / (1e3 + branch / 4)
    gate = output * 12e6 / branch
    report(f"leaky: high_drop_mv {figures['high_drop_mv'][0]:.4f}, Y {(VDD - output) * 1e3:.4f} mV and the gates "
           f"{(VDD - gate) * 1e3:.4f} mV by hand")
    assert figures["high_drop_mv"][0] == pytest.approx((VDD - gate) * 1e3, rel=1e-3)


# The pair: each half's figures, in order, with unequal halves in both orders
@pytest.mark.parametrize("case, first, second", [("pair_unequal", "", "h2_"), ("pair_exchanged", "", "h2_")])
def test_pair_halves(case, first, second, base):
    figures = figures_of("gate_driver_pair", case, base)
    for number, prefix in enumerate((first, second)):
        given = values(case)
        for name, time in by_hand(case, prefix).items():
            assert figures[name][number] == pytest.approx(time, rel=0.01), f"{name} of half {number + 1}"
        assert figures["high_drop_mv"][number] == pytest.approx(max(given[f"{prefix}y_drop"], given[f"{prefix}yb_drop"]) * 1e3,
                                                                abs=1e-4)
        assert figures["low_rise_mv"][number] == pytest.approx(max(given[f"{prefix}y_rise"], given[f"{prefix}yb_rise"]) * 1e3,
                                                               abs=1e-4)


def test_signoff_dir(base):
    report("case signoff_dir: the folder given in SIGNOFF_DIR")
    figures = printed_figures(run_post(bench_run("gate_driver", "nominal", base), by_environment=True))
    assert figures["settle_ns"] == [pytest.approx(hand_settle_ns(1e3, NOMINAL), rel=0.01)]


# Datasheet rows, read from the signoff file when the tests run

@functools.cache
def signoff_file():
    return tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())


def row_of(name):
    rows = [row for row in signoff_file().get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        pytest.fail(f"signoff/primitives.toml has {len(rows)} [[spec]] rows {name} where one was expected")
    row = rows[0]
    if "max" not in row or "min" in row:
        pytest.fail(f"the [[spec]] row {name} should hold a max alone")
    if row.get("figure", "").split(".")[-1] not in FIGURES:
        pytest.fail(f"the [[spec]] row {name} holds the figure {row.get('figure')!r}, which the post-script does not print")
    return row


# Stand-ins just past each row and just inside it
EDGES = [
    ("gate_driver_high_drop", "high_past", True),
    ("gate_driver_high_drop", "high_inside", False),
    ("gate_driver_low_rise", "low_past", True),
    ("gate_driver_low_rise", "low_inside", False),
    ("gate_driver_settle", "settle_past", True),
    ("gate_driver_settle", "settle_inside", False),
]


@pytest.mark.parametrize("name, case, past", EDGES)
def test_datasheet_edges(name, case, past, base):
    row = row_of(name)
    value = figures_of("gate_driver", case, base)[row["figure"].split(".")[-1]][0]
    report(f"{case}: {row['figure']} = {value:.4f} against max {row['max']}")
    assert (value > row["max"]) == past
    assert abs(value - row["max"]) < 0.03 * row["max"], "the case should lie just beside the row"


@pytest.mark.parametrize("cell", DECKS)
def test_rows_name_the_bench(cell):
    rows = [row for row in signoff_file().get("spec", []) if row.get("cell") == cell]
    report(f"{cell}: rows {[row['name'] for row in rows]}")
    assert sorted(row["figure"] for row in rows) == sorted(f"{cell}.{figure}" for figure in ("high_drop_mv", "low_rise_mv", "settle_ns"))
    benches = {bench.get("name"): bench for bench in signoff_file().get("bench", [])}
    words = shlex.split(benches[cell].get("command", ""))
    assert words[:2] == ["python3", "benches/gate_driver.py"]
    assert words[words.index("--cell") + 1] == cell


# Broken data files, each a copy of the nominal run broken one way

def copy_run(base, folder, cell="gate_driver"):
    source = bench_run(cell, "nominal", base)
    for name in DECKS[cell][:2]:
        shutil.copy(source / name, folder / name)
    return [folder / name for name in DECKS[cell][:2]]


def lines_of(path):
    return path.read_text().splitlines()


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")


def put_word(path, row, column, word):
    lines = lines_of(path)
    words = lines[row].split()
    words[column] = word
    lines[row] = " ".join(words)
    write_lines(path, lines)


def set_column(path, name, value):
    lines = lines_of(path)
    column = lines[0].split().index(name)
    for row in range(1, len(lines)):
        words = lines[row].split()
        words[column] = value(words[column], row) if callable(value) else value
        lines[row] = " ".join(words)
    write_lines(path, lines)


def swap_rows(path):
    lines = lines_of(path)
    lines[100], lines[101] = lines[101], lines[100]
    write_lines(path, lines)


BAD_CASES = {
    "levels_missing": (0, lambda path: path.unlink(), "gate_driver_levels.data: no such file"),
    "settle_missing": (1, lambda path: path.unlink(), "gate_driver_settle.data: no such file"),
    "levels_empty": (0, lambda path: path.write_text(""), "gate_driver_levels.data: the file is empty"),
    "settle_empty": (1, lambda path: path.write_text(""), "gate_driver_settle.data: the file is empty"),
    "settle_truncated": (1, lambda path: write_lines(path, lines_of(path)[:-1] + [" ".join(lines_of(path)[-1].split()[:5])]),
                         "the data row has 5 columns where 21 were expected"),
    "levels_garbled": (0, lambda path: put_word(path, 1, 4, "1.19.9e0"), "'1.19.9e0' is not a number"),
    "settle_nan": (1, lambda path: put_word(path, 40, 7, "nan"), "nan is not a finite number"),
    "levels_header": (0, lambda path: put_word(path, 0, 3, "v(yy)"), "the header names v(yy) where v(y) was expected"),
    "settle_scale": (1, lambda path: put_word(path, 0, 0, "frequency"), "the header names frequency where time was expected"),
    "levels_one_row": (0, lambda path: write_lines(path, lines_of(path)[:2]), "no data row holds a at VDD"),
    "levels_mid_input": (0, lambda path: put_word(path, 2, 2, "6.0e-01"), "the input is at 0.6 V, at neither 0 V nor VDD"),
    "settle_no_edge": (1, lambda path: set_column(path, "v(a)", "0.0"), "a crosses VDD/2 0 times"),
    "settle_stuck_gate": (1, lambda path: set_column(path, "v(xly1.gate)", "0.0"),
                          "xly1.gate after a fell: the gate went from 0 V to"),
    "settle_time_order": (1, swap_rows, "the time does not rise from row to row"),
}


@pytest.mark.parametrize("case", BAD_CASES)
def test_post_rejects(case, base, tmp_path):
    which, damage, message = BAD_CASES[case]
    report(f"case {case}: the post-script refuses the damaged {DECKS['gate_driver'][which]}")
    paths = copy_run(base, tmp_path)
    damage(paths[which])
    with pytest.raises(BenchDataError, match=re.escape(message)):
        bench_figures(*paths, [half()])
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_post_rejects_other_bench(base, tmp_path):
    report("case other_bench: gate_driver data read as gate_driver_pair data")
    for name, source in zip(DECKS["gate_driver_pair"][:2], copy_run(base, tmp_path)):
        source.rename(tmp_path / name)
    done = run_post(tmp_path, "gate_driver_pair")
    assert done.returncode != 0
    assert "gate_driver_pair_levels.data, line 1: the header has 21 columns where 40 were expected" in done.stderr


def test_post_needs_folder():
    report("case no_folder: neither an argument nor SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([tool("python3"), "benches/gate_driver_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "set SIGNOFF_DIR" in done.stderr


def test_command_needs_signoff_files(tmp_path):
    report("case no_header: the command outside signoff")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([tool("python3"), "benches/gate_driver.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER names no file" in done.stderr


# The command on the stand-in, with the load's switch cells each in its own netlist, as make extracts them

LOAD_CELLS = ("switch_w100", "switch_w25")


def split_stand_in():
    """The stand-in without its switch cells, and {cell: its subcircuit alone} of each switch cell."""
    text = (CASES / "gate_driver_stand_in.sp").read_text()
    switches = {}
    for cell in LOAD_CELLS:
        match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends\n", text)
        if not match:
            pytest.fail(f"tests/cases/gate_driver_stand_in.sp holds no subcircuit {cell}")
        switches[cell] = match[0]
        text = text.replace(match[0], "")
    return text, switches


def run_command(folder, case, load=None, cells=LOAD_CELLS):
    """Run benches/gate_driver.py as signoff runs the command, with the load in folder/load.

    cells names the load netlists that are written, and load gives another text for some of them.
    """
    driver, switches = split_stand_in()
    header = folder / "header.spice"
    header.write_text(f".param vdd={VDD}\n{parameters(case)}\n")
    netlist = folder / "cells.spice"
    netlist.write_text(driver)
    (folder / "load").mkdir()
    for cell in cells:
        (folder / "load" / f"{cell}.spice").write_text((load or {}).get(cell, switches[cell]))
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    return bench_runs.run_post("gate_driver.py", ["--cell", "gate_driver", "--load", str(folder / "load")], folder,
                               by_environment=True, settings=settings)


def test_command_takes_the_load_from_its_folder(base, tmp_path):
    report("case command: the command on the stand-in, with switch_w100 and switch_w25 from the load folder")
    figures = printed_figures(run_command(tmp_path, "settle_inside"))
    deck = (tmp_path / "gate_driver.sp").read_text()
    for cell in LOAD_CELLS:
        assert f".include {tmp_path / 'load' / cell}.spice" in deck
    by_deck = figures_of("gate_driver", "settle_inside", base)
    hand = hand_settle_ns(values("settle_inside")["y_up"], values("settle_inside"))
    report(f"command: settle_ns {figures['settle_ns'][0]:.4f} ns, the deck alone {by_deck['settle_ns'][0]:.4f} ns, "
           f"by hand {hand:.4f} ns")
    assert sorted(figures) == sorted(FIGURES)
    assert figures["settle_ns"][0] == pytest.approx(hand, rel=0.01)
    for name in FIGURES:
        assert figures[name][0] == pytest.approx(by_deck[name][0], rel=1e-6, abs=1e-9), name


@pytest.mark.parametrize("missing", LOAD_CELLS)
def test_command_fails_without_a_load_netlist(missing, tmp_path):
    report(f"case no_{missing}: the load folder holds no {missing}.spice")
    done = run_command(tmp_path, "nominal", cells=[cell for cell in LOAD_CELLS if cell != missing])
    assert done.returncode != 0
    assert done.stdout == ""
    assert f"{tmp_path / 'load' / missing}.spice: no such file" in done.stderr
    assert not (tmp_path / "gate_driver.sp").exists()


def test_command_refuses_a_netlist_of_another_cell(tmp_path):
    report("case other_cell: switch_w25.spice holds switch_w100")
    _, switches = split_stand_in()
    done = run_command(tmp_path, "nominal", load={"switch_w25": switches["switch_w100"]})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "switch_w25.spice: the file holds no subcircuit switch_w25" in done.stderr


def test_command_fails_on_a_garbled_load_netlist(tmp_path):
    report("case garbled_load: switch_w100.spice holds a line that ngspice cannot read")
    _, switches = split_stand_in()
    done = run_command(tmp_path, "nominal", load={"switch_w100": switches["switch_w100"].replace(".ends", "rgarbled gate\n.ends")})
    assert done.returncode != 0
    assert done.stdout == ""
    assert "ngspice failed on gate_driver" in done.stderr


def test_signoff_takes_the_made_load():
    # signoff runs the command without --load, so the bench reads the single extraction that make writes
    report(f"case made_load: the default load folder is {command.LOAD_FOLDER}")
    assert command.LOAD_FOLDER == ROOT / "build" / "extracted"
    assert command.LOAD_CELLS == LOAD_CELLS
    for bench in signoff_file().get("bench", []):
        if bench.get("name") in DECKS:
            assert "--load" not in shlex.split(bench.get("command", "")), bench["name"]
