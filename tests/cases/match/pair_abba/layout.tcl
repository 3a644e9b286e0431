# A B B A over B A A B: the input pair in common centroid, 2 um pitch, rows 6 um apart.
finger 0 0 inp tail -
finger 2 0 inn tail -
finger 4 0 inn tail -
finger 6 0 inp tail -
finger 0 6 inn tail -
finger 2 6 inp tail -
finger 4 6 inp tail -
finger 6 6 inn tail -
finish
