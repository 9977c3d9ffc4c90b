"""Standalone ngspice runs on the kit at the locked corners."""

import contextlib
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/multiplier.limits.toml"
CONFIG = ROOT / "signoff/multiplier.toml"
CONVEYOR = ["bias", "input_network", "tail_mirror", "core", "output_mirror", "conveyor"]


def corners():
    """{name: (process, vdd, temp, passives)} of the locked corners, in their order."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: (entry["process"], entry["vdd"], entry["temp"], entry.get("res", "typ"))
            for entry in table["corner"]}


def models(corner):
    """The .lib, .temp, .param and .option lines of a corner, with the options that signoff uses."""
    process, vdd, temp, passives = corners()[corner]
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    return "\n".join([f".lib cornerMOShv.lib mos_{process}", f".lib cornerRES.lib res_{passives}",
                      f".lib cornerCAP.lib cap_{passives}", f".temp {temp}", f".param vdd={vdd}",
                      f".option {options}"])


def includes(names):
    """.include lines of the named circuits."""
    return "\n".join(f'.include "{ROOT}/circuits/{name}.sp"' for name in names)


def conveyor(corner, high_range, tail2="tail2"):
    """The corner, the circuits, the pin sources, the bias block and the conveyor of a standalone deck."""
    return "\n".join([models(corner), f".param high_range={high_range}", includes(CONVEYOR),
                      f'.include "{ROOT}/benches/pins.sp"',
                      f'.include "{ROOT}/benches/trim_pins.sp"',
                      "xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias",
                      f"xdut vdd 0 iin vmid vmid ib iout pb vcn iref vcpl {tail2} vl0 vc rh rl ten tc6 tc5 tc4 tc3 tc2 tc1 tc0 conveyor"])


@contextlib.contextmanager
def folder():
    """A scratch folder with the kit's start-up file, for one ngspice run."""
    if not shutil.which("ngspice"):
        sys.exit("ngspice is not on PATH")
    os.environ["PDK"] = "ihp-sg13g2"
    with tempfile.TemporaryDirectory() as place:
        shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), Path(place, ".spiceinit"))
        yield Path(place)


def run(place, deck, output=None):
    """Run a deck in the folder; stop with its log on any failure. Returns the log."""
    (place / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    failed = done.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in log.splitlines())
    if failed or output and not (place / output).exists():
        sys.exit(f"{Path(sys.argv[0]).stem}: ngspice failed:\n{log[-1500:]}")
    return log
