# Cases of the match kind (tests/tool/match.test)

Each folder is one small layout and what the check must say of it:

- `layout.tcl` - `finger X Y GATE LEFT RIGHT` lines (one hv pmos finger, w 2 l 0.5, its
  gate centre at X Y um) and `finish`; `fingers.tcl` here draws them: match.test puts
  the two together into the one script the grader's build runs.
- `match.tsv` - the group measured, a line of labs/2-ota/match.tsv.
- `README.md` - what the case is and the hand arithmetic of its figures.
- `expected` - the figures, those past lab 2's limits (offset max 0.005 um, sides max 0,
  run max 1), and the note.

match.test also counts each case's figures by hand from its layout.tcl's numbers,
without KLayout, and holds match_check.py to both.

The `cap_*` folders are capacitor cases: their `layout.tcl` holds `cap X Y TOP BOTTOM
?SIDE?` lines (one sg13g2::cap_cmim unit, 5 x 5 um unless SIDE says, centred at X Y, its
plates on the nets named, "-" for a floating dummy) and `capfinish` or `capplates`, which
`caps.tcl` here draws; their `match.tsv` holds lines of `cap_array/match.tsv` (lab 5's
Cs and Ci groups as its match.tsv is to write them), and the limits they are held to are
match.test's capacitor limits (offset max 0.005 um, sides max 0, dummies max 0). All but
cap_array and cap_row are cap_array with one thing changed, its README says what: such a case
holds no layout.tcl but an `edits.tsv` (`id base file find replace`, the literal edits of its
base case's layout.tcl, made as faults::edit makes a planted fault). cap_other_size: a 3 um
capacitor more on Ci p's nets outside the array (a placed OTA's CMFB capacitor): a group's
members are the units of its unit size, so the figures stay cap_array's.
