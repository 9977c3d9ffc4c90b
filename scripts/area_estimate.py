"""Cell area estimate of the schematic blocks."""

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
REPORT = ROOT / "build/signoff/core/report.json"
TOP = "multiplier"
DRAWN = "core"
FIGURE = "core.area_um2"

MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
BODIES = {"rppd", "cap_cmim"}

# A MOS device is taken as its Activ: every finger of width w/ng carries its gate length l and shares
# a source or drain strip of DIFFUSION with its neighbour, with one extra strip at the end. DIFFUSION is
# the kit's z2 for sg13_hv, the strip length the models use for the junction areas, so a narrow
# switch is not counted as a bare gate. Note that w is the total width over all ng fingers in this kit.
DIFFUSION = 0.38e-6

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


class AreaError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    source: str
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def progress(message):
    print(f"area_estimate: {message}", file=sys.stderr)


def value(text, where):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise AreaError(f"{where}: '{text}' is not a number")
    scale = SCALES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def logical_lines(text, source):
    """(line number, text) of every statement, comments removed and continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise AreaError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
            continue
        lines.append((number, line.strip()))
    return lines


def parse(text, source):
    """{name: Subcircuit} of one SPICE text."""
    library, current = {}, None
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        head = tokens[0].lower()

        # Subcircuit bounds
        if head == ".subckt":
            if current:
                raise AreaError(f"{where}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise AreaError(f"{where}: .subckt without a name")
            current = Subcircuit(tokens[1].lower(), source)
            continue
        if head == ".ends":
            if not current:
                raise AreaError(f"{where}: .ends without .subckt")
            library[current.name] = current
            current = None
            continue
        if head.startswith("."):
            raise AreaError(f"{where}: {tokens[0]} is not handled")
        if not current:
            raise AreaError(f"{where}: element outside a subcircuit")

        # Ideal capacitors are wire load estimates and take no area
        if head.startswith("c"):
            continue
        if not head.startswith("x"):
            raise AreaError(f"{where}: element {tokens[0]} is not handled")

        # Instances, split into nodes, the subcircuit and its parameters
        words = [token for token in tokens[1:] if "=" not in token]
        if not words:
            raise AreaError(f"{where}: {tokens[0]} names no subcircuit")
        parameters = {}
        for token in tokens[1:]:
            if "=" in token:
                key, text_value = token.split("=", 1)
                parameters[key.lower()] = text_value
        model = words[-1].lower()
        if model in MOS or model in BODIES:
            current.devices.append((tokens[0], model, device_area(model, parameters, f"{where} {tokens[0]}")))
        else:
            current.instances.append((tokens[0], model, where))
    if current:
        raise AreaError(f"{source}: .subckt {current.name} has no .ends")
    return library


def device_area(model, parameters, where):
    """Area of one kit device in m2."""
    for name in ("w", "l"):
        if name not in parameters:
            raise AreaError(f"{where}: no {name}")
    width, length = value(parameters["w"], where), value(parameters["l"], where)
    multiple = value(parameters.get("m", "1"), where)
    if width <= 0 or length <= 0 or multiple <= 0:
        raise AreaError(f"{where}: w, l and m must be positive")
    if model in BODIES:
        if model == "rppd" and value(parameters.get("b", "0"), where) != 0:
            raise AreaError(f"{where}: bent rppd (b > 0) is not handled")
        return width * length * multiple
    fingers = value(parameters.get("ng", "1"), where)
    if fingers < 1 or fingers != int(fingers):
        raise AreaError(f"{where}: ng must be a whole number of fingers")
    fingers = int(fingers)
    return width / fingers * (fingers * length + (fingers + 1) * DIFFUSION) * multiple


def read_library(folder):
    """Every subcircuit of the .sp files in a folder."""
    paths = sorted(Path(folder).glob("*.sp"))
    if not paths:
        raise AreaError(f"{folder}: no .sp files")
    library = {}
    for path in paths:
        progress(f"reading {path.name}")
        for name, subcircuit in parse(path.read_text(), path.name).items():
            if name in library:
                raise AreaError(f"{path.name}: {name} is also defined in {library[name].source}")
            library[name] = subcircuit
    return library


def counts(library, top):
    """{subcircuit: instances under top}, top counted once."""
    found = {}

    def walk(name, multiple, path):
        found[name] = found.get(name, 0) + multiple
        for instance, child, where in library[name].instances:
            if child not in library:
                raise AreaError(f"{where} {instance}: no subcircuit {child}")
            if child in path + [name]:
                raise AreaError(f"{where} {instance}: {child} contains itself")
            walk(child, multiple, path + [name])

    if top not in library:
        raise AreaError(f"no subcircuit {top}")
    walk(top, 1, [])
    return found


def own_area(subcircuit):
    """Device area of a subcircuit's own kit devices, in um2."""
    return sum(area for _, _, area in subcircuit.devices) * 1e12


def drawn_area(report):
    report = Path(report)
    if not report.exists():
        raise AreaError(f"{report}: not found; run make check or give --core-area")
    try:
        figures = json.loads(report.read_text())["figures"]
        return float(figures[FIGURE])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise AreaError(f"{report}: no figure {FIGURE}; give --core-area") from None


def estimate(library, drawn_um2, top=TOP, drawn=DRAWN):
    """Rows of (block, instances, device um2, cell um2, drawn) and the layout factor."""
    if drawn not in library:
        raise AreaError(f"no subcircuit {drawn} to calibrate on")
    calibration = own_area(library[drawn])
    if calibration <= 0:
        raise AreaError(f"{drawn} has no kit devices to calibrate on")
    factor = drawn_um2 / calibration
    rows = []
    for name, number in counts(library, top).items():
        devices = own_area(library[name])
        if devices == 0:
            continue
        if name == drawn:
            rows.append((name, number, devices, drawn_um2, True))
        else:
            rows.append((name, number, devices, devices * factor, False))
    return rows, factor


def table(rows, factor, drawn_um2, origin):
    lines = [
        f"Layout factor {factor:.3f}: the drawn {DRAWN} ({drawn_um2:.0f} um2, {origin}) over its summed device area.",
        "The schematic blocks' cell areas are estimates from this one factor, calibrated on the drawn core,",
        "and leave out the wiring between the blocks.",
        "",
        "| block | instances | device area (um2) | cell area (um2) | cell area from |",
        "|---|---|---|---|---|",
    ]
    total_devices = total_cells = 0.0
    for name, number, devices, cell, drawn in rows:
        lines.append(f"| {name} | {number} | {devices:.0f} | {cell:.0f} | {'drawn layout' if drawn else 'estimate'} |")
        total_devices += number * devices
        total_cells += number * cell
    lines.append(f"| {TOP}, total | | {total_devices:.0f} | {total_cells:.0f} | drawn core and estimates |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Estimate the cell area of the schematic blocks from the drawn core.")
    parser.add_argument("--circuits", default=CIRCUITS, type=Path, help="folder of the .sp files")
    parser.add_argument("--report", default=REPORT, type=Path, help="signoff report of the core run")
    parser.add_argument("--core-area", type=float, help="drawn core area in um2, instead of the report")
    options = parser.parse_args(arguments)
    try:
        if options.core_area is not None:
            if not options.core_area > 0:
                raise AreaError(f"--core-area must be positive, got {options.core_area}")
            drawn_um2, origin = options.core_area, "given with --core-area"
        else:
            progress(f"reading {FIGURE} from {options.report}")
            drawn_um2, origin = drawn_area(options.report), f"{FIGURE} of {options.report}"
        library = read_library(options.circuits)
        rows, factor = estimate(library, drawn_um2)
    except (AreaError, OSError) as error:
        sys.exit(f"area_estimate: {error}")
    print(table(rows, factor, drawn_um2, origin))
    return 0


if __name__ == "__main__":
    sys.exit(main())
