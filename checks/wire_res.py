import argparse
import sys

import klayout.db as db
import klayout.pex as pex

# drawing and label purposes of each wire layer
layers = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
drawing = 20
label = 5


class CheckError(Exception):
    pass


def labels(layout, cell, number):
    found = {}
    for shape in cell.shapes(layout.layer(number, label)).each():
        if shape.is_text():
            found.setdefault(shape.text_string, []).append(shape.text_pos)
    return found


def squares(path, name, layer):
    if layer not in layers:
        raise CheckError(f"{layer} is not a wire layer (allowed: {', '.join(layers)})")
    number = layers[layer]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"GDS {path} cannot be read: {error}")
    if not layout.has_cell(name):
        raise CheckError(f"GDS {path} has no cell {name}")
    cell = layout.cell(name)

    points = {}
    found = labels(layout, cell, number)
    for port in ("W", "WB"):
        if len(found.get(port, [])) != 1:
            raise CheckError(f"{name} has {len(found.get(port, []))} labels {port} on {layer}, not one")
        points[port] = found[port][0]

    # only the metal under the W label, so that shields and aggressors stay out
    metal = db.Region(cell.begin_shapes_rec(layout.layer(number, drawing))).merged()
    wire = [polygon for polygon in metal.each() if polygon.inside(points["W"])]
    if len(wire) != 1:
        raise CheckError(f"{name}: the W label lies on {len(wire)} {layer} shapes, not one")
    if not wire[0].inside(points["WB"]):
        raise CheckError(f"{name}: W and WB are not on one {layer} shape")

    # unit sheet resistance, so the network reads in squares
    tech = pex.RExtractorTech()
    conductor = pex.RExtractorTechConductor()
    conductor.layer = 0
    conductor.resistance = 1.0
    conductor.algorithm = pex.Algorithm.SquareCounting
    tech.add_conductor(conductor)
    network = pex.RNetExtractor(layout.dbu).extract(tech, {0: db.Region(wire[0])}, {0: [points["W"], points["WB"]]}, {})

    elements = list(network.each_element())
    if len(elements) != 1:
        raise CheckError(f"{name}: the network between W and WB has {len(elements)} resistors, not one")
    ends = {elements[0].a().port_index(), elements[0].b().port_index()}
    if ends != {0, 1}:
        raise CheckError(f"{name}: the resistor found does not join W and WB")
    return elements[0].resistance()


def main():
    parser = argparse.ArgumentParser(description="squares of a wire between its W and WB labels")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--layer", required=True)
    options = parser.parse_args()
    try:
        count = squares(options.gds, options.cell, options.layer)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not count > 0:
        print(f"error: {options.cell}: {count} squares between W and WB", file=sys.stderr)
        return 1
    print(f"squares {count:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
