from pathlib import Path

import klayout.db as db

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
URPM = (79, 20)
PSDM = (94, 20)
NSDM = (93, 44)
HVI = (75, 20)
HVNTM = (125, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)

# RESISTOR ARRAY (nm)
UNIT = 26210
PITCH = 1170
HEAD = 2080  # poly beyond the body at each end, holding the 2 um contact
RING_GAP = 480  # resistor poly to tap
TAP_WIDTH = 290

# Column kinds: D dummy, A upper string, B lower string, S segment piece.
# The 12 lower units sit symmetrically among the 29 upper ones about position 20.
LOWER = {1, 5, 8, 11, 15, 18, 22, 25, 29, 32, 35, 39}
MAIN = ["B" if p in LOWER else "A" for p in range(41)]
# R4 is drawn as two halves. R1 and R0 (6.672 and 3.336 um) are rounded to the 5 nm grid.
SEGMENTS = [26690, 26690, 26690, 13340, 6670, 3335]
COLUMNS = ["D", *MAIN, "D", *["S"] * len(SEGMENTS), "D"]
FIRST_MAIN, FIRST_SEGMENT = 1, 43

# SWITCHES (width per finger, fingers, nodes left to right, gate)
SWITCHES = [
    (4000, 1, ["s4", "s3"], "TRIM4"),
    (6000, 1, ["s3", "s2"], "TRIM3"),
    (10000, 1, ["s2", "s1"], "TRIM2"),
    (10000, 2, ["s1", "s0", "s1"], "TRIM1"),
    (10000, 4, ["s0", "VSS", "s0", "VSS", "s0"], "TRIM0"),
]
GATE = 500
SOURCE_DRAIN = 290
SWITCH_GAP = 1000
SWITCH_LEFT = 32000
SWITCH_BOTTOM = 8500

# ROUTING LEVELS
BUSES = ["s4", "s3", "s2", "s1", "s0", "VSS"]
BUS_BOTTOM, BUS_PITCH, TRACK = 2600, 700, 320
TOP_EDGE, BOTTOM_EDGE = 20400, -33500

regions = {}
labels = []


def box(layer, left, bottom, right, top):
    regions.setdefault(layer, db.Region()).insert(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))


def cuts(layer, left, bottom, right, top, size, space):
    """As many squares as fit in the box, centred on it."""
    columns = max(1, (right - left + space) // (size + space))
    rows = max(1, (top - bottom + space) // (size + space))
    x0 = (left + right - columns * size - (columns - 1) * space) // 10 * 5
    y0 = (bottom + top - rows * size - (rows - 1) * space) // 10 * 5
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(layer, x, y, x + size, y + size)


def via_pair(x, y):
    for dx in (-235, 85):
        box(VIA1, x + dx, y - 75, x + dx + 150, y + 75)


def tap_ring(left, bottom, right, top, metal_sides):
    """A p+ tap ring whose inner edge is the given box, with metal 1 on the listed sides."""
    outer = (left - TAP_WIDTH, bottom - TAP_WIDTH, right + TAP_WIDTH, top + TAP_WIDTH)
    sides = {
        "bottom": (outer[0], outer[1], outer[2], bottom),
        "top": (outer[0], top, outer[2], outer[3]),
        "left": (outer[0], bottom, left, top),
        "right": (right, bottom, outer[2], top),
    }
    for name, (x0, y0, x1, y1) in sides.items():
        box(TAP, x0, y0, x1, y1)
        middle = (x0 + x1) // 2 if name in ("left", "right") else (y0 + y1) // 2
        if name in ("left", "right"):
            box(LI, middle - 85, outer[1] + 60, middle + 85, outer[3] - 60)
            cuts(LICON, middle - 85, bottom + 170, middle + 85, top - 170, 170, 170)
        else:
            box(LI, outer[0] + 60, middle - 85, outer[2] - 60, middle + 85)
            cuts(LICON, outer[0] + 200, middle - 85, outer[2] - 200, middle + 85, 170, 170)
        if name in metal_sides:
            box(MET1, middle - 145, outer[1] + 60, middle + 145, outer[3] - 60)
            cuts(MCON, middle - 85, outer[1] + 120, middle + 85, outer[3] - 120, 170, 190)
    implant = db.Region(db.Box(outer[0] - 125, outer[1] - 125, outer[2] + 125, outer[3] + 125))
    implant -= db.Region(db.Box(left + 125, bottom + 125, right - 125, top - 125))
    regions.setdefault(PSDM, db.Region()).insert(implant)
    return outer


def head(x, body_end, direction, metal):
    """Contact head of a resistor column; direction is +1 above the body and -1 below."""
    far = body_end + direction * HEAD
    box(LICON, x - 95, body_end, x + 95, body_end + direction * 2000)
    box(LI, x - 345, body_end - direction * 80, x + 345, far)
    if metal:
        for row in range(6):
            y = body_end + direction * (10 + row * 360)
            for dx in (-265, 95):
                box(MCON, x + dx, y, x + dx + 170, y + direction * 170)
        box(MET1, x - 295, body_end - direction * 55, x + 295, far - direction * 30)


def resistor(x, length, metal=True):
    """One straight res_xhigh_po column, w = 0.69, its top poly end at y = 0."""
    bottom = -2 * HEAD - length
    box(POLY, x - 345, bottom, x + 345, 0)
    box(POLY_RES, x - 345, bottom + HEAD, x + 345, -HEAD)
    box(NPC, x - 440, bottom - 95, x + 440, 95)
    head(x, -HEAD, 1, metal)
    head(x, bottom + HEAD, -1, metal)
    return bottom


def column_x(column):
    return column * PITCH


# RESISTOR COLUMNS
lengths = [UNIT if kind != "S" else SEGMENTS[column - FIRST_SEGMENT] for column, kind in enumerate(COLUMNS)]
bottoms = [resistor(column_x(c), lengths[c], metal=kind != "D") for c, kind in enumerate(COLUMNS)]
last = len(COLUMNS) - 1
lowest = min(bottoms)

box(URPM, -345 - 290, lowest - 200, column_x(last) + 345 + 290, 200)
ring = tap_ring(-345 - RING_GAP, lowest - RING_GAP, column_x(last) + 345 + RING_GAP, RING_GAP, ["left"])
box(PSDM, ring[0], ring[1], ring[2], ring[3])

# Dummy heads run out to the ring on li
ring_top_li = RING_GAP + TAP_WIDTH // 2 + 85
ring_bottom_li = lowest - RING_GAP - TAP_WIDTH // 2 - 85
for c, kind in enumerate(COLUMNS):
    if kind == "D":
        box(LI, column_x(c) - 345, -2160, column_x(c) + 345, ring_top_li)
        box(LI, column_x(c) - 345, ring_bottom_li, column_x(c) + 345, bottoms[c] + 2160)


def stub(c, y_end, at_top=True):
    """Metal 1 from a column's head out to a routing level, ending in two vias."""
    x = column_x(c)
    if at_top:
        box(MET1, x - 295, -2135, x + 295, y_end)
        via_pair(x, y_end - TRACK // 2)
    else:
        box(MET1, x - 295, bottoms[c] + 2135, x + 295, y_end)
        via_pair(x, y_end + TRACK // 2)


def track(x_from, x_to, y_bottom):
    box(MET2, min(x_from, x_to) - 295, y_bottom, max(x_from, x_to) + 295, y_bottom + TRACK)


# STRING WIRING
# Each string snakes through its own columns. Jumpers between columns that are not neighbours run on
# metal 2, one track per string and side, so that the two strings never cross on one layer.
upper = [FIRST_MAIN + p for p in range(40, -1, -1) if MAIN[p] == "A"]  # VDDR first, FB last
lower = [FIRST_MAIN + p for p in range(41) if MAIN[p] == "B"]  # FB first, s4 last
levels = {("A", True): 1900, ("B", True): 1200, ("A", False): -32680 - TRACK, ("B", False): -31980 - TRACK}
for name, string, first_at_top in (("A", upper, False), ("B", lower, True)):
    enters_top = first_at_top
    for one, other in zip(string, string[1:]):
        at_top = not enters_top
        y = levels[name, at_top]
        level_end = y + TRACK if at_top else y
        stub(one, level_end, at_top)
        stub(other, level_end, at_top)
        track(column_x(one), column_x(other), y)
        enters_top = at_top

# FB
fb_upper, fb_lower = upper[-1], lower[0]
box(MET1, column_x(fb_upper), -2135, column_x(fb_lower), -30)
box(MET1, column_x(fb_upper) - 145, -2135, column_x(fb_upper) + 145, TOP_EDGE)
labels.append(("FB", column_x(fb_upper), TOP_EDGE - 200))

# VDDR
vddr = upper[0]
box(MET1, column_x(vddr) - 145, BOTTOM_EDGE, column_x(vddr) + 145, bottoms[vddr] + 2135)
labels.append(("VDDR", column_x(vddr), BOTTOM_EDGE + 200))

# SEGMENT WIRING
r4a, r4b, r3, r2, r1, r0 = range(FIRST_SEGMENT, FIRST_SEGMENT + 6)


def bridge_top(one, other):
    box(MET1, column_x(one), -2135, column_x(other), -30)


def bridge_bottom(one, other):
    y = max(bottoms[one], bottoms[other])
    box(MET1, column_x(one), y + 30, column_x(other), y + 2135)


def gap_line(one, y_end):
    """Metal 1 up the gap right of a column, from its bottom head to a bus."""
    x = column_x(one) + PITCH // 2
    box(MET1, x - 130, bottoms[one] + 30, x + 130, y_end)
    box(MET1, column_x(one), bottoms[one] + 30, x, bottoms[one] + 2135)
    box(VIA1, x - 75, y_end - TRACK // 2 - 75, x + 75, y_end - TRACK // 2 + 75)
    return x


bus_level = {name: BUS_BOTTOM + i * BUS_PITCH for i, name in enumerate(BUSES)}
bus_ends = {name: [] for name in BUSES}


def to_bus(c, name):
    stub(c, bus_level[name] + TRACK)
    bus_ends[name].append(column_x(c))


bridge_bottom(r4a, r4b)
bridge_top(r4b, r3)
bridge_top(r2, r1)
to_bus(lower[-1], "s4")
to_bus(r4a, "s4")
to_bus(r4b, "s3")
to_bus(r2, "s1")
to_bus(r0, "VSS")

# s2 and s0 up the gaps
for one, other, name in ((r3, r2, "s2"), (r1, r0, "s0")):
    x = gap_line(one, bus_level[name] + TRACK)
    box(MET1, x, bottoms[other] + 30, column_x(other), bottoms[other] + 2135)
    bus_ends[name].append(x)

# R0 top to VSS
box(LI, column_x(r0) + 345, -2160, column_x(last) - 345, 0)

# SWITCHES
x = SWITCH_LEFT
top_gate = SWITCH_BOTTOM + max(width for width, *_ in SWITCHES) + 460
implant = db.Region()
for width, fingers, nodes, gate in SWITCHES:
    length = fingers * GATE + (fingers + 1) * SOURCE_DRAIN
    y0, y1 = SWITCH_BOTTOM, SWITCH_BOTTOM + width
    box(DIFF, x, y0, x + length, y1)
    implant.insert(db.Box(x - 185, y0 - 185, x + length + 185 + SWITCH_GAP, y1 + 185))
    box(NSDM, x - 125, y0 - 125, x + length + 125, y1 + 125)

    # Source and drain strips
    for i, node in enumerate(nodes):
        centre = x + SOURCE_DRAIN // 2 + i * (GATE + SOURCE_DRAIN)
        cuts(LICON, centre - 85, y0 + 60, centre + 85, y1 - 60, 170, 170)
        box(LI, centre - 85, y0 - 20, centre + 85, y1 + 20)
        cuts(MCON, centre - 85, y0 + 60, centre + 85, y1 - 60, 170, 190)
        box(MET1, centre - 145, bus_level[node], centre + 145, y1)
        box(VIA1, centre - 75, bus_level[node] + 85, centre + 75, bus_level[node] + 235)
        bus_ends[node].append(centre)

    # Gate fingers
    for i in range(fingers):
        left = x + SOURCE_DRAIN + i * (GATE + SOURCE_DRAIN)
        middle = left + GATE // 2
        box(POLY, left, y0 - 200, left + GATE, y1 + 460)
        box(NPC, middle - 185, y1 + 90, middle + 185, y1 + 460)
        box(LICON, middle - 85, y1 + 190, middle + 85, y1 + 360)
        box(LI, left, y1 + 190, left + GATE, y1 + 360)
        box(MCON, middle - 85, y1 + 190, middle + 85, y1 + 360)
    box(MET1, x + SOURCE_DRAIN + 20, y1 + 160, x + length - SOURCE_DRAIN - 20, y1 + 390)
    centre = x + length // 2
    box(MET1, centre - 145, y1 + 160, centre + 145, TOP_EDGE)
    labels.append((gate, centre, TOP_EDGE - 200))
    x += length + SWITCH_GAP

right = x - SWITCH_GAP
regions[HVNTM] = (implant & db.Region(db.Box(SWITCH_LEFT - 185, SWITCH_BOTTOM - 185, right + 185, top_gate))).merged()
switch_ring = tap_ring(SWITCH_LEFT - 600, SWITCH_BOTTOM - 700, right + 600, top_gate + 500, ["left", "right"])
box(HVI, switch_ring[0] - 185, switch_ring[1] - 185, switch_ring[2] + 185, switch_ring[3] + 185)

# Switch ring to VSS bus
for side in (switch_ring[0] + TAP_WIDTH // 2, switch_ring[2] - TAP_WIDTH // 2):
    box(MET1, side - 145, bus_level["VSS"], side + 145, switch_ring[1] + 60)
    box(VIA1, side - 75, bus_level["VSS"] + 85, side + 75, bus_level["VSS"] + 235)
    bus_ends["VSS"].append(side)

# The resistor ring meets the VSS bus on metal, not through the long li of the ring.
vss_side = ring[0] + TAP_WIDTH // 2
box(MET1, vss_side - 145, ring[3] - 60, vss_side + 145, bus_level["VSS"] + TRACK)
box(VIA1, vss_side - 75, bus_level["VSS"] + 85, vss_side + 75, bus_level["VSS"] + 235)
bus_ends["VSS"].append(vss_side)
labels.append(("VSS", vss_side, (ring[1] + ring[3]) // 2))

# BUSES
for name, ends in bus_ends.items():
    box(MET2, min(ends) - 295, bus_level[name], max(ends) + 295, bus_level[name] + TRACK)

# OUTPUT
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("trimdiv")
for (layer, datatype), region in regions.items():
    cell.shapes(layout.layer(layer, datatype)).insert(region.merged())
for text, x, y in labels:
    cell.shapes(layout.layer(*MET1_LABEL)).insert(db.Text(text, x, y))

target = Path(__file__).resolve().parent.parent / "build" / "gds" / "trimdiv.gds"
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
