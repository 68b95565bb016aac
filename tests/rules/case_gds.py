import sys

import klayout.db as db


def build(text):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    top = None
    cur = None

    def cell(name):
        if name not in cells:
            cells[name] = layout.create_cell(name)
        return cells[name]

    for n, raw in enumerate(text.splitlines(), 1):
        toks = raw.split("#", 1)[0].split()
        if not toks or toks[0] == "expect":
            continue
        key, args = toks[0], toks[1:]
        if key == "top" and len(args) == 1:
            top = cur = cell(args[0])
        elif key == "in" and len(args) == 1:
            cur = cell(args[0])
        elif key == "rect" and len(args) == 5 and cur is not None:
            layer, dtype = (int(x) for x in args[0].split("/"))
            x1, y1, x2, y2 = (float(x) for x in args[1:])
            cur.shapes(layout.layer(layer, dtype)).insert(db.DBox(x1, y1, x2, y2))
        elif key == "place" and len(args) == 3 and cur is not None:
            t = db.DCplxTrans(1, 0, False, float(args[1]), float(args[2]))
            cur.insert(db.DCellInstArray(cell(args[0]).cell_index(), t))
        else:
            raise SystemExit("line %d: cannot read: %s" % (n, raw))
    if top is None:
        raise SystemExit("no top line")
    return layout


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: case_gds.py CASE.txt OUT.gds")
    with open(sys.argv[1]) as f:
        build(f.read()).write(sys.argv[2])
