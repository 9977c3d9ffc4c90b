"""Gain drift over temperature."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError

# Treat temperatures closer than this as one point
SAME_TEMP = 1e-6


@dataclass
class Drift:
    temp: np.ndarray
    k: np.ndarray
    k_reference: float
    ib_reference: float

    @property
    def ratio(self):
        return self.k / self.k_reference


def _vectors(*columns):
    columns = [np.asarray(values, dtype=float).ravel() for values in columns]
    lengths = {len(values) for values in columns}
    if len(lengths) != 1:
        raise MeasureError(f"unequal column lengths: {' '.join(str(len(values)) for values in columns)}")
    return columns


def halves(level):
    """Masks of the rows at the lower and at the higher of exactly two levels."""
    levels = np.unique(level)
    if len(levels) != 2:
        found = " ".join(f"{value:.6g}" for value in levels[:5])
        raise MeasureError(f"the level column holds {len(levels)} levels ({found}), it needs exactly two")
    return level == levels[0], level == levels[1]


def gain_drift(temp, level, iin, ib, io, reference):
    """k(T) from the Io step over the Iin step at each temperature, with k at the reference by interpolation."""
    temp, level, iin, ib, io = _vectors(temp, level, iin, ib, io)
    low, high = halves(level)

    # Pair the two halves by temperature
    low_order = np.argsort(temp[low], kind="stable")
    high_order = np.argsort(temp[high], kind="stable")
    temp_low = temp[low][low_order]
    temp_high = temp[high][high_order]
    if len(temp_low) != len(temp_high) or np.any(np.abs(temp_low - temp_high) > SAME_TEMP):
        raise MeasureError(f"the halves hold different temperatures ({len(temp_low)} rows at the low level, "
                           f"{len(temp_high)} at the high level)")
    if len(temp_low) < 2:
        raise MeasureError("a drift needs at least two temperatures")
    if np.any(np.diff(temp_low) <= SAME_TEMP):
        repeated = temp_low[1:][np.diff(temp_low) <= SAME_TEMP][0]
        raise MeasureError(f"temperature {repeated:.6g} appears more than once in a half")
    if not temp_low[0] <= reference <= temp_low[-1]:
        raise MeasureError(f"reference {reference:.6g} C is outside the swept span "
                           f"{temp_low[0]:.6g} to {temp_low[-1]:.6g} C")

    # Take the slope between the halves, which removes the output offset
    step = iin[high][high_order] - iin[low][low_order]
    ib_full = ib[high][high_order]
    if np.any(step == 0):
        raise MeasureError(f"the Iin step is zero at {temp_low[step == 0][0]:.6g} C")
    if np.any(ib_full == 0):
        raise MeasureError(f"IB is zero at {temp_low[ib_full == 0][0]:.6g} C")
    k = (io[high][high_order] - io[low][low_order]) / (step * ib_full)
    if np.any(k <= 0):
        raise MeasureError(f"k is {k[k <= 0][0]:.6g} 1/A at {temp_low[k <= 0][0]:.6g} C, not positive")

    return Drift(temp=temp_low, k=k,
                 k_reference=float(np.interp(reference, temp_low, k)),
                 ib_reference=float(np.interp(reference, temp_low, ib_full)))


def worst(drifts):
    """Largest |k(T)/k(Tref) - 1| in %, its temperature and the index of its drift."""
    if not drifts:
        raise MeasureError("no drift to judge")
    deviations = [np.abs(drift.ratio - 1.0) * 100.0 for drift in drifts]
    index = max(range(len(drifts)), key=lambda number: float(np.max(deviations[number])))
    at = int(np.argmax(deviations[index]))
    return float(deviations[index][at]), float(drifts[index].temp[at]), index
