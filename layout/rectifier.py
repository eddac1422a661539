import klayout.db as db

from shapes import contacts, cuts, fingers, frame, gate_bar, grow, label, metal_ring, rect, regions, start, write

# The RFN half is drawn at x > 0 and mirrored about x = 0 for the RFP half.
start("rectifier")


def strap_vias(strips, y1, y2, count):
    middle, span = (y1 + y2) / 2, count * 0.32 - 0.17
    for x in strips:
        cuts("via1", x - 0.09, middle - span / 2, x + 0.09, middle + span / 2, 0.15, 0.32)


# PMOS DIODES
# Four groups of 25 fingers of 30 um, with n+ tap strips between the groups so that all
# p+ diffusion lies within the 15 um latch-up reach of a well tap.
pmos_x0, pmos_width = 5.32, 30.0
group_length = 25 * 0.79 + 0.29
pmos_strips, pmos_gates, tap_strips = [], [], []
for group in range(4):
    x0 = pmos_x0 + group * (group_length + 1.21)
    strips, gates = fingers(x0, 0.0, pmos_width, 25, -0.2, pmos_width + 0.43)
    pmos_strips += strips
    pmos_gates += gates
    rect("psdm", x0 - 0.125, -0.125, x0 + group_length + 0.125, pmos_width + 0.125)
    if group < 3:
        tap_strips.append(x0 + group_length + 0.4)
pmos_x1 = pmos_x0 + 4 * group_length + 3 * 1.21
gate_bar(pmos_gates, pmos_width + 0.43)
source_strips = pmos_strips[0::2]
drain_strips = pmos_strips[1::2]

# FLOATING WELL
# The n+ ring and strips are the well's only tap, and they belong to the resistor node.
well_ring = metal_ring((pmos_x0 - 0.5, -0.7, pmos_x1 + 0.5, pmos_width + 1.3), "nsdm")
for x in tap_strips:
    rect("tap", x, -0.7, x + 0.41, pmos_width)
    rect("nsdm", x - 0.125, -0.7, x + 0.535, pmos_width + 0.125)
    rect("li", x + 0.12, -0.7, x + 0.29, pmos_width - 0.04)
    cuts("licon", x + 0.12, 0.0, x + 0.29, pmos_width - 0.12, 0.17, 0.36)
well = grow(well_ring, 0.33)
rect("nwell", *well)

# GUARD RINGS
# A p+ ring on VSS round each floating well, and an n-well ring on VDDR round both of them,
# which collects carriers from the vertical PNP before they reach the switches.
guard = metal_ring(grow(well, 0.47), "psdm")
ring_x, ring_bottom, ring_top = guard[2] + 1.2, guard[1] - 1.2, guard[3] + 1.2
frame("nwell", (0.0, ring_bottom - 1.07, ring_x + 1.07, ring_top + 1.07), (0.0, ring_bottom, ring_x, ring_top))
ring_tap = (0.0, ring_bottom - 0.74, ring_x + 0.74, ring_top + 0.74)
ring_hole = (0.0, ring_bottom - 0.33, ring_x + 0.33, ring_top + 0.33)
for layer in ("tap", "li", "met1"):
    frame(layer, ring_tap, ring_hole)
frame("nsdm", (0.0, ring_bottom - 0.865, ring_x + 0.865, ring_top + 0.865), (0.0, ring_bottom - 0.205, ring_x + 0.205, ring_top + 0.205))
contacts(0.1, ring_bottom - 0.62, ring_x + 0.62, ring_bottom - 0.45)
contacts(0.1, ring_top + 0.45, ring_x + 0.62, ring_top + 0.62)
contacts(ring_x + 0.45, ring_bottom + 0.2, ring_x + 0.62, ring_top - 0.2)

# NMOS SWITCHES
nmos_x0, nmos_y0, nmos_width = 58.0, -31.2, 25.0
nmos_strips, nmos_gates = fingers(nmos_x0, nmos_y0, nmos_width, 40, nmos_y0 - 0.43, nmos_y0 + nmos_width + 0.2)
nmos_x1 = nmos_strips[-1] + 0.145
gate_y = nmos_y0 - 0.8
gate_bar(nmos_gates, gate_y)
rect("nsdm", nmos_x0 - 0.125, nmos_y0 - 0.125, nmos_x1 + 0.125, nmos_y0 + nmos_width + 0.125)
rect("hvntm", nmos_x0 - 0.185, nmos_y0 - 0.185, nmos_x1 + 0.185, nmos_y0 + nmos_width + 0.185)
body = metal_ring((nmos_x0 - 0.5, gate_y - 0.5, nmos_x1 + 0.5, nmos_y0 + nmos_width + 0.7), "psdm")

# WELL RESISTOR
# res_high_po, w = 0.69, l = 20 between the contact heads
res_x, res_y = 1.5, -2.5
rect("poly", res_x - 0.345, res_y, res_x + 0.345, res_y + 24.16)
rect("polyres", res_x - 0.345, res_y + 2.08, res_x + 0.345, res_y + 22.08)
rect("psdm", res_x - 0.455, res_y - 0.11, res_x + 0.455, res_y + 24.27)
rect("npc", res_x - 0.44, res_y - 0.095, res_x + 0.44, res_y + 24.255)
rect("rpm", res_x - 0.635, res_y - 0.2, res_x + 0.635, res_y + 24.36)
for head in (res_y, res_y + 22.0):
    rect("licon", res_x - 0.095, head + 0.08, res_x + 0.095, head + 2.08)
    rect("li", res_x - 0.345, head, res_x + 0.345, head + 2.16)
    rect("met1", res_x - 0.295, head + 0.03, res_x + 0.295, head + 2.13)
    for x in (res_x - 0.265, res_x + 0.095):
        cuts("mcon", x, head + 0.095, x + 0.17, head + 2.065, 0.17, 0.36)

# PMOS STRAPS
# The RF and VDDR wires carry the 28 mA peak of power-up (18 mA peaks at the 8 V clamp).
# Widths are checked against the kit's average current density at 90 C, 2.8 mA/um for met2
# and 6.8 mA/um for met3. Each met2 strap takes a third of the peak, 9.3 mA in 4.5 um
# against 12.6 mA.
spine_x = (95.0, 101.0)
rf_straps = [(0.0, 4.5), (10.2, 14.7), (20.4, 24.9)]
vddr_straps = [(5.1, 9.6), (15.3, 19.8), (25.5, pmos_width + 2.0)]
for y1, y2 in rf_straps:
    rect("met2", source_strips[0] - 0.195, y1, spine_x[1], y2)
    strap_vias(source_strips, y1, y2, 3)
    cuts("via2", spine_x[0] + 0.1, y1 + 0.1, spine_x[1] - 0.1, y2 - 0.1, 0.2, 0.4)
for y1, y2 in vddr_straps:
    rect("met2", 0.0, y1, drain_strips[-1] + 0.195, y2)
    strap_vias(drain_strips, y1, min(y2, pmos_width), 3)
    cuts("via2", 0.1, y1 + 0.1, 2.9, min(y2, pmos_width) - 0.1, 0.2, 0.4)
rect("met2", 0.0, -0.2, 3.0, pmos_width + 2.0)
for x in range(6, 88, 2):
    cuts("via1", x, pmos_width + 0.54, x + 0.15, pmos_width + 0.69, 0.15, 0.32)

# VDDR SPINE
# 6 um of met3 across the axis, 28 mA against 40 mA at 6.8 mA/um
rect("met3", 0.0, -0.2, 3.0, ring_top + 2.5)
cuts("via1", 0.1, ring_top + 0.45, 2.9, ring_top + 0.62, 0.15, 0.32)
rect("met2", 0.0, ring_top + 0.2, 3.0, ring_top + 0.87)
cuts("via2", 0.1, ring_top + 0.25, 2.9, ring_top + 0.82, 0.2, 0.4)
cuts("via1", res_x - 0.075, res_y + 22.3, res_x + 0.075, res_y + 23.9, 0.15, 0.32)

# WELL TIE
# resistor's lower head to the ring's bottom side, below the straps
rect("met2", res_x - 0.4, -1.6, 8.0, -0.6)
cuts("via1", res_x - 0.075, -1.5, res_x + 0.075, -0.7, 0.15, 0.32)
cuts("via1", well_ring[0] + 0.13, well_ring[1] + 0.13, 8.0 - 0.1, well_ring[1] + 0.28, 0.15, 0.32)

# NMOS STRAPS
# Each RF strap takes half of the peak, 14 mA in 5.65 um against 15.8 mA.
nmos_rf = [(-24.75, -19.1), (-11.85, -6.2)]
nmos_vss = [(-31.2, -25.55), (-18.3, -12.65)]
for y1, y2 in nmos_rf:
    rect("met2", nmos_strips[1] - 0.195, y1, spine_x[1], y2)
    strap_vias(nmos_strips[1::2], y1, y2, 4)
    cuts("via2", spine_x[0] + 0.1, y1 + 0.1, spine_x[1] - 0.1, y2 - 0.1, 0.2, 0.4)
for y1, y2 in nmos_vss:
    rect("met2", body[0], y1, body[2], y2)
    strap_vias(nmos_strips[0::2], y1, y2, 4)
    cuts("via1", body[0] + 0.13, y1 + 0.1, body[0] + 0.28, y2 - 0.1, 0.15, 0.32)
    cuts("via1", body[2] - 0.28, y1 + 0.1, body[2] - 0.13, y2 - 0.1, 0.15, 0.32)
    cuts("via2", nmos_x0 + 0.1, y1 + 0.1, nmos_x1 - 0.1, y2 - 0.1, 0.2, 0.4)

# VSS
rect("met3", 0.0, nmos_y0, nmos_x1, nmos_y0 + nmos_width)
for x in (62.0, 72.0, 82.0):
    rect("met2", x, body[3] - 0.46, x + 2.0, guard[1] + 0.46)
    cuts("via1", x + 0.1, body[3] - 0.28, x + 1.9, body[3] - 0.13, 0.15, 0.32)
    cuts("via1", x + 0.1, guard[1] + 0.13, x + 1.9, guard[1] + 0.28, 0.15, 0.32)

# RF SPINE
# 6 um of met3, 28 mA against 40 mA
rect("met3", spine_x[0], -36.0, spine_x[1], rf_straps[-1][1])

# SWITCH GATES
rect("met2", nmos_gates[0] - 0.25, gate_y - 0.25, nmos_gates[-1] + 0.25, gate_y + 0.45)
cuts("via1", nmos_gates[0] - 0.15, gate_y + 0.11, nmos_gates[-1] + 0.15, gate_y + 0.26, 0.15, 0.32)

# MIRROR
for name, region in regions.items():
    regions[name] = region + region.transformed(db.Trans(db.Trans.M90))

# CROSS-COUPLING
# Each switch gate reaches the far RF spine on its own met3 line below the row.
stub_x = (72.0, 75.0)
rect("met2", stub_x[0], -36.0, stub_x[1], gate_y)
cuts("via2", stub_x[0] + 0.1, -35.9, stub_x[1] - 0.1, -34.1, 0.2, 0.4)
rect("met3", -spine_x[1], -36.0, stub_x[1], -34.0)
rect("met2", -stub_x[1], -39.5, -stub_x[0], gate_y)
cuts("via2", -stub_x[1] + 0.1, -39.4, -stub_x[0] - 0.1, -37.6, 0.2, 0.4)
rect("met3", -stub_x[1], -39.5, spine_x[1], -37.5)
rect("met3", spine_x[0], -39.5, spine_x[1], -36.0)

# THICK OXIDE
rect("hvi", -ring_x - 1.6, body[1] - 0.6, ring_x + 1.6, ring_top + 1.6)

# PORTS
label("met3_label", "RFP", -(spine_x[0] + spine_x[1]) / 2, 10.0)
label("met3_label", "RFN", (spine_x[0] + spine_x[1]) / 2, 10.0)
label("met3_label", "VDDR", 0.0, ring_top + 2.0)
label("met2_label", "WELLP", -5.0, -1.1)
label("met2_label", "WELLN", 5.0, -1.1)
label("met3_label", "VSS", 0.0, nmos_y0 + nmos_width / 2)

write("build/gds/rectifier.gds")
