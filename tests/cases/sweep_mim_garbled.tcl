# MiM array with a ratio that is not a number

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    mimarray_u5_r2x1 mimarray {unit 5 ratio {2 x}}
}
