"""match_check.py -- zosdlab's own layout check: matched groups of MOS fingers
and of capacitor units.

Usage: python match_check.py LAYOUT.gds TOP OUT.txt MATCH.tsv

MATCH.tsv (tab-separated, '#' comments) names the lab's matched groups, one a
line, with the header `group kind gate a b note`:

  kind  centroid (the two sides share one centroid), alternate (the sides'
        fingers alternate along each row), ratio (the two sides share one
        centroid but may hold different counts, e.g. Cs : Ci = 1 : 2) or array
        (the units of the group's nets sit in an array with a dummy ring)
  gate  the net every finger of the group has as its gate, "-" for any MOS
        finger, or cap_cmim: the group is the layout's MIM capacitor units
        instead of MOS fingers (kinds centroid, ratio and array; array takes
        cap_cmim only, alternate MOS fingers only)
  a, b  the nets of the two sides, each one net or several joined by commas
        (cbp,cbn): a member is of side a when one of its terminals (a finger's
        gate, source or drain; a unit's top or bottom plate) is on a net of a,
        of side b likewise; a member on both sides, or on neither, is not in
        the group. Every net named must reach a member.

A finger is one polygon of GatPoly AND Activ (a MOS gate, thick-oxide or not).
Its centre is the polygon's centroid, its weight its gate area; its gate net is
the GatPoly under it, its source/drain nets the Activ just beyond the two gate
edges the channel runs across (either orientation).

A unit is one polygon of the MIM layer (36/0; a cap_cmim as the kit's generator
draws it, or any MIM shape). Its centre is the polygon's centroid, its weight
its area, its size its bounding box (w x h, to the nm); its top plate net is the
TopMetal1 over it that a Vmim (or TopVia1) inside it reaches, its bottom plate
net the Metal5 under it. A unit no plate of which is on the group's nets is a
dummy (tied anywhere, or floating).

Nets come from KLayout's extraction over Activ, GatPoly, Cont, Metal1..TopMetal2
and their vias (a TopVia1 over MIM is a plate contact, not a via to Metal5), and
are named by the text labels of the top cell on the metals' text layers
(datatype 25; `label NAME c metalN` in Magic, metal5 for Metal5, metal6 for
TopMetal1, no port needed). The kit devices' own port labels (D, G, S; C1, C2)
name nothing.

OUT.txt, "key value" lines:

  offset   over the centroid and ratio groups, the largest distance (um) between
           the area weighted centroids of side a and side b (gate area for
           fingers, MIM area for units)
  sides    over the centroid groups, the largest |a - b| member count on one
           side of the vertical or the horizontal line through the group's
           common centroid (a member within 1 nm of a line is on neither side)
  run      over the alternate groups, the longest run of one side's fingers in a
           row: the group's fingers side by side along their channel (a row by
           centre y within 0.1 um, sorted by x; for gates drawn across, a column
           by x, sorted by y); other fingers between (a diode, a tail unit) skipped
  dummies  over the array groups, the largest count of the group's active units
           (a unit with a plate on one of the group's nets, either side) that
           lack, on any of their four sides, a unit of their own size (active
           or dummy) one pitch away: centre within 10 nm of (x +- px, y) or
           (x, y +- py). px is the smallest distance along x from an active unit
           of that size to another unit of that size in its row (centres within
           10 nm in y); py likewise along y in its column; an axis with no such
           pair takes the other's pitch, and with neither (a lone unit) every
           side lacks. 0: every active unit sees the same surroundings;
           corners are not looked at
  note     the worst group of each figure, where (um) and its counts; first, any
           group that cannot be measured, and what to draw or label for it

A capacitor group's members are the units of its unit size: the size most of
the units on its nets have (a capacitor of another size on those nets, such as a
placed OTA's own CMFB capacitors on the outputs, is left out).

A figure is left out when one of the groups it is taken over cannot be measured
(a label not found, a side with no member, a net named that reaches none): the
row then misses with the note. A malformed MATCH.tsv or GDS is the grader's own
failure: exit 1, no OUT.txt.
"""
import math
import collections
import sys

import klayout.db as db

# the kit's GDS layers and the metal stack (with its text layers), as the guard-ring
# check reads them (this folder is the script's, so it is on the path)
from ring_check import ACTIV, CONT, GATPOLY, METALS

LD = {name: ld for name, ld, _ in METALS}

# the MIM capacitor's own layers (the kit's LVS deck, layers_definitions.lvs)
MIM, VMIM = (36, 0), (129, 0)
CAP = "cap_cmim"     # the gate column's word for a group of MIM units

COLUMNS = ["group", "kind", "gate", "a", "b", "note"]
KINDS = ("centroid", "alternate", "ratio", "array")
# each figure and the kinds it is taken over, in OUT.txt's order
FIGURES = (("offset", ("centroid", "ratio")), ("sides", ("centroid",)),
           ("run", ("alternate",)), ("dummies", ("array",)))
ON_AXIS_UM = 0.001   # a member this close to an axis is on neither side
ROW_UM = 0.1         # fingers whose centres differ less than this share a row
PITCH_UM = 0.01 + 1e-6   # a unit this close to a pitch's place is there (two 5 nm grid steps)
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
                raise Refused("%s:%d: need group, kind (%s or %s), gate, a, b: %r"
                              % (path, n, ", ".join(KINDS[:-1]), KINDS[-1], line))
            g = dict(zip(COLUMNS, cells + [""] * (len(COLUMNS) - len(cells))))
            g["nets"] = {s: g[s].split(",") for s in ("a", "b")}
            nets = g["nets"]["a"] + g["nets"]["b"]
            if "" in nets or len(set(nets)) < len(nets):
                raise Refused("%s:%d: a and b are nets joined by commas, each named once: %r"
                              % (path, n, line))
            if g["kind"] == "array" and g["gate"] != CAP:
                raise Refused("%s:%d: kind array measures capacitor units: its gate must be %s: %r"
                              % (path, n, CAP, line))
            if g["kind"] == "alternate" and g["gate"] == CAP:
                raise Refused("%s:%d: kind alternate measures MOS fingers, not %s: %r"
                              % (path, n, CAP, line))
            rows.append(g)
    if header is None:
        raise Refused("%s has no header line" % path)
    return rows


def um(x, y):
    # + 0.0: no "-0.000"
    return "(%.3f, %.3f)" % (round(x, 3) + 0.0, round(y, 3) + 0.0)


class Layout:
    """The top cell's fingers, capacitor units and labelled nets."""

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
        self.units = self._units()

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
        mim = layer(MIM)
        self.metal = {}
        chain = [layer(CONT)]
        for name, ld, _ in METALS:
            chain.append(layer(ld))
            if name == "TopVia1":
                # a TopVia1 on the MIM contacts the top plate (as Vmim), not Metal5 below
                chain[-1] = chain[-1] - mim
                l2n.register(chain[-1], "topvia1_off_mim")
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
        the generated devices' port labels (D, G, S; C1, C2) name nothing."""
        out = []
        for name, _, txt in METALS:
            if txt is not None and self._index(txt) is not None:
                out += [(s.text_string, name, s.text_pos)
                        for s in self.cell.shapes(self._index(txt)).each(db.Shapes.STexts)]
        return out

    def names(self, net):
        """The labels on a net."""
        return {n for n, ls in self.labels.items() for l in ls if net is not None and l[0] == net}

    def _merged(self, ld):
        i = self._index(ld)
        r = db.Region() if i is None else db.Region(self.cell.begin_shapes_rec(i))
        r.merge()
        return r

    def _fingers(self):
        act = self._merged(ACTIV)
        out = []
        for g in (self._merged(GATPOLY) & act).each():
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
            f["terms"] = (f["gate"],) + f["sd"]
            out.append(f)
        return out

    def _units(self):
        """The MIM units: centre, area, size (dbu) and plate nets (top, bottom)."""
        mim = self._merged(MIM)
        tm1 = self._merged(LD["TopMetal1"])
        m5 = self._merged(LD["Metal5"])
        # the plate contacts: Vmim or TopVia1 inside the MIM, under TopMetal1
        contacts = (self._merged(VMIM) + self._merged(LD["TopVia1"])) & mim & tm1
        out = []
        for p in mim.each():
            cx, cy, area = centroid(p)
            b = p.bbox()
            one = db.Region(p)
            top = bottom = None
            for c in contacts.interacting(one).each():
                top = self.net(self.metal["TopMetal1"], *inside(c))
                break
            for c in (m5 & one).each():
                bottom = self.net(self.metal["Metal5"], *inside(c))
                break
            out.append(dict(x=cx * self.dbu, y=cy * self.dbu, area=area * self.dbu ** 2,
                            size=(b.width(), b.height()), terms=(top, bottom)))
        return out


def inside(poly):
    """A point (dbu) inside a Manhattan polygon: its first convex piece's centre."""
    c = poly.decompose_convex()[0].bbox().center()
    return c.x, c.y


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
    """Where the label of a net no member reaches stands: a clause."""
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
    """The group's members by side, or a problem sentence saying what to draw."""
    pre = "group %s (%s)" % (g["group"], g["note"] or g["kind"])
    nets = g["nets"]
    if g["gate"] == CAP:
        pool, what = lay.units, "no %s unit has a plate" % CAP
        if not pool:
            return None, None, ("%s: there is no MIM (capacitor) shape in the layout:"
                                " draw the units with sg13g2::cap_cmim" % pre)
    else:
        pool = lay.fingers
        if g["gate"] != "-":
            pool = [f for f in pool if g["gate"] in lay.names(f["gate"])]
            if not pool:
                return None, None, ("%s: no MOS finger has its gate on a net labelled %s (%s):"
                                    " label the gate net %s %s"
                                    % (pre, g["gate"], label_state(lay, g["gate"]), g["gate"], HOW))
        gated = "" if g["gate"] == "-" else " with its gate on %s" % g["gate"]
        what = "no finger%s has a terminal" % gated
    sides = {"a": [], "b": []}
    reached = set()
    for f in pool:
        on = set()
        for t in f["terms"]:
            on |= lay.names(t)
        reached |= on
        hit = [s for s in sides if on & set(nets[s])]
        if g["kind"] == "array" and hit:
            sides[hit[0]].append(f)   # any unit on the group's nets is active
        elif len(hit) == 1:
            sides[hit[0]].append(f)
    if g["gate"] == CAP:
        # the array's unit: the size most of the group's units have; a capacitor of another
        # size on the same nets (an OTA's own CMFB capacitors on the outputs) is not the array's
        sizes = collections.Counter(u["size"] for s in sides for u in sides[s])
        if sizes:
            unit = max(sorted(sizes), key=lambda k: sizes[k])
            sides = {s: [u for u in sides[s] if u["size"] == unit] for s in sides}
    for s in ("a", "b"):
        missing = [n for n in nets[s] if n not in reached] if len(nets[s]) > 1 else []
        if not sides[s] or missing:
            n = missing[0] if missing else nets[s][0]
            every = nets["a"] + nets["b"]
            return None, None, ("%s: %s on a net labelled %s (%s): label the nets %s and %s %s"
                                % (pre, what, n, label_state(lay, n), ", ".join(every[:-1]),
                                   every[-1], HOW))
    return sides["a"], sides["b"], None


def weighted(fs):
    w = sum(f["area"] for f in fs)
    return sum(f["x"] * f["area"] for f in fs) / w, sum(f["y"] * f["area"] for f in fs) / w


def word(g):
    return "units" if g["gate"] == CAP else "fingers"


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
    note = ("%s: %d %s %s centred at %s, %d %s at %s, %.6f um apart; %s"
            % (g["group"], len(fa), g["a"], word(g), um(ax, ay), len(fb), g["b"], um(bx, by),
               offset, worst[1]))
    return offset, worst[0], note


def ratio_figure(g, fa, fb):
    """offset and a note for one ratio group."""
    ax, ay = weighted(fa)
    bx, by = weighted(fb)
    offset = math.hypot(ax - bx, ay - by)
    wa, wb = sum(f["area"] for f in fa), sum(f["area"] for f in fb)
    note = ("%s: %d %s %s (%.2f um2) centred at %s, %d %s (%.2f um2) at %s, %.6f um apart"
            % (g["group"], len(fa), g["a"], word(g), wa, um(ax, ay), len(fb), g["b"], wb,
               um(bx, by), offset))
    return offset, note


def pitches(units, active):
    """{size: (px, py)}: each active size's pitch along x and y (um), None where none."""
    out = {}
    for size in {u["size"] for u in active}:
        same = [u for u in units if u["size"] == size]
        p = []
        for along, across in (("x", "y"), ("y", "x")):
            ds = [abs(v[along] - u[along]) for u in active if u["size"] == size for v in same
                  if v is not u and abs(v[across] - u[across]) <= PITCH_UM
                  and abs(v[along] - u[along]) > PITCH_UM]
            p.append(min(ds) if ds else None)
        px, py = p
        out[size] = (px if px is not None else py, py if py is not None else px)
    return out


def array_figure(lay, g, fa, fb):
    """dummies and a note for one array group."""
    active = fa + fb
    pitch = pitches(lay.units, active)
    mine = set(g["nets"]["a"] + g["nets"]["b"])
    lacking = []
    for u in active:
        px, py = pitch[u["size"]]
        same = [v for v in lay.units if v["size"] == u["size"] and v is not u]
        gone = []
        for where, d, p in (("left", (-1, 0), px), ("right", (1, 0), px),
                            ("below", (0, -1), py), ("above", (0, 1), py)):
            if p is None or not any(abs(v["x"] - u["x"] - d[0] * p) <= PITCH_UM
                                    and abs(v["y"] - u["y"] - d[1] * p) <= PITCH_UM for v in same):
                gone.append(where)
        if gone:
            lacking.append((u, gone))
    sizes = ", ".join("%.3f x %.3f um at a pitch of %s" % (
        s[0] * lay.dbu, s[1] * lay.dbu,
        "none" if p[0] is None else "%.3f x %.3f um" % p) for s, p in sorted(pitch.items()))
    note = "%s: %d active units (%s); " % (g["group"], len(active), sizes)
    if not lacking:
        note += "each has a unit of its size one pitch away on all four sides"
    else:
        where = ["the %s unit at %s (%s)" % (
            ",".join(sorted(mine & (lay.names(u["terms"][0]) | lay.names(u["terms"][1])))),
            um(u["x"], u["y"]), " ".join(gone))
                 for u, gone in sorted(lacking, key=lambda l: (l[0]["y"], l[0]["x"]))]
        more = "" if len(where) <= 4 else " and %d more" % (len(where) - 4)
        note += "%d with a side lacking a unit of its size one pitch away: %s%s" % (
            len(lacking), ", ".join(where[:4]), more)
    return len(lacking), note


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
    worst = {}              # figure -> (value, note)
    unmeasured = set()      # kinds with a group that could not be measured
    for kind in KINDS:
        for g in [g for g in groups if g["kind"] == kind]:
            fa, fb, problem = members(lay, g)
            if problem:
                problems.append(problem)
                unmeasured.add(kind)
                continue
            if kind == "centroid":
                offset, sides, note = centroid_figures(g, fa, fb)
                got = (("offset", offset, note), ("sides", sides, note))
            elif kind == "ratio":
                offset, note = ratio_figure(g, fa, fb)
                got = (("offset", offset, note),)
            elif kind == "array":
                dummies, note = array_figure(lay, g, fa, fb)
                got = (("dummies", dummies, note),)
            else:
                run, note = alternate_figure(g, fa, fb)
                got = (("run", run, note),)
            for k, v, n in got:
                if k not in worst or v > worst[k][0]:
                    worst[k] = (v, n)
    # a figure over the groups is only a figure when every group was measured
    for k, kinds in FIGURES:
        if k in worst and not unmeasured & set(kinds):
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
        for k in ("sides", "run", "dummies"):
            if k in figures:
                f.write("%s %d\n" % (k, figures[k]))
        f.write("note %s\n" % note.replace("\n", " "))
    print(open(argv[3]).read(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
