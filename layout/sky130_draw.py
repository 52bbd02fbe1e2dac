import klayout.db as db

GRID = 0.005
SD = 0.33

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
METALS = ["li", "m1", "m2", "m3", "m4"]

# cut, size, space, lower enclosure, upper enclosure
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "m1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "m2": ("via2", 0.2, 0.2, 0.085, 0.065),
    "m3": ("via3", 0.2, 0.2, 0.09, 0.065),
}


# the cell being drawn, and the wiring gathered for its straps (start() first, save() last)
layout = top = None
index, text_index = {}, {}
tracks, taps, leads = {}, [], []


def start(name):
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index.clear()
    text_index.clear()
    index.update({layer: layout.layer(*pair) for layer, pair in LAYERS.items()})
    text_index.update({layer: layout.layer(*pair) for layer, pair in TEXT.items()})
    tracks.clear()
    taps.clear()
    leads.clear()
    return top


def save(path):
    layout.write(path)


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def label(layer, x, y, name):
    top.shapes(text_index[layer]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def cuts(layer, x1, y1, x2, y2, size, space):
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = (x1 + x2 - (nx - 1) * pitch - size) / 2
    bottom = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            box(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        cut, size, space, below, above = CUTS[metal]
        margin = max(below, above)
        cuts(cut, x1 + margin, y1 + margin, x2 - margin, y2 - margin, size, space)


def diff_contacts(x1, y1, x2, y2):
    cuts("licon", x1, y1 + 0.06, x2, y2 - 0.06, 0.17, 0.17)
    box("li", x1, y1 - 0.02, x2, y2 + 0.02)
    cuts("mcon", x1, y1 + 0.06, x2, y2 - 0.06, 0.17, 0.19)
    box("m1", x1 - 0.03, y1, x2 + 0.03, y2)


# one diffusion with a gate between each pair of strips; fingers on one gate net in a run share a
# poly bar below the diffusion, strapped in metal 1
def fingers(x0, y0, kind, w, l, strips, gates, lvt=False):
    pitch = l + SD
    length = len(gates) * pitch + SD
    box("diff", x0, y0, x0 + length, y0 + w)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + w + 0.125)
    if lvt:
        box("lvtn", x0 - 0.18, y0 - 0.18, x0 + length + 0.18, y0 + w + 0.18)
    centres = [x0 + SD / 2 + i * pitch for i in range(len(strips))]
    for cx in centres:
        diff_contacts(cx - 0.085, y0 + 0.06, cx + 0.085, y0 + w - 0.06)
    for j in range(len(gates)):
        gx = x0 + SD + j * pitch
        box("poly", gx, y0 - 0.56, gx + l, y0 + w + 0.13)

    straps = []
    j = 0
    while j < len(gates):
        k = j
        while k + 1 < len(gates) and gates[k + 1] == gates[j]:
            k += 1
        left, right = x0 + SD + j * pitch, x0 + SD + k * pitch + l
        if right - left < 0.33:
            middle = (left + right) / 2
            left, right = middle - 0.165, middle + 0.165
        box("poly", left, y0 - 0.56, right, y0 - 0.2)
        box("npc", left - 0.02, y0 - 0.58, right + 0.02, y0 - 0.19)
        inner_left, inner_right = left + 0.08, right - 0.08
        if inner_right - inner_left < 0.17:
            middle = (left + right) / 2
            inner_left, inner_right = middle - 0.085, middle + 0.085
        cuts("licon", inner_left, y0 - 0.46, inner_right, y0 - 0.29, 0.17, 0.17)
        box("li", inner_left - 0.08, y0 - 0.46, inner_right + 0.08, y0 - 0.29)
        cuts("mcon", inner_left, y0 - 0.46, inner_right, y0 - 0.29, 0.17, 0.19)
        box("m1", inner_left - 0.08, y0 - 0.56, inner_right + 0.08, y0 - 0.22)
        straps.append((gates[j], inner_left - 0.08, inner_right + 0.08))
        j = k + 1
    return centres, straps, x0 + length


def alternate(first, second, count):
    return [first if i % 2 == 0 else second for i in range(count + 1)]


def tap(x1, y1, x2, y2, kind, metal=True):
    box("tap", x1, y1, x2, y2)
    box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    box("li", x1, y1, x2, y2)
    if metal:
        cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.19)
        box("m1", x1, y1, x2, y2)


# the right side may stay in li, under the metal 1 that leaves the rows for the straps
def ring(x1, y1, x2, y2, kind, right_metal=True, width=0.41):
    tap(x1, y1, x2, y1 + width, kind)
    tap(x1, y2 - width, x2, y2, kind)
    tap(x1, y1 + width, x1 + width, y2 - width, kind)
    tap(x2 - width, y1 + width, x2, y2 - width, kind, right_metal)


# res_high_po along x, body from x0 to x0 + l, contacted by the kit's 0.19 x 2 um slots
def resistor(x0, y0, l, w=1.0):
    head = 2.08
    box("poly", x0 - head, y0, x0 + l + head, y0 + w)
    box("polyres", x0, y0, x0 + l, y0 + w)
    box("rpm", x0 - head - 0.2, y0 - 0.2, x0 + l + head + 0.2, y0 + w + 0.2)
    box("psdm", x0 - head - 0.2, y0 - 0.2, x0 + l + head + 0.2, y0 + w + 0.2)
    box("npc", x0 - head - 0.095, y0 - 0.095, x0 + l + head + 0.095, y0 + w + 0.095)
    centres = []
    slots = max(1, int((w - 0.5) / 0.6) + 1)
    for start, lo, hi in ((x0 - 2.0, x0 - head, x0 + 0.08), (x0 + l, x0 + l - 0.08, x0 + l + head)):
        for i in range(slots):
            middle = y0 + w / 2 + (i - (slots - 1) / 2) * 0.6
            box("licon", start, middle - 0.095, start + 2.0, middle + 0.095)
        box("li", lo, y0, hi, y0 + w)
        cuts("mcon", lo + 0.15, y0 + 0.1, hi - 0.15, y0 + w - 0.1, 0.17, 0.19)
        box("m1", lo + 0.05, y0 + 0.05, hi - 0.05, y0 + w - 0.05)
        centres.append((lo + hi) / 2)
    return centres


# routing: a metal 3 strap a net at the right of every row, metal 2 tracks into them
TRACK_PITCH = 0.8
STRAP_PITCH = 1.2


def track(net, y, x):
    key = (net, snap(y))
    tracks[key] = min(tracks.get(key, x), x)


def drop(x, y_from, net, y):
    x, y = snap(x), snap(y)
    low, high = sorted((y_from, y))
    box("m1", x - 0.115, low - 0.16 if y < y_from else low, x + 0.115, high + 0.16 if y > y_from else high)
    box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    track(net, y, x - 0.2)


def gate_track(net, y0, x1, x2):
    y = y0 - 0.39
    count = max(1, int((x2 - x1 - 0.32) / 1.5) + 1)
    for i in range(count):
        x = snap(x1 + 0.16 + (x2 - x1 - 0.32) * (i / (count - 1) if count > 1 else 0.5))
        box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    track(net, y, x1 - 0.2)


def tap_row(x1, x2, y, kind, net):
    tap(x1, y, x2, y + 0.41, kind)
    taps.append((net, y, x2))


def tracks_above(y_top, nets):
    return {net: y_top + 0.6 + i * TRACK_PITCH for i, net in enumerate(nets)}


def tracks_below(y0, nets):
    return {net: y0 - 1.0 - i * TRACK_PITCH for i, net in enumerate(nets)}


def connect_strips(centres, nets, y0, w, above):
    for x, net in zip(centres, nets):
        if net in above:
            drop(x, y0 + w - 0.06, net, above[net])


# rows stacked upwards: tap strip, tracks below the gates, devices, tracks above
class Rows:

    def __init__(self, y):
        self.cursor = y

    def place(self, height, above=(), below=()):
        self.y0 = self.cursor + 1.5 + len(below) * TRACK_PITCH
        self.above = tracks_above(self.y0 + height, above)
        self.below = tracks_below(self.y0, below)
        self.tap_y = self.y0 - 1.5 - len(below) * TRACK_PITCH
        self.cursor = self.y0 + height + 0.6 + len(above) * TRACK_PITCH + 0.2
        return self.y0


# strips rise to the tracks above; a gate strap joins the metal 2 track laid over the straps
# (bar_net), the tap below (tap_net) or its own track below
def device(rows, x0, kind, w, l, strips, gates, lvt=False, tap_net=None, bar_net=None):
    y0 = rows.y0
    centres, straps, right = fingers(x0, y0, kind, w, l, strips, gates, lvt)
    connect_strips(centres, strips, y0, w, rows.above)
    for net, x1, x2 in straps:
        middle = (x1 + x2) / 2
        if net == bar_net:
            gate_track(net, y0, x1, x2)
        elif net == tap_net:
            box("m1", middle - 0.115, rows.tap_y + 0.2, middle + 0.115, y0 - 0.3)
        else:
            drop(middle, y0 - 0.4, net, rows.below[net])
    return right


# a dummy line is tied in li to the tap strip of its row, so that it holds no floating net
def dummy_poly(x, rows, w, l):
    y0, middle, pad = rows.y0, x + l / 2, rows.y0 - 0.4
    box("poly", x, pad, x + l, y0 + w)
    box("poly", middle - 0.165, pad - 0.165, middle + 0.165, pad + 0.165)
    box("licon", middle - 0.085, pad - 0.085, middle + 0.085, pad + 0.085)
    box("npc", middle - 0.185, pad - 0.185, middle + 0.185, pad + 0.185)
    box("li", middle - 0.165, rows.tap_y + 0.1, middle + 0.165, pad + 0.165)


# the gap between two diffusions holds a dummy poly line, which is no transistor
GAP_SPACE = 0.25


def gap(l):
    return l + 2 * GAP_SPACE


# the bottom plate reaches below the capm, where via3 takes it up to its own metal 4 lead; leads
# leave on the right, or on the left for a mim placed right of the straps
def mim(x0, y0, w, l, net, left=False, bottom="vss"):
    box("capm", x0, y0, x0 + w, y0 + l)
    box("m3", x0 - 0.2, y0 - 1.5, x0 + w + 0.2, y0 + l + 0.2)
    cuts("via3", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2, 0.2, 0.2)
    box("m4", x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
    cuts("via3", x0 + 0.2, y0 - 1.25, x0 + w + 0.1, y0 - 1.05, 0.2, 0.2)
    box("m4", x0, y0 - 1.4, x0 + w + 0.2, y0 - 0.9)
    leads.append((bottom, y0 - 1.15, x0 if left else x0 + w, 0.5))
    leads.append((net, y0 + l / 2, x0 + 0.2 if left else x0 + w - 0.2, 2.0))


# one metal 3 strap a net at the x given in place, joined by every track, tap strip and mim lead
# of that net; ports are labelled on their strap
def straps(place, ports):
    ends = {net: [] for net in place}
    for (net, y), x in tracks.items():
        sx = place[net]
        box("m2", x, y - 0.2, sx + 0.3, y + 0.2)
        box("via2", sx - 0.1, y - 0.1, sx + 0.1, y + 0.1)
        ends[net].append(y)
    for net, y, x in taps:
        sx = place[net]
        box("m1", x - 0.2, y, sx + 0.3, y + 0.41)
        stack(sx - 0.3, y, sx + 0.3, y + 0.41, "m1", "m3")
        ends[net].append(y + 0.205)
    for net, y, x, width in leads:
        sx = place[net]
        box("m4", x, y - width / 2, sx + 0.3 if x < sx else sx - 0.3, y + width / 2)
        cuts("via3", sx - 0.21, y - width / 2 + 0.1, sx + 0.21, y + width / 2 - 0.1, 0.2, 0.2)
        ends[net] += [y - width / 2, y + width / 2]
    for net, sx in place.items():
        if not ends[net]:
            continue
        low, high = min(ends[net]) - 0.4, max(ends[net]) + 0.4
        box("m3", sx - 0.3, low, sx + 0.3, high)
        if net in ports:
            label("m3", sx, (low + high) / 2, net)


def nets():
    return {net for net, _ in tracks} | {net for net, *_ in taps} | {net for net, *_ in leads}


DEEP_NWELL = (64, 18)
DIFFRES = (65, 13)


# capm with its two plates and no leads: the m3 bottom plate 0.2 um round the capm, the m4 top
# plate over the via3 array; the block joins both plates to its own wiring
def mim_plates(x0, y0, w, l):
    box("capm", x0, y0, x0 + w, y0 + l)
    box("m3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    cuts("via3", x0 + 0.2, y0 + 0.2, x0 + w - 0.2, y0 + l - 0.2, 0.2, 0.2)
    box("m4", x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)


# an isolated p-well: the deep n-well box given, an n-well ring over its edge (0.5 um out, 1.13 um
# in) with an n-tap ring in metal 1; returns the p-well hole inside the ring
def deep_nwell(x1, y1, x2, y2):
    well = layout.layer(*DEEP_NWELL)
    top.shapes(well).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
    outer, inner = 0.5, 1.13
    box("nwell", x1 - outer, y1 - outer, x2 + outer, y1 + inner)
    box("nwell", x1 - outer, y2 - inner, x2 + outer, y2 + outer)
    box("nwell", x1 - outer, y1 + inner, x1 + inner, y2 - inner)
    box("nwell", x2 - inner, y1 + inner, x2 + outer, y2 - inner)
    ring(x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2, "n")
    return x1 + inner, y1 + inner, x2 - inner, y2 - inner


# n+ diffusion resistor (res_generic_nd) along x, body from x0 to x0 + l under the diffres marker,
# a contact column in each head; returns the centres of the heads
def diffusion_resistor(x0, y0, l, w):
    head = 0.5
    box("diff", x0 - head, y0, x0 + l + head, y0 + w)
    box("nsdm", x0 - head - 0.125, y0 - 0.125, x0 + l + head + 0.125, y0 + w + 0.125)
    marker = layout.layer(*DIFFRES)
    top.shapes(marker).insert(db.DBox(snap(x0), snap(y0), snap(x0 + l), snap(y0 + w)))
    centres = []
    for middle in (x0 - head / 2, x0 + l + head / 2):
        cuts("licon", middle - 0.085, y0 + 0.1, middle + 0.085, y0 + w - 0.1, 0.17, 0.17)
        box("li", middle - 0.165, y0 + 0.02, middle + 0.165, y0 + w - 0.02)
        cuts("mcon", middle - 0.085, y0 + 0.1, middle + 0.085, y0 + w - 0.1, 0.17, 0.19)
        box("m1", middle - 0.2, y0 + 0.05, middle + 0.2, y0 + w - 0.05)
        centres.append(middle)
    return centres
