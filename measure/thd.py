"""Harmonic distortion of a periodic record."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.waveform import resample

PERIOD_TOLERANCE = 1e-6
STEP_TOLERANCE = 1e-6
FUNDAMENTAL_FLOOR = 1e-9


@dataclass(frozen=True)
class Distortion:
    thd_dbc: float
    fundamental: float
    levels_dbc: dict
    periods: int


def _sample_step(count, step, time):
    if (step is None) == (time is None):
        raise MeasureError("give either the sample step or the time of every sample")
    if time is None:
        if not (np.isfinite(step) and step > 0):
            raise MeasureError(f"sample step must be positive, got {step}")
        return float(step)

    time = np.asarray(time, dtype=float).ravel()
    if len(time) != count:
        raise MeasureError(f"record has {count} values, time has {len(time)}")
    if not np.all(np.isfinite(time)):
        raise MeasureError(f"time has {np.count_nonzero(~np.isfinite(time))} values that are not finite")
    differences = np.diff(time)
    if np.any(differences <= 0):
        raise MeasureError("time is not strictly increasing")

    # Compare every step with the mean step over the record
    step = (time[-1] - time[0]) / (count - 1)
    if np.max(np.abs(differences - step)) > STEP_TOLERANCE * step:
        raise MeasureError(
            f"time is not uniform, steps run from {np.min(differences):.6g} to {np.max(differences):.6g} s "
            f"(resample it first)")
    return float(step)


def thd(values, frequency, harmonics=9, step=None, time=None):
    """THD of a coherent record over harmonics 2 to `harmonics`, in dBc of the fundamental.

    The record holds N samples and is taken to be N steps long, so the sample that closes the
    last period must be left out. It must hold a whole number of periods of `frequency`, at
    least two, within 1e-6 of a period. The fundamental and every harmonic then fall exactly on
    a bin, and the bins are read without a window. A record that misses a whole number of
    periods is refused with MeasureError and is never windowed, so trim it to whole periods
    first (transient_thd does this for a transient).
    """
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise MeasureError(f"highest harmonic must be a whole number of at least 2, got {harmonics}")
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"fundamental frequency must be positive, got {frequency}")

    values = np.asarray(values, dtype=float).ravel()
    count = len(values)
    if count == 0:
        raise MeasureError("record is empty")
    if not np.all(np.isfinite(values)):
        bad = np.flatnonzero(~np.isfinite(values))
        raise MeasureError(f"record has {len(bad)} values that are not finite, the first at sample {bad[0]}")
    if count < 4 * harmonics + 1:
        raise MeasureError(
            f"record of {count} samples is too short for harmonic {harmonics}, "
            f"which needs at least {4 * harmonics + 1}")
    step = _sample_step(count, step, time)

    # Place the fundamental on the frequency grid
    resolution = 1.0 / (count * step)
    periods = frequency / resolution
    if periods <= 1 + PERIOD_TOLERANCE:
        raise MeasureError(
            f"fundamental {frequency:.6g} Hz is at or below the resolution {resolution:.6g} Hz "
            f"of the {count}-sample record, which must hold at least two periods")
    whole = int(round(periods))
    if abs(periods - whole) > PERIOD_TOLERANCE:
        raise MeasureError(
            f"record holds {periods:.6f} periods of {frequency:.6g} Hz, not a whole number "
            f"within {PERIOD_TOLERANCE:g}")

    # Refuse a harmonic at or above Nyquist
    nyquist = 0.5 / step
    for order in range(2, harmonics + 1):
        if 2 * order * whole >= count:
            remedy = "sample faster" if order == 2 else f"ask for at most {order - 1} harmonics or sample faster"
            raise MeasureError(
                f"harmonic {order} at {order * frequency:.6g} Hz is at or above Nyquist {nyquist:.6g} Hz, "
                f"{remedy}")

    # Read the bins
    spectrum = np.abs(np.fft.rfft(values))
    carrier = spectrum[whole]
    fundamental = 2.0 * carrier / count
    if not fundamental > FUNDAMENTAL_FLOOR * np.max(np.abs(values)):
        raise MeasureError(f"no fundamental at {frequency:.6g} Hz (amplitude {fundamental:.6g})")
    orders = np.arange(2, harmonics + 1)
    magnitudes = spectrum[orders * whole]

    # Report a harmonic that is exactly zero as -inf dBc
    with np.errstate(divide="ignore"):
        levels = 20.0 * np.log10(magnitudes / carrier)
        total = 10.0 * np.log10(np.sum(magnitudes**2) / carrier**2)
    return Distortion(
        thd_dbc=float(total),
        fundamental=float(fundamental),
        levels_dbc={int(order): float(level) for order, level in zip(orders, levels)},
        periods=whole,
    )


def transient_thd(time, signal, frequency, start, periods=None, samples_per_period=256, harmonics=9):
    """THD of a transient from start over whole periods, resampled to samples_per_period a period.

    Without periods, every whole period between start and the end of the record is taken.
    Linear interpolation of an uneven simulator grid adds distortion of its own, so keep the
    maximum transient step at a 200th of a period or less to stay below -100 dBc.
    """
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"fundamental frequency must be positive, got {frequency}")
    if isinstance(samples_per_period, bool) or not isinstance(samples_per_period, (int, np.integer)) \
            or samples_per_period < 2:
        raise MeasureError(f"samples a period must be a whole number of at least 2, got {samples_per_period}")
    step = 1.0 / (frequency * samples_per_period)
    grid, resampled = resample(time, signal, step=step, start=start)

    # Count the whole periods after start
    end = float(np.asarray(time, dtype=float).ravel()[-1])
    if periods is None:
        periods = int(np.floor((end - start) * frequency + PERIOD_TOLERANCE))
    if isinstance(periods, bool) or not isinstance(periods, (int, np.integer)) or periods < 1:
        raise MeasureError(f"record from {start:.6g} s holds no whole period of {frequency:.6g} Hz")

    # Drop the sample that closes the last period, since it repeats the first
    count = periods * samples_per_period
    if len(grid) < count:
        raise MeasureError(
            f"record ends at {end:.6g} s, before {periods} periods from {start:.6g} s")
    return thd(resampled[:count], frequency, harmonics, step=step)


def along_sine(setting, values, center, amplitude, samples):
    """One period of a DC curve read point by point at the settings center + amplitude*sin(2*pi*n/samples).

    The curve is interpolated linearly, so give it at least a hundred points over the swing.
    """
    setting = np.asarray(setting, dtype=float).ravel()
    values = np.asarray(values, dtype=float).ravel()
    if len(setting) != len(values):
        raise MeasureError(f"curve has {len(setting)} settings and {len(values)} values")
    if len(setting) < 2:
        raise MeasureError(f"curve has {len(setting)} points, it needs at least two")
    if not (np.all(np.isfinite(setting)) and np.all(np.isfinite(values))):
        raise MeasureError("curve has values that are not finite")
    if np.any(np.diff(setting) <= 0):
        raise MeasureError("curve settings are not strictly increasing")
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 8:
        raise MeasureError(f"samples must be a whole number of at least 8, got {samples}")
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise MeasureError(f"sine amplitude must be positive, got {amplitude}")

    # Refuse a sine that leaves the swept span
    span = setting[-1] - setting[0]
    low, high = center - amplitude, center + amplitude
    if low < setting[0] - 1e-9 * span or high > setting[-1] + 1e-9 * span:
        raise MeasureError(f"sine from {low:.6g} to {high:.6g} leaves the curve's span "
                           f"{setting[0]:.6g} to {setting[-1]:.6g}")

    phase = 2.0 * np.pi * np.arange(samples) / samples
    return np.interp(center + amplitude * np.sin(phase), setting, values)


def second_harmonic(record):
    """In-phase second harmonic over the fundamental of one period read along a sine.

    The figure is positive where the curve steepens as the setting rises (expansion) and negative
    where it flattens (compression). It keeps its sign through an inverting stage, so to first order
    the figures of the stages of a chain add up to that of the chain.
    """
    record = np.asarray(record, dtype=float).ravel()
    count = len(record)
    if count < 8:
        raise MeasureError(f"record of {count} samples is too short, it needs at least 8")
    if not np.all(np.isfinite(record)):
        raise MeasureError("record has values that are not finite")

    # Sine part of the fundamental and cosine part of the second harmonic
    spectrum = np.fft.rfft(record)
    fundamental = -2.0 * spectrum[1].imag / count
    second = 2.0 * spectrum[2].real / count
    if not abs(fundamental) > FUNDAMENTAL_FLOOR * max(np.max(np.abs(record)), 1e-300):
        raise MeasureError(f"no fundamental in phase with the sine (amplitude {fundamental:.6g})")
    return float(-second / fundamental)
