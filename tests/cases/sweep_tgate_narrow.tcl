# Transmission gate nfet narrower than the kit's minimum

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    tgate_n0p3_p2_l0p15_f1x1 tgate {wn 0.3 wp 2 l 0.15 nfn 1 nfp 1 ring 0.5}
}
