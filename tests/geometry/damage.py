import sys

import klayout.db as db

usage = """usage: damage.py IN OUT CELL DAMAGE [DAMAGE ...], each one of
  move ROW COLUMN DX | delete ROW COLUMN | swap ROW COLUMN COLUMN | unlabel
  erase LAYER X0 Y0 X1 Y1 | add LAYER X0 Y0 X1 Y1 | shift LAYER X0 Y0 X1 Y1 DX
  trim LAYER SIDE WIDTH, with SIDE left, right, bottom or top
  open LAYER RANK GAP KEEP | enclose LAYER MARGIN WIDTH | bridge LAYER
  shallow, after which the layer damages edit CELL's own shapes and keep its subcells
with LAYER as number/purpose and lengths in um"""


# a pair's segments, or a mirror's devices and cascodes, by row from the bottom
def places(top):
    names = {top.name + suffix for suffix in ("_seg", "_m", "_c")}
    rows = {}
    for instance in top.each_inst():
        if instance.cell.name in names:
            rows.setdefault(instance.bbox().bottom, []).append(instance)
    return [sorted(rows[y], key=lambda instance: instance.bbox().left) for y in sorted(rows)]


def units(layout, text):
    value = round(float(text) / layout.dbu)
    if abs(value * layout.dbu - float(text)) > 1e-9:
        sys.exit(f"{text} um is off the {layout.dbu} um grid")
    return value


def layer_of(layout, text):
    number, purpose = text.split("/")
    return layout.layer(int(number), int(purpose))


def box_of(layout, words):
    return db.Box(*(units(layout, word) for word in words))


def replace(top, layer, region):
    top.shapes(layer).clear()
    top.shapes(layer).insert(region.merged())


# loops of a layer, innermost first
def loops(top, layer):
    found = [polygon for polygon in db.Region(top.shapes(layer)).merged().each() if polygon.holes()]
    return sorted(found, key=lambda polygon: polygon.bbox().area())


# the cell's own metal1 stubs that reach into a place, and the vias on them
def wiring(layout, top, instance):
    metal = db.Region(top.shapes(layout.layer(68, 20))).merged()
    box = instance.bbox()
    stubs = metal.interacting(db.Region(box))
    for stub in stubs.each():
        if stub.bbox().left < box.left or stub.bbox().right > box.right:
            sys.exit(f"metal1 at {stub.bbox()} reaches past the place at {box}")
    return stubs, db.Region(top.shapes(layout.layer(68, 44))).interacting(stubs)


def main():
    if len(sys.argv) < 5:
        sys.exit(usage)
    source, target, name = sys.argv[1:4]
    words = sys.argv[4:]
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(name)
    scale = layout.dbu
    flat = False

    while words:
        action = words.pop(0)
        if action in ("erase", "add", "shift", "trim", "open", "enclose", "bridge") and not flat:
            top.flatten(-1, True)
            flat = True

        if action == "shallow":
            flat = True
            print(f"kept the subcells of {name}")
            continue

        if action in ("move", "delete"):
            row, column = int(words.pop(0)), int(words.pop(0))
            instance = places(top)[row][column]
            cell = instance.cell.name
            x, y = instance.trans.disp.x * scale, instance.trans.disp.y * scale
            if action == "move":
                step = units(layout, words.pop(0))
                instance.transform(db.Trans(db.Vector(step, 0)))
                print(f"moved {cell} from {x:.3f},{y:.3f} to {x + step * scale:.3f},{y:.3f}")
            else:
                instance.delete()
                print(f"deleted {cell} at {x:.3f},{y:.3f}")
        elif action == "swap":
            # the two places trade their wiring, so that a segment of A is
            # wired as B and one of B as A
            row, first, second = (int(words.pop(0)) for _ in range(3))
            one, two = places(top)[row][first], places(top)[row][second]
            step = two.trans.disp.x - one.trans.disp.x
            metal, via = layout.layer(68, 20), layout.layer(68, 44)
            stubs_one, vias_one = wiring(layout, top, one)
            stubs_two, vias_two = wiring(layout, top, two)
            for layer, here, there in ((metal, stubs_one, stubs_two), (via, vias_one, vias_two)):
                rest = db.Region(top.shapes(layer)) - here - there
                replace(top, layer, rest + here.moved(step, 0) + there.moved(-step, 0))
            print(f"swapped the wiring of {one.cell.name} at {one.trans.disp.x * scale:.3f},{one.trans.disp.y * scale:.3f} "
                  f"and {two.trans.disp.x * scale:.3f},{two.trans.disp.y * scale:.3f}: {stubs_one.count()} and "
                  f"{stubs_two.count()} stubs, {vias_one.count()} and {vias_two.count()} vias")
        elif action == "unlabel":
            for index in layout.layer_indexes():
                shapes = top.shapes(index)
                for shape in list(shapes.each(db.Shapes.STexts)):
                    shapes.erase(shape)
        elif action in ("erase", "add"):
            layer = layer_of(layout, words.pop(0))
            box = box_of(layout, [words.pop(0) for _ in range(4)])
            region = db.Region(top.shapes(layer))
            region = region - db.Region(box) if action == "erase" else region + db.Region(box)
            replace(top, layer, region)
            print(f"{action}d {layout.get_info(layer)} {box.left * scale:.3f},{box.bottom * scale:.3f} "
                  f"{box.right * scale:.3f},{box.top * scale:.3f}")
        elif action == "shift":
            layer = layer_of(layout, words.pop(0))
            box = box_of(layout, [words.pop(0) for _ in range(4)])
            step = units(layout, words.pop(0))
            region = db.Region(top.shapes(layer))
            inside = region & db.Region(box)
            if inside.is_empty():
                sys.exit(f"nothing of {layout.get_info(layer)} lies in the box to shift")
            replace(top, layer, (region - db.Region(box)) + inside.moved(step, 0))
            print(f"shifted {layout.get_info(layer)} from x {inside.bbox().left * scale:.3f} "
                  f"to {(inside.bbox().left + step) * scale:.3f}")
        elif action == "trim":
            # a strip along one side of the layer's bounding box
            layer = layer_of(layout, words.pop(0))
            side = words.pop(0)
            width = units(layout, words.pop(0))
            region = db.Region(top.shapes(layer))
            if region.is_empty():
                sys.exit(f"{layout.get_info(layer)} has no shape to trim")
            whole = region.bbox()
            strips = {
                "left": db.Box(whole.left, whole.bottom, whole.left + width, whole.top),
                "right": db.Box(whole.right - width, whole.bottom, whole.right, whole.top),
                "bottom": db.Box(whole.left, whole.bottom, whole.right, whole.bottom + width),
                "top": db.Box(whole.left, whole.top - width, whole.right, whole.top),
            }
            if side not in strips:
                sys.exit(f"unknown side {side}\n{usage}")
            box = strips[side]
            replace(top, layer, region - db.Region(box))
            print(f"trimmed {layout.get_info(layer)} by {width * scale:.3f} um on the {side}, "
                  f"from {box.left * scale:.3f},{box.bottom * scale:.3f} to {box.right * scale:.3f},{box.top * scale:.3f}")
        elif action == "open":
            # a slice through the bottom of one loop, at the middle of its
            # hole, that leaves KEEP um of the loop at its outer edge
            layer = layer_of(layout, words.pop(0))
            rank = int(words.pop(0))
            gap = units(layout, words.pop(0))
            keep = units(layout, words.pop(0))
            found = loops(top, layer)
            if rank >= len(found):
                sys.exit(f"{layout.get_info(layer)} has {len(found)} loops, no loop {rank}")
            loop = found[rank]
            hole = max((db.Polygon(list(loop.each_point_hole(index))).bbox() for index in range(loop.holes())),
                       key=lambda box: box.area())
            grid = round(0.005 / scale)
            left = (hole.center().x - gap // 2) // grid * grid
            box = db.Box(left, loop.bbox().bottom + keep, left + gap, hole.bottom)
            replace(top, layer, db.Region(top.shapes(layer)) - db.Region(box))
            print(f"opened {layout.get_info(layer)} loop {rank} from {box.left * scale:.3f},{box.bottom * scale:.3f} "
                  f"to {box.right * scale:.3f},{box.top * scale:.3f}")
        elif action == "enclose":
            layer = layer_of(layout, words.pop(0))
            margin = units(layout, words.pop(0))
            width = units(layout, words.pop(0))
            inner = top.bbox().enlarged(margin, margin)
            loop = db.Region(inner.enlarged(width, width)) - db.Region(inner)
            replace(top, layer, db.Region(top.shapes(layer)) + loop)
            print(f"enclosed the cell in a loop of {layout.get_info(layer)} {width * scale:.3f} um wide")
        elif action == "bridge":
            # every stripe inside the outermost loop is joined to its sides
            layer = layer_of(layout, words.pop(0))
            found = loops(top, layer)
            if not found:
                sys.exit(f"{layout.get_info(layer)} has no loop")
            loop = found[-1]
            hole = max((db.Polygon(list(loop.each_point_hole(index))).bbox() for index in range(loop.holes())),
                       key=lambda box: box.area())
            region = db.Region(top.shapes(layer))
            stripes = [polygon.bbox() for polygon in region.merged().each()
                       if polygon.holes() == 0 and hole.contains(polygon.bbox().p1) and hole.contains(polygon.bbox().p2)]
            for stripe in stripes:
                region += db.Region(db.Box(hole.left, stripe.bottom, stripe.left, stripe.top))
                region += db.Region(db.Box(stripe.right, stripe.bottom, hole.right, stripe.top))
            replace(top, layer, region)
            print(f"bridged {len(stripes)} stripes of {layout.get_info(layer)} to their loop")
        else:
            sys.exit(f"unknown damage {action}\n{usage}")

    layout.write(target)


main()
