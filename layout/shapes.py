import os

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
top = None

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "npc": (95, 20),
    "rpm": (86, 20), "met1_label": (68, 5), "met2_label": (69, 5),
}
layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def start(name):
    global top
    top = layout.create_cell(name)


def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


# SHAPE HELPERS
def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layers[layer]).insert(box)


def square(layer, x, y, size):
    x, y = snap(x), snap(y)
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(layer, x1, y1, x2, y2, size, pitch):
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = snap((x1 + x2) / 2 - (columns - 1) * pitch / 2)
    y0 = snap((y1 + y2) / 2 - (rows - 1) * pitch / 2)
    for i in range(columns):
        for j in range(rows):
            square(layer, x0 + i * pitch, y0 + j * pitch, size)


def label(layer, text, x, y):
    top.shapes(layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# CONTACT AND WIRING HELPERS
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


def track(y, x1, x2):
    rect("met2", min(x1, x2) - 0.2, y - 0.2, max(x1, x2) + 0.2, y + 0.2)


def trunk(x, ys):
    rect("met3", x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)
    for y in ys:
        via2(x, y)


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
