"""Fitted surface, pins and pole of the conveyor model."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.fit import product_fit
from measure.table import read_table

ROOT_GUARD = 1e-3
FLAT_DB = 0.1
PIN_COLUMNS = ["i(vin_sense)", "i(vib_sense)", "i(vout_sense)"]
VOLTAGE_COLUMNS = ["v(iin)", "v(vmid)", "v(ib)"]


def guarded_root(y, guard=ROOT_GUARD):
    """sqrt(y) with y first passed through a smooth max(y, 0), as the model writes it."""
    y = np.asarray(y, dtype=float)
    return np.sqrt(0.5 * (y + np.sqrt(y * y + guard * guard)))


@dataclass(frozen=True)
class Surface:
    """Io = k Iin (IB (1 + p1 x + p2 y + p3 x y) + ib_offset) + a y + b sqrt(y), x = Iin/Iin,FS and y = IB/IB,FS."""

    k: float
    p1: float
    p2: float
    p3: float
    ib_offset: float
    a: float
    b: float
    iin_full_scale: float
    ib_full_scale: float

    def evaluate(self, iin, ib):
        iin = np.asarray(iin, dtype=float)
        ib = np.asarray(ib, dtype=float)
        x = iin / self.iin_full_scale
        y = ib / self.ib_full_scale
        shape = 1.0 + self.p1 * x + self.p2 * y + self.p3 * x * y
        return self.k * iin * (ib * shape + self.ib_offset) + self.offset(ib)

    def offset(self, ib):
        y = np.asarray(ib, dtype=float) / self.ib_full_scale
        return self.a * y + self.b * guarded_root(y)

    def gain(self, iin, ib):
        """Best-fit k of the product part alone over the given points."""
        iin = np.asarray(iin, dtype=float).ravel()
        ib = np.asarray(ib, dtype=float).ravel()
        return product_fit(iin, ib, self.evaluate(iin, ib) - self.offset(ib))


def finite_vectors(**named):
    vectors = {}
    for name, values in named.items():
        values = np.asarray(values, dtype=float).ravel()
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds a value that is not finite")
        vectors[name] = values
    lengths = {len(values) for values in vectors.values()}
    if len(lengths) != 1:
        raise MeasureError("unequal lengths: " + ", ".join(f"{name} {len(values)}" for name, values in vectors.items()))
    return vectors.values()


def fit_surface(iin, ib, io, iin_full_scale, ib_full_scale):
    """Least-squares fit of the seven-term surface to a DC grid."""
    if not (iin_full_scale > 0 and ib_full_scale > 0):
        raise MeasureError(f"full scales must be positive, got {iin_full_scale} and {ib_full_scale}")
    iin, ib, io = finite_vectors(iin=iin, ib=ib, io=io)
    x = iin / iin_full_scale
    y = ib / ib_full_scale

    # Check that the grid spans both inputs and holds Iin = 0
    if len(np.unique(np.round(x, 3))) < 3 or len(np.unique(np.round(y, 3))) < 3:
        raise MeasureError("the grid needs at least three levels of Iin and of IB")
    if not np.any(np.abs(x) < 1e-3):
        raise MeasureError("the grid holds no point at Iin = 0, so the offset is not fitted")

    # Solve with every column scaled to unit size
    product = iin * ib
    basis = np.column_stack([product, product * x, product * y, product * x * y, iin, y, guarded_root(y)])
    size = np.max(np.abs(basis), axis=0)
    if np.any(size == 0.0):
        raise MeasureError("a term of the surface is zero at every point")
    solution, _, rank, _ = np.linalg.lstsq(basis / size, io, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError(f"the grid determines only {rank} of the {basis.shape[1]} terms")

    c0, c1, c2, c3, c4, a, b = solution / size
    if not c0 > 0:
        raise MeasureError(f"fitted gain {c0:.6g} is not positive")
    return Surface(k=float(c0), p1=float(c1 / c0), p2=float(c2 / c0), p3=float(c3 / c0), ib_offset=float(c4 / c0),
                   a=float(a), b=float(b),
                   iin_full_scale=float(iin_full_scale), ib_full_scale=float(ib_full_scale))


def fit_line(current, voltage):
    """Voltage offset and slope resistance of a pin, V = offset + r I."""
    current, voltage = finite_vectors(current=current, voltage=voltage)
    if len(current) < 2 or np.ptp(current) == 0.0:
        raise MeasureError("a pin line needs at least two different currents")
    slope, offset = np.polyfit(current, voltage, 1)
    if not slope > 0:
        raise MeasureError(f"pin slope {slope:.6g} ohm is not positive")
    return float(offset), float(slope)


def reference_gain(frequency, gain, reference):
    """|gain| at the reference frequency, log-interpolated, once the decade under it is shown flat.

    Every point from a tenth of the reference up to the reference must lie within FLAT_DB of that
    value, so that the reference sits under every pole of the path and a droop at low frequency
    cannot move it.
    """
    frequency, gain = finite_vectors(frequency=frequency, gain=gain)
    if len(frequency) < 2:
        raise MeasureError("an AC sweep needs at least two points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("AC frequencies must be positive and increasing")
    if not reference > 0:
        raise MeasureError(f"reference frequency must be positive, got {reference}")
    if frequency[0] > reference / 10 * (1 + 1e-9) or frequency[-1] <= reference:
        raise MeasureError(
            f"the sweep from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz must start a decade under the reference "
            f"{reference:.6g} Hz and pass it")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0.0):
        raise MeasureError("the gain is zero at some frequency")

    # Check the decade under the reference against the reference gain
    level = 10.0 ** np.interp(np.log10(reference), np.log10(frequency), np.log10(magnitude))
    decade = (frequency >= reference / 10 * (1 - 1e-9)) & (frequency <= reference)
    spread = np.max(np.abs(20.0 * np.log10(magnitude[decade] / level)))
    if spread > FLAT_DB:
        raise MeasureError(
            f"the gain moves by {spread:.3g} dB in the decade under {reference:.6g} Hz, so the reference "
            f"is not under every pole")
    return float(level)


def corner_frequency(frequency, gain, reference):
    """Frequency where |gain| first falls 3 dB below its value at the reference, log-interpolated."""
    corner_level = reference_gain(frequency, gain, reference) / np.sqrt(2.0)
    frequency, gain = finite_vectors(frequency=frequency, gain=gain)
    magnitude = np.abs(gain)

    # Find the first point past the reference under the corner level
    below = np.flatnonzero((magnitude < corner_level) & (frequency > reference))
    if len(below) == 0:
        raise MeasureError(f"the gain never falls 3 dB below its value at {reference:.6g} Hz")

    # Interpolate in log frequency and dB between the straddling points
    high = int(below[0])
    low = high - 1
    db = 20.0 * np.log10(magnitude[[low, high]] / corner_level)
    share = db[0] / (db[0] - db[1])
    log_f = np.log10(frequency[low]) + share * (np.log10(frequency[high]) - np.log10(frequency[low]))
    return float(10.0 ** log_f)


def same_points(model, transistors, tolerance, label, columns=PIN_COLUMNS[:2]):
    """Fail unless the model and transistor grid tables step through the same input currents."""
    for column in columns:
        if len(model[column]) != len(transistors[column]):
            raise MeasureError(f"{label}: grids differ in length, model {len(model[column])}, "
                               f"transistors {len(transistors[column])}")
        if not np.allclose(model[column], transistors[column], rtol=0, atol=tolerance):
            raise MeasureError(f"{label}: the model and transistor grids do not meet at the same {column}")


def worst_difference_pct(model, transistors, full_scale):
    """Largest |model - transistors| in % of full scale."""
    if not full_scale > 0:
        raise MeasureError(f"full scale must be positive, got {full_scale}")
    model, transistors = finite_vectors(model=model, transistors=transistors)
    if len(model) == 0:
        raise MeasureError("no points to compare")
    return float(np.max(np.abs(model - transistors))) / full_scale * 100.0


@dataclass(frozen=True)
class RangeFit:
    surface: Surface
    gain: float
    residual_pct_fs: float
    rin_ohm: float
    vib_v: float
    rib_ohm: float


def fit_table(path, iin_full_scale, ib_full_scale, full_scale):
    """Surface and pins of one range from a DC grid table of pin currents and voltages."""
    table = read_table(path, PIN_COLUMNS + VOLTAGE_COLUMNS)
    iin, ib, io = (table[column] for column in PIN_COLUMNS)
    surface = fit_surface(iin, ib, io, iin_full_scale, ib_full_scale)
    residual = worst_difference_pct(surface.evaluate(iin, ib), io, full_scale)

    # Fit the input pin over the points that carry current
    driven = iin > 0.05 * iin_full_scale
    if np.count_nonzero(driven) < 2:
        raise MeasureError(f"{path}: fewer than two points with Iin above 5 % of full scale")
    _, rin = fit_line(iin[driven], table["v(iin)"][driven] - table["v(vmid)"][driven])
    vib, rib = fit_line(ib, table["v(ib)"])
    return RangeFit(surface, surface.gain(iin, ib), residual, rin, vib, rib)
