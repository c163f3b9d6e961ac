# Transistor in a ring narrower than the PDK allows

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    ring_p_w0p5_6x4_fet_w0p41_l0p5 ring {tap p width 0.5 box {0 0 6 4} fet 1 w 0.41 l 0.5}
}
