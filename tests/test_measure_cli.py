"""Tests of the measure command entry point."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "measure"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_figures_on_stdout_progress_on_stderr():
    completed = run("linearity", str(CASES / "dc_grid_small.txt"), "--iin", "i(vmeas_in)",
                    "--ib", "i(vmeas_ib)", "--io", "i(vmeas_out)", "--io-sign", "-1",
                    "--full-scale", "50e-6", "--k-nominal", "5000", "--grid", "3", "2", "--iin-span", "0", "100e-6", "--ib-span", "50e-6", "100e-6")

    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["nl_pct_fs", "gain_ratio", "k", "io_zero_pct_fs"]
    assert all(math.isfinite(float(line.split(" = ")[1])) for line in lines)
    assert float(lines[2].split(" = ")[1]) == pytest.approx(5000.0, rel=1e-9)
    assert "dc_grid_small.txt" in completed.stderr


def test_missing_file_exits_non_zero(tmp_path):
    completed = run("transfer", str(tmp_path / "absent.txt"), "--fb", "v(fb)", "--ib", "i(vmib)",
                    "--low", "20e-6", "--high", "100e-6")

    assert completed.returncode != 0
    assert completed.stdout == ""
    assert completed.stderr.strip().splitlines() == [
        f"measure transfer: {tmp_path / 'absent.txt'}: file not found"]


def test_bad_sign_is_refused():
    completed = run("linearity", str(CASES / "dc_grid_small.txt"), "--iin", "i(vmeas_in)",
                    "--ib", "i(vmeas_ib)", "--io", "i(vmeas_out)", "--io-sign", "2",
                    "--full-scale", "50e-6", "--k-nominal", "5000")

    assert completed.returncode != 0
    assert completed.stdout == ""


def write_transient(path, garble=None):
    """Ten periods of Io at 10 kHz with a -50 dBc second harmonic, as the sense source reads it."""
    time = np.arange(10 * 512 + 1) / (10e3 * 512)
    phase = 2 * np.pi * 10e3 * time
    io = 25e-6 + 25e-6 * (np.sin(phase) + 10 ** (-50 / 20) * np.sin(2 * phase + 0.4))
    lines = [f" {'time':<22} {'i(vmout)':<22}"]
    lines += [f"{t: .15e} {-value: .15e}" for t, value in zip(time, io)]
    if garble is not None:
        lines[garble] = lines[garble].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def thd_command(path):
    return run("thd", str(path), "--time", "time", "--io", "i(vmout)", "--io-sign", "-1",
               "--frequency", "10e3", "--from", "0.2e-3", "--harmonics", "9")


def test_thd_of_transient(tmp_path):
    completed = thd_command(write_transient(tmp_path / "tran.txt"))

    assert completed.returncode == 0, completed.stderr
    figures = dict(line.split(" = ") for line in completed.stdout.splitlines())
    assert list(figures) == ["thd_dbc", "fundamental_ua"] + [f"hd{order}_dbc" for order in range(2, 10)]
    assert float(figures["thd_dbc"]) == pytest.approx(-50.0, abs=0.01)
    assert float(figures["hd2_dbc"]) == pytest.approx(-50.0, abs=0.01)
    assert float(figures["hd3_dbc"]) < -100.0
    assert float(figures["fundamental_ua"]) == pytest.approx(25.0, rel=1e-6)
    assert "8 periods" in completed.stderr


def test_thd_missing_file_exits_non_zero(tmp_path):
    completed = thd_command(tmp_path / "absent.txt")

    assert completed.returncode != 0
    assert completed.stdout == ""
    assert completed.stderr.strip().splitlines() == [
        f"measure thd: {tmp_path / 'absent.txt'}: file not found"]


def test_thd_garbled_line_exits_non_zero(tmp_path):
    completed = thd_command(write_transient(tmp_path / "tran.txt", garble=2000))

    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "line 2001 field 1" in completed.stderr
