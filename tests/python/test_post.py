"""Bench post-script step tests"""

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "python"))

from suwline.post import NGSPICE_ERROR, PostScript  # noqa: E402

from bench_runs import tool  # noqa: E402

POST = PostScript("test_post")

# A deck that runs clean, and one whose source names a parameter that no .param sets
GOOD_DECK = "* good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
UNDEFINED_DECK = "* undefined\nV1 a 0 {missing}\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"

# Log lines that mark a failed run, each kind of the pattern once
FAILED_LINES = [
    "Error: unknown subckt: xdut la lb 0 spiral",
    "  error on line 12",
    "Fatal error in model card",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-10",
    "simulation(s) aborted",
    "foo: no such command available in ngspice",
    "vdd is not a valid number",
    "undefined parameter [missing]",
    "unable to open the file models.lib",
    "too few parameters for subcircuit",
]

# Lines of a clean run that the pattern must leave alone
CLEAN_LINES = [
    "Note: No compatibility mode selected!",
    "Circuit: * good",
    "No. of Data Rows : 1",
    "v(a) = 1.000000e+00",
    "errors = 0 is written in a data column",
]


def report(message):
    print(f"post steps: {message}", flush=True)


@pytest.mark.parametrize("line", FAILED_LINES)
def test_each_error_line_is_caught(line):
    report(f"failed line {line!r}")
    assert NGSPICE_ERROR.search(f"Circuit: * deck\n{line}\nDone\n")


@pytest.mark.parametrize("line", CLEAN_LINES)
def test_clean_lines_pass(line):
    report(f"clean line {line!r}")
    assert not NGSPICE_ERROR.search(line)


def test_a_clean_run_passes(tmp_path):
    tool("ngspice")
    (tmp_path / "good.sp").write_text(GOOD_DECK)
    POST.run_ngspice(tmp_path, "good.sp", "good")
    log = (tmp_path / "ngspice.log").read_text()
    report(f"clean run wrote {len(log.splitlines())} log lines")
    assert "v(a)" in log


def test_a_failed_run_ends_the_bench(tmp_path, capsys):
    tool("ngspice")
    (tmp_path / "undefined.sp").write_text(UNDEFINED_DECK)
    with pytest.raises(SystemExit) as ended:
        POST.run_ngspice(tmp_path, "undefined.sp", "undefined")
    assert ended.value.code == 1
    assert "ngspice failed on undefined" in capsys.readouterr().err
    assert (tmp_path / "ngspice.log").is_file()


def test_a_missing_deck_ends_the_bench(tmp_path, capsys):
    tool("ngspice")
    with pytest.raises(SystemExit):
        POST.run_ngspice(tmp_path, "missing.sp", "missing")
    assert "ngspice failed on missing" in capsys.readouterr().err


def test_signoff_files_must_exist(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    assert POST.signoff_files("SIGNOFF_HEADER") == [header.resolve()]
    with pytest.raises(SystemExit):
        POST.signoff_files("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    assert "SIGNOFF_NETLIST names no file" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(SystemExit):
        POST.signoff_files("SIGNOFF_HEADER")


def test_netlist_comes_from_the_argument_or_signoff(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", "signoff.spice")
    assert POST.netlist("given.spice") == "given.spice"
    assert POST.netlist(None) == "signoff.spice"
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(SystemExit):
        POST.netlist(None)
    assert "set SIGNOFF_NETLIST" in capsys.readouterr().err


def test_the_session_holds_ngspice_to_one_thread():
    assert os.environ.get("OMP_NUM_THREADS") == "1"
    assert os.environ.get("OPENBLAS_NUM_THREADS") == "1"
