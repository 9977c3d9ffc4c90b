"""Saturation margins of the conveyor's tails and cascodes."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import kit


# Roles by instance name inside the core and the output mirror
ROLES = [
    (re.compile(r"xcore\.xm\dt\d?$"), "tail"),
    (re.compile(r"xtail\.xu\d$"), "tail"),
    (re.compile(r"xtail\.xcas$"), "cascode"),
    (re.compile(r"xcore\.xm\d(c[ab]|q[ab]|r[ab]c|n[do]c|tc)$"), "cascode"),
    (re.compile(r"xout\.x(pbc|pac|ndc|noc)\d$"), "cascode"),
    (re.compile(r"xtail\.xfolc?$"), "follower"),
    (re.compile(r"xbias\.xmvsrc\d$"), "level source"),
    (re.compile(r"xbias\.xm(sqsrc|sq|sqc\d|t2srcc)$"), "OTA2 tail line"),
    (re.compile(r"xcore\.xm\d[ab]$"), "pair"),
]

DECK = """* Operating point at the clamp
{conveyor}
iin_src vmid iin_n {iin}
riin iin_n vmid 10meg
vin_sense iin_n iin 0
ib_src 0 ib {ib}
.control
set num_threads=1
op
show all : ids vds vdss
.endc
.end
"""


def margins(log):
    """(instance, vds, vdss) of every conducting PSP device in a 'show' listing."""
    found = []
    for block in re.split(r"\n\s*\n", log):
        rows = {word: re.search(rf"^\s*{word}\s+(.*)$", block, re.M) for word in ("device", "ids", "vds", "vdss")}
        if not all(rows.values()) or "?" in rows["vds"][1]:
            continue
        for name, current, drain, saturation in zip(*(rows[word][1].split() for word in rows)):
            # Skip the units that the low range switches off
            if abs(float(current)) > 10e-9:
                found.append((name.removeprefix("n.").rsplit(".", 1)[0], abs(float(drain)), abs(float(saturation))))
    return found


def role(instance):
    return next((word for pattern, word in ROLES if pattern.search(instance)), "")


def run(corner, high_range, folder):
    scale = 1.0 if high_range else 0.2
    deck = DECK.format(conveyor=kit.conveyor(corner, high_range), iin=100e-6 * scale, ib=115e-6 * scale)
    log = kit.run(folder, deck)
    found = [(name, drain, saturation) for name, drain, saturation in margins(log) if role(name)]
    if not found:
        sys.exit(f"op_point: no tail or cascode found in the listing at {corner}")
    return found


def main():
    table = {}
    for high_range in (1, 0):
        for corner in kit.corners():
            print(f"op_point: {corner}, {'high' if high_range else 'low'} range", file=sys.stderr)
            with kit.folder() as place:
                for name, drain, saturation in run(corner, high_range, place):
                    table.setdefault((name, role(name)), {})[(corner, high_range)] = drain - saturation

    # Print Vds - Vdsat in mV, the worst first
    columns = [(corner, high_range) for high_range in (1, 0) for corner in kit.corners()]
    print("Vds - Vdsat (mV) at IB = 115 uA (23 uA low) and full-scale Iin")
    print("| device | role | " + " | ".join(f"{corner} {'high' if high else 'low'}" for corner, high in columns) + " |")
    print("|---|---|" + "---|" * len(columns))
    for (name, kind), values in sorted(table.items(), key=lambda item: min(item[1].values())):
        print(f"| {name} | {kind} | " + " | ".join(f"{values.get(column, float('nan')) * 1e3:.0f}" for column in columns) + " |")
    worst = min(min(values.values()) for values in table.values())
    print(f"lowest margin = {worst * 1e3:.0f} mV")
    return 0 if worst > 0 else 1


if __name__ == "__main__":
    sys.exit(main())
