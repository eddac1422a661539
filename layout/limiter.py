from shapes import (
    cuts, gate_tap, island, label, rect, ring, riser, square, start,
    strip, tap_strip, track, trunk, via1, via2, write,
)

start("limiter")

# FLOORPLAN
# The VDDR/shunt edge is on the left, where the RF wires of the macro run. The compensation
# resistor and capacitor are placed at the far right, on the side opposite that edge.
VSS_BUS = (0.0, 9.0)
VDDR_BUS = (64.0, 72.0)
AB = [37.2 + 0.8 * k for k in range(11)]                 # channel between rows B and A
PA = [53.5 + 0.8 * k for k in range(7)]                  # channel between rows A and P
TRACK_AB = dict(zip(["IBIAS", "bsrc", "pbias", "clamp", "boost", "replica", "VDDR", "gate", "tail", "dtail", "FB"], AB))
TRACK_PA = dict(zip(["VREF", "mir", "gate", "sense", "boost", "pbias", "clamp"], PA))
landings = {}


def land(channel, net, x):
    landings.setdefault((channel, net), []).append(x)


# SUPPLY BUSES
# 15 mA leaves the shunt on 8 um of stacked met1 and met2, about 1 mA/um in each layer.
for low, high, x2 in ((*VSS_BUS, 533.0), (*VDDR_BUS, 144.0)):
    rect("met1", 0.0, low, x2, high)
    rect("met2", 0.0, low, x2, high)
    cuts("via1", 0.5, low + 0.5, x2 - 0.5, high - 0.5, 0.15, 1.0)
label("met1_label", "VDDR", 1.0, 68.0)
label("met1_label", "VSS", 1.0, 4.5)
rect("hvi", 0.0, 0.0, 145.0, 72.0)

# SHUNT AND REPLICA FINGER
# Ten 16 um fingers, with XMR1 as an eleventh on the last source strip
# Each drain strip carries 3 mA up a 1.4 um met1 riser (2.1 mA/um), and each source strip the same down.
ring(0.5, 8.0, 28.4, 65.5, "psdm", tied=("bottom",))
tap_strip(0.5, 26.2, 28.4, 26.7, "psdm")
tap_strip(0.5, 45.2, 22.0, 45.7, "psdm")
strips, centres = island(1.6, 28.0, 16.0, [(0.5, 26.95, 44.25)] * 10 + [(0.5, 27.75, 44.75)], sd=1.6)
rect("nsdm", 1.475, 26.9, 26.425, 44.125)
rect("poly", 3.2, 26.95, 27.1, 27.4)
for k, x in enumerate(strips):
    low, high = strip(x, 28.0, 44.0, half=0.7, columns=(-0.5, 0.0, 0.5))
    if k == 11:
        continue
    if k % 2:
        rect("met1", x - 0.7, high, x + 0.7, VDDR_BUS[0] + 0.5)
    else:
        rect("met1", x - 0.7, VSS_BUS[1] - 0.5, x + 0.7, low)

# Replica diode in li, and the stubs to the trunks
gate_tap(centres[10], 44.5, metal=False)
rect("li", centres[10] - 0.165, 44.335, strips[11] - 0.375, 44.665)
rect("li", strips[11] - 0.625, 43.8, strips[11] - 0.375, 44.665)
via1(strips[11], 36.0)
track(36.0, strips[11], 31.2)
gate_tap(26.9, 27.175)
via1(26.9, 27.175)
track(27.175, 26.9, 30.0)

# ROW B: BIAS MIRRORS, BOOST SWITCH, PRE-BIAS REPLICA AND CLAMP
ring(33.0, 8.0, 138.0, 36.5, "psdm", tied=("bottom", "left"))
rect("nsdm", 33.625, 8.625, 137.375, 35.875)
TOP_B = 34.5
BAR_B = (35.1, 35.55)
row_b = [  # x0, width, [(L, gate net)], strip nets
    (34.1, 2.0, [(4, "IBIAS"), (4, "IBIAS")], ["IBIAS", "VSS", "tail"]),
    (44.95, 1.0, [(8, "IBIAS"), (16, "IBIAS")], ["dtail", "VSS", "pbias"]),
    (71.8, 25.0, [(4, "IBIAS")] * 12, ["VSS", "bsrc"] * 6 + ["VSS"]),
    (127.15, 4.0, [(0.5, "boost")], ["tail", "bsrc"]),
    (130.05, 2.0, [(1, "clamp")], ["clamp", "replica"]),
    (133.45, 0.5, [(2.5, "clamp")], ["VDDR", "gate"]),
]
for x0, width, gates, nets in row_b:
    bottom = TOP_B - width
    strips, centres = island(x0, bottom, width, [(length, bottom - 0.25, BAR_B[1]) for length, _ in gates])
    for x, net in zip(strips, nets):
        low, high = strip(x, bottom, TOP_B)
        if net == "VSS":
            rect("met1", x - 0.145, VSS_BUS[1] - 0.5, x + 0.145, low)
        else:
            riser(x, high, TRACK_AB[net])
            land("AB", net, x)
    for x, (length, net) in zip(centres, gates):
        if net != "IBIAS":
            gate_tap(x, 35.325)
            riser(x, 35.325, TRACK_AB[net])
            land("AB", net, x)
rect("poly", 34.55, BAR_B[0], 125.2, BAR_B[1])
for x in (36.55, 96.5):
    gate_tap(x, 35.325)
    riser(x, 35.325, TRACK_AB["IBIAS"])
    land("AB", "IBIAS", x)

# ROW A: OTA PAIR AND DETECTOR PAIR
# Fingers in pairs, ABBA for the OTA and ABABABA for the detector
rect("met1", 33.0, VSS_BUS[1] - 0.5, 33.5, 52.8)
ring(33.0, 45.9, 106.0, 52.8, "psdm", tied=("left",))
rect("nsdm", 33.625, 46.525, 105.375, 52.175)
BOTTOM_A = 47.8
pairs = [  # x0, width, finger nets, strip nets, dummy x0
    (37.6, 3.0, ["FB", "FB", "VREF", "VREF", "VREF", "VREF", "FB", "FB"],
     ["tail", "mir", "tail", "gate", "tail", "gate", "tail", "mir", "tail"], (34.1, 58.25)),
    (66.65, 2.0, ["FB", "FB", "VREF", "VREF"] * 3 + ["FB", "FB"],
     ["dtail", "sense", "dtail", "boost"] * 3 + ["dtail", "sense", "dtail"], (63.15, 102.0)),
]
for x0, width, fingers, nets, dummies in pairs:
    top_a = BOTTOM_A + width
    ends = [(2.0, 46.75, top_a + 0.25) if net == "FB" else (2.0, BOTTOM_A - 0.25, top_a + 1.05) for net in fingers]
    strips, centres = island(x0, BOTTOM_A, width, ends)
    for x, net in zip(strips, nets):
        low, high = strip(x, BOTTOM_A, top_a)
        if net in ("tail", "dtail"):
            riser(x, low, TRACK_AB[net])
            land("AB", net, x)
        else:
            riser(x, high, TRACK_PA[net])
            land("PA", net, x)
    feedback = [c for c, net in zip(centres, fingers) if net == "FB"]
    reference = [c for c, net in zip(centres, fingers) if net == "VREF"]
    rect("poly", feedback[0] - 1.0, 46.75, feedback[-1] + 1.0, 47.2)
    rect("poly", reference[0] - 1.0, top_a + 0.6, reference[-1] + 1.0, top_a + 1.05)
    gate_tap(feedback[0], 46.975)
    riser(feedback[0], 46.975, TRACK_AB["FB"])
    land("AB", "FB", feedback[0])
    gate_tap(reference[1], top_a + 0.825)
    riser(reference[1], top_a + 0.825, TRACK_PA["VREF"])
    land("PA", "VREF", reference[1])

    # Dummies tied to the VSS ring in li
    for x in dummies:
        (left, right), (gate,) = island(x, BOTTOM_A, width, [(2.0, 46.75, top_a + 0.25)])
        gate_tap(gate, 46.975, metal=False)
        rect("li", left - 0.125, 46.81, right + 0.125, 47.14)
        for centre in (left, right):
            low, high = strip(centre, BOTTOM_A, top_a, metal=False)
            rect("li", centre - 0.125, 46.0, centre + 0.125, low)

# ROW P: PMOS MIRRORS AND PRE-BIAS SOURCES
# XMP8 between two islands of XMP7, dummies on VDDR
rect("nwell", 32.5, 59.0, 114.1, 66.0)
ring(33.0, 59.5, 113.6, 65.5, "nsdm", tied=("top",))
rect("psdm", 33.625, 60.125, 112.975, 64.875)
BOTTOM_P = 61.5
BAR_P = (60.45, 60.9)
row_p = [  # x0, width, strip nets
    (39.6, 2.0, ["mir", "VDDR", "gate", "VDDR", "mir"]),
    (70.85, 2.0, ["VDDR", "sense", "VDDR"]),
    (80.8, 1.4, ["VDDR", "boost"]),
    (86.3, 2.0, ["VDDR", "sense", "VDDR"]),
    (103.15, 1.0, ["pbias", "VDDR", "clamp"]),
]
for x0, width, nets in row_p:
    strips, centres = island(x0, BOTTOM_P, width, [(4.0, BAR_P[0], BOTTOM_P + width + 0.25)] * (len(nets) - 1))
    for x, net in zip(strips, nets):
        low, high = strip(x, BOTTOM_P, BOTTOM_P + width)
        if net == "VDDR":
            rect("met1", x - 0.145, high, x + 0.145, VDDR_BUS[0] + 0.5)
        else:
            riser(x, low, TRACK_PA[net])
            land("PA", net, x)
for x1, x2, tap, net in ((40.05, 57.4, 42.05, "mir"), (71.3, 95.2, 77.75, "sense"), (103.6, 112.05, 105.6, "pbias")):
    rect("poly", x1, BAR_P[0], x2, BAR_P[1])
    gate_tap(tap, 60.675)
    riser(tap, 60.675, TRACK_PA[net])
    land("PA", net, tap)
for x in (34.1, 58.45, 65.35, 96.25):
    (left, right), (gate,) = island(x, BOTTOM_P, 2.0, [(4.0, BOTTOM_P - 0.25, 64.25)])
    for centre in (left, right):
        low, high = strip(centre, BOTTOM_P, BOTTOM_P + 2.0)
        rect("met1", centre - 0.145, high, centre + 0.145, VDDR_BUS[0] + 0.5)
    gate_tap(gate, 64.0)

# TRUNKS
# Shunt gate and replica on the left, channel links and the clamp drain on the right
trunk(30.0, [27.175, TRACK_AB["gate"], TRACK_PA["gate"]])
trunk(31.2, [36.0, TRACK_AB["replica"]])
land("AB", "gate", 30.0)
land("PA", "gate", 30.0)
land("AB", "replica", 31.2)
for x, net in ((139.5, "pbias"), (140.7, "clamp"), (141.9, "boost")):
    trunk(x, [TRACK_AB[net], TRACK_PA[net]])
    land("AB", net, x)
    land("PA", net, x)
trunk(143.1, [TRACK_AB["VDDR"], 66.0])
land("AB", "VDDR", 143.1)
land("PA", "gate", 146.0)
for net in ("FB", "IBIAS"):
    land("AB", net, 34.0)
land("PA", "VREF", 34.0)

# CHANNEL TRACKS
for (channel, net), xs in landings.items():
    track((TRACK_AB if channel == "AB" else TRACK_PA)[net], min(xs), max(xs))
label("met2_label", "FB", 34.2, TRACK_AB["FB"])
label("met2_label", "IBIAS", 34.2, TRACK_AB["IBIAS"])
label("met2_label", "VREF", 34.2, TRACK_PA["VREF"])

# COMPENSATION RESISTOR
# LVS measures a bent resistor that no PCell drew differently, so the 1800 um is drawn as
# 30 straight segments of 60 um joined head to head in met1.
SEGMENTS, LENGTH, BODY = 30, 60.0, 11.6
xs = [147.5 + k for k in range(SEGMENTS)]
for x in xs:
    rect("polyres", x - 0.175, BODY, x + 0.175, BODY + LENGTH)
    rect("poly", x - 0.175, BODY - 2.1, x + 0.175, BODY + LENGTH + 2.1)
    for inner, sign in ((BODY, -1), (BODY + LENGTH, 1)):
        rect("licon", x - 0.095, inner + sign * 0.02, x + 0.095, inner + sign * 2.02)
        rect("li", x - 0.175, inner - sign * 0.06, x + 0.175, inner + sign * 2.1)
        cuts("mcon", x - 0.085, inner + min(sign * 0.1, sign * 2.0), x + 0.085, inner + max(sign * 0.1, sign * 2.0), 0.17, 0.36)
        rect("met1", x - 0.125, inner + sign * 0.185, x + 0.125, inner + sign * 2.07)
rect("rpm", xs[0] - 0.465, BODY - 2.3, xs[-1] + 0.465, BODY + LENGTH + 2.3)
rect("psdm", xs[0] - 0.285, BODY - 2.21, xs[-1] + 0.285, BODY + LENGTH + 2.21)
rect("npc", xs[0] - 0.27, BODY - 2.195, xs[-1] + 0.27, BODY + LENGTH + 2.195)
for k in range(SEGMENTS - 1):
    y1, y2 = (BODY + LENGTH + 1.6, BODY + LENGTH + 2.07) if k % 2 == 0 else (BODY - 2.07, BODY - 1.6)
    rect("met1", xs[k] - 0.125, y1, xs[k + 1] + 0.125, y2)

# Gate end
via1(146.0, TRACK_PA["gate"])
rect("met1", 145.855, BODY - 2.07, 146.145, TRACK_PA["gate"] + 0.16)
rect("met1", 145.855, BODY - 2.07, xs[0] + 0.125, BODY - 1.6)

# Comp end, via stack to met4 clear of the MIM plate
rect("met1", xs[-1] - 0.125, BODY - 2.07, 179.05, BODY - 1.6)
rect("met1", 178.55, BODY - 2.07, 179.05, 10.85)
for layer in ("met2", "met3"):
    rect(layer, 178.55, 10.35, 179.05, 10.85)
via1(178.8, 10.6)
via2(178.8, 10.6)
square("via3", 178.8, 10.6, 0.2)
rect("met4", 178.55, 10.35, 182.5, 10.85)

# COMPENSATION CAPACITOR
# 22 units of 30 x 30 um on one bottom plate tied to the VSS bus
rect("met3", 181.0, 7.0, 533.0, 73.0)
cuts("via2", 182.0, 7.5, 532.0, 7.7, 0.2, 1.0)
rect("met4", 182.0, 10.0, 532.0, 72.0)
for column in range(11):
    for row in range(2):
        x, y = 182.0 + 32.0 * column, 10.0 + 32.0 * row
        rect("capm", x, y, x + 30.0, y + 30.0)
        cuts("via3", x + 2.9, y + 2.9, x + 27.1, y + 27.1, 0.2, 6.0)

write("build/gds/limiter.gds")
