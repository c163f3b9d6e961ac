# Pair width off the 10 nm step

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    ccpair_n_w1p505_l0p5_f2_r2 ccpair {type n w 1.505 l 0.5 nf 2 rows 2 ring 0.5}
}
