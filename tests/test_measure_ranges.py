"""Tests of the range table, the two-range transfer and the --range option."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.ranges import DESIGN_RATIO, HIGH, LOW, select
from measure.transfer import margins, span, transfer

ROOT = Path(__file__).resolve().parents[1]
FB = np.linspace(0.8, 2.2, 1401)


def falling(middle, half_swing, width):
    return middle - half_swing * np.tanh((FB - 1.5) / width)


def ends(middle, half_swing, width):
    """Floor and clamp of the sampled tanh, which stops short of its asymptotes at the sweep's ends."""
    reach = half_swing * np.tanh((FB[-1] - 1.5) / width)
    return middle - reach, middle + reach


def fb_exact(target, middle, half_swing, width):
    return 1.5 + width * np.arctanh((middle - target) / half_swing)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


@pytest.mark.parametrize("flag, chosen", [("1", HIGH), ("1.0", HIGH), ("high", HIGH), ("0", LOW), ("low", LOW)])
def test_select(flag, chosen):
    assert select(flag) is chosen


@pytest.mark.parametrize("flag", ["", "2", "0.5", "both"])
def test_select_rejects_other_flags(flag):
    with pytest.raises(MeasureError, match="high_range"):
        select(flag)


def test_ranges_scale_by_five():
    assert DESIGN_RATIO == 5.0
    assert HIGH.full_scale == pytest.approx(HIGH.k_nominal * HIGH.iin_full_scale * HIGH.ib_high)
    assert LOW.full_scale == pytest.approx(LOW.k_nominal * LOW.iin_full_scale * LOW.ib_high)


def test_span_of_a_tanh_transfer():
    result = transfer(FB, falling(65e-6, 50e-6, 0.15))
    expected = fb_exact(20e-6, 65e-6, 50e-6, 0.15) - fb_exact(100e-6, 65e-6, 50e-6, 0.15)

    assert span(result, 20e-6, 100e-6) == pytest.approx(expected, abs=2e-4)


def test_margins_in_percent_of_each_end():
    floor_margin, clamp_margin = margins(transfer(FB, falling(65e-6, 50e-6, 0.15)), 20e-6, 100e-6)
    floor, clamp = ends(65e-6, 50e-6, 0.15)

    assert floor_margin == pytest.approx((20e-6 - floor) / 20e-6 * 100, abs=1e-6)
    assert clamp_margin == pytest.approx((clamp - 100e-6) / 100e-6 * 100, abs=1e-6)
    assert floor_margin == pytest.approx(25.0, abs=0.05)


def write_two_ranges(path, high, low):
    lines = [" v-sweep v(fb) i(vib_h_sense) i(vib_l_sense)"]
    lines += [f" {fb:.9e} {fb:.9e} {a:.9e} {b:.9e}" for fb, a, b in zip(FB, high, low)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_transconductor_figures(tmp_path):
    # The low range has half the span, and its clamp only 7.5 % over 20 uA
    path = write_two_ranges(tmp_path / "transfer.txt", falling(65e-6, 50e-6, 0.15), falling(12e-6, 9.5e-6, 0.075))
    completed = run("transconductor", str(path), "--fb", "v(fb)", "--ib-high", "i(vib_h_sense)",
                    "--ib-low", "i(vib_l_sense)")

    assert completed.returncode == 0, completed.stderr
    values = figures(completed.stdout)
    assert values["ib_clamp_low_ua"] == pytest.approx(21.5, abs=1e-3)
    floor, _ = ends(65e-6, 50e-6, 0.15)
    assert values["floor_margin_pct"] == pytest.approx((20e-6 - floor) / 20e-6 * 100, abs=1e-5)
    assert values["clamp_margin_pct"] == pytest.approx(7.5, abs=1e-3)
    assert values["dib_dfb_sign"] == -1
    high_span = fb_exact(20e-6, 65e-6, 50e-6, 0.15) - fb_exact(100e-6, 65e-6, 50e-6, 0.15)
    low_span = fb_exact(4e-6, 12e-6, 9.5e-6, 0.075) - fb_exact(20e-6, 12e-6, 9.5e-6, 0.075)
    assert values["fb_span_ratio"] == pytest.approx(low_span / high_span, rel=2e-3)
    assert values["fb_span_ratio"] < 0.6


def test_transconductor_sign_is_the_worse_range(tmp_path):
    path = write_two_ranges(tmp_path / "transfer.txt", falling(65e-6, 50e-6, 0.15), 2 * 13e-6 - falling(13e-6, 10e-6, 0.15))
    values = figures(run("transconductor", str(path), "--fb", "v(fb)", "--ib-high", "i(vib_h_sense)",
                         "--ib-low", "i(vib_l_sense)").stdout)

    assert values["dib_dfb_sign"] == 1


def test_transconductor_leaves_out_the_span_of_an_uncovered_range(tmp_path):
    path = write_two_ranges(tmp_path / "transfer.txt", falling(65e-6, 40e-6, 0.15), falling(13e-6, 10e-6, 0.15))
    completed = run("transconductor", str(path), "--fb", "v(fb)", "--ib-high", "i(vib_h_sense)",
                    "--ib-low", "i(vib_l_sense)")

    values = figures(completed.stdout)
    floor, _ = ends(65e-6, 40e-6, 0.15)
    assert values["floor_margin_pct"] == pytest.approx((20e-6 - floor) / 20e-6 * 100, abs=1e-6)
    assert values["floor_margin_pct"] < -24
    assert "fb_span_high_v" not in values and "fb_span_ratio" not in values


def test_transconductor_missing_column_fails(tmp_path):
    path = write_two_ranges(tmp_path / "transfer.txt", falling(65e-6, 50e-6, 0.15), falling(13e-6, 10e-6, 0.15))
    completed = run("transconductor", str(path), "--fb", "v(fb)", "--ib-high", "i(vib_h_sense)",
                    "--ib-low", "i(absent)")

    assert completed.returncode != 0
    assert "absent" in completed.stderr


def test_linearity_range_sets_full_scale(tmp_path):
    iin, ib = np.meshgrid(np.linspace(0, 20e-6, 11), np.linspace(4e-6, 20e-6, 5))
    io = 25000 * iin * ib
    io[-1, -1] += 0.1e-6
    lines = [" iin ib io"] + [f" {a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(iin.ravel(), ib.ravel(), io.ravel())]
    (tmp_path / "grid.txt").write_text("\n".join(lines) + "\n")
    command = ["linearity", str(tmp_path / "grid.txt"), "--iin", "iin", "--ib", "ib", "--io", "io", "--grid", "11", "5"]

    low = figures(run(*command, "--range", "0").stdout)
    scaled = figures(run(*command, "--full-scale", "50e-6", "--k-nominal", "5000",
                         "--iin-span", "0", "20e-6", "--ib-span", "4e-6", "20e-6").stdout)
    high = run(*command, "--range", "1")

    assert low["nl_pct_fs"] == pytest.approx(5 * scaled["nl_pct_fs"], rel=1e-9)
    assert scaled["gain_ratio"] == pytest.approx(5 * low["gain_ratio"], rel=1e-9)
    assert low["gain_ratio"] == pytest.approx(1.0, abs=2e-3)
    assert high.returncode != 0
    assert "Iin runs from 0 to 20 uA, the sweep asks for 0 to 100 uA" in high.stderr


def test_linearity_needs_a_scale(tmp_path):
    completed = run("linearity", str(tmp_path / "grid.txt"), "--iin", "iin", "--ib", "ib", "--io", "io", "--grid", "11", "5")

    assert completed.returncode != 0
    assert "--range" in completed.stderr


@pytest.mark.parametrize("high_ok", [True, False])
def test_transconductor_fails_when_one_range_never_clamps(tmp_path, high_ok):
    # Keep the tanh's floor and continue its slope past the middle instead of the clamp
    def unclamped(middle, half_swing, width):
        x = (FB - 1.5) / width
        return middle - half_swing * np.where(x < 0, x, np.tanh(x))

    flat = (falling(65e-6, 50e-6, 0.15), falling(12e-6, 9.5e-6, 0.075))
    steep = (unclamped(65e-6, 50e-6, 0.15), unclamped(12e-6, 9.5e-6, 0.075))
    high, low = (flat[0], steep[1]) if high_ok else (steep[0], flat[1])
    path = write_two_ranges(tmp_path / "transfer.txt", high, low)
    completed = run("transconductor", str(path), "--fb", "v(fb)", "--ib-high", "i(vib_h_sense)",
                    "--ib-low", "i(vib_l_sense)")

    assert completed.returncode != 0
    assert "no clamp" in completed.stderr
    assert "clamp_margin_pct" not in completed.stdout
