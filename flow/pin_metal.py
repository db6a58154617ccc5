"""Copy the flow's GDS with drawn metal under every pin of its top cell."""

import sys
from pathlib import Path

import klayout.db as db

METALS = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING, PIN, LABEL = 20, 16, 5


class LayoutError(Exception):
    pass


def add_pin_metal(layout):
    """Draw every pin shape of the top cell on its metal, and return the count.

    KLayout streams a DEF pin on the pin datatype alone, which is no mask
    layer, so a label at the pin's centre can sit off the routed wire, and a
    flat read of the layout then loses the port.
    """
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"the layout has {len(tops)} top cells, not one")
    top = tops[0]

    count = 0
    for number in METALS.values():
        pin_layer = layout.find_layer(number, PIN)
        if pin_layer is None:
            continue
        pins = db.Region(top.shapes(pin_layer))
        count += pins.count()
        top.shapes(layout.layer(number, DRAWING)).insert(pins)
    if count == 0:
        raise LayoutError(f"{top.name} has no pin shape on any metal")

    for name, number in METALS.items():
        label_layer = layout.find_layer(number, LABEL)
        if label_layer is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(layout.layer(number, DRAWING)))
        drawn.merge()
        for shape in top.shapes(label_layer).each():
            if not shape.is_text():
                continue
            point = shape.text_pos
            if not any(polygon.inside(point) for polygon in drawn.each()):
                where = point.to_dtype(layout.dbu)
                raise LayoutError(f"label {shape.text_string} at ({where.x:g}, {where.y:g}) "
                                  f"lies on no drawn {name}")
    return count


def main(argv):
    if len(argv) != 3:
        print("usage: pin_metal.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    layout = db.Layout()
    try:
        if not source.is_file():
            raise LayoutError(f"cannot read {source}: no such file")
        layout.read(str(source))
        count = add_pin_metal(layout)
    except (RuntimeError, LayoutError) as error:
        print(f"pin_metal: {error}", file=sys.stderr)
        return 1

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = "flow/pin_metal.py"
    partial = target.with_name(target.name + ".partial")
    layout.write(str(partial), options)
    partial.replace(target)
    print(f"pin_metal: {count} pin shapes drawn in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
