"""Tests of the compiled four-quadrant conveyor model against the fitted surface."""

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.model import corner_frequency
from measure.model4q import Surface
from measure.table import read_table

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/multiplier4q.osdi"

HIGH = Surface(k=5352.0, px=-0.0017, pxx=0.0039, pyy=-0.042, ap=-0.064e-6, bp=0.011e-6, an=0.092e-6,
               bn=-0.098e-6, iin_full_scale=100e-6, ib_full_scale=100e-6)
LOW = Surface(k=26770.0, px=0.004, pxx=-0.006, pyy=-0.044, ap=-0.013e-6, bp=0.002e-6, an=0.018e-6,
              bn=-0.019e-6, iin_full_scale=20e-6, ib_full_scale=20e-6)
POLES = {"high": 3.9e6, "low": 1.3e6}

CARD = """.model fitted conveyor4q_model
+ k_high={high.k} px_high={high.px} pxx_high={high.pxx} pyy_high={high.pyy}
+ ap_high={high.ap} bp_high={high.bp} an_high={high.an} bn_high={high.bn} pole_high={pole_high}
+ rin_high=703 vibp_high=1.58 ribp_high=1700 vibn_high=1.52 ribn_high=1900
+ k_low={low.k} px_low={low.px} pxx_low={low.pxx} pyy_low={low.pyy}
+ ap_low={low.ap} bp_low={low.bp} an_low={low.an} bn_low={low.bn} pole_low={pole_low}
+ rin_low=2400 vibp_low=1.58 ribp_low=8500 vibn_low=1.52 ribn_low=9500
"""

# Converge tightly, since the default reltol leaves 0.1 % on a DC sweep
DECK = """* four-quadrant model against its surface
.option reltol=1e-7
{card}
vdd vdd 0 3.3
vmid vmid 0 1.65
vrh rh 0 {rh}
iin vmid iin {iin} ac 1
iibp 0 ibp {ibp}
iibn 0 ibn {ibn}
nconveyor vdd 0 iin vmid ibp ibn iout rh fitted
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


def simulate(tmp_path, rh, iin, ibp, ibn, analysis, output):
    assert MODEL.exists(), f"{MODEL} is missing; run make model"
    (tmp_path / ".spiceinit").write_text(f"osdi {MODEL}\n")
    card = CARD.format(high=HIGH, low=LOW, pole_high=POLES["high"], pole_low=POLES["low"])
    deck = tmp_path / "model4q.sp"
    deck.write_text(DECK.format(card=card, rh=rh, iin=iin, ibp=ibp, ibn=ibn, analysis=analysis))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    return tmp_path / output


@pytest.mark.parametrize("range_name, rh, surface", [("high", 3.3, HIGH), ("low", 0.0, LOW)])
def test_dc_output_follows_the_surface(tmp_path, range_name, rh, surface):
    # Sweep signed Iin and IBP with IBN held, so the cores' terms are checked off the constant-sum line too
    full_scale = surface.iin_full_scale
    ibn = 0.45 * full_scale
    sweep = (f"dc iin {-full_scale:g} {full_scale:g} {full_scale / 2:g} "
             f"iibp {0.2 * full_scale:g} {full_scale:g} {0.4 * full_scale:g}")
    table = read_table(simulate(tmp_path, rh, 0, full_scale, ibn, f"{sweep}\nwrdata dc.txt i(vout)", "dc.txt"),
                       ["i(vout)"])
    ibp, iin = np.meshgrid(np.array([0.2, 0.6, 1.0]) * full_scale, np.linspace(-1, 1, 5) * full_scale,
                           indexing="ij")

    expected = surface.evaluate(iin.ravel(), ibp.ravel(), ibn)
    assert table["i(vout)"] == pytest.approx(expected, rel=1e-6, abs=1e-12)


def test_pole_of_each_range(tmp_path):
    for range_name, rh, full_scale in (("high", 3.3, 100e-6), ("low", 0.0, 20e-6)):
        place = tmp_path / range_name
        place.mkdir()
        analysis = "ac dec 40 10 1g\nlet gain = mag(i(vout))\nwrdata ac.txt gain"
        path = simulate(place, rh, 0.5 * full_scale, 0.825 * full_scale, 0.475 * full_scale, analysis, "ac.txt")
        table = read_table(path, ["frequency", "gain"])
        assert corner_frequency(table["frequency"], table["gain"], 100.0) == pytest.approx(POLES[range_name], rel=5e-3)
