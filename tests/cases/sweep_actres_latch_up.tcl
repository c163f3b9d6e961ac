# Resistor folded so far that its middle rows lie beyond the latch-up reach

set instances {
    ccpair_n_w1p5_l0p5_f2_r2 ccpair {type n w 1.5 l 0.5 nf 2 rows 2 ring 0.5}
    actres_w1_l16_f4_rows8 actres {w 1 l 16 nf 4 rows 8 ring 0.5}
}
