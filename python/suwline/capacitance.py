"""Varactor and MIM bench capacitances"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from suwline.admittance import BenchDataError, read_currents, read_table

FREQUENCY_HZ = 6e9

# TUNE grid of the varactor decks, V
STEP_V = 0.05

# The decks put VDD in place of the first grid point that is not at least 1 mV below it
GAP_V = 1e-3

# Voltages that agree this closely are the same, since the deck sets TUNE from a printed number
SAME_V = 1e-5

# Leading columns of a varactor data file
SWEEP_COLUMNS = ["frequency", "tune_volts", "supply_volts"]


@dataclass(frozen=True)
class Sweep:
    """The TUNE voltage of each step, VDD, and the complex current through each named LINE source at each step."""

    tune: np.ndarray
    supply: float
    currents: dict


def sweep_points(vdd):
    """The TUNE voltages that a varactor deck steps through: 0 V to VDD on the 50 mV grid, VDD always last."""
    points = []
    step = 0
    while step * STEP_V <= vdd - GAP_V:
        points.append(step * STEP_V)
        step += 1
    return np.array(points + [vdd])


def read_sweep(path, sources, frequency=FREQUENCY_HZ):
    """The Sweep of a varactor deck's wrdata file.

    The deck writes it with wr_singlescale and a header on the first step only: the frequency, TUNE
    and VDD of the step's operating point, and each LINE current twice (real and imaginary part), then
    one row for each step.
    """
    expected = SWEEP_COLUMNS + [f"i({name.lower()})" for name in sources for _ in ("real", "imaginary")]
    rows = read_table(path, expected, f"the frequency, TUNE, VDD, and the real and imaginary part of {len(sources)} currents")
    if not rows:
        raise BenchDataError(f"{path}: the file holds a header but no step")
    values = np.array([row for _, row in rows])

    # Check the frequency and VDD of every step
    for (line, _), (found, supply) in zip(rows, values[:, [0, 2]]):
        if not math.isclose(found, frequency, rel_tol=1e-6):
            raise BenchDataError(f"{path}, line {line}: the step is at {found:g} Hz, not {frequency:g} Hz")
        if abs(supply - values[0, 2]) > SAME_V:
            raise BenchDataError(f"{path}, line {line}: VDD is {supply:g} V where line {rows[0][0]} has {values[0, 2]:g} V; "
                                 "the file mixes rows of two runs")

    currents = {name: values[:, 3 + 2 * index] + 1j * values[:, 4 + 2 * index] for index, name in enumerate(sources)}
    return Sweep(values[:, 1], float(values[0, 2]), currents)


def check_sweep(sweep, path, vdd=None):
    """Refuse a sweep that does not run from 0 V to VDD on the decks' grid, or that ran at another VDD than vdd."""
    supply = sweep.supply
    if vdd is not None and abs(supply - vdd) > SAME_V:
        raise BenchDataError(f"{path}: the deck ran at VDD = {supply:g} V where signoff asked for {vdd:g} V")
    expected = sweep_points(supply)
    grid = f"0 V to VDD = {supply:g} V in {STEP_V * 1000:g} mV steps, VDD last"

    # Check the ends and the count
    if abs(sweep.tune[0]) > SAME_V:
        raise BenchDataError(f"{path}: the sweep starts at TUNE = {sweep.tune[0]:g} V, not 0 V")
    if len(sweep.tune) != len(expected):
        raise BenchDataError(f"{path}: the file holds {len(sweep.tune)} steps where {len(expected)} were expected ({grid}); "
                             "the run stopped early or swept another grid")
    if abs(sweep.tune[-1] - supply) > SAME_V:
        raise BenchDataError(f"{path}: the sweep ends at TUNE = {sweep.tune[-1]:g} V, not at VDD = {supply:g} V")

    # Check every step
    wrong = np.flatnonzero(np.abs(sweep.tune - expected) > SAME_V)
    if wrong.size:
        first = wrong[0]
        raise BenchDataError(f"{path}: step {first + 1} is at TUNE = {sweep.tune[first]:g} V where {expected[first]:g} V "
                             f"was expected ({grid})")


def end_values(admittance, omega, where):
    """The capacitance in F and Q of one admittance, which must be a lossy capacitor."""
    # Add 0.0 so that a current of 0 prints as 0 S, not -0 S.
    conductance, susceptance = admittance.real + 0.0, admittance.imag + 0.0
    if not (math.isfinite(conductance) and math.isfinite(susceptance)):
        raise BenchDataError(f"{where}: Y = {admittance:g} S is not finite; the simulation failed")
    if conductance <= 0:
        raise BenchDataError(f"{where}: Re(Y) = {conductance:g} S is not positive, so Q has no value")
    if susceptance <= 0:
        raise BenchDataError(f"{where}: Im(Y) = {susceptance:g} S is not positive, so the cell reads no capacitance")
    return susceptance / omega, susceptance / conductance


def varactor_figures(tune, admittance, frequency=FREQUENCY_HZ, where="the varactor"):
    """The figures of one varactor from its admittance at each TUNE step, the first at 0 V and the last at VDD.

    A capacitance that falls with TUNE gives a negative swing and slope and a ratio below 1, as they are.
    """
    omega = 2 * math.pi * frequency
    low, q_low = end_values(admittance[0], omega, f"{where} at TUNE = {tune[0]:g} V")
    high, q_high = end_values(admittance[-1], omega, f"{where} at TUNE = {tune[-1]:g} V")

    # Find the steepest step, by its size
    capacitance = admittance.imag / omega
    slopes = np.diff(capacitance) / np.diff(tune)
    steepest = int(np.argmax(np.abs(slopes)))

    return {
        "capacitance_low_ff": float(low * 1e15),
        "capacitance_high_ff": float(high * 1e15),
        "swing_ff": float((high - low) * 1e15),
        "ratio": float(high / low),
        "q_low": float(q_low),
        "q_high": float(q_high),
        "q_min": float(min(q_low, q_high)),
        "slope_ff_per_v": float(slopes[steepest] * 1e15),
        "slope_at_v": float((tune[steepest] + tune[steepest + 1]) / 2),
    }


def varactor_bench(path, sources, vdd=None, frequency=FREQUENCY_HZ):
    """The figures of each half, in the order of its LINE source, from a varactor deck's data file.

    vdd is the supply that signoff ran the deck at, where it is known; the sweep must end there. Each
    drive is 1 V, so an admittance is the current into LINE, the negative of the source's current.
    """
    sweep = read_sweep(path, sources, frequency)
    check_sweep(sweep, path, vdd)
    return [varactor_figures(sweep.tune, -sweep.currents[name], frequency, f"{path}, i({name.lower()})") for name in sources]


def mim_figures(admittance, frequency=FREQUENCY_HZ, where="the capacitor"):
    """capacitance_ff and q of one MIM capacitor from its admittance."""
    capacitance, q = end_values(admittance, 2 * math.pi * frequency, where)
    return {"capacitance_ff": float(capacitance * 1e15), "q": float(q)}


def mim_bench(path, sources, frequency=FREQUENCY_HZ):
    """The figures of each half, in the order of its TOP source, from a MIM deck's data file.

    Each drive is 1 V, so an admittance is the current into TOP, the negative of the source's current.
    """
    currents = read_currents(path, sources, frequency)
    return [mim_figures(-currents[name], frequency, f"{path}, i({name.lower()})") for name in sources]
