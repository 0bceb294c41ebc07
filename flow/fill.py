#!/usr/bin/env python3
"""The gate controller's flow GDS through the kit's fill script, and the densities it reaches.

    python3 flow/fill.py frame   IN.gds OUT.gds   add the block's outline as an EdgeSeal frame
    python3 flow/fill.py unframe IN.gds OUT.gds   take that frame out again
    python3 flow/fill.py density GDS              print each fill layer's density, in %

make flow runs them around the kit's filler (libs.tech/klayout/tech/scripts/filler.py):
frame, filler (Activ/GatPoly, Metal1-5 and TopMetal1-2 fill), unframe, then the DRC deck with
its density rules on the filled GDS.

Why the frame: the kit's fill macros fill only inside the holes of EdgeSeal (39/0), the seal
ring of a whole chip; a block has none, so the filler alone adds nothing. The frame's hole is
the block's outline (its prBoundary 189/4, else its bounding box), so the fill stays inside
the block, and the frame leaves the GDS before the DRC.

density prints `fill_density_LAYER_pct = N` for Activ, GatPoly, Metal1-5 and TopMetal1-2:
drawn plus filler (datatype 22) over the outline's area, as the deck's global density rules
count them (its slits, none here, aside).
"""
import sys

import klayout.db as db

EDGESEAL = (39, 0)
OUTLINE = (189, 4)
# the deck's density layers: drawn or filler
LAYERS = [("Activ", 1), ("GatPoly", 5), ("Metal1", 8), ("Metal2", 10), ("Metal3", 30),
          ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)]
FRAME_UM = 10.0  # frame width outside the outline


def fail(msg):
    print(f"flow/fill.py: {msg}", file=sys.stderr)
    sys.exit(1)


def load(path):
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as exc:
        fail(f"cannot read {path}: {exc}")
    tops = ly.top_cells()
    if len(tops) != 1:
        fail(f"{path}: {len(tops)} top cells, expected one")
    return ly, tops[0]


def outline(ly, top):
    li = ly.find_layer(*OUTLINE)
    if li is not None:
        r = db.Region(top.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox()
    return top.bbox()


def frame(src, dst):
    ly, top = load(src)
    li = ly.find_layer(*EDGESEAL)
    if li is not None and not db.Region(top.begin_shapes_rec(li)).is_empty():
        fail(f"{src} has EdgeSeal shapes already; the frame would not be the only ones")
    box = outline(ly, top)
    grow = int(round(FRAME_UM / ly.dbu))
    poly = db.Polygon(box.enlarged(grow, grow))
    poly.insert_hole(box)
    top.shapes(ly.layer(*EDGESEAL)).insert(poly)
    ly.write(dst)
    d = box.to_dtype(ly.dbu)
    print(f"fill frame: outline {d.width():.3f} x {d.height():.3f} um")


def unframe(src, dst):
    ly, top = load(src)
    li = ly.find_layer(*EDGESEAL)
    if li is None or db.Region(top.shapes(li)).is_empty():
        fail(f"{src} has no EdgeSeal frame in its top cell")
    top.shapes(li).clear()
    if not db.Region(top.begin_shapes_rec(li)).is_empty():
        fail(f"{src} has EdgeSeal shapes below its top cell")
    ly.write(dst)


def density(path):
    ly, top = load(path)
    box = outline(ly, top)
    area = box.area()
    win = db.Region(box)
    for name, layer in LAYERS:
        r = db.Region()
        for dt in (0, 22):
            li = ly.find_layer(layer, dt)
            if li is not None:
                r += db.Region(top.begin_shapes_rec(li))
        pct = (r.merged() & win).area() / area * 100.0
        print(f"fill_density_{name}_pct = {pct:.2f}")


def main(argv):
    if len(argv) == 4 and argv[1] == "frame":
        frame(argv[2], argv[3])
    elif len(argv) == 4 and argv[1] == "unframe":
        unframe(argv[2], argv[3])
    elif len(argv) == 3 and argv[1] == "density":
        density(argv[2])
    else:
        print(__doc__.split("\n\n")[0], file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
