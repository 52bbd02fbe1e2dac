import sys
from pathlib import Path

from sky130_draw import (GAP_SPACE, SD, STRAP_PITCH, Rows, alternate, box, device, drop, dummy_poly, gap, mim,
                         nets, resistor, ring, save, start, straps, tap, tap_row, taps)

# mirror outputs in units of one W 20 L 2 finger, each unit with 40 um of cascode at L 1, drawn
# as fingers of 40 to 50 um
MIRROR_UNITS = {"psource0": 12, "psource_ib1": 35, "psource_bias3": 49, "vcas_ref": 1, "psource_rep": 8}
MIRROR_DRAINS = {"psource0": "pgate", "psource_ib1": "ib1", "psource_bias3": "cascode3", "psource_rep": "rep"}
CASCODE_FINGERS = {"psource0": (10, 48.0), "psource_ib1": (28, 50.0), "psource_bias3": (40, 49.0),
                   "psource_rep": (8, 40.0)}
UNIT_WIDTH = 20.0
NMOS_OUTPUTS = 12

# stage 2 in fingers; mb3 sits between the halves of m3 in its own diffusion, both at M3_FINGER
M3_FINGER, M3_FINGERS, MB3_FINGERS = 4.2, 10, 4
MB3C_FINGER, MB3C_FINGERS = 12.0, 8
START_WIDTH, START_FINGERS, REPLICA_WIDTH = 4.0, 4, 1.6
CG_FINGER, CG_FINGERS = 12.5, 4

# units in pairs that share a source, so the columns must be even
MIRROR_COLUMNS = 36
CASCODE_ROW = 50

# cascode fingers of 40 to 50 um need n-tap columns beside them, since the latch-up rule allows 15 um
CASCODE_ISLAND = 18

# gate-bus and vcas mims, side in um; the regulator's miller mim has its bottom plate on vcas
MIMS = [("vcas", 32.0, "vss")] + [(f"bus_{name}_{kind}", 23.0, "vss") for name in "abc" for kind in ("out", "dump")]
MIMS += [("bias3", 22.0, "cascode3"), ("vcas_ref", 8.0, "vss"), ("rz", 23.0, "vcas")]

# res_high_po, a row each: (length, (first end, second end), width)
RESISTORS = [
    [(38.8, ("idac", "ngate"), 1.0)],
    [(9.59, ("pgate", "pcasc"), 1.0)] * 3,
    [(80.3, ("vrep", "vss"), 1.0), (6.0, ("ry", "rz"), 1.0)],
    [(29.57, ("bias3", "g3"), 1.0), (55.7, ("bias3", "cascode3"), 1.0)],
    [(8.57, (net, "vss"), 8.0) for net in ["source3", "source3", "source_mb3", "source3", "source_mb3", "source3", "source3"]],
]
# the degeneration bypass, four mims in two columns right of the straps
DEGENERATION_MIM = ("source3", 138.0, 4)
PORTS = ["g3", "out", "dump", "idac", "ib1", "rep", "steer_a", "steer_b", "steer_c", "en", "vdd", "vss"]
STRAPS_FIRST = ["out", "dump", "drain3", "g3"]

# common centroid: point-symmetric pairs, the odd unit of each output in the central pairs
# (smallest outputs nearest), the rest spread evenly, spare places as dummies (None)
def mirror_plan(units, columns):
    total = sum(units.values())
    count = -(-total // columns)
    places = [(r, c) for r in range(count) for c in range(columns)]
    pairs, seen = [], set()
    for place in places:
        if place not in seen:
            partner = (count - 1 - place[0], columns - 1 - place[1])
            seen.update((place, partner))
            pairs.append((place, partner))
    centre = ((count - 1) / 2, (columns - 1) / 2)
    pairs.sort(key=lambda pair: (pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2)
    plan = {}
    singles = sorted((net for net, n in units.items() if n % 2), key=units.get)
    while singles:
        first, second = pairs.pop(0)
        plan[first] = singles.pop(0)
        plan[second] = singles.pop(0) if singles else None
    pairs.sort()
    halves = {net: n // 2 for net, n in units.items()}
    given = dict.fromkeys(units, 0)
    for i, (first, second) in enumerate(pairs):
        lag = {net: halves[net] * (i + 1) / len(pairs) - given[net] for net in units if given[net] < halves[net]}
        net = max(lag, key=lag.get) if lag else None
        if net:
            given[net] += 1
        plan[first] = plan[second] = net
    return plan, count


def pmos_row_tap(rows, x1, x2, net="vdd"):
    tap_row(x1, x2, rows.tap_y, "n", net)


# pairs of units share a source strip, so every drain strip ends a diffusion and each unit is one
# finger; dummy poly lines fill the gaps and close both ends of the row
def mirror_row(rows, x0, slots):
    nets = ["vdd"] + [net for net in MIRROR_UNITS if net in slots]
    rows.place(UNIT_WIDTH, above=nets)
    x = x0
    for i in range(0, len(slots), 2):
        dummy_poly(x + GAP_SPACE, rows, UNIT_WIDTH, 2.0)
        x += gap(2.0)
        pair = slots[i:i + 2]
        strips = [pair[0] or "vdd", "vdd", pair[1] or "vdd"]
        gates = ["pgate" if net else "vdd" for net in pair]
        x = device(rows, x, "p", UNIT_WIDTH, 2.0, strips, gates, lvt=True, tap_net="vdd", bar_net="pgate")
    dummy_poly(x + GAP_SPACE, rows, UNIT_WIDTH, 2.0)
    right = x + gap(2.0)
    pmos_row_tap(rows, x0 - 0.5, right + 0.5)
    return right


# dummy poly only, above and below the array, with a tap strip of its own
def dummy_row(rows, x0, columns):
    rows.place(UNIT_WIDTH)
    pmos_row_tap(rows, x0 - 0.5, x0 + mirror_length(columns) + 0.5)
    x = x0
    for i in range(0, columns, 2):
        dummy_poly(x + GAP_SPACE, rows, UNIT_WIDTH, 2.0)
        x += gap(2.0)
        for j in range(2):
            dummy_poly(x + SD + j * (2.0 + SD), rows, UNIT_WIDTH, 2.0)
        x += 2 * (2.0 + SD) + SD
    dummy_poly(x + GAP_SPACE, rows, UNIT_WIDTH, 2.0)
    return x + gap(2.0)


def mirror_length(columns):
    return (columns // 2) * (2 * (2.0 + SD) + SD + gap(2.0)) + gap(2.0)


def cascode_row(rows, x0, pieces):
    nets = []
    for source, drain, *_ in pieces:
        nets += [source, drain]
    height = max(width for *_, width in pieces)
    rows.place(height, above=nets)
    x = x0
    for source, drain, count, width in pieces:
        for part in chunks(count, CASCODE_ISLAND):
            tap(x, rows.tap_y + 0.41, x + 0.41, rows.y0 + height, "n")
            x = device(rows, x + 0.81, "p", width, 1.0, alternate(source, drain, part), ["pcasc"] * part,
                       lvt=True, bar_net="pcasc") + 0.4
    tap(x, rows.tap_y + 0.41, x + 0.41, rows.y0 + height, "n")
    right = x + 0.41
    pmos_row_tap(rows, x0 - 0.5, right + 0.5)
    return right


def chunks(count, limit):
    parts = -(-count // limit)
    return [count // parts + (1 if i < count % parts else 0) for i in range(parts)]


# each cascode split into rows of at most limit fingers, small ones packed together
def cascode_plan(limit):
    rows = []
    for source, (count, width) in CASCODE_FINGERS.items():
        for part in chunks(count, limit):
            piece = (source, MIRROR_DRAINS[source], part, width)
            for row in rows:
                if sum(p[2] for p in row) + part <= limit:
                    row.append(piece)
                    break
            else:
                rows.append([piece])
    return rows


def right_edge(x0):
    mirror = x0 + mirror_length(MIRROR_COLUMNS)
    resistors = max(x0 + 2.3 + sum(length + 5.46 for length, *_ in parts) for parts in RESISTORS)
    common_gate = x0 + 8 * CG_FINGERS * (0.3 + SD) + SD + 2.0
    return max(mirror, resistors, common_gate) + 1.0


def build(path):
    start("lna_core")
    rows = Rows(0.0)
    x0 = 1.0
    right = right_edge(x0)

    # pmos mirror, common centroid between rows of dummy poly
    columns = MIRROR_COLUMNS
    if columns % 2:
        raise ValueError("the mirror columns pair up around shared sources")
    plan, count = mirror_plan(MIRROR_UNITS, columns)
    well_bottom = rows.cursor - 0.3
    dummy_row(rows, x0, columns)
    for r in range(count):
        pmos_right = mirror_row(rows, x0, [plan[(r, c)] for c in range(columns)])
    dummy_row(rows, x0, columns)

    # pmos cascodes
    for pieces in cascode_plan(CASCODE_ROW):
        cascode_row(rows, x0, pieces)
    box("nwell", x0 - 1.0, well_bottom, pmos_right + 1.0, rows.cursor - 0.5)
    ring(x0 - 2.2, well_bottom - 1.2, pmos_right + 2.2, rows.cursor + 0.9, "p", right_metal=False)
    taps.append(("vss", well_bottom - 1.2, pmos_right + 2.2))
    rows.cursor += 2.5

    # mims over the pmos arrays; their metal 4 leads run right under the leads of the degeneration
    # mims, so each is moved up until its leads clear them
    y = 3.0
    for net, size, bottom in MIMS:
        while any(abs(lead - other) < (width + other_width) / 2 + 0.35 for lead, width in mim_leads(y, size)
                  for other, other_width in degeneration_leads()):
            y += 1.0
        mim(2.0, y, size, size, net, bottom=bottom)
        y += size + 4.0

    # nmos mirror: the input unit between the output units, half each side
    half = NMOS_OUTPUTS // 2
    rows.place(8.0, above=["vss", "nsource1", "nsource0"])
    dummy_poly(x0, rows, 8.0, 1.0)
    x = x0 + gap(1.0)
    strips = alternate("vss", "nsource1", half) + ["nsource0"]
    x = device(rows, x, "n", 8.0, 1.0, strips, ["ngate"] * (half + 1), lvt=True, tap_net="vss", bar_net="ngate")
    dummy_poly(x + GAP_SPACE, rows, 8.0, 1.0)
    x += gap(1.0)
    x = device(rows, x, "n", 8.0, 1.0, alternate("vss", "nsource1", half), ["ngate"] * half,
               lvt=True, tap_net="vss", bar_net="ngate")
    dummy_poly(x + GAP_SPACE, rows, 8.0, 1.0)
    tap_row(x0 - 0.5, x + gap(1.0) + 0.5, rows.tap_y, "p", "vss")

    rows.place(8.0, above=["nsource1", "pcasc", "nsource0", "ngate"])
    right_end = device(rows, x0, "n", 8.0, 1.0, alternate("nsource1", "pcasc", NMOS_OUTPUTS), ["idac"] * NMOS_OUTPUTS,
                       lvt=True, bar_net="idac")
    right_end = device(rows, right_end + 1.0, "n", 8.0, 1.0, ["nsource0", "ngate"], ["idac"],
                       lvt=True, bar_net="idac")
    tap_row(x0 - 0.5, right_end + 0.5, rows.tap_y, "p", "vss")

    # resistors
    for parts in RESISTORS:
        width = max(w for *_, w in parts)
        rows.place(width, above=list(dict.fromkeys(net for _, ends, _ in parts for net in ends)))
        x = x0 + 2.3
        for length, (first, second), w in parts:
            for centre, net in zip(resistor(x, rows.y0, length, w), (first, second)):
                drop(centre, rows.y0 + w - 0.05, net, rows.above[net])
            x += length + 4.16 + 1.3
        tap_row(x0 - 0.5, x - 0.8, rows.tap_y, "p", "vss")

    # stage-2 bias cascode, its start-up diode and the vcas replica
    rows.place(MB3C_FINGER, above=["mirror3", "cascode3", "vrep", "vcas", "vcas_ref"], below=["cascode3", "vcas_ref"])
    right_end = device(rows, x0, "n", MB3C_FINGER, 0.3, alternate("mirror3", "cascode3", MB3C_FINGERS),
                       ["vcas"] * MB3C_FINGERS, lvt=True, bar_net="vcas")
    right_end = device(rows, right_end + 1.0, "n", START_WIDTH, 0.3, alternate("vcas", "cascode3", START_FINGERS),
                       ["cascode3"] * START_FINGERS, lvt=True)
    right_end = device(rows, right_end + 1.5, "n", REPLICA_WIDTH, 0.3, ["vrep", "vcas_ref"], ["vcas_ref"], lvt=True)
    tap_row(x0 - 0.5, right_end + 0.5, rows.tap_y, "p", "vss")

    # m3 halves with mb3 between them, each source on its own degeneration, then the common-gate
    # row, inside one guard ring
    ring_bottom = rows.cursor
    rows.cursor += 1.5
    if M3_FINGERS % 2 or MB3_FINGERS % 2:
        raise ValueError("m3 splits in two halves and mb3 ends on its source")
    half = M3_FINGERS // 2
    left_strips = [("source3" if (half - i) % 2 == 0 else "drain3") for i in range(half + 1)]
    islands = [(left_strips, ["g3"] * half), (alternate("source_mb3", "mirror3", MB3_FINGERS), ["bias3"] * MB3_FINGERS),
               (left_strips[::-1], ["g3"] * half)]
    length = sum(len(gates) * (0.15 + SD) + SD for _, gates in islands) + 4 * gap(0.15)
    rows.place(M3_FINGER, above=["drain3", "source3", "source_mb3", "mirror3"], below=["bias3"])
    ring_left = right - max(length, 8 * CG_FINGERS * (0.3 + SD) + SD) - 2.0
    x = right - length
    for strips, gates in islands:
        dummy_poly(x + GAP_SPACE, rows, M3_FINGER, 0.15)
        x = device(rows, x + gap(0.15), "n", M3_FINGER, 0.15, strips, gates, bar_net="g3")
    dummy_poly(x + GAP_SPACE, rows, M3_FINGER, 0.15)
    tap_row(ring_left + 0.41, right + 0.59, rows.tap_y, "p", "vss")

    segments = [("a", CG_FINGERS), ("c", 2 * CG_FINGERS), ("b", CG_FINGERS)]
    count = sum(2 * n for _, n in segments)
    length = count * (0.3 + SD) + SD
    buses = [f"bus_{name}_{kind}" for name, _ in segments for kind in ("out", "dump")]
    rows.place(CG_FINGER, above=["drain3", "out", "dump"], below=buses)
    x = right - length
    for name, n in segments:
        for kind in ("out", "dump"):
            drain = "out" if kind == "out" else "dump"
            x = device(rows, x, "n", CG_FINGER, 0.3, alternate("drain3", drain, n), [f"bus_{name}_{kind}"] * n,
                       lvt=True) - SD
    tap_row(ring_left + 0.41, right + 0.59, rows.tap_y, "p", "vss")
    ring(ring_left, ring_bottom, right + 1.0, rows.cursor + 0.8, "p")
    rows.cursor += 1.5

    # enable switches, the steering drivers and the vcas regulator
    small_n = [("vss", "en_n", "en", 0.5), ("vss", "ngate", "en_n", 1.0), ("vss", "bias3", "en_n", 1.0)]
    small_p = [("vdd", "en_n", "en", 1.0), ("vdd", "pgate", "en", 1.0), ("vdd", "ry", "en", 1.0)]
    pull_ups, pull_downs = [], []
    for name in "abc":
        steer, inverted = f"steer_{name}", f"steer_{name}_n"
        small_n += [("vss", inverted, steer, 0.5)]
        small_p += [("vdd", inverted, steer, 1.0)]
        pull_ups += [("vcas", f"bus_{name}_out", inverted), ("vcas", f"bus_{name}_dump", steer)]
        pull_downs += [("vss", f"bus_{name}_out", inverted, 0.42), ("vss", f"bus_{name}_dump", steer, 0.42)]
    regulator_units = [("vss", "rtail", "ngate", 8.0, 2), ("vss", "vcas", "ngate", 8.0, 3)]
    regulator_pair = [("rtail", "ry", "vcas_ref", 4.0), ("rtail", "rd", "vcas", 4.0)]
    regulator_p = [("vdd", "rd", "rd", 4.0), ("vdd", "ry", "rd", 4.0), ("vdd", "vcas", "ry", 10.0, 12)]

    # the level-shift unit of bias3, a long device beside the array
    shift = [("vdd", "bias3", "pgate", 10.0, 4)]

    for parts, kind, well, l, lvt in ((small_n, "n", None, 0.15, False), (pull_downs, "n", None, 8.0, False),
                                       (small_p, "p", "vdd", 0.15, False),
                                       ([(s, d, g, 2.0) for s, d, g in pull_ups], "p", "vcas", 0.5, True),
                                       (shift, "p", "vdd", 4.0, True), (regulator_units, "n", None, 1.0, True),
                                       (regulator_pair, "n", None, 0.5, False), (regulator_p, "p", "vdd", 0.5, True)):
        above = list(dict.fromkeys(net for s, d, *_ in parts for net in (s, d)))
        below = list(dict.fromkeys(g for _, _, g, *_ in parts))
        height = max(w for _, _, _, w, *_ in parts)
        rows.place(height, above=above, below=below)
        x = x0
        for source, drain, gate, w, *count in parts:
            fingers = count[0] if count else 1
            x = device(rows, x, kind, w, l, alternate(source, drain, fingers), [gate] * fingers, lvt) + 1.5
        tap_row(x0 - 0.5, x - 1.0, rows.tap_y, "p" if kind == "n" else "n", well or "vss")
        if well:
            box("nwell", x0 - 1.0, rows.tap_y - 0.3, x, rows.y0 + height + 0.5)
        rows.cursor += 1.5

    finish(right)
    save(path)


# y and width of the two metal 4 leads of a mim at y0, as sky130_draw.mim lays them
def mim_leads(y0, size):
    return [(y0 - 1.15, 0.5), (y0 + size / 2, 2.0)]


def degeneration_rows():
    _, size, count = DEGENERATION_MIM
    return [14.0 + row * (size + 6.0) for row in range((count + 1) // 2)]


def degeneration_leads():
    return [lead for y0 in degeneration_rows() for lead in mim_leads(y0, DEGENERATION_MIM[1])]


# the degeneration mims sit right of the straps, clear of the leads of the other mims
def finish(right):
    drawn = nets()
    order = [net for net in STRAPS_FIRST if net in drawn] + sorted(drawn - set(STRAPS_FIRST) | {DEGENERATION_MIM[0]})
    place = {net: right + 3.0 + i * STRAP_PITCH for i, net in enumerate(order)}
    net, size, count = DEGENERATION_MIM
    for i in range(count):
        column, row = divmod(i, 2)
        mim(max(place.values()) + 3.0 + column * (size + 6.0), degeneration_rows()[row], size, size, net, left=True)
    straps(place, PORTS)

if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build(str(target))
