# A A A A B B B B: the input pair side by side in one row, 2 um pitch.
finger 0 0 inp tail -
finger 2 0 inp tail -
finger 4 0 inp tail -
finger 6 0 inp tail -
finger 8 0 inn tail -
finger 10 0 inn tail -
finger 12 0 inn tail -
finger 14 0 inn tail -
finish
