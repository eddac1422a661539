from shapes import (
    cuts, gate_tap, island, label, rect, ring, riser, square, start,
    strip, track, via1, via2, write,
)

start("bias")

# FLOORPLAN
# NMOS row over the VSS bus, PMOS row under the VDDR bus, and a met2 channel between them.
# The start-up stack and its capacitor stand at the right, and the core resistor under the VSS bus.
WIDTH = 150.0
VSS_BUS = (0.0, 4.0)
VDDR_BUS = (48.5, 52.5)
TRACK = dict(zip(["vp", "vn", "ILIM", "ILDO", "IFOL", "IPG"], [30.8 + 0.8 * k for k in range(6)]))
TRACK_VR, TRACK_Y = 5.2, 6.0
landings = {}


def land(net, x):
    landings.setdefault(net, []).append(x)


# SUPPLY BUSES
for low, high in (VSS_BUS, VDDR_BUS):
    rect("met1", 0.0, low, WIDTH, high)
    rect("met2", 0.0, low, WIDTH, high)
    cuts("via1", 0.5, low + 0.5, WIDTH - 0.5, high - 0.5, 0.15, 1.0)
label("met1_label", "VSS", 1.0, 2.0)
label("met1_label", "VDDR", 1.0, 50.5)
rect("hvi", 0.0, 0.0, 140.0, VDDR_BUS[1])

# NMOS ROW
# xn2 and xn1 in 20 um units of L = 2, 32 to 4, placed symmetrically about the middle of B8.
# The xn1 islands carry a VSS dummy at each end, and every island edge faces a dummy across a gap.
# xs3 shares the vn gate bar, xs2 takes its gate from below.
ring(0.5, 3.0, 121.15, 30.0, "psdm", tied=("bottom",))
rect("nsdm", 1.125, 3.625, 120.525, 29.375)
N_BOTTOM, N_TOP = 7.5, 27.5
BAR_N = (N_TOP + 0.6, N_TOP + 1.05)
TAP_BELOW = N_BOTTOM - 0.825
GAP = 0.6
unit_b = (["vr", "vp"] * 4 + ["vr"], "B" * 8)
unit_a = (["VSS", "VSS", "vn", "VSS", "VSS"], "DAAD")
row_n = [
    (["VSS", "VSS"], "D"),
    unit_b,
    unit_a,
    (["vr", "vp"] * 8 + ["vr"], "B" * 16),
    unit_a,
    unit_b,
    (["VSS", "VSS"], "D"),
]
x = 2.1
bar_ends = []
for nets, kinds in row_n:
    ends = [(2.0, N_BOTTOM - 0.25, BAR_N[1]) if kind != "D" else (2.0, TAP_BELOW - 0.25, N_TOP + 0.25) for kind in kinds]
    strips, centres = island(x, N_BOTTOM, 20.0, ends)
    for strip_x, net in zip(strips, nets):
        low, high = strip(strip_x, N_BOTTOM, N_TOP)
        if net == "VSS":
            rect("met1", strip_x - 0.145, VSS_BUS[1] - 0.5, strip_x + 0.145, low)
        elif net == "vr":
            riser(strip_x, low, TRACK_VR)
            land("vr", strip_x)
        else:
            riser(strip_x, high, TRACK[net])
            land(net, strip_x)

    # Dummy gates tied to their own strips in li
    for k, kind in enumerate(kinds):
        if kind == "D":
            left, right = strips[k], strips[k + 1]
            gate_tap(centres[k], TAP_BELOW, metal=False)
            rect("li", left - 0.125, TAP_BELOW - 0.165, right + 0.125, TAP_BELOW + 0.165)
            for strip_x in (left, right):
                rect("li", strip_x - 0.125, TAP_BELOW, strip_x + 0.125, N_BOTTOM + 0.2)

    # xn1 gates joined to its drain above the bar
    if kinds == "DAAD":
        for centre in centres[1:3]:
            gate_tap(centre, sum(BAR_N) / 2)
        rect("met1", centres[1] - 0.145, BAR_N[0] + 0.05, centres[2] + 0.145, BAR_N[1] - 0.05)
    bar_ends += [centre for centre, kind in zip(centres, kinds) if kind != "D"]
    x = strips[-1] + 0.225 + GAP

# Start-up pull-downs
x += 0.9
(y_strip, vss_strip), (xs3_gate,) = island(x, N_BOTTOM, 20.0, [(2.0, N_BOTTOM - 0.25, BAR_N[1])])
bar_ends.append(xs3_gate)
low, high = strip(y_strip, N_BOTTOM, N_TOP)
riser(y_strip, low, TRACK_Y)
land("y", y_strip)
low, high = strip(vss_strip, N_BOTTOM, N_TOP)
rect("met1", vss_strip - 0.145, VSS_BUS[1] - 0.5, vss_strip + 0.145, low)
x = vss_strip + 0.225 + 1.5
(vss_strip, vp_strip), (xs2_gate,) = island(x, N_BOTTOM, 2.0, [(1.0, TAP_BELOW - 0.25, N_BOTTOM + 2.25)])
low, high = strip(vss_strip, N_BOTTOM, N_BOTTOM + 2.0)
rect("met1", vss_strip - 0.145, VSS_BUS[1] - 0.5, vss_strip + 0.145, low)
low, high = strip(vp_strip, N_BOTTOM, N_BOTTOM + 2.0)
riser(vp_strip, high, TRACK["vp"])
land("vp", vp_strip)
gate_tap(xs2_gate, TAP_BELOW)
riser(xs2_gate, TAP_BELOW, TRACK_Y)
land("y", xs2_gate)
rect("poly", bar_ends[0] - 1.0, BAR_N[0], bar_ends[-1] + 1.0, BAR_N[1])

# PMOS ROW
# Twelve pairs of 10 um fingers, two per device, mirrored about the middle with xp1 and xp2 innermost.
# Each pair shares its drain strip and the sources are shared between pairs. The end dummies sit on VDDR.
rect("nwell", 0.0, 35.5, 121.65, 50.5)
ring(0.5, 36.0, 121.15, 50.0, "nsdm", tied=("top",))
rect("psdm", 1.125, 36.625, 120.525, 49.375)
P_BOTTOM, P_TOP = 38.0, 48.0
BAR_P = (36.95, 37.4)
DRAIN = {"xp1": "vp", "xp2": "vn", "xol": "ILIM", "xoo": "ILDO", "xof": "IFOL", "xog": "IPG"}
PAIRS = ["xog", "xof", "xoo", "xol", "xp2", "xp1", "xp1", "xp2", "xol", "xoo", "xof", "xog"]
fingers = [(4.0, P_BOTTOM - 0.25, P_TOP + 0.75)] + [(4.0, BAR_P[0], P_TOP + 0.25)] * 24 + [(4.0, P_BOTTOM - 0.25, P_TOP + 0.75)]
strips, centres = island(2.75, P_BOTTOM, 10.0, fingers)
nets = ["VDDR", "VDDR"] + [net for device in PAIRS for net in (DRAIN[device], "VDDR")] + ["VDDR"]
for strip_x, net in zip(strips, nets):
    low, high = strip(strip_x, P_BOTTOM, P_TOP)
    if net == "VDDR":
        rect("met1", strip_x - 0.145, high, strip_x + 0.145, VDDR_BUS[0] + 0.5)
    else:
        riser(strip_x, low, TRACK[net])
        land(net, strip_x)
rect("poly", centres[1] - 2.0, BAR_P[0], centres[24] + 2.0, BAR_P[1])
for centre in (centres[0], centres[-1]):
    gate_tap(centre, VDDR_BUS[0])

# Gate bar tapped over the xp1 fingers and joined to their drains
for pair, device in enumerate(PAIRS):
    if device == "xp1":
        left, right = centres[1 + 2 * pair], centres[2 + 2 * pair]
        for centre in (left, right):
            gate_tap(centre, sum(BAR_P) / 2)
        rect("met1", left - 0.145, BAR_P[0] + 0.05, right + 0.145, BAR_P[1] - 0.05)

# CORE RESISTOR
# The 175 um is drawn as two straight segments of 87.5 um under the VSS bus, joined in met1 at the
# right. LVS measures a bent resistor that no PCell drew differently, and every extra pair of heads
# adds about 1 kOhm, so fewer segments keep the core current near the schematic's.
LENGTH, LEFT = 87.5, 1.5
RIGHT = LEFT + LENGTH + 4.2
rows = (-1.0, -2.0)  # VSS end above, vr end below
for y in rows:
    rect("polyres", LEFT + 2.1, y - 0.175, RIGHT - 2.1, y + 0.175)
    rect("poly", LEFT, y - 0.175, RIGHT, y + 0.175)
    for inner, sign in ((LEFT + 2.1, -1), (RIGHT - 2.1, 1)):
        rect("licon", inner + sign * 0.02, y - 0.095, inner + sign * 2.02, y + 0.095)
        rect("li", inner - sign * 0.06, y - 0.175, inner + sign * 2.1, y + 0.175)
        cuts("mcon", min(inner + sign * 0.1, inner + sign * 2.0), y - 0.085, max(inner + sign * 0.1, inner + sign * 2.0), y + 0.085, 0.17, 0.36)
        rect("met1", inner + sign * 0.185, y - 0.145, inner + sign * 2.07, y + 0.145)
rect("rpm", LEFT - 0.2, rows[1] - 0.465, RIGHT + 0.2, rows[0] + 0.465)
rect("psdm", LEFT - 0.11, rows[1] - 0.285, RIGHT + 0.11, rows[0] + 0.285)
rect("npc", LEFT - 0.095, rows[1] - 0.27, RIGHT + 0.095, rows[0] + 0.27)
rect("met1", RIGHT - 0.5, rows[1] - 0.145, RIGHT - 0.03, rows[0] + 0.145)
rect("met1", LEFT + 0.855, rows[0], LEFT + 1.145, VSS_BUS[0] + 0.5)

# vr end over the bus in met3
via1(LEFT + 0.4, rows[1])
via2(LEFT + 0.4, rows[1])
rect("met2", LEFT + 0.2, rows[1] - 0.2, LEFT + 0.6, rows[1] + 0.2)
rect("met3", LEFT + 0.2, rows[1] - 0.2, LEFT + 0.6, TRACK_VR + 0.2)
via2(LEFT + 0.4, TRACK_VR)
land("vr", LEFT + 0.4)

# START-UP STACK
# Eleven columns of W = 0.42, L = 20 in their own well, joined head to head in li.
# xu1 to xu10 share one poly sheet on VSS, and xu0 is a diode on its own gate.
STACK_LEFT, STACK_BASE, PITCH = 125.8, 8.5, 1.0
columns = [STACK_LEFT + PITCH * k for k in range(11)]
well_left = STACK_LEFT - 2.3
rect("nwell", well_left - 0.5, STACK_BASE - 1.8, columns[-1] + 3.2, STACK_BASE + 22.8)
ring(well_left, STACK_BASE - 1.3, columns[-1] + 2.7, STACK_BASE + 22.3, "nsdm", tied=("top",))
rect("psdm", well_left + 0.625, STACK_BASE - 0.675, columns[-1] + 2.075, STACK_BASE + 21.675)
heads = (STACK_BASE + 0.25, STACK_BASE + 20.75)
for x in columns:
    rect("diff", x - 0.21, STACK_BASE, x + 0.21, STACK_BASE + 21.0)
    for y in heads:
        square("licon", x, y, 0.17)
        rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
rect("poly", columns[0] - 0.34, STACK_BASE + 0.5, columns[0] + 0.34, STACK_BASE + 20.5)
rect("poly", columns[1] - 0.34, STACK_BASE + 0.5, columns[-1] + 0.34, STACK_BASE + 20.5)

# Head links, u0 at the bottom, then alternating
for k in range(10):
    y = heads[0] if k % 2 == 0 else heads[1]
    rect("li", columns[k] - 0.085, y - 0.085, columns[k + 1] + 0.085, y + 0.085)

# xu0 gate to u0
ear = STACK_BASE + 0.85
rect("poly", columns[0] - 1.2, STACK_BASE + 0.5, columns[0] - 0.34, STACK_BASE + 1.2)
gate_tap(columns[0] - 0.85, ear, metal=False)
rect("li", columns[0] - 1.015, heads[0] - 0.085, columns[0] + 0.085, heads[0] + 0.085)
rect("li", columns[0] - 1.015, heads[0] - 0.085, columns[0] - 0.685, ear)

# Sheet gate to the VSS bus
rect("poly", columns[-1] + 0.34, STACK_BASE + 0.5, columns[-1] + 1.6, STACK_BASE + 1.2)
gate_tap(columns[-1] + 1.25, ear)
rect("met1", columns[-1] + 1.105, VSS_BUS[1] - 0.5, columns[-1] + 1.395, ear)

# xu0 source and the well to VDDR
square("mcon", columns[0], heads[1], 0.17)
rect("met1", columns[0] - 0.145, heads[1] - 0.175, columns[0] + 0.145, STACK_BASE + 22.3)
rect("met1", well_left, STACK_BASE + 21.8, columns[-1] + 2.7, STACK_BASE + 22.3)
rect("met1", well_left, STACK_BASE + 21.8, well_left + 2.0, VDDR_BUS[0] + 0.5)

# xu10 drain to y
square("mcon", columns[-1], heads[0], 0.17)
rect("met1", columns[-1] - 0.145, heads[0] + 0.175, columns[-1] + 0.145, heads[0] - 0.175)
riser(columns[-1], heads[0] - 0.175, TRACK_Y)
land("y", columns[-1])

# START-UP CAPACITOR
# 7 x 7 um, top plate on VDDR through met4, bottom plate on y through met3 down to its track
CAP = (141.5, 20.0)
rect("capm", CAP[0], CAP[1], CAP[0] + 7.0, CAP[1] + 7.0)
rect("met3", CAP[0] - 0.14, CAP[1] - 0.14, CAP[0] + 7.14, CAP[1] + 7.14)
rect("met3", CAP[0] - 0.14, TRACK_Y - 0.4, CAP[0] + 1.5, CAP[1])
via2(CAP[0] + 0.6, TRACK_Y)
land("y", CAP[0] + 0.6)
cuts("via3", CAP[0] + 0.5, CAP[1] + 0.5, CAP[0] + 6.5, CAP[1] + 6.5, 0.2, 1.0)
rect("met4", CAP[0], CAP[1], CAP[0] + 7.0, CAP[1] + 7.0)
rect("met4", CAP[0], CAP[1] + 7.0, CAP[0] + 2.0, VDDR_BUS[1] - 0.5)
rect("met3", CAP[0], VDDR_BUS[0] + 0.5, CAP[0] + 2.0, VDDR_BUS[1] - 0.5)
cuts("via3", CAP[0] + 0.3, VDDR_BUS[0] + 0.8, CAP[0] + 1.7, VDDR_BUS[1] - 0.8, 0.2, 0.6)
cuts("via2", CAP[0] + 0.3, VDDR_BUS[0] + 0.8, CAP[0] + 1.7, VDDR_BUS[1] - 0.8, 0.2, 0.6)

# CHANNEL TRACKS
# The outputs run out to the left edge, where they are labelled.
for net in ("ILIM", "ILDO", "IFOL", "IPG"):
    land(net, 0.2)
    label("met2_label", net, 0.4, TRACK[net])
for net, xs_landed in landings.items():
    y = {"vr": TRACK_VR, "y": TRACK_Y}.get(net, TRACK.get(net))
    track(y, min(xs_landed), max(xs_landed))

write("build/gds/bias.gds")
