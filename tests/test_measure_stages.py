"""Tests of the signed second harmonic read along a sine."""

import numpy as np
import pytest

from measure import MeasureError
from measure.thd import along_sine, second_harmonic

SETTING = np.linspace(0.0, 1.0, 201)
SAMPLES = 512


def bent(bend):
    """y = x + bend*x^2 over the setting."""
    return SETTING + bend * SETTING**2


def expected(bend):
    # x = 0.5 + 0.5 sin: the cos 2 term is -bend/8 and the sin term 0.5 (1 + bend)
    return bend / (4.0 * (1.0 + bend))


@pytest.mark.parametrize("bend", [0.02, -0.02, 0.005])
def test_known_bend(bend):
    record = along_sine(SETTING, bent(bend), 0.5, 0.5, SAMPLES)

    assert second_harmonic(record) == pytest.approx(expected(bend), rel=1e-3)


def test_expansion_is_positive_and_compression_negative():
    assert second_harmonic(along_sine(SETTING, bent(0.01), 0.5, 0.5, SAMPLES)) > 0
    assert second_harmonic(along_sine(SETTING, bent(-0.01), 0.5, 0.5, SAMPLES)) < 0


def test_inverting_stage_keeps_the_sign():
    plain = second_harmonic(along_sine(SETTING, bent(0.01), 0.5, 0.5, SAMPLES))
    inverted = second_harmonic(along_sine(SETTING, -3.0 * bent(0.01) + 7.0, 0.5, 0.5, SAMPLES))

    assert inverted == pytest.approx(plain, rel=1e-9)


def test_stages_add_up():
    # First stage bends by +0.01, the second by -0.015 of its own input
    first = bent(0.01)
    chain = first - 0.015 * first**2
    ratio_first = second_harmonic(along_sine(SETTING, first, 0.5, 0.5, SAMPLES))
    ratio_chain = second_harmonic(along_sine(SETTING, chain, 0.5, 0.5, SAMPLES))

    # Read the second stage alone along a sine over the first stage's swing
    node = np.linspace(first[0], first[-1], 201)
    center, amplitude = 0.5 * (first[0] + first[-1]), 0.5 * (first[-1] - first[0])
    ratio_second = second_harmonic(along_sine(node, node - 0.015 * node**2, center, amplitude, SAMPLES))

    assert ratio_second < 0 < ratio_first
    assert ratio_first + ratio_second == pytest.approx(ratio_chain, rel=0.05)


def test_unequal_bends_in_both_orders():
    small, large = (second_harmonic(along_sine(SETTING, bent(bend), 0.5, 0.5, SAMPLES)) for bend in (0.01, 0.02))

    assert large / small == pytest.approx(expected(0.02) / expected(0.01), rel=1e-3)
    assert small < large


def test_straight_curve_reads_zero():
    assert abs(second_harmonic(along_sine(SETTING, 2.0 * SETTING + 1.0, 0.5, 0.5, SAMPLES))) < 1e-12


BROKEN_CURVES = {
    "lengths": (dict(values=bent(0.01)[:-1]), "201 settings and 200 values"),
    "one_point": (dict(setting=SETTING[:1], values=bent(0.01)[:1]), "at least two"),
    "nan": (dict(values=np.where(np.arange(201) == 5, np.nan, bent(0.01))), "not finite"),
    "decreasing": (dict(setting=SETTING[::-1]), "not strictly increasing"),
    "repeated": (dict(setting=np.repeat(SETTING[:101], 2)[:201]), "not strictly increasing"),
    "outside": (dict(center=0.6), "leaves the curve's span"),
    "no_amplitude": (dict(amplitude=0.0), "must be positive"),
    "few_samples": (dict(samples=4), "at least 8"),
    "fractional_samples": (dict(samples=64.5), "at least 8"),
}


@pytest.mark.parametrize("case", sorted(BROKEN_CURVES))
def test_broken_curve_is_refused(case):
    changes, message = BROKEN_CURVES[case]
    arguments = dict(setting=SETTING, values=bent(0.01), center=0.5, amplitude=0.5, samples=SAMPLES)
    arguments.update(changes)

    with pytest.raises(MeasureError, match=message):
        along_sine(**arguments)


@pytest.mark.parametrize("record, message", [
    (np.zeros(4), "too short"),
    (np.where(np.arange(64) == 3, np.inf, np.sin(2 * np.pi * np.arange(64) / 64)), "not finite"),
    (np.full(64, 2.0), "no fundamental"),
    (np.cos(2 * np.pi * np.arange(64) / 64), "no fundamental"),
])
def test_broken_record_is_refused(record, message):
    with pytest.raises(MeasureError, match=message):
        second_harmonic(record)
