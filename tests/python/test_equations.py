"""Artificial-line cell equations against hand figures"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from suwline.equations import (  # noqa: E402
    EquationError,
    Ladder,
    cascade,
    cell_for,
    group_delay_of,
    junction_section,
    paper_cell,
    s_parameters,
    section_group_delay,
    section_s_parameters,
    series_reflection,
    series_resistor_abcd,
    series_transmission,
)

PH = 1e-12
FF = 1e-15
PS = 1e-12
GHZ = 1e9


def report(message):
    print(f"equations: {message}", flush=True)


def decibels(magnitude):
    return 20 * math.log10(abs(magnitude))


# Reference cell of the paper

def test_reference_cell_of_the_paper():
    # Cn = 2 x 45 fF = 90 fF, Z0 = sqrt(225e-12 / 90e-15) = 50 ohm, tau = sqrt(225e-12 * 90e-15) = 4.5 ps
    # wc = 2 / 4.5 ps = 4.44444e11 rad/s, fc = 4.44444e11 / 2 pi = 70.736 GHz
    cell = paper_cell(225 * PH, 45 * FF)
    report(f"paper cell 225 pH, 45 fF: {cell.impedance:.4f} ohm, {cell.delay / PS:.4f} ps, "
           f"{cell.cutoff:.4e} rad/s, {cell.cutoff_hz / GHZ:.3f} GHz")
    assert cell.node_capacitance == pytest.approx(90 * FF, rel=1e-12)
    assert cell.impedance == pytest.approx(50.0, rel=1e-9)
    assert cell.delay == pytest.approx(4.5 * PS, rel=1e-9)
    assert cell.cutoff == pytest.approx(4.44444e11, rel=1e-5)
    assert cell.cutoff_hz == pytest.approx(70.736 * GHZ, rel=1e-5)


def test_printed_cutoff_of_the_paper_is_not_the_cutoff():
    cell = paper_cell(225 * PH, 45 * FF)
    # sqrt(2 / 225e-12) = 9.43e4, nearly seven decades below 4.44e11 rad/s
    printed = math.sqrt(2 / cell.inductance)
    report(f"paper's sqrt(2/L) = {printed:.4g}, ladder's 2/sqrt(2LC) = {cell.cutoff:.4g} rad/s")
    assert cell.cutoff / printed > 1e6


# Cells worked by hand

def test_cell_of_400_ph_and_160_ff():
    # Z0 = sqrt(400e-12 / 160e-15) = sqrt(2500) = 50 ohm
    # tau = sqrt(400e-12 * 160e-15) = sqrt(6.4e-23) = 8 ps
    # wc = 2 / 8 ps = 2.5e11 rad/s, fc = 2.5e11 / 2 pi = 39.789 GHz
    # at w = 0.6 wc = 1.5e11 rad/s (f = 23.873 GHz): sqrt(1 - 0.36) = 0.8, so the group delay is
    # 8 / 0.8 = 10 ps, the phase 2 asin(0.6) = 1.2870 rad, the pi image impedance 50 / 0.8 = 62.5 ohm
    # and the T image impedance 50 * 0.8 = 40 ohm
    cell = Ladder(400 * PH, 160 * FF)
    frequency = 1.5e11 / (2 * math.pi)
    report(f"400 pH, 160 fF: {cell.impedance:.4f} ohm, {cell.delay / PS:.4f} ps, {cell.cutoff_hz / GHZ:.3f} GHz, "
           f"at {frequency / GHZ:.3f} GHz {cell.group_delay(frequency) / PS:.4f} ps")
    assert cell.impedance == pytest.approx(50.0, rel=1e-9)
    assert cell.delay == pytest.approx(8 * PS, rel=1e-9)
    assert cell.cutoff == pytest.approx(2.5e11, rel=1e-9)
    assert cell.cutoff_hz == pytest.approx(39.789 * GHZ, rel=1e-5)
    assert cell.group_delay(frequency) == pytest.approx(10 * PS, rel=1e-9)
    assert cell.phase(frequency) == pytest.approx(1.2870, abs=1e-4)
    assert cell.image_impedance_pi(frequency) == pytest.approx(62.5, rel=1e-9)
    assert cell.image_impedance_t(frequency) == pytest.approx(40.0, rel=1e-9)


def test_cell_of_40_ohm():
    # Z0 = sqrt(320e-12 / 200e-15) = sqrt(1600) = 40 ohm
    # tau = sqrt(320e-12 * 200e-15) = sqrt(6.4e-23) = 8 ps, so wc = 2.5e11 rad/s as above
    cell = Ladder(320 * PH, 200 * FF)
    report(f"320 pH, 200 fF: {cell.impedance:.4f} ohm, {cell.delay / PS:.4f} ps")
    assert cell.impedance == pytest.approx(40.0, rel=1e-9)
    assert cell.delay == pytest.approx(8 * PS, rel=1e-9)
    assert cell.cutoff == pytest.approx(2.5e11, rel=1e-9)


def test_cell_for_gives_back_its_impedance_and_delay():
    cell = cell_for(40.0, 8 * PS)
    report(f"cell_for(40 ohm, 8 ps): {cell.inductance / PH:.2f} pH, {cell.node_capacitance / FF:.2f} fF")
    assert cell.inductance == pytest.approx(320 * PH, rel=1e-12)
    assert cell.node_capacitance == pytest.approx(200 * FF, rel=1e-12)


# Cells of the plan

def test_starting_cell_of_the_plan():
    cell = Ladder(270 * PH, 108 * FF)
    report(f"270 pH, 108 fF: {cell.impedance:.4f} ohm, {cell.delay / PS:.4f} ps, {cell.cutoff_hz / GHZ:.2f} GHz")
    assert cell.impedance == pytest.approx(50.0, rel=1e-9)
    assert cell.delay == pytest.approx(5.4 * PS, rel=1e-9)
    assert cell.cutoff_hz == pytest.approx(58.9 * GHZ, abs=0.05 * GHZ)


def test_6_ps_cell_rises_less_than_3_percent_at_12_ghz():
    # x = w tau / 2 = pi * 12e9 * 6e-12 = 0.22619, 1 / sqrt(1 - x^2) = 1.02661
    # L = 50 x 6 ps = 300 pH, Cn = 6 ps / 50 = 120 fF, fc = 1 / (pi x 6 ps) = 53.052 GHz
    cell = cell_for(50.0, 6 * PS)
    rise = (cell.group_delay(12 * GHZ) / cell.delay - 1) * 100
    report(f"6 ps cell: {cell.inductance / PH:.2f} pH, {cell.node_capacitance / FF:.2f} fF, "
           f"cutoff {cell.cutoff_hz / GHZ:.3f} GHz")
    report(f"6 ps cell: group delay {cell.group_delay(12 * GHZ) / PS:.4f} ps at 12 GHz, {rise:.3f} % above tau")
    assert cell.inductance == pytest.approx(300 * PH, rel=1e-12)
    assert cell.node_capacitance == pytest.approx(120 * FF, rel=1e-12)
    assert cell.cutoff_hz == pytest.approx(53.052 * GHZ, rel=1e-5)
    assert rise == pytest.approx(2.661, abs=0.001)
    assert rise < 3.0


# L = 50^2 x 180 fF = 450 pH, tau = 50 x 180 fF = 9 ps, wc = 2 / 9 ps = 2.2222e11 rad/s = 35.368 GHz
# L = 50^2 x 120 fF = 300 pH, tau = 50 x 120 fF = 6 ps, wc = 2 / 6 ps = 3.3333e11 rad/s = 53.052 GHz
@pytest.mark.parametrize("capacitance_ff, inductance_ph, delay_ps, cutoff_ghz", [
    (180, 450, 9, 35.368),
    (120, 300, 6, 53.052),
])
def test_junction_section(capacitance_ff, inductance_ph, delay_ps, cutoff_ghz):
    section = junction_section(capacitance_ff * FF)
    report(f"junction of {capacitance_ff} fF: {section.inductance / PH:.2f} pH, {section.delay / PS:.3f} ps, "
           f"{section.impedance:.3f} ohm, cutoff {section.cutoff:.4e} rad/s, {section.cutoff_hz / GHZ:.3f} GHz")
    assert section.inductance == pytest.approx(inductance_ph * PH, rel=1e-12)
    assert section.delay == pytest.approx(delay_ps * PS, rel=1e-9)
    assert section.impedance == pytest.approx(50.0, rel=1e-9)
    assert section.cutoff == pytest.approx(2 / (50.0 * capacitance_ff * FF), rel=1e-9)
    assert section.cutoff_hz == pytest.approx(cutoff_ghz * GHZ, rel=1e-5)


# Refused inputs

@pytest.mark.parametrize("inductance, capacitance", [
    (0.0, 100 * FF), (-270 * PH, 100 * FF), (math.nan, 100 * FF), (math.inf, 100 * FF),
    (270 * PH, 0.0), (270 * PH, -100 * FF), (270 * PH, math.nan), (270 * PH, math.inf),
    (True, 100 * FF), ("270p", 100 * FF), (None, 100 * FF),
])
def test_ladder_refuses(inductance, capacitance):
    report(f"refusing L = {inductance!r}, Cn = {capacitance!r}")
    with pytest.raises(EquationError):
        Ladder(inductance, capacitance)


@pytest.mark.parametrize("method", ["group_delay", "phase", "image_impedance_pi", "image_impedance_t"])
@pytest.mark.parametrize("case", ["at cutoff", "above cutoff", "negative", "nan", "inf"])
def test_frequency_refused(method, case):
    cell = Ladder(270 * PH, 108 * FF)
    frequency = {
        "at cutoff": cell.cutoff_hz,
        "above cutoff": 1.5 * cell.cutoff_hz,
        "negative": -1 * GHZ,
        "nan": math.nan,
        "inf": math.inf,
    }[case]
    report(f"refusing {method} at {frequency:g} Hz ({case})")
    with pytest.raises(EquationError):
        getattr(cell, method)(frequency)


@pytest.mark.parametrize("call", [
    lambda: paper_cell(225 * PH, 0.0),
    lambda: cell_for(0.0, 6 * PS),
    lambda: cell_for(50.0, -6 * PS),
    lambda: junction_section(0.0),
    lambda: junction_section(180 * FF, impedance=-50.0),
    lambda: series_reflection(-1.0),
    lambda: series_reflection(math.nan),
    lambda: series_transmission(10.0, impedance=0.0),
    lambda: cascade([]),
])
def test_helpers_refuse(call):
    with pytest.raises(EquationError) as error:
        call()
    report(f"refused: {error.value}")


# Series resistor in a matched line

def test_series_reflection_by_hand():
    # 10.8 ohm in 50 ohm: 10.8 / 110.8 = 0.097473, and 100 / 110.8 = 0.902527 through
    report(f"10.8 ohm: reflection {series_reflection(10.8):.6f}, transmission {series_transmission(10.8):.6f}")
    assert series_reflection(10.8) == pytest.approx(10.8 / (100 + 10.8), rel=1e-12)
    assert series_reflection(10.8) == pytest.approx(0.097473, abs=1e-6)
    assert series_transmission(10.8) == pytest.approx(0.902527, abs=1e-6)


def test_resistance_at_minus_10_db():
    # -9.8 dB is 0.32359, R = 100 * 0.32359 / (1 - 0.32359) = 47.84 ohm
    # -10 dB is 0.31623, R = 100 * 0.31623 / (1 - 0.31623) = 46.25 ohm
    high = decibels(series_reflection(47.84))
    edge = decibels(series_reflection(46.25))
    report(f"47.84 ohm reflects {high:.3f} dB, 46.25 ohm reflects {edge:.3f} dB")
    assert high == pytest.approx(-9.8, abs=0.005)
    assert high > -10.0
    assert edge == pytest.approx(-10.0, abs=0.005)


# ABCD code against the closed forms

def test_series_resistor_abcd_gives_the_closed_forms():
    s11, s21, s12, s22 = s_parameters(series_resistor_abcd(10.8))
    report(f"10.8 ohm two-port: S11 {s11:.6f}, S21 {s21:.6f}")
    assert s11 == pytest.approx(series_reflection(10.8), abs=1e-15)
    assert s22 == pytest.approx(series_reflection(10.8), abs=1e-15)
    assert s21 == pytest.approx(series_transmission(10.8), abs=1e-15)
    assert s12 == pytest.approx(series_transmission(10.8), abs=1e-15)


def test_cell_is_reciprocal():
    cell = Ladder(270 * PH, 108 * FF)
    for frequency in (2 * GHZ, 6 * GHZ, 12 * GHZ):
        determinant = np.linalg.det(cell.abcd(frequency))
        report(f"270 pH, 108 fF at {frequency / GHZ:.0f} GHz: det ABCD = {determinant:.12f}")
        assert determinant == pytest.approx(1.0, abs=1e-12)


def test_bloch_phase_of_the_abcd_matrix():
    cell = Ladder(270 * PH, 108 * FF)
    for frequency in (2 * GHZ, 6 * GHZ, 12 * GHZ, 40 * GHZ):
        matrix = cell.abcd(frequency)
        half_trace = (matrix[0, 0] + matrix[1, 1]) / 2
        bloch = math.cos(cell.phase(frequency))
        report(f"at {frequency / GHZ:.0f} GHz: (A + D)/2 = {half_trace.real:.9f}, cos(phase) = {bloch:.9f}")
        assert half_trace.imag == pytest.approx(0.0, abs=1e-15)
        assert half_trace.real == pytest.approx(bloch, abs=1e-12)


def test_matched_ladder_of_40_cells():
    cell = cell_for(50.0, 2.75 * PS)
    frequency = 6 * GHZ
    delay = group_delay_of(lambda f: cascade([cell.abcd(f)] * 40), frequency)
    s11 = s_parameters(cascade([cell.abcd(frequency)] * 40))[0]
    expected = 40 * cell.group_delay(frequency)
    error = abs(delay / expected - 1) * 100
    report(f"40 cells of 2.75 ps at 6 GHz: {delay / PS:.4f} ps against {expected / PS:.4f} ps "
           f"({error:.2e} %), S11 {decibels(s11):.1f} dB")
    assert error < 0.1
    assert decibels(s11) < -40.0


# Mismatched section against the ABCD cascade

@pytest.mark.parametrize("capacitance_ff", [80, 128, 300])
@pytest.mark.parametrize("frequency_ghz", [2, 6, 12])
def test_section_against_the_cascade(capacitance_ff, frequency_ghz):
    # Twelve cells of 250 pH: 55.9 ohm at 80 fF, 44.2 ohm at 128 fF and 28.9 ohm at 300 fF per node
    cell = Ladder(250 * PH, capacitance_ff * FF)
    frequency = frequency_ghz * GHZ
    s11, s21 = section_s_parameters(cell, 12, frequency)
    cascaded = s_parameters(cascade([cell.abcd(frequency)] * 12))
    delay = section_group_delay(cell, 12, frequency)
    second = group_delay_of(lambda f: cascade([cell.abcd(f)] * 12), frequency)
    report(f"12 cells of 250 pH and {capacitance_ff} fF at {frequency_ghz} GHz: {delay / PS:.4f} ps, "
           f"cascade {second / PS:.4f} ps, S11 {decibels(s11):.2f} dB")
    assert s11 == pytest.approx(cascaded[0], abs=1e-12)
    assert s21 == pytest.approx(cascaded[1], abs=1e-12)
    assert delay == pytest.approx(second, rel=1e-6)


def test_section_ripple_by_hand():
    # 44.2 ohm against 50 ohm reflects G = -0.0613, so g = G^2 = 0.00376, and the delay of a mismatched
    # line is T (1 - g^2) / (1 - 2 g cos 2 theta + g^2), between 0.75 % above and below T
    cell = Ladder(250 * PH, 128 * FF)
    for frequency in np.linspace(2 * GHZ, 12 * GHZ, 101):
        own = 12 * cell.group_delay(frequency)
        image = cell.image_impedance_pi(frequency)
        squared = ((image - 50) / (image + 50)) ** 2
        theta = 12 * cell.phase(frequency)
        hand = own * (1 - squared**2) / (1 - 2 * squared * math.cos(2 * theta) + squared**2)
        assert 0.992 * own < hand < 1.008 * own
        assert section_group_delay(cell, 12, frequency) == pytest.approx(hand, rel=1e-3)
    report("12 cells at 44.2 ohm from 2 to 12 GHz: within 0.1 % of the mismatched-line formula")


def test_section_refuses_cells():
    for cells in (0, -2, 1.5, True):
        with pytest.raises(EquationError):
            section_s_parameters(Ladder(250 * PH, 80 * FF), cells, 6 * GHZ)

