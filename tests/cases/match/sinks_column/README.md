The mirror's fingers turned a quarter (Magic's `getcell ... 90`), stacked in one column at
a 2 um pitch, grouped A A B B (A: drain on fp, B: on fn): the fingers stand side by side
along their channel, in y, so they are one line of four; taken by rows of y they would be
four lines of one and pass. Must miss, run 2. Each terminal is labelled on its own Metal2
(fingers.tcl's finger90), no wiring.

Hand count: the column at x 0, sorted by y: fp fp fn fn. Longest run 2.
