Layout scripts for tests/tool/subcell.test: `subcell NAME BODY` (a script's own cells) and
the blocks of other labs that the build draws first (ZOSDLAB_USES). Each draws into the
top `blk_top`; unit is one hv nmos 1/0.45 um.
- two_units.tcl: the cell `unit` drawn once, placed twice (2 devices).
- top_name.tcl, bad_name.tcl, twice.tcl: subcell refused (the top's name, a bad name, a name used).
- body_error.tcl: a division by zero inside the body (the script's error, with its line).
- unknown_cell.tcl: getcell of a kit cell the script never made.
- lib_a.tcl: a used block's script: draws `unit` as a subcell of its own top lib_a.
- lib_none.tcl: a used block's script that draws no `unit`.
- uses_block.tcl: places the used `unit` three times.
