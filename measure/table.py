"""Reader for ngspice wrdata tables."""

import math
from pathlib import Path

import numpy as np

from measure import MeasureError


def read_table(path, names):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: file is empty")

    # Refuse a file cut inside its last line, whose last field could still read as a shorter number
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: the last line has no line end, the file is cut short")

    # Locate the header and the requested columns
    header_index = next(index for index, line in enumerate(lines) if line.strip())
    header = [name.lower() for name in lines[header_index].split()]
    columns = {}
    for name in names:
        matches = [index for index, column in enumerate(header) if column == name.lower()]
        if not matches:
            raise MeasureError(f"{path}: no column '{name}' (have {' '.join(header)})")
        if len(matches) > 1:
            raise MeasureError(f"{path}: column '{name}' appears {len(matches)} times")
        columns[name] = matches[0]

    # Parse every data row
    rows = []
    for number, line in enumerate(lines[header_index + 1:], start=header_index + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        row = []
        for position, field in enumerate(fields, start=1):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(
                    f"{path}: line {number} field {position} '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {number} field {position} is {field}")
            row.append(value)
        rows.append(row)

    if not rows:
        raise MeasureError(f"{path}: no data rows")

    data = np.array(rows, dtype=float)
    return {name: data[:, index].copy() for name, index in columns.items()}
