getcell sg13g2_inv_1 child 0 0 parent 0 0
