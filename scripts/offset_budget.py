"""Offset budget by device group, over mismatch samples of a signoff offset run."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

SAMPLES = 30
WORKERS = 3

# Device groups by block and instance name
GROUPS = [
    ("OTA1 pair", "core", r"xm1[ab]$"),
    ("OTA1 degeneration", "core", r"xr1[ab]$"),
    ("OTA1 load", "core", r"xm1p[ab]$"),
    ("OTA2 pair", "core", r"xm2[ab]$"),
    ("OTA2 load", "core", r"xm2p[ab]$"),
    ("OTA3 pair", "core", r"xm3[ab]$"),
    ("OTA3 degeneration", "core", r"xr3[ab]$"),
    ("OTA3 loads", "core", r"xm3p[ab]$"),
    ("OTA3 return copies", "core", r"xm3r[ab]$"),
    ("OTA3 return mirror", "core", r"xm3n[do]$"),
    ("core tails", "core", r"xm\dt\d$"),
    ("core cascodes", "core", r"xm\d(q[ab]|c[ab]|r[ab]c|n[do]c|tc)$"),
    ("output PMOS copies", "output_mirror", r"xp[ab]\d$"),
    ("output NMOS mirrors", "output_mirror", r"xn[do]\d$"),
    ("output cascodes and switches", "output_mirror", r"x(p[ab]c|n[do]c|s|nz)"),
    ("tail mirror", "tail_mirror", r"x"),
    ("input network", "input_network", r"x"),
    ("bias", "bias", r"x"),
]

SUBCKT = re.compile(r"^\.subckt\s+(\w+)", re.I)
DEVICE = re.compile(r"^(x\w+)\s.*\b(sg13_hv_nmos|sg13_hv_pmos|rppd)\b")
FIGURE = re.compile(r"^(offset_pct_fs4?)\s*=\s*(\S+)", re.M)


def cells(text, group):
    """The cells with mismatch left on in the group alone, or everywhere without one."""
    lines, block = [], None
    for line in text.splitlines():
        found = SUBCKT.match(line)
        if found:
            block = found[1]
        device = DEVICE.match(line)
        if device and group and not (group[1] == block and re.match(group[2], device[1])):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def offset(template, text, group, seed):
    deck = re.sub(r"\.option seed=\d+", f".option seed={seed}", template)
    with tempfile.TemporaryDirectory() as place:
        place = Path(place)
        shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), place)
        (place / "cells.spice").write_text(cells(text, group))
        (place / "run.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
    found = FIGURE.search(done.stdout)
    if done.returncode != 0 or not found:
        sys.exit(f"offset_budget: no offset in the log of seed {seed}:\n{(done.stdout + done.stderr)[-1500:]}")
    return found[1], float(found[2])


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 scripts/offset_budget.py RUN, a sample folder of signoff sim's offset or offset4q bench")
    run = Path(sys.argv[1])
    template = (run / "run.sp").read_text()
    text = (run / "cells.spice").read_text()
    if "extracted by Magic" in text:
        sys.exit("offset_budget: the run's core is extracted; run the bench with --schematic")

    # Keep the operating point alone, which is where the offset is read
    template = re.sub(r"^dc .*\n(wrdata .*\n)?", "", template, flags=re.M)

    rows = []
    for group in [("every device", None, None)] + GROUPS:
        with ThreadPoolExecutor(WORKERS) as pool:
            found = list(pool.map(lambda seed: offset(template, text, group if group[1] else None, seed),
                                  range(1, SAMPLES + 1)))
        name, values = found[0][0], [value for _, value in found]
        rows.append((group[0], float(np.mean(values)), float(np.std(values))))
        print(f"offset_budget: {group[0]}: sigma {rows[-1][2]:.3f} ({name})", file=sys.stderr)
    unit = "% FS4" if name.endswith("fs4") else "% FS"
    print(f"| group | mean ({unit}) | sigma ({unit}) |\n|---|---|---|")
    for group, mean, sigma in rows:
        print(f"| {group} | {mean:.3f} | {sigma:.3f} |")


if __name__ == "__main__":
    main()
