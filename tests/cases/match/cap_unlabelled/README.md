cap_array with the net cbn wired as before but not labelled: the check cannot tell the
Cs n units' side. No offset, sides or dummies figure (the rows miss for them), and the
note says what to label, once for each group that names cbn.
