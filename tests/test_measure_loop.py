"""Tests of the loop margins and the closed-loop step."""

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.loop import loop_margin, read_loop, step_response, wrap_phase
from tests.tables import figures, write_table

FREQUENCY = np.logspace(0, 10, 401)
GAIN = 56.0
P1 = 2 * np.pi * 90e3
P2 = 2 * np.pi * 6e6
EDGE = 1e-6
TIME = np.linspace(0.0, 4e-6, 4001)


def loop_gain(frequency, rhp_pole, gain=GAIN, p1=P1, p2=P2):
    """-A/((1 -+ s/p1)(1 + s/p2)), stable with the first pole in the right half-plane and a latch without."""
    s = 2j * np.pi * np.asarray(frequency)
    first = 1 - s / p1 if rhp_pole else 1 + s / p1
    return -gain / (first * (1 + s / p2))


def unity(gain, p1, p2):
    """Angular frequency where gain/|(1 + jw/p1)(1 + jw/p2)| is 1, solved as a quadratic in w^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - gain**2
    return np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))


def exact_margin(gain=GAIN, p1=P1, p2=P2):
    """Margin and unity-gain frequency of the stable loop with its right half-plane pole."""
    crossing = unity(gain, p1, p2)
    return np.degrees(np.arctan(crossing / p1) - np.arctan(crossing / p2)), crossing / (2 * np.pi)


def closed_loop_step(rhp_pole, time=TIME, gain=GAIN, p1=P1, p2=P2):
    """Step response of T/(1 + T) from the edge, by partial fractions over its two poles."""
    first = p1 * p2 * (gain - 1) if rhp_pole else -p1 * p2 * (gain - 1)
    middle = p2 - p1 if rhp_pole else p1 + p2
    numerator = [gain * p1 * p2] if rhp_pole else [-gain * p1 * p2]
    denominator = [1.0, middle, first]
    elapsed = np.clip(time - EDGE, 0.0, None)
    response = np.full(len(time), np.polyval(numerator, 0) / np.polyval(denominator, 0), dtype=complex)
    for root in np.roots(denominator):
        residue = np.polyval(numerator, root) / (root * np.polyval(np.polyder(denominator), root))
        response += residue * np.exp(root * elapsed)
    return np.where(time < EDGE, 0.0, response.real)


def second_order(zeta, natural, time=TIME):
    """Unit step response of natural^2/(s^2 + 2 zeta natural s + natural^2) from the edge."""
    elapsed = np.clip(time - EDGE, 0.0, None)
    damped = natural * np.sqrt(1 - zeta**2)
    decay = np.exp(-zeta * natural * elapsed)
    return 1 - decay * (np.cos(damped * elapsed) + zeta * natural / damped * np.sin(damped * elapsed))


def known_overshoot_pct(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


def write_loop(path, gain, frequency=FREQUENCY):
    return write_table(path, ["frequency", "gain_re", "gain_im"], [frequency, gain.real, gain.imag])


def write_step(path, value, time=TIME):
    return write_table(path, ["time", "v(vl)"], [time, 1.8 + value])


# Phase wrapping

@pytest.mark.parametrize("phase, wrapped", [(-106.25, -106.25), (226.51, -133.49), (-180.0, 180.0), (180.0, 180.0),
                                            (540.0, 180.0), (-179.9997, -179.9997), (179.9997, 179.9997)])
def test_wrap_phase(phase, wrapped):
    assert wrap_phase(phase) == pytest.approx(wrapped, abs=1e-9)


# Margins

def test_stable_loop_with_right_half_plane_pole():
    margin, crossing = exact_margin()
    result = loop_margin(FREQUENCY, loop_gain(FREQUENCY, rhp_pole=True))

    assert 40.0 < margin < 80.0
    assert result.margin_deg == pytest.approx(margin, abs=0.02)
    assert result.unity_hz == pytest.approx(crossing, rel=1e-3)
    assert abs(result.phase_dc_deg) == pytest.approx(180.0, abs=0.01)
    assert result.gain_dc_db == pytest.approx(20 * np.log10(GAIN), abs=1e-4)
    assert result.encirclements == -1


@pytest.mark.parametrize("tilt", [1e-4, -1e-4])
def test_margin_is_the_same_whichever_side_dc_reads(tilt):
    result = loop_margin(FREQUENCY, loop_gain(FREQUENCY, rhp_pole=True) * np.exp(1j * tilt))

    assert result.margin_deg == pytest.approx(exact_margin()[0], abs=0.02)
    assert np.sign(result.phase_dc_deg) == -np.sign(tilt)


def test_ordinary_loop_margin():
    # A/((1 + s/p1)(1 + s/p2)) with the same magnitude has 180 minus the latch's phase lag
    gain = -loop_gain(FREQUENCY, rhp_pole=False)
    crossing = unity(GAIN, P1, P2)
    lag = np.degrees(np.arctan(crossing / P1) + np.arctan(crossing / P2))

    result = loop_margin(FREQUENCY, gain)

    assert result.margin_deg == pytest.approx(180.0 - lag, abs=0.02)
    assert result.encirclements == 0


def test_latch_is_refused():
    with pytest.raises(MeasureError, match="clockwise"):
        loop_margin(FREQUENCY, loop_gain(FREQUENCY, rhp_pole=False))


def test_loop_below_unity_is_refused():
    gain = 0.5 / (1 + 2j * np.pi * FREQUENCY / P1)

    with pytest.raises(MeasureError, match="never reaches unity"):
        loop_margin(FREQUENCY, gain)


def test_sweep_that_ends_above_unity_is_refused():
    cut = FREQUENCY < 1e6

    with pytest.raises(MeasureError, match="under unity"):
        loop_margin(FREQUENCY[cut], loop_gain(FREQUENCY[cut], rhp_pole=True))


def test_sweep_that_starts_above_the_first_pole_is_refused():
    gain = 2 * np.pi * 1e6 / (2j * np.pi * FREQUENCY)

    with pytest.raises(MeasureError, match="real axis"):
        loop_margin(FREQUENCY, gain)


# Closed-loop steps

def test_stable_loop_step_has_the_second_order_overshoot():
    # T/(1 + T) is natural^2 (A/(A - 1))/(s^2 + (p2 - p1) s + natural^2)
    natural = np.sqrt(P1 * P2 * (GAIN - 1))
    zeta = (P2 - P1) / (2 * natural)
    result = step_response(TIME, closed_loop_step(rhp_pole=True), EDGE)

    assert result.undershoot_pct == pytest.approx(known_overshoot_pct(zeta), abs=0.05)
    assert result.shift == pytest.approx(GAIN / (GAIN - 1), rel=1e-6)


def test_latch_step_runs_away():
    with pytest.raises(MeasureError, match="does not settle"):
        step_response(TIME, closed_loop_step(rhp_pole=False), EDGE)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_second_order_undershoot_either_sign(sign, zeta):
    result = step_response(TIME, sign * 5e-3 * second_order(zeta, 2 * np.pi * 5e6), EDGE)

    assert result.undershoot_pct == pytest.approx(known_overshoot_pct(zeta), abs=0.05)
    assert result.shift == pytest.approx(sign * 5e-3, rel=1e-6)


def test_bump_undershoot():
    # e^(-a t) sin(w t) swings back by e^(-a pi / w) of its first peak
    elapsed = np.clip(TIME - EDGE, 0.0, None)
    decay, angular = 1 / 100e-9, 2 * np.pi * 4e6
    bump = 1e-3 * np.exp(-decay * elapsed) * np.sin(angular * elapsed)

    result = step_response(TIME, bump, EDGE)

    assert result.undershoot_pct == pytest.approx(100 * np.exp(-decay * np.pi / angular), abs=0.1)


def test_first_order_settling():
    tau = 100e-9
    elapsed = np.clip(TIME - EDGE, 0.0, None)

    result = step_response(TIME, 2e-3 * (1 - np.exp(-elapsed / tau)), EDGE)

    assert result.undershoot_pct == 0.0
    assert result.settling_s == pytest.approx(tau * np.log(100), rel=2e-3)


def test_ringing_to_the_end_is_refused():
    elapsed = np.clip(TIME - EDGE, 0.0, None)
    ringing = 1e-3 * (1 - np.cos(2 * np.pi * 5e6 * elapsed))

    with pytest.raises(MeasureError, match="does not settle"):
        step_response(TIME, ringing, EDGE)


def test_short_step_record_is_refused():
    short = TIME < 1.02e-6

    with pytest.raises(MeasureError, match="too short"):
        step_response(TIME[short], second_order(0.6, 2 * np.pi * 5e6, TIME[short]), EDGE)


def test_record_moving_before_the_edge_is_refused():
    value = second_order(0.6, 2 * np.pi * 5e6) + 0.05 * TIME / TIME[-1]

    with pytest.raises(MeasureError, match="before the edge"):
        step_response(TIME, value, EDGE)


# Command

SERVO_POLE = 2 * np.pi * 100.0
SERVO_GAIN = 1e4


def servo_margin(second):
    crossing = unity(SERVO_GAIN, SERVO_POLE, second)
    return 180.0 - np.degrees(np.arctan(crossing / SERVO_POLE) + np.arctan(crossing / second))


def loop_files(tmp_path, servo_poles=(2 * np.pi * 0.8e6, 2 * np.pi * 3e6)):
    """The OTA2 loop, two servo loops that differ in their second pole, and the closed-loop step."""
    paths = [write_loop(tmp_path / "loop_ota2.txt", loop_gain(FREQUENCY, rhp_pole=True))]
    s = 2j * np.pi * FREQUENCY
    for number, second in enumerate(servo_poles):
        gain = SERVO_GAIN / ((1 + s / SERVO_POLE) * (1 + s / second))
        paths.append(write_loop(tmp_path / f"loop_servo_{number}.txt", gain))
    paths.append(write_step(tmp_path / "step.txt", 8e-3 * second_order(0.6, 2 * np.pi * 5e6)))
    return paths


def loop_command(ota2, servo, step, names=("first", "second")):
    return ["loop", str(ota2), "--servo", *(f"{name}={path}" for name, path in zip(names, servo)),
            "--step", str(step), "--node", "v(vl)", "--edge", str(EDGE)]


@pytest.mark.parametrize("servo_poles", [(2 * np.pi * 0.8e6, 2 * np.pi * 3e6), (2 * np.pi * 3e6, 2 * np.pi * 0.8e6)])
def test_loop_command(tmp_path, capsys, servo_poles):
    ota2, *servo, step = loop_files(tmp_path, servo_poles)
    first, second = (servo_margin(pole) for pole in servo_poles)

    assert main(loop_command(ota2, servo, step)) == 0
    printed = figures(capsys.readouterr().out)

    assert printed["phase_margin_deg"] == pytest.approx(exact_margin()[0], abs=0.02)
    assert printed["f_unity_mhz"] == pytest.approx(exact_margin()[1] / 1e6, rel=1e-3)
    assert printed["margin_first_deg"] == pytest.approx(first, abs=0.02)
    assert printed["margin_second_deg"] == pytest.approx(second, abs=0.02)
    assert abs(first - second) > 10.0
    assert printed["servo_phase_margin_deg"] == pytest.approx(min(first, second), abs=0.02)
    assert printed["step_undershoot_pct"] == pytest.approx(known_overshoot_pct(0.6), abs=0.05)
    assert printed["step_shift_mv"] == pytest.approx(8.0, rel=1e-6)


def test_loop_command_refuses_a_latch(tmp_path, capsys):
    ota2, *servo, step = loop_files(tmp_path)
    write_loop(ota2, loop_gain(FREQUENCY, rhp_pole=False))

    assert main(loop_command(ota2, servo, step)) != 0
    assert "clockwise" in capsys.readouterr().err


def test_loop_command_fails_on_a_missing_step(tmp_path, capsys):
    ota2, *servo, step = loop_files(tmp_path)
    step.unlink()

    assert main(loop_command(ota2, servo, step)) != 0
    assert "not found" in capsys.readouterr().err


def test_garbled_loop_table_fails(tmp_path):
    path = write_loop(tmp_path / "loop.txt", loop_gain(FREQUENCY, rhp_pole=True))
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError, match="not a number"):
        read_loop(path)


def test_truncated_loop_table_fails(tmp_path):
    path = write_loop(tmp_path / "loop.txt", loop_gain(FREQUENCY, rhp_pole=True))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:150] + [lines[150][:30]]) + "\n")

    with pytest.raises(MeasureError, match="fields"):
        read_loop(path)


def test_loop_table_cut_before_unity_fails(tmp_path):
    path = write_loop(tmp_path / "loop.txt", loop_gain(FREQUENCY, rhp_pole=True))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:200]) + "\n")

    with pytest.raises(MeasureError, match="under unity"):
        loop_margin(*read_loop(path))


def test_loop_command_prints_nothing_when_the_step_fails(tmp_path, capsys):
    ota2, *servo, step = loop_files(tmp_path)
    elapsed = np.clip(TIME - EDGE, 0.0, None)
    write_step(step, 1e-3 * np.sin(2 * np.pi * 5e6 * elapsed))

    assert main(loop_command(ota2, servo, step)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "does not settle" in captured.err
