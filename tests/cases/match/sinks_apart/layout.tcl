# A A A A D B B B B: the sinks' two sides drawn apart.
finger 0 0 iref vss fp
finger 2 0 iref vss fp
finger 4 0 iref vss fp
finger 6 0 iref vss fp
finger 8 0 iref vss iref
finger 10 0 iref vss fn
finger 12 0 iref vss fn
finger 14 0 iref vss fn
finger 16 0 iref vss fn
finish
