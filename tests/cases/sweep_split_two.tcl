# Pair with a split that is not 0 or 1

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    ccpair_n_w2_l1_f2_r1_split ccpair {type n w 2 l 1 nf 2 rows 1 split 2 ring 0.5}
}
