"""Tests of the THD measurement."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.thd import thd, transient_thd

FREQUENCY = 10e3
SAMPLES_PER_PERIOD = 128
STEP = 1.0 / (FREQUENCY * SAMPLES_PER_PERIOD)
AMPLITUDE = 25e-6


def tone(harmonics=None, periods=8, samples_per_period=SAMPLES_PER_PERIOD, offset=0.0, shifts=None):
    """Sine of AMPLITUDE plus harmonics given as {order: relative amplitude}."""
    phase = 2.0 * np.pi * np.arange(periods * samples_per_period) / samples_per_period
    values = offset + AMPLITUDE * np.sin(phase)
    for order, relative in (harmonics or {}).items():
        shift = (shifts or {}).get(order, 0.0)
        values += relative * AMPLITUDE * np.sin(order * phase + shift)
    return values


def dbc(level):
    return 10.0 ** (level / 20.0)


def test_second_harmonic():
    result = thd(tone({2: dbc(-50)}), FREQUENCY, step=STEP)

    assert result.thd_dbc == pytest.approx(-50.0, abs=0.01)
    assert result.levels_dbc[2] == pytest.approx(-50.0, abs=0.01)
    assert result.levels_dbc[3] < -200.0
    assert result.fundamental == pytest.approx(AMPLITUDE, rel=1e-9)
    assert result.periods == 8


def test_third_harmonic():
    result = thd(tone({3: dbc(-60)}), FREQUENCY, step=STEP)

    assert result.thd_dbc == pytest.approx(-60.0, abs=0.01)
    assert result.levels_dbc[3] == pytest.approx(-60.0, abs=0.01)
    assert result.levels_dbc[2] < -200.0


@pytest.mark.parametrize("second, third", [(-50.0, -70.0), (-70.0, -50.0)])
def test_unequal_harmonics_in_both_orders(second, third):
    result = thd(tone({2: dbc(second), 3: dbc(third)}), FREQUENCY, step=STEP)

    assert result.thd_dbc == pytest.approx(10.0 * math.log10(1e-5 + 1e-7), abs=0.01)
    assert result.levels_dbc[2] == pytest.approx(second, abs=0.01)
    assert result.levels_dbc[3] == pytest.approx(third, abs=0.01)
    assert sorted(result.levels_dbc) == list(range(2, 10))


def test_double_harmonic_shows_six_db():
    single = thd(tone({2: 1e-3}), FREQUENCY, step=STEP)
    double = thd(tone({2: 2e-3}), FREQUENCY, step=STEP)

    assert double.thd_dbc - single.thd_dbc == pytest.approx(6.0206, abs=0.001)
    assert double.levels_dbc[2] - single.levels_dbc[2] == pytest.approx(6.0206, abs=0.001)


def test_offset_and_phase_leave_thd_unchanged():
    harmonics = {2: dbc(-50), 3: dbc(-70), 5: dbc(-80)}
    plain = thd(tone(harmonics), FREQUENCY, step=STEP)
    moved = thd(tone(harmonics, offset=25e-6, shifts={2: 0.7, 3: 2.1, 5: -1.3}), FREQUENCY, step=STEP)

    assert moved.thd_dbc == pytest.approx(plain.thd_dbc, abs=1e-6)
    for order in harmonics:
        assert moved.levels_dbc[order] == pytest.approx(plain.levels_dbc[order], abs=1e-6)
    assert moved.fundamental == pytest.approx(AMPLITUDE, rel=1e-9)


def test_clean_record_resolves_minus_100_dbc():
    assert thd(tone(), FREQUENCY, step=STEP).thd_dbc < -200.0

    result = thd(tone({2: dbc(-100), 9: dbc(-110)}), FREQUENCY, step=STEP)

    assert result.thd_dbc == pytest.approx(10.0 * math.log10(1e-10 + 1e-11), abs=0.01)
    assert result.levels_dbc[9] == pytest.approx(-110.0, abs=0.01)


def test_time_vector_gives_the_same_figure():
    values = tone({2: dbc(-50), 3: dbc(-70)})
    time = 3e-3 + STEP * np.arange(len(values))

    by_step = thd(values, FREQUENCY, step=STEP)
    by_time = thd(values, FREQUENCY, time=time)

    assert by_time.thd_dbc == pytest.approx(by_step.thd_dbc, abs=1e-6)
    assert by_time.fundamental == pytest.approx(by_step.fundamental, rel=1e-9)


def test_non_coherent_record_is_refused():
    values = tone({2: dbc(-50)}, periods=9)[: 8 * SAMPLES_PER_PERIOD + SAMPLES_PER_PERIOD // 4]

    with pytest.raises(MeasureError, match=r"8\.250000 periods .* not a whole number"):
        thd(values, FREQUENCY, step=STEP)


def test_closing_sample_is_refused():
    values = tone({2: dbc(-50)}, periods=9)[: 8 * SAMPLES_PER_PERIOD + 1]

    with pytest.raises(MeasureError, match="not a whole number"):
        thd(values, FREQUENCY, step=STEP)


def test_miss_within_tolerance_is_read():
    # Stretch the step so the record misses eight periods by 2e-7 of a period
    count = 8 * SAMPLES_PER_PERIOD
    step = (8 + 2e-7) / (FREQUENCY * count)
    phase = 2.0 * np.pi * FREQUENCY * step * np.arange(count)
    values = np.sin(phase) + dbc(-50) * np.sin(2 * phase)

    assert thd(values, FREQUENCY, step=step).thd_dbc == pytest.approx(-50.0, abs=0.01)


def test_harmonic_at_nyquist_is_refused():
    values = tone({2: dbc(-50)}, samples_per_period=16)
    step = 1.0 / (FREQUENCY * 16)

    with pytest.raises(MeasureError, match="harmonic 8 .* at or above Nyquist"):
        thd(values, FREQUENCY, harmonics=9, step=step)
    assert thd(values, FREQUENCY, harmonics=7, step=step).thd_dbc == pytest.approx(-50.0, abs=0.01)


def test_second_harmonic_above_nyquist_is_refused():
    with pytest.raises(MeasureError, match="harmonic 2 .* sample faster"):
        thd(tone(samples_per_period=3, periods=6), FREQUENCY, harmonics=2, step=1.0 / (FREQUENCY * 3))


def nonuniform_time():
    time = STEP * np.arange(8 * SAMPLES_PER_PERIOD)
    time[100] += 0.3 * STEP
    return time


BROKEN = {
    "empty": (dict(values=[]), "empty"),
    "nan": (dict(values=np.where(np.arange(1024) == 40, np.nan, tone())), "not finite, the first at sample 40"),
    "inf": (dict(values=np.where(np.arange(1024) == 7, np.inf, tone())), "not finite"),
    "short": (dict(values=tone()[:20]), "too short"),
    "zero_frequency": (dict(frequency=0.0), "must be positive"),
    "negative_frequency": (dict(frequency=-FREQUENCY), "must be positive"),
    "zero_record": (dict(values=np.zeros(1024)), "no fundamental"),
    "offset_only": (dict(values=np.full(1024, 25e-6)), "no fundamental"),
    "harmonic_only": (dict(values=AMPLITUDE * np.sin(4 * np.pi * np.arange(1024) / 128)), "no fundamental"),
    "one_period": (dict(frequency=FREQUENCY / 8), "at or below the resolution"),
    "below_resolution": (dict(frequency=FREQUENCY / 16), "at or below the resolution"),
    "time_length": (dict(step=None, time=STEP * np.arange(1000)), "1024 values, time has 1000"),
    "time_nonuniform": (dict(step=None, time=nonuniform_time()), "not uniform"),
    "time_decreasing": (dict(step=None, time=-STEP * np.arange(1024)), "not strictly increasing"),
    "time_repeated": (dict(step=None, time=np.repeat(STEP * np.arange(512), 2)), "not strictly increasing"),
    "time_nan": (dict(step=None, time=np.where(np.arange(1024) == 3, np.nan, STEP * np.arange(1024))),
                 "not finite"),
    "step_and_time": (dict(time=STEP * np.arange(1024)), "either"),
    "no_step": (dict(step=None), "either"),
    "zero_step": (dict(step=0.0), "must be positive"),
    "one_harmonic": (dict(harmonics=1), "at least 2"),
    "fractional_harmonic": (dict(harmonics=2.5), "at least 2"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_is_refused(case):
    changes, message = BROKEN[case]
    arguments = dict(values=tone({2: dbc(-50)}), frequency=FREQUENCY, harmonics=9, step=STEP, time=None)
    arguments.update(changes)

    with pytest.raises(MeasureError, match=message):
        thd(**arguments)


def test_quasi_static_curve():
    # Io = 25 uA (1 + x + b x^2 + c x^3) over two periods of x = sin(phase)
    second, third = 2e-3, 4e-4
    phase = 2.0 * np.pi * np.arange(2 * 256) / 256
    x = np.sin(phase)
    io = 25e-6 * (1.0 + x + second * x**2 + third * x**3)

    result = thd(io, 1.0, step=1.0 / 256)

    fundamental = 1.0 + 0.75 * third
    assert result.fundamental == pytest.approx(25e-6 * fundamental, rel=1e-9)
    assert result.levels_dbc[2] == pytest.approx(20.0 * math.log10(second / 2 / fundamental), abs=0.01)
    assert result.levels_dbc[3] == pytest.approx(20.0 * math.log10(third / 4 / fundamental), abs=0.01)
    assert result.levels_dbc[4] < -200.0


def transient(end, points=6000):
    generator = np.random.default_rng(3)
    time = np.unique(np.concatenate([np.linspace(0.0, end, points), generator.uniform(0.0, end, points // 3)]))
    phase = 2.0 * np.pi * FREQUENCY * time
    settling = 5e-6 * np.exp(-time / 20e-6)
    return time, settling + 25e-6 + AMPLITUDE * (np.sin(phase) + dbc(-50) * np.sin(2 * phase + 0.4))


def test_transient_over_whole_periods():
    time, io = transient(10.0 / FREQUENCY, points=40000)

    result = transient_thd(time, io, FREQUENCY, start=2.0 / FREQUENCY, harmonics=9)

    assert result.periods == 8
    assert result.thd_dbc == pytest.approx(-50.0, abs=0.02)
    assert result.levels_dbc[2] == pytest.approx(-50.0, abs=0.02)
    assert result.fundamental == pytest.approx(AMPLITUDE, rel=1e-4)


def test_transient_with_fewer_periods():
    time, io = transient(10.0 / FREQUENCY, points=40000)

    result = transient_thd(time, io, FREQUENCY, start=2.0 / FREQUENCY, periods=4, samples_per_period=64)

    assert result.periods == 4
    assert result.thd_dbc == pytest.approx(-50.0, abs=0.02)


def test_transient_ending_early_is_refused():
    time, io = transient(10.0 / FREQUENCY)

    with pytest.raises(MeasureError, match="before 9 periods"):
        transient_thd(time, io, FREQUENCY, start=2.0 / FREQUENCY, periods=9)


def test_transient_without_whole_period_is_refused():
    time, io = transient(10.0 / FREQUENCY)

    with pytest.raises(MeasureError, match="no whole period"):
        transient_thd(time, io, FREQUENCY, start=9.5 / FREQUENCY)
