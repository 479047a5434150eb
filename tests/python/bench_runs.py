"""Bench runs shared by the tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

from suwline.post import NGSPICE_ERROR  # noqa: E402, F401


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} is not on PATH")
    return found


def run_deck(deck, stand_in, folder, vdd=1.2):
    """Run a bench deck in its own folder with a stand-in cell and vdd in front, as signoff puts its header.

    stand_in is a file of tests/cases, or a list of them that go in front in that order. vdd is the
    supply in volts, 1.2 V at the typical corner unless given.
    """
    stand_ins = [stand_in] if isinstance(stand_in, str) else list(stand_in)
    title, *body = (BENCHES / deck).read_text().splitlines()
    cells = [(CASES / name).read_text() for name in stand_ins]
    (folder / deck).write_text("\n".join([title, f".param vdd={vdd}", *cells, *body]) + "\n")
    done = subprocess.run([tool("ngspice"), "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or NGSPICE_ERROR.search(log):
        pytest.fail(f"ngspice failed on {deck} with {' and '.join(stand_ins)} (exit code {done.returncode}):\n{log}")


def run_post(script, options, folder, by_environment=False, settings=None, cwd=ROOT):
    """Run a bench post-script as signoff does, with the run folder as its argument or, by_environment, in
    SIGNOFF_DIR. settings puts other variables in place, and a value of None leaves one out."""
    command = [tool("python3"), str(BENCHES / script), *options]
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    for name, value in (settings or {}).items():
        environment.pop(name, None)
        if value is not None:
            environment[name] = value
    if by_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        command.append(str(folder))
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True)


def printed_figures(done):
    """{name: [values in order]} from a post-script's output; any other line fails the test."""
    if done.returncode != 0:
        pytest.fail(f"the post-script failed (exit code {done.returncode}):\n{done.stderr}")
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match:
            pytest.fail(f"the post-script printed a line that is no figure: {line!r}")
        figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def check_halves(figures, expected, relative, nil):
    """Hold each figure, half by half, to its expected value within a relative tolerance, and a zero to below nil."""
    for name, wanted in expected.items():
        assert len(figures[name]) == len(wanted), f"{name} printed {len(figures[name])} times, once per half expected"
        for half, (value, target) in enumerate(zip(figures[name], wanted), 1):
            if target:
                assert value == pytest.approx(target, rel=relative), f"{name} of half {half}"
            else:
                assert abs(value) < nil, f"{name} of half {half} should be nil"


def place(folder, files):
    """Copy data files of tests/cases into a run folder under the names that a deck writes; a None source leaves one out."""
    for name, data in files:
        if data:
            shutil.copy(CASES / data, folder / name)


# Damage to an S-parameter data file, each kind with the words that its refusal must hold

def rewrite(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


def replace_word(path, column, word):
    """Put word in a column of the second data row."""
    def replace(lines):
        words = lines[2].split()
        words[column] = word(words[column]) if callable(word) else word
        lines[2] = " ".join(words)
    rewrite(path, replace)


def break_missing(path):
    path.unlink()


def break_empty(path):
    path.write_text("")


def break_truncated(path):
    rewrite(path, lambda lines: lines.pop())


def break_cut_row(path):
    def cut(lines):
        lines[-1] = " ".join(lines[-1].split()[:5])
    rewrite(path, cut)


def break_garbled(path):
    replace_word(path, 3, "9.99.1e-01")


def break_nan(path):
    replace_word(path, 4, "nan")


def break_header(path):
    def rename(lines):
        lines[0] = lines[0].replace("s_2_1", "s_x_1", 1)
    rewrite(path, rename)


def break_grid(path):
    replace_word(path, 0, lambda word: f"{float(word) * 1.001:.8e}")


SPARAM_BREAKS = {
    "missing": (break_missing, "no such file"),
    "empty": (break_empty, "the file is empty"),
    "truncated": (break_truncated, "data rows where"),
    "cut_row": (break_cut_row, "columns where"),
    "garbled": (break_garbled, "is not a number"),
    "nan": (break_nan, "not a finite number"),
    "header": (break_header, "the header names"),
    "grid": (break_grid, "was expected"),
}
