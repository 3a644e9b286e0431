subcell unit {
    getcell [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 m 1] child 0 0 parent 0 0
    box -0.1 -0.1 0.1 0.1
    paint metal2
    label a c metal2
    port make
}
getcell unit child 0 0 parent 0 0
getcell unit child 0 0 parent 10 0
