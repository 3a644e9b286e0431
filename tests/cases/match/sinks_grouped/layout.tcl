# A A D B B: the sinks' fingers grouped by side, just past the limit.
finger 0 0 iref vss fp
finger 2 0 iref vss fp
finger 4 0 iref vss iref
finger 6 0 iref vss fn
finger 8 0 iref vss fn
finish
