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
