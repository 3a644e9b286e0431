subcell unit {box 0 0 1 1; paint metal2}
subcell unit {box 0 0 1 1; paint metal3}
