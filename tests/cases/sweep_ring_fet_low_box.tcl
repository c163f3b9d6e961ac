# Box one grid step lower than the smallest transistor needs

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    ring_n_w0p5_1p94x2p52_fet_w0p42_l0p15 ring {tap n width 0.5 box {0 0 1.94 2.52} fet 1 w 0.42 l 0.15}
}
