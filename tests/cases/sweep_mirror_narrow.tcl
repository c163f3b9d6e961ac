# Mirror unit narrower than the kit's minimum

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    mirror_n_w0p3_l8_r1x1 mirror {type n w 0.3 l 8 ratio {1 1} cascode 0 ring 0.5}
}
