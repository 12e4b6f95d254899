"""kxor.py: is a cell a copy of a sky130_fd_sc_hd cell, or of another student's? KLayout XOR of diff,
poly, li1 and met1, flattened. Run through tcl/kxor.tcl, which passes rules.tcl's limits.

    $PYTHON_EXE tcl/kxor.py TOL AREA CELL.gds ?TOPCELL?
        Compare the cell with every kit cell whose bounding box of the four layers has our size within TOL
        (either way round), in each of the 8 orientations that keep that size: N, FN, S, FS (the four a row
        allows) and R90, R270, M45, M135 (a rotated copy cannot sit in a row, but it is still a copy).
        Both sides are aligned by that bounding box, so a shifted copy lines up again. Per layer the XOR
        is sized down by TOL (a sliver up to 2 TOL wide, a few-nm shift of one layer, vanishes); the
        residue summed over the four layers is compared with AREA. Prints
          kxor_cell NAME W x H
          kxor_candidates N             kit cells that passed the size prefilter (each XOR'ed)
          kxor_nearest KIT ORIENT diff A poly A li1 A met1 A total A residue R     (um^2; or `none`)
          kxor_equal KIT ORIENT         every kit cell and orientation whose residue is <= AREA
          kxor_verdict equal|distinct
        Exit 0: distinct; 1: within the tolerance of a kit cell; 2: error (never "distinct").
    $PYTHON_EXE tcl/kxor.py TOL AREA --pairs TOPCELL A.gds B.gds ...
        Every pair of the files (one class's submissions of one lab), the same comparison, one line a pair:
          kxor_pair A B ORIENT xor X residue R union U similarity S near|distinct
        similarity = 1 - X / U (U the area of both cells' four layers merged, as aligned); ORIENT `none` when
        no orientation gives the same size (then X is the N-aligned XOR). Exit 0: no pair near;
        1: some pair near (within AREA after sizing by TOL); 2: error.
    $PYTHON_EXE tcl/kxor.py --extract KITCELL OUT.gds ?--mirror?
        Write one kit cell (with its subcells) to its own GDS, so a test can show kxor fails on it;
        --mirror writes it flipped about its vertical axis, a copy kxor must still call equal.
Kit library: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds.
"""
import itertools
import os
import sys

import klayout.db as db

LAYERS = [("diff", 65, 20), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
DBU = 0.001  # every cell is compared in a 1 nm grid, whatever its file's unit
# Orientation -> KLayout (rotation in quarter turns, after a mirror about the x axis): FN is KLayout's
# M90 (x -> -x), FS its M0 (y -> -y), S R180. The last four swap width and height.
ORIENTS = [("N", (0, False)), ("FN", (2, True)), ("S", (2, False)), ("FS", (0, True)),
           ("R90", (1, False)), ("R270", (3, False)), ("M45", (1, True)), ("M135", (3, True))]
ROTATED = {"R90", "R270", "M45", "M135"}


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


def load(path, top=None):
    if not os.path.isfile(path):
        die("no file " + path)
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


class Shapes:
    """One cell's four layers, flattened and merged in a 1 nm grid, and their common bounding box."""

    def __init__(self, layout, cell):
        self.name = cell.name
        t = db.ICplxTrans(layout.dbu / DBU)
        self.layers = {}
        self.box = db.Box()
        for name, l, d in LAYERS:
            li = layout.find_layer(l, d)
            r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).transformed(t).merged()
            self.layers[name] = r
            self.box += r.bbox()
        self.area = sum(r.area() for r in self.layers.values())
        self._placed = {}

    def size(self, orient):
        w, h = self.box.width(), self.box.height()
        return (h, w) if orient in ROTATED else (w, h)

    def placed(self, orient="N"):
        """The layers in this orientation, moved so their bounding box starts at the origin."""
        if orient not in self._placed:
            rot, mirror = dict(ORIENTS)[orient]
            t = db.Trans(rot, mirror, 0, 0)
            box = self.box.transformed(t)
            t = db.Trans(-box.left, -box.bottom) * t
            self._placed[orient] = {k: r.transformed(t) for k, r in self.layers.items()}
        return self._placed[orient]


def compare(mine, theirs, orient, tol):
    """Per-layer XOR area of mine (in orient) against theirs (as drawn), and the residue after sizing."""
    a, b = mine.placed(orient), theirs.placed("N")
    xor, residue = {}, 0
    for k, _, _ in LAYERS:
        x = a[k] ^ b[k]
        xor[k] = x.area()
        residue += x.sized(-tol).area() if tol > 0 else x.area()
    return xor, residue


def same_size(mine, theirs, orient, tol):
    w, h = mine.size(orient)
    return abs(w - theirs.box.width()) <= tol and abs(h - theirs.box.height()) <= tol


def um2(a):
    return a * DBU * DBU


def against_kit(tol, area, path, top):
    ly, cell = load(path, top)
    mine = Shapes(ly, cell)
    if mine.box.empty():
        die("cell %s has no shapes on diff, poly, li1 or met1" % cell.name)
    kit = db.Layout()
    kit.read(kit_gds())
    print("kxor_cell %s %.3f x %.3f" % (cell.name, mine.box.width() * DBU, mine.box.height() * DBU))
    best, equal, n = None, [], 0
    for kc in kit.each_cell():
        theirs = Shapes(kit, kc)
        if theirs.box.empty():
            continue
        orients = [o for o, _ in ORIENTS if same_size(mine, theirs, o, tol)]
        if not orients:
            continue
        n += 1
        for o in orients:
            xor, residue = compare(mine, theirs, o, tol)
            if best is None or (residue, sum(xor.values())) < (best[0], sum(best[3].values())):
                best = (residue, kc.name, o, xor)
            if um2(residue) <= area:
                equal.append((kc.name, o))
    print("kxor_candidates", n)
    if best is None:
        print("kxor_nearest none")
    else:
        residue, name, o, xor = best
        print("kxor_nearest %s %s %s total %.4f residue %.4f" % (
            name, o, " ".join("%s %.4f" % (k, um2(xor[k])) for k, _, _ in LAYERS), um2(sum(xor.values())),
            um2(residue)))
    for name, o in equal:
        print("kxor_equal", name, o)
    print("kxor_verdict", "equal" if equal else "distinct")
    return 1 if equal else 0


def pairs(tol, area, top, paths):
    if len(paths) < 2:
        die("--pairs needs a cell name and at least two files")
    cells = []
    for p in paths:
        ly, c = load(p, top)
        cells.append((p, Shapes(ly, c)))
    near = False
    for (pa, a), (pb, b) in itertools.combinations(cells, 2):
        best = None
        for o, _ in ORIENTS:
            if not same_size(a, b, o, tol):
                continue
            xor, residue = compare(a, b, o, tol)
            if best is None or residue < best[2]:
                best = (o, sum(xor.values()), residue)
        if best is None:
            xor, residue = compare(a, b, "N", tol)
            best = ("none", sum(xor.values()), None)
        o, x, residue = best
        pa_, pb_ = a.placed("N" if o == "none" else o), b.placed("N")
        union = sum((pa_[k] + pb_[k]).merged().area() for k, _, _ in LAYERS)
        sim = 1 - x / union if union else 1.0
        is_near = residue is not None and um2(residue) <= area
        near = near or is_near
        print("kxor_pair %s %s %s xor %.4f residue %s union %.4f similarity %.4f %s" % (
            pa, pb, o, um2(x), "-" if residue is None else "%.4f" % um2(residue), um2(union), sim,
            "near" if is_near else "distinct"))
    return 1 if near else 0


def extract(kitcell, out, mirror=False):
    ly = db.Layout()
    ly.read(kit_gds())
    c = ly.cell(kitcell)
    if c is None:
        die("no kit cell " + kitcell)
    if mirror:
        c.flatten(True)
        w = c.bbox().right + c.bbox().left
        c.transform(db.Trans(2, True, w, 0))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.add_cell(c.cell_index())
    ly.write(out, opt)
    print("kxor_extract", kitcell, out)
    return 0


def main(argv):
    args = argv[1:]
    if args[:1] == ["--extract"]:
        if len(args) not in (3, 4) or (len(args) == 4 and args[3] != "--mirror"):
            die(__doc__)
        return extract(args[1], args[2], len(args) == 4)
    if len(args) < 3:
        die(__doc__)
    try:
        tol, area = round(float(args[0]) / DBU), float(args[1])
    except ValueError:
        die("tolerance and area must be numbers: " + " ".join(args[:2]))
    if args[2] == "--pairs":
        return pairs(tol, area, args[3] if len(args) > 3 else None, args[4:])
    if len(args) not in (3, 4):
        die(__doc__)
    return against_kit(tol, area, args[2], args[3] if len(args) == 4 else None)


if __name__ == "__main__":
    try:
        code = main(sys.argv)
    except SystemExit:
        raise
    except Exception as e:  # any failure to read or compare is an error, never "distinct"
        die("%s: %s" % (type(e).__name__, e))
    sys.exit(code)
