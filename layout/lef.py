import sys
from pathlib import Path

import klayout.db as db

# gds layers of the metals, under their names in the kit's tech lef
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}
DRAWING, PIN, LABEL = 20, 16, 5

SUPPLIES = {"vdd": "POWER", "vdd1": "POWER", "vdd2": "POWER", "vss": "GROUND"}

# direction and use of the signal pins, block by block, because g3 and ib1 change sides
SIGNALS = {
    "lna_core": {
        "g3": ("INPUT", "ANALOG"), "out": ("OUTPUT", "ANALOG"), "dump": ("OUTPUT", "ANALOG"),
        "idac": ("INPUT", "ANALOG"), "ib1": ("OUTPUT", "ANALOG"), "rep": ("OUTPUT", "ANALOG"),
        "steer_a": ("INPUT", "SIGNAL"), "steer_b": ("INPUT", "SIGNAL"), "steer_c": ("INPUT", "SIGNAL"),
        "en": ("INPUT", "SIGNAL"),
    },
    "lna_stage1": {
        "rf_in": ("INPUT", "ANALOG"), "src": ("INOUT", "ANALOG"), "tank": ("OUTPUT", "ANALOG"),
        "g3": ("OUTPUT", "ANALOG"), "ib1": ("INPUT", "ANALOG"), "vbp": ("INPUT", "ANALOG"),
        "en": ("INPUT", "SIGNAL"),
    },
    "lna_dac": {
        "out": ("OUTPUT", "ANALOG"), "vbp": ("INPUT", "ANALOG"), "vbpc": ("INPUT", "ANALOG"),
        "code4": ("INPUT", "SIGNAL"), "code3": ("INPUT", "SIGNAL"), "code2": ("INPUT", "SIGNAL"),
        "code1": ("INPUT", "SIGNAL"), "code0": ("INPUT", "SIGNAL"), "half": ("INPUT", "SIGNAL"),
        "en": ("INPUT", "SIGNAL"),
    },
}


class AbstractError(Exception):
    pass


def kind(cell, pin):
    if pin in SUPPLIES:
        return "INOUT", SUPPLIES[pin]
    try:
        return SIGNALS[cell][pin]
    except KeyError:
        raise AbstractError(f"{cell}: pin {pin} has no direction in the table of layout/lef.py") from None


def read(gds, name):
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(name):
        raise AbstractError(f"{gds}: no cell {name}")
    return layout, layout.cell(name)


def metal(layout, top, number):
    region = db.Region()
    for purpose in (DRAWING, PIN):
        index = layout.find_layer(number, purpose)
        if index is not None:
            region.insert(top.begin_shapes_rec(index))
    return region.merged()


# a pin is the merged metal under its label, on the label's own layer; labels of subcells are not pins
def pins(layout, top, metals):
    found = {}
    for name, number in METALS.items():
        for purpose in (LABEL, PIN, DRAWING):
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
                under = metals[name].interacting(spot)
                if under.is_empty():
                    raise AbstractError(f"{top.name}: label {text.string} lies on no {name}")
                found.setdefault(text.string, {}).setdefault(name, db.Region()).insert(under)
    return {pin: {layer: region.merged() for layer, region in layers.items()} for pin, layers in found.items()}


def pieces(region):
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        yield polygon


def geometry(region, dbu, indent):
    lines = []
    for polygon in pieces(region):
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;")
        else:
            points = " ".join(f"{point.x * dbu:.3f} {point.y * dbu:.3f}" for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(gds, name):
    layout, top = read(gds, name)
    dbu = layout.dbu
    metals = {layer: metal(layout, top, number) for layer, number in METALS.items()}
    found = pins(layout, top, metals)
    if not found:
        raise AbstractError(f"{name}: no label on metal in the top cell")
    extent = top.bbox()

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;",
             f"  ORIGIN {-extent.left * dbu:.3f} {-extent.bottom * dbu:.3f} ;",
             f"  SIZE {extent.width() * dbu:.3f} BY {extent.height() * dbu:.3f} ;", "  SYMMETRY X Y ;"]

    for pin in sorted(found):
        direction, use = kind(name, pin)
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, region in found[pin].items():
            lines.append(f"      LAYER {layer} ;")
            lines += geometry(region, dbu, "        ")
        lines += ["    END", f"  END {pin}"]

    # every other piece of metal, the pins' own nets included, is an obstruction
    lines.append("  OBS")
    for layer, region in metals.items():
        rest = region.dup()
        for layers in found.values():
            if layer in layers:
                rest -= layers[layer]
        if not rest.is_empty():
            lines.append(f"    LAYER {layer} ;")
            lines += geometry(rest, dbu, "      ")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print("usage: lef.py CELL GDS LEF", file=sys.stderr)
        return 2
    name, gds, target = argv[1:]
    try:
        text = abstract(gds, name)
    except AbstractError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
