# Transmission gate with no pfet fingers

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    tgate_n1_p2_l0p15_f1x0 tgate {wn 1 wp 2 l 0.15 nfn 1 nfp 0 ring 0.5}
}
