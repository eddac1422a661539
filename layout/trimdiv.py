import klayout.db as db

from shapes import box, cuts, grow, island, label, rect, regions, resistor, square, start, tap_ring, track, via1, write

start("trimdiv")

# RESISTOR ARRAY
UNIT = 26.21
PITCH = 1.17
RING_GAP = 0.48  # resistor poly to tap
TAP_WIDTH = 0.29

# Column kinds: D dummy, A upper string, B lower string, S segment piece.
# The 12 lower units sit symmetrically among the 29 upper ones about position 20.
LOWER = {1, 5, 8, 11, 15, 18, 22, 25, 29, 32, 35, 39}
MAIN = ["B" if p in LOWER else "A" for p in range(41)]
# R4 is drawn as two halves. R1 and R0 (6.672 and 3.336 um) are rounded to the 5 nm grid.
SEGMENTS = [26.69, 26.69, 26.69, 13.34, 6.67, 3.335]
COLUMNS = ["D", *MAIN, "D", *["S"] * len(SEGMENTS), "D"]
FIRST_MAIN, FIRST_SEGMENT = 1, 43

# SWITCHES (width per finger, fingers, nodes left to right, gate)
SWITCHES = [
    (4.0, 1, ["s4", "s3"], "TRIM4"),
    (6.0, 1, ["s3", "s2"], "TRIM3"),
    (10.0, 1, ["s2", "s1"], "TRIM2"),
    (10.0, 2, ["s1", "s0", "s1"], "TRIM1"),
    (10.0, 4, ["s0", "VSS", "s0", "VSS", "s0"], "TRIM0"),
]
GATE = 0.5
SOURCE_DRAIN = 0.29
SWITCH_GAP = 1.0
SWITCH_LEFT = 32.0
SWITCH_BOTTOM = 8.5

# ROUTING LEVELS
BUSES = ["s4", "s3", "s2", "s1", "s0", "VSS"]
BUS_BOTTOM, BUS_PITCH, TRACK = 2.6, 0.7, 0.32
TOP_EDGE, BOTTOM_EDGE = 20.4, -33.5


def column_x(column):
    return column * PITCH


# RESISTOR COLUMNS
lengths = [UNIT if kind != "S" else SEGMENTS[column - FIRST_SEGMENT] for column, kind in enumerate(COLUMNS)]
bottoms = [resistor(column_x(c), 0.0, lengths[c], metal=kind != "D") for c, kind in enumerate(COLUMNS)]
last = len(COLUMNS) - 1
lowest = min(bottoms)

rect("urpm", -0.345 - 0.29, lowest - 0.2, column_x(last) + 0.345 + 0.29, 0.2)
ring = tap_ring((-0.345 - RING_GAP, lowest - RING_GAP, column_x(last) + 0.345 + RING_GAP, RING_GAP), ["left"])
rect("psdm", *ring)

# Dummy heads run out to the ring on li
ring_top_li = RING_GAP + TAP_WIDTH / 2 + 0.085
ring_bottom_li = lowest - RING_GAP - TAP_WIDTH / 2 - 0.085
for c, kind in enumerate(COLUMNS):
    if kind == "D":
        rect("li", column_x(c) - 0.345, -2.16, column_x(c) + 0.345, ring_top_li)
        rect("li", column_x(c) - 0.345, ring_bottom_li, column_x(c) + 0.345, bottoms[c] + 2.16)


def stub(c, y_end, at_top=True):
    """met1 from a column's head out to a routing level, ending in two vias."""
    x = column_x(c)
    start_y, via_y = (-2.135, y_end - TRACK / 2) if at_top else (bottoms[c] + 2.135, y_end + TRACK / 2)
    rect("met1", x - 0.295, start_y, x + 0.295, y_end)
    for dx in (-0.16, 0.16):
        via1(x + dx, via_y)


# STRING WIRING
# Each string snakes through its own columns. Jumpers between columns that are not neighbours run on
# metal 2, one track per string and side, so that the two strings never cross on one layer.
upper = [FIRST_MAIN + p for p in range(40, -1, -1) if MAIN[p] == "A"]  # VDDR first, FB last
lower = [FIRST_MAIN + p for p in range(41) if MAIN[p] == "B"]  # FB first, s4 last
levels = {("A", True): 1.9, ("B", True): 1.2, ("A", False): -32.68 - TRACK, ("B", False): -31.98 - TRACK}
for name, string, first_at_top in (("A", upper, False), ("B", lower, True)):
    enters_top = first_at_top
    for one, other in zip(string, string[1:]):
        at_top = not enters_top
        y = levels[name, at_top]
        level_end = y + TRACK if at_top else y
        stub(one, level_end, at_top)
        stub(other, level_end, at_top)
        track(y + TRACK / 2, column_x(one), column_x(other), TRACK, 0.295)
        enters_top = at_top

# FB
fb_upper, fb_lower = upper[-1], lower[0]
rect("met1", column_x(fb_upper), -2.135, column_x(fb_lower), -0.03)
rect("met1", column_x(fb_upper) - 0.145, -2.135, column_x(fb_upper) + 0.145, TOP_EDGE)
label("met1_label", "FB", column_x(fb_upper), TOP_EDGE - 0.2)

# VDDR
vddr = upper[0]
rect("met1", column_x(vddr) - 0.145, BOTTOM_EDGE, column_x(vddr) + 0.145, bottoms[vddr] + 2.135)
label("met1_label", "VDDR", column_x(vddr), BOTTOM_EDGE + 0.2)

# SEGMENT WIRING
r4a, r4b, r3, r2, r1, r0 = range(FIRST_SEGMENT, FIRST_SEGMENT + 6)


def bridge_top(one, other):
    rect("met1", column_x(one), -2.135, column_x(other), -0.03)


def bridge_bottom(one, other):
    y = max(bottoms[one], bottoms[other])
    rect("met1", column_x(one), y + 0.03, column_x(other), y + 2.135)


def gap_line(one, y_end):
    """met1 up the gap right of a column, from its bottom head to a bus."""
    x = column_x(one) + PITCH / 2
    rect("met1", x - 0.13, bottoms[one] + 0.03, x + 0.13, y_end)
    rect("met1", column_x(one), bottoms[one] + 0.03, x, bottoms[one] + 2.135)
    via1(x, y_end - TRACK / 2)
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
    rect("met1", x, bottoms[other] + 0.03, column_x(other), bottoms[other] + 2.135)
    bus_ends[name].append(x)

# R0 top to VSS
rect("li", column_x(r0) + 0.345, -2.16, column_x(last) - 0.345, 0.0)

# SWITCHES
x = SWITCH_LEFT
top_gate = SWITCH_BOTTOM + max(width for width, *_ in SWITCHES) + 0.46
implant = db.Region()
for width, fingers, nodes, gate in SWITCHES:
    length = fingers * GATE + (fingers + 1) * SOURCE_DRAIN
    y0, y1 = SWITCH_BOTTOM, SWITCH_BOTTOM + width
    strips, gates = island(x, y0, width, [(GATE, y0 - 0.2, y1 + 0.46)] * fingers, sd=SOURCE_DRAIN)
    implant += box(x - 0.185, y0 - 0.185, x + length + 0.185 + SWITCH_GAP, y1 + 0.185)
    rect("nsdm", x - 0.125, y0 - 0.125, x + length + 0.125, y1 + 0.125)

    # Source and drain strips
    for centre, node in zip(strips, nodes):
        cuts("licon", centre - 0.085, y0 + 0.06, centre + 0.085, y1 - 0.06, 0.17, 0.34)
        rect("li", centre - 0.085, y0 - 0.02, centre + 0.085, y1 + 0.02)
        cuts("mcon", centre - 0.085, y0 + 0.06, centre + 0.085, y1 - 0.06, 0.17, 0.36)
        rect("met1", centre - 0.145, bus_level[node], centre + 0.145, y1)
        via1(centre, bus_level[node] + 0.16)
        bus_ends[node].append(centre)

    # Gate contacts
    for middle in gates:
        square("npc", middle, y1 + 0.275, 0.37)
        square("licon", middle, y1 + 0.275, 0.17)
        rect("li", middle - GATE / 2, y1 + 0.19, middle + GATE / 2, y1 + 0.36)
        square("mcon", middle, y1 + 0.275, 0.17)
    rect("met1", x + SOURCE_DRAIN + 0.02, y1 + 0.16, x + length - SOURCE_DRAIN - 0.02, y1 + 0.39)
    centre = x + length / 2
    rect("met1", centre - 0.145, y1 + 0.16, centre + 0.145, TOP_EDGE)
    label("met1_label", gate, centre, TOP_EDGE - 0.2)
    x += length + SWITCH_GAP

right = x - SWITCH_GAP
regions["hvntm"] += implant & box(SWITCH_LEFT - 0.185, SWITCH_BOTTOM - 0.185, right + 0.185, top_gate)
switch_ring = tap_ring((SWITCH_LEFT - 0.6, SWITCH_BOTTOM - 0.7, right + 0.6, top_gate + 0.5), ["left", "right"])
rect("hvi", *grow(switch_ring, 0.185))

# Switch ring to VSS bus
for side in (switch_ring[0] + TAP_WIDTH / 2, switch_ring[2] - TAP_WIDTH / 2):
    rect("met1", side - 0.145, bus_level["VSS"], side + 0.145, switch_ring[1] + 0.06)
    via1(side, bus_level["VSS"] + 0.16)
    bus_ends["VSS"].append(side)

# The resistor ring meets the VSS bus on metal, not through the long li of the ring.
vss_side = ring[0] + TAP_WIDTH / 2
rect("met1", vss_side - 0.145, ring[3] - 0.06, vss_side + 0.145, bus_level["VSS"] + TRACK)
via1(vss_side, bus_level["VSS"] + 0.16)
bus_ends["VSS"].append(vss_side)
label("met1_label", "VSS", vss_side, (ring[1] + ring[3]) / 2)

# BUSES
for name, ends in bus_ends.items():
    track(bus_level[name] + TRACK / 2, min(ends), max(ends), TRACK, 0.295)

write("build/gds/trimdiv.gds")
