"""Switch bench admittances"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Frequencies of the two runs
FREQUENCY_HZ = 6e9
GATE_FREQUENCY_HZ = 100e6

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = {"nan", "inf", "infinity"}


class BenchDataError(Exception):
    """A bench data file that is missing or malformed, or that holds a value that is not a finite number."""


@dataclass(frozen=True)
class Half:
    """The deck's voltage sources at A and B of one switch, for each of its three drives, and at CTRL for the gate drive.

    The three drives share the run at FREQUENCY_HZ; the gate drive has a run of its own at GATE_FREQUENCY_HZ.
    """

    on: tuple[str, str]
    off_from_a: tuple[str, str]
    off_from_b: tuple[str, str]
    gate: str

    @property
    def sources(self):
        return [*self.on, *self.off_from_a, *self.off_from_b]


def finite_number(word, place):
    """The value of one word of a data file, which must be a finite number."""
    if word.lower().lstrip("+-") in NOT_FINITE:
        raise BenchDataError(f"{place}: {word} is not a finite number; the simulation failed")
    if not NUMBER.fullmatch(word):
        raise BenchDataError(f"{place}: {word!r} is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise BenchDataError(f"{place}: {word} is not a finite number; the simulation failed")
    return value


def read_table(path, columns, described, missing="the deck wrote no data"):
    """The rows of a wrdata file as (line number, [values]), after its header is held to the column names.

    A deck writes it with wr_singlescale and wr_vecnames: one header line naming each column, the real and
    imaginary part of a complex vector each under its name, then rows of numbers. described says what the
    columns are, for the message on a header of the wrong width; missing says why a file may be absent.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path}: no such file; {missing}")
    lines = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1) if line.strip()]
    if not lines:
        raise BenchDataError(f"{path}: the file is empty")

    # Check the header
    number, header = lines[0][0], lines[0][1].split()
    if len(header) != len(columns):
        raise BenchDataError(f"{path}, line {number}: the header has {len(header)} columns where {len(columns)} were expected "
                             f"({described})")
    for column, (found, wanted) in enumerate(zip(header, columns), 1):
        if found.lower() != wanted:
            raise BenchDataError(f"{path}, line {number}, column {column}: the header names {found} where {wanted} was expected")

    # Read the rows, word by word only where a row does not parse whole
    whole = re.compile(rf"\s*{NUMBER.pattern}(?:\s+{NUMBER.pattern}){{{len(columns) - 1}}}\s*")
    rows = []
    for number, line in lines[1:]:
        words = line.split()
        if not whole.fullmatch(line):
            if len(words) != len(columns):
                raise BenchDataError(f"{path}, line {number}: the data row has {len(words)} columns where {len(columns)} were expected")
            for column, (word, name) in enumerate(zip(words, columns), 1):
                finite_number(word, f"{path}, line {number}, column {column} ({name})")
        values = [float(word) for word in words]
        for column, (value, name) in enumerate(zip(values, columns), 1):
            if not math.isfinite(value):
                raise BenchDataError(f"{path}, line {number}, column {column} ({name}): {words[column - 1]} is not a finite "
                                     "number; the simulation failed")
        rows.append((number, values))
    return rows


def read_currents(path, sources, frequency):
    """The complex current through each named source, from the wrdata file of a one-point AC run."""
    expected = ["frequency"] + [f"i({name.lower()})" for name in sources for _ in ("real", "imaginary")]
    rows = read_table(path, expected, f"the frequency, and the real and imaginary part of {len(sources)} currents")

    # Check the one data row
    if not rows:
        raise BenchDataError(f"{path}: the file holds a header but no data row")
    if len(rows) > 1:
        raise BenchDataError(f"{path}: the file holds {len(rows)} data rows where one was expected (a one-point run)")
    values = rows[0][1]

    # Check the frequency
    if not math.isclose(values[0], frequency, rel_tol=1e-6):
        raise BenchDataError(f"{path}: the run is at {values[0]:g} Hz, not {frequency:g} Hz")

    return {name: complex(real, imaginary) for name, real, imaginary in zip(sources, values[1::2], values[2::2])}


def y_parameters(currents, gate_currents, half):
    """The ON switch's Y11 and Y21 and the OFF switch's 2 x 2 Y matrix from the currents of the run at FREQUENCY_HZ,
    and the ON switch's admittance at CTRL from those of the run at GATE_FREQUENCY_HZ, in siemens.

    Each drive is 1 V, so an admittance is the current into a port. ngspice counts a source's
    current as flowing in at its + node, which is out of the port, so the port current is its negative.
    """
    def into(source):
        return -currents[source]

    on = np.array([into(half.on[0]), into(half.on[1])])
    off = np.array([[into(half.off_from_a[0]), into(half.off_from_b[0])],
                    [into(half.off_from_a[1]), into(half.off_from_b[1])]])
    return on, off, -gate_currents[half.gate]


def switch_figures(on, off, gate, frequency=FREQUENCY_HZ):
    """ron_ohm from the ON switch and ca_ff, cb_ff and cab_ff of the OFF switch's pi model, all at frequency,
    and gate_kohm seen from CTRL."""
    if on[1] == 0:
        raise BenchDataError("the ON switch passes no current from A to B (Y21 = 0)")
    if gate == 0:
        raise BenchDataError("the ON switch draws no current at CTRL (Y = 0); the gate is open")
    omega = 2 * math.pi * frequency
    (y11, y12), (y21, y22) = off

    # Series R with the gate capacitance gives Re(1/Y) = R at any frequency. The gate run is at 100 MHz,
    # where the rppd's own 2 fF to the substrate is some 800 kohm and does not shunt it. The part of that
    # capacitance at the CTRL end still reads the kit's rppd about 0.6 % low, on the safe side of a minimum.
    return {
        "ron_ohm": float((-1 / on[1]).real),
        "ca_ff": float((y11 + y12).imag / omega * 1e15),
        "cb_ff": float((y22 + y21).imag / omega * 1e15),
        "cab_ff": float(-y21.imag / omega * 1e15),
        "gate_kohm": float((1 / gate).real / 1000),
    }


def bench_figures(path, gate_path, halves, frequency=FREQUENCY_HZ, gate_frequency=GATE_FREQUENCY_HZ):
    """The figures of each half, in order, from the data file of the run at frequency and that of the gate run."""
    currents = read_currents(path, [source for half in halves for source in half.sources], frequency)
    gate_currents = read_currents(gate_path, [half.gate for half in halves], gate_frequency)
    return [switch_figures(*y_parameters(currents, gate_currents, half), frequency) for half in halves]
