import sys

import klayout.db as db


# a pair's segments, or a mirror's devices and cascodes, by row from the bottom
def places(top):
    names = {top.name + suffix for suffix in ("_seg", "_m", "_c")}
    rows = {}
    for instance in top.each_inst():
        if instance.cell.name in names:
            rows.setdefault(instance.bbox().bottom, []).append(instance)
    return [sorted(rows[y], key=lambda instance: instance.bbox().left) for y in sorted(rows)]


def main():
    if len(sys.argv) < 5:
        sys.exit("usage: damage.py IN OUT CELL move ROW COLUMN DX | delete ROW COLUMN | unlabel")
    source, target, name, action = sys.argv[1:5]
    words = sys.argv[5:]
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(name)
    scale = layout.dbu

    if action in ("move", "delete"):
        row, column = int(words[0]), int(words[1])
        instance = places(top)[row][column]
        cell = instance.cell.name
        x, y = instance.trans.disp.x * scale, instance.trans.disp.y * scale
        if action == "move":
            step = round(float(words[2]) / scale)
            if abs(step * scale - float(words[2])) > 1e-9:
                sys.exit(f"move of {words[2]} um is off the {scale} um grid")
            instance.transform(db.Trans(db.Vector(step, 0)))
            print(f"moved {cell} from {x:.3f},{y:.3f} to {x + step * scale:.3f},{y:.3f}")
        else:
            instance.delete()
            print(f"deleted {cell} at {x:.3f},{y:.3f}")
    elif action == "unlabel":
        for index in layout.layer_indexes():
            shapes = top.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(shape)
    else:
        sys.exit(f"unknown damage {action}")

    layout.write(target)


main()
