"""Trombone bit figures"""

import math
from pathlib import Path

import numpy as np

from suwline.admittance import BenchDataError
from suwline.sparam import DELAY_HZ, S11, S21, S22, SPARAM_SWEEP, band, group_delay, in_db, point, read_response

# Bit states, by the level of B in the data file names
BIT_STATES = {"low": 0, "high": 1}

# Spot frequency of the loss figures, Hz
LOSS_HZ = 10e9


def data_name(state):
    return f"bit_{BIT_STATES[state]}.data"


def read_bit_states(folder, sweep=SPARAM_SWEEP):
    """The Network of each state, from the data files that a bit deck wrote in folder."""
    return {state: read_response(Path(folder) / data_name(state), sweep) for state in BIT_STATES}


def state_figures(response):
    """One state's group delay at 6 GHz and its spread over the band in ps, its worst S11 and S22 over the
    band and its S21 at 10 GHz in dB."""
    inside = band(response.f)
    delay = group_delay(response) * 1e12
    return {
        "delay_ps": float(delay[point(response.f, DELAY_HZ)]),
        "spread_ps": float(np.ptp(delay[inside])),
        "s11_db": float(in_db(response, S11, inside).max()),
        "s22_db": float(in_db(response, S22, inside).max()),
        "s21_db": float(in_db(response, S21, point(response.f, LOSS_HZ))),
    }


def bit_figures(states):
    """step_ps, s11_db, s22_db, loss_db, loss_change_db and delay_spread_ps from the figures of both states."""
    missing = [state for state in BIT_STATES if state not in states]
    if missing:
        raise BenchDataError(f"the figures lack B {' and B '.join(missing)}")
    bad = [f"{name} of B {state}" for state in BIT_STATES for name, value in states[state].items() if not math.isfinite(value)]
    if bad:
        raise BenchDataError(f"{', '.join(bad)} {'are' if len(bad) > 1 else 'is'} not finite")
    low, high = states["low"], states["high"]
    return {
        "step_ps": high["delay_ps"] - low["delay_ps"],
        "s11_db": max(low["s11_db"], high["s11_db"]),
        "s22_db": max(low["s22_db"], high["s22_db"]),
        "loss_db": -min(low["s21_db"], high["s21_db"]),
        "loss_change_db": abs(high["s21_db"] - low["s21_db"]),
        "delay_spread_ps": max(low["spread_ps"], high["spread_ps"]),
    }
