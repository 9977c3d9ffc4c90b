# Multiplier core layout

import os
import pya

GAP = 0.8      # Activ to Activ between instances
TRACK = 0.6    # Metal2 track pitch
CLEAR = 1.0    # row straps to a tie
STRAP = 0.55   # gate straps and their vias past the Activ
HEAD = 0.28    # rppd terminal centre past the body
X0 = 4.5       # left Activ edge of every row


# Device groups, each device given as (drain, gate, source)
def split(a, b, w, l, pattern):
    # A and B share no diffusion, so each run of one letter is its own instance
    chunks, start = [], 0
    for end in range(1, len(pattern) + 1):
        if end == len(pattern) or pattern[end] != pattern[start]:
            drain, gate, source = a if pattern[start] == "A" else b
            if end - start == 2:
                chunks.append((w, l, [source, drain, source], [gate, gate]))
            elif start == 0:
                chunks.append((w, l, [source, drain], [gate]))
            else:
                chunks.append((w, l, [drain, source], [gate]))
            start = end
    return chunks


def shared(a, b, source, w, l, fingers):
    # Common source: drains alternate A, B, A on the even diffusions, giving ABBAABBA
    drains = [(a, b)[index % 2] for index in range(fingers // 2 + 1)]
    diffusions = [drains[index // 2][0] if index % 2 == 0 else source
                  for index in range(fingers + 1)]
    gates = [drains[(index + 1) // 2][1] for index in range(fingers)]
    return [(w, l, diffusions, gates)]


def tail(drain_pattern, nets, gate, source, w, l):
    diffusions = [source]
    for key in drain_pattern:
        diffusions += [nets[key], source]
    return [(w, l, diffusions, [gate] * len(drain_pattern) * 2)]


def dummy(w, l, rail):
    return [(w, l, [rail, rail], [None])]


def resistors(*strips):
    return [("rppd",) + strip for strip in strips]


# Rows from the bottom: name, device, gates strapped on top, Metal2 tracks from the bottom, groups
ROWS = [
    ("ota3_mirror", "nmosHV", {"x3n"}, ["VSS", "n3d", "n3o", "x3n", "M"],
     split(("x3n", "VCN", "n3d"), ("M", "VCN", "n3o"), 10, 1, "ABBA")
     + shared(("n3d", "x3n"), ("n3o", "x3n"), "VSS", 7, 8, 8)),
    ("ota1_pair", "nmosHV", {"Y"}, ["VL", "x1b", "d1a", "d1b", "s1a", "s1b", "VSS"],
     split(("VL", "VC", "d1a"), ("x1b", "VC", "d1b"), 10, 1, "ABBA")
     + dummy(25, 20, "VSS")
     + split(("d1a", "Y", "s1a"), ("d1b", "YB", "s1b"), 25, 20, "ABBAABBA")
     + dummy(25, 20, "VSS")),
    ("tails", "nmosHV", {"TAIL"}, ["t3", "T1", "VSS"],
     dummy(10, 2, "VSS")
     + tail("ABAABABAABABAABA", {"A": "T1", "B": "t3"}, "TAIL", "VSS", 10, 2)
     + dummy(10, 2, "VSS")
     + resistors((8, 7.47, "s1a", "T1"), (4, 10.55, "s3a", "t3"),
                 (8, 7.47, "s1b", "T1"), (4, 10.55, "s3b", "t3"))),
    ("ota3_pair", "nmosHV", {"VL"}, ["GA", "GB", "d3a", "d3b", "s3a", "s3b", "VSS"],
     split(("GA", "VC", "d3a"), ("GB", "VC", "d3b"), 5, 1, "ABBA")
     + dummy(16, 6.4, "VSS")
     + split(("d3a", "VL", "s3a"), ("d3b", "VL0", "s3b"), 16, 6.4, "ABBAABBA")
     + dummy(16, 6.4, "VSS")),
    ("ota2_pair", "nmosHV", {"VL0", "TAIL2"}, ["x2a", "VL", "d2a", "d2b", "t2", "t2c", "VSS"],
     split(("x2a", "VC", "d2a"), ("VL", "VC", "d2b"), 5, 1, "ABBA")
     + dummy(12, 12, "VSS")
     + shared(("d2a", "VL0"), ("d2b", "VLFB"), "t2", 12, 12, 8)
     + dummy(12, 12, "VSS")
     + tail("AAAA", {"A": "t2c"}, "TAIL2", "VSS", 10, 2)
     + tail("AAA", {"A": "t2"}, "NB", "t2c", 10, 0.5)),
    ("ota2_load", "pmosHV", {"x2a"}, ["x2a", "VL", "p2a", "p2b", "VDD"],
     split(("x2a", "VCPL", "p2a"), ("VL", "VCPL", "p2b"), 12, 1, "ABBA")
     + dummy(17, 4.2, "VDD")
     + shared(("p2a", "x2a"), ("p2b", "x2a"), "VDD", 17, 4.2, 4)
     + dummy(17, 4.2, "VDD")),
    ("ota1_load", "pmosHV", {"x1b"}, ["VL", "x1b", "p1a", "p1b", "VDD"],
     split(("VL", "VCPL", "p1a"), ("x1b", "VCPL", "p1b"), 10, 1, "ABBAABBAABBA")
     + dummy(10, 5, "VDD")
     + shared(("p1a", "x1b"), ("p1b", "x1b"), "VDD", 10, 5, 12)
     + dummy(10, 5, "VDD")),
    ("ota3_load", "pmosHV", {"GA"}, ["GA", "GB", "p3a", "p3b", "VDD"],
     split(("GA", "VCPL", "p3a"), ("GB", "VCPL", "p3b"), 10, 1, "ABBAABBAABBA")
     + dummy(10, 5, "VDD")
     + shared(("p3a", "GA"), ("p3b", "GB"), "VDD", 10, 5, 12)
     + dummy(10, 5, "VDD")),
    ("ota3_return", "pmosHV", {"GA"}, ["M", "x3n", "r3a", "r3b", "VDD"],
     split(("M", "VCPL", "r3a"), ("x3n", "VCPL", "r3b"), 10, 1, "ABBAABBAABBA")
     + dummy(10, 5, "VDD")
     + shared(("r3a", "GA"), ("r3b", "GB"), "VDD", 10, 5, 12)
     + dummy(10, 5, "VDD")),
]

# Metal3 columns: x, and the core edge that carries the port pin
COLUMNS = {
    "VCN": (6.5, "bottom"), "VC": (8.5, "bottom"), "VCPL": (10.5, "top"),
    "VSS": (14.0, "bottom"), "VDD": (15.0, "top"), "TAIL": (16.0, "bottom"),
    "T1": (17.0, "bottom"), "x2a": (22.0, None),
    "VL": (28.0, "bottom"), "VL0": (30.0, "bottom"), "x3n": (32.0, None),
    "M": (38.0, "bottom"), "VLFB": (40.0, "bottom"), "x1b": (42.0, None),
    "GA": (44.0, "top"), "GB": (46.0, "top"),
}

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("core")
layer = {name: ly.layer(*spec) for name, spec in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "TGO": (44, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0),
    "pin": (30, 2), "label": (30, 25)}.items()}
links = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def place(name, x, y, **params):
    values = {key: f"{round(value, 3):g}u" if key in ("w", "l") else value
              for key, value in params.items()}
    cell = ly.create_cell(name, "SG13_dev", values)
    # Give the offset as a vector: DTrans(0, 1) would read as a rotation and a mirror
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def shapes_of(cell, name):
    return sorted((shape.dbbox() for shape in cell.shapes(layer[name]).each()),
                  key=lambda found: found.left)


def via(x, y, lower, upper):
    for level in range(lower, upper + 1):
        half = 0.145 if level in (lower, upper) else 0.19
        box(f"M{level}", x - half, y - half, x + half, y + half)
        if level < upper:
            box(f"V{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def link(net, y, lower):
    via(COLUMNS[net][0], y, lower, 3)
    links.setdefault(net, []).append(y)


def tie(name, x1, y1, x2, y2, reach=0.0):
    place(name, x1, y1, w=x2 - x1, l=y2 - y1)
    # Overlap the next piece's Metal1, which the PCell stops 0.16 um short of a joint
    if x2 - x1 > y2 - y1:
        box("M1", x1 + 0.08 - reach, y1 + 0.08, x2 - 0.08 + reach, y2 - 0.08)
    else:
        box("M1", x1 + 0.08, y1 + 0.08 - reach, x2 - 0.08, y2 - 0.08 + reach)


# Place one row's instances from X0 rightwards
def place_row(name, device, top_nets, tracks, groups, y):
    row = {"name": name, "device": device, "top_nets": top_nets, "tracks": tracks, "y": y,
           "strips": [], "fingers": [], "tops": [], "resistor_top": y}
    x = X0
    for group in groups:
        if group[0] == "rppd":
            # Sit the lower terminal on its track; the upper net's column runs over the strip
            _, w, l, upper, lower = group
            bottom = y + 0.5 + TRACK * tracks.index(lower)
            cell = place("rppd", x, bottom + HEAD, w=w, l=l, b=0)
            row["resistor_top"] = max(row["resistor_top"], bottom + HEAD + cell.dbbox().top)
            row["strips"].append((x + w / 2, lower))
            row["tops"].append((upper, bottom + l + 2 * HEAD))
            COLUMNS[upper] = (x + w / 2, None)
            x += w + 1.5
            continue
        w, l, diffusions, gates = group
        cell = place(device, x, y, w=w * len(gates), l=l, ng=len(gates))
        for strip, net in zip(shapes_of(cell, "M1"), diffusions):
            row["strips"].append((x + strip.center().x, net))
        for poly, net in zip(shapes_of(cell, "GatPoly"), gates):
            row["fingers"].append((x + poly.left, x + poly.right, net, w))
        x += shapes_of(cell, "Activ")[-1].right + GAP
    row["right"] = x - GAP
    row["top"] = max(y + max(finger[3] for finger in row["fingers"]), row["resistor_top"]) + STRAP
    return row


def middle(row, nets):
    edges = [x for x1, x2, net, _ in row["fingers"] if net in nets for x in (x1, x2)]
    return round((min(edges) + max(edges)) / 2, 2)


# Wire one row: strips to tracks, gates to straps and bars, both to the columns
def wire_row(row):
    y = row["y"]
    for index, net in enumerate(row["tracks"]):
        level = y + 0.5 + TRACK * index
        xs = [x for x, strip_net in row["strips"] if strip_net == net]
        for x in xs:
            via(x, level, 1, 2)
        if net in COLUMNS:
            xs.append(COLUMNS[net][0])
            link(net, level, 2)
        box("M2", min(xs) - 0.3, level - 0.15, max(xs) + 0.3, level + 0.15)
    for net, level in row["tops"]:
        link(net, level, 1)

    # Strap the gates of A on top of the row and those of B below it
    bars = {}
    fingers = row["fingers"]
    for index, (x1, x2, net, w) in enumerate(fingers):
        up = net is None or net in row["top_nets"]
        strap, contact, bar = (y + w + 0.10, y + w + 0.24, y + w + 0.21) if up else \
                              (y - 0.47, y - 0.40, y - 0.51)
        box("GatPoly", x1, strap, x2, strap + 0.37)
        after = fingers[index + 1] if index + 1 < len(fingers) else None
        if after and after[2] == net and after[0] - x2 < 0.5:
            box("GatPoly", x2, strap, after[0], strap + 0.37)
        centre = (x1 + x2) / 2
        box("Cont", centre - 0.08, contact, centre + 0.08, contact + 0.16)
        if net is None:
            # Short the dummy's gate to its source and drain, so that LVS drops it
            box("M1", x1 - 0.27, y + w - 0.2, x2 + 0.27, bar + 0.3)
            continue
        span = bars.setdefault((net, bar), [x1, x2])
        span[0], span[1] = min(span[0], x1), max(span[1], x2)
    for (net, bar), (x1, x2) in bars.items():
        box("M1", x1, bar, x2, bar + 0.3)
        # Raise RuntimeError, because klayout -zz ends with status 0 on a SystemExit that carries a message
        if not x1 + 0.3 < COLUMNS[net][0] < x2 - 0.3:
            raise RuntimeError(f"{row['name']}: column {net} misses its gate bar {x1:.2f}..{x2:.2f}")
        link(net, bar + 0.15, 1)
    print(f"core.py: wired {row['name']}, x {X0:.2f}..{row['right']:.2f}, "
          f"y {y:.2f}..{row['top']:.2f}")


# Stack the rows, leaving room for a tie row between NMOS rows and a tie line between PMOS rows
rows, ptap_rows, ntap_rows = [], [], []
y = 1.0 + CLEAR + STRAP
for spec in ROWS:
    if rows:
        if spec[1] == "pmosHV" and not ntap_rows:
            nwell_bottom = rows[-1]["top"] + CLEAR
            ntap_rows.append(nwell_bottom + 0.7)
        else:
            (ntap_rows if spec[1] == "pmosHV" else ptap_rows).append(rows[-1]["top"] + CLEAR)
        y = max(ptap_rows + ntap_rows) + 1.0 + CLEAR + STRAP
    rows.append(place_row(*spec, y))
ntap_rows.append(rows[-1]["top"] + CLEAR)
nwell_top = ntap_rows[-1] + 1.7
nmos_right = max(row["right"] for row in rows if row["device"] == "nmosHV")
pmos_right = max(row["right"] for row in rows if row["device"] == "pmosHV")

# Take the cascode and tail gate bars' columns down the middle of their fingers, and d1b's up beside the capacitors
ota1, ota2 = rows[1], rows[4]
COLUMNS["NB"] = (middle(ota2, {"NB"}), "bottom")
COLUMNS["TAIL2"] = (middle(ota2, {"TAIL2"}), "bottom")
COLUMNS["d1b"] = (round(ota2["right"] + 2.5, 2), None)

# Run the Y and YB columns side by side up the middle of the OTA1 pair
centre = middle(ota1, {"Y", "YB"})
COLUMNS["Y"] = (centre - 0.5, "bottom")
COLUMNS["YB"] = (centre + 0.5, "bottom")

# Place the compensation capacitor beside the OTA2 row, and its lead resistor beside it reaching down
link_y = round((ota2["y"] + ota2["top"]) / 2, 2)
cap_x, cap_y = ota2["right"] + 4.5, link_y - 18
lead_x, lead_y, lead_length = cap_x + 38.0, cap_y - 6, 32
lead_top = lead_y + lead_length + HEAD
place("cmim", cap_x, cap_y, w=36, l=36)
place("rppd", lead_x, lead_y, w=1, l=lead_length, b=0)

# Place the VMID follower capacitor above them, clear of the n-well
follow_x, follow_y, follow_side = cap_x, cap_y + 40, 30
place("cmim", follow_x, follow_y, w=follow_side, l=follow_side)
core_right = max(lead_x + 3.5, nmos_right + 3.5)
core_top = max(nwell_top, follow_y + follow_side + 1) + 2.0

# Join the bottom plate to the lead resistor, and the resistor's foot to M along the tie row above the tails
via(lead_x + 0.5, lead_top, 1, 5)
box("M5", cap_x + 35, lead_top - 0.5, lead_x + 0.8, lead_top + 0.5)
foot_y = round(ptap_rows[2] + 0.5, 2)
via(lead_x + 0.5, lead_y - HEAD, 1, 4)
box("M4", lead_x + 0.35, min(foot_y, lead_y - HEAD) - 0.15, lead_x + 0.65, max(foot_y, lead_y - HEAD) + 0.15)
box("M4", COLUMNS["M"][0] - 0.15, foot_y - 0.15, lead_x + 0.65, foot_y + 0.15)
via(COLUMNS["M"][0], foot_y, 3, 4)
links.setdefault("M", []).append(foot_y)

# Join the follower capacitor's bottom plate to d1b and its top plate to the ring
plate_y = round(follow_y + follow_side / 2, 2)
via(COLUMNS["d1b"][0], plate_y, 3, 5)
box("M5", COLUMNS["d1b"][0] - 0.3, plate_y - 0.5, follow_x + 1.0, plate_y + 0.5)
links.setdefault("d1b", []).append(plate_y)
place("via_stack", follow_x + follow_side + 2.5, plate_y, b_layer="Metal4", t_layer="TopMetal1",
      vn_columns=2, vn_rows=2)
box("TM1", follow_x + follow_side - 2.0, plate_y - 0.82, follow_x + follow_side + 3.32, plate_y + 0.82)
box("M4", follow_x + follow_side + 2.5, plate_y - 0.15, core_right - 0.5, plate_y + 0.15)
via(core_right - 0.5, plate_y, 1, 4)

# Take the top plate out on TopMetal1 and down to VL on Metal4
place("via_stack", cap_x - 2.5, link_y, b_layer="Metal4", t_layer="TopMetal1",
      vn_columns=2, vn_rows=2)
box("TM1", cap_x - 3.32, link_y - 0.82, cap_x + 2.0, link_y + 0.82)
box("M4", COLUMNS["VL"][0] - 0.15, link_y - 0.15, cap_x - 2.5, link_y + 0.15)
via(COLUMNS["VL"][0], link_y, 3, 4)
links.setdefault("VL", []).append(link_y)

for row in rows:
    wire_row(row)

# Draw the substrate ring and the tie rows between NMOS rows
tie("ptap1", 0, 0, core_right, 1)
tie("ptap1", 0, core_top - 1, core_right, core_top)
tie("ptap1", 0, 1, 1, core_top - 1, reach=0.3)
tie("ptap1", core_right - 1, 1, core_right, core_top - 1, reach=0.3)
link("VSS", 0.5, 1)
for index, level in enumerate(ptap_rows):
    tie("ptap1", 1, level, max(rows[index]["right"], rows[index + 1]["right"]) + 1.5, level + 1, reach=0.3)
    link("VSS", level + 0.5, 1)

# Ring each PMOS row with n-well ties
for level, above in zip(ntap_rows, ntap_rows[1:] + [None]):
    tie("ntap1", 2.5, level, pmos_right + 2.0, level + 1)
    link("VDD", level + 0.5, 1)
    if above is not None:
        tie("ntap1", 2.5, level + 1, 3.5, above, reach=0.3)
        tie("ntap1", pmos_right + 1.0, level + 1, pmos_right + 2.0, above, reach=0.3)
box("NWell", 1.8, nwell_bottom, pmos_right + 2.7, nwell_top)
box("TGO", -0.3, -0.3, core_right + 0.3, core_top + 0.3)

# Run YB's column as high as Y's, so that both gate lines cross the same tracks
links["YB"].append(max(links["Y"]))

# Check that no two columns meet
spans = {}
for net, (x, side) in COLUMNS.items():
    low = 0 if side == "bottom" else min(links[net]) - 0.3
    high = core_top if side == "top" else max(links[net]) + 0.3
    spans[net] = (x, low, high)
for net, (x, low, high) in spans.items():
    for other, (other_x, other_low, other_high) in spans.items():
        if net < other and abs(x - other_x) < 0.6 and low < other_high and other_low < high:
            raise RuntimeError(f"core.py: columns {net} and {other} meet at x {x:.2f}")

# Draw the Metal3 columns, with the port pins at the core edge
for net, (x, low, high) in spans.items():
    side = COLUMNS[net][1]
    box("M3", x - 0.15, low, x + 0.15, high)
    if side:
        pin_y = low if side == "bottom" else high - 1.0
        box("pin", x - 0.15, pin_y, x + 0.15, pin_y + 1.0)
        top.shapes(layer["label"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, pin_y + 0.5))))

# Move the origin to the lower left corner and write the cell
top.transform(pya.DTrans(pya.DVector(0.3, 0.3)))
size = top.dbbox()
print(f"core.py: core is {size.width():.2f} x {size.height():.2f} um")
os.makedirs("build/layout", exist_ok=True)
ly.write("build/layout/core.gds")
print("core.py: wrote build/layout/core.gds")
