# Resistor of one finger for each PMOS in two rows

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    actres_w1_l8_f1_rows2 actres {w 1 l 8 nf 1 rows 2 ring 0.5}
}
