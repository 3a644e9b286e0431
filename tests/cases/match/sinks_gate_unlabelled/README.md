sinks_alternate with the gate net iref wired as before but not labelled: no finger is
known to have its gate on iref, so the group has none. No run figure (the row misses for
it), and the note says to label the gate net.
