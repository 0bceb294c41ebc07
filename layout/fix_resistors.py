"""Adds to Magic's GDS of nyaqc_core what it lacks over the poly resistors (kit notes,
"Layout with Magic on IHP SG13G2"), and writes the GDS that sign-off reads.

    $PYTHON_EXE layout/fix_resistors.py [IN.gds] [OUT.gds]   (make layout runs it)

Defaults: build/layout/nyaqc_core.gds -> build/layout/nyaqc_core_fixed.gds. For each rppd and
rhigh instance in the top cell:
  - EXTBlock (111/0) over the resistor's poly, body and heads, by PSD_OVER;
  - rhigh only: nSD (7/0) over the same area (Magic writes none);
  - pSD (14/0) over the whole instance again, which fills any hole that Magic's hierarchical
    output leaves over the body where parent paint touches the cell (a partial fill leaves a
    pSD.b notch).
The shapes go in the top cell, placed by each instance's transformation.
"""
import sys

import klayout.db as db

PSD_OVER = 0.18  # um, the kit PCell's implant overlap of the resistor poly

src = sys.argv[1] if len(sys.argv) > 1 else "build/layout/nyaqc_core.gds"
dst = sys.argv[2] if len(sys.argv) > 2 else "build/layout/nyaqc_core_fixed.gds"

ly = db.Layout()
ly.read(src)
top = ly.top_cell()
poly, psd, nsd, extblock = (ly.layer(n, 0) for n in (5, 14, 7, 111))
over = int(round(PSD_OVER / ly.dbu))

count = 0
for inst in top.each_inst():
    name = inst.cell.name
    if not name.startswith(("rppd", "rhigh")):
        continue
    t = inst.cplx_trans
    body = db.Region(inst.cell.begin_shapes_rec(poly)).transformed(t).bbox().enlarged(over, over)
    top.shapes(extblock).insert(body)
    if name.startswith("rhigh"):
        top.shapes(nsd).insert(body)
    top.shapes(psd).insert(inst.bbox())
    count += 1

if count == 0:
    sys.exit("fix_resistors: no rppd or rhigh instance in the top cell of " + src)
ly.write(dst)
print(f"fix_resistors: {count} resistors completed, wrote {dst}")
