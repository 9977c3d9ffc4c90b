"""Tests of the gain trim's figures and of the bench's sensed multiplier."""

import numpy as np
import pytest

from benches.runs import sensed
from measure import MeasureError
from measure.trim import (BITS, LAST_CODE, MID_CODE, Phases, chord_gain, code_margin, code_sweep, nominal_gain,
                          offset_fit, read_phases, read_search, staircase, sweep_gain)

VDD = 3.3
CURRENTS = ["io", "it", "ib"]


def search_log(target, flip=None, tcmp_levels=(0.02, 3.28)):
    """A search that keeps each trial bit while the trial is at or under target."""
    code, lines = 0, []
    for index in range(BITS):
        trial = code + 2 ** (BITS - 1 - index)
        keep = trial <= target
        if index == flip:
            keep = not keep
        if keep:
            code = trial
        level = tcmp_levels[1] if keep else tcmp_levels[0]
        lines.append(f"comparison {index} code {trial:.6e} tcmp {level:.6e} idd {-0.0009 - index * 1e-5:.6e}")
    lines.append(f"final code {code:.6e}")
    return "\n".join(lines) + "\n", code


def test_search_follows_the_decisions():
    log, code = search_log(77)
    found = read_search(log, VDD)
    assert found.code == code == 77
    assert found.trials[:3] == [64, 96, 80]
    assert found.decisions[:2] == [True, False]
    assert found.idd_peak == pytest.approx(0.00096)
    assert found.time_s(20e-6, 19.5e-6) == pytest.approx(139.5e-6)


def test_search_takes_the_echoed_final_code_only_when_the_decisions_agree():
    log, _ = search_log(40)
    with pytest.raises(MeasureError, match="decisions give"):
        read_search(log.replace("final code 4.000000e+01", "final code 4.100000e+01"), VDD)


def test_search_fails_on_an_undecided_comparator():
    log, _ = search_log(100, tcmp_levels=(1.6, 3.28))
    with pytest.raises(MeasureError, match="no logic level"):
        read_search(log, VDD)


def test_search_fails_on_a_failed_measure_or_a_missing_comparison():
    log, _ = search_log(5)
    with pytest.raises(MeasureError, match="no logic level"):
        read_search(log.replace("tcmp 2.000000e-02", "tcmp -1.000000e+00", 1).replace("tcmp 3.280000e+00", "tcmp 1.5", 1),
                    VDD)
    lines = log.splitlines()
    with pytest.raises(MeasureError, match="6 comparisons"):
        read_search("\n".join(lines[:3] + lines[4:]), VDD)
    with pytest.raises(MeasureError, match="next trial"):
        read_search(log.replace("code 3.200000e+01", "code 3.300000e+01"), VDD)


def test_chord_gain_reads_the_difference_of_the_phases():
    # Io = k*Iin*IB + offset, with It+ = 52 uA and It- = -48 uA, so only the difference sets k
    k, offset, ib = 5100.0, 0.7e-6, 60e-6
    it = (52e-6, -48e-6)
    phases = Phases(io=tuple(k * value * ib + offset for value in it), it=it, ib=(ib, ib), irp=(30e-6, 30e-6),
                    iref=9.9e-6)
    assert chord_gain(phases) == pytest.approx(k)
    assert nominal_gain(9.9e-6, True) == pytest.approx(1 / 198e-6)
    assert nominal_gain(9.9e-6, False) == pytest.approx(5 / 198e-6)
    with pytest.raises(MeasureError, match="not from \\+ to -"):
        chord_gain(Phases(io=phases.io, it=it[::-1], ib=phases.ib, irp=phases.irp, iref=phases.iref))


def test_phases_are_read_from_the_echo():
    log = ("phase 1 -1.5e-05 -5.0e-05 6.0e-05 3.0e-05 9.9e-06\n"
           "phase 0 1.5e-05 5.0e-05 6.0e-05 3.0e-05 9.8e-06\n")
    phases = read_phases(log)
    assert phases.io == (1.5e-05, -1.5e-05)
    assert phases.it == (5.0e-05, -5.0e-05)
    assert phases.iref == pytest.approx(9.85e-6)
    with pytest.raises(MeasureError, match="not 0 and 1"):
        read_phases(log.splitlines()[0])
    with pytest.raises(MeasureError, match="not a number"):
        read_phases(log.replace("9.8e-06", "nan"))


def test_code_margin_counts_to_the_nearer_end():
    assert code_margin(MID_CODE) == 63
    assert code_margin(3) == 3
    assert code_margin(LAST_CODE - 5) == 5


def sweep_halves(k_of_code):
    codes = np.arange(LAST_CODE + 1, dtype=float)
    it, ib = 50e-6, 60e-6
    plus = {"io": k_of_code * it * ib + 1e-6, "it": np.full_like(codes, it), "ib": np.full_like(codes, ib)}
    minus = {"io": -k_of_code * it * ib + 1e-6, "it": np.full_like(codes, -it), "ib": np.full_like(codes, ib)}
    return plus, minus


def test_sweep_reads_range_step_and_monotonicity():
    codes = np.arange(LAST_CODE + 1, dtype=float)
    k = 5000.0 * (1 + 0.002 * (codes - MID_CODE))
    k[100:] += 5000.0 * 0.001  # one step of 1.5 LSB at code 100
    figures = code_sweep(sweep_gain(*sweep_halves(k), CURRENTS))
    assert figures.k_mid == pytest.approx(5000.0)
    assert figures.down == pytest.approx(1 - 0.128)
    assert figures.up == pytest.approx(1 + 0.002 * 63 + 0.001)
    assert figures.step_pct == pytest.approx(0.3)
    assert figures.monotonic == pytest.approx(10.0 / (1275.0 / 127))


def test_sweep_catches_a_reversing_join_and_a_short_sweep():
    codes = np.arange(LAST_CODE + 1, dtype=float)
    k = 5000.0 * (1 + 0.002 * (codes - MID_CODE))
    k[16:] -= 5000.0 * 0.003
    assert code_sweep(k).monotonic < 0
    with pytest.raises(MeasureError, match="100 codes"):
        code_sweep(k[:100])
    plus, minus = sweep_halves(k)
    with pytest.raises(MeasureError, match="wrong sign"):
        sweep_gain(minus, plus, CURRENTS)


def test_staircase_samples_each_half_of_each_hold():
    hold, codes = 2e-6, LAST_CODE + 1
    time = np.linspace(0, codes * hold, 200001)
    code = np.floor(time / hold)
    sign = np.where((time / hold - code) < 0.5, 1.0, -1.0)
    plus, minus = staircase(time, {"io": code * sign}, hold, (0.5, 1.0))
    assert plus["io"][5] == pytest.approx(5.0) and minus["io"][5] == pytest.approx(-5.0)
    assert len(plus["io"]) == codes
    with pytest.raises(MeasureError, match="need"):
        staircase(time[time < 100e-6], {"io": (code * sign)[time < 100e-6]}, hold, (0.5, 1.0))


def test_offset_fit_separates_the_slope_from_the_offsets():
    iin, ib = np.meshgrid(np.linspace(0, 100e-6, 21), np.linspace(20e-6, 100e-6, 17))
    io = 5050.0 * iin * ib + 0.02 * ib - 0.3e-6
    fit = offset_fit(iin, ib, io)
    assert fit.k == pytest.approx(5050.0)
    assert fit.a == pytest.approx(0.02)
    assert fit.c == pytest.approx(-0.3e-6)
    with pytest.raises(MeasureError, match="apart"):
        offset_fit(iin[0], np.full(21, 50e-6), io[0])


def test_sensed_multiplier_cuts_each_line_at_its_block():
    text = sensed("multiplier", {"io": "xint", "it": "xconv"})
    lines = text.splitlines()
    assert lines[0].startswith(".subckt multiplier_sensed VDD VSS IIN")
    assert lines[-1] == ".ends multiplier_sensed"
    conveyor = next(line for line in lines if line.startswith("xconv "))
    assert " it_sensed " in conveyor and " io " in conveyor
    integrator = next(line for line in lines if line.startswith("xint "))
    assert integrator.split()[3] == "io_sensed"
    assert "vsense_io io io_sensed 0" in lines and "vsense_it it it_sensed 0" in lines
    with pytest.raises(MeasureError, match="does not reach"):
        sensed("multiplier", {"it": "xint"})
    with pytest.raises(MeasureError, match="0 instances"):
        sensed("multiplier", {"it": "xnone"})
