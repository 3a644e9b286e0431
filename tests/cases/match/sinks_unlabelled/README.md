sinks_alternate with the net fn wired as before but not labelled: the check cannot tell
the B fingers' side. No run figure (the row misses for it), and the note says what to
label.
