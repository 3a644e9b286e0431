# pair_abba with its first inp finger moved 20 nm right and 5 nm up.
finger 0.02 0.005 inp tail -
finger 2 0 inn tail -
finger 4 0 inn tail -
finger 6 0 inp tail -
finger 0 6 inn tail -
finger 2 6 inp tail -
finger 4 6 inp tail -
finger 6 6 inn tail -
finish
