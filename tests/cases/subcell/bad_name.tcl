subcell 9unit {box 0 0 1 1; paint metal2}
