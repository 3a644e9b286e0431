# The form of a lab

A lab is a folder `labs/<n>-<name>/`; the grader finds it, and everything in it, by name
(adding a lab is adding a folder; a folder elsewhere plugs in through `ZOSDLAB_LABS`).
From the first milestone on it holds:

- `lab.tsv`: the lab's settings (`key<TAB>value`): `title`, `state` (`not built yet`,
  `spine` or `built`), `top` (the cell the student draws), `pins` (in order: the benches'
  DUT line is written from them), `netlist`, `layout` (file names the student hands in;
  `-` for a lab with no layout), `post_corners` (added to the requested corners after
  layout), `uses` (other labs' reference blocks by their .subckt name, a lab's top or any
  subcircuit of its reference netlist: that lab's reference netlist is added to the deck
  so that the student's netlist may instantiate them, and its reference layout script is
  run first, so that the student's layout may place the block's cell with `getcell`;
  `-` for none), `conditions` (what
  every row of the lab is graded under, as a row's conditions below; `-` for none).
- `spec.tsv`: one line a row, columns
  `row quantity sense limit unit check bench result stages kind conditions brief hint`
  - `sense` min (measured >= limit), max (measured <= limit) or range (`limit` is
    `lo..hi`: the min and the max of one quantity on one row); `limit` a number.
  - `unit` one of the grader's units (lib/zosdlab/spec.tcl: ohm kohm Mohm F pF fF s ns
    us ps V mV uV A mA uA nA pA W uW nW pW V/V dB dBc dBFS deg um um2 count % V/us Hz kHz
    MHz S uS fC nV/rtHz uV/rtHz).
  - `check`: the kind of check that measures the row (lib/zosdlab/checks/: `ngspice`,
    `drc`, `lvs`, `ring`, `area`, `match`), or `-` while the block is not built (the row then
    prints `unmet` and stands in UNMET.md).
  - `bench`: for an `ngspice` row, its bench `benches/NAME.spice` (a template: its
    placeholders are listed in lib/zosdlab/checks/ngspice.tcl), else `-`.
  - `result`: the figure's name in the check's result (a bench's `RESULT name value`).
  - `stages`: where it is graded: `pre`, `post` or `pre,post` (planned, even while
    not built).
  - `kind`: `lab` (the lab's own row, limit from the hand analysis), `binding` (a binding
    row of ../shared/spec/rows.tsv), `stretch` (a stretch row of rows.tsv: measured and
    printed, gates nothing).
  - `conditions`: `-`, or `key=value` pairs joined by commas from labs/conditions.tsv
    (a value is a number in the key's unit, or a sweep `from:to:step`): `vdd` and `temp`
    replace the corner's, `mc` sets the row's Monte Carlo samples, and every key fills
    its placeholder `@KEY@` in the bench (a sweep as `from to step`). Rows with other
    conditions run the bench again, in their own run folders.
  - `brief`: the mission's figure where the mission gives one, else `-`.
  - `hint`: what the student must have drawn for the row to give a result.
- `match.tsv` (a lab with rows of check `match`): its matched groups, one a line, columns
  `group kind gate a b note` (lib/flow/match_check.py; docs/spec.md's match paragraph).
  - `kind`: `centroid` (the two sides share one centroid: figures `offset`, `sides`),
    `ratio` (one centroid, counts that may differ, Cs against Ci: `offset`), `alternate`
    (the sides' MOS fingers alternate along each row: `run`), `array` (capacitor units in
    an array with a dummy ring: `dummies`).
  - `gate`: the net every MOS finger of the group has as its gate, `-` for any finger, or
    `cap_cmim` for the MIM capacitor units instead of fingers (`array` takes only
    `cap_cmim`, `alternate` never).
  - `a`, `b`: the two sides' nets, each one net or several joined by commas (`cbp,cbn`):
    a member is of side a when one of its terminals (gate, source, drain; top or bottom
    plate) is on a net of a. Lab 5's capacitors, for instance:
    `cs centroid cap_cmim cbp cbn`, `ci centroid cap_cmim outp outn`,
    `ratio ratio cap_cmim cbp,cbn outp,outn`, `ring array cap_cmim cbp,cbn outp,outn`.
    The nets are named by text labels of the top cell (`label NAME c metalN`; metal5 and
    metal6 name plates directly).
- `README.md` with these sections:
  1. **Block**: topology, pins, why this circuit (a line each for the choices).
  2. **First sizing**: a table of devices with W/L/ng/m and the current or role of each.
  3. **Hand analysis and limits**: one bullet a row, starting with the row's name in bold
     (`- **row**: ...`): the hand calculation (square law or gm/Id with the kit's numbers,
     Pelgrom for mismatch, kT/C for noise, RC for timing, off current for leakage), the
     figure it gives at tt and at the worst corner, the limit chosen and why, and the
     margin expected.
  4. **Coefficients pinned by simulation**: the small decks in `analysis/` and what each
     gives (the same figures are in `analysis/pinned.tsv`, which a test re-runs).
  5. **Expected margins**: a table row, limit, expected (tt), expected worst corner,
     margin.
  6. **Not analysed**: what the analysis leaves out and why.
- Once built: `stub/` (what `fetch` copies), `ref/` (the reference), `benches/`
  (ngspice templates, a `NAME.py` beside one runs after it), `checks/` (independent
  checks), `plots/NAME.gp` (gnuplot scripts whose head names their bench and caption,
  lib/zosdlab/plot.tcl), `faults.tsv` (planted faults: `id check file find replace
  note`, and optionally `rows`, the rows that must catch it when not every row of the
  family need run; a file `N/NAME` is lab N's reference file of a block this lab uses,
  edited in a copy for the fault's run only), `tests/` (the lab's own `*.test`, its
  `limits.tsv` cases at and just past every row's bounds, and `cases/` folders, each with its expected file), `datasheet.md` (the
  reference's rows at their worst corner, `make datasheet LAB=n`; ref.test holds it to a
  fresh run).
- `analysis/`: decks that pin a coefficient. Each is an ngspice deck whose first line is
  a comment, with the placeholders `@LIBS@` (the corner's .lib lines), `@TEMP@`, `@VDD@`
  as the grader's benches use, printing `RESULT name value` lines in SI units from its
  `.control` block (`set num_threads=1`). `analysis/pinned.tsv` lists
  `deck corner result value tol used` (value in SI, tol relative, e.g. 0.02): the test
  suite runs every deck at its corner and holds each result to the value. A deck that is
  not a circuit (lab 6's behavioural loop) is a `.tcl` script, run as
  `tclsh deck.tcl CORNER` in a run folder that holds a copy of `analysis/`.
