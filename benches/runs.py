"""Shared steps of the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError
from measure.transfer import read_sweeps, transfer

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector", re.I | re.M)

# An operating point that only the transient fallback found can be wrong, and signoff notes it for decks only
FALLBACK = re.compile(r"transient op started", re.I)


def progress(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)


def folder():
    """The run folder that the sign-off tool gives, with its header and netlist."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run this bench through signoff sim or signoff run")
    return Path(os.environ["SIGNOFF_DIR"])


def simulate(name, body, output, tolerate=None, header=None):
    """Run one deck on the corner's models and cells, and return the table it wrote.

    tolerate is a pattern of log lines that the bench itself handles and checks, such as a transient
    that stops short and is run again; every other error still fails the run. header replaces the
    corner's header, for a bench's own first guesses.
    """
    place = folder()
    deck = place / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}",
        f'.include "{header or os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        body,
        ".end",
        "",
    ]))
    progress(f"running {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (place / f"{name}.log").write_text(log)
    checked = "\n".join(line for line in log.splitlines() if not (tolerate and tolerate.search(line)))
    if done.returncode != 0 or ERROR.search(checked):
        found = ERROR.search(checked)
        raise MeasureError(f"ngspice failed on {deck.name}: {found[0] if found else f'exit code {done.returncode}'}")
    if FALLBACK.search(log):
        raise MeasureError(f"{deck.name}: the operating point came from ngspice's transient fallback")
    if not (place / output).exists():
        raise MeasureError(f"{deck.name} wrote no {output}")
    return place / output


def parents(*names):
    return "\n".join(f'.include "{CIRCUITS / name}.sp"' for name in names)


def multiplier_includes(four=False):
    """The parents of the whole multiplier, or of its four-quadrant version, and the pin sources of the benches."""
    names = ("conveyor4q", "multiplier4q") if four else ("conveyor", "multiplier")
    pins = ["pins"] if four else ["pins", "trim_pins"]
    return parents(*names) + "".join(f'\n.include "{ROOT / "benches" / name}.sp"' for name in pins)


def ib_source(name, supply, fb, vref, range_pin):
    """Bias, transconductor and tail mirror with their own IREF and VMID, and IB sensed at the tail mirror as vib_NAME."""
    return f"""iref_{name} 0 iref_{name}_n 10u
rref_{name} iref_{name}_n 0 10meg
vmid_{name} vmid_{name} 0 {{vdd/2}}
xbias_{name} {supply} 0 iref_{name}_n {range_pin} vmid_{name} pb_{name} vcn_{name} vcp_{name} vcpl_{name} tail2_{name} vl0_{name} vc_{name} rh_{name} rl_{name} bias
xgm_{name} {supply} 0 {fb} {vref} ib_{name} iref_{name}_n pb_{name} vcn_{name} vcp_{name} rh_{name} rl_{name} transconductor
vib_{name} ib_{name} ib_{name}_load 0
xtail_{name} {supply} 0 ib_{name}_load tail_{name} tail_{name} servo_{name} servo_{name} tail_{name} pb_{name} vc_{name} rh_{name} rl_{name} tail_mirror"""


def fb_sweep(high_range):
    """IB against FB on the transconductor and its tail mirror, with the bias block."""
    body = f"""
.param high_range={high_range}
vdd vdd 0 {{vdd}}
vrange_src range_n 0 {{high_range*vdd}}
rrange range_n range 1k
vfb_src fb_n 0 1.5
rfb fb_n fb 10k
vref_src ref_n 0 1.5
rref_pin ref_n vref 1k
{ib_source("sweep", "vdd", "fb", "vref", "range")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vfb_src 1.5 1.0 -2m
wrdata sweep_down.txt v(fb) i(vib_sweep)
dc vfb_src 1.5 2.0 2m
wrdata sweep_up.txt v(fb) i(vib_sweep)
.endc
"""
    simulate("sweep", body, "sweep_up.txt")
    fb, columns = read_sweeps([folder() / "sweep_down.txt", folder() / "sweep_up.txt"], "v(fb)", ["i(vib_sweep)"])
    return transfer(fb, columns["i(vib_sweep)"])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.9g}" for time, value in points) + ")"


def main(run):
    try:
        return run()
    except MeasureError as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        return 1


def sensed(cell, splits):
    """The cell's subcircuit as CELL_sensed, each named net cut at one instance by a bench ammeter vsense_NET.

    splits maps a net to the instance on whose side the ammeter sits, so that i(v.xdut.vsense_NET)
    is the current that flows from the rest of the net into that instance.
    """
    text = (CIRCUITS / f"{cell}.sp").read_text()
    found = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise MeasureError(f"circuits/{cell}.sp holds no subcircuit {cell}")
    lines = found[0].splitlines()
    lines[0] = re.sub(rf"^\.subckt {cell}\b", f".subckt {cell}_sensed", lines[0], flags=re.I)
    for net, instance in splits.items():
        hits = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(hits) != 1:
            raise MeasureError(f"{cell} has {len(hits)} instances named {instance}")
        tokens = lines[hits[0]].split()
        if tokens[1:-1].count(net) != 1:
            raise MeasureError(f"{instance} of {cell} does not reach the net {net} exactly once")
        tokens[tokens.index(net, 1)] = f"{net}_sensed"
        lines[hits[0]] = " ".join(tokens)
        lines.insert(-1, f"vsense_{net} {net} {net}_sensed 0")
    lines[-1] = f".ends {cell}_sensed"
    return "\n".join(lines) + "\n"
