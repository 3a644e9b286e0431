"""lvsdb_status.py -- the verdict of a KLayout LVS database.

Usage: python lvsdb_status.py RESULT.lvsdb OUT.txt

The kit's run_lvs.py exits 0 on a mismatch, so the verdict is read from the
cross-reference here. OUT.txt: "status match|mismatch", "errors N" (net, device,
pin and subcircuit pairs that do not match, at least 1 on a mismatch), then one
"detail ..." line per bad pair.
"""
import sys

import klayout.db as db

X = db.NetlistCrossReference
GOOD = (X.Match, X.MatchWithWarning)


def name(obj):
    if obj is None:
        return "(none)"
    for attr in ("expanded_name", "name"):
        f = getattr(obj, attr, None)
        if f:
            n = f()
            if n:
                return n
    return "?"


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    lvs = db.LayoutVsSchematic()
    lvs.read(argv[1])
    xref = lvs.xref()
    details = []
    bad_circuits = 0
    for cp in xref.each_circuit_pair():
        if cp.status() not in GOOD:
            bad_circuits += 1
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                if p.status() not in GOOD:
                    details.append("%s layout %s / schematic %s: %s" % (
                        kind, name(p.first()), name(p.second()), p.status()))
    n_circuits = sum(1 for _ in xref.each_circuit_pair())
    ok = n_circuits > 0 and bad_circuits == 0 and not details
    errors = 0 if ok else max(1, len(details))
    with open(argv[2], "w") as f:
        f.write("status %s\nerrors %d\n" % ("match" if ok else "mismatch", errors))
        for d in details[:50]:
            f.write("detail %s\n" % d)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
