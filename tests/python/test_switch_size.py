"""Switch size bench tests"""

import functools
import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(BENCHES))

from suwline.admittance import BenchDataError  # noqa: E402

import bench_runs  # noqa: E402
import switch_size  # noqa: E402
from bench_runs import printed_figures  # noqa: E402

SIZES = ("switch_w100", "switch_w25")
FIGURES = ("ron_ohm", "ca_ff", "cb_ff", "cab_ff", "gate_kohm")

# The ideal stand-in's values, each with the text that sets it in tests/cases/switch_ideal.sp
STAND_IN = {
    "ron_ohm": (4.4, "v(a, b) / 4.4", "v(a, b) / {}"),
    "ca_ff": (40, "ca a_cap vss 40f", "ca a_cap vss {}f"),
    "cb_ff": (25, "cb b_cap vss 25f", "cb b_cap vss {}f"),
    "cab_ff": (28, "cab ab_cap b 28f", "cab ab_cap b {}f"),
    "gate_kohm": (12, "rgate ctrl gate 12k", "rgate ctrl gate {}k"),
}


def report(message):
    print(f"switch size bench: {message}", flush=True)


def stand_in(cell, values=None):
    """tests/cases/switch_ideal.sp as the cell, with the figures that values gives in place of its own."""
    text = (CASES / "switch_ideal.sp").read_text()
    for name, number in (values or {}).items():
        _, old, new = STAND_IN[name]
        assert text.count(old) == 1, f"tests/cases/switch_ideal.sp no longer holds {old!r} once"
        text = text.replace(old, new.format(f"{number:.6g}"))
    assert text.count(".subckt switch a b ctrl vss") == 1
    return text.replace(".subckt switch a b ctrl vss", f".subckt {cell} a b ctrl vss")


def run_command(folder, cell, netlist_text, header_text=".param vdd=1.2\n", settings=None):
    """Run benches/switch_size.py as signoff runs a command bench, with the header and netlist in folder."""
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text)
    netlist.write_text(netlist_text)
    given = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)} | (settings or {})
    return bench_runs.run_post("switch_size.py", ["--cell", cell], folder, by_environment=True, settings=given)


# The deck with the sized cell in place of the switch

def test_deck_puts_the_cell_in_every_instance():
    text = switch_size.deck_text("switch_w100", "/run/header.spice", "/run/cells.spice")
    deck = (BENCHES / "switch.sp").read_text()
    instances = [line for line in text.splitlines() if line.startswith("x")]
    report(f"{len(instances)} instances: {instances}")
    assert len(instances) == switch_size.INSTANCES
    assert all(line.endswith(" switch_w100") for line in instances)
    assert text.splitlines()[:3] == [f"{deck.splitlines()[0]} (switch_w100)", ".include /run/header.spice",
                                     ".include /run/cells.spice"]
    assert text.split("\n", 3)[3] == re.sub(r"(?m)^(x.*) switch$", r"\1 switch_w100", deck.split("\n", 1)[1])


@pytest.mark.parametrize("change, found", [(lambda text: text.replace("xgate a_gate b_gate ctrl_gate 0 switch\n", ""), 3),
                                           (lambda text: text + "xmore a b c 0 switch\n", 5)])
def test_deck_with_other_instances_is_refused(change, found, tmp_path, monkeypatch):
    deck = tmp_path / "switch.sp"
    deck.write_text(change((BENCHES / "switch.sp").read_text()))
    monkeypatch.setattr(switch_size, "DECK", deck)
    report(f"case {found} instances: the deck is refused")
    with pytest.raises(BenchDataError, match=f"{found} instances of the switch where the deck holds 4"):
        switch_size.deck_text("switch_w100", "header.spice", "cells.spice")


# The command on the ideal stand-in, whose figures are its element values

@pytest.mark.parametrize("cell", SIZES)
def test_command_reads_the_stand_in(cell, tmp_path):
    report(f"case {cell}: the command on tests/cases/switch_ideal.sp named {cell}")
    figures = printed_figures(run_command(tmp_path, cell, stand_in(cell)))
    report(f"{cell}: " + ", ".join(f"{name} {values}" for name, values in figures.items()))
    assert sorted(figures) == sorted(FIGURES)
    for name, (value, _, _) in STAND_IN.items():
        assert figures[name] == [pytest.approx(value, rel=0.01)], name
    assert "switch_w" in (tmp_path / "switch_size.sp").read_text().splitlines()[0]


@pytest.mark.parametrize("cell", ["switch", "switch_pair", "spiral_junction", "switch_w0", "switch_w100x"])
def test_command_refuses_other_cells(cell, tmp_path):
    report(f"case {cell}: not a sized switch")
    done = run_command(tmp_path, cell, stand_in("switch_w100"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "is not a sized switch's name" in done.stderr


def test_command_fails_on_a_netlist_without_the_cell(tmp_path):
    report("case wrong_netlist: the netlist holds switch_w25 where the bench runs switch_w100")
    done = run_command(tmp_path, "switch_w100", stand_in("switch_w25"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "ngspice failed on switch_w100" in done.stderr


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_command_needs_signoff_files(variable, tmp_path):
    report(f"case no_{variable.lower()}: the command without {variable}")
    done = run_command(tmp_path, "switch_w100", stand_in("switch_w100"), settings={variable: None})
    assert done.returncode != 0
    assert f"{variable} names no file" in done.stderr


def test_command_fails_on_a_garbled_netlist(tmp_path):
    report("case garbled: a netlist with a line that ngspice cannot read")
    done = run_command(tmp_path, "switch_w100", stand_in("switch_w100").replace(".ends", "rgarbled a\n.ends"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "ngspice failed on switch_w100" in done.stderr


# Rows of the sizes, read from the signoff file when the tests run

@functools.cache
def signoff_file():
    return tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())


def rows_of(cell):
    rows = {row["figure"].split(".", 1)[1]: row for row in signoff_file().get("spec", []) if row.get("cell") == cell}
    if sorted(rows) != sorted(FIGURES):
        pytest.fail(f"signoff/primitives.toml holds rows of {cell} on {sorted(rows)}, where one on each of {FIGURES} "
                    "was expected")
    return rows


@pytest.mark.parametrize("cell", SIZES)
def test_rows_name_the_bench(cell):
    rows = rows_of(cell)
    benches = {bench.get("name"): bench for bench in signoff_file().get("bench", [])}
    report(f"{cell}: rows {sorted(row['name'] for row in rows.values())}, command {benches[cell].get('command')}")
    assert benches[cell].get("cell") == cell
    assert benches[cell].get("command") == f"python3 benches/switch_size.py --cell {cell}"
    assert all(row["figure"].startswith(f"{cell}.") for row in rows.values())
    assert rows["gate_kohm"].get("min") == 10 and "max" not in rows["gate_kohm"]
    for name in ("ron_ohm", "ca_ff", "cb_ff", "cab_ff"):
        assert "max" in rows[name] and "min" not in rows[name], rows[name]["name"]


def edge_values(cell, share):
    """A figure set that lies share beyond every row of the cell, on its failing side; a negative share lies inside."""
    values = {}
    for name, row in rows_of(cell).items():
        values[name] = row["max"] * (1 + share) if "max" in row else row["min"] * (1 - share)
    return values


# Stand-ins 2 % past every row of a size and 2 % inside it
@pytest.mark.parametrize("cell", SIZES)
@pytest.mark.parametrize("share", [0.02, -0.02])
def test_datasheet_edges(cell, share, tmp_path):
    values = edge_values(cell, share)
    figures = printed_figures(run_command(tmp_path, cell, stand_in(cell, values)))
    for name, row in rows_of(cell).items():
        value = figures[name][0]
        bound = row.get("max", row.get("min"))
        past = value > row["max"] if "max" in row else value < row["min"]
        report(f"{cell} {'past' if share > 0 else 'inside'}: {row['figure']} = {value:.4f} against {bound}")
        assert value == pytest.approx(values[name], rel=0.002), name
        assert past == (share > 0), row["name"]
