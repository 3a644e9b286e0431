# sinks_alternate with the gate net iref (and the diode's drain) wired but not labelled.
finger 0 0 iref vss fp
finger 2 0 iref vss fn
finger 4 0 iref vss iref
finger 6 0 iref vss fp
finger 8 0 iref vss fn
finish iref
