"""Tests of the compiled conveyor model against the fitted surface."""

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.model import Surface, corner_frequency
from measure.table import read_table

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/multiplier.osdi"

HIGH = Surface(k=5093.0, p1=-0.031, p2=0.002, p3=0.033, ib_offset=1.0e-6, a=0.3e-6, b=-0.2e-6,
               iin_full_scale=100e-6, ib_full_scale=100e-6)
LOW = Surface(k=25400.0, p1=-0.02, p2=0.004, p3=0.01, ib_offset=0.2e-6, a=-0.05e-6, b=0.08e-6,
              iin_full_scale=20e-6, ib_full_scale=20e-6)
POLES = {"high": 2.9e6, "low": 1.3e6}

CARD = """.model fitted conveyor_model
+ k_high={high.k} p1_high={high.p1} p2_high={high.p2} p3_high={high.p3} dib_high={high.ib_offset}
+ a_high={high.a} b_high={high.b} pole_high={pole_high} rin_high=780 vib_high=1.4 rib_high=1800
+ k_low={low.k} p1_low={low.p1} p2_low={low.p2} p3_low={low.p3} dib_low={low.ib_offset}
+ a_low={low.a} b_low={low.b} pole_low={pole_low} rin_low=2800 vib_low=1.4 rib_low=9000
"""

# Converge tightly, since the default reltol leaves 0.1 % on a DC sweep
DECK = """* model against its surface
.option reltol=1e-7
{card}
vdd vdd 0 3.3
vmid vmid 0 1.65
vrh rh 0 {rh}
iin vmid iin {iin} ac 1
iib 0 ib {ib}
nconveyor vdd 0 iin vmid ib iout rh fitted
vout iout next 0
vnext next 0 1.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def simulate(tmp_path, rh, iin, ib, analysis, output):
    assert MODEL.exists(), f"{MODEL} is missing; run make model"
    (tmp_path / ".spiceinit").write_text(f"osdi {MODEL}\n")
    card = CARD.format(high=HIGH, low=LOW, pole_high=POLES["high"], pole_low=POLES["low"])
    deck = tmp_path / "model.sp"
    deck.write_text(DECK.format(card=card, rh=rh, iin=iin, ib=ib, analysis=analysis))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    return tmp_path / output


@pytest.mark.parametrize("range_name, rh, surface", [("high", 3.3, HIGH), ("low", 0.0, LOW)])
def test_dc_output_follows_the_surface(tmp_path, range_name, rh, surface):
    full_scale = surface.iin_full_scale
    sweep = f"dc iin 0 {full_scale:g} {full_scale / 4:g} iib {0.2 * full_scale:g} {full_scale:g} {0.4 * full_scale:g}"
    table = read_table(simulate(tmp_path, rh, 0, full_scale, f"{sweep}\nwrdata dc.txt i(vout)", "dc.txt"),
                       ["i(vout)"])
    iin, ib = np.meshgrid(np.arange(5) * full_scale / 4, np.array([0.2, 0.6, 1.0]) * full_scale)

    expected = surface.evaluate(iin.ravel(), ib.ravel())
    assert table["i(vout)"] == pytest.approx(expected, rel=1e-6, abs=1e-12)


def test_pole_of_each_range(tmp_path):
    for range_name, rh in (("high", 3.3), ("low", 0.0)):
        place = tmp_path / range_name
        place.mkdir()
        analysis = "ac dec 40 10 1g\nlet gain = mag(i(vout))\nwrdata ac.txt gain"
        table = read_table(simulate(place, rh, 50e-6, 60e-6, analysis, "ac.txt"), ["frequency", "gain"])
        assert corner_frequency(table["frequency"], table["gain"], 100.0) == pytest.approx(POLES[range_name], rel=5e-3)
