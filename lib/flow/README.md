# lib/flow

Tool drivers that the kinds of check (lib/zosdlab/checks/) put in their jobs. Each runs in its own run
folder and writes only there; none decides a verdict by exit code (the result procs
read the files, and a missing file is a tool failure).

- `magic_build.tcl` - Magic: draws the blocks the lab uses first (their labs' reference
  scripts, each in a child of its own), creates TOP, runs the student's layout script in a
  safe interpreter (allow-listed drawing commands, every argument a plain token; its own
  cells with `subcell NAME BODY`), saves
  TOP.mag + TOP.gds, ends with `ZOSDLAB_BUILD_OK area x1 y1 x2 y2 devices` or
  `ZOSDLAB_BUILD_ERROR message`.
- `magic_extract.tcl` - Magic: `extract all`; `TOP_lvs.spice` (`ext2spice lvs`, for
  netgen) and `TOP_sim_raw.spice` (ngspice format, flat, wiring R from `extresist` and
  every coupling C; a C-only netlist when extresist fails); the grader writes it again in
  a canonical order (lib/zosdlab/checks/extract.tcl) so two checks give the same bytes, with
  the wiring resistors below 1 ohm shorted (they only ill-condition the solver).
- `lvs_pair.tcl` - tclsh: the kit's KLayout LVS (deep mode) and netgen, one after the other.
- `lvsdb_status.py` - KLayout's verdict from the .lvsdb cross-reference, with pins taken
  by name and devices by size and terminal nets (the deck alone pairs top nets by topology).
- `ring_check.py` - the project's guard-ring check (a closed p+ ring around every gate,
  tied through metal to the vss label).
- `match_check.py` - the project's matching check: for the lab's matched groups of MOS
  fingers or cap_cmim units (match.tsv), the centroid offset and side counts, the
  fingers' longest run in a row, and the dummy ring of a capacitor array.
- `gds_area.py` - the bounding-box area of the top cell.

The Python scripts need only the klayout module ($PYTHON_EXE).
