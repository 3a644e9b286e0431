# A B A A B A: one row, one centroid, but one more inp than inn on each side of it.
finger 0 0 inp tail -
finger 2 0 inn tail -
finger 4 0 inp tail -
finger 6 0 inp tail -
finger 8 0 inn tail -
finger 10 0 inp tail -
finish
