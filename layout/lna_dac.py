import sys
from pathlib import Path

from sky130_draw import (GAP_SPACE, SD, STRAP_PITCH, Rows, alternate, box, device, dummy_poly, gap, nets, ring,
                         save, start, straps, tap, tap_row, taps)

UNIT_WIDTH, UNIT_LENGTH = 2.0, 4.0
ARRAY_ROWS, ARRAY_COLUMNS = 6, 10

# (source, drain) of every unit of a group; the half units are two units in series
GROUPS = {
    "base": [("vdd", "base_drain")] * 23,
    "base_half": [("vdd", "base_half_mid"), ("base_half_mid", "base_drain")],
    "half": [("vdd", "half_mid"), ("half_mid", "half_drain")],
}
GROUPS.update({f"bit{bit}": [("vdd", f"bit{bit}_drain")] * 2 ** bit for bit in range(5)})
DUMMY = ("dummy", "vdd", "vdd")

# every unit row keeps a track for each net of the array, so the rows stand on one pitch
ARRAY_NETS = list(dict.fromkeys(net for group in GROUPS.values() for unit in group for net in unit))

# bit, control input, switch width
SWITCHES = [(f"bit{bit}", f"code{bit}", 2.0 if bit > 2 else 1.0) for bit in range(5)] + [("half", "half", 1.0)]

# source, drain, fingers, finger width; the base cascode carries 1 um a unit
CASCODES = [("base_drain", "out", 6, 4.0), ("bit4_drain", "bit4_steer", 4, 4.0), ("bit3_drain", "bit3_steer", 2, 4.0),
            ("bit2_drain", "bit2_steer", 1, 4.0), ("bit1_drain", "bit1_steer", 1, 2.0),
            ("bit0_drain", "bit0_steer", 1, 1.0), ("half_drain", "half_steer", 1, 0.5)]

# source, drain, gate, width, length, lvt
LOGIC_N = [("vss", f"{bit}_b", control, 0.42, 0.15, False) for bit, control, _ in SWITCHES]
LOGIC_N += [("vss", "en_b", "en", 0.42, 0.15, False), ("cascode_gate", "vbpc", "en", 0.42, 0.15, False)]
LOGIC_P = [("vdd", f"{bit}_b", control, 0.84, 0.15, False) for bit, control, _ in SWITCHES]
LOGIC_P += [("vdd", "en_b", "en", 0.84, 0.15, False), ("vdd", "cascode_gate", "en", 0.42, 0.15, False),
            ("cascode_gate", "vbpc", "en_b", 0.42, 0.35, True)]

PORTS = ["out", "code4", "code3", "code2", "code1", "code0", "half", "en", "vbp", "vbpc", "vdd", "vss"]


# common centroid: every group on point-symmetric pairs of places, the odd units of base and bit0 on
# the central pair and dummies on a corner pair; the rest is dealt evenly in row order, then pairs are
# swapped while that brings each group's second moment along rows and along columns nearer its share
def array_plan(rows, columns):
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    pairs = []
    for r in range(rows):
        for c in range(columns):
            partner = (rows - 1 - r, columns - 1 - c)
            if (r, c) < partner:
                pairs.append(((r, c), partner))
    pairs.sort(key=lambda pair: (pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2)
    units = {name: list(group) for name, group in GROUPS.items()}
    if sum(len(group) for group in units.values()) != 2 * len(pairs) - 2:
        raise ValueError("the array must hold every unit and one pair of dummies")

    plan = {}
    first, second = pairs.pop(0)
    plan[first] = ("bit0",) + units["bit0"].pop()
    plan[second] = ("base",) + units["base"].pop()
    first, second = pairs.pop()
    plan[first] = plan[second] = DUMMY

    pairs.sort()
    counts = {name: len(group) // 2 for name, group in units.items()}
    owner = []
    for i in range(len(pairs)):
        lag = {name: counts[name] * (i + 1) / len(pairs) - owner.count(name)
               for name in units if owner.count(name) < counts[name]}
        owner.append(max(lag, key=lag.get))

    def spread(place):
        return [(place[0] - centre[0]) ** 2, (place[1] - centre[1]) ** 2]

    fixed = {name: [0.0, 0.0] for name in units}
    for place, (name, *_) in plan.items():
        if name in fixed:
            fixed[name] = [a + b for a, b in zip(fixed[name], spread(place))]
    total = [sum(axis) for axis in zip(*fixed.values(), *(spread(place) for pair in pairs for place in pair))]
    size = sum(len(group) for group in GROUPS.values())

    def cost():
        sums = {name: list(moment) for name, moment in fixed.items()}
        for (first, _), name in zip(pairs, owner):
            sums[name] = [a + 2 * b for a, b in zip(sums[name], spread(first))]
        return sum((sums[name][axis] - len(GROUPS[name]) * total[axis] / size) ** 2
                   for name in sums for axis in range(2))

    improved = True
    while improved:
        improved = False
        for i in range(len(pairs)):
            for j in range(i + 1, len(pairs)):
                if owner[i] == owner[j]:
                    continue
                before = cost()
                owner[i], owner[j] = owner[j], owner[i]
                if cost() < before - 1e-9:
                    improved = True
                else:
                    owner[i], owner[j] = owner[j], owner[i]

    for (first, second), name in zip(pairs, owner):
        plan[first] = (name,) + units[name].pop(0)
        plan[second] = (name,) + units[name].pop(0)
    return plan


def unit_pitch():
    return UNIT_LENGTH + 2 * SD + gap(UNIT_LENGTH)


# one diffusion a unit, source on the left, so every unit has the same orientation; dummy poly lines
# fill the gaps and close both ends of the row
def unit_row(rows, x0, slots):
    rows.place(UNIT_WIDTH, above=ARRAY_NETS)
    x = x0
    for name, source, drain in slots:
        dummy_poly(x + GAP_SPACE, rows, UNIT_WIDTH, UNIT_LENGTH)
        gate = "vdd" if name == "dummy" else "vbp"
        x = device(rows, x + gap(UNIT_LENGTH), "p", UNIT_WIDTH, UNIT_LENGTH, [source, drain], [gate],
                   tap_net="vdd", bar_net="vbp")
    dummy_poly(x + GAP_SPACE, rows, UNIT_WIDTH, UNIT_LENGTH)
    right = x + gap(UNIT_LENGTH)
    tap_row(x0 - 0.5, right + 0.5, rows.tap_y, "n", "vdd")
    return right


# dummy poly only, on the pitch of the units, above and below the array
def dummy_row(rows, x0, columns):
    rows.place(UNIT_WIDTH)
    x = x0
    for _ in range(columns):
        dummy_poly(x + GAP_SPACE, rows, UNIT_WIDTH, UNIT_LENGTH)
        dummy_poly(x + gap(UNIT_LENGTH) + SD, rows, UNIT_WIDTH, UNIT_LENGTH)
        x += unit_pitch()
    dummy_poly(x + GAP_SPACE, rows, UNIT_WIDTH, UNIT_LENGTH)
    right = x + gap(UNIT_LENGTH)
    tap_row(x0 - 0.5, right + 0.5, rows.tap_y, "n", "vdd")
    return right


# cascodes next to the array, then each bit's pair of switches on its shared steering node, then the
# pmos logic, in one row
def pmos_row(rows, x0):
    parts = [(alternate(source, drain, count), ["cascode_gate"] * count, width, 1.0, True)
             for source, drain, count, width in CASCODES]
    parts += [(["out", f"{bit}_steer", "vss"], [f"{bit}_b", control], width, 0.35, True)
              for bit, control, width in SWITCHES]
    parts += [([source, drain], [gate], width, length, lvt) for source, drain, gate, width, length, lvt in LOGIC_P]
    above = list(dict.fromkeys(net for strips, *_ in parts for net in strips))
    below = list(dict.fromkeys(gate for _, gates, *_ in parts for gate in gates if gate != "cascode_gate"))
    rows.place(max(width for _, _, width, *_ in parts), above=above, below=below)
    x = x0
    for strips, gates, width, length, lvt in parts:
        # the row's tap lies under the gate tracks, out of the latch-up rule's 15 um from the top of a
        # 4 um cascode, so each cascode has an n-tap column on its left
        if gates[0] == "cascode_gate":
            tap(x, rows.tap_y + 0.41, x + 0.41, rows.y0 + width, "n")
            x += 0.81
        x = device(rows, x, "p", width, length, strips, gates, lvt, bar_net="cascode_gate") + 1.5
    tap_row(x0 - 0.5, x - 1.0, rows.tap_y, "n", "vdd")
    return x


def logic_row(rows, x0, kind, parts):
    above = list(dict.fromkeys(net for source, drain, *_ in parts for net in (source, drain)))
    below = list(dict.fromkeys(gate for _, _, gate, *_ in parts))
    rows.place(max(width for _, _, _, width, *_ in parts), above=above, below=below)
    x = x0
    for source, drain, gate, width, length, lvt in parts:
        x = device(rows, x, kind, width, length, [source, drain], [gate], lvt) + 1.5
    tap_row(x0 - 0.5, x - 1.0, rows.tap_y, "p" if kind == "n" else "n", "vss" if kind == "n" else "vdd")
    return x


def build(path):
    start("lna_dac")
    rows = Rows(0.0)
    x0 = 1.0

    # logic below the well: nmos, then the pmos, switches and cascodes in the well of the array
    right = logic_row(rows, x0, "n", LOGIC_N)
    well_bottom = rows.cursor - 0.3
    right = max(right, pmos_row(rows, x0))

    # unit array between rows of dummy poly
    plan = array_plan(ARRAY_ROWS, ARRAY_COLUMNS)
    right = max(right, dummy_row(rows, x0, ARRAY_COLUMNS))
    for r in range(ARRAY_ROWS):
        right = max(right, unit_row(rows, x0, [plan[(r, c)] for c in range(ARRAY_COLUMNS)]))
    right = max(right, dummy_row(rows, x0, ARRAY_COLUMNS))
    box("nwell", x0 - 1.0, well_bottom, right + 1.0, rows.cursor - 0.5)
    ring(x0 - 2.2, -1.2, right + 2.2, rows.cursor + 0.9, "p", right_metal=False)
    taps.append(("vss", -1.2, right + 2.2))

    drawn = nets()
    order = [net for net in PORTS if net in drawn] + sorted(drawn - set(PORTS))
    straps({net: right + 3.5 + i * STRAP_PITCH for i, net in enumerate(order)}, PORTS)
    save(path)


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_dac.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build(str(target))
