"""kxor.py: is a cell a copy of a sky130_fd_sc_hd cell? KLayout XOR of diff, poly, li1 and met1.

    $PYTHON_EXE tcl/kxor.py CELL.gds ?TOPCELL?
        XOR the cell against every kit cell of the same size (boundary 235/4, 236/0 or 81/4, else bbox), both as
        drawn and mirrored about the vertical axis (a flipped copy is still a copy). Prints
        `kxor_candidates N`, then `kxor_nearest CELL ORIENT diff A poly A li1 A met1 A total A`
        (areas in um^2) and `kxor_equal CELL ORIENT` for every kit cell whose XOR is empty on all
        four layers. Exit 0: no kit cell equal; 1: some kit cell equal; 2: error.
    $PYTHON_EXE tcl/kxor.py --extract KITCELL OUT.gds ?--mirror?
        Write one kit cell (with its subcells) to its own GDS, so a test can show kxor fails on it;
        --mirror writes it flipped about its vertical axis, a copy kxor must still call equal.
Kit library: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds.
"""
import os
import sys

import klayout.db as db

LAYERS = [("diff", 65, 20), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
# frame layers, first found wins: prBoundary as Magic writes it, as the kit's GDS has it,
# then areaid.standardc; a cell with none of them is framed by the bbox of the compared layers.
BOUNDARY = [(235, 4), (236, 0), (81, 4)]


def die(msg):
    print("kxor: " + msg, file=sys.stderr)
    sys.exit(2)


def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        die("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    if not os.path.isfile(path):
        die("no kit GDS " + path)
    return path


def frame(layout, cell):
    """The cell's frame: its boundary box if it has one, else the bbox of the four layers."""
    for l, d in BOUNDARY:
        li = layout.find_layer(l, d)
        if li is not None:
            r = db.Region(cell.begin_shapes_rec(li))
            if not r.is_empty():
                return r.bbox()
    box = db.Box()
    for _, l, d in LAYERS:
        li = layout.find_layer(l, d)
        if li is not None:
            box += db.Region(cell.begin_shapes_rec(li)).bbox()
    return box


def regions(layout, cell, box, dbu):
    """Flattened layers moved so the frame's lower left is the origin, in a common 1 nm grid."""
    out = {}
    scale = layout.dbu / dbu
    t = db.ICplxTrans(scale, 0, False, db.Vector(0, 0)) * db.ICplxTrans(db.Vector(-box.left, -box.bottom))
    for name, l, d in LAYERS:
        li = layout.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        out[name] = r.transformed(t).merged()
    return out


def load(path, top=None):
    ly = db.Layout()
    ly.read(path)
    if top:
        c = ly.cell(top)
        if c is None:
            die("no cell %s in %s" % (top, path))
    else:
        tops = ly.top_cells()
        if len(tops) != 1:
            die("%s has %d top cells; name one" % (path, len(tops)))
        c = tops[0]
    return ly, c


def extract(kitcell, out, mirror=False):
    ly = db.Layout()
    ly.read(kit_gds())
    c = ly.cell(kitcell)
    if c is None:
        die("no kit cell " + kitcell)
    if mirror:
        c.flatten(True)
        w = frame(ly, c).width()
        c.transform(db.Trans(2, True, db.Vector(w, 0)))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.add_cell(c.cell_index())
    ly.write(out, opt)
    print("kxor_extract", kitcell, out)
    return 0


def main(argv):
    if len(argv) >= 2 and argv[1] == "--extract":
        if len(argv) not in (4, 5) or (len(argv) == 5 and argv[4] != "--mirror"):
            die(__doc__)
        return extract(argv[2], argv[3], len(argv) == 5)
    if len(argv) not in (2, 3):
        die(__doc__)
    dbu = 0.001
    ly, cell = load(argv[1], argv[2] if len(argv) == 3 else None)
    box = frame(ly, cell)
    if box.empty():
        die("cell %s has no shapes on the compared layers" % cell.name)
    w, h = box.width() * ly.dbu, box.height() * ly.dbu
    mine = regions(ly, cell, box, dbu)
    width_dbu = round(w / dbu)
    # mirror about the vertical axis x = w/2: (x, y) -> (x, -y) -> rotated 180 -> (-x, y), + w
    mirror = db.ICplxTrans(1.0, 180, True, db.Vector(width_dbu, 0))

    kit = db.Layout()
    kit.read(kit_gds())
    print("kxor_cell %s %.3f x %.3f" % (cell.name, w, h))
    best = None
    equal = []
    n = 0
    for kc in kit.each_cell():
        kbox = frame(kit, kc)
        if kbox.empty():
            continue
        if abs(kbox.width() * kit.dbu - w) > 1e-6 or abs(kbox.height() * kit.dbu - h) > 1e-6:
            continue
        n += 1
        theirs = regions(kit, kc, kbox, dbu)
        for orient in ("R0", "MY"):
            areas = {}
            for name, _, _ in LAYERS:
                a = mine[name] if orient == "R0" else mine[name].transformed(mirror)
                areas[name] = (a ^ theirs[name]).area() * dbu * dbu
            total = sum(areas.values())
            if best is None or total < best[0]:
                best = (total, kc.name, orient, areas)
            if all(areas[k] == 0 for k in areas):
                equal.append((kc.name, orient))
    print("kxor_candidates", n)
    if best is not None:
        total, name, orient, areas = best
        print("kxor_nearest %s %s %s total %.4f" % (
            name, orient, " ".join("%s %.4f" % (k, areas[k]) for k, _, _ in LAYERS), total))
    else:
        print("kxor_nearest none")
    for name, orient in equal:
        print("kxor_equal", name, orient)
    print("kxor_verdict", "equal" if equal else "distinct")
    return 1 if equal else 0


if __name__ == "__main__":
    try:
        code = main(sys.argv)
    except Exception as e:  # any failure to read or compare is an error, never "distinct"
        die("%s: %s" % (type(e).__name__, e))
    sys.exit(code)
