"""THD of the fitted model, with the quasi-static THD of the transistors beside it."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.model import CARD, FITTED, PIN_COLUMNS, TRANSISTORS, characterise, deck
from benches.runs import main, parents, progress, simulate
from measure import MeasureError
from measure.ranges import HIGH
from measure.table import read_table
from measure.thd import thd, transient_thd

# 50 uA sine on a 50 uA offset, full-scale IB, high range
LINE_HZ = 5e3
DRIVE = (f"dc 0.5 sin(0.5 0.5 {LINE_HZ:g})", 1.0)
SAMPLES = 512
SETTLE_PERIODS = 1
RECORD_PERIODS = 4
HARMONICS = 9

# DC transfer at full-scale IB, in 0.5 % steps of the Iin source
CURVE_SWEEP = "dc vgrid_x 0 1 0.005"
CURVE_POINTS = 201


def model_thd(card):
    """THD of the model's Io over whole periods of a transient."""
    period = 1.0 / LINE_HZ
    step = period / SAMPLES
    stop = (SETTLE_PERIODS + RECORD_PERIODS) * period
    analyses = [f"tran {step:.6g} {stop:.6g} 0 {step / 2:.6g}", "wrdata tran.txt i(vout_sense)"]
    body = deck(HIGH, FITTED.format(card=card, name=CARD), analyses, drive=DRIVE)
    record = read_table(simulate("model_tran", body, "tran.txt"), ["time", "i(vout_sense)"])
    return transient_thd(record["time"], record["i(vout_sense)"], LINE_HZ, start=SETTLE_PERIODS * period,
                         periods=RECORD_PERIODS, samples_per_period=SAMPLES, harmonics=HARMONICS)


def quasi_static_thd():
    """THD of the transistors' DC curve at full-scale IB, read point by point along the same sine."""
    analyses = [CURVE_SWEEP, "wrdata curve.txt " + " ".join(PIN_COLUMNS)]
    body = deck(HIGH, TRANSISTORS.format(parents=parents("conveyor")), analyses, drive=("dc 0", 1.0))
    curve = read_table(simulate("transistors_curve", body, "curve.txt"), PIN_COLUMNS)
    io = curve["i(vout_sense)"]
    setting = np.linspace(0.0, 1.0, CURVE_POINTS)
    if len(io) != CURVE_POINTS:
        raise MeasureError(f"the DC curve has {len(io)} points, the sweep asks for {CURVE_POINTS}")

    # Read Io off the curve at the source setting of two periods of the sine
    phase = 2.0 * np.pi * np.arange(2 * SAMPLES) / SAMPLES
    output = np.interp(0.5 + 0.5 * np.sin(phase), setting, io)
    return thd(output, LINE_HZ, HARMONICS, step=1.0 / (LINE_HZ * SAMPLES))


def run():
    _, card, _ = characterise(compare=False)
    model = model_thd(card)
    progress(f"model: THD {model.thd_dbc:.2f} dBc over {model.periods} periods")
    transistors = quasi_static_thd()
    progress(f"transistors, quasi-static: THD {transistors.thd_dbc:.2f} dBc")

    print(f"thd_dbc = {model.thd_dbc:.6g}")
    print(f"hd2_dbc = {model.levels_dbc[2]:.6g}")
    print(f"hd3_dbc = {model.levels_dbc[3]:.6g}")
    print(f"quasi_static_thd_dbc = {transistors.thd_dbc:.6g}")
    print(f"quasi_static_hd2_dbc = {transistors.levels_dbc[2]:.6g}")
    print(f"quasi_static_hd3_dbc = {transistors.levels_dbc[3]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(run))
