"""Tests of the IB against FB transfer."""

import numpy as np
import pytest

from measure import MeasureError
from measure.__main__ import main
from measure.transfer import covers, read_sweeps, transfer

FB = np.linspace(0.0, 1.2, 1201)


def falling(middle=65e-6, half_swing=50e-6):
    return middle - half_swing * np.tanh((FB - 0.6) / 0.05)


def fb_exact(target, middle=65e-6, half_swing=50e-6):
    return 0.6 + 0.05 * np.arctanh((middle - target) / half_swing)


def write_sweep(path, ib):
    lines = [f" {'v-sweep':<22} {'v(fb)':<22} {'i(vmib)':<22}"]
    lines += [f" {fb: .14e} {fb: .14e} {current: .14e}" for fb, current in zip(FB, ib)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_falling_transfer():
    result = transfer(FB, falling())

    assert result.floor == pytest.approx(15e-6, abs=1e-12)
    assert result.clamp == pytest.approx(115e-6, abs=1e-12)
    assert result.slope_sign == -1
    assert covers(result, 20e-6, 100e-6)


@pytest.mark.parametrize("target", [20e-6, 40e-6, 65e-6, 90e-6, 110e-6])
def test_fb_at_inverts_transfer(target):
    assert transfer(FB, falling()).fb_at(target) == pytest.approx(fb_exact(target), abs=1e-4)


def test_fb_at_rising_transfer():
    result = transfer(FB, 65e-6 + 50e-6 * np.tanh((FB - 0.6) / 0.05))

    assert result.slope_sign == 1
    assert result.fb_at(40e-6) == pytest.approx(0.6 - 0.05 * np.arctanh(0.5), abs=1e-4)


@pytest.mark.parametrize("target", [10e-6, 15e-6, 115e-6, 120e-6])
def test_fb_at_outside_range_raises(target):
    result = transfer(FB, falling())

    with pytest.raises(MeasureError, match="outside"):
        result.fb_at(target)


def test_fb_at_on_non_monotonic_span_raises():
    ib = falling()
    ib[650] = ib[640]

    with pytest.raises(MeasureError, match="monotonic"):
        transfer(FB, ib).fb_at(65e-6)


def test_fb_at_ignores_flat_saturated_ends():
    result = transfer(FB, np.clip(falling(), 20e-6, 110e-6))

    assert result.fb_at(40e-6) == pytest.approx(fb_exact(40e-6), abs=1e-4)


def test_low_clamp_does_not_cover():
    result = transfer(FB, falling(middle=52.5e-6, half_swing=37.5e-6))

    assert result.clamp == pytest.approx(90e-6, abs=1e-12)
    assert not covers(result, 20e-6, 100e-6)


def test_fb_must_increase():
    with pytest.raises(MeasureError, match="increasing"):
        transfer(FB[::-1], falling())


def test_transfer_cli_passes(tmp_path, capsys):
    path = write_sweep(tmp_path / "fb.txt", -falling())

    code = main(["transfer", str(path), "--fb", "v(fb)", "--ib", "i(vmib)", "--ib-sign", "-1",
                 "--low", "20e-6", "--high", "100e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    assert code == 0
    assert float(figures["ib_floor_ua"]) == pytest.approx(15.0, abs=1e-6)
    assert float(figures["ib_clamp_ua"]) == pytest.approx(115.0, abs=1e-6)
    assert float(figures["dib_dfb_sign"]) == -1


def test_transfer_cli_rejects_rising(tmp_path, capsys):
    path = write_sweep(tmp_path / "fb.txt", 65e-6 + 50e-6 * np.tanh((FB - 0.6) / 0.05))

    code = main(["transfer", str(path), "--fb", "v(fb)", "--ib", "i(vmib)", "--low", "20e-6", "--high", "100e-6"])
    captured = capsys.readouterr()

    assert code != 0
    assert "dib_dfb_sign = 1" in captured.out
    assert "rises" in captured.err


def test_transfer_cli_rejects_short_range(tmp_path, capsys):
    path = write_sweep(tmp_path / "fb.txt", falling(middle=52.5e-6, half_swing=37.5e-6))

    code = main(["transfer", str(path), "--fb", "v(fb)", "--ib", "i(vmib)", "--low", "20e-6", "--high", "100e-6"])

    assert code != 0
    assert "does not cover" in capsys.readouterr().err


def test_read_sweeps_joins_two_halves(tmp_path):
    ib = falling()
    middle = len(FB) // 2
    down = tmp_path / "down.txt"
    lines = [" v-sweep v(fb) i(vmib)"] + [f" {fb:.14e} {fb:.14e} {current:.14e}" for fb, current in zip(FB[middle::-1], ib[middle::-1])]
    down.write_text("\n".join(lines) + "\n")
    up = write_sweep(tmp_path / "up.txt", ib)
    up.write_text("\n".join(up.read_text().splitlines()[:1] + up.read_text().splitlines()[1 + middle:]) + "\n")

    fb, columns = read_sweeps([down, up], "v(fb)", ["i(vmib)"])

    assert np.allclose(fb, FB, rtol=0, atol=1e-12)
    assert len(fb) == len(FB)
    assert np.allclose(columns["i(vmib)"], ib, rtol=0, atol=1e-18)


def test_read_sweeps_fails_on_a_missing_half(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_sweeps([write_sweep(tmp_path / "up.txt", falling()), tmp_path / "absent.txt"], "v(fb)", ["i(vmib)"])


def test_read_sweeps_fails_on_a_shuffled_sweep(tmp_path):
    ib = falling()
    order = np.arange(len(FB))
    order[[100, 200]] = order[[200, 100]]
    lines = [" v-sweep v(fb) i(vmib)"] + [f" {FB[i]:.14e} {FB[i]:.14e} {ib[i]:.14e}" for i in order]
    (tmp_path / "shuffled.txt").write_text("\n".join(lines) + "\n")

    with pytest.raises(MeasureError, match="monotonic"):
        read_sweeps([tmp_path / "shuffled.txt"], "v(fb)", ["i(vmib)"])


def ramp_with_one_end(keep):
    """A falling line from 120 to 0 uA over FB, cut to 15 uA as a floor or to 110 uA as a clamp."""
    line = 120e-6 - 100e-6 * FB
    return np.maximum(line, 15e-6) if keep == "floor" else np.minimum(line, 110e-6)


@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("keep, missing", [("floor", "no clamp"), ("clamp", "no floor")])
def test_transfer_that_never_flattens_fails(keep, missing, rising):
    ib = ramp_with_one_end(keep)

    with pytest.raises(MeasureError, match=missing):
        transfer(FB, ib[::-1] if rising else ib)


def test_transfer_cut_before_its_clamp_fails():
    short = FB >= 0.55

    with pytest.raises(MeasureError, match="no clamp"):
        transfer(FB[short], falling()[short])


def test_flat_ends_keep_the_floor_and_clamp():
    result = transfer(FB, np.clip(120e-6 - 100e-6 * FB, 15e-6, 110e-6))

    assert result.floor == pytest.approx(15e-6, abs=1e-15)
    assert result.clamp == pytest.approx(110e-6, abs=1e-15)


def test_transfer_cli_fails_without_a_clamp(tmp_path, capsys):
    path = write_sweep(tmp_path / "fb.txt", ramp_with_one_end("floor"))

    code = main(["transfer", str(path), "--fb", "v(fb)", "--ib", "i(vmib)", "--low", "20e-6", "--high", "100e-6"])
    captured = capsys.readouterr()

    assert code != 0
    assert "no clamp" in captured.err
    assert "ib_clamp_ua" not in captured.out
