The reference netlist with one size moved so that a simulated row lands just past (or just
inside) its limit at tt: S1's width for ron (a max row), Cs's side for cs_min (a min row).
expected.tsv gives the verdict and the measured value each must produce. (The spine's cases
of cs_max and order, which held the spine's own design, went in issue 11: lab 2's
tests/cases.test holds simulated rows on both sides through the grader for a product lab.)
