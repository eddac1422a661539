from pathlib import Path

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = None

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "npc": (95, 20), "rpm": (86, 20), "urpm": (79, 20),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5),
}
regions = {name: db.Region() for name in LAYERS}


def start(name):
    global top
    top = layout.create_cell(name)


def write(path):
    for name, region in regions.items():
        if not region.is_empty():
            top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
    target = Path(__file__).resolve().parent.parent / path
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


# SHAPE HELPERS
def snap(value):
    return round(value / 0.005) * 0.005


def box(x1, y1, x2, y2):
    corners = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    return db.Region(corners.to_itype(layout.dbu))


def rect(layer, x1, y1, x2, y2):
    regions[layer] += box(x1, y1, x2, y2)


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def grow(corners, margin):
    x1, y1, x2, y2 = corners
    return (x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def frame(layer, outer, inner):
    regions[layer] += box(*outer) - box(*inner)


def cuts(layer, x1, y1, x2, y2, size, pitch):
    """As many square cuts as fit in the box at the pitch, centred on it."""
    left, bottom, right, top_edge = (round(snap(value) / layout.dbu) for value in (x1, y1, x2, y2))
    side, step = round(size / layout.dbu), round(pitch / layout.dbu)
    columns = max(1, (right - left - side) // step + 1)
    rows = max(1, (top_edge - bottom - side) // step + 1)
    # Leftover space is halved downwards onto the 5 nm grid, never rounded up.
    x0 = left + (right - left - side - (columns - 1) * step) // 10 * 5
    y0 = bottom + (top_edge - bottom - side - (rows - 1) * step) // 10 * 5
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * step, y0 + row * step
            regions[layer].insert(db.Box(x, y, x + side, y + side))


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# CONTACT AND WIRING HELPERS
def contacts(x1, y1, x2, y2):
    cuts("licon", x1, y1, x2, y2, 0.17, 0.36)
    cuts("mcon", x1, y1, x2, y2, 0.17, 0.36)


def strip(x, y1, y2, half=0.145, columns=(0,), metal=True):
    """Contacts down a diffusion strip. Returns the extent of its met1, or of its li without metal."""
    count = max(1, int((y2 - y1 - 0.37) / 0.34 + 1e-6) + 1)
    first = snap((y1 + y2) / 2 - (count - 1) * 0.17)
    li_low, li_high = first - 0.165, first + 0.34 * (count - 1) + 0.165
    for offset in columns:
        for k in range(count):
            square("licon", x + offset, first + 0.34 * k, 0.17)
        rect("li", x + offset - 0.125, li_low, x + offset + 0.125, li_high)
    if not metal:
        return li_low, li_high
    for offset in columns:
        cuts("mcon", x + offset - 0.085, li_low, x + offset + 0.085, li_high, 0.17, 0.36)
    rows = int((li_high - li_low - 0.17) / 0.36 + 1e-6) + 1
    centre = snap((li_low + li_high) / 2)
    low, high = centre - 0.18 * (rows - 1) - 0.145, centre + 0.18 * (rows - 1) + 0.145
    rect("met1", x - half, low, x + half, high)
    return low, high


def gate_tap(x, y, metal=True):
    square("licon", x, y, 0.17)
    square("npc", x, y, 0.37)
    square("li", x, y, 0.33)
    if metal:
        square("mcon", x, y, 0.17)
        rect("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)


def via1(x, y):
    square("via1", x, y, 0.15)


def via2(x, y):
    square("via2", x, y, 0.2)


def riser(x, y_from, y_to, half=0.145):
    """met1 from y_from to a via1 on the track at y_to."""
    end = y_to + 0.16 if y_to > y_from else y_to - 0.16
    rect("met1", x - half, y_from, x + half, end)
    via1(x, y_to)


def track(y, x1, x2, width=0.4, overhang=0.2):
    rect("met2", min(x1, x2) - overhang, y - width / 2, max(x1, x2) + overhang, y + width / 2)


def trunk(x, ys):
    rect("met3", x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)
    for y in ys:
        via2(x, y)


# TAP RINGS
# Three ring styles are in use, and they differ in their cuts as well as their width: 0.5 um strips
# without met1, 0.41 um contacted all round in li and met1, and 0.29 um p+ with met1 on chosen sides.
def ring(x1, y1, x2, y2, implant, tied=()):
    sides = {"bottom": (x1, y1, x2, y1 + 0.5), "top": (x1, y2 - 0.5, x2, y2),
             "left": (x1, y1, x1 + 0.5, y2), "right": (x2 - 0.5, y1, x2, y2)}
    for name, (a, b, c, d) in sides.items():
        tap_strip(a, b, c, d, implant, mcon=name in tied)


def tap_strip(a, b, c, d, implant, mcon=False):
    rect("tap", a, b, c, d)
    rect(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    rect("li", a + 0.085, b + 0.085, c - 0.085, d - 0.085)
    if c - a > d - b:
        cuts("licon", a + 0.6, b, c - 0.6, d, 0.17, 0.5)
        if mcon:
            cuts("mcon", a + 0.6, b, c - 0.6, d, 0.17, 0.5)
    else:
        cuts("licon", a, b + 0.6, c, d - 0.6, 0.17, 0.5)
        if mcon:
            cuts("mcon", a, b + 0.6, c, d - 0.6, 0.17, 0.5)


def metal_ring(inner, implant):
    """A 0.41 um ring outside the inner box, in li and met1 all round. Returns its outer box."""
    outer = grow(inner, 0.41)
    for layer in ("tap", "li", "met1"):
        frame(layer, outer, inner)
    frame(implant, grow(outer, 0.125), grow(inner, -0.125))
    x1, y1, x2, y2 = inner
    for bottom, top_edge in ((outer[1], y1), (y2, outer[3])):
        contacts(outer[0] + 0.12, bottom + 0.12, outer[2] - 0.12, top_edge - 0.12)
    for left, right in ((outer[0], x1), (x2, outer[2])):
        contacts(left + 0.12, y1 + 0.2, right - 0.12, y2 - 0.2)
    return outer


def tap_ring(inner, metal_sides):
    """A 0.29 um p+ ring outside the inner box, with met1 on the listed sides. Returns its outer box."""
    outer = grow(inner, 0.29)
    left, bottom, right, top_edge = inner
    frame("tap", outer, inner)
    frame("psdm", grow(outer, 0.125), grow(inner, -0.125))
    for x in (left - 0.145, right + 0.145):
        rect("li", x - 0.085, outer[1] + 0.06, x + 0.085, outer[3] - 0.06)
        cuts("licon", x - 0.085, bottom + 0.17, x + 0.085, top_edge - 0.17, 0.17, 0.34)
    for y in (bottom - 0.145, top_edge + 0.145):
        rect("li", outer[0] + 0.06, y - 0.085, outer[2] - 0.06, y + 0.085)
        cuts("licon", outer[0] + 0.2, y - 0.085, outer[2] - 0.2, y + 0.085, 0.17, 0.34)
    for side in metal_sides:
        x = {"left": left - 0.145, "right": right + 0.145}[side]
        rect("met1", x - 0.145, outer[1] + 0.06, x + 0.145, outer[3] - 0.06)
        cuts("mcon", x - 0.085, outer[1] + 0.12, x + 0.085, outer[3] - 0.12, 0.17, 0.36)
    return outer


# DEVICES
def island(x0, bottom, width, fingers, sd=0.45):
    """Diffusion under fingers of (length, low poly end, high poly end). Returns strip and gate centres."""
    strips, centres, x = [x0 + sd / 2], [], x0 + sd
    for length, low, high in fingers:
        rect("poly", x, low, x + length, high)
        centres.append(x + length / 2)
        x += length + sd
        strips.append(x - sd / 2)
    rect("diff", x0, bottom, x, bottom + width)
    return strips, centres


def fingers(x0, y0, width, count, gate_bottom, gate_top):
    """A row of 0.5 um gates at a 0.79 um pitch, each strip contacted in li and met1."""
    strips, gates = island(x0, y0, width, [(0.5, gate_bottom, gate_top)] * count, sd=0.29)
    for x in strips:
        contacts(x - 0.085, y0 + 0.1, x + 0.085, y0 + width - 0.1)
        rect("li", x - 0.085, y0 + 0.02, x + 0.085, y0 + width - 0.02)
        rect("met1", x - 0.13, y0 + 0.04, x + 0.13, y0 + width - 0.04)
    return strips, gates


def gate_bar(gates, y1):
    """Poly bar above a row of 0.5 um gates, contacted over each gate."""
    x1, x2 = gates[0] - 0.25, gates[-1] + 0.25
    rect("poly", x1, y1, x2, y1 + 0.37)
    rect("npc", x1, y1, x2, y1 + 0.37)
    rect("li", x1, y1 + 0.02, x2, y1 + 0.35)
    rect("met1", x1, y1 - 0.03, x2, y1 + 0.4)
    for x in gates:
        contacts(x - 0.25, y1 + 0.1, x + 0.25, y1 + 0.27)


# res_xhigh_po, w = 0.69, with 2.08 um of poly beyond the body at each end for its contact head
HEAD = 2.08


def resistor_head(x, body_end, direction, metal):
    """Contact head at one end of the body, direction +1 above it and -1 below."""
    far = body_end + direction * HEAD
    rect("licon", x - 0.095, body_end, x + 0.095, body_end + direction * 2.0)
    rect("li", x - 0.345, body_end - direction * 0.08, x + 0.345, far)
    if metal:
        for row in range(6):
            y = body_end + direction * (0.01 + row * 0.36)
            for dx in (-0.265, 0.095):
                rect("mcon", x + dx, y, x + dx + 0.17, y + direction * 0.17)
        rect("met1", x - 0.295, body_end - direction * 0.055, x + 0.295, far - direction * 0.03)


def resistor(x, top_end, length, metal=True):
    """One straight column from its top poly end down. Returns its bottom poly end."""
    bottom = top_end - 2 * HEAD - length
    rect("poly", x - 0.345, bottom, x + 0.345, top_end)
    rect("polyres", x - 0.345, bottom + HEAD, x + 0.345, top_end - HEAD)
    rect("npc", x - 0.44, bottom - 0.095, x + 0.44, top_end + 0.095)
    resistor_head(x, top_end - HEAD, 1, metal)
    resistor_head(x, bottom + HEAD, -1, metal)
    return bottom
