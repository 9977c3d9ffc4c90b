"""Latch-up distance and wide-line spacing of a drawn cell."""

import sys

import klayout.db as db

# Layers, GDS layer and datatype
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LATCHUP_UM = 20.0

# Wide-line spacings: layer, width above, parallel run above, least space (um)
WIDE_LINES = [("Metal1", 0.3, 1.0, 0.22)]
WIDE_LINES += [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_LINES += [(name, 10.0, 10.0, 0.6) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_LINES += [("TopMetal2", 5.0, 50.0, 5.0)]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latchup_distance(layout, cell):
    """Largest distance in um from N+ active outside a well to the nearest substrate tie."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        raise SystemExit("layout_rules: no N+ active outside a well")
    if ties.is_empty():
        raise SystemExit("layout_rules: no substrate tie")

    # Bisect on the growth of the ties that covers every N+ area, to 10 nm
    low, high = 0, 1
    while not (nplus - ties.sized(high)).is_empty():
        high *= 2
        if high > 10**7:
            raise SystemExit("layout_rules: N+ area far from any tie")
    while high - low > 10:
        middle = (low + high) // 2
        if (nplus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu


def wide_line_space(layout, cell, name, width, run, probe):
    """Least space in um beside a line wider than width over a parallel run above run, or None."""
    metal = region(layout, cell, METALS[name])
    half = int(round(width / 2 / layout.dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0
    # Keep the spaces of the whole layer that have an edge on a wide part
    pairs = metal.space_check(int(round(probe / layout.dbu)), False, db.Region.Euclidian, None,
                              int(round(run / layout.dbu)))
    border = wide.sized(2)
    distances = [pair.distance() * layout.dbu for pair in pairs.each()
                 if not (db.Edges(pair.first).inside(border).is_empty()
                         and db.Edges(pair.second).inside(border).is_empty())]
    return (min(distances) if distances else None), wide.count()


def main(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"layout_rules: cannot read {path}: {error}")
    if layout.top_cell() is None:
        raise SystemExit(f"layout_rules: {path} has no single top cell")
    cell = layout.top_cell()
    print(f"layout_rules: {path}, cell {cell.name}", file=sys.stderr)
    failed = False

    # Latch-up distance
    distance = latchup_distance(layout, cell)
    failed |= distance > LATCHUP_UM
    print(f"latchup_distance_um = {distance:.2f} (at most {LATCHUP_UM:g})")

    # Wide-line spacing, probed to twice the rule
    for name, width, run, space in WIDE_LINES:
        found, count = wide_line_space(layout, cell, name, width, run, 2 * space)
        label = f"{name.lower()}_wide{width:g}_run{run:g}_space_um"
        if count == 0:
            print(f"{label}: no line wider than {width:g} um")
        elif found is None:
            print(f"{label}: nothing within {2 * space:g} um of {count} wide shapes")
        else:
            failed |= found < space - 1e-6
            print(f"{label} = {found:.3f} (at least {space:g}, {count} wide shapes)")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_rules.py CELL.gds")
    sys.exit(main(sys.argv[1]))
