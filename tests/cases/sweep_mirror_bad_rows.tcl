# Mirror of three units in two rows

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    mirror_n_w1_l8_r1x2_rows2 mirror {type n w 1 l 8 ratio {1 2} cascode 0 rows 2 ring 0.5}
}
