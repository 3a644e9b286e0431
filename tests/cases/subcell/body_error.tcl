subcell unit {
    box 0 0 1 1
    set w [expr {1 / 0}]
}
