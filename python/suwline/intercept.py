"""Two-tone intercept of the delay line"""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from suwline.admittance import BenchDataError, read_table

# Tones and their third-order products, Hz
TONES_HZ = (5.95e9, 6.05e9)
PRODUCTS_HZ = (2 * TONES_HZ[0] - TONES_HZ[1], 2 * TONES_HZ[1] - TONES_HZ[0])

# Bins between the tones and products, which no mixing product of the tones below the 118th order reaches
BESIDE_HZ = (5.9e9, 6.0e9, 6.1e9)

# Time grid of the deck's tran and linearize lines, s
STEP_S = 2e-12
START_S = 9.9e-9
STOP_S = 30.1e-9
WINDOW_START_S = 10e-9
WINDOW_S = 20e-9
ROWS = round((STOP_S - START_S) / STEP_S) + 1
WINDOW_FIRST = round((WINDOW_START_S - START_S) / STEP_S)
WINDOW_ROWS = round(WINDOW_S / STEP_S)

# Times closer than this share a grid point, since the deck prints eleven digits
SAME_S = 1e-4 * STEP_S

# Voltages that agree this closely are the same
SAME_V = 1e-5

# Tone levels in dBm available per tone, and what each serves
INTERCEPT_DBM = -20
CHECK_DBM = -10
ONSET_DBM = -3
LEVELS_DBM = (INTERCEPT_DBM, CHECK_DBM, ONSET_DBM)

# VTUNE points as the deck writes them into the file names, VDD last
POINTS = ("0", "0.2", "0.25", "0.3", "0.35", "0.4", "0.45", "0.5", "vdd")

# Port resistances, ohm
SOURCE_OHM = 50.0
LOAD_OHM = 50.0

# An IM3 this far under the fundamental is numerical noise, dB
FLOOR_DB = 150.0

# The bins beside the tones must lie this far under the IM3, dB
CLEARANCE_DB = 20.0

# The intercepts at -20 and -10 dBm must agree this closely, dB
AGREEMENT_DB = 1.0

# A measured tone level may stray this far from its nominal level, dB
LEVEL_DB = 0.05

# A clean cubic's IM3 rises 3 dB for every dB of input
CUBIC_SLOPE = 3.0

# Columns of a run's data file
COLUMNS = ["time", "v(drive)", "v(out)", "v(vtune)", "v(vdd)"]


def data_name(point, level):
    """The name of the data file that the deck writes for a VTUNE point and a tone level."""
    return f"iip3_{point}_{level}dbm.data"


def bin_of(frequency):
    """The FFT bin of frequency in the window, which must be exact."""
    cycles = frequency * WINDOW_S
    if abs(cycles - round(cycles)) > 1e-6:
        raise BenchDataError(f"{frequency:g} Hz makes {cycles:g} cycles in the {WINDOW_S * 1e9:g} ns window, "
                             "so its bin is not exact")
    return round(cycles)


class Run(NamedTuple):
    """One transient run of the deck: the drive and OUT on the time grid, with VTUNE and VDD."""

    time: np.ndarray
    drive: np.ndarray
    out: np.ndarray
    tune: float
    supply: float


def read_run(path):
    """The Run of one data file that the deck wrote with wr_singlescale and wr_vecnames.

    The file has a header naming the time, the open-circuit drive, OUT, VTUNE and VDD, then one row for
    each point of the linearized grid from START_S to STOP_S.
    """
    rows = read_table(path, COLUMNS, ", ".join(COLUMNS), "the deck wrote no data for this run")
    if len(rows) != ROWS:
        raise BenchDataError(f"{path}: the file holds {len(rows)} data rows where {ROWS} were expected "
                             f"({STEP_S * 1e12:g} ps steps from {START_S * 1e9:g} to {STOP_S * 1e9:g} ns); "
                             "the run stopped early or ran another time grid")
    values = np.array([row for _, row in rows])

    # Check the time grid
    expected = START_S + STEP_S * np.arange(ROWS)
    wrong = np.flatnonzero(np.abs(values[:, 0] - expected) > SAME_S)
    if wrong.size:
        first = wrong[0]
        raise BenchDataError(f"{path}, line {rows[first][0]}: the point is at {values[first, 0]:.6g} s where "
                             f"{expected[first]:.6g} s was expected ({STEP_S * 1e12:g} ps steps from {START_S * 1e9:g} ns); "
                             "the step or start differs from the deck's, so the bins would not be exact")

    # Check that VTUNE and VDD hold still
    for column in (3, 4):
        moved = np.flatnonzero(np.abs(values[:, column] - values[0, column]) > SAME_V)
        if moved.size:
            first = moved[0]
            raise BenchDataError(f"{path}, line {rows[first][0]}: {COLUMNS[column]} is {values[first, column]:g} V where "
                                 f"line {rows[0][0]} has {values[0, column]:g} V; the file mixes runs")

    return Run(values[:, 0], values[:, 1], values[:, 2], float(values[0, 3]), float(values[0, 4]))


class Spectrum(NamedTuple):
    """The levels of one run in dBm: each tone's available input power, and the output power into the load
    at each tone, at each third-order product (2f1 - f2, 2f2 - f1) and at the strongest bin beside them."""

    input_dbm: tuple
    fundamental_dbm: tuple
    product_dbm: tuple
    beside_dbm: float


def in_dbm(watts):
    """A power in dBm, minus infinity for none."""
    return 10 * math.log10(watts * 1000) if watts > 0 else -math.inf


def amplitudes(samples, frequencies):
    """The peak amplitude of samples at each frequency, from the FFT of the window."""
    window = samples[WINDOW_FIRST:WINDOW_FIRST + WINDOW_ROWS]
    spectrum = np.abs(np.fft.rfft(window)) * 2 / WINDOW_ROWS
    return [float(spectrum[bin_of(frequency)]) for frequency in frequencies]


def measure(run):
    """The Spectrum of one run.

    A tone of open-circuit amplitude V offers V^2 / 8R from a source of R, and an amplitude V at OUT
    delivers V^2 / 2R into the load.
    """
    drive = amplitudes(run.drive, TONES_HZ)
    out = amplitudes(run.out, TONES_HZ + PRODUCTS_HZ + BESIDE_HZ)
    delivered = [in_dbm(amplitude ** 2 / (2 * LOAD_OHM)) for amplitude in out]
    return Spectrum(tuple(in_dbm(amplitude ** 2 / (8 * SOURCE_OHM)) for amplitude in drive),
                    tuple(delivered[:2]), tuple(delivered[2:4]), max(delivered[4:]))


def check_spectrum(spectrum, level, where):
    """Refuse a run whose tones are not at level, whose IM3 lies under the noise floor, or whose spectrum leaks."""
    for tone, found in zip(TONES_HZ, spectrum.input_dbm):
        if abs(found - level) > LEVEL_DB:
            raise BenchDataError(f"{where}: the tone at {tone / 1e9:g} GHz offers {found:.3f} dBm where {level} dBm was expected; "
                                 "the deck's drive is wrong")
    if min(spectrum.fundamental_dbm) == -math.inf:
        raise BenchDataError(f"{where}: OUT carries no fundamental, so the line passes no signal")

    # Hold the IM3 above the floor, where the intercept is decided
    fundamental, product = max(spectrum.fundamental_dbm), max(spectrum.product_dbm)
    if product < fundamental - FLOOR_DB:
        raise BenchDataError(f"{where}: the IM3 at {product:.1f} dBm lies {fundamental - product:.1f} dB under the fundamental, "
                             f"below the numerical noise floor of {FLOOR_DB:g} dB; the intercept is undecided")

    # Hold the bins beside the tones under the IM3
    if spectrum.beside_dbm > product - CLEARANCE_DB:
        raise BenchDataError(f"{where}: the bins between the tones and products read {spectrum.beside_dbm:.1f} dBm, "
                             f"within {CLEARANCE_DB:g} dB of the IM3 at {product:.1f} dBm; the run had not settled or its window "
                             "is not whole periods, so the intercept is undecided")


class Point(NamedTuple):
    """The results at one VTUNE point.

    intercept_dbm is the intercept from the -20 dBm run and check_dbm that from the -10 dBm run, each the
    lower of the two products' intercepts. slope is the IM3 rise per dB from -20 to -10 dBm, and onset_slope
    from -10 to -3 dBm, both of the product that sets the intercept.
    """

    name: str
    tune: float
    spectra: dict
    intercept_dbm: float
    check_dbm: float
    slope: float
    onset_slope: float


def intercepts(spectrum, fundamental_dbm):
    """Each product's input intercept, P_in + (P_fundamental - P_im3) / 2, with the fundamental at OUT given."""
    return [level + (fundamental - product) / 2
            for level, fundamental, product in zip(spectrum.input_dbm, fundamental_dbm, spectrum.product_dbm)]


def evaluate(name, tune, spectra):
    """The Point of one VTUNE point from its spectra by level.

    The -10 dBm run takes its fundamental from the -20 dBm run, raised by the level step, because the
    intercept is where the extrapolated lines cross. A cubic whose intercept is 0 dBm already moves its
    fundamental by 2 to 3 dB at -10 dBm, which the measured fundamental would carry into the check.
    """
    low, check, onset = (spectra[level] for level in LEVELS_DBM)
    first = intercepts(low, low.fundamental_dbm)
    product = int(np.argmin(first))

    # Extrapolate the -20 dBm fundamental line to -10 dBm
    raised = [fundamental + high - level for fundamental, high, level in zip(low.fundamental_dbm, check.input_dbm, low.input_dbm)]
    second = intercepts(check, raised)

    slope = (check.product_dbm[product] - low.product_dbm[product]) / (check.input_dbm[product] - low.input_dbm[product])
    onset_slope = (onset.product_dbm[product] - check.product_dbm[product]) / (onset.input_dbm[product] - check.input_dbm[product])
    return Point(name, tune, spectra, first[product], min(second), slope, onset_slope)


def check_agreement(point):
    """Refuse a point whose intercepts at -20 and -10 dBm differ by more than AGREEMENT_DB."""
    gap = point.check_dbm - point.intercept_dbm
    if abs(gap) > AGREEMENT_DB:
        raise BenchDataError(f"VTUNE {point.tune:g} V: the intercept is {point.intercept_dbm:.2f} dBm from {INTERCEPT_DBM} dBm "
                             f"and {point.check_dbm:.2f} dBm from {CHECK_DBM} dBm, {abs(gap):.2f} dB apart where at most "
                             f"{AGREEMENT_DB:g} dB is allowed; the IM3 rises {point.slope:.2f} dB per dB, not 3, so the line is "
                             "not in its cubic region and the intercept is undecided")


def read_point(folder, name, vdd=None):
    """The spectra of one VTUNE point by level, and its VTUNE, from the data files in folder.

    The point's VTUNE must be its name in volts, or VDD for the point named vdd, and VDD must be vdd
    where signoff tells it.
    """
    spectra, tune = {}, None
    for level in LEVELS_DBM:
        path = Path(folder) / data_name(name, level)
        run = read_run(path)
        wanted = run.supply if name == "vdd" else float(name)
        if abs(run.tune - wanted) > SAME_V:
            raise BenchDataError(f"{path}: VTUNE is {run.tune:g} V where {wanted:g} V was expected")
        if vdd is not None and abs(run.supply - vdd) > SAME_V:
            raise BenchDataError(f"{path}: the deck ran at VDD = {run.supply:g} V where signoff asked for {vdd:g} V")
        if tune is not None and abs(run.tune - tune) > SAME_V:
            raise BenchDataError(f"{path}: VTUNE is {run.tune:g} V where the point's other runs have {tune:g} V")
        tune = run.tune
        spectrum = measure(run)
        check_spectrum(spectrum, level, str(path))
        spectra[level] = spectrum
    return tune, spectra


def iip3_points(folder, vdd=None):
    """The Point of every VTUNE point, in the deck's order, each checked for agreement."""
    points = []
    for name in POINTS:
        tune, spectra = read_point(folder, name, vdd)
        point = evaluate(name, tune, spectra)
        check_agreement(point)
        points.append(point)
    return points


def iip3_figures(points):
    """iip3_dbm, the lowest intercept over VTUNE, with its VTUNE and IM3 slope, the intercepts at the two
    VTUNE ends, and onset_slope_db_per_db, the -10 to -3 dBm slope that departs furthest from 3."""
    by_name = {point.name: point for point in points}
    missing = [name for name in POINTS if name not in by_name]
    if missing:
        raise BenchDataError(f"the results lack the VTUNE point{'s' if len(missing) > 1 else ''} {', '.join(missing)}")
    worst = min(points, key=lambda point: point.intercept_dbm)
    onset = max(points, key=lambda point: abs(point.onset_slope - CUBIC_SLOPE))
    figures = {
        "iip3_dbm": worst.intercept_dbm,
        "iip3_low_dbm": by_name[POINTS[0]].intercept_dbm,
        "iip3_high_dbm": by_name[POINTS[-1]].intercept_dbm,
        "iip3_tune_v": worst.tune,
        "slope_db_per_db": worst.slope,
        "onset_slope_db_per_db": onset.onset_slope,
    }
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchDataError(f"{', '.join(bad)} {'are' if len(bad) > 1 else 'is'} not finite")
    return figures
