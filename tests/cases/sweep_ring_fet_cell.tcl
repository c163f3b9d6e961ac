# Transistor asked for in a ring around a cell

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    ring_p_core_fet_w1_l0p5 ring {tap p width 0.5 cell core clearance 0.5 fet 1 w 1 l 0.5}
}
