The table `zosdlab faults` prints: every planted fault of every built lab (each lab's
faults.tsv), checked at tt on the rows of the family that must catch it, then the written
spec's faults that no built lab plants yet. `expected` is that table, line for line; a fault
caught at another family, or one that escapes, changes a line. tests/tool/faults.test holds
the command's output to it, in a shell with ZOSDLAB_LABS empty, as a teacher's: the test
vehicle's br_ faults (tests/labs/9-branch) are not in it.
