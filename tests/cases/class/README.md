A class of five student folders of lab 9, the test vehicle (tests/labs/9-branch), assembled by
`classFolder` (tests/helpers.tcl) from the project's own files, graded in one command
(`zosdlab check 9 --class DIR --post`, with tests/labs in ZOSDLAB_LABS) by
tests/tool/class.test and by `make bench`. expected.tsv says how each must end.
