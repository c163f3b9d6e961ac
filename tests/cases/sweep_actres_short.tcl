# Resistor shorter than the kit's minimum

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    actres_w1_l0p1_f1 actres {w 1 l 0.1 nf 1 ring 0.5}
}
