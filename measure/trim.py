"""Figures of the start-up gain trim: its search, the chord gain it sets and the sweep of every code."""

import re
from dataclasses import dataclass

import numpy as np

from measure import MeasureError

BITS = 7
MID_CODE = 2 ** (BITS - 1)
LAST_CODE = 2 ** BITS - 1

# A comparator output between these shares of VDD is not a decision
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8

COMPARISON = re.compile(r"^comparison\s+(\S+)\s+code\s+(\S+)\s+tcmp\s+(\S+)\s+idd\s+(\S+)\s*$", re.M)
FINAL = re.compile(r"^final code\s+(\S+)\s*$", re.M)
PHASE = re.compile(r"^phase\s+([01])\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _number(text, what):
    if not NUMBER.match(text):
        raise MeasureError(f"{what} reads {text!r}, not a number")
    return float(text)


def _code(text, what):
    value = _number(text, what)
    if value != round(value) or not 0 <= value <= LAST_CODE:
        raise MeasureError(f"{what} reads {text}, not a code from 0 to {LAST_CODE}")
    return int(round(value))


@dataclass(frozen=True)
class Search:
    code: int
    trials: list
    decisions: list
    idd_peak: float

    def time_s(self, comparison_s, decision_s):
        """From the first comparison's start to the last decision."""
        return (len(self.trials) - 1) * comparison_s + decision_s


def read_search(log, vdd):
    """The successive approximation as the search bench echoed it, checked bit by bit."""
    rows = COMPARISON.findall(log)
    if len(rows) != BITS:
        raise MeasureError(f"the search echoed {len(rows)} comparisons, not {BITS}")
    code, trials, decisions, idd = 0, [], [], []
    for index, (count, trial_text, tcmp_text, idd_text) in enumerate(rows):
        if _number(count, "comparison count") != index:
            raise MeasureError(f"comparison {count} is echoed in place {index}")
        trial = _code(trial_text, f"comparison {index}'s code")
        if trial != code + 2 ** (BITS - 1 - index):
            raise MeasureError(f"comparison {index} tried code {trial}, the search's next trial is "
                               f"{code + 2 ** (BITS - 1 - index)}")
        tcmp = _number(tcmp_text, f"comparison {index}'s comparator")
        if LOGIC_LOW * vdd < tcmp < LOGIC_HIGH * vdd:
            raise MeasureError(f"comparison {index} at code {trial} reads TCMP = {tcmp:.4g} V, "
                               f"no logic level of a {vdd:g} V supply")
        keep = tcmp >= LOGIC_HIGH * vdd
        if keep:
            code = trial
        trials.append(trial)
        decisions.append(keep)
        idd.append(-_number(idd_text, f"comparison {index}'s supply current"))
    found = FINAL.search(log)
    if not found:
        raise MeasureError("the search echoed no final code")
    final = _code(found[1], "the final code")
    if final != code:
        raise MeasureError(f"the search ended on code {final}, its decisions give {code}")
    return Search(code, trials, decisions, max(idd))


@dataclass(frozen=True)
class Phases:
    io: tuple
    it: tuple
    ib: tuple
    irp: tuple
    iref: float


def read_phases(log):
    """Currents of the two DC runs at the final code: Io, It, IB_test, Iref and the IREF pin's current."""
    rows = {int(row[0]): [_number(value, f"phase {row[0]} current") for value in row[1:]] for row in PHASE.findall(log)}
    if sorted(rows) != [0, 1]:
        raise MeasureError(f"the bench echoed the phases {sorted(rows)}, not 0 and 1")
    columns = list(zip(rows[0], rows[1]))
    return Phases(io=columns[0], it=columns[1], ib=columns[2], irp=columns[3], iref=0.5 * sum(columns[4]))


def chord_gain(phases):
    """k_trim = (Io(+It) - Io(-It)) / ((It+ - It-) * IB_test), from the measured currents."""
    swing = phases.it[0] - phases.it[1]
    ib = 0.5 * (phases.ib[0] + phases.ib[1])
    if not swing > 0:
        raise MeasureError(f"the test Iin runs from {phases.it[0]:.4g} to {phases.it[1]:.4g} A, not from + to -")
    if not ib > 0:
        raise MeasureError(f"IB_test reads {ib:.4g} A")
    return (phases.io[0] - phases.io[1]) / (swing * ib)


def nominal_gain(iref, high):
    """k_nom = 1/(20 I_IREF) in the high range, five times that in the low."""
    if not iref > 0:
        raise MeasureError(f"the IREF pin's current reads {iref:.4g} A")
    return (1.0 if high else 5.0) / (20.0 * iref)


def code_margin(code):
    """Steps from the code to the nearer end of the range."""
    return min(code, LAST_CODE - code)


@dataclass(frozen=True)
class Sweep:
    down: float
    up: float
    step_pct: float
    monotonic: float
    k_mid: float


def staircase(time, columns, hold, ends, codes=LAST_CODE + 1):
    """Values read twice in every code's hold: (plus, minus) dicts of arrays, one entry a code.

    The code steps every hold from t = 0, with Iin at +It when the first reading ends and -It when the
    second does; ends gives those two times as shares of the hold. Each reading is taken a hundredth of a
    hold before its end.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or time[-1] < codes * hold * (1 - 0.005 / codes):
        raise MeasureError(f"the staircase ends at {time[-1] * 1e6 if len(time) else 0:.4g} us, "
                           f"{codes} codes need {codes * hold * 1e6:.4g} us")
    starts = np.arange(codes) * hold
    readings = []
    for end in ends:
        at = starts + (end - 0.01) * hold
        readings.append({name: np.interp(at, time, np.asarray(values, dtype=float)) for name, values in columns.items()})
    return readings


def sweep_gain(plus, minus, currents):
    """k_trim at every code from the values at +It and at -It, currents naming Io, Iin and IB."""
    io, it, ib = currents[:3]
    if len(plus[io]) != LAST_CODE + 1 or len(minus[io]) != LAST_CODE + 1:
        raise MeasureError(f"the sweep holds {len(plus[io])} and {len(minus[io])} codes, not {LAST_CODE + 1}")
    swing = plus[it] - minus[it]
    current = 0.5 * (plus[ib] + minus[ib])
    if np.any(swing <= 0) or np.any(current <= 0):
        raise MeasureError("the test Iin or IB_test has the wrong sign at some code")
    return (plus[io] - minus[io]) / (swing * current)


def code_sweep(k):
    """Range, step and monotonicity of k_trim over every code."""
    k = np.asarray(k, dtype=float)
    if len(k) != LAST_CODE + 1:
        raise MeasureError(f"the sweep holds {len(k)} codes, not {LAST_CODE + 1}")
    k_mid = k[MID_CODE]
    steps = np.diff(k)
    if steps.mean() <= 0:
        raise MeasureError("k_trim falls with the code")
    return Sweep(down=float(k.min() / k_mid), up=float(k.max() / k_mid),
                 step_pct=float(100 * np.abs(steps).max() / k_mid),
                 monotonic=float(steps.min() / steps.mean()), k_mid=float(k_mid))


@dataclass(frozen=True)
class OffsetFit:
    k: float
    a: float
    c: float


def offset_fit(iin, ib, io):
    """Least squares of Io = k*Iin*IB + a*IB + c."""
    iin, ib, io = (np.asarray(values, dtype=float).ravel() for values in (iin, ib, io))
    if not len(iin) == len(ib) == len(io) or len(iin) < 3:
        raise MeasureError(f"the grid holds {len(iin)}, {len(ib)} and {len(io)} values")
    basis = np.column_stack([iin * ib, ib, np.ones_like(ib)])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("the grid does not set k, a and c apart")
    (k, a, c), *_ = np.linalg.lstsq(basis, io, rcond=None)
    return OffsetFit(float(k), float(a), float(c))
