"""ring_check.py -- zosdlab's own layout check: a closed p+ guard ring.

Usage: python ring_check.py LAYOUT.gds TOP OUT.txt

Writes OUT.txt with two lines, "rings N" and "message TEXT". N is 1 when every
MOS gate of TOP lies inside the hole of a closed p+ substrate-contact ring
(Activ with pSD outside NWell, with contacts; ThickGateOx around it for a gate
in ThickGateOx, as sg13g2::hvsubconn_guard_draw draws it), else 0 and the
message says why: no ring, a ring with a gap, a device outside.

A gap is found by topology, not by size: a ring with any opening is a polygon
without a hole, so a single missing contact row or side fails.
"""
import sys

import klayout.db as db

# IHP SG13G2 GDS layers (layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)


def region(layout, cell, ld):
    idx = layout.find_layer(*ld)
    if idx is None:
        return db.Region()
    reg = db.Region(cell.begin_shapes_rec(idx))
    reg.merge()
    return reg


def um(layout, box):
    c = box.center()
    return "(%.2f, %.2f)" % (c.x * layout.dbu, c.y * layout.dbu)


def check(gds, top):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(top)
    if cell is None:
        return 0, "no cell %s in %s" % (top, gds)
    act = region(layout, cell, ACTIV)
    gates = region(layout, cell, GATPOLY) & act
    ptap = (act & region(layout, cell, PSD)) - region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    tgo = region(layout, cell, TGO)
    ngates = gates.count()
    if ngates == 0:
        return 0, "no MOS gate in the cell (nothing for a guard ring to enclose)"
    if ptap.is_empty():
        return 0, "no p+ substrate ring (Activ with pSD) in the cell"
    closed = [p for p in ptap.each() if p.holes() > 0]
    if not closed:
        return 0, ("no closed p+ ring: the p+ substrate contact in the cell encloses no area"
                  " (the ring has a gap, or only a tap is drawn)")
    holes_any = db.Region()
    holes_hv = db.Region()
    for p in closed:
        ring = db.Region(p)
        if (ring & cont).is_empty():
            continue  # Activ+pSD without contacts is no substrate contact
        hv = ring.inside(tgo).count() > 0
        for h in range(p.holes()):
            hole = db.Region(db.Polygon(list(p.each_point_hole(h))))
            holes_any += hole
            if hv:
                holes_hv += hole
    if holes_any.is_empty():
        return 0, "the closed p+ ring has no contacts"
    hv_gates = gates.inside(tgo)
    lv_gates = gates - hv_gates
    out = hv_gates.not_inside(holes_hv) + lv_gates.not_inside(holes_any)
    if not out.is_empty():
        where = ", ".join(um(layout, p.bbox()) for p in list(out.each())[:3])
        if (hv_gates.not_inside(holes_any)).is_empty() and not hv_gates.is_empty():
            return 0, "the ring around the thick-oxide gates is not an hv ring (no ThickGateOx)"
        return 0, "%d of %d MOS gates outside every closed p+ ring, at %s" % (
            out.count(), ngates, where)
    return 1, "a closed p+ ring encloses all %d MOS gates" % ngates


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(__doc__)
        return 2
    rings, msg = check(argv[1], argv[2])
    with open(argv[3], "w") as f:
        f.write("rings %d\nmessage %s\n" % (rings, msg))
    print("rings %d: %s" % (rings, msg))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
