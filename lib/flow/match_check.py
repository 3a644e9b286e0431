"""match_check.py -- zosdlab's own layout check: matched groups of MOS fingers.

Usage: python match_check.py LAYOUT.gds TOP OUT.txt MATCH.tsv

MATCH.tsv (tab-separated, '#' comments) names the lab's matched groups, one a
line, with the header `group kind gate a b note`:

  kind  centroid (the two sides share one centroid) or alternate (the sides'
        fingers alternate along each row)
  gate  the net every finger of the group has as its gate, or "-" for any
  a, b  the nets of the two sides: a finger is of side a when its gate or one
        of its source/drain terminals is on net a, of side b likewise; a finger
        on both nets, or on neither, is not in the group

A finger is one polygon of GatPoly AND Activ (a MOS gate, thick-oxide or not).
Its centre is the polygon's centroid, its weight its gate area; its gate net is
the GatPoly under it, its source/drain nets the Activ just beyond the two gate
edges the channel runs across (either orientation). Nets come from KLayout's
extraction over Activ, GatPoly, Cont, Metal1..TopMetal2 and their vias, and are
named by the text labels of the top cell on the metals' text layers (datatype
25; `label NAME c metalN` in Magic, no port needed). The kit devices' own port
labels (D, G, S in the generated cells) name nothing.

OUT.txt, "key value" lines:

  offset  over the centroid groups, the largest distance (um) between the
          gate-area weighted centroids of side a and side b
  sides   over the centroid groups, the largest |a - b| finger count on one side
          of the vertical or the horizontal line through the group's common
          centroid (a finger within 1 nm of a line is on neither side of it)
  run     over the alternate groups, the longest run of one side's fingers in a
          row: the group's fingers side by side along their channel (a row by
          centre y within 0.1 um, sorted by x; for gates drawn across, a column
          by x, sorted by y); other fingers between (a diode, a tail unit) skipped
  note    the worst group of each figure, where (um) and its counts; first, any
          group that cannot be measured, and what to draw or label for it

A figure is left out when one of the groups it is taken over cannot be measured
(a label not found, a side with no finger): the row then misses with the note.
A malformed MATCH.tsv or GDS is the grader's own failure: exit 1, no OUT.txt.
"""
import math
import sys

import klayout.db as db

# the kit's GDS layers and the metal stack (with its text layers), as the guard-ring
# check reads them (this folder is the script's, so it is on the path)
from ring_check import ACTIV, CONT, GATPOLY, METALS

COLUMNS = ["group", "kind", "gate", "a", "b", "note"]
KINDS = ("centroid", "alternate")
ON_AXIS_UM = 0.001   # a finger this close to an axis is on neither side
ROW_UM = 0.1         # fingers whose centres differ less than this share a row
PROBE_DBU = 5        # how far beyond a gate edge its source/drain is probed


class Refused(Exception):
    """The grader's own input is wrong (MATCH.tsv, the GDS): no figure at all."""


def read_groups(path):
    rows = []
    header = None
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.rstrip("\n")
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            cells = line.split("\t")
            if header is None:
                if cells[:5] != COLUMNS[:5]:
                    raise Refused("%s:%d: the header must be %s" % (path, n, " ".join(COLUMNS)))
                header = cells
                continue
            if len(cells) < 5 or cells[1] not in KINDS or "" in cells[:5]:
                raise Refused("%s:%d: need group, kind (%s), gate, a, b: %r"
                              % (path, n, " or ".join(KINDS), line))
            rows.append(dict(zip(COLUMNS, cells + [""] * (len(COLUMNS) - len(cells)))))
    if header is None:
        raise Refused("%s has no header line" % path)
    return rows


def um(x, y):
    # + 0.0: no "-0.000"
    return "(%.3f, %.3f)" % (round(x, 3) + 0.0, round(y, 3) + 0.0)


class Layout:
    """The top cell's fingers and its labelled nets."""

    def __init__(self, gds, top):
        self.ly = db.Layout()
        self.ly.read(gds)
        cell = self.ly.cell(top)
        if cell is None:
            raise Refused("no cell %s in %s" % (top, gds))
        self.cell = cell
        self.dbu = self.ly.dbu
        texts = self._texts()
        # flat: one circuit, so that a net is one cluster id wherever it is probed
        cell.flatten(True)
        self._extract()
        self.labels = {}
        for name, metal, p in texts:
            self.labels.setdefault(name, []).append(
                (self.net(self.metal[metal], p.x, p.y), metal, p.x * self.dbu, p.y * self.dbu))
        self.fingers = self._fingers()

    def _index(self, ld):
        return self.ly.find_layer(*ld)

    def _extract(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.ly, self.cell, []))
        self.l2n = l2n

        def layer(ld):
            i = self._index(ld)
            name = "%d_%d" % ld
            return l2n.make_layer(name) if i is None else l2n.make_layer(i, name)

        act, poly = layer(ACTIV), layer(GATPOLY)
        self.sd = act - poly
        l2n.register(self.sd, "sd")
        self.poly = poly
        self.metal = {}
        chain = [layer(CONT)]
        for name, ld, _ in METALS:
            chain.append(layer(ld))
            self.metal[name] = chain[-1]
        for r in [self.sd, poly] + chain:
            l2n.connect(r)
        l2n.connect(self.sd, chain[0])
        l2n.connect(poly, chain[0])
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(lower, upper)
        l2n.extract_netlist()

    def net(self, region, x, y):
        """The net id (cluster id) of region's shape at a point (dbu), or None."""
        n = self.l2n.probe_net(region, db.DPoint(x * self.dbu, y * self.dbu))
        return None if n is None else n.cluster_id

    def _texts(self):
        """(name, metal, point) of the top cell's own texts on the metals' text layers:
        the generated devices' port labels (D, G, S) name nothing."""
        out = []
        for name, _, txt in METALS:
            if txt is not None and self._index(txt) is not None:
                out += [(s.text_string, name, s.text_pos)
                        for s in self.cell.shapes(self._index(txt)).each(db.Shapes.STexts)]
        return out

    def names(self, net):
        """The labels on a net."""
        return {n for n, ls in self.labels.items() for l in ls if net is not None and l[0] == net}

    def _fingers(self):
        def merged(ld):
            i = self._index(ld)
            r = db.Region() if i is None else db.Region(self.cell.begin_shapes_rec(i))
            r.merge()
            return r

        act = merged(ACTIV)
        out = []
        for g in (merged(GATPOLY) & act).each():
            cx, cy, area = centroid(g)
            # a point inside the gate for its poly net (a convex piece's centre)
            inner = g.decompose_convex()[0].bbox().center()
            f = dict(x=cx * self.dbu, y=cy * self.dbu, area=area * self.dbu ** 2,
                     gate=self.net(self.poly, inner.x, inner.y), sd=(None, None), along="x")
            b = g.bbox()
            mx, my = (b.left + b.right) / 2.0, (b.bottom + b.top) / 2.0
            # the channel runs across the two edges with source/drain beyond them
            lr = (self.net(self.sd, b.left - PROBE_DBU, my), self.net(self.sd, b.right + PROBE_DBU, my))
            bt = (self.net(self.sd, mx, b.bottom - PROBE_DBU), self.net(self.sd, mx, b.top + PROBE_DBU))
            if None not in lr:
                f["sd"] = lr
            elif None not in bt:
                f["sd"], f["along"] = bt, "y"
            out.append(f)
        return out


def centroid(poly):
    """Centroid (dbu) and area (dbu^2) of a polygon with holes (shoelace)."""
    sx = sy = a2 = 0.0

    def ring(points):
        nonlocal sx, sy, a2
        pts = list(points)
        for p, q in zip(pts, pts[1:] + pts[:1]):
            c = p.x * q.y - q.x * p.y
            a2 += c
            sx += (p.x + q.x) * c
            sy += (p.y + q.y) * c

    ring(poly.each_point_hull())
    for h in range(poly.holes()):
        ring(poly.each_point_hole(h))  # holes run the other way round: they subtract
    if a2 == 0:
        b = poly.bbox().center()
        return b.x, b.y, 0.0
    return sx / (3 * a2), sy / (3 * a2), abs(a2) / 2


HOW = "(label NAME c metalN on a wire of the net, no port needed)"


def label_state(lay, net):
    """Where the label of a net no finger reaches stands: a clause."""
    found = lay.labels.get(net, [])
    if not found:
        return "there is no text label %s in the top cell" % net
    on = [l for l in found if l[0] is not None]
    if not on:
        _, metal, x, y = found[0]
        return "the label %s at %s is on no %s shape" % (net, um(x, y), metal)
    _, metal, x, y = on[0]
    return "the label %s at %s (%s) is on a net none of them reaches" % (net, um(x, y), metal)


def members(lay, g):
    """The group's fingers by side, or a problem sentence saying what to draw."""
    pre = "group %s (%s)" % (g["group"], g["note"] or g["kind"])
    fingers = lay.fingers
    if g["gate"] != "-":
        fingers = [f for f in fingers if g["gate"] in lay.names(f["gate"])]
        if not fingers:
            return None, None, ("%s: no MOS finger has its gate on a net labelled %s (%s):"
                                " label the gate net %s %s"
                                % (pre, g["gate"], label_state(lay, g["gate"]), g["gate"], HOW))
    sides = {g["a"]: [], g["b"]: []}
    for f in fingers:
        on = set()
        for t in (f["gate"],) + f["sd"]:
            on |= lay.names(t)
        hit = [s for s in sides if s in on]
        if len(hit) == 1:
            sides[hit[0]].append(f)
    gated = "" if g["gate"] == "-" else " with its gate on %s" % g["gate"]
    for s in (g["a"], g["b"]):
        if not sides[s]:
            return None, None, ("%s: no finger%s has a terminal on a net labelled %s (%s):"
                                " label the nets %s and %s %s"
                                % (pre, gated, s, label_state(lay, s), g["a"], g["b"], HOW))
    return sides[g["a"]], sides[g["b"]], None


def weighted(fs):
    w = sum(f["area"] for f in fs)
    return sum(f["x"] * f["area"] for f in fs) / w, sum(f["y"] * f["area"] for f in fs) / w


def centroid_figures(g, fa, fb):
    """offset, sides and a note for one centroid group."""
    ax, ay = weighted(fa)
    bx, by = weighted(fb)
    cx, cy = weighted(fa + fb)
    offset = math.hypot(ax - bx, ay - by)
    worst = (-1, "")
    for axis, c, halves in (("x", cx, ("left of", "right of")), ("y", cy, ("below", "above"))):
        for sign, half in zip((-1, 1), halves):
            na = sum(1 for f in fa if sign * (f[axis] - c) > ON_AXIS_UM)
            nb = sum(1 for f in fb if sign * (f[axis] - c) > ON_AXIS_UM)
            if abs(na - nb) > worst[0]:
                worst = (abs(na - nb), "%s %s = %.3f: %d %s, %d %s"
                         % (half, axis, c, na, g["a"], nb, g["b"]))
    if worst[0] == 0:
        worst = (0, "as many of each on every side of x = %.3f and of y = %.3f" % (cx, cy))
    note = ("%s: %d %s fingers centred at %s, %d %s at %s, %.6f um apart; %s"
            % (g["group"], len(fa), g["a"], um(ax, ay), len(fb), g["b"], um(bx, by), offset,
               worst[1]))
    return offset, worst[0], note


def lines_of(fs, across, along):
    """Fingers grouped in lines by their 'across' coordinate, each sorted along."""
    out = []
    for f in sorted(fs, key=lambda f: f[across]):
        if out and f[across] - out[-1][0][across] < ROW_UM:
            out[-1].append(f)
        else:
            out.append([f])
    return [sorted(line, key=lambda f: f[along]) for line in out]


def alternate_figure(g, fa, fb):
    """run and a note for one alternate group."""
    side = {id(f): g["a"] for f in fa}
    side.update({id(f): g["b"] for f in fb})
    rows = lines_of([f for f in fa + fb if f["along"] == "x"], "y", "x") + \
        lines_of([f for f in fa + fb if f["along"] == "y"], "x", "y")
    worst = (1, "alternating")
    for row in rows:
        start = 0
        for i in range(1, len(row) + 1):
            if i == len(row) or side[id(row[i])] != side[id(row[start])]:
                if i - start > worst[0]:
                    a, z = row[start], row[i - 1]
                    worst = (i - start, "a run of %d %s fingers from %s to %s in a %s of %d"
                             % (i - start, side[id(a)], um(a["x"], a["y"]), um(z["x"], z["y"]),
                                "row" if a["along"] == "x" else "column", len(row)))
                start = i
    lines = [(sum(1 for r in rows if r[0]["along"] == along), word)
             for along, word in (("x", "row"), ("y", "column"))]
    note = "%s: %d %s and %d %s fingers in %s; %s" % (
        g["group"], len(fa), g["a"], len(fb), g["b"],
        " and ".join("%d %s%s" % (n, w, "" if n == 1 else "s") for n, w in lines if n),
        worst[1])
    return worst[0], note


def check(gds, top, match):
    groups = read_groups(match)
    lay = Layout(gds, top)
    problems, figures, notes = [], {}, []
    worst = {}  # figure -> (value, note)
    for kind, keys in (("centroid", ("offset", "sides")), ("alternate", ("run",))):
        mine = [g for g in groups if g["kind"] == kind]
        if not mine:
            continue
        measured = True
        for g in mine:
            fa, fb, problem = members(lay, g)
            if problem:
                problems.append(problem)
                measured = False
                continue
            if kind == "centroid":
                offset, sides, note = centroid_figures(g, fa, fb)
                for k, v in (("offset", offset), ("sides", sides)):
                    if k not in worst or v > worst[k][0]:
                        worst[k] = (v, note)
            else:
                run, note = alternate_figure(g, fa, fb)
                if "run" not in worst or run > worst["run"][0]:
                    worst["run"] = (run, note)
        # a figure over the groups is only a figure when every group was measured
        if measured:
            for k in keys:
                figures[k] = worst[k][0]
                if worst[k][1] not in notes:
                    notes.append(worst[k][1])
    return figures, "; ".join(problems + notes)


def main(argv):
    if len(argv) != 5:
        sys.stderr.write(__doc__)
        return 2
    try:
        figures, note = check(argv[1], argv[2], argv[4])
    except Refused as e:
        sys.stderr.write("match_check: %s\n" % e)
        return 1
    with open(argv[3], "w") as f:
        if "offset" in figures:
            f.write("offset %.6f\n" % figures["offset"])
        for k in ("sides", "run"):
            if k in figures:
                f.write("%s %d\n" % (k, figures[k]))
        f.write("note %s\n" % note.replace("\n", " "))
    print(open(argv[3]).read(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
