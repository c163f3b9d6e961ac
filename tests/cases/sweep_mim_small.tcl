# MiM array unit below the kit's minimum

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    mimarray_u1_r2x1 mimarray {unit 1 ratio {2 1}}
}
