import sys
from pathlib import Path

import klayout.db as db

import sky130_draw as draw
from sky130_draw import (GAP_SPACE, STRAP_PITCH, Rows, alternate, box, cuts, deep_nwell, device, diffusion_resistor,
                         drop, dummy_poly, fingers, gap, label, mim, mim_plates, ring, resistor, save, stack, start,
                         straps, tap, tap_row, track)

# m1 and mb1 at one finger width, mb1 a single finger between each pair of m1 islands, all in one
# orientation (source on the left)
FINGER = 4.5
M1_ISLANDS = [4, 4, 4, 4, 4]
M2_FINGER, M2_FINGERS, MB1C_FINGERS = 12.0, 25, 5

# mims, side in um
CDEG, CBLOCK, CGS, CTANK, CCOUPLE, CCOMP = 173.0, 45.0, 6.8, 24.0, 22.0, 25.0

# degeneration units in one row under the source plate, mb1's unit third from the left
DEGENERATION = ["source1", "source1", "source_mb1", "source1", "source1", "source1"]
UNIT_LENGTH, UNIT_WIDTH = 6.05, 8.0
RBIAS_LENGTH = 29.57
RDEQ_LENGTH, RDEQ_WIDTH = 6.0, 10.0

# gate loop, start-up kick and enable: (source, drain, gate, w, l, fingers)
NMOS = [("vss", "shift", "shift_bias", 2.0, 2.0, 1), ("vss", "shift_bias", "shift_bias", 2.0, 2.0, 1),
        ("vss", "kick", "shift_bias", 1.0, 4.0, 1), ("vss", "sense1", "sense1", 2.0, 1.0, 1),
        ("vss", "bias1", "sense1", 2.0, 1.0, 1), ("vss", "en_n", "en", 0.5, 0.15, 1),
        ("vss", "bias1", "en_n", 1.0, 0.15, 1)]
PMOS_LONG = [("vdd", "pull_drain", "vbp", 20.0, 2.0, 2), ("vdd", "feed_drain", "vbp", 10.0, 2.0, 1),
             ("vdd", "sense1", "shift", 14.0, 0.7, 2), ("vdd", "kick", "shift", 7.0, 0.7, 1)]
PMOS_SHORT = [("vdd", "bias1", "kick", 2.0, 0.5, 1), ("vdd", "en_n", "en", 1.0, 0.15, 1),
              ("pull_drain", "bias1", "en_n", 2.0, 0.15, 1), ("feed_drain", "shift_bias", "en_n", 1.0, 0.15, 1),
              ("vdd", "shift", "en", 0.5, 0.15, 1), ("vdd", "kick", "en", 0.5, 0.15, 1)]

PORTS = ["ib1", "vbp", "en", "vdd", "vss"]


def rise(x, y_from, y):
    x = draw.snap(x)
    box("m1", x - 0.115, y_from, x + 0.115, y + 0.16)
    box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


# a source strip taken straight up into metal 3 through via1 and via2 along its length
def strip_to_m3(x, y1, y2):
    box("m1", x - 0.16, y1, x + 0.16, y2)
    cuts("via1", x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085, 0.15, 0.17)
    box("m2", x - 0.16, y1, x + 0.16, y2)
    cuts("via2", x - 0.1, y1 + 0.085, x + 0.1, y2 - 0.085, 0.2, 0.2)


def strip_to_m2(x, y1, y2):
    box("m1", x - 0.16, y1, x + 0.16, y2)
    cuts("via1", x - 0.075, y1 + 0.085, x + 0.075, y2 - 0.085, 0.15, 0.17)
    box("m2", x - 0.16, y1, x + 0.16, y2)


def m2_to_m3(x, y):
    box("m2", x - 0.16, y - 0.2, x + 0.16, y + 0.2)
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("m3", x - 0.165, y - 0.2, x + 0.165, y + 0.2)


class Place:

    def __init__(self, y0, tap_y):
        self.y0, self.tap_y = y0, tap_y


def insert(layer, region):
    draw.top.shapes(draw.index[layer]).insert(region)


def region(x1, y1, x2, y2):
    return db.Region(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))


def build(path):
    start("lna_stage1")

    # degeneration bypass, source1 on its bottom plate and src on its top plate, pinned on the pad side
    mim_plates(2.0, 2.0, CDEG, CDEG)
    label("m4", 3.0, 170.0, "src")
    plate = region(1.8, 1.8, 175.2, 175.2)

    # m1 array with mb1 inside it, in a guard ring
    ring_left, ring_bottom = 50.0, 186.3
    y0 = 188.6
    x = ring_left + 1.3
    places = Place(y0, ring_bottom)
    m1_sources, m1_drains, m1_gates, mb1_strips = [], [], [], []
    for i, count in enumerate(M1_ISLANDS):
        dummy_poly(x + GAP_SPACE, places, FINGER, 0.15)
        x += gap(0.15)
        strips = ["source1" if k % 2 == 0 else "drain1" for k in range(count + 1)]
        centres, gate_straps, x = fingers(x, y0, "n", FINGER, 0.15, strips, ["gate1"] * count)
        m1_sources += [c for c, net in zip(centres, strips) if net == "source1"]
        m1_drains += [c for c, net in zip(centres, strips) if net == "drain1"]
        m1_gates += gate_straps
        if i == len(M1_ISLANDS) - 1:
            break
        dummy_poly(x + GAP_SPACE, places, FINGER, 0.15)
        x += gap(0.15)
        centres, gate_straps, x = fingers(x, y0, "n", FINGER, 0.15, ["source_mb1", "mirror1"], ["bias1"])
        mb1_strips.append(centres)
        for _, x1, x2 in gate_straps:
            drop((x1 + x2) / 2, y0 - 0.4, "bias1", y0 - 1.25)
    dummy_poly(x + GAP_SPACE, places, FINGER, 0.15)
    array_right = x + gap(0.15)
    ring_right = array_right + 1.3
    ring_top = y0 + FINGER + 3.5
    ring(ring_left, ring_bottom, ring_right, ring_top, "p")
    draw.taps.append(("vss", ring_top - 0.41, ring_right))

    # the plate stops under the diffusion and reaches each source strip in its own m3 finger, to keep
    # it off the drain strips
    for cx in m1_sources:
        strip_to_m3(cx, y0 + 0.06, y0 + FINGER - 0.06)
        box("m3", cx - 0.165, y0 - 0.1, cx + 0.165, y0 + FINGER - 0.06)
    plate |= region(ring_left + 1.5, 175.0, ring_right - 0.4, y0)

    # gate bus in m2 over the straps, fed from its left end through the dc block
    bus_bottom, bus_top = y0 - 0.8, y0 - 0.2
    gate_left = ring_left - 1.6
    box("m2", gate_left, bus_bottom, m1_gates[-1][2], bus_top)
    for _, x1, x2 in m1_gates:
        cuts("via1", x1 + 0.08, y0 - 0.465, x2 - 0.08, y0 - 0.315, 0.15, 0.17)
    stack(gate_left, bus_bottom, gate_left + 0.9, y0 + 0.8, "m2", "m4")

    # drain1, mirror1 and source_mb1 tracks above the array
    source_mb1_y, mirror1_y, drain1_y = y0 + FINGER + 0.6, y0 + FINGER + 1.4, y0 + FINGER + 2.2
    for cx in m1_drains:
        rise(cx, y0 + FINGER - 0.06, drain1_y)
    for source, drain in mb1_strips:
        rise(source, y0 + FINGER - 0.06, source_mb1_y)
        rise(drain, y0 + FINGER - 0.06, mirror1_y)
    box("m2", m1_drains[0] - 0.3, drain1_y - 0.2, m1_drains[-1] + 0.3, drain1_y + 0.2)

    # m2 and the copy cascode in one row above the ring, gates strapped in m1 to vdd
    y2 = ring_top + 1.0
    places = Place(y2, ring_top - 0.41)
    x = ring_left + 1.3

    def cascode(x, source, drain, count):
        dummy_poly(x + GAP_SPACE, places, M2_FINGER, 0.3)
        strips = alternate(source, drain, count)
        centres, _, x = fingers(x + gap(0.3), y2, "n", M2_FINGER, 0.3, strips, ["vdd"] * count, lvt=True)
        sources = [c for c, net in zip(centres, strips) if net == source]
        return sources, [c for c, net in zip(centres, strips) if net == drain], x

    m2_sources, m2_drains, x = cascode(x, "drain1", "tank", M2_FINGERS)
    copy_sources, copy_drains, x = cascode(x, "mirror1", "ib1", MB1C_FINGERS)
    dummy_poly(x + GAP_SPACE, places, M2_FINGER, 0.3)
    vdd_x = ring_right + 1.2
    box("m1", ring_left + 1.3, y2 - 0.56, vdd_x + 0.16, y2 - 0.22)
    box("via1", vdd_x - 0.075, y2 - 0.465, vdd_x + 0.075, y2 - 0.315)
    track("vdd", y2 - 0.39, vdd_x - 0.2)

    # m2 only low on the source strips of m2, where it is far from the tank strips' tops
    for cx in m2_sources:
        strip_to_m2(cx, y2 + 0.06, y2 + 1.5)
        box("m2", cx - 0.16, drain1_y - 0.2, cx + 0.16, y2 + 0.5)
    for cx in copy_sources:
        strip_to_m2(cx, y2 + 0.06, y2 + 1.0)
        box("via2", cx - 0.1, y2 + 0.45, cx + 0.1, y2 + 0.65)
        box("m3", cx - 0.165, mirror1_y - 0.2, cx + 0.165, y2 + 0.8)
        m2_to_m3(cx, mirror1_y)
    box("m2", mb1_strips[0][1] - 0.2, mirror1_y - 0.2, copy_sources[-1] + 0.16, mirror1_y + 0.2)

    # tank bus, and the ib1 track to its strap
    tank_y = y2 + M2_FINGER + 0.6
    for cx in m2_drains:
        rise(cx, y2 + M2_FINGER - 0.06, tank_y)
    for cx in copy_drains:
        drop(cx, y2 + M2_FINGER - 0.06, "ib1", tank_y)
    box("m2", m2_drains[0] - 0.3, tank_y - 0.4, m2_drains[-1] + 0.3, tank_y + 0.4)
    for i in range(4):
        left = m2_drains[0] - 0.3 + i * (m2_drains[-1] - m2_drains[0] - 0.4) / 3
        stack(left, tank_y - 0.4, left + 1.0, tank_y + 0.4, "m2", "m4")

    # tank mims, with the de-q resistor between them
    tank_bottom = tank_y + 4.0
    ctank_x = ring_left + 2.0
    mim_plates(ctank_x, tank_bottom, CTANK, CTANK)
    rdeq_x = ctank_x + CTANK + 2.8
    heads = diffusion_resistor(rdeq_x, tank_bottom + 1.0, RDEQ_LENGTH, RDEQ_WIDTH)
    box("m3", ctank_x + CTANK, tank_bottom + 1.0, heads[0] + 0.35, tank_bottom + 1.0 + RDEQ_WIDTH)
    stack(heads[0] - 0.3, tank_bottom + 1.3, heads[0] + 0.3, tank_bottom + RDEQ_WIDTH + 0.7, "m1", "m3")
    stack(heads[1] - 0.3, tank_bottom + 1.3, heads[1] + 0.3, tank_bottom + RDEQ_WIDTH + 0.7, "m1", "m4")
    box("m4", heads[1] - 0.3, tank_y - 0.6, heads[1] + 0.3, tank_bottom + RDEQ_WIDTH + 0.7)

    # a p-tap beside the diffusion resistor, tied down to the ring's vss run
    tap(heads[1] + 0.95, tank_bottom + 1.0, heads[1] + 1.36, tank_bottom + 1.0 + RDEQ_WIDTH, "p")
    box("m1", heads[1] + 0.95, ring_top - 0.41, heads[1] + 1.36, tank_bottom + 1.0)
    ccouple_x = heads[1] + 3.0
    mim_plates(ccouple_x, tank_bottom, CCOUPLE, CCOUPLE)
    box("m4", m2_drains[0] - 0.3, tank_y - 0.6, ccouple_x + CCOUPLE - 0.1, tank_bottom + 0.5)
    label("m4", m2_drains[0] + 2.0, tank_y + 1.0, "tank")
    box("m3", ctank_x + 2.0, tank_bottom + CTANK, ctank_x + 6.0, tank_bottom + CTANK + 2.0)
    label("m3", ctank_x + 4.0, tank_bottom + CTANK + 1.5, "vdd1")
    box("m3", ccouple_x + 2.0, tank_bottom + CCOUPLE, ccouple_x + 6.0, tank_bottom + CTANK + 2.0)
    label("m3", ccouple_x + 4.0, tank_bottom + CTANK + 1.5, "g3")

    # dc block and gate-source mim; gate1 on both top plates
    block_y = y0 + 0.9
    mim_plates(2.0, block_y, CBLOCK, CBLOCK)
    label("m3", 2.0, block_y + CBLOCK / 2, "rf_in")
    box("m4", CBLOCK, y0 - 0.2, gate_left + 0.9, block_y + 1.0)
    cgs_x, cgs_y = ring_left + 2.0, 177.2
    mim_plates(cgs_x, cgs_y, CGS, CGS)
    box("m4", gate_left, cgs_y + CGS - 0.9, gate_left + 0.9, y0 + 0.8)
    box("m4", gate_left, cgs_y + CGS - 0.9, cgs_x + 0.5, cgs_y + CGS - 0.1)

    # gate bias resistor under the dc block, its gate1 end up to the top plate and its bias1 end to the track
    rbias_x, rbias_y = 6.2, 179.0
    left, right = resistor(rbias_x, rbias_y, RBIAS_LENGTH)
    stack(left - 0.5, rbias_y + 0.1, left + 0.5, rbias_y + 0.9, "m1", "m4")
    box("m4", left - 0.5, rbias_y + 0.1, left + 0.5, block_y + 1.0)
    stack(right - 0.4, rbias_y + 0.1, right + 0.4, rbias_y + 0.9, "m1", "m2")
    box("m2", right - 0.2, rbias_y + 0.1, right + 0.2, y0 - 1.25 + 0.2)
    track("bias1", y0 - 1.25, right - 0.2)

    # degeneration units under the source plate, src ends down to the top plate of the bypass in m4
    unit_y = 177.5
    x = ring_left + 13.5
    holes = db.Region()
    for net in DEGENERATION:
        left, right = resistor(x, unit_y, UNIT_LENGTH, UNIT_WIDTH)
        if net == "source1":
            stack(left - 0.8, unit_y + 0.5, left + 0.8, unit_y + UNIT_WIDTH - 0.5, "m1", "m3")
        else:
            box("m1", left - 0.16, unit_y + UNIT_WIDTH - 0.5, left + 0.16, source_mb1_y)
            rise(left, source_mb1_y - 0.2, source_mb1_y)
            box("m2", mb1_strips[0][0] - 0.2, source_mb1_y - 0.2, left + 0.16, source_mb1_y + 0.2)
        stack(right - 0.8, unit_y + 0.5, right + 0.8, unit_y + UNIT_WIDTH - 0.5, "m1", "m4")
        box("m4", right - 0.8, 170.0, right + 0.8, unit_y + UNIT_WIDTH - 0.5)
        holes |= region(right - 1.3, unit_y, right + 1.3, unit_y + UNIT_WIDTH)
        x += UNIT_LENGTH + 4.16 + 1.3
    plate |= region(ring_left + 1.5, 175.0, x, ring_bottom - 0.3)
    insert("m3", (plate - holes).merged())

    # gate loop, kick and enable, in rows right of the bypass
    x0 = 182.0
    rows = Rows(3.0)
    follower_right = follower(rows, x0)
    rows.cursor += 3.0
    right = x0
    for parts, kind, well in ((NMOS, "n", None), (PMOS_LONG, "p", "vdd"), (PMOS_SHORT, "p", "vdd")):
        above = list(dict.fromkeys(net for s, d, *_ in parts for net in (s, d)))
        below = list(dict.fromkeys(g for _, _, g, *_ in parts))
        height = max(w for _, _, _, w, *_ in parts)
        rows.place(height, above=above, below=below)
        x = x0
        for source, drain, gate, w, l, count in parts:
            # tall pmos get n-tap columns, since latch-up allows 15 um from p-diffusion to n-tap
            if kind == "p" and height > 10.0:
                tap(x, rows.tap_y + 0.41, x + 0.41, rows.y0 + height, "n")
                x += 0.81
            strips = [source if k % 2 == 0 else drain for k in range(count + 1)]
            x = device(rows, x, kind, w, l, strips, [gate] * count) + 1.5
        if kind == "p" and height > 10.0:
            tap(x - 1.1, rows.tap_y + 0.41, x - 0.69, rows.y0 + height, "n")
            x += 0.31
        tap_row(x0 - 0.5, x - 1.0, rows.tap_y, "p" if kind == "n" else "n", well or "vss")
        if well:
            box("nwell", x0 - 1.0, rows.tap_y - 0.3, x, rows.y0 + height + 0.5)
        right = max(right, x)
        rows.cursor += 1.5
    right = max(right, follower_right)

    # compensation mim above the rows, leads to the straps on its right
    mim(x0, rows.cursor + 3.0, CCOMP, CCOMP, "bias1", bottom="ib1")

    order = ["vss", "vdd", "bias1", "ib1", "shift", "shift_bias", "sense1", "kick", "en", "en_n", "vbp",
             "pull_drain", "feed_drain"]
    straps_x = max(right, x0 + CCOMP) + 3.0
    place = {net: straps_x + i * STRAP_PITCH for i, net in enumerate(order)}
    straps(place, PORTS)
    save(path)


# the follower of the gate loop, its body on its source in an isolated p-well
def follower(rows, x0):
    rows.cursor += 2.0
    rows.place(8.0, above=["shift", "vdd"], below=["ib1"])
    well = (x0 - 1.7, rows.tap_y - 1.8, x0 + 6.6, rows.cursor + 1.3)
    deep_nwell(*well)
    tap(x0 - 0.2, rows.tap_y, x0 + 0.21, rows.above["shift"] + 0.2, "p")
    box("via1", x0 - 0.07, rows.above["shift"] - 0.075, x0 + 0.08, rows.above["shift"] + 0.075)
    track("shift", rows.above["shift"], x0 - 0.2)
    device(rows, x0 + 1.0, "n", 8.0, 1.0, ["shift", "vdd", "shift"], ["ib1"] * 2, lvt=True)
    ring_x = well[2] - 0.2 - 0.205
    box("via1", ring_x - 0.075, rows.above["vdd"] - 0.075, ring_x + 0.075, rows.above["vdd"] + 0.075)
    rows.cursor = well[3] + 0.5
    return well[2] + 0.5


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_stage1.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build(str(target))
