# Generator that does not exist

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    opamp_n_w1_l1 opamp {type n w 1 l 1}
}
