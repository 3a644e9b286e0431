foreach x {0 10 20} {getcell unit child 0 0 parent $x 0}
