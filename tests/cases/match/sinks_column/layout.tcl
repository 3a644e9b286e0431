# A A B B in a column of fingers turned a quarter (gates along x, channels along y).
finger90 0 0 iref fp vss
finger90 0 2 iref fp vss
finger90 0 4 iref fn vss
finger90 0 6 iref fn vss
finish
