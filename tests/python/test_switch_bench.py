"""Switch bench tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline.admittance import (FREQUENCY_HZ, GATE_FREQUENCY_HZ, BenchDataError, Half, bench_figures, read_currents,  # noqa: E402
                                switch_figures, y_parameters)

import bench_runs  # noqa: E402
from bench_runs import check_halves, printed_figures, run_deck, tool  # noqa: E402

FIGURES = ("ron_ohm", "ca_ff", "cb_ff", "cab_ff", "gate_kohm")
SWITCH_HALF = Half(("va_on", "vb_on"), ("va_offa", "vb_offa"), ("va_offb", "vb_offb"), "vctrl_gate")


def report(message):
    print(f"switch bench: {message}", flush=True)








def run_post(folder, cell="switch", by_environment=False):
    return bench_runs.run_post("switch_post.py", ["--cell", cell], folder, by_environment)





# Decks on ideal stand-ins
DECK_CASES = {
    "resistor": ("switch", "switch_resistor.sp", {"ron_ohm": [4.4], "ca_ff": [0], "cb_ff": [0], "cab_ff": [0], "gate_kohm": [12]}),
    "pi": ("switch", "switch_pi.sp", {"ron_ohm": [0], "ca_ff": [40], "cb_ff": [25], "cab_ff": [28], "gate_kohm": [12]}),
    "pi_mirrored": ("switch", "switch_pi_mirrored.sp",
                    {"ron_ohm": [0], "ca_ff": [25], "cb_ff": [40], "cab_ff": [28], "gate_kohm": [12]}),
    "ideal": ("switch", "switch_ideal.sp", {"ron_ohm": [4.4], "ca_ff": [40], "cb_ff": [25], "cab_ff": [28], "gate_kohm": [12]}),
    "pair_ideal": ("switch_pair", "switch_pair_ideal.sp",
                   {"ron_ohm": [4.4, 6.2], "ca_ff": [40, 33], "cb_ff": [25, 47], "cab_ff": [28, 19], "gate_kohm": [12, 15]}),

    # A gate of 5 kohm must read 5, not 10 or -5; its capacitances to A and B load the off figures, which go unchecked.
    "gate": ("switch", "switch_gate.sp", {"ron_ohm": [4.4], "gate_kohm": [5]}),

    # 2 fF across a gate of 12 kohm must read 12 at 100 MHz; at 6 GHz it would read 6.6.
    "gate_shunt": ("switch", "switch_gate_shunt.sp",
                   {"ron_ohm": [4.4], "ca_ff": [0], "cb_ff": [0], "cab_ff": [0], "gate_kohm": [12]}),
}


@pytest.mark.parametrize("case", DECK_CASES)
def test_deck(case, tmp_path):
    cell, stand_in, expected = DECK_CASES[case]
    report(f"case {case}: benches/{cell}.sp on tests/cases/{stand_in}")
    run_deck(f"{cell}.sp", stand_in, tmp_path)
    figures = printed_figures(run_post(tmp_path, cell))
    report(f"case {case}: " + ", ".join(f"{name} {values}" for name, values in figures.items()))

    # Check every figure, half by half
    assert sorted(figures) == sorted(FIGURES)
    check_halves(figures, expected, 0.01, 1e-6)


def place(folder, source, gate_source, cell="switch"):
    """Copy the data files of a case into a run folder under the names that the deck writes; None leaves one out."""
    bench_runs.place(folder, ((f"{cell}.data", source), (f"{cell}_gate.data", gate_source)))


def test_signoff_dir(tmp_path):
    report("case signoff_dir: the folder given in SIGNOFF_DIR")
    place(tmp_path, "switch_good.data", "switch_gate_good.data")
    figures = printed_figures(run_post(tmp_path, by_environment=True))
    assert figures["ron_ohm"] == [pytest.approx(4.4, rel=0.01)]
    assert figures["ca_ff"] == [pytest.approx(40, rel=0.01)]
    assert figures["gate_kohm"] == [pytest.approx(12, rel=0.01)]


def test_port_current_sign():
    report("case port_current_sign: ngspice counts a source's current out of the port")
    currents = read_currents(CASES / "switch_good.data", SWITCH_HALF.sources, FREQUENCY_HZ)
    gate_currents = read_currents(CASES / "switch_gate_good.data", [SWITCH_HALF.gate], GATE_FREQUENCY_HZ)
    on, off, gate = y_parameters(currents, gate_currents, SWITCH_HALF)

    # Check each sign
    assert currents["va_on"].real < 0
    assert gate_currents["vctrl_gate"].real < 0
    assert on[0].real == pytest.approx(1 / 4.4, rel=0.01)
    assert off[0, 0].imag > 0
    assert gate.real > 0
    figures = switch_figures(on, off, gate)
    assert figures["ron_ohm"] == pytest.approx(4.4, rel=0.01)
    assert figures["gate_kohm"] == pytest.approx(12, rel=0.01)
    flipped = switch_figures(-on, -off, -gate)
    assert flipped["ron_ohm"] == pytest.approx(-4.4, rel=0.01)
    assert flipped["gate_kohm"] == pytest.approx(-12, rel=0.01)


# Broken data files, each case with a good file in the other place
BAD_CASES = {
    "missing": (None, "switch_gate_good.data", "switch.data: no such file"),
    "empty": ("switch_empty.data", "switch_gate_good.data", "switch.data: the file is empty"),
    "truncated": ("switch_truncated.data", "switch_gate_good.data",
                  "switch.data, line 2: the data row has 7 columns where 13 were expected"),
    "garbled": ("switch_garbled.data", "switch_gate_good.data",
                "switch.data, line 2, column 8 (i(vb_offa)): 'garbled' is not a number"),
    "nan": ("switch_nan.data", "switch_gate_good.data",
            "switch.data, line 2, column 13 (i(vb_offb)): -nan is not a finite number"),
    "columns": ("switch_columns.data", "switch_gate_good.data",
                "switch.data, line 2: the data row has 14 columns where 13 were expected"),
    "frequency": ("switch_frequency.data", "switch_gate_good.data", "switch.data: the run is at 5e+09 Hz, not 6e+09 Hz"),
    "names": ("switch_names.data", "switch_gate_good.data",
              "switch.data, line 1, column 12: the header names i(vb_offa) where i(vb_offb) was expected"),

    # The deck before the gate drive wrote no gate file; the one before this change wrote the gate at 6 GHz.
    "old_deck": ("switch_old.data", None, "switch_gate.data: no such file"),
    "previous_deck": ("switch_previous.data", "switch_gate_good.data",
                      "switch.data, line 1: the header has 15 columns where 13 were expected"),

    # gate file
    "gate_missing": ("switch_good.data", None, "switch_gate.data: no such file"),
    "gate_empty": ("switch_good.data", "switch_empty.data", "switch_gate.data: the file is empty"),
    "gate_frequency": ("switch_good.data", "switch_gate_frequency.data",
                       "switch_gate.data: the run is at 6e+09 Hz, not 1e+08 Hz"),
    "gate_nan": ("switch_good.data", "switch_gate_nan.data",
                 "switch_gate.data, line 2, column 3 (i(vctrl_gate)): -nan is not a finite number"),
    "gate_garbled": ("switch_good.data", "switch_gate_garbled.data",
                     "switch_gate.data, line 2, column 2 (i(vctrl_gate)): 'garbled' is not a number"),
    "gate_names": ("switch_good.data", "switch_gate_names.data",
                   "switch_gate.data, line 1, column 2: the header names i(vctrl_on) where i(vctrl_gate) was expected"),
    "gate_columns": ("switch_good.data", "switch_gate_columns.data",
                     "switch_gate.data, line 2: the data row has 4 columns where 3 were expected"),
    "gate_rows": ("switch_good.data", "switch_gate_rows.data",
                  "switch_gate.data: the file holds 2 data rows where one was expected"),
    "gate_swapped": ("switch_good.data", "switch_good.data",
                     "switch_gate.data, line 1: the header has 13 columns where 3 were expected"),
    "gate_open": ("switch_good.data", "switch_gate_open.data", "draws no current at CTRL"),
}


@pytest.mark.parametrize("case", BAD_CASES)
def test_reader_rejects(case, tmp_path):
    source, gate_source, message = BAD_CASES[case]
    report(f"case {case}: the reader rejects {source or 'a missing file'} with {gate_source or 'a missing gate file'}")
    place(tmp_path, source, gate_source)
    with pytest.raises(BenchDataError, match=re.escape(message)):
        bench_figures(tmp_path / "switch.data", tmp_path / "switch_gate.data", [SWITCH_HALF])


@pytest.mark.parametrize("case", BAD_CASES)
def test_post_rejects(case, tmp_path):
    source, gate_source, message = BAD_CASES[case]
    report(f"case {case}: the post-script rejects {source or 'a missing file'} with {gate_source or 'a missing gate file'}")
    place(tmp_path, source, gate_source)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert message in done.stderr


def test_post_rejects_other_bench(tmp_path):
    report("case other_bench: switch data read as switch_pair data")
    place(tmp_path, "switch_good.data", "switch_gate_good.data", "switch_pair")
    done = run_post(tmp_path, "switch_pair")
    assert done.returncode != 0
    assert "switch_pair.data, line 1: the header has 13 columns where 25 were expected" in done.stderr


def test_post_needs_folder():
    report("case no_folder: neither an argument nor SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([tool("python3"), "benches/switch_post.py"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "set SIGNOFF_DIR" in done.stderr
