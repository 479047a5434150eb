"""Artificial-line cell equations"""

import math
import numbers
from dataclasses import dataclass

import numpy as np


class EquationError(ValueError):
    pass


# Input checks

def positive(name, value, unit):
    """Return value as a float, or refuse it unless it is a finite number greater than zero."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise EquationError(f"{name} {value!r} {unit} must be a finite number greater than zero")
    return float(value)


def not_negative(name, value, unit):
    """Return value as a float, or refuse it unless it is a finite number of zero or more."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
        raise EquationError(f"{name} {value!r} {unit} must be a finite number of zero or more")
    return float(value)


def two_by_two(name, matrix):
    """Return matrix as a complex 2x2 array, or refuse it."""
    try:
        array = np.asarray(matrix, dtype=complex)
    except (TypeError, ValueError) as error:
        raise EquationError(f"{name} {matrix!r} is not a 2x2 matrix of numbers") from error
    if array.shape != (2, 2):
        raise EquationError(f"{name} has shape {array.shape}, not the 2x2 of an ABCD matrix")
    if not np.all(np.isfinite(array)):
        raise EquationError(f"{name} {array.tolist()} holds a value that is not finite")
    return array


# Ladder of series L and shunt Cn

@dataclass(frozen=True)
class Ladder:
    """A uniform ladder with series inductance per cell in henry and shunt capacitance per node in farad."""

    inductance: float
    node_capacitance: float

    def __post_init__(self):
        object.__setattr__(self, "inductance", positive("inductance", self.inductance, "H"))
        object.__setattr__(self, "node_capacitance", positive("node capacitance", self.node_capacitance, "F"))

    @property
    def impedance(self):
        return math.sqrt(self.inductance / self.node_capacitance)

    @property
    def delay(self):
        return math.sqrt(self.inductance * self.node_capacitance)

    @property
    def cutoff(self):
        return 2 / math.sqrt(self.inductance * self.node_capacitance)

    @property
    def cutoff_hz(self):
        return self.cutoff / (2 * math.pi)

    def ratio(self, frequency):
        """w/wc at frequency in Hz, refused at or above the cutoff."""
        frequency = not_negative("frequency", frequency, "Hz")
        if frequency >= self.cutoff_hz:
            raise EquationError(
                f"frequency {frequency:g} Hz is at or above the cutoff of {self.cutoff_hz:g} Hz, where the cell passes no wave"
            )
        return 2 * math.pi * frequency / self.cutoff

    def group_delay(self, frequency):
        return self.delay / math.sqrt(1 - self.ratio(frequency) ** 2)

    def phase(self, frequency):
        return 2 * math.asin(self.ratio(frequency))

    def image_impedance_pi(self, frequency):
        return self.impedance / math.sqrt(1 - self.ratio(frequency) ** 2)

    def image_impedance_t(self, frequency):
        return self.impedance * math.sqrt(1 - self.ratio(frequency) ** 2)

    def abcd(self, frequency):
        """ABCD matrix of one symmetric pi cell, Cn/2 to ground, series L, Cn/2 to ground.

        The matrix is given above the cutoff too, so that a sweep can run through the stop band.
        """
        omega = 2 * math.pi * not_negative("frequency", frequency, "Hz")
        series = 1j * omega * self.inductance
        shunt = 1j * omega * self.node_capacitance / 2
        diagonal = 1 + series * shunt
        return np.array([[diagonal, series], [shunt * (1 + diagonal), diagonal]], dtype=complex)


# Cells by name

def paper_cell(inductance, capacitance):
    """The cell of A Broadband Variable Passive True Time Delay at 2-12GHz, section 3.1, a pi section C - L - C."""
    return Ladder(inductance, 2 * positive("capacitance", capacitance, "F"))


def cell_for(impedance, delay):
    impedance = positive("impedance", impedance, "ohm")
    delay = positive("delay", delay, "s")
    return Ladder(impedance * delay, delay / impedance)


def junction_section(node_capacitance, impedance=50.0):
    """The constant-k section that carries a junction node of node_capacitance at impedance."""
    node_capacitance = positive("node capacitance", node_capacitance, "F")
    impedance = positive("impedance", impedance, "ohm")
    return Ladder(impedance**2 * node_capacitance, node_capacitance)


# Series resistor in a matched line

def series_reflection(resistance, impedance=50.0):
    resistance = not_negative("resistance", resistance, "ohm")
    impedance = positive("impedance", impedance, "ohm")
    return resistance / (2 * impedance + resistance)


def series_transmission(resistance, impedance=50.0):
    resistance = not_negative("resistance", resistance, "ohm")
    impedance = positive("impedance", impedance, "ohm")
    return 2 * impedance / (2 * impedance + resistance)


def series_resistor_abcd(resistance):
    resistance = not_negative("resistance", resistance, "ohm")
    return np.array([[1, resistance], [0, 1]], dtype=complex)


# Two-ports

def cascade(matrices):
    """Product of the ABCD matrices in the order the signal meets them."""
    matrices = list(matrices)
    if not matrices:
        raise EquationError("cascade of 0 matrices: give at least one ABCD matrix")
    product = np.eye(2, dtype=complex)
    for index, matrix in enumerate(matrices):
        product = product @ two_by_two(f"matrix {index}", matrix)
    return product


def s_parameters(abcd, termination=50.0):
    """(S11, S21, S12, S22) of a two-port between equal real terminations in ohm."""
    (a, b), (c, d) = two_by_two("abcd", abcd)
    z0 = positive("termination", termination, "ohm")
    denominator = a + b / z0 + c * z0 + d
    return (
        complex((a + b / z0 - c * z0 - d) / denominator),
        complex(2 / denominator),
        complex(2 * (a * d - b * c) / denominator),
        complex((-a + b / z0 - c * z0 + d) / denominator),
    )


def group_delay_of(abcd_at, frequency, step=1e6, termination=50.0):
    """Group delay in seconds at frequency in Hz of the two-port whose ABCD matrix abcd_at(f) returns.

    The delay is minus the central difference of the unwrapped S21 phase over frequency +- step, per rad/s.
    """
    frequency = not_negative("frequency", frequency, "Hz")
    step = positive("step", step, "Hz")
    if frequency - step < 0:
        raise EquationError(f"frequency {frequency:g} Hz is below the step of {step:g} Hz, so the lower point is negative")

    # Take S21 on both sides
    lower = s_parameters(abcd_at(frequency - step), termination)[1]
    upper = s_parameters(abcd_at(frequency + step), termination)[1]

    # Difference the unwrapped phase
    phases = np.unwrap([np.angle(lower), np.angle(upper)])
    return -(phases[1] - phases[0]) / (2 * math.pi * 2 * step)


# Uniform section between terminations

def section_reflection(ladder, frequency, termination=50.0):
    """Reflection at the boundary from the termination into the section's pi image impedance."""
    image = ladder.image_impedance_pi(frequency)
    termination = positive("termination", termination, "ohm")
    return (image - termination) / (image + termination)


def section_s_parameters(ladder, cells, frequency, termination=50.0):
    """(S11, S21) of cells identical pi cells between equal real terminations, from their image parameters.

    The section is a line of the pi image impedance and phase cells * phase(f), so
    S21 = (1 - G^2) e^(-j theta) / (1 - G^2 e^(-2j theta)) and S11 = G (1 - e^(-2j theta)) / (1 - G^2 e^(-2j theta)).
    """
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 1:
        raise EquationError(f"cells {cells!r} must be a whole number of one or more")
    reflection = section_reflection(ladder, frequency, termination)
    turn = np.exp(-2j * cells * ladder.phase(frequency))
    denominator = 1 - reflection**2 * turn
    return (complex(reflection * (1 - turn) / denominator),
            complex((1 - reflection**2) * np.exp(-1j * cells * ladder.phase(frequency)) / denominator))


def section_group_delay(ladder, cells, frequency, termination=50.0, step=1e6):
    """Group delay in seconds of cells identical pi cells between equal real terminations.

    The delay is minus the central difference over frequency +- step of the phase of section_s_parameters,
    so it carries the change of the image impedance with frequency as well as the ripple of the two
    reflections, T (1 - g^2) / (1 - 2 g cos 2 theta + g^2) with g the squared reflection.
    """
    step = positive("step", step, "Hz")
    lower = section_s_parameters(ladder, cells, frequency - step, termination)[1]
    upper = section_s_parameters(ladder, cells, frequency + step, termination)[1]
    phases = np.unwrap([np.angle(lower), np.angle(upper)])
    return -(phases[1] - phases[0]) / (2 * math.pi * 2 * step)
