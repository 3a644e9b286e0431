subcell blk_top {box 0 0 1 1; paint metal2}
