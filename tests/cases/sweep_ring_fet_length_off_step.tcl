# Transistor length off the 0.01 um step

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    ring_n_w0p5_6x4_fet_w1_l0p155 ring {tap n width 0.5 box {0 0 6 4} fet 1 w 1 l 0.155}
}
