"""Gain fits of the product Iin*IB."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError

SPAN_TOLERANCE = 0.01


@dataclass
class Nonlinearity:
    k: float
    worst_pct_fs: float
    iin_at_worst: float
    ib_at_worst: float


def _vectors(iin, ib, io):
    iin, ib, io = (np.asarray(values, dtype=float).ravel() for values in (iin, ib, io))
    if not (len(iin) == len(ib) == len(io)):
        raise MeasureError(f"unequal lengths: iin {len(iin)}, ib {len(ib)}, io {len(io)}")
    if len(iin) == 0:
        raise MeasureError("no points to fit")
    return iin, ib, io


def check_grid(iin, ib, levels, iin_span, ib_span):
    """Fail unless a DC grid holds every point that its sweep asks for and reaches both ends of each span.

    levels is the number of Iin and IB settings, and each span is the (lowest, highest) current
    that the sweep sets, within SPAN_TOLERANCE of the highest.
    """
    iin = np.asarray(iin, dtype=float).ravel()
    ib = np.asarray(ib, dtype=float).ravel()
    columns, rows = levels
    if len(iin) != columns * rows or len(ib) != columns * rows:
        raise MeasureError(f"the grid holds {len(iin)} points, the sweep asks for {columns} x {rows} = {columns * rows}")

    # Check that each input reaches both ends of its span
    for name, values, (lowest, highest) in (("Iin", iin, iin_span), ("IB", ib, ib_span)):
        tolerance = SPAN_TOLERANCE * abs(highest)
        if abs(np.min(values) - lowest) > tolerance or abs(np.max(values) - highest) > tolerance:
            raise MeasureError(
                f"{name} runs from {np.min(values) * 1e6:.4g} to {np.max(values) * 1e6:.4g} uA, "
                f"the sweep asks for {lowest * 1e6:.4g} to {highest * 1e6:.4g} uA")


def product_fit(iin, ib, io):
    iin, ib, io = _vectors(iin, ib, io)
    product = iin * ib
    denominator = float(np.sum(product * product))
    if denominator == 0.0:
        raise MeasureError("iin*ib is zero at every point, gain is undefined")
    return float(np.sum(io * product)) / denominator


def nonlinearity(iin, ib, io, full_scale):
    if not full_scale > 0:
        raise MeasureError(f"full scale must be positive, got {full_scale}")
    iin, ib, io = _vectors(iin, ib, io)
    k = product_fit(iin, ib, io)

    # Find the largest absolute residual
    deviation = np.abs(io - k * iin * ib)
    worst = int(np.argmax(deviation))
    return Nonlinearity(
        k=k,
        worst_pct_fs=float(deviation[worst]) / full_scale * 100.0,
        iin_at_worst=float(iin[worst]),
        ib_at_worst=float(ib[worst]),
    )


def ratio_error_pct(k_low, k_high, design):
    if k_high == 0 or design == 0:
        raise MeasureError(f"ratio undefined for k_high {k_high}, design {design}")
    return (k_low / k_high / design - 1.0) * 100.0


def gain_ratio(k, k_nominal):
    if k_nominal == 0:
        raise MeasureError("nominal gain is zero")
    return k / k_nominal
